`timescale 1ns/1ps
// Logara RTL bench, part 1: the blocks one at a time (pi_filter, dco_map, frac_acc, dtc_map,
// lock_det, lms) against exact expected values. Clock 50 MHz; inputs change 1 ns after a
// rising edge and are taken at the next rising edge. Output: see tb_pkg.

module automatic tb_units;
  import tb_pkg::*;

  logic clk = 1'b0;
  logic rst_n;                    // X until main: its fall reaches every asynchronous reset
  always #10 clk = ~clk;

  task automatic tick(input int n = 1);
    repeat (n) begin
      @(posedge clk);
      #1;
    end
  endtask

  // ---------------- pi_filter (GEAR_DWELL 4 to keep the gear case short) ----------------
  logic        pi_force = 0, pi_freeze = 0, pi_upd = 0, pi_late = 0, pi_gload = 0;
  logic signed [11:0] pi_shift = 0;
  logic [23:0] pi_wforce = 0, pi_wmax = 24'd69632;   // (32*8+16) << 8
  logic [15:0] pi_kp = 0, pi_ki = 0;
  logic [2:0]  pi_gstart = 0, pi_gear;
  logic [23:0] pi_wup, pi_wdn, pi_w, pi_i, pi_p;
  logic [11:0] pi_xsu, pi_xcu, pi_xsd, pi_xcd;
  logic        pi_sat, pi_hiu, pi_lou, pi_hid, pi_lod, pi_hip, pi_decide_o;

  pi_filter #(.GEAR_W(3), .GEAR_DWELL(4)) u_pi (
    .clk, .rst_n, .force_en(pi_force), .w_force(pi_wforce), .freeze(pi_freeze),
    .upd(pi_upd), .p_only(1'b0), .i_shift(pi_shift), .shift_ok(1'b1), .late(pi_late),
    .kp(pi_kp), .ki(pi_ki), .w_max(pi_wmax), .force_nx(pi_force), .w_force_nx(pi_wforce),
    .gear_load(pi_gload), .gear_start(pi_gstart), .w_up(pi_wup), .w_dn(pi_wdn), .w(pi_w),
    .integ(pi_i), .sat(pi_sat), .gear(pi_gear), .xs_up(pi_xsu), .xc_up(pi_xcu),
    .xs_dn(pi_xsd), .xc_dn(pi_xcd), .p_op(pi_p), .hi_up(pi_hiu), .lo_up(pi_lou),
    .hi_dn(pi_hid), .lo_dn(pi_lod), .hi_p(pi_hip), .decide(pi_decide_o)
  );

  task automatic pi_load(input logic [23:0] v);
    pi_force = 1; pi_wforce = v; pi_upd = 0; pi_freeze = 0;
    tick();
    pi_force = 0;
  endtask

  task automatic pi_decide(input logic l);
    pi_upd = 1; pi_late = l;
    tick();
    pi_upd = 0;
  endtask

  // ---------------- dco_map ----------------
  // words given whole as the sum vector (carry vector 0) unless a case sets the vectors
  logic [23:0] dm_wup = 0, dm_wdn = 0, dm_wmax;
  logic [11:0] dm_xsu, dm_xcu, dm_xsd, dm_xcd = 0;
  logic        dm_vec = 0, dm_decide = 1, dm_hiu = 0, dm_lou = 0, dm_hid = 0, dm_lod = 0;
  logic        dm_hip = 0;
  logic [11:0] dm_vsu = 0, dm_vcu = 0;
  assign dm_xsu = dm_vec ? dm_vsu : dm_wup[19:8];
  assign dm_xcu = dm_vec ? dm_vcu : 12'd0;
  assign dm_xsd = dm_wdn[19:8];
  logic        dm_late = 0, dm_load = 0, dm_f1live = 0, dm_f1up = 0, dm_f1dn = 0;
  logic [2:0]  dm_f1c;
  logic [7:0]  dm_frac = 0;
  logic [4:0]  dm_k23 = 5'd8;
  logic [5:0]  dm_bandin = 0, dm_band;
  logic [2:0]  dm_f1n = 0;
  logic [46:0] dm_cdis;
  logic [7:0]  dm_s1;
  logic [5:0]  dm_s2, dm_c2;
  logic [3:0]  dm_f1;
  logic [31:0] dm_f2;
  logic [15:0] dm_f3;
  logic [4:0]  dm_c3;

  dco_map u_dm (
    .clk, .rst_n, .xs_up(dm_xsu), .xc_up(dm_xcu), .xs_dn(dm_xsd), .xc_dn(dm_xcd),
    .p_op(dm_wup), .hi_up(dm_hiu), .lo_up(dm_lou), .hi_dn(dm_hid), .lo_dn(dm_lod),
    .hi_p(dm_hip), .decide(dm_decide), .late(dm_late), .w_frac(dm_frac),
    .k23(dm_k23), .load_coarse(dm_load), .coarse_clear(!rst_n), .f1_live(dm_f1live), .f1_up(dm_f1up),
    .f1_dn(dm_f1dn), .band_in(dm_bandin),
    .f1n_in(dm_f1n), .w_max(dm_wmax), .band(dm_band), .cdis(dm_cdis), .s1(dm_s1),
    .s2(dm_s2), .f1(dm_f1), .f1c(dm_f1c), .f2(dm_f2), .f3(dm_f3), .f2_count(dm_c2),
    .f3_count(dm_c3)
  );

  // ---------------- frac_acc ----------------
  logic        fa_run = 0, fa_mode = 1;
  logic [3:0]  fa_nint = 4'd9;
  logic [15:0] fa_frac = 16'd24576, fa_acc, fa_accn;
  logic        fa_carry;
  logic [2:0]  fa_p;

  frac_acc u_fa (
    .clk, .rst_n, .run(fa_run), .frac_mode(fa_mode), .n_int(fa_nint), .frac(fa_frac),
    .acc(fa_acc), .acc_next(fa_accn), .carry(fa_carry), .p(fa_p)
  );

  // ---------------- dtc_map ----------------
  logic        dt_en = 0;
  logic [15:0] dt_g = 0, dt_acc = 0, dt_off = 0;
  logic [11:0] dt_code;
  logic [8:0]  dt_dsel1;
  logic [7:0]  dt_dsel2;
  logic [4:0]  dt_dcap;

  dtc_map u_dt (
    .clk, .rst_n, .en(dt_en), .g(dt_g), .acc_next(dt_acc), .offset(dt_off), .code(dt_code),
    .dsel1(dt_dsel1), .dsel2(dt_dsel2), .dcap(dt_dcap)
  );

  // ---------------- lock_det ----------------
  logic        ld_clear = 0, ld_en = 0, ld_acq = 1, ld_late = 0, ld_sat = 0, ld_slip = 0;
  logic        ld_loss = 1;
  logic [23:0] ld_integ = 24'd30000;
  logic [7:0]  ld_win = 8'd32, ld_rmax = 8'd8;
  logic [9:0]  ld_run;
  logic        ld_locked, ld_long, ld_over, ld_lost, ld_losing;

  lock_det u_ld (
    .clk, .rst_n, .clear(ld_clear), .en(ld_en), .acq_en(ld_acq), .run_loss(ld_loss),
    .late(ld_late), .integ(ld_integ), .sat(ld_sat), .slip(ld_slip), .win(ld_win),
    .rmax(ld_rmax), .locked(ld_locked), .long_run(ld_long), .run_over(ld_over),
    .lost(ld_lost), .losing(ld_losing), .run_len(ld_run)
  );

  // ---------------- lms ----------------
  logic        lm_load = 0, lm_shift = 0, lm_upd = 0, lm_late = 0, lm_locked = 0, lm_pair = 0;
  logic        lm_cold = 0, lm_over = 0, lm_coarse, lm_settled;
  logic [1:0]  lm_mode = 2'd1;
  logic [15:0] lm_gload = 0, lm_acc = 0, lm_g, lm_accj;
  logic [7:0]  lm_mu = 8'd4;
  logic [2:0]  lm_gear = 0;
  logic        lm_fine;

  // gain_scale
  logic               gs_start = 0, gs_busy, gs_done;
  logic [15:0]        gs_g = 0, gs_out;
  logic signed [11:0] gs_w;
  logic signed [12:0] gs_delta = 0;
  logic [3:0]         gs_n = 4'd9;
  logic [1:0]         gs_hi = 0;
  gain_scale u_gs (
    .clk, .rst_n, .start(gs_start), .g(gs_g), .delta(gs_delta), .n_int(gs_n), .frac_hi(gs_hi),
    .busy(gs_busy), .done(gs_done), .g_out(gs_out), .w_out(gs_w)
  );

  lms #(.GEAR_W(3)) u_lm (
    .clk, .rst_n, .load(lm_load), .cold(lm_cold), .g_load(lm_gload), .shift(lm_shift), .upd(lm_upd),
    .late(lm_late), .locked(lm_locked), .quick(1'b0), .run_over(lm_over), .pair_changed(lm_pair), .mode(lm_mode),
    .acc(lm_acc), .mu(lm_mu), .gear(lm_gear), .g(lm_g), .acc_j(lm_accj), .fine(lm_fine),
    .coarse(lm_coarse), .settled(lm_settled)
  );

  // n updates with acc_j above 2^15: up (dir 1), down (dir -1), or alternating from up (dir 0)
  task automatic lm_run(input int n, input int dir);
    for (int k = 0; k < n; k++) begin
      lm_upd = 1;
      lm_late = (dir < 0) || (dir == 0 && k % 2 == 1);
      tick();
    end
    lm_upd = 0; lm_late = 0;
  endtask


  // ---------------- band_search, with a clk2 from a ring of period P0 + 65 ps a band ----------------
  logic        bs_start = 0, bs_meas = 0, bs_abort = 0, bs_clk2 = 0;
  logic [3:0]  bs_nint = 4'd9;
  logic [15:0] bs_frac = 16'd24576;
  logic [5:0]  bs_fix = 6'd10, bs_try, bs_best;
  logic        bs_busy, bs_done, bs_fail, bs_load, bs_en, bs_mrst;
  logic [1:0]  bs_cause;
  logic [9:0]  bs_count;
  logic [5:0]  bs_band = 6'd0;      // the band the ring holds (loaded by bs_load)
  real         bs_p0 = 600.0;       // ring period of band 0, ps
  bit          bs_dead = 0;

  band_search u_bs (
    .clk, .rst_n, .ring_hold(1'b0), .clk2(bs_clk2), .start(bs_start), .measure(bs_meas), .abort(bs_abort),
    .n_int(bs_nint), .frac(bs_frac), .band_fix(bs_fix), .busy(bs_busy), .done(bs_done),
    .fail(bs_fail), .cause(bs_cause), .band_try(bs_try), .load(bs_load), .dco_en(bs_en),
    .mmd_rst(bs_mrst), .best(bs_best), .count(bs_count)
  );

  always @(posedge clk) if (bs_load) bs_band <= bs_try;

  // clk2: the ring / 2 while the ring runs and the divider is released
  always begin : bs_ring
    real t;
    wait (bs_en && !bs_dead);
    t = $realtime * 1000.0;
    while (bs_en) begin
      t = t + bs_p0 + 65.0 * bs_band;
      #((t - $realtime * 1000.0) / 1000.0);
      if (!bs_mrst) bs_clk2 = ~bs_clk2;
    end
  end
  always @(posedge bs_mrst) bs_clk2 = 1'b0;

  // ---------------- ref_mon, with its own reference and a divider edge 2 ns before it ----------------
  logic rm_clk = 0, rm_fdiv = 0, rm_en = 0;
  logic rm_lost, rm_lost_s, rm_slip, rm_fast, rm_slow;
  bit   rm_ref_on = 1;
  int   rm_nfast = 0, rm_nslow = 0;

  ref_mon u_rm (
    .clk_ref(rm_clk), .rst_n, .fdiv(rm_fdiv), .en(rm_en), .ref_lost(rm_lost),
    .ref_lost_s(rm_lost_s), .slip(rm_slip), .slip_fast(rm_fast), .slip_slow(rm_slow)
  );

  always begin                    // reference: rising edges at 5 ns + 20 k ns
    #5;
    forever begin
      rm_clk = rm_ref_on; #10;
      rm_clk = 0; #10;
    end
  end
  always @(posedge rm_clk) begin rm_nfast += rm_fast; rm_nslow += rm_slow; end

  task automatic rm_fdiv_pulse();
    rm_fdiv = 1; #2; rm_fdiv = 0;
  endtask

  // n divider edges, each 2 ns before a reference rising edge (reference time grid)
  task automatic rm_cycles(input int n);
    repeat (n) begin
      #((20.0 - ($realtime - 3.0) + 20.0 * $floor(($realtime - 3.0) / 20.0)));
      rm_fdiv_pulse();
    end
  endtask

  // expected DTC decode of a code
  function automatic logic [21:0] dtc_decode(input int c);
    int t;
    logic [8:0] r;
    logic [7:0] col;
    t   = c / 32;
    r   = 9'd1 << (t / 8);
    col = 8'd1 << (t % 8);
    return {r, col, 5'(c % 32)};
  endfunction

  // offset: signed, added before the clamp; en = 0 drops the g * acc term
  function automatic int dtc_expect(input longint g, input longint a, input int off = 0,
                                    input bit en = 1);
    longint v = (en ? (g * a) >>> 20 : 0) + off;
    return (v > 2303) ? 2303 : (v < 0) ? 0 : int'(v);
  endfunction

  // =====================================================================================
  initial begin : main
    int    errs;
    string s;

    rst_n = 0;
    tick(2);
    rst_n = 1;
    tick(1);

    // ---- pi_step: proportional and integral steps, both signs, freeze and idle ----
    case_begin("pi_step");
    pi_kp = 16'd256; pi_ki = 16'd16;
    pi_load(24'd25600);                                   // W = I = 100.0 F3 LSB
    check(pi_i == 24'd25600 && pi_w == 24'd25600, "load did not set I and W");
    pi_upd = 1; #1;
    check(pi_wup == 24'd25872 && pi_wdn == 24'd25328, "candidates w_up/w_dn wrong");
    pi_decide(0);                                         // early: W must rise
    check(pi_i == 24'd25616, $sformatf("I after early = %0d, want 25616", pi_i));
    check(pi_w == 24'd25872, $sformatf("W after early = %0d, want 25872", pi_w));
    pi_decide(1);                                         // late: W must fall
    check(pi_i == 24'd25600, $sformatf("I after late = %0d, want 25600", pi_i));
    check(pi_w == 24'd25344, $sformatf("W after late = %0d, want 25344", pi_w));
    for (int n = 1; n <= 10; n++) begin                   // step response: ramp of ki
      pi_decide(0);
      check(pi_i == 24'(25600 + 16 * n) && pi_w == 24'(25600 + 16 * n + 256),
            $sformatf("ramp step %0d: I=%0d W=%0d", n, pi_i, pi_w));
    end
    pi_freeze = 1; pi_late = 1; tick(3); pi_freeze = 0;   // hold: W = I, I kept
    check(pi_i == 24'd25760 && pi_w == 24'd25760, $sformatf("freeze: I=%0d W=%0d", pi_i, pi_w));
    pi_late = 0; tick(3);                                 // idle: nothing moves
    check(pi_i == 24'd25760 && pi_w == 24'd25760, "idle moved the words");
    case_end($sformatf("I=%0d W=%0d after 12 decisions, freeze and idle", pi_i, pi_w));

    // ---- pi_saturation: integral rails, anti-windup, sat flag ----
    case_begin("pi_saturation");
    pi_kp = 16'd512; pi_ki = 16'd256;
    pi_load(24'd512);
    for (int n = 0; n < 6; n++) pi_decide(1);
    check(pi_i == 24'd0 && pi_w == 24'd0 && pi_sat, $sformatf("low rail: I=%0d W=%0d sat=%b",
          pi_i, pi_w, pi_sat));
    pi_decide(0);
    check(pi_i == 24'd256 && pi_w == 24'd768 && !pi_sat,
          $sformatf("leaving low rail: I=%0d W=%0d sat=%b (wind-up?)", pi_i, pi_w, pi_sat));
    pi_load(pi_wmax - 24'd256);
    for (int n = 0; n < 6; n++) pi_decide(0);
    check(pi_i == pi_wmax && pi_w == pi_wmax && pi_sat,
          $sformatf("high rail: I=%0d W=%0d sat=%b", pi_i, pi_w, pi_sat));
    pi_decide(1);
    check(pi_i == pi_wmax - 24'd256 && pi_w == pi_wmax - 24'd768 && !pi_sat,
          $sformatf("leaving high rail: I=%0d W=%0d", pi_i, pi_w));
    case_end("rails 0 and w_max held; one decision leaves a rail");

    // ---- pi_gear: gains 2^3 higher, halving every 4 decisions ----
    case_begin("pi_gear");
    pi_kp = 16'd256; pi_ki = 16'd0;
    pi_load(24'd25600);
    pi_gload = 1; pi_gstart = 3'd3; tick(); pi_gload = 0;
    tick();                                               // a kick acts a cycle later
    for (int n = 1; n <= 16; n++) begin
      int want;
      want = (n <= 4) ? 2048 : (n <= 8) ? 1024 : (n <= 12) ? 512 : 256;
      pi_decide(n % 2);   // alternate so W - I is +-kp_e
      check((n % 2 ? 25600 - want : 25600 + want) == int'(pi_w),
            $sformatf("decision %0d: W=%0d, want proportional %0d", n, pi_w, want));
    end
    check(pi_gear == 3'd0, $sformatf("gear ends at %0d", pi_gear));
    case_end("proportional 2048, 1024, 512, 256 over 4 decisions each");

    // ---- dco_map_tracking: F2:F3 joined by K23, thermometer, monotone, carries ----
    case_begin("dco_map_tracking");
    begin
      int k23s[3] = '{8, 10, 16};
      int worst_back = 0, carries_total = 0;
      foreach (k23s[j]) begin
        int kk, top, prev_c2, carries, prev_per[2];
        kk = k23s[j];
        dm_k23 = 5'(kk); dm_frac = 0; dm_late = 0;
        top = 32 * kk + 16;
        tick();                        // K23's multiples and top are registered
        check(dm_wmax == 24'(top << 8), $sformatf("K23=%0d: w_max=%0d", kk, dm_wmax));
        prev_c2 = 0; carries = 0;
        for (int w = 0; w <= top; w++) begin
          dm_wup = 24'(w << 8); dm_wdn = 24'(w << 8);
          tick();
          check(is_therm(64'(dm_f2), 32) && is_therm(64'(dm_f3), 16),
                $sformatf("K23=%0d W=%0d: codes not thermometer", kk, w));
          check(popcount(64'(dm_f2)) == dm_c2 && popcount(64'(dm_f3)) == dm_c3,
                "count outputs disagree with the codes");
          check(dm_c2 * kk + dm_c3 == w,
                $sformatf("K23=%0d W=%0d: f2=%0d f3=%0d", kk, w, dm_c2, dm_c3));
          if (w > 0 && dm_c2 == prev_c2 + 1) carries++;
          // true F2/F3 ratio K23-1 and K23+1: the period must never step backwards by
          // more than one F3 LSB (review finding R6)
          for (int t = 0; t < 2; t++) begin
            int per = dm_c2 * (kk - 1 + 2 * t) + dm_c3;
            if (w > 0 && prev_per[t] - per > worst_back) worst_back = prev_per[t] - per;
            prev_per[t] = per;
          end
          prev_c2 = dm_c2;
        end
        check(carries == 32, $sformatf("K23=%0d: %0d F2 carries, want 32", kk, carries));
        carries_total += carries;
      end
      check(worst_back <= 1, $sformatf("backward step %0d F3 LSB", worst_back));
      // late selects the candidate
      dm_k23 = 5'd8; tick(); dm_wup = 24'd50 << 8; dm_wdn = 24'd20 << 8; dm_late = 1; tick();
      check(dm_c2 * 8 + dm_c3 == 20, "late = 1 did not take w_dn");
      dm_late = 0; tick();
      check(dm_c2 * 8 + dm_c3 == 50, "late = 0 did not take w_up");
      case_end($sformatf("K23 8/10/16 swept, %0d carries, worst backward step %0d LSB at K23+-1",
                         carries_total, worst_back));
    end

    // ---- dco_map_split_ref: carry-save candidates, the word without a decision and the
    // rail flags against exact integers, K23 1 to 16 ----
    case_begin("dco_map_split_ref");
    begin
      int unsigned seed = 32'd12345;
      int n_ok = 0;
      dm_frac = 0; dm_late = 0;
      for (int kk = 1; kk <= 16; kk++) begin
        int top;
        dm_k23 = 5'(kk); tick();
        top = 32 * kk + 16;
        for (int n = 0; n < 64; n++) begin
          int w, q, r;
          seed = seed * 32'd1664525 + 32'd1013904223;
          w = (n == 0) ? 0 : (n == 1) ? top : int'((seed >> 8) % (top + 1));
          seed = seed * 32'd1664525 + 32'd1013904223;
          dm_vcu = 12'(seed >> 12);
          dm_vsu = 12'(w) - dm_vcu;               // sum and carry vectors give w modulo 4096
          dm_vec = 1; dm_decide = 1; tick();
          q = (w >= 32 * kk) ? 32 : w / kk;
          r = w - q * kk;
          check(dm_c2 == q && dm_c3 == r && popcount(64'(dm_f2)) == q &&
                popcount(64'(dm_f3)) == r,
                $sformatf("K23=%0d W=%0d (carry-save): f2=%0d f3=%0d, want %0d %0d", kk, w,
                          dm_c2, dm_c3, q, r));
          // the same word without a decision
          dm_wup = 24'(w << 8); dm_decide = 0; dm_vec = 0; tick();
          check(dm_c2 == q && dm_c3 == r, $sformatf("K23=%0d W=%0d (P): f2=%0d f3=%0d", kk, w,
                                                    dm_c2, dm_c3));
          if (dm_c2 == q && dm_c3 == r) n_ok++;
        end
      end
      // rail flags
      dm_k23 = 5'd8; tick(); dm_decide = 1; dm_vec = 1; dm_vsu = 12'd3000; dm_vcu = 12'd0;
      dm_hiu = 1; tick();
      check(dm_f2 == '1 && dm_f3 == '1, "high rail flag did not give full codes");
      dm_hiu = 0; dm_lou = 1; tick();
      check(dm_f2 == '0 && dm_f3 == '0, "low rail flag did not give zero codes");
      dm_lou = 0; dm_decide = 0; dm_hip = 1; tick();
      check(dm_f2 == '1 && dm_f3 == '1, "high flag of P did not give full codes");
      dm_hip = 0; dm_vec = 0; dm_decide = 1; dm_wup = 0; dm_wdn = 0;
      case_end($sformatf("%0d words of 16 K23 values, carry-save and P, exact; rail flags", n_ok));
    end

    // ---- sigma_delta_mean: the fraction reaches F3 exactly on average ----
    case_begin("sigma_delta_mean");
    begin
      int fr[3] = '{77, 1, 255};
      string det = "";
      dm_k23 = 5'd8; tick();
      foreach (fr[j]) begin
        int sum3, lo, hi, f2c;
        sum3 = 0; lo = 99; hi = -1;
        dm_wup = (24'd100 << 8) + 24'(fr[j]); dm_wdn = dm_wup; dm_frac = 8'(fr[j]);
        tick(2);                       // the word and its fraction applied
        f2c = dm_c2;
        for (int n = 0; n < 1024; n++) begin
          tick();
          sum3 += dm_c3;
          if (dm_c3 < lo) lo = dm_c3;
          if (dm_c3 > hi) hi = dm_c3;
          check(dm_c2 == f2c, "F2 moved under the dither");
        end
        check(f2c == 12, $sformatf("f2 = %0d, want 12", f2c));
        check(sum3 == 1024 * 4 + 4 * fr[j],
              $sformatf("frac %0d/256: sum f3 = %0d over 1024, want %0d", fr[j], sum3,
                        1024 * 4 + 4 * fr[j]));
        check(lo >= 4 && hi <= 5, $sformatf("f3 left {4,5}: %0d..%0d", lo, hi));
        det = {det, $sformatf("frac %0d: mean f3 %0.5f; ", fr[j], sum3 / 1024.0)};
      end
      dm_frac = 0;
      case_end(det);
    end

    // ---- coarse_decode: band -> cdis, s1, s2 and F1 count, only at load ----
    case_begin("coarse_decode");
    for (int k = 0; k < 48; k++) begin
      dm_bandin = 6'(k); dm_load = 1; tick(); dm_load = 0;
      for (int i = 0; i < 47; i++)
        check(dm_cdis[i] == (i >= k), $sformatf("band %0d: cdis_%0d wrong", k, i));
      check(dm_s1 == 8'd1 << (k % 8) && dm_s2 == 6'd1 << (k / 8),
            $sformatf("band %0d: s1=%b s2=%b", k, dm_s1, dm_s2));
    end
    dm_bandin = 6'd5; tick(2);
    check(dm_band == 6'd47 && dm_cdis == 47'd0, "band changed without load_coarse");
    for (int n = 0; n <= 4; n++) begin
      dm_f1n = 3'(n); dm_load = 1; tick(); dm_load = 0;
      check(dm_f1 == 4'((1 << n) - 1), $sformatf("F1 count %0d -> %b", n, dm_f1));
    end
    dm_f1n = 3'd1; tick(2);
    check(dm_f1 == 4'b1111, "F1 moved without load (frozen in tracking)");
    dm_f1live = 1; tick();
    check(dm_f1 == 4'b0001, "F1 does not follow in open loop");
    dm_f1live = 0;
    case_end("48 bands and F1 0..4 decoded; no change without a load");

    // ---- frac_acc_24576: N = 9.375, carries in a pattern of 8 ----
    // p written at R_k is the ratio of the cycle after (the divider's latency), so p carries
    // the carry of acc_k + frac: the pattern leads the accumulator's own carries by one.
    case_begin("frac_acc_24576");
    begin
      int pat[8] = '{1, 2, 1, 1, 2, 1, 2, 1};
      int sum = 0;
      string seen = "";
      fa_mode = 1; fa_nint = 4'd9; fa_frac = 16'd24576; fa_run = 0; tick(2);
      check(fa_acc == 16'd0 && fa_p == 3'd1, "held divider: acc or p wrong");
      fa_run = 1;
      #1;                                  // let acc_next follow run before checking it
      for (int n = 0; n < 24; n++) begin
        logic [15:0] want_next;
        want_next = fa_acc + 16'd24576;
        check(fa_accn == want_next, "acc_next is not acc + frac");
        tick();
        check(fa_acc == want_next, "acc did not take acc_next");
        check(fa_p == 3'(pat[n % 8]), $sformatf("cycle %0d: p=%0d want %0d", n, fa_p, pat[n % 8]));
        sum += 8 + fa_p;
        if (n < 8) seen = {seen, $sformatf("%0d", fa_p)};
      end
      check(sum == 3 * 75, $sformatf("ratio sum over 24 = %0d, want 225", sum));
      case_end($sformatf("p over 8 cycles %s, ratio sum 75 per 8", seen));
    end

    // ---- frac_acc_1024: N = 9 + 1/64, one carry every 64 cycles ----
    case_begin("frac_acc_1024");
    begin
      int carries[$];
      fa_run = 0; fa_frac = 16'd1024; tick(2);
      fa_run = 1;
      for (int n = 1; n <= 192; n++) begin
        tick();
        if (fa_p == 3'd2) carries.push_back(n);
        else check(fa_p == 3'd1, "p not 1 or 2");
      end
      check(carries.size() == 3, $sformatf("%0d carries in 192 cycles", carries.size()));
      if (carries.size() == 3)
        check(carries[0] == 63 && carries[1] == 127 && carries[2] == 191,
              $sformatf("carries at %0d %0d %0d", carries[0], carries[1], carries[2]));
      // p leads the accumulator's carry (at 64, 128, 192) by one cycle
      case_end($sformatf("%0d carries of p in 192 cycles (at 63, 127, 191)", carries.size()));
    end

    // ---- frac_acc_integer: alpha = 0, ratio 9 and 12 ----
    case_begin("frac_acc_integer");
    fa_run = 0; tick();
    fa_mode = 0; fa_frac = 16'd24576; fa_nint = 4'd9; fa_run = 1;
    for (int n = 0; n < 20; n++) begin
      tick();
      check(fa_p == 3'd1 && fa_acc == 16'd0 && fa_accn == 16'd0, "integer mode moved");
    end
    fa_nint = 4'd12; fa_frac = 16'd0; fa_mode = 1;
    for (int n = 0; n < 20; n++) begin
      tick();
      check(fa_p == 3'd4 && fa_acc == 16'd0, "N = 12.0 wrong");
    end
    fa_run = 0;
    case_end("p constant (1 at N 9, 4 at N 12), acc 0");

    // ---- dtc_launch: computed a cycle ahead, launched on the falling edge (R4) ----
    case_begin("dtc_launch");
    begin
      logic [11:0] c0;
      logic [21:0] dec;
      int t_rise_ok = 1;
      dt_en = 1; dt_g = 16'd16000; dt_acc = 16'd0;
      @(negedge clk); #1;                   // settle on code 0
      @(posedge clk); #1;
      dt_acc = 16'd40000;                   // residue known a cycle ahead
      c0 = dt_code;
      @(posedge clk); #0.5;                 // R: code registered, not launched
      check(dt_code == c0, "code changed at the rising edge");
      #8;                                   // R + 8.5 ns
      check(dt_code == c0, "code changed prev_ctl the falling edge");
      @(negedge clk); #0.5;                 // R + 10.5 ns: launched
      check(dt_code == 12'(dtc_expect(16000, 40000)),
            $sformatf("code %0d, want %0d", dt_code, dtc_expect(16000, 40000)));
      dec = dtc_decode(dtc_expect(16000, 40000));
      check({dt_dsel1, dt_dsel2, dt_dcap} == dec, "selector/fine decode wrong");
      // no control ever changes at a rising edge: watch 40 cycles with a moving residue
      for (int n = 0; n < 40; n++) begin
        logic [21:0] prev_ctl;
        dt_acc = 16'(n * 24576);
        @(posedge clk);
        prev_ctl = {dt_dsel1, dt_dsel2, dt_dcap};
        #2;
        if ({dt_dsel1, dt_dsel2, dt_dcap} != prev_ctl) t_rise_ok = 0;
      end
      check(t_rise_ok == 1, "a DTC control changed within 2 ns after a rising edge");
      dt_en = 0; @(negedge clk); @(negedge clk); #1;
      check(dt_code == 12'd0 && dt_dsel1 == 9'd1 && dt_dsel2 == 8'd1 && dt_dcap == 5'd0,
            "en = 0 did not give code 0");
      case_end($sformatf("code %0d launched at the falling edge", dtc_expect(16000, 40000)));
    end

    // ---- dtc_clamp: clamp to 2303 and decode of random codes ----
    case_begin("dtc_clamp");
    begin
      int seed = 12345, nbad = 0, nclamp = 0;
      dt_en = 1;
      for (int n = 0; n < 302; n++) begin
        int e;
        if (n == 0)      begin dt_g = 16'hFFFF; dt_acc = 16'hFFFF; end
        else if (n == 1) begin dt_g = 16'd36848; dt_acc = 16'hFFFF; end
        else begin dt_g = 16'($random(seed)); dt_acc = 16'($random(seed)); end
        @(posedge clk); @(negedge clk); #1;
        e = dtc_expect(dt_g, dt_acc);
        if (e == 2303) nclamp++;
        if (dt_code != 12'(e) || {dt_dsel1, dt_dsel2, dt_dcap} != dtc_decode(e)) nbad++;
        if (n == 0) check(dt_code == 12'd2303 && dt_dsel1 == 9'h100 && dt_dsel2 == 8'h80 &&
                          dt_dcap == 5'd31, "full scale not clamped to tap 71, fine 31");
        if (n == 1) check(dt_code == 12'd2302, $sformatf("just below clamp: %0d", dt_code));
      end
      check(nbad == 0, $sformatf("%0d of 302 codes wrong", nbad));
      dt_en = 0;
      case_end($sformatf("302 codes (%0d clamped) decoded right", nclamp));
    end

    // ---- dtc_offset_unit: signed offset added before the clamp, also with en = 0 ----
    case_begin("dtc_offset_unit");
    begin
      int seed = 777, nbad = 0, nlo = 0, nhi = 0, e;
      int gs[7]   = '{65535, 65535, 65535, 16000, 16000, 0, 16000};
      int as[7]   = '{65535, 65535, 65535, 40000, 40000, 0, 40000};
      int offs[7] = '{-2000, -32768, 32767, 100, -100, 2304, -611};
      int want[7] = '{2095, 0, 2303, 710, 510, 2303, 0};
      string det = "";
      dt_en = 1;
      foreach (gs[j]) begin
        dt_g = 16'(gs[j]); dt_acc = 16'(as[j]); dt_off = 16'(offs[j]);
        @(posedge clk); @(negedge clk); #1;
        check(dt_code == 12'(want[j]) && {dt_dsel1, dt_dsel2, dt_dcap} == dtc_decode(want[j]),
              $sformatf("g %0d acc %0d offset %0d: code %0d, want %0d", gs[j], as[j], offs[j],
                        dt_code, want[j]));
        det = {det, $sformatf("%0d ", dt_code)};
      end
      // en = 0: the offset alone
      dt_en = 0; dt_g = 16'd16000; dt_acc = 16'd40000; dt_off = 16'd500;
      @(posedge clk); @(negedge clk); #1;
      check(dt_code == 12'd500, $sformatf("en = 0, offset 500: code %0d", dt_code));
      dt_off = -16'sd1;
      @(posedge clk); @(negedge clk); #1;
      check(dt_code == 12'd0, $sformatf("en = 0, offset -1: code %0d", dt_code));
      for (int n = 0; n < 400; n++) begin
        dt_en = ($random(seed) & 3) != 0;
        dt_g = 16'($random(seed)); dt_acc = 16'($random(seed));
        dt_off = (n % 2) ? 16'($random(seed) % 3000) : 16'($random(seed));
        @(posedge clk); @(negedge clk); #1;
        e = dtc_expect(dt_g, dt_acc, int'(signed'(dt_off)), dt_en);
        nlo += (e == 0); nhi += (e == 2303);
        if (dt_code != 12'(e) || {dt_dsel1, dt_dsel2, dt_dcap} != dtc_decode(e)) nbad++;
      end
      check(nbad == 0, $sformatf("%0d of 400 random codes wrong", nbad));
      dt_en = 0; dt_off = 16'd0;
      case_end($sformatf("fixed cases %s; 400 random g, acc, offset, en: %0d wrong, %0d at 0, %0d at 2303",
                         det, nbad, nlo, nhi));
    end

    // ---- lock_alternating: lock within W decisions ----
    case_begin("lock_alternating");
    begin
      int n_lock = -1;
      ld_win = 8'd32; ld_rmax = 8'd8; ld_acq = 1;
      ld_clear = 1; tick(); ld_clear = 0;
      ld_en = 1;
      for (int n = 1; n <= 64; n++) begin
        ld_late = n % 2; ld_integ = 24'd30000 + 24'(8 * (n % 2));
        tick();
        if (ld_locked && n_lock < 0) n_lock = n;
      end
      ld_en = 0;
      check(n_lock > 0 && n_lock <= 32, $sformatf("locked after %0d decisions", n_lock));
      case_end($sformatf("locked after %0d decisions (W = 32)", n_lock));
    end

    // ---- lock_long_run: runs longer than R never lock; a run below 4 R while locked, or any
    // run with run_loss low (hold, slew), keeps lock ----
    case_begin("lock_long_run");
    begin
      int n_long = 0, ever = 0;
      ld_clear = 1; tick(); ld_clear = 0;
      ld_en = 1; ld_integ = 24'd30000;
      for (int n = 0; n < 320; n++) begin
        ld_late = (n / 12) % 2;              // runs of 12 > R = 8
        tick();
        if (ld_locked) ever = 1;
        if (ld_long) n_long++;
      end
      check(ever == 0, "locked with runs of 12");
      check(n_long >= 26, $sformatf("%0d long-run pulses, want one a run", n_long));
      // hold never relocks: alternating decisions with acq_en = 0
      ld_acq = 0;
      for (int n = 0; n < 96; n++) begin ld_late = n % 2; tick(); if (ld_locked) ever = 1; end
      check(ever == 0, "locked with acq_en = 0 (hold)");
      ld_acq = 1;
      for (int n = 0; n < 64; n++) begin ld_late = n % 2; tick(); end
      check(ld_locked, "no lock after alternating decisions");
      // a run of 31 = 4 R - 1 while locked: lock kept (R9), one long-run pulse
      n_long = 0;
      ld_late = 0; tick();
      for (int n = 0; n < 31; n++) begin ld_late = 1; tick(); if (ld_long) n_long++;
        check(ld_locked && !ld_lost, "lock dropped on a run below 4 R"); end
      check(n_long == 1, $sformatf("%0d long-run pulses in one run", n_long));
      // a run of 50 with run_loss low: lock kept
      ld_loss = 0;
      for (int n = 0; n < 50; n++) begin ld_late = 0; tick();
        check(ld_locked && !ld_lost, "lock dropped on a run with run_loss low"); end
      ld_loss = 1;
      // saturated integral: lock lost
      ld_sat = 1; tick(); ld_sat = 0;
      check(!ld_locked && ld_lost, "saturated integral did not drop lock");
      ld_en = 0;
      case_end("no lock with runs of 12 or in hold; lock kept over a run of 31 (4 R - 1) and over a run of 50 with run_loss low; lost on sat");
    end

    // ---- lock_drift: alternating decisions but a drifting integral ----
    case_begin("lock_drift");
    begin
      int ever = 0;
      ld_clear = 1; tick(); ld_clear = 0;
      ld_en = 1;
      for (int n = 0; n < 160; n++) begin
        ld_late = n % 2; ld_integ = 24'd30000 + 24'(40 * n);   // 32 * 40 = 1280 > 512
        tick();
        if (ld_locked) ever = 1;
      end
      check(ever == 0, "locked with the integral drifting 1280/256 LSB a window");
      for (int n = 0; n < 64; n++) begin ld_late = n % 2; ld_integ = 24'd40000; tick(); end
      check(ld_locked, "no lock once the drift stopped");
      ld_en = 0;
      case_end("drift 5 LSB a window: no lock; drift 0: lock");
    end

    // ---- lock_loss_run: lock lost at the decision that makes a run 4 R long; run_over ----
    case_begin("lock_loss_run");
    begin
      int at[3], n_lost, over_bad;
      int rm[3] = '{8, 1, 255};
      string det;
      det = ""; over_bad = 0;
      foreach (rm[k]) begin
        ld_rmax = 8'(rm[k]); ld_win = 8'd32; ld_loss = 1;
        ld_clear = 1; tick(); ld_clear = 0;
        ld_en = 1; ld_integ = 24'd30000;
        for (int n = 0; n < 64; n++) begin ld_late = n % 2; tick(); end
        check(ld_locked, $sformatf("R %0d: no lock after alternating decisions", rm[k]));
        at[k] = -1; n_lost = 0;
        ld_late = 0; tick();
        for (int n = 1; n <= 4 * rm[k] + 4; n++) begin
          ld_late = 1;
          #8;                                      // before the edge: losing is combinational
          if (ld_losing && at[k] < 0) at[k] = n;
          tick();
          n_lost += ld_lost;
          over_bad += (ld_over != (n > rm[k]));
        end
        check(at[k] == 4 * rm[k] && n_lost == 1 && !ld_locked,
              $sformatf("R %0d: lost at decision %0d of the run (want %0d), %0d lost pulses",
                        rm[k], at[k], 4 * rm[k], n_lost));
        det = {det, $sformatf("R %0d lost at %0d; ", rm[k], at[k])};
      end
      check(over_bad == 0, $sformatf("run_over wrong after %0d decisions", over_bad));
      ld_en = 0; ld_rmax = 8'd8;
      case_end($sformatf("%srun_over high exactly on decisions beyond R", det));
    end

    // ---- lms_unit: sign, pairing two edges back, gear, saturation ----
    case_begin("lms_unit");
    begin
      logic [15:0] accs[$];
      lm_gload = 16'd1000; lm_load = 1; tick(); lm_load = 0;
      lm_shift = 1; lm_mu = 8'd4; lm_gear = 0;
      // residue acc_k presented during cycle k (after R_k), as frac_acc's register holds
      // it; the decision used at R_(k+2) judges the edge coded with it.
      // Residues alternate high/low, so pairing with the wrong cycle flips every update.
      for (int k = 0; k < 24; k++) begin
        lm_acc = (k % 2) ? 16'd10000 : 16'd50000;
        accs.push_back(lm_acc);
        // This iteration's decision is taken at the edge R_(k+1) and judges the edge coded
        // with acc_(k-1). late = 1 exactly when that paired residue is large.
        lm_upd = (k >= 2);
        lm_late = (k >= 2) ? (accs[k - 1] >= 16'd32768) : 1'b0;
        tick();
      end
      lm_upd = 0;
      check(lm_g == 16'd1000 - 16'd88, $sformatf("g = %0d after 22 updates, want 912", lm_g));
      // opposite sign: late with small residue -> g rises; gear 2 -> steps of 16
      lm_gear = 3'd2;
      for (int k = 24; k < 28; k++) begin
        lm_acc = (k % 2) ? 16'd10000 : 16'd50000;
        accs.push_back(lm_acc);
        lm_upd = 1; lm_late = (accs[k - 1] < 16'd32768);
        tick();
      end
      lm_upd = 0; lm_gear = 0;
      check(lm_g == 16'd912 + 16'd64, $sformatf("g = %0d, want 976", lm_g));
      lm_gload = 16'd5; lm_load = 1; tick(); lm_load = 0;
      lm_mu = 8'd10; lm_acc = 16'd50000; lm_upd = 1; lm_late = 1; tick(4);
      check(lm_g == 16'd0, $sformatf("g = %0d, not clamped at 0", lm_g));
      lm_upd = 0;
      // in lock, moving one way: full steps still after 2048 updates
      lm_gload = 16'd30000; lm_load = 1; tick(); lm_load = 0;
      lm_mu = 8'd4; lm_locked = 1; lm_acc = 16'd50000; lm_late = 0; lm_upd = 1;
      tick(2048);
      check(lm_g == 16'd30000 + 16'd8192, $sformatf("g = %0d after 2048 steps of +4, want 38192", lm_g));
      tick(8);
      check(lm_g == 16'd38192 + 16'd32 && !lm_fine,
            $sformatf("g = %0d after 8 more steps of +4, want 38224 (fine %0d)", lm_g, lm_fine));
      lm_upd = 0; lm_locked = 0; lm_shift = 0;
      case_end("22 updates of -4, 4 of +16 at gear 2, clamp at 0; 2056 full steps one way in lock, none of them quarter");
    end

    // ---- lms_gear: the LMS gear after a cold load, its windows, long runs, zero residue ----
    case_begin("lms_gear");
    begin
      int g0, g1;
      int det_g[5];
      lm_mu = 8'd2; lm_gear = 0; lm_shift = 1; lm_acc = 16'd50000; lm_locked = 0;
      lm_gload = 16'd16000; lm_load = 1; lm_cold = 1; tick(); lm_load = 0; lm_cold = 0; tick(1);
      check(u_lm.lgear == 3'd5 && lm_coarse, $sformatf("LMS gear %0d after a cold load, want 5", u_lm.lgear));
      g0 = lm_g; lm_run(1, 1);
      check(lm_g == 16'(g0 + 64), $sformatf("one update at LMS gear 5: g %0d -> %0d, want +64", g0, lm_g));
      lm_run(63, 1);                                         // 64 one way: held at 5
      det_g[0] = u_lm.lgear;
      lm_run(64, 0);                                         // net 0: down to 4
      det_g[1] = u_lm.lgear;
      lm_run(56, 1); lm_run(8, 0);                           // net +56: up to 5
      det_g[2] = u_lm.lgear;
      lm_run(36, 1); lm_run(28, 0);                          // net +36, as the last: held
      det_g[3] = u_lm.lgear;
      lm_run(36, -1); lm_run(28, 0);                         // net -36, turned: down to 4
      det_g[4] = u_lm.lgear;
      check(det_g[0] == 5 && det_g[1] == 4 && det_g[2] == 5 && det_g[3] == 5 && det_g[4] == 4,
            $sformatf("LMS gear after the windows %0d %0d %0d %0d %0d, want 5 4 5 5 4",
                      det_g[0], det_g[1], det_g[2], det_g[3], det_g[4]));
      // a long run: steps of mu << gear, the window kept
      lm_over = 1; g0 = lm_g; lm_run(100, 1); g1 = lm_g; lm_over = 0;
      check(g1 == g0 + 200 && u_lm.lgear == 3'd4 && u_lm.lwin == 6'd0,
            $sformatf("100 updates in a long run: g +%0d (want +200), LMS gear %0d, window %0d", g1 - g0, u_lm.lgear, u_lm.lwin));
      // a zero residue moves nothing
      lm_acc = 16'd0; tick(2); g0 = lm_g; lm_run(10, 1);
      check(lm_g == 16'(g0) && u_lm.lwin == 6'd0, $sformatf("zero residue: g %0d -> %0d", g0, lm_g));
      lm_acc = 16'd50000; tick(2);
      // four windows of net 0 to 0, not coarse from 2 down
      lm_run(128, 0);
      check(u_lm.lgear == 3'd2 && !lm_coarse, $sformatf("LMS gear %0d (coarse %0d) after two more windows", u_lm.lgear, lm_coarse));
      lm_run(128, 0);
      check(u_lm.lgear == 3'd0, $sformatf("LMS gear %0d at the end", u_lm.lgear));
      // a load of stored codes: gear 0
      lm_pair = 1; tick(); lm_pair = 0;
      lm_load = 1; tick(); lm_load = 0;
      check(u_lm.lgear == 3'd0, "a load of stored codes kept the LMS gear");
      lm_shift = 0; lm_acc = 0;
      case_end($sformatf("mu 2: LMS gear 5 after a cold load, +64 an update; windows of net +64, 0, +56, +36 (as the last), -36 (turned) give %0d %0d %0d %0d %0d; 100 updates in a long run +200 with the window kept; a zero residue moves nothing; gear 0 at a load of stored codes",
                         det_g[0], det_g[1], det_g[2], det_g[3], det_g[4]));
    end

    // ---- lms_switch: quarter steps once the net move over 256 updates is within 2 mu; full
    // again on a lock fall, a commit, a mode change and a load ----
    case_begin("lms_switch");
    begin
      int g0;
      string det;
      lm_mu = 8'd4; lm_gear = 0; lm_shift = 1; lm_acc = 16'd50000; lm_locked = 1;
      lm_gload = 16'd30000; lm_load = 1; tick(); lm_load = 0; tick(1);
      // net +4 (3 steps up, the 256th up): full steps kept
      lm_run(252, 0); lm_run(4, 1);
      check(!lm_fine && lm_g == 16'd30016, $sformatf("net +4: fine %0d, g %0d, want 0, 30016", lm_fine, lm_g));
      // a window broken by gear 1 starts again at gear 0
      lm_gear = 3'd1; lm_run(100, 0); lm_gear = 0;
      lm_run(255, 0);
      check(!lm_fine, "quarter steps after 255 updates at gear 0");
      lm_run(1, 1);                                          // net +2, the 256th up
      check(lm_fine && lm_g == 16'd30024, $sformatf("net +2 at the 256th update: fine %0d, g %0d, want 1, 30024", lm_fine, lm_g));
      lm_run(8, 1);
      check(lm_g == 16'd30032, $sformatf("g = %0d after 8 quarter steps of +1, want 30032", lm_g));
      lm_run(300, -1);                                       // a large move keeps quarter steps
      check(lm_fine && lm_g == 16'd29732, $sformatf("300 quarter steps down: fine %0d, g %0d, want 1, 29732", lm_fine, lm_g));
      // each event: full steps, then a window of net +2 or -2 at full steps switches again
      det = "";
      for (int e = 0; e < 3; e++) begin
        if (e == 0) begin lm_locked = 0; tick(); lm_locked = 1; end
        if (e == 1) begin
          // a commit starts the LMS gear at 5; five windows of net 0 bring it to 0
          lm_pair = 1; tick(); lm_pair = 0;
          check(u_lm.lgear == 3'd5 && lm_coarse, $sformatf("LMS gear %0d after a commit, want 5", u_lm.lgear));
          lm_run(320, 0);
          check(u_lm.lgear == 3'd0 && !lm_coarse, $sformatf("LMS gear %0d after five windows of net 0", u_lm.lgear));
        end
        if (e == 2) begin lm_mode = 2'd2; tick(); lm_mode = 2'd1; tick(); end
        check(!lm_fine, $sformatf("quarter steps kept after event %0d", e));
        g0 = lm_g;
        lm_run(252, 0);
        if (e == 1) begin lm_run(3, -1); lm_run(1, 1); end  // net -2, the 256th up
        else        begin lm_run(3, 1); lm_run(1, -1); end  // net +2, the 256th down
        check(lm_fine && lm_g == 16'(g0 + (e == 1 ? -8 : 8)),
              $sformatf("event %0d: fine %0d, g %0d -> %0d over a window of net %0d full steps", e, lm_fine, g0, lm_g, e == 1 ? -2 : 2));
        det = {det, $sformatf("%0d>%0d ", g0, lm_g)};
      end
      lm_gload = 16'd30000; lm_load = 1; tick(); lm_load = 0;
      check(!lm_fine, "quarter steps kept after a load");
      lm_locked = 0; lm_run(256, 0);
      check(!lm_fine, "quarter steps out of lock");
      lm_locked = 0; lm_shift = 0; lm_acc = 0;
      case_end($sformatf("mu 4: net +4 over 256 updates keeps full steps; a window broken by gear 1 restarts; net +2 switches at the 256th update, not the 255th; quarter steps kept over 300 one way; lock fall, commit (after its LMS gear has come down), mode change each give full steps again, then a window of net +-2 at full steps (g %s) switches; a load gives full steps; none out of lock",
                         det));
    end


    // ---- pi_shift: an integral shift applies at the decision two cycles on; p_only holds integral and gear ----
    case_begin("pi_shift");
    begin
      logic [23:0] i0;
      pi_kp = 16'd256; pi_ki = 16'd16; pi_gstart = 3'd2; pi_gload = 1; tick(); pi_gload = 0;
      pi_load(24'd25600);                                  // 100 LSB
      pi_shift = -12'sd40; tick(); pi_shift = 0; tick();
      pi_decide(0);                                        // 100 - 40 + ki<<2
      check(pi_i == 24'd25600 - 24'd10240 + 24'd64, $sformatf("I = %0d after a -40 shift", pi_i));
      pi_shift = 12'sd100; tick(); pi_shift = 0; tick();
      pi_decide(1);
      check(pi_i == 24'd25600 - 24'd10240 + 24'd64 + 24'd25600 - 24'd64,
            $sformatf("I = %0d after a +100 shift", pi_i));
      i0 = pi_i;
      pi_gstart = 3'd3; pi_gload = 1; tick(); pi_gload = 0;
      force u_pi.p_only = 1'b1;
      tick();
      for (int k = 0; k < 8; k++) pi_decide(k % 2);
      check(pi_i == i0 && pi_gear == 3'd3, $sformatf("p_only: I %0d (was %0d), gear %0d", pi_i, i0, pi_gear));
      pi_decide(0);
      check(pi_w == i0 + (24'd256 << 3), $sformatf("p_only: W %0d, want I + kp << 3", pi_w));
      release u_pi.p_only;
      case_end("shift -40 and +100 LSB two cycles on; p_only keeps I and gear 3 over 8 decisions, W = I + kp << 3");
    end

    // ---- dco_map_f1_step: F1 one cell a step, held at 0 and 4, load wins ----
    case_begin("dco_map_f1_step");
    begin
      dm_f1n = 3'd2; dm_load = 1; tick(); dm_load = 0;
      check(dm_f1c == 3'd2 && dm_f1 == 4'b0011, $sformatf("F1 %0d %b after a load of 2", dm_f1c, dm_f1));
      repeat (4) begin dm_f1up = 1; tick(); dm_f1up = 0; end
      check(dm_f1c == 3'd4 && dm_f1 == 4'b1111, $sformatf("F1 %0d %b after 4 steps up from 2", dm_f1c, dm_f1));
      repeat (6) begin dm_f1dn = 1; tick(); dm_f1dn = 0; end
      check(dm_f1c == 3'd0 && dm_f1 == 4'b0000, $sformatf("F1 %0d after 6 steps down", dm_f1c));
      dm_f1n = 3'd3; dm_load = 1; dm_f1up = 1; tick(); dm_load = 0; dm_f1up = 0;
      check(dm_f1c == 3'd3 && dm_f1 == 4'b0111, "a load with a step did not take the load");
      case_end("2 -> 4 held at 4, -> 0 held at 0; a load wins over a step");
    end

    // ---- band_search_unit: nearest band, trials of 24 cycles, loads only with the ring off ----
    case_begin("band_search_unit");
    begin
      int n, trials, run_len, bad_len, load_on, want, pick, cnt_meas;
      real c, best, c_pick;
      // ring period of band b: 600 + 65 b ps; target 12 * 9.375 = 112.5 counts
      best = 1e9; want = 0;
      for (int b = 0; b < 48; b++) begin
        c = $floor(24.0 * 20000.0 / (2.0 * (bs_p0 + 65.0 * b)));
        if ($abs(c - 112.5) < best) begin best = $abs(c - 112.5); want = b; end
      end
      bs_start = 1; tick(); bs_start = 0;
      n = 0; trials = 0; run_len = 0; bad_len = 0; load_on = 0;
      while (!bs_done && !bs_fail && n < 400) begin
        tick(); n++;
        if (bs_en) run_len++;
        else if (run_len > 0) begin trials++; bad_len += (run_len != 24); run_len = 0; end
        load_on += bs_load && bs_en;
      end
      check(bs_done && !bs_fail, $sformatf("no done after %0d cycles (fail %b cause %0d)", n, bs_fail, bs_cause));
      pick = bs_best;
      c_pick = $floor(24.0 * 20000.0 / (2.0 * (bs_p0 + 65.0 * bs_best)));
      check($abs(c_pick - 112.5) <= best + 1.0,
            $sformatf("band %0d (%0.0f counts), nearest %0d (%0.1f off)", bs_best, c_pick, want, best));
      check(trials <= 7 && bad_len == 0, $sformatf("%0d trials, %0d not 24 cycles long", trials, bad_len));
      check(load_on == 0, "band loaded with the ring on");
      // measure mode: one trial at band 10
      bs_meas = 1; tick(); bs_meas = 0;
      n = 0; while (!bs_done && n < 60) begin tick(); n++; end
      c = 24.0 * 20000.0 / (2.0 * (bs_p0 + 650.0));
      check(bs_done && $abs(bs_count - c) <= 1.5, $sformatf("measure: count %0d, want %0.1f", bs_count, c));
      cnt_meas = bs_count;
      // abort mid-trial: idle, ring off
      bs_start = 1; tick(); bs_start = 0; tick(10);
      bs_abort = 1; tick(); bs_abort = 0; tick();
      check(!bs_busy && !bs_en && bs_mrst, "abort left the ring on");
      // no ring: fail, cause 2
      bs_dead = 1; bs_start = 1; tick(); bs_start = 0;
      n = 0; while (!bs_fail && n < 100) begin tick(); n++; end
      check(bs_fail && bs_cause == 2'd2, $sformatf("dead ring: fail %b cause %0d", bs_fail, bs_cause));
      bs_dead = 0;
      // N = 12 with band 0 too slow: fail, cause 1
      bs_p0 = 2000.0; bs_nint = 4'd12; bs_frac = 16'd0;
      bs_start = 1; tick(); bs_start = 0;
      n = 0; while (!bs_fail && !bs_done && n < 400) begin tick(); n++; end
      check(bs_fail && bs_cause == 2'd1, $sformatf("band 0 too slow: fail %b cause %0d", bs_fail, bs_cause));
      case_end($sformatf("9.375: band %0d (nearest %0d) in %0d trials of 24 cycles; measure at band 10: %0d counts; abort, dead ring (cause 2), band 0 too slow (cause 1)",
                         pick, want, trials, cnt_meas));
    end

    // ---- ref_mon_unit: no slip in step, a divider edge missing or extra, reference stopped ----
    case_begin("ref_mon_unit");
    begin
      int t_lost, n_back, f0, s0;
      rm_en = 1; #1; rm_en = 0; #40; rm_en = 1;  // a clear: a falling edge of the monitor's clear
      rm_cycles(200);
      check(rm_nfast == 0 && rm_nslow == 0 && !rm_lost, $sformatf("%0d/%0d slips in step", rm_nfast, rm_nslow));
      // a divider edge missing: one divider cycle holds two reference edges
      #20; rm_cycles(40);
      check(rm_nslow == 1 && rm_nfast == 0, $sformatf("missing edge: slow %0d fast %0d", rm_nslow, rm_nfast));
      // an extra divider edge mid-cycle: one divider cycle holds none
      #9; rm_fdiv_pulse(); rm_cycles(40);
      check(rm_nfast == 1 && rm_nslow == 1, $sformatf("extra edge: fast %0d slow %0d", rm_nfast, rm_nslow));
      // reference stopped: ref_lost at the 4th divider edge after its last edge
      f0 = rm_nfast; s0 = rm_nslow;
      rm_ref_on = 0;
      t_lost = -1;
      for (int k = 1; k <= 20; k++) begin rm_cycles(1); #1; if (t_lost < 0 && rm_lost) t_lost = k; end
      check(t_lost >= 4 && t_lost <= 6, $sformatf("ref_lost after %0d divider cycles", t_lost));
      rm_ref_on = 1;
      n_back = -1;
      for (int k = 1; k <= 80; k++) begin rm_cycles(1); #1; if (n_back < 0 && !rm_lost) n_back = k; end
      check(n_back >= 64 && n_back <= 66, $sformatf("ref_lost ended after %0d reference edges", n_back));
      case_end($sformatf("200 cycles in step: no slip; missing divider edge: 1 slow slip; extra: 1 fast slip; reference stopped: ref_lost at divider cycle %0d, ended %0d edges after it came back",
                         t_lost, n_back));
    end

    // ---- gain_scale: g carried from the calibration FRAC to FRAC, against the exact factor ----
    case_begin("gain_scale");
    begin
      int gg[6] = '{16000, 11447, 19982, 65535, 30000, 15000};
      int dd[6] = '{-960, -3840, 2048, -4095, 4095, 0};
      int nn[6] = '{9, 9, 8, 8, 11, 10};
      int ff[6] = '{64, 256, 31232, 1, 65535, 5};
      int n_cyc, worst_i;
      real want, err, worst, w_want;
      worst = 0.0; worst_i = 0;
      for (int i = 0; i < 6; i++) begin
        gs_g = gg[i]; gs_delta = dd[i]; gs_n = nn[i]; gs_hi = ff[i] >> 14;
        @(negedge clk) gs_start = 1;
        @(negedge clk) gs_start = 0;
        n_cyc = 1;
        while (!gs_done && n_cyc < 100) begin @(negedge clk); n_cyc++; end
        want = gg[i] * (1.0 - dd[i] / (65536.0 * (nn[i] + ff[i] / 65536.0)));
        if (want > 65535.0) want = 65535.0;
        err = $abs(gs_out - want);
        check(gs_done && n_cyc == 30, $sformatf("case %0d: done after %0d cycles", i, n_cyc));
        check(err <= 1.0 + 1e-4 * want, $sformatf("case %0d: g %0d -> %0d, want %0.2f", i, gg[i], gs_out, want));
        w_want = -dd[i] * 0.82 / ((nn[i] + ff[i] / 65536.0) ** 2);
        check($abs(gs_w - w_want) <= 0.6 + 0.03 * $abs(w_want),
              $sformatf("case %0d: integral shift %0d, want %0.2f", i, gs_w, w_want));
        if (err > worst) begin worst = err; worst_i = i; end
      end
      case_end($sformatf("six cases, |delta| up to 4095, N_int 8 to 11, one at the top rail: done 30 cycles after start, largest gain error %0.2f LSB (case %0d), integral shifts within 3 %% + 0.6",
                         worst, worst_i));
    end

    done();
    $finish(0);
  end

endmodule
