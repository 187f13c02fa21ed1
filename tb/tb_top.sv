`timescale 1ns/1ps
// Logara RTL bench, part 2: logara_ctrl through its register port, closed around an ideal
// timing model of the analog loop (below). Output: see tb_pkg.

module automatic tb_top;
  import tb_pkg::*;

  logic        clk = 1'b0, rst_n = 1'b0, late = 1'b0, reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0, reg_rdata;
  logic        dco_en, oe, mmd_rst, locked, int_sat;
  logic [2:0]  p;
  logic [46:0] cdis;
  logic [7:0]  s1, dsel2;
  logic [5:0]  s2;
  logic [3:0]  f1, state;
  logic [31:0] f2;
  logic [15:0] f3, g_gain, acc_res;
  logic [8:0]  dsel1;
  logic [4:0]  dcap;
  logic [11:0] dtc_code;
  logic [23:0] w_word;

  always #10 clk = ~clk;

  logara_ctrl dut (
    .clk_ref(clk), .rst_n, .late, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .dco_en, .oe, .mmd_rst, .p, .cdis, .s1, .s2, .f1, .f2, .f3, .dsel1, .dsel2, .dcap,
    .locked, .state, .int_sat, .dtc_code, .w_word, .g_gain, .acc_res
  );

  localparam int A_CTRL = 0, A_NINT = 1, A_FRAC = 2, A_BAND = 3, A_F1 = 4, A_INTEG = 5,
                 A_GAIN = 6, A_KP = 7, A_KI = 8, A_LOCKW = 9, A_LOCKR = 10, A_K23 = 11,
                 A_MU = 12, A_STATUS = 13, A_DTC = 14, A_GEAR = 15;
  localparam int S_OFF = 0, S_LOAD = 2, S_START = 3, S_TRACK = 4, S_LOCKED = 5, S_HOLD = 6,
                 S_STOP = 7, S_OL_LOAD = 8, S_OPEN = 10;
  localparam int CTRL_START = 4, CTRL_COMMIT = 8, CTRL_RUN = 16, CTRL_LMS = 32;

  // ------------------------------------------------------------------ register port
  task automatic reg_write(input int a, input int d);
    @(negedge clk); #1;
    reg_we = 1'b1; reg_addr = 4'(a); reg_wdata = 16'(d);
    @(posedge clk); #1;
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input int a, output int d);
    reg_addr = 4'(a);
    #0.1;
    d = int'(reg_rdata);
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  // ------------------------------------------------------------------ timing model
  // Times in ps, reference rising edges R_k every 20000 ps.
  //   DCO period  T = T0 + T_BAND * band + T_F1 * n1 + R23 * A3 * n2 + A3 * n3 (n: bits set),
  //               scaled by 1 + ppm * 1e-6; true F2/F3 ratio R23 = 8.3 against K23 = 8
  //   divider     released when mmd_rst falls; a ratio written at R_k sets the cycle after
  //               the current one, as spice/mmd.sp: t_div_k = t_div_(k-1) + (8 + p_(k-1)) * T_k
  //   DTC         t_ck = t_div_k + D0 + code * lsb_dtc, lsb_dtc = T_target * 16 / G0
  //   detector    late = (t_ck + noise > R_(k+1) + ref_shift), seeded Gaussian noise, driven
  //               at R_(k+1) + 10.5 ns like the retiming flop, taken by the logic at R_(k+2)
  localparam real T_BAND = 65.0, T_F1 = 30.0, A3 = 0.2, R23 = 8.3, D0 = 400.0;
  localparam real G0 = 16000.0;
  real    t_target = 20000.0 / 9.375;
  real    T0 = 0.0, lsb_dtc = 1.0, sigma = 2.0, ref_shift = 0.0, ppm = 0.0, phi0 = 30.0;
  bit     model_on = 1'b0, dec_q = 1'b0, div_running = 1'b0;
  real    t_div = 0.0, last_err = 0.0;
  int     seed = 20240611;
  longint n_dec = 0;

  function automatic real period();
    int nb;
    real t;
    nb = 0;
    for (int i = 0; i < 47; i++) nb += (cdis[i] == 1'b0);
    t = T0 + T_BAND * nb + T_F1 * popcount(64'(f1)) + R23 * A3 * popcount(64'(f2))
        + A3 * popcount(64'(f3));
    return t * (1.0 + ppm * 1e-6);
  endfunction

  // set the model for ratio n with the lock point at fine word w_lock (F3 LSBs, K23 = 8,
  // band 24, two F1 bits)
  task automatic model_setup(input real n, input real w_lock);
    real fine;
    int  q;
    t_target = 20000.0 / n;
    q        = int'($floor(w_lock / 8.0));
    fine     = A3 * (R23 * q + (w_lock - 8.0 * q));
    T0       = t_target - T_BAND * 24 - T_F1 * 2 - fine;
    lsb_dtc  = t_target * 16.0 / G0;
  endtask

  logic [2:0] p_prev;   // the ratio the divider took a cycle ago (spice/mmd.sp's latency)

  always begin : model
    real tR, t_ck, noise;
    @(posedge clk);
    tR = $realtime * 1000.0;
    #1;
    if (!model_on || mmd_rst) begin
      div_running = 1'b0;
    end else begin
      if (!div_running) begin
        div_running = 1'b1;
        t_div = tR - D0 + phi0;
        p_prev = p;
      end
      t_div = t_div + (8 + p_prev) * period();
      p_prev = p;
      @(negedge clk); #1;
      noise = sigma * $dist_normal(seed, 0, 1000) / 1000.0;
      t_ck = t_div + D0 + dtc_code * lsb_dtc;
      last_err = t_ck - (tR + 20000.0 + ref_shift);
      dec_q = (last_err + noise > 0.0);
      n_dec++;
    end
  end

  always @(negedge clk) begin
    #0.5;
    late = dec_q;
  end

  // ------------------------------------------------------------------ helpers
  task automatic reset_dut();
    model_on = 1'b0; dec_q = 1'b0; ref_shift = 0.0; ppm = 0.0; phi0 = 30.0;
    reg_we = 1'b0;
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    cycles(1);
  endtask

  // configure and start from stored codes (band 24, F1 2, K23 8)
  task automatic start_loop(input int mode, input int n_int, input int frac, input int integ,
                            input int gain, input bit lms_on, input int mu);
    reg_write(A_K23, 8);
    reg_write(A_KP, 207);
    reg_write(A_KI, 8);
    reg_write(A_LOCKW, 32);
    reg_write(A_LOCKR, 8);
    reg_write(A_MU, mu);
    reg_write(A_BAND, 24);
    reg_write(A_F1, 2);
    reg_write(A_INTEG, integ);
    reg_write(A_GAIN, gain);
    reg_write(A_NINT, n_int);
    reg_write(A_FRAC, frac);
    reg_write(A_CTRL, mode | CTRL_COMMIT);
    model_on = 1'b1;
    reg_write(A_CTRL, mode | CTRL_RUN | (lms_on ? CTRL_LMS : 0) | CTRL_START);
  endtask

  // cycles until locked (or -1 after limit); checks oe on the way
  task automatic wait_lock(input int limit, output int n, output int oe_bad);
    n = -1; oe_bad = 0;
    for (int i = 0; i < limit; i++) begin
      @(posedge clk); #1;
      if (oe && !(state == 4'(S_LOCKED) || state == 4'(S_OPEN))) oe_bad++;
      if (oe && !locked) oe_bad++;
      if (locked && state == 4'(S_LOCKED)) begin n = i; break; end
    end
  endtask

  // mean and rms of the detector timing error over n cycles
  task automatic err_stats(input int n, output real mean, output real rms);
    real s = 0.0, s2 = 0.0;
    for (int i = 0; i < n; i++) begin
      @(posedge clk); #2;
      s += last_err; s2 += last_err * last_err;
    end
    mean = s / n;
    rms = $sqrt(s2 / n);
  endtask

  function automatic int p_pattern_has(input int v);
    return 0;
  endfunction

  // the code launched for the present cycle with offset off (after R_k + 10 ns, acc_res = acc_k)
  function automatic int dtc_want(input int off);
    longint v = ((longint'(g_gain) * longint'(acc_res)) >>> 20) + off;
    return (v > 2303) ? 2303 : (v < 0) ? 0 : int'(v);
  endfunction

  // write DTC_OFFSET at a known edge R_w and check the launched code around it: the old
  // offset at R_w + 10 ns, unchanged at R_(w+1) + 1 ns, the new one from R_(w+1) + 10 ns on
  task automatic offset_step(input int off, input int old_off, inout int nbad, inout string det);
    int c_w, c_w1, errs;
    errs = 0;
    reg_write(A_DTC, off);                      // sampled at R_w; returns at R_w + 1 ns
    @(negedge clk); #1;                         // R_w + 11 ns: cycle w, old offset
    c_w = dtc_code;
    errs += (c_w != dtc_want(old_off));
    @(posedge clk); #1;                         // R_(w+1) + 1 ns: nothing launched yet
    errs += (dtc_code != 12'(c_w));
    @(negedge clk); #1;                         // R_(w+1) + 11 ns: cycle w+1, new offset
    c_w1 = dtc_code;
    errs += (c_w1 != dtc_want(off));
    for (int i = 0; i < 8; i++) begin
      @(negedge clk); #1;
      errs += (dtc_code != 12'(dtc_want(off)));
    end
    check(errs == 0, $sformatf("offset %0d after %0d: %0d wrong launches (code %0d at w, %0d at w+1)",
                               off, old_off, errs, c_w, c_w1));
    nbad += errs;
    det = {det, $sformatf("%0d:%0d>%0d ", off, c_w, c_w1)};
  endtask

  // ------------------------------------------------------------------ LMS case
  task automatic lms_case(input string name, input int frac, input real rel, input int n_run);
    int   g_init, n_lock, oe_bad, gsum, cnt;
    real  nn, e0, e1, g_end;
    nn = 9.0 + frac / 65536.0;
    case_begin(name);
    reset_dut();
    model_setup(nn, 140.4);
    g_init = int'(G0 * rel);
    start_loop(1, 9, frac, 140, g_init, 1'b1, 2);
    wait_lock(3000, n_lock, oe_bad);
    check(n_lock >= 0, "no lock within 3000 cycles");
    cycles(n_run);
    gsum = 0; cnt = 0;
    for (int i = 0; i < 1000; i++) begin cycles(1); gsum += g_gain; cnt++; end
    g_end = real'(gsum) / cnt;
    e0 = $abs(g_init - G0);
    e1 = $abs(g_end - G0);
    check(e1 < e0 / 3.0, $sformatf("|g - g0| %0.1f -> %0.1f: not shrunk below a third", e0, e1));
    check(locked, "lock lost during LMS");
    case_end($sformatf("FRAC %0d, g0 %0d: g %0d -> mean %0.1f over the last 1000 cycles (|g-g0| %0.0f -> %0.1f) after %0d cycles",
                       frac, int'(G0), g_init, g_end, e0, e1, n_run + 1000));
  endtask

  // =====================================================================================
  initial begin : main
    int d, n_lock, oe_bad, errs, cnt, cnt2, s;
    real m, r;

    sigma = 2.0;

    // ---- commit_pair: S5, 9.375 -> 12.0 through N_INT = 12, FRAC = 0, commit ----
    case_begin("commit_pair");
    begin
      int carries;
      reset_dut();
      reg_read(A_NINT, d);  check(d == 9, $sformatf("N_INT reset %0d", d));
      reg_read(A_FRAC, d);  check(d == 24576, $sformatf("FRAC reset %0d", d));
      reg_write(A_CTRL, 1 | CTRL_RUN | CTRL_START);          // divider running, 9.375
      cycles(10);
      carries = 0;
      for (int i = 0; i < 16; i++) begin cycles(1); carries += (p == 3'd2); check(p == 1 || p == 2, "p at 9.375"); end
      check(carries == 6, $sformatf("%0d carries in 16 cycles at 9.375, want 6", carries));
      reg_write(A_NINT, 12);                                  // shadow only
      carries = 0;
      for (int i = 0; i < 16; i++) begin cycles(1); carries += (p == 3'd2); end
      check(carries == 6, "writing N_INT changed the active ratio before commit");
      reg_write(A_FRAC, 0);
      carries = 0;
      for (int i = 0; i < 16; i++) begin cycles(1); carries += (p == 3'd2); end
      check(carries == 6, "writing FRAC changed the active ratio before commit");
      reg_write(A_CTRL, 1 | CTRL_RUN | CTRL_COMMIT);
      // N = 12.0: no carry, p = 4; the residue is kept (phase continuity), so it stays constant
      cnt = 0;
      cycles(1);
      cnt2 = acc_res;
      for (int i = 0; i < 32; i++) begin cycles(1); cnt += (p == 3'd4 && acc_res == 16'(cnt2)); end
      check(cnt == 32, $sformatf("after commit p = 4 with a constant residue in %0d of 32 cycles", cnt));
      reg_read(A_STATUS, d); check(d[8] == 1'b0, "err_pair set by a valid commit");
      reg_read(A_NINT, d);  check(d == 12, "N_INT shadow not 12");
      reg_read(A_CTRL, d);  check(d[3:2] == 2'b00, "command bits do not self-clear");
      case_end($sformatf("12.0 after commit: p = 4 in %0d of 32 cycles; the active pair stayed 9.375 until then", cnt));
    end

    // ---- commit_refused: invalid pairs refuse the whole commit with a sticky error ----
    case_begin("commit_refused");
    begin
      int refused;
      refused = 0;
      // now at 12.0 and running
      reg_write(A_FRAC, 5);                                   // 12 + 5/65536: invalid pair
      reg_write(A_CTRL, 1 | CTRL_RUN | CTRL_COMMIT);
      reg_read(A_STATUS, d); refused += d[8];
      cnt = 0;
      for (int i = 0; i < 16; i++) begin cycles(1); cnt += (p == 3'd4); end
      check(cnt == 16, "refused commit changed the ratio");
      reg_write(A_STATUS, 16'h0100);                          // clear err_pair
      reg_read(A_STATUS, d); check(d[8] == 1'b0, "err_pair not cleared by writing 1");
      reg_write(A_NINT, 7);  reg_write(A_FRAC, 0);
      reg_write(A_CTRL, 1 | CTRL_RUN | CTRL_COMMIT);
      reg_read(A_STATUS, d); refused += d[8];
      reg_write(A_STATUS, 16'h0100);
      reg_write(A_NINT, 13);
      reg_write(A_CTRL, 1 | CTRL_RUN | CTRL_COMMIT);
      reg_read(A_STATUS, d); refused += d[8];
      cnt = 0;
      for (int i = 0; i < 16; i++) begin cycles(1); cnt += (p == 3'd4); end
      check(cnt == 16, "a refused commit (N_INT 7 or 13) changed the ratio");
      check(refused == 3, $sformatf("%0d of 3 invalid pairs refused", refused));
      reg_read(A_NINT, d); check(d == 13, "shadow N_INT should accept 13 (checked at commit only)");
      reg_write(A_STATUS, 16'h0100);
      reg_write(A_NINT, 11); reg_write(A_FRAC, 65535);
      reg_write(A_CTRL, 1 | CTRL_RUN | CTRL_COMMIT);
      reg_read(A_STATUS, d); check(d[8] == 1'b0, "valid pair 11 + 65535/65536 refused");
      cnt = 0; cnt2 = 0;
      for (int i = 0; i < 64; i++) begin cycles(1); cnt += (p == 3'd4); cnt2 += (p == 3'd3); end
      check(cnt + cnt2 == 64 && cnt >= 62, $sformatf("11.99998: p=4 %0d, p=3 %0d of 64", cnt, cnt2));
      case_end($sformatf("%0d of 3 invalid pairs refused with err_pair; active ratio kept", refused));
    end

    // ---- reg_range: out-of-range writes refused, old value kept, sticky err_range ----
    case_begin("reg_range");
    begin
      int bad_kept;
      reset_dut();
      bad_kept = 0;
      reg_write(A_BAND, 48);  reg_read(A_BAND, d);  bad_kept += (d == 24);
      reg_write(A_F1, 5);     reg_read(A_F1, d);    bad_kept += (d == 2);
      reg_write(A_K23, 0);    reg_read(A_K23, d);   bad_kept += (d == 8);
      reg_write(A_K23, 17);   reg_read(A_K23, d);   bad_kept += (d == 8);
      reg_write(A_LOCKW, 0);  reg_read(A_LOCKW, d); bad_kept += (d == 32);
      reg_write(A_LOCKR, 0);  reg_read(A_LOCKR, d); bad_kept += (d == 8);
      check(bad_kept == 6, $sformatf("%0d of 6 refused writes kept the old value", bad_kept));
      reg_read(A_STATUS, d); check(d[9] == 1'b1, "err_range not set");
      reg_write(A_BAND, 47); reg_read(A_BAND, d); check(d == 47, "BAND 47 refused");
      reg_write(A_K23, 16);  reg_read(A_K23, d);  check(d == 16, "K23 16 refused");
      reg_read(A_STATUS, d); check(d[9] == 1'b1, "err_range not sticky");
      reg_write(A_STATUS, 16'h0200);
      reg_read(A_STATUS, d); check(d[9] == 1'b0, "err_range not cleared");
      reg_write(A_NINT, 15); reg_read(A_NINT, d); check(d == 15, "N_INT shadow refused 15");
      reg_write(A_FRAC, 65535); reg_read(A_FRAC, d); check(d == 65535, "FRAC shadow refused");
      reg_read(A_STATUS, d); check(d[9:8] == 2'b00, "shadow writes raised an error");
      case_end($sformatf("%0d of 6 bad writes refused; shadows take any value", bad_kept));
    end

    // ---- oe_low_before_lock and loop_lock_9375: start from stored codes, lock ----
    case_begin("oe_low_before_lock");
    begin
      int dco_bad;
      reset_dut();
      model_setup(9.375, 140.4);
      dco_bad = 0;
      for (int i = 0; i < 5; i++) begin cycles(1); dco_bad += dco_en + oe + !mmd_rst; end
      check(dco_bad == 0, "ring or oe on after reset");
      start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
      wait_lock(4000, n_lock, oe_bad);
      check(oe_bad == 0, $sformatf("oe high in %0d cycles before lock", oe_bad));
      check(n_lock >= 0, "no lock within 4000 cycles");
      cycles(1);
      check(oe == 1'b1, "oe not raised at lock");
      case_end($sformatf("oe high in %0d cycles before lock; lock after %0d cycles", oe_bad, n_lock));
    end

    case_begin("loop_lock_9375");
    begin
      int lost_n;
      check(n_lock >= 0 && n_lock < 2000, $sformatf("lock after %0d cycles", n_lock));
      lost_n = 0;
      for (int i = 0; i < 2000; i++) begin cycles(1); lost_n += !locked || !oe || !dco_en; end
      check(lost_n == 0, $sformatf("lock or oe lost in %0d of 2000 cycles", lost_n));
      err_stats(1000, m, r);
      check($abs(m) < 10.0 && r < 15.0, $sformatf("timing error mean %0.2f rms %0.2f ps", m, r));
      reg_read(A_STATUS, d);
      check(d[0] == 1'b1 && d[4:1] == 4'(S_LOCKED) && d[11:10] == 2'b00,
            $sformatf("STATUS %h", d));
      case_end($sformatf("locked after %0d cycles (%0.2f us from start), held 3000 cycles; detector error mean %0.2f ps rms %0.2f ps",
                         n_lock, n_lock * 0.02, m, r));
    end

    // ---- phase_step: 0.1 ns and 1 ns reference steps keep lock and the ring (R9) ----
    case_begin("phase_step");
    begin
      int drop, lost_n, settle_n[2];
      real steps[2] = '{100.0, 1000.0};
      drop = 0; lost_n = 0;
      foreach (steps[j]) begin
        ref_shift += steps[j];
        settle_n[j] = -1;
        for (int i = 0; i < 3000; i++) begin
          cycles(1);
          drop += !dco_en;
          lost_n += !locked;
          if (settle_n[j] < 0 && $abs(last_err) < 5.0) settle_n[j] = i;
        end
      end
      err_stats(500, m, r);
      check(drop == 0, "dco_en fell during a phase step");
      check(lost_n == 0, $sformatf("locked low in %0d cycles", lost_n));
      check(settle_n[0] >= 0 && settle_n[1] >= 0 && $abs(m) < 10.0,
            $sformatf("error not back near 0 (mean %0.2f ps)", m));
      case_end($sformatf("steps 0.1 and 1 ns: error within 5 ps after %0d and %0d cycles; lock and ring kept; mean %0.2f ps after",
                         settle_n[0], settle_n[1], m));
    end

    // ---- hold_freezes_codes: codes frozen, oe kept (lock valid), never relocks ----
    case_begin("hold_freezes_codes");
    begin
      logic [46:0] cd0; logic [7:0] s10; logic [5:0] s20; logic [3:0] f10; logic [31:0] f20;
      logic [23:0] w0; logic [15:0] g0; int f3lo, f3hi, moved, st_bad, oe_low;
      reg_write(A_CTRL, 2 | CTRL_RUN);
      cycles(2);
      cd0 = cdis; s10 = s1; s20 = s2; f10 = f1; f20 = f2; w0 = w_word; g0 = g_gain;
      f3lo = 99; f3hi = -1; moved = 0; st_bad = 0; oe_low = 0;
      ppm = 100.0;                                   // the DCO drifts: long runs of one sign
      for (int i = 0; i < 2000; i++) begin
        cycles(1);
        moved += (cdis != cd0) || (s1 != s10) || (s2 != s20) || (f1 != f10) || (f2 != f20)
                 || (w_word != w0) || (g_gain != g0);
        if (popcount(64'(f3)) < f3lo) f3lo = popcount(64'(f3));
        if (popcount(64'(f3)) > f3hi) f3hi = popcount(64'(f3));
        st_bad += (state != 4'(S_HOLD));
        oe_low += !oe || !dco_en;
      end
      ppm = 0.0;
      check(moved == 0, $sformatf("codes moved in %0d of 2000 hold cycles", moved));
      check(f3hi - f3lo <= 1, $sformatf("f3 spread %0d..%0d", f3lo, f3hi));
      check(st_bad == 0, "left HOLD (relock attempt?)");
      check(oe_low == 0, "oe or dco_en low in hold after lock");
      case_end($sformatf("2000 cycles at +100 ppm: band, F1, F2, W, g fixed, F3 %0d..%0d, oe kept", f3lo, f3hi));
    end

    // ---- hold_exit: leaving hold re-enters tracking from the held codes, lock kept ----
    case_begin("hold_exit");
    begin
      int lost_n;
      reg_write(A_CTRL, 1 | CTRL_RUN);
      cycles(2);
      check(state == 4'(S_LOCKED), $sformatf("state %0d after hold", state));
      lost_n = 0;
      for (int i = 0; i < 1500; i++) begin cycles(1); lost_n += !oe || !dco_en; end
      err_stats(500, m, r);
      check(lost_n == 0, "oe or ring dropped after hold");
      check($abs(m) < 10.0, $sformatf("error mean %0.2f ps", m));
      case_end($sformatf("back to LOCKED, oe kept; error mean %0.2f rms %0.2f ps", m, r));
    end

    // ---- hold_before_lock: hold before any lock keeps oe low and never locks ----
    case_begin("hold_before_lock");
    begin
      int oe_hi, lk;
      reset_dut();
      model_setup(9.375, 140.4);
      start_loop(2, 9, 24576, 140, 16000, 1'b0, 2);
      oe_hi = 0; lk = 0;
      for (int i = 0; i < 1000; i++) begin cycles(1); oe_hi += oe; lk += locked; end
      check(state == 4'(S_HOLD), $sformatf("state %0d, want HOLD", state));
      check(oe_hi == 0, $sformatf("oe high %0d cycles in hold before lock", oe_hi));
      check(lk == 0, "locked in hold");
      case_end($sformatf("1000 cycles in hold from start: oe high %0d, locked %0d", oe_hi, lk));
    end

    // ---- integer mode: alpha 0, DTC code 0, LMS off ----
    case_begin("integer_mode");
    begin
      int code_bad, p_bad, g_moved;
      reset_dut();
      model_setup(9.0, 140.4);
      start_loop(0, 9, 24576, 140, 16000, 1'b1, 8);
      wait_lock(4000, n_lock, oe_bad);
      code_bad = 0; p_bad = 0; g_moved = 0;
      for (int i = 0; i < 1000; i++) begin
        cycles(1);
        code_bad += (dtc_code != 0);
        p_bad += (p != 3'd1);
        g_moved += (g_gain != 16'd16000);
      end
      check(n_lock >= 0, "no lock at N = 9 in integer mode");
      check(code_bad == 0 && p_bad == 0 && g_moved == 0,
            $sformatf("code!=0 %0d, p!=1 %0d, g moved %0d", code_bad, p_bad, g_moved));
      case_end($sformatf("N = 9 (FRAC 24576 ignored): lock after %0d cycles, DTC code 0, g fixed", n_lock));
    end

    // ---- open_loop: codes from registers; band writes stop, change and restart ----
    case_begin("open_loop");
    begin
      int seen_ok, bad_order, oe_first;
      logic [46:0] cd_prev;
      reset_dut();
      reg_write(A_INTEG, 100);
      reg_write(A_BAND, 10);
      reg_write(A_CTRL, 3 | CTRL_RUN);
      cycles(6);
      check(state == 4'(S_OPEN) && oe && dco_en, $sformatf("state %0d oe %b", state, oe));
      check(popcount(64'(f2)) == 12 && popcount(64'(f3)) == 4, "fine codes not from INTEG");
      check(cdis == ({47{1'b1}} << 10) && s1 == 8'd4 && s2 == 6'd2, "band 10 not applied");
      // band write: watch every half cycle until OPEN again
      bad_order = 0; oe_first = 1; seen_ok = 0;
      cd_prev = cdis;
      reg_write(A_BAND, 30);
      for (int i = 0; i < 40; i++) begin
        @(clk); #1;
        if (cdis != cd_prev && (dco_en || oe)) bad_order++;
        if (!dco_en && oe) oe_first = 0;
        cd_prev = cdis;
        if (state == 4'(S_OPEN) && cdis == ({47{1'b1}} << 30)) seen_ok = 1;
      end
      check(bad_order == 0, "coarse codes changed with the ring running or oe high");
      check(oe_first == 1, "oe still high with the ring stopped");
      check(seen_ok == 1, "did not return to OPEN with band 30");
      reg_write(A_INTEG, 120);
      cycles(3);
      check(popcount(64'(f2)) == 15 && popcount(64'(f3)) == 0 && dco_en,
            "INTEG not applied live");
      reg_write(A_CTRL, 1 | CTRL_RUN);
      cycles(4);
      check(state == 4'(S_OFF) && !oe && !dco_en, "leaving open loop did not stop");
      case_end("oe high in OPEN; band 10 -> 30 only with ring and oe off; INTEG live");
    end

    // ---- dtc_offset_write: DTC_OFFSET from the cycle after its write, integer and fractional ----
    case_begin("dtc_offset_write");
    begin
      int nbad, zero_bad;
      string det_i, det_f;
      nbad = 0; det_i = ""; det_f = "";
      reset_dut();
      reg_write(A_DTC, 700);                        // kept through the next reset?
      reset_dut();
      reg_write(A_CTRL, 0 | CTRL_RUN | CTRL_START); // integer mode, divider running, no model
      cycles(8);
      check(state == 4'(S_TRACK), $sformatf("state %0d, want TRACK", state));
      zero_bad = 0;
      for (int i = 0; i < 16; i++) begin @(negedge clk); #1; zero_bad += (dtc_code != 0); end
      check(zero_bad == 0, $sformatf("reset did not clear the offset: code %0d", dtc_code));
      offset_step(100, 0, nbad, det_i);
      offset_step(-37, 100, nbad, det_i);           // clamped at 0
      offset_step(2303, -37, nbad, det_i);
      offset_step(3000, 2303, nbad, det_i);         // clamped at 2303
      offset_step(-32768, 3000, nbad, det_i);
      offset_step(32767, -32768, nbad, det_i);
      offset_step(500, 32767, nbad, det_i);
      reg_read(A_DTC, d);
      check(d == 500 && d == int'(dtc_code), $sformatf("read of 14 gives %0d, launched %0d", d, dtc_code));
      reg_read(A_STATUS, d);
      check(d[9:8] == 2'b00, "a write to 14 raised an error");
      // fractional, N = 9.375: g * acc moves every cycle; g 65535 puts g * acc above the clamp
      reg_write(A_CTRL, 1 | CTRL_RUN | CTRL_START);
      cycles(8);
      check(state == 4'(S_TRACK) && acc_res != 0, "fractional divider not running");
      offset_step(0, 500, nbad, det_f);
      offset_step(100, 0, nbad, det_f);
      offset_step(-100, 100, nbad, det_f);
      offset_step(-3000, -100, nbad, det_f);        // clamped at 0
      offset_step(3000, -3000, nbad, det_f);        // clamped at 2303
      reg_write(A_GAIN, 65535);
      reg_write(A_CTRL, 1 | CTRL_RUN | CTRL_START); // reload g
      cycles(8);
      offset_step(-1500, 3000, nbad, det_f);        // g * acc up to 3583: added before the clamp
      offset_step(0, -1500, nbad, det_f);
      reg_read(A_DTC, d);
      check(d == int'(dtc_code), "read of 14 is not the launched code");
      case_end($sformatf("offset:code at w>code at w+1; integer %s| fractional %s| %0d wrong of %0d launches",
                         det_i, det_f, nbad, 14 * 11));
    end

    // ---- dtc_offset_loop: an offset step in lock is a phase step at a known cycle ----
    case_begin("dtc_offset_loop");
    begin
      real e_before[$], e_after[$], jump, drift;
      int lost_n, drop, settle_n;
      reset_dut();
      model_setup(9.375, 140.4);
      start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
      wait_lock(4000, n_lock, oe_bad);
      check(n_lock >= 0, "no lock within 4000 cycles");
      cycles(500);
      // detector error of cycles w-2 .. w+3 around the write sampled at R_w
      for (int i = 0; i < 3; i++) begin @(negedge clk); #2; e_before.push_back(last_err); end
      reg_write(A_DTC, 50);                         // 50 LSB, about 107 ps
      for (int i = 0; i < 3; i++) begin @(negedge clk); #2; e_after.push_back(last_err); end
      // e_before[2] is cycle w-1, e_after[0] cycle w (old offset), e_after[1] cycle w+1
      drift = e_after[0] - e_before[2];
      jump  = e_after[1] - e_after[0];
      check($abs(drift) < 15.0, $sformatf("error moved %0.1f ps in the write's own cycle", drift));
      check($abs(jump - 50.0 * lsb_dtc) < 15.0,
            $sformatf("error jumped %0.1f ps at cycle w+1, want %0.1f", jump, 50.0 * lsb_dtc));
      lost_n = 0; drop = 0; settle_n = -1;
      for (int i = 0; i < 3000; i++) begin
        cycles(1);
        drop += !dco_en || !oe;
        lost_n += !locked;
        if (settle_n < 0 && $abs(last_err) < 5.0) settle_n = i;
      end
      err_stats(500, m, r);
      check(drop == 0 && lost_n == 0, $sformatf("ring, oe or lock dropped in %0d/%0d cycles", drop, lost_n));
      check(settle_n >= 0 && $abs(m) < 10.0, $sformatf("error not back near 0 (mean %0.2f ps)", m));
      case_end($sformatf("offset 50 LSB in lock: error %+0.1f ps in cycle w, %+0.1f ps at w+1 (50 LSB = %0.1f ps); within 5 ps after %0d cycles; mean %0.2f rms %0.2f ps after; lock, oe kept",
                         drift, jump, 50.0 * lsb_dtc, settle_n, m, r));
    end

    // ---- lock_window_2: start from stored codes, LOCK_W 2, alternating detector ----
    case_begin("lock_window_2");
    begin
      int t_lock, t_oe, t_div, t_lost;
      reset_dut();
      reg_write(A_K23, 10);
      reg_write(A_KP, 256);
      reg_write(A_KI, 8);
      reg_write(A_LOCKW, 2);
      reg_write(A_LOCKR, 16);
      reg_write(A_GEAR, 2);
      reg_write(A_INTEG, 256);
      reg_write(A_BAND, 20);
      reg_write(A_CTRL, 1 | CTRL_COMMIT);
      reg_write(A_CTRL, 1 | CTRL_RUN | CTRL_LMS | CTRL_START);   // sampled at R_0
      t_lock = -1; t_oe = -1; t_div = -1; t_lost = 0;
      for (int k = 1; k <= 40; k++) begin
        dec_q = k % 2;                                            // detector alternates
        @(posedge clk); #1;                                       // R_k + 1 ns
        if (t_div < 0 && !mmd_rst) t_div = k;
        if (t_lock < 0 && locked) t_lock = k;
        if (t_oe < 0 && oe) t_oe = k;
        if (t_oe > 0) t_lost += !oe || !locked;
        check(!oe || locked, $sformatf("oe without lock at R_%0d", k));
      end
      dec_q = 1'b0;
      check(t_lock > 0 && t_lock <= 10, $sformatf("locked at R_%0d", t_lock));
      check(t_oe > 0 && t_oe <= 10, $sformatf("oe at R_%0d", t_oe));
      check(t_lost == 0, $sformatf("lock or oe low in %0d cycles after oe rose", t_lost));
      case_end($sformatf("start sampled at R_0: divider released at R_%0d, locked at R_%0d, oe at R_%0d (%0d cycles after the divider), kept to R_40",
                         t_div, t_lock, t_oe, t_oe - t_div));
    end

    // ---- LMS: g preset 3 % high and low, FRAC 24576 and 1024 (R5) ----
    lms_case("lms_24576_high", 24576, 1.03, 6000);
    lms_case("lms_24576_low",  24576, 0.97, 6000);
    lms_case("lms_1024_high",  1024,  1.03, 6000);
    lms_case("lms_1024_low",   1024,  0.97, 6000);

    done();
    $finish(0);
  end

endmodule
