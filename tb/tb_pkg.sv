// Logara RTL bench: reporting shared by the testbenches.

package tb_pkg;

  // printed lines, nothing else (logara/logic.py rejects any other):
  //   CASE <name> PASS <detail> | CASE <name> FAIL <detail> | INFO <text> | DONE <cases>
  // a case is one case_begin .. case_end pair and fails when any check in it failed
  int    n_cases = 0;
  int    n_fail  = 0;
  string cur_name = "";
  int    cur_errs = 0;
  string cur_msg  = "";

  function automatic void case_begin(input string name);
    cur_name = name;
    cur_errs = 0;
    cur_msg  = "";
  endfunction

  // one check; the first failing message is kept for the report
  function automatic void check(input bit cond, input string msg);
    if (!cond) begin
      if (cur_errs == 0) cur_msg = msg;
      cur_errs++;
    end
  endfunction

  function automatic void case_end(input string detail);
    n_cases++;
    if (cur_errs == 0) begin
      $display("CASE %s PASS %s", cur_name, detail);
    end else begin
      n_fail++;
      $display("CASE %s FAIL %0d check(s) failed, first: %s | %s", cur_name, cur_errs,
               cur_msg, detail);
    end
  endfunction

  function automatic void info(input string text);
    $display("INFO %s", text);
  endfunction

  function automatic void done();
    $display("DONE %0d", n_cases);
  endfunction

  function automatic int popcount(input logic [63:0] v);
    int c = 0;
    for (int i = 0; i < 64; i++) c += v[i];
    return c;
  endfunction

  // thermometer code of width w: bits [c-1:0] set, nothing above
  function automatic bit is_therm(input logic [63:0] v, input int w);
    int c = popcount(v);
    for (int i = 0; i < w; i++) if (v[i] != (i < c)) return 0;
    for (int i = w; i < 64; i++) if (v[i]) return 0;
    return 1;
  endfunction

  function automatic bit is_onehot(input logic [63:0] v);
    return popcount(v) == 1;
  endfunction

endpackage
