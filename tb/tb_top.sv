`timescale 1ns/1ps
// Logara RTL bench, part 2: logara_ctrl through its register port, closed around a behavioural
// model of the ring, clk2, divider, DTC and detector (below). Output: see tb_pkg.

module automatic tb_top;
  import tb_pkg::*;

  logic        clk = 1'b0, rst_n, late = 1'b0, reg_we = 1'b0;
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

  logic clk2 = 1'b0, fdiv = 1'b0;
  bit   ref_on = 1'b1;
  longint tick = 0;
  real  grid_step = 0.0;     // ns added once to the next half period: the whole grid moves
  real  grid_ps = 0.0;       // the grid's shift so far, ps
  real  half = 10.0;
  // reference: rising edges on the 10 ns + 20 k ns grid (plus grid_ps); low while ref_on is 0
  always begin
    half = 10.0 + grid_step;
    grid_ps = grid_ps + 1000.0 * grid_step;
    grid_step = 0.0;
    #(half);
    tick++;
    clk = ref_on && (tick % 2 == 1);
  end

  logara_ctrl dut (
    .clk_ref(clk), .rst_n, .late, .clk2, .fdiv, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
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
  // the gear in force from the next edge: a kick given at this edge acts at the next
  function automatic int gear_given();
    return dut.u_pi.kick ? int'(dut.u_pi.gear_kick) : int'(dut.gear);
  endfunction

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
  // Times in ps; reference rising edges R_k at 10000 + 20000 k while the reference runs.
  //   ring        runs while dco_en is high (and the ring is not stuck); period
  //               T = T0 + T_BAND * band + T_F1 * n1 + R23 * A3 * n2 + A3 * n3 (n: bits set),
  //               scaled by 1 + ppm * 1e-6, taken from the codes 1 ns after each reference
  //               edge; true F2/F3 ratio R23 = 8.3 against K23 = 8
  //   clk2        toggles on every ring edge while mmd_rst is low
  //   divider     counts ring edges while mmd_rst is low; its edge (fdiv, one ring period
  //               wide) ends a cycle of 8 + p ring periods, p taken at the edge before, so a
  //               ratio written at R_k sets the cycle after the current one (spice/mmd.sp).
  //               Released while the ring runs, its first cycle is placed to end at
  //               about R + D0 + phi0 later (a start near lock); released before the ring
  //               starts (band search), it counts from the ring's first edge
  //   DTC         t_ck = t_div + D0 + code * lsb_dtc, lsb_dtc = T_target * 16 / G0
  //   detector    armed on the reference's falling edge, decided by the first ck after it:
  //               late = (ck + noise after the reference's rising edge nearest it, shifted by
  //               ref_shift and grid_ps), so the error wraps at half a reference period; retimed on the
  //               next falling edge + 0.5 ns, taken by the logic at the rising edge after
  real T_BAND = 65.0, T_F1 = 30.0, A3 = 0.2, R23 = 8.3;     // changed by one case only
  localparam real D0 = 400.0;
  localparam real G0 = 16000.0;
  real    t_target = 20000.0 / 9.375;
  real    T0 = 0.0, lsb_dtc = 1.0, sigma = 2.0, ref_shift = 0.0, ppm = 0.0, phi0 = 30.0;
  bit     model_on = 1'b0, dec_q = 1'b0, armed = 1'b0, ring_stuck = 1'b0;
  real    last_err = 0.0, t_cur = 2000.0, t_lastR = 0.0;
  int     seed = 20240611;
  longint n_dec = 0, n_fdiv = 0, n_ck = 0, n_ring = 0;

  function automatic real period();
    int nb;
    real t;
    nb = 0;
    for (int i = 0; i < 47; i++) nb += (cdis[i] == 1'b0);
    t = T0 + T_BAND * nb + T_F1 * popcount(64'(f1)) + R23 * A3 * popcount(64'(f2))
        + A3 * popcount(64'(f3));
    return t * (1.0 + ppm * 1e-6);
  endfunction

  // the period of a band at F1 2 and fine word w (F3 LSBs, K23 = 8)
  function automatic real period_at(input int band, input int n1, input real w);
    int q;
    q = int'($floor(w / 8.0));
    return T0 + T_BAND * band + T_F1 * n1 + A3 * (R23 * q + (w - 8.0 * q));
  endfunction

  // set the model for ratio n with the lock point at fine word w_lock (F3 LSBs, K23 = 8,
  // band 24, two F1 bits)
  task automatic model_setup(input real n, input real w_lock);
    t_target = 20000.0 / n;
    T0       = 0.0;
    T0       = t_target - period_at(24, 2, w_lock);
    lsb_dtc  = t_target * 16.0 / G0;
  endtask

  // codes are read 1 ns after each reference edge
  always @(posedge clk) begin
    t_lastR = $realtime * 1000.0;
    #1;
    t_cur = period();
  end

  always @(posedge mmd_rst) clk2 = 1'b0;

  function automatic real now_ps();
    return $realtime * 1000.0;
  endfunction

  // the detector: one decision for the first ck after the falling edge
  task automatic bbpd_fire(input real tc);
    real e, noise;
    n_ck++;
    if (!armed) return;
    armed = 1'b0;
    e = tc - ref_shift - grid_ps - 10000.0;
    e = e - 20000.0 * $floor(e / 20000.0 + 0.5);
    noise = sigma * $dist_normal(seed, 0, 1000) / 1000.0;
    last_err = e;
    dec_q = (e + noise > 0.0);
    n_dec++;
  endtask

  always @(negedge clk) begin
    #0.5;
    late = dec_q;
    armed = 1'b1;
  end

  // ring, clk2 and divider
  always begin : ring
    real t_ring, t_ck;
    int  cnt, plat;
    bit  div_on, was_rst, fresh;
    wait (model_on && dco_en && !ring_stuck);
    t_ring = now_ps();
    t_cur = period();
    cnt = 0; plat = p; div_on = 1'b0; was_rst = 1'b1; fresh = 1'b1;
    while (model_on && dco_en && !ring_stuck) begin
      #((t_ring + t_cur - now_ps()) / 1000.0);
      t_ring = t_ring + t_cur;
      n_ring++;
      if (fdiv) fdiv = 1'b0;
      if (mmd_rst) begin
        was_rst = 1'b1;
        div_on = 1'b0;
        clk2 = 1'b0;
      end else begin
        clk2 = ~clk2;
        if (was_rst) begin
          // divider released: its first cycle is placed relative to the last reference edge
          was_rst = 1'b0;
          div_on = 1'b1;
          plat = p;
          if (!fresh && now_ps() - t_lastR < 5000.0 && t_lastR - D0 + phi0 < t_ring) begin
            real t0;
            t0 = t_lastR - D0 + phi0;
            cnt = 0;
            while (t0 + t_cur * (cnt + 1) <= t_ring + 0.001) cnt++;
            t_ring = t0 + t_cur * cnt;
          end else begin
            cnt = 1;
          end
        end else begin
          cnt++;
        end
        if (div_on && cnt == 8 + plat) begin
          fdiv = 1'b1;
          n_fdiv++;
          plat = p;
          cnt = 0;
          t_ck = t_ring + D0 + dtc_code * lsb_dtc;
          fork
            begin
              real tc;
              tc = t_ck;
              #((tc - now_ps()) / 1000.0);
              bbpd_fire(tc);
            end
          join_none
        end
      end
      fresh = 1'b0;
    end
    fdiv = 1'b0;
  end

  // ------------------------------------------------------------------ helpers
  task automatic reset_dut();
    model_on = 1'b0; dec_q = 1'b0; ref_shift = 0.0; ppm = 0.0; phi0 = 30.0;
    ring_stuck = 1'b0; ref_on = 1'b1; armed = 1'b0;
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



  // X or Z on any output, at both clock edges from the first edge after reset is applied;
  // dco_en from the second rising edge and the coarse codes from the third, when the reset
  // delay's plain flops have filled
  int   x_seen = 0, x_checks = 0, x_rises = 0;
  bit   x_armed = 1'b0;
  string x_first = "";
  // any X or Z bit makes the reduction XOR unknown
  function automatic bit xz(input logic [255:0] v);
    return (^v) === 1'bx;
  endfunction

  always @(posedge clk) x_rises++;
  always @(clk) begin
    #0.2;
    if (x_armed) begin
      string where;
      x_checks++;
      where = {xz({oe, mmd_rst, p}) ? "oe/mmd_rst/p " : "",
               (x_rises >= 2 && xz(dco_en)) ? "dco_en " : "",
               (x_rises >= 3 && xz({cdis, s1, s2})) ? "coarse " : "", xz({f1, f2, f3}) ? "fine " : "",
               xz({dsel1, dsel2, dcap, dtc_code}) ? "dtc " : "",
               xz({locked, state, int_sat}) ? "status " : "",
               xz({w_word, g_gain, acc_res}) ? "debug " : "",
               xz(reg_rdata) ? $sformatf("reg_rdata(addr %0d) ", reg_addr) : ""};
      if (where != "") begin
        if (x_seen == 0) x_first = $sformatf("at %0t ns in %s", $time, where);
        x_seen++;
      end
    end
  end

  // the active ratio and mode change only with a commit pulse
  int   ratio_bad = 0;
  logic [20:0] ratio_q = '0;
  always @(posedge clk) begin
    #0.5;
    if (rst_n === 1'b1 && {dut.frac_mode, dut.n_int, dut.frac} !== ratio_q && !dut.pair_changed)
      ratio_bad++;
    ratio_q = {dut.frac_mode, dut.n_int, dut.frac};
  end

  // ------------------------------------------------------------------ cold start helpers
  localparam int S_BSEARCH = 1, S_ACQ = 11, S_FAIL = 12, S_OL_MEAS = 13;
  localparam int CTRL_MEAS = 64, CTRL_PAGE = 128;
  localparam int P1_BAND = 3, P1_F1 = 4, P1_INTEG = 5, P1_GAIN = 6, P1_COUNT = 7, P1_K1 = 11,
                 P1_CAUSE = 15;

  // coarse codes may change only with the ring and oe low since the last clock edge
  int   coarse_bad = 0;
  logic en_before = 1'b0;
  always @(posedge clk) en_before = dco_en | oe;      // before the edge's updates
  always @(cdis or s1 or s2) begin
    #0.5;
    if (dco_en || oe || en_before) coarse_bad++;
  end

  // the ring stops only with oe already low before that edge: the buffer closes its gate on
  // the ring's own edges, so oe falling at the edge that stops the ring leaves clk_out high
  int   stop_with_oe = 0;
  logic oe_before = 1'b0;
  always @(posedge clk) oe_before = oe;               // before the edge's updates
  always @(negedge dco_en) if (oe_before === 1'b1) stop_with_oe++;

  // oe rising without lock outside open loop and hold
  int   oe_unlocked = 0;
  always @(posedge oe) begin
    #0.5;
    if (!locked && state != 4'(S_OPEN) && state != 4'(S_HOLD)) oe_unlocked++;
  end

  // a page-1 read (live values)
  task automatic read_p1(input int a, output int d, input int ctrl);
    reg_write(A_CTRL, ctrl | CTRL_PAGE);
    reg_read(a, d);
    reg_write(A_CTRL, ctrl);
  endtask

  // count of a trial at band b, mid fine codes (the model's expectation, ring edges / 2)
  function automatic real count_model(input int b);
    return 24.0 * 20000.0 / (2.0 * period_at(b, 2, 136.0));
  endfunction

  // the model's band whose count (unquantised) is nearest 12 N
  function automatic int band_nearest(input real n);
    int bb = 0;
    real best_d = 1.0e9;
    for (int b = 0; b < 48; b++)
      if ($abs(count_model(b) - 12.0 * n) < best_d) begin
        best_d = $abs(count_model(b) - 12.0 * n); bb = b;
      end
    return bb;
  endfunction

  // settings for a cold start (K23 8, tb gains), then RUN without START
  task automatic cold_start(input int mode, input int n_int, input int frac);
    reg_write(A_K23, 8);
    reg_write(A_KP, 207);
    reg_write(A_KI, 8);
    reg_write(A_LOCKW, 32);
    reg_write(A_LOCKR, 8);
    reg_write(A_MU, 2);
    reg_write(A_GAIN, 16000);
    reg_write(A_NINT, n_int);
    reg_write(A_FRAC, frac);
    reg_write(A_CTRL, mode | CTRL_COMMIT);
    model_on = 1'b1;
    reg_write(A_CTRL, mode | CTRL_RUN);
  endtask

  // follow a band search to its end: cycles in BSEARCH, trials (ring starts), oe high cycles
  task automatic watch_search(input int limit, output int n, output int trials, output int oe_hi);
    logic en_q;
    n = 0; trials = 0; oe_hi = 0; en_q = dco_en;
    while (state != 4'(S_BSEARCH) && n < 20) begin cycles(1); n++; end
    n = 0;
    while (state == 4'(S_BSEARCH) && n < limit) begin
      cycles(1); n++;
      trials += (dco_en && !en_q);
      en_q = dco_en;
      oe_hi += oe;
    end
  endtask

  // one band search at ratio n (model lock point w_lock at band 24): the band picked
  task automatic bs_case(input string name, input int n_int, input int frac, input int mode);
    int n, trials, oe_hi, pick, want, d, cb0;
    real nn, dbest, dpick;
    nn = n_int + frac / 65536.0;
    case_begin(name);
    reset_dut();
    model_setup(9.375, 140.4);
    cb0 = coarse_bad;
    cold_start(mode, n_int, frac);
    watch_search(400, n, trials, oe_hi);
    cycles(3);
    read_p1(P1_BAND, pick, mode | CTRL_RUN);
    want = band_nearest(nn);
    dbest = $abs(count_model(want) - 12.0 * nn);
    dpick = $abs(count_model(pick) - 12.0 * nn);
    read_p1(P1_COUNT, d, mode | CTRL_RUN);
    check(n > 0 && n <= 300, $sformatf("search took %0d cycles (limit 300, 6 us)", n));
    check(trials <= 7, $sformatf("%0d trials", trials));
    check(dpick <= dbest + 1.0, $sformatf("band %0d picked (%0.1f counts off), nearest %0d (%0.1f)",
                                          pick, dpick, want, dbest));
    check(oe_hi == 0, "oe high during band search");
    check(coarse_bad == cb0, "coarse codes changed with the ring or oe on");
    check(state == 4'(S_ACQ) || state == 4'(S_TRACK) || state == 4'(S_LOCKED),
          $sformatf("state %0d after the search", state));
    case_end($sformatf("N = %0.5f: %0d trials in %0d cycles (%0.2f us); band %0d (model count %0.1f, target %0.2f); nearest by the model %0d",
                       nn, trials, n, n * 0.02, pick, count_model(pick), 12.0 * nn, want));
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

  // ------------------------------------------------------------------ LMS convergence
  // from rel times the answer G0 at step mu: the cycle quarter steps begin and the gain then,
  // the gain over n_quarter cycles in quarter steps after
  task automatic lms_conv_case(input string name, input int frac, input real rel, input int mu,
                               input int n_quarter);
    int   g_init, n_lock, oe_bad, n_switch, g_switch, g_min, g_max, fell, limit;
    real  nn, e_switch, e_end;
    nn = 9.0 + frac / 65536.0;
    limit = 40000;
    case_begin(name);
    reset_dut();
    model_setup(nn, 140.4);
    g_init = int'(G0 * rel);
    start_loop(1, 9, frac, 140, g_init, 1'b1, mu);
    wait_lock(3000, n_lock, oe_bad);
    check(n_lock >= 0, "no lock within 3000 cycles");
    n_switch = -1;
    for (int i = 0; i < limit; i++) begin
      cycles(1);
      if (dut.lms_fine) begin n_switch = i; break; end
    end
    g_switch = g_gain;
    e_switch = 100.0 * (g_switch - G0) / G0;
    check(n_switch >= 0, $sformatf("no quarter steps within %0d cycles of lock (g %0d)", limit, g_switch));
    check($abs(e_switch) <= 0.3, $sformatf("g %0d at the switch, %0.2f %% off", g_switch, e_switch));
    g_min = g_gain; g_max = g_gain; fell = 0;
    for (int i = 0; i < n_quarter; i++) begin
      cycles(1);
      fell += !dut.lms_fine;
      if (g_gain < g_min) g_min = g_gain;
      if (g_gain > g_max) g_max = g_gain;
    end
    e_end = 100.0 * (g_gain - G0) / G0;
    check(fell == 0, $sformatf("full steps again in %0d of %0d cycles", fell, n_quarter));
    check(100.0 * (g_max - G0) / G0 <= 0.3 && 100.0 * (g_min - G0) / G0 >= -0.3,
          $sformatf("g %0d to %0d in quarter steps, beyond 0.3 %%", g_min, g_max));
    check(locked, "lock lost");
    case_end($sformatf("FRAC %0d, MU %0d, g0 %0d: from %0d (%0.2f) locked after %0d cycles; quarter steps %0d cycles after lock at g %0d (%+0.3f %%); over %0d cycles in quarter steps g %0d to %0d, %0d at the end (%+0.3f %%)",
                       frac, mu, int'(G0), g_init, rel, n_lock, n_switch, g_switch, e_switch,
                       n_quarter, g_min, g_max, g_gain, e_end));
  endtask

  // ------------------------------------------------------------------ lock from reset
  // after reset only N_INT, FRAC, a commit and fractional mode with RUN and LMS are written;
  // the converter's gain wanted is rel times the reset GAIN. Lock within 1500 cycles (30 us)
  // of RUN, then `after` cycles within 50 ps with lock and oe held
  task automatic reset_lock_case(input string name, input int n_int, input int frac, input real rel,
                                 input int after = 300);
    int   n_lock, oe_bad, oe_early, k_acq, lost;
    real  nn, e_max, g_want;
    nn = n_int + frac / 65536.0;
    case_begin(name);
    reset_dut();
    model_setup(nn, 140.4);
    lsb_dtc = lsb_dtc / rel;
    g_want = G0 * rel;
    reg_write(A_NINT, n_int);
    reg_write(A_FRAC, frac);
    reg_write(A_CTRL, 1 | CTRL_COMMIT);
    model_on = 1'b1;
    reg_write(A_CTRL, 1 | CTRL_RUN | CTRL_LMS);
    n_lock = -1; oe_early = 0; k_acq = -1;
    for (int i = 0; i < 1500; i++) begin
      cycles(1);
      if (k_acq < 0 && state == 4'(S_ACQ)) k_acq = i;
      if (oe && $abs(last_err) > 50.0) oe_early++;
      if (locked && oe && state == 4'(S_LOCKED)) begin n_lock = i; break; end
    end
    check(n_lock >= 0, $sformatf("no lock within 1500 cycles (state %0d, g %0d, want %0.0f)", state, g_gain, g_want));
    e_max = 0.0; lost = 0;
    for (int i = 0; i < after; i++) begin
      cycles(1);
      if ($abs(last_err) > e_max) e_max = $abs(last_err);
      lost += !(locked && oe);
    end
    check(e_max <= 50.0 && lost == 0, $sformatf("after lock: error up to %0.1f ps, lock or oe low %0d cycles", e_max, lost));
    check(oe_early == 0, $sformatf("oe high with the error above 50 ps in %0d cycles", oe_early));
    case_end($sformatf("N = %0.5f, gain wanted %0.0f (%0.3f of the reset GAIN): ACQ from cycle %0d, lock and oe %0d cycles after RUN (%0.1f us), g %0d then (%+0.1f %%); largest error over the next %0d cycles %0.1f ps",
                       nn, g_want, rel, k_acq, n_lock, n_lock * 0.02, g_gain, 100.0 * (g_gain / g_want - 1.0), after, e_max));
  endtask

  // ------------------------------------------------------------------ large F1 step
  // lock at 9.375 (W 60), then the true F1 step 45 % above K1 (the present period kept), and a
  // drift of 1 ppm a cycle until the lock point at F1 1 is w1_end: F1 steps 2 -> 1 in ACQ
  task automatic f1_large_case(input string name, input real w1_end, input int bound);
    int n, oe_bad0, k_step, k_oe, k_200, k_back, drop, oe_hi_big, acq_oe, n_steps, f1_0, f1_q, k1;
    real ppm_end, err_oe_max, err_max, m, r;
    case_begin(name);
    reset_dut();
    model_setup(9.375, 60.0);
    start_loop(1, 9, 24576, 60, 16000, 1'b0, 2);
    wait_lock(4000, n, oe_bad0);
    check(n >= 0, "no lock at 9.375");
    cycles(200);
    // true F1 step 43.5 ps against K1 = 144 F3 LSBs (29.9 ps)
    T0 = T0 - popcount(64'(f1)) * T_F1 * 0.45;
    T_F1 = T_F1 * 1.45;
    ppm_end = 1.0e6 * (period_at(24, 2, 60.0) / period_at(24, 1, w1_end) - 1.0);
    f1_0 = popcount(64'(f1)); f1_q = f1_0;
    k_step = -1; k_oe = -1; k_200 = -1; k_back = -1; drop = 0; oe_hi_big = 0; acq_oe = 0;
    n_steps = 0; err_oe_max = 0.0; err_max = 0.0;
    for (int i = 0; i < 20000; i++) begin
      if (ppm < ppm_end) ppm = ppm + 1.0;
      @(posedge clk); #2;
      drop += !dco_en;
      if (popcount(64'(f1)) != f1_q) begin
        n_steps++;
        f1_q = popcount(64'(f1));
        if (k_step < 0) k_step = i;
      end
      if (k_step < 0 && state == 4'(S_ACQ) && oe) acq_oe++;
      if (oe && $abs(last_err) > err_oe_max) err_oe_max = $abs(last_err);
      if (oe && $abs(last_err) > 200.0) oe_hi_big++;
      if (k_step >= 0) begin
        if ($abs(last_err) > err_max) err_max = $abs(last_err);
        if (k_oe < 0 && !oe) k_oe = i;
        if (k_200 < 0 && $abs(last_err) > 200.0) k_200 = i;
        if (k_back < 0 && locked && oe && state == 4'(S_LOCKED)) k_back = i;
      end
      if (k_back >= 0 && i > k_back + 500 && ppm >= ppm_end) break;
    end
    err_stats(300, m, r);
    read_p1(P1_K1, k1, 1 | CTRL_RUN);
    check(k_step >= 0 && acq_oe > 0,
          $sformatf("no F1 step in ACQ with oe high (first step at %0d, oe high in ACQ %0d cycles)", k_step, acq_oe));
    check(k_oe == k_step, $sformatf("oe fell %0d cycles after the first F1 step", k_oe - k_step));
    check(oe_hi_big == 0, $sformatf("oe high in %0d cycles with the error above 200 ps (largest %0.0f ps)", oe_hi_big, err_oe_max));
    check(drop == 0, $sformatf("ring stopped %0d cycles", drop));
    check(k_back >= 0 && k_back - k_step <= bound,
          $sformatf("lock back %0d cycles after the first F1 step, bound %0d", k_back - k_step, bound));
    check(locked && oe && $abs(m) < 10.0, $sformatf("not locked at the end (mean %0.2f ps)", m));
    case_end($sformatf("true F1 step 43.5 ps, K1 at reset 29.9 ps; drift to %0.0f ppm (lock point W %0.0f at F1 1): first F1 step %0d -> %0d in ACQ after oe high %0d cycles there, oe fell %0d cycles after it; error above 200 ps %0d cycles after it, peak %0.0f ps; %0d F1 steps in all; largest error with oe high %0.1f ps; lock and oe back %0d cycles after the first step (bound %0d), ring kept; error mean %0.2f rms %0.2f ps after; K1 %0d at the end",
                       ppm_end, w1_end, f1_0, f1_0 - 1, acq_oe, k_oe - k_step, k_200 - k_step, err_max, n_steps, err_oe_max, k_back - k_step, bound, m, r, k1));
    T_F1 = 30.0; ppm = 0.0;
  endtask

  // ------------------------------------------------------------------ F1 step measured
  // lock at 9.375 with the true F1 step scaled by `scale` (the present period kept), then a
  // drift of 1 ppm a cycle (down with `up`, so F1 steps 2 -> 3) until F1 steps, held from there.
  // K1 read on page 1 before the step and after the next lock, against the model's step in
  // fine-word units (8 a true F2 step of R23 F3 LSBs). With `second`, the drift resumes until
  // the next F1 step, taken with the measured K1
  task automatic f1_measure_case(input string name, input real scale, input bit up,
                                 input real tol, input bit second);
    int k1_before, k1_written;
    int n, oe_bad0, k1_0, k1_1, k1_k23, k_step, k_back, n_steps, f1_q, w0, f1_after, oe_low;
    int k2_step, k2_back;
    real k1_true, m, r, peak1, peak2;
    case_begin(name);
    reset_dut();
    model_setup(9.375, up ? 212.0 : 60.0);
    start_loop(1, 9, 24576, up ? 212 : 60, 16000, 1'b0, 2);
    wait_lock(4000, n, oe_bad0);
    check(n >= 0, "no lock at 9.375");
    cycles(200);
    read_p1(P1_K1, k1_0, 1 | CTRL_RUN);
    T0 = T0 - popcount(64'(f1)) * T_F1 * (scale - 1.0);
    T_F1 = T_F1 * scale;
    k1_true = T_F1 * 8.0 / (R23 * A3);
    f1_q = popcount(64'(f1));
    k_step = -1; k_back = -1; n_steps = 0; w0 = 0; peak1 = 0.0;
    for (int i = 0; i < 12000; i++) begin
      if (k_step < 0) ppm = ppm + (up ? -1.0 : 1.0);
      @(posedge clk); #2;
      if (popcount(64'(f1)) != f1_q) begin
        n_steps++;
        f1_q = popcount(64'(f1));
        if (k_step < 0) begin k_step = i; w0 = dut.u_f1cal.integ_start; end
      end
      if (k_step >= 0 && $abs(last_err) > peak1) peak1 = $abs(last_err);
      if (k_step >= 0 && locked && oe && state == 4'(S_LOCKED)) begin k_back = i; break; end
    end
    read_p1(P1_K1, k1_1, 1 | CTRL_RUN);
    // held: no F1 step and oe kept over 2000 cycles
    f1_after = 0; oe_low = 0;
    for (int i = 0; i < 2000; i++) begin
      cycles(1);
      f1_after += (popcount(64'(f1)) != f1_q);
      f1_q = popcount(64'(f1));
      oe_low += !oe;
    end
    // the next F1 step, the same way, with the measured K1
    k2_step = -1; k2_back = -1; peak2 = 0.0;
    if (second) begin
      for (int i = 0; i < 40000; i++) begin
        if (k2_step < 0) ppm = ppm + (up ? -1.0 : 1.0);
        @(posedge clk); #2;
        if (k2_step < 0 && popcount(64'(f1)) != f1_q) k2_step = i;
        if (k2_step >= 0 && $abs(last_err) > peak2) peak2 = $abs(last_err);
        if (k2_step >= 0 && locked && oe && state == 4'(S_LOCKED)) begin k2_back = i; break; end
      end
    end
    err_stats(300, m, r);
    // a K23 write waits for the next load, which forgets the measurement
    read_p1(P1_K1, k1_before, 1 | CTRL_RUN);
    reg_write(A_K23, 10);
    read_p1(P1_K1, k1_written, 1 | CTRL_RUN);
    reg_write(A_CTRL, 1 | CTRL_RUN | CTRL_START);
    cycles(8);
    read_p1(P1_K1, k1_k23, 1 | CTRL_RUN);
    check(k1_0 == 144, $sformatf("K1 %0d before the step, want K12 * K23 = 144", k1_0));
    check(k_step >= 0 && n_steps == 1, $sformatf("%0d F1 steps (first at %0d), want one", n_steps, k_step));
    check(k_back >= 0 && k_back - k_step <= 1000,
          $sformatf("lock back %0d cycles after the step, bound 1000", k_back - k_step));
    check($abs(k1_1 - k1_true) <= tol,
          $sformatf("K1 measured %0d, true step %0.1f, tolerance %0.0f", k1_1, k1_true, tol));
    check(f1_after == 0 && oe_low == 0,
          $sformatf("after the lock: %0d F1 steps, oe low %0d cycles in 2000", f1_after, oe_low));
    if (second) begin
      check(k2_step >= 0 && k2_back >= 0 && k2_back - k2_step <= 1000,
            $sformatf("second step at %0d, lock back %0d cycles after it, bound 1000", k2_step, k2_back - k2_step));
      check(peak2 <= 100.0, $sformatf("error peak %0.1f ps after the second step, bound 100", peak2));
    end
    check($abs(m) < 10.0, $sformatf("error mean %0.2f ps after", m));
    check(k1_written == k1_before,
          $sformatf("K1 %0d after K23 = 10 written in lock, want %0d kept", k1_written, k1_before));
    check(k1_k23 == 180, $sformatf("K1 %0d after K23 = 10 and a start, want 180", k1_k23));
    case_end($sformatf("true F1 step %0.1f ps (%0.1f fine-word LSBs), F1 2 -> %0d at integral %0d, %0d step(s): K1 %0d before, %0d measured (tolerance %0.0f); error peak %0.1f ps, lock back %0d cycles after the step; then 2000 cycles with %0d F1 steps, oe low %0d; the next step with the measured K1: error peak %0.1f ps (bound 100), lock back %0d cycles after it; error mean %0.2f rms %0.2f ps; K1 %0d after K23 = 10",
                       T_F1, k1_true, up ? 3 : 1, w0, n_steps, k1_0, k1_1, tol, peak1,
                       k_back - k_step, f1_after, oe_low, peak2, k2_back - k2_step, m, r, k1_k23));
    T_F1 = 30.0; ppm = 0.0;
  endtask

  // ------------------------------------------------------------------ K23 written in lock
  // K23 written in lock: codes joined by K23 = 8, lock and oe kept, error within the limit
  // cycle of the 1000 cycles before; a start from stored codes then applies it (F2:F3 split
  // by the new K23, K1 back to K12 * K23)
  task automatic k23_in_lock_case(input string name, input int k_new);
    int n_lock, oe_bad, d, lost_n, join_bad, join_new, k1_new, st_bad;
    real peak0, peak1;
    case_begin(name);
    reset_dut();
    model_setup(9.375, 136.0);
    start_loop(1, 9, 24576, 136, 16000, 1'b0, 2);
    wait_lock(4000, n_lock, oe_bad);
    check(n_lock >= 0 && oe_bad == 0, $sformatf("lock after %0d cycles, oe bad %0d", n_lock, oe_bad));
    cycles(500);
    peak0 = 0.0;
    for (int i = 0; i < 1000; i++) begin
      @(posedge clk); #2;
      if ($abs(last_err) > peak0) peak0 = $abs(last_err);
    end
    reg_write(A_K23, k_new);
    reg_read(A_K23, d);
    check(d == k_new, $sformatf("K23 reads %0d after writing %0d", d, k_new));
    peak1 = 0.0; lost_n = 0; join_bad = 0; st_bad = 0;
    for (int i = 0; i < 1000; i++) begin
      @(posedge clk); #2;
      if ($abs(last_err) > peak1) peak1 = $abs(last_err);
      lost_n += !locked || !oe || !dco_en;
      st_bad += (state != 4'(S_LOCKED));
      d = 8 * popcount(64'(f2)) + popcount(64'(f3)) - int'(w_word[23:8]);
      join_bad += (d != 0 && d != 1);
    end
    check(lost_n == 0 && st_bad == 0,
          $sformatf("lock, oe or ring lost %0d, state left LOCKED %0d of 1000 cycles", lost_n, st_bad));
    check(join_bad == 0, $sformatf("%0d cycles with codes not joined by K23 = 8", join_bad));
    check(peak1 <= 1.25 * peak0 + 5.0,
          $sformatf("error peak %0.1f ps after the write, %0.1f ps before", peak1, peak0));
    // a start from stored codes applies it
    reg_write(A_CTRL, 1 | CTRL_RUN | CTRL_START);
    for (int i = 0; i < 40 && state != 4'(S_START); i++) cycles(1);
    cycles(1);
    d = k_new * popcount(64'(f2)) + popcount(64'(f3)) - int'(w_word[23:8]);
    join_new = d;
    read_p1(P1_K1, k1_new, 1 | CTRL_RUN);
    check(join_new == 0 || join_new == 1,
          $sformatf("after the start: %0d F2 x K23 %0d + %0d F3 against W %0d", popcount(64'(f2)),
                    k_new, popcount(64'(f3)), w_word[23:8]));
    check(k1_new == 18 * k_new, $sformatf("K1 %0d after the start, want %0d", k1_new, 18 * k_new));
    case_end($sformatf("K23 = %0d written in lock: lock, oe, LOCKED kept 1000 cycles, codes joined by 8, error peak %0.1f ps (%0.1f before); at the start F2 %0d x %0d + F3 %0d for W %0d, K1 %0d",
                       k_new, peak1, peak0, popcount(64'(f2)), k_new, popcount(64'(f3)),
                       w_word[23:8], k1_new));
  endtask

  // ------------------------------------------------------------------ commit in lock
  // lock at 9.375, commit n_int + frac in lock: oe low from the commit until the new lock,
  // band searches counted, STATUS read every cycle
  task automatic commit_far(input string name, input int n_int, input int frac, input int limit);
    int n, oe_bad0, oe_pre, bs_n, fail_seen, err_seen, carries, d, gear_acq;
    real m, r;
    logic bs_q;
    real nn;
    nn = n_int + frac / 65536.0;
    case_begin(name);
    reset_dut();
    model_setup(9.375, 140.4);
    start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
    wait_lock(4000, n, oe_bad0);
    check(n >= 0, "no lock at 9.375");
    cycles(200);
    reg_write(A_NINT, n_int);
    reg_write(A_FRAC, frac);
    reg_write(A_CTRL, 1 | CTRL_RUN | CTRL_COMMIT);          // sampled at R_w
    n = -1; oe_pre = 0; bs_n = 0; fail_seen = 0; err_seen = 0; bs_q = 1'b0; gear_acq = -1;
    for (int i = 0; i < limit; i++) begin
      cycles(1);
      if (locked && state == 4'(S_LOCKED)) begin n = i; break; end
      if (i > 0) oe_pre += oe;                                // oe falls at R_(w+1)
      if (gear_acq < 0 && state == 4'(S_ACQ)) gear_acq = gear_given();
      bs_n += (state == 4'(S_BSEARCH)) && !bs_q;
      bs_q = (state == 4'(S_BSEARCH));
      fail_seen |= (state == 4'(S_FAIL));
      reg_read(A_STATUS, d);
      err_seen |= d[15];
    end
    carries = 0;
    for (int i = 0; i < 16; i++) begin cycles(1); carries += (p != 3'(n_int - 8)); end
    err_stats(300, m, r);
    reg_read(A_STATUS, d);
    err_seen |= d[15];
    check(n >= 0, $sformatf("no lock at %0.4f within %0d cycles", nn, limit));
    check(oe_pre == 0, $sformatf("oe high in %0d cycles between the commit and the lock", oe_pre));
    check(gear_acq == 7, $sformatf("gear %0d at re-acquisition, want 7", gear_acq));
    check(fail_seen == 0 && err_seen == 0, "FAIL state or err_cal seen");
    check(carries == 0, $sformatf("p off the integer ratio in %0d of 16 cycles", carries));
    check($abs(m) < 10.0, $sformatf("error mean %0.2f ps", m));
    case_end($sformatf("9.375 -> %0.4f in lock: oe high %0d cycles from the commit to the lock, re-acquisition at gear %0d, %0d band search(es), lock %0d cycles after the commit (bound %0d); band %0d, F1 %0d, W %0d; no FAIL, err_cal 0; error mean %0.2f rms %0.2f ps",
                       nn, oe_pre, gear_acq, bs_n, n, limit, dut.band, popcount(64'(f1)), w_word[23:8], m, r));
  endtask

  // ------------------------------------------------------------------ leaving hold after drift
  // lock at 9.375, hold, the ring's period ramped to ppm_end over 150 cycles, fractional mode
  // written again with the drift kept: ACQ from the held codes, oe low until lock returns
  task automatic hold_drift_case(input string name, input real ppm_end, input int bound);
    int n, oe_bad0, drop, oe_big, k_back, st_at, oe_at, lk_at, gear_at, bs_seen, f1_steps, f1_q;
    real e_exit, e_hold, e_oe, e_max, m, r;
    case_begin(name);
    reset_dut();
    model_setup(9.375, 140.4);
    start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
    wait_lock(4000, n, oe_bad0);
    check(n >= 0, "no lock at 9.375");
    cycles(300);
    reg_write(A_CTRL, 2 | CTRL_RUN);
    drop = 0; e_hold = 0.0;
    for (int i = 0; i < 150; i++) begin
      ppm = ppm_end * (i + 1) / 150.0;
      @(posedge clk); #2;
      drop += !dco_en;
      if (oe && $abs(last_err) > e_hold) e_hold = $abs(last_err);
    end
    check(state == 4'(S_HOLD), $sformatf("state %0d at the end of the hold", state));
    e_exit = last_err;
    f1_q = popcount(64'(f1));
    reg_write(A_CTRL, 1 | CTRL_RUN);                 // sampled at R_w: the mode at R_(w+1)
    @(posedge clk); #2;                              // the edge leaving hold
    st_at = state; oe_at = oe; lk_at = locked; gear_at = gear_given();
    oe_big = 0; k_back = -1; e_oe = 0.0; e_max = 0.0; bs_seen = 0; f1_steps = 0;
    for (int i = 0; i < 4000; i++) begin
      if (i > 0) begin @(posedge clk); #2; end
      drop += !dco_en;
      if (oe && $abs(last_err) > 100.0) oe_big++;
      if (oe && $abs(last_err) > e_oe) e_oe = $abs(last_err);
      if ($abs(last_err) > e_max) e_max = $abs(last_err);
      bs_seen |= (state == 4'(S_BSEARCH)) || (state == 4'(S_FAIL));
      if (popcount(64'(f1)) != f1_q) begin f1_steps++; f1_q = popcount(64'(f1)); end
      if (k_back < 0 && locked && oe && state == 4'(S_LOCKED)) k_back = i;
      if (k_back >= 0 && i > k_back + 500) break;
    end
    err_stats(300, m, r);
    check(st_at == S_ACQ && oe_at == 0 && lk_at == 0 && gear_at == 4,
          $sformatf("at the exit: state %0d, oe %0d, locked %0d, gear %0d", st_at, oe_at, lk_at, gear_at));
    check(oe_big == 0, $sformatf("oe high in %0d cycles with the error above 100 ps (largest %0.1f ps)", oe_big, e_oe));
    check(drop == 0, $sformatf("ring stopped %0d cycles", drop));
    check(bs_seen == 0, "band search or FAIL after the hold");
    check(k_back >= 0 && k_back <= bound, $sformatf("lock back %0d cycles after the exit, bound %0d", k_back, bound));
    check(locked && oe && $abs(m) < 10.0, $sformatf("not locked at the end, error mean %0.2f ps", m));
    case_end($sformatf("ring ramped to %0.0f ppm over 150 cycles of hold (oe high there, error up to %0.0f ps), then fractional mode with the drift kept: error %0.0f ps at the exit, ACQ at gear %0d with locked and oe low at that edge; largest error after it %0.0f ps, %0d F1 steps; lock and oe back %0d cycles after the exit (bound %0d), largest error with oe high %0.1f ps; ring kept, no band search; error mean %0.2f rms %0.2f ps",
                       ppm_end, e_hold, e_exit, gear_at, e_max, f1_steps, k_back, bound, e_oe, m, r));
    ppm = 0.0;
  endtask

  // ------------------------------------------------------------------ open-loop mode writes
  // open loop at `band` and INTEG `integ` (the model at 9.375 or 9.0), then CTRL `ctrl`: the
  // ring stops (oe first), then band search or the stored codes, and lock
  task automatic ol_write(input int band, input int integ, input real n_model, input int ctrl,
                          output int stopped, output int searches, output int k_lock,
                          output int oe_pre);
    int n, st_q, oe_bad0;
    logic bs_q;
    reset_dut();
    model_setup(n_model, 140.4);
    reg_write(A_K23, 8);
    reg_write(A_KP, 207);
    reg_write(A_KI, 8);
    reg_write(A_LOCKW, 32);
    reg_write(A_LOCKR, 8);
    reg_write(A_GAIN, 16000);
    reg_write(A_NINT, 9);
    reg_write(A_FRAC, 24576);
    reg_write(A_CTRL, 1 | CTRL_COMMIT);
    reg_write(A_BAND, band);
    reg_write(A_F1, 2);
    reg_write(A_INTEG, integ);
    model_on = 1'b1;
    reg_write(A_CTRL, 3 | CTRL_RUN);
    cycles(10);
    check(state == 4'(S_OPEN) && oe && dco_en, $sformatf("open loop not reached: state %0d", state));
    reg_write(A_CTRL, ctrl);
    stopped = 0; searches = 0; k_lock = -1; oe_pre = 0; bs_q = 1'b0;
    for (int i = 0; i < 3000; i++) begin
      @(posedge clk); #2;
      if (state == 4'(S_OFF) && !oe && !dco_en) stopped = 1;
      searches += (state == 4'(S_BSEARCH)) && !bs_q;
      bs_q = (state == 4'(S_BSEARCH));
      if (locked && state == 4'(S_LOCKED)) begin k_lock = i; break; end
      oe_pre += oe;
    end
  endtask


  // ------------------------------------------------------------------ drift after lock
  // lock at 9.375 (band 24, lock point W 140.4), then the ring's period ramped linearly by
  // ppm_end over ramp_n cycles and held there, run_n cycles in all from the ramp's start, then
  // up to 6000 more for lock. oe must be low in every cycle whose detector error exceeds 100 ps
  // (the error read 2 ns after the edge, as everywhere in this bench), and FAIL never comes
  task automatic ramp_case(input string name, input string what, input real ppm_end,
                           input int ramp_n, input int run_n);
    int n, oe_bad0, oe_big, oe_low, searches, losses, f1_steps, fail_seen, k_back, k_end;
    int band0, f1_q;
    int bands[$];
    bit bs_q, lk_q;
    real err_oe, err_max, m, r;
    string band_list, lock_text;
    case_begin(name);
    reset_dut();
    model_setup(9.375, 140.4);
    start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
    wait_lock(4000, n, oe_bad0);
    check(n >= 0, "no lock at 9.375");
    cycles(200);
    band0 = dut.band; f1_q = popcount(64'(f1));
    oe_big = 0; oe_low = 0; searches = 0; losses = 0; f1_steps = 0; fail_seen = 0;
    k_back = -1; err_oe = 0.0; err_max = 0.0; bs_q = 1'b0; lk_q = 1'b1; k_end = -1;
    bands.push_back(band0);
    for (int i = 0; i < run_n + 6000; i++) begin
      ppm = (i < ramp_n) ? ppm_end * (i + 1) / ramp_n : ppm_end;
      @(posedge clk); #2;
      if (oe && $abs(last_err) > 100.0) oe_big++;
      if (oe && $abs(last_err) > err_oe) err_oe = $abs(last_err);
      if (dco_en && $abs(last_err) > err_max) err_max = $abs(last_err);
      oe_low += !oe;
      if (state == 4'(S_BSEARCH) && !bs_q) searches++;
      bs_q = (state == 4'(S_BSEARCH));
      if (!locked && lk_q) losses++;
      lk_q = locked;
      if (popcount(64'(f1)) != f1_q) begin f1_steps++; f1_q = popcount(64'(f1)); end
      if (dut.band != bands[$] && (state == 4'(S_ACQ) || state == 4'(S_TRACK) ||
                                   state == 4'(S_LOCKED))) bands.push_back(dut.band);
      fail_seen |= (state == 4'(S_FAIL));
      if (locked && state == 4'(S_LOCKED)) begin
        if (k_back < 0) k_back = i;
      end else begin
        k_back = -1;
      end
      if (i >= run_n && k_back >= 0 && i - k_back >= 300) begin k_end = i; break; end
    end
    err_stats(300, m, r);
    band_list = "";
    lock_text = "lock kept";
    if (losses > 0) lock_text = $sformatf("last lock from cycle %0d of the run", k_back);
    foreach (bands[j]) band_list = {band_list, (j == 0) ? "" : ">", $sformatf("%0d", bands[j])};
    check(fail_seen == 0, "FAIL reached");
    check(oe_big == 0, $sformatf("oe high in %0d cycles with the error above 100 ps (largest %0.1f ps)",
                                 oe_big, err_oe));
    check(k_end >= 0 && locked && oe && state == 4'(S_LOCKED),
          $sformatf("not locked at the end (state %0d, locked %0d)", state, locked));
    check($abs(m) < 10.0, $sformatf("error mean %0.2f ps after", m));
    case_end($sformatf("%s: period %0.0f ppm over %0d cycles (%0.0f us), run %0d cycles (%0.0f us): bands %s, %0d band search(es), %0d F1 step(s), %0d lock loss(es), oe low %0d cycles; largest error %0.1f ps with the ring running, %0.1f ps with oe high (bound 100), oe high above 100 ps in %0d cycles; %s; error mean %0.2f rms %0.2f ps after",
                       what, ppm_end, ramp_n, ramp_n * 0.02, run_n, run_n * 0.02, band_list,
                       searches, f1_steps, losses, oe_low, err_max, err_oe, oe_big, lock_text,
                       m, r));
    ppm = 0.0;
  endtask

  // ------------------------------------------------------------------ reset in lock
  // rst_n low at t0 = R_0 + 1 ns for `width` ns: oe falls at once, the ring runs to R_2, the
  // coarse codes change at R_3 or later, nothing unknown after R_2 (coarse after R_3)
  task automatic reset_lock_part(input real width, output real t_oe, output real t_en,
                                 output real t_coarse, output longint ring_edges,
                                 output int xz_after);
    real t0;
    longint ring0;
    logic [46:0] cd0;
    cd0 = cdis;
    @(posedge clk); #1;
    t0 = now_ps();
    ring0 = n_ring;
    rst_n = 1'b0;
    #0.01;
    t_oe = -1.0; t_en = -1.0; t_coarse = -1.0; xz_after = 0;
    for (int i = 0; i < 1400; i++) begin                     // 140 ns in 0.1 ns steps
      if (t_oe < 0 && oe === 1'b0) t_oe = now_ps() - t0;
      if (t_en < 0 && dco_en === 1'b0) begin t_en = now_ps() - t0; ring_edges = n_ring - ring0; end
      if (t_coarse < 0 && cdis !== cd0) t_coarse = now_ps() - t0;
      if (now_ps() - t0 >= width && rst_n === 1'b0) rst_n = 1'b1;
      if (now_ps() - t0 > 40000.0 && xz({dco_en, oe, mmd_rst, p, f1, f2, f3, locked, state}))
        xz_after++;
      if (now_ps() - t0 > 60000.0 && xz({cdis, s1, s2})) xz_after++;
      #0.1;
    end
    rst_n = 1'b1;
  endtask

  // =====================================================================================
  initial begin : main
    int d, n_lock, oe_bad, errs, cnt, cnt2, s;
    real m, r;
    rst_n = 1'b0;                         // from X at time 0: every asynchronous reset sees it

    // ---- reset_no_x: no X or Z on any output from the first clock edge after reset ----
    case_begin("reset_no_x");
    begin
      int n;
      @(posedge clk);                     // the first edge with reset applied
      x_armed = 1'b1;
      cycles(2);
      rst_n = 1'b1;
      cycles(1);
      model_setup(9.375, 140.4);
      cold_start(1, 9, 24576);
      n = 0;
      // every address on both pages while band search, acquisition and lock run
      for (int i = 0; i < 700; i++) begin
        reg_addr = 4'(i % 16);
        cycles(1);
        if (i == 350) reg_write(A_CTRL, 1 | CTRL_RUN | CTRL_PAGE);
      end
      reg_write(A_CTRL, 1 | CTRL_RUN);
      check(x_seen == 0, $sformatf("%0d checks with X or Z, first %s", x_seen, x_first));
      check(locked, "no lock within 700 cycles of the cold start");
      case_end($sformatf("%0d checks at both clock edges (reset, band search, acquisition, lock; every register on both pages): X or Z in %0d; every output from the first edge with reset applied, except dco_en from the second and the coarse codes from the third (the reset delay's plain flops fill)",
                         x_checks, x_seen));
    end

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
      reg_write(A_LOCKR, 0);  reg_read(A_LOCKR, d); bad_kept += (d == 16);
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

    // ---- phase_step: a 0.1 ns reference step keeps lock and the ring; a 1 ns step keeps the
    // ring, and lock may fall on a run of 4 x LOCK_R with oe, then returns (R9) ----
    case_begin("phase_step");
    begin
      int drop[2], lost_n[2], oe_bad[2], back_n[2], settle_n[2], run_max[2];
      real steps[2] = '{100.0, 1000.0};
      real peak[2];
      foreach (steps[j]) begin
        ref_shift += steps[j];
        drop[j] = 0; lost_n[j] = 0; oe_bad[j] = 0; back_n[j] = -1; settle_n[j] = -1;
        peak[j] = 0.0; run_max[j] = 0;
        for (int i = 0; i < 3000; i++) begin
          cycles(1);
          if (dut.run_len > run_max[j]) run_max[j] = dut.run_len;
          drop[j] += !dco_en;
          lost_n[j] += !locked;
          oe_bad[j] += oe && !locked;
          if (i < 500 && $abs(last_err) > peak[j]) peak[j] = $abs(last_err);
          if (lost_n[j] > 0 && back_n[j] < 0 && locked && oe) back_n[j] = i;
          if (settle_n[j] < 0 && $abs(last_err) < 5.0) settle_n[j] = i;
        end
      end
      err_stats(500, m, r);
      check(drop[0] + drop[1] == 0, "dco_en fell during a phase step");
      check(lost_n[0] == 0, $sformatf("0.1 ns step: locked low in %0d cycles", lost_n[0]));
      check(oe_bad[0] + oe_bad[1] == 0, $sformatf("oe high without lock in %0d cycles", oe_bad[0] + oe_bad[1]));
      check(lost_n[1] == 0 || (back_n[1] >= 0 && back_n[1] < 2000), "1 ns step: lock did not return within 2000 cycles");
      check(locked && oe, "not locked at the end");
      check(settle_n[0] >= 0 && settle_n[1] >= 0 && $abs(m) < 10.0,
            $sformatf("error not back near 0 (mean %0.2f ps)", m));
      case_end($sformatf("0.1 ns: peak %0.0f ps, longest run %0d (loss at 32), within 5 ps after %0d cycles, lock kept; 1 ns: peak %0.0f ps, longest run %0d, within 5 ps after %0d cycles, locked low %0d cycles (oe with it), back after %0d; ring kept; mean %0.2f ps after",
                         peak[0], run_max[0], settle_n[0], peak[1], run_max[1], settle_n[1], lost_n[1], back_n[1], m));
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

    // ---- hold_exit: leaving hold (the drift back at 0, the phase moved by the hold above)
    // re-acquires from the held codes with locked and oe low until lock returns ----
    case_begin("hold_exit");
    begin
      int drop, oe_big, k_back, st_at, oe_at, lk_at;
      real e_exit, e_oe;
      e_exit = last_err;
      reg_write(A_CTRL, 1 | CTRL_RUN);                 // sampled at R_w: the mode at R_(w+1)
      @(posedge clk); #2;                              // the edge leaving hold
      st_at = state; oe_at = oe; lk_at = locked;
      drop = !dco_en; oe_big = 0; k_back = -1; e_oe = 0.0;
      for (int i = 0; i < 1500; i++) begin
        if (i > 0) begin @(posedge clk); #2; end
        drop += !dco_en;
        if (oe && $abs(last_err) > 100.0) oe_big++;
        if (oe && $abs(last_err) > e_oe) e_oe = $abs(last_err);
        if (k_back < 0 && locked && oe && state == 4'(S_LOCKED)) k_back = i;
      end
      err_stats(500, m, r);
      check(st_at == S_ACQ && oe_at == 0 && lk_at == 0,
            $sformatf("at the exit: state %0d, oe %0d, locked %0d", st_at, oe_at, lk_at));
      check(oe_big == 0, $sformatf("oe high in %0d cycles with the error above 100 ps", oe_big));
      check(drop == 0, $sformatf("ring stopped %0d cycles", drop));
      check(k_back >= 0 && k_back <= 600, $sformatf("lock back %0d cycles after the exit, bound 600", k_back));
      check(locked && oe && $abs(m) < 10.0, $sformatf("not locked at the end, error mean %0.2f ps", m));
      case_end($sformatf("error %0.0f ps at the exit: ACQ with locked and oe low at that edge; lock and oe back %0d cycles after it (bound 600), largest error with oe high %0.1f ps, ring kept; error mean %0.2f rms %0.2f ps",
                         e_exit, k_back, e_oe, m, r));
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
      // fractional mode written: the ring stops (oe first), then a cold start (no ring in
      // this case's model, so the search ends in FAIL; case open_loop_mode_writes locks)
      begin
        int stopped, bs_seen;
        stopped = 0; bs_seen = 0;
        reg_write(A_CTRL, 1 | CTRL_RUN);
        for (int i = 0; i < 8; i++) begin
          cycles(1);
          if (state == 4'(S_OFF) && !oe && !dco_en) stopped = 1;
          if (stopped && state == 4'(S_BSEARCH)) bs_seen = 1;
        end
        check(stopped == 1, "leaving open loop did not stop");
        check(bs_seen == 1, "no band search after the stop");
      end
      case_end("oe high in OPEN; band 10 -> 30 only with ring and oe off; INTEG live; fractional mode written: stopped, then band search");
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
      // detector error around the write sampled at R_w; the edge ending cycle k is judged
      // near R_(k+1), so the error read at R_(k+1) + 12 ns is cycle k's
      for (int i = 0; i < 3; i++) begin @(negedge clk); #2; e_before.push_back(last_err); end
      reg_write(A_DTC, 50);                         // 50 LSB, about 107 ps
      for (int i = 0; i < 4; i++) begin @(negedge clk); #2; e_after.push_back(last_err); end
      // e_after[0] is cycle w-1, e_after[1] cycle w (old offset), e_after[2] cycle w+1
      drift = e_after[1] - e_after[0];
      jump  = e_after[2] - e_after[1];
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


    // ---- bs_9375: cold start, band search, acquisition, lock (R3, R11) ----
    bs_case("bs_9375", 9, 24576, 1);
    case_begin("cold_lock_9375");
    begin
      int t0, n_acq, oe_before, f1_moved, st_seen_acq;
      logic [3:0] f1_at_track;
      // continue from bs_9375: count from its RUN write (about 20 cycles before the search)
      n_acq = 0; oe_before = 0; st_seen_acq = 0;
      for (int i = 0; i < 1500; i++) begin
        cycles(1);
        n_acq++;
        st_seen_acq |= (state == 4'(S_ACQ));
        oe_before += oe && !locked;
        if (locked && state == 4'(S_LOCKED)) break;
      end
      f1_at_track = f1;
      f1_moved = 0;
      for (int i = 0; i < 1000; i++) begin cycles(1); f1_moved += (f1 != f1_at_track) || !locked; end
      err_stats(500, m, r);
      check(st_seen_acq == 1, "ACQ not seen after the search");
      check(locked && state == 4'(S_LOCKED), $sformatf("no lock %0d cycles after the search", n_acq));
      check(oe_before == 0, "oe high before lock");
      check(f1_moved == 0, "F1 moved or lock lost in tracking");
      check($abs(m) < 10.0, $sformatf("error mean %0.2f ps", m));
      case_end($sformatf("locked %0d cycles (%0.2f us) after the search; F1 %0d frozen and lock held 1000 cycles; error mean %0.2f rms %0.2f ps",
                         n_acq, n_acq * 0.02, popcount(64'(f1)), m, r));
    end

    // ---- lock_from_reset: reset to lock at 9.375, band search included (20 us target) ----
    case_begin("lock_from_reset");
    begin
      int n, nbs, seen_bs;
      reset_dut();
      model_setup(9.375, 100.0);
      phi0 = 7000.0;                       // divider far from the reference at its start
      cold_start(1, 9, 24576);
      n = -1; nbs = 0; seen_bs = 0;
      for (int i = 0; i < 2000; i++) begin
        cycles(1);
        if (state == 4'(S_BSEARCH)) begin nbs++; seen_bs = 1; end
        if (locked && state == 4'(S_LOCKED)) begin n = i; break; end
      end
      check(seen_bs == 1, "no band search");
      check(n >= 0 && n < 1000, $sformatf("lock %0d cycles after RUN (limit 1000, 20 us)", n));
      case_end($sformatf("RUN to lock %0d cycles (%0.2f us), band search %0d cycles (%0.2f us)",
                         n, n * 0.02, nbs, nbs * 0.02));
    end

    bs_case("bs_8000", 8, 0, 0);
    bs_case("bs_1199", 11, 64880, 1);


    // ---- cold_lock_corner_steps: steps as measured (coarse 112 / 144 / 87 ps at tt / ss / ff,
    // F1 half a coarse step a cell, F3 0.44 / 0.54 / 0.36 ps, F2 7.8 F3 LSBs), the reset gains
    // KP 118 and KI 7, targets 0, 0.3 and 0.5 band steps from a band's mid-fine period ----
    case_begin("cold_lock_corner_steps");
    begin
      real tb[3] = '{112.0, 144.0, 87.0};
      real a3[3] = '{0.44, 0.54, 0.36};
      real offs[3] = '{0.0, 0.3, 0.5};
      string cn[3] = '{"tt", "ss", "ff"};
      int n_lock, worst;
      string det;
      det = ""; worst = 0;
      foreach (tb[c]) begin
        det = {det, cn[c], ":"};
        foreach (offs[j]) begin
          T_BAND = tb[c]; T_F1 = tb[c] / 2.0; A3 = a3[c]; R23 = 7.8;
          reset_dut();
          model_setup(9.375, 136.0);
          T0 = T0 - offs[j] * T_BAND;
          reg_write(A_K23, 8);
          reg_write(A_NINT, 9);
          reg_write(A_FRAC, 24576);
          reg_write(A_CTRL, 1 | CTRL_COMMIT);
          model_on = 1'b1;
          reg_write(A_CTRL, 1 | CTRL_RUN);
          n_lock = -1;
          for (int i = 0; i < 2000; i++) begin
            cycles(1);
            if (locked && state == 4'(S_LOCKED)) begin n_lock = i; break; end
          end
          check(n_lock >= 0 && n_lock < 1000,
                $sformatf("%s, target %0.1f band steps off: lock after %0d cycles", cn[c], offs[j], n_lock));
          if (n_lock > worst || n_lock < 0) worst = (n_lock < 0) ? 9999 : n_lock;
          det = {det, $sformatf(" %0.1f band %0d F1 %0d lock %0d;", offs[j], dut.band, popcount(64'(f1)), n_lock)};
        end
        det = {det, " "};
      end
      T_BAND = 65.0; T_F1 = 30.0; A3 = 0.2; R23 = 8.3;
      case_end($sformatf("target offset in band steps, band, F1, cycles from RUN to lock: %sworst %0d cycles (%0.1f us)",
                         det, worst, worst * 0.02));
    end

    // ---- acq_moves_f1: the lock point half-way between two bands' mid-fine periods, out of the
    // F2:F3 range of either: acquisition steps F1, then freezes it ----
    case_begin("acq_moves_f1");
    begin
      int n, f1_steps, f1_after, n_tr, k1;
      logic [3:0] f1_prev;
      reset_dut();
      // the target 32.5 ps above band 24's mid-fine period: F1 3 at band 24, 1 at band 25
      model_setup(9.375, 136.0);
      T0 = T0 - 32.5;
      cold_start(1, 9, 24576);
      n = -1; f1_steps = 0; f1_prev = 4'b0011;
      for (int i = 0; i < 2000; i++) begin
        cycles(1);
        if (state == 4'(S_ACQ) && f1 != f1_prev) f1_steps++;
        if (state != 4'(S_BSEARCH)) f1_prev = f1;
        if (locked && state == 4'(S_LOCKED)) begin n = i; break; end
      end
      f1_after = 0;
      for (int i = 0; i < 1000; i++) begin cycles(1); f1_after += (f1 != f1_prev); end
      read_p1(P1_K1, k1, 1 | CTRL_RUN);
      check(f1_steps >= 1, "F1 never stepped in acquisition");
      check(k1 == 144, $sformatf("K1 %0d after steps from band search, want 144 (not measured)", k1));
      check(n >= 0, "no lock");
      check(f1_after == 0, "F1 moved after acquisition");
      check((dut.band == 24 && popcount(64'(f1)) == 3) || (dut.band == 25 && popcount(64'(f1)) == 1),
            $sformatf("band %0d with F1 %0d at lock", dut.band, popcount(64'(f1))));
      case_end($sformatf("band %0d: F1 stepped %0d time(s) in ACQ, F1 %0d at lock after %0d cycles; frozen over 1000 cycles; K1 kept at %0d",
                         dut.band, f1_steps, popcount(64'(f1)), n, k1));
    end

    // ---- reacq_near_rail: tracking drifts near the F2 rail: re-acquisition, ring running ----
    case_begin("reacq_near_rail");
    begin
      int n, acq_seen, bs_seen, drop, f1_0;
      reset_dut();
      model_setup(9.375, 250.0);                    // lock point above 7/8 of 0..272
      reg_write(A_GEAR, 3);
      start_loop(1, 9, 24576, 236, 16000, 1'b0, 2); // stored codes: tracking first
      f1_0 = 2; acq_seen = 0; bs_seen = 0; drop = 0; n = -1;
      for (int i = 0; i < 4000; i++) begin
        cycles(1);
        acq_seen |= (state == 4'(S_ACQ));
        bs_seen  |= (state == 4'(S_BSEARCH));
        if (state != 4'(S_LOAD) && state != 4'(S_OFF)) drop += !dco_en;
        if (acq_seen && locked && state == 4'(S_LOCKED)) begin n = i; break; end
      end
      err_stats(300, m, r);
      check(acq_seen == 1, "no re-acquisition");
      check(bs_seen == 0, "band search ran");
      check(drop == 0, "ring stopped");
      check(popcount(64'(f1)) == 3, $sformatf("F1 %0d, want 3", popcount(64'(f1))));
      check(n >= 0 && $abs(m) < 10.0, $sformatf("no lock after re-acquisition (mean %0.2f ps)", m));
      case_end($sformatf("F1 2 -> %0d with the ring running; locked after %0d cycles; W %0d; error mean %0.2f ps",
                         popcount(64'(f1)), n, w_word[23:8], m));
    end

    // ---- hold_during_search: oe low, ring stopped; band search restarts on leaving (S4) ----
    case_begin("hold_during_search");
    begin
      int oe_hi, en_hi, n, bs_again, acq_hold_oe, n_lock;
      reset_dut();
      model_setup(9.375, 140.4);
      cold_start(1, 9, 24576);
      while (state != 4'(S_BSEARCH)) cycles(1);
      cycles(60);                                     // mid-search
      reg_write(A_CTRL, 2 | CTRL_RUN);
      cycles(3);
      check(state == 4'(S_HOLD), $sformatf("state %0d, want HOLD", state));
      oe_hi = 0; en_hi = 0;
      for (int i = 0; i < 300; i++) begin cycles(1); oe_hi += oe; en_hi += dco_en; end
      check(oe_hi == 0 && en_hi == 0, $sformatf("oe %0d, dco_en %0d cycles high in hold", oe_hi, en_hi));
      reg_write(A_CTRL, 1 | CTRL_RUN);
      bs_again = 0;
      for (int i = 0; i < 20; i++) begin cycles(1); bs_again |= (state == 4'(S_BSEARCH)); end
      check(bs_again == 1, "band search did not restart");
      // hold in the first acquisition: ring running, oe low, band search again on leaving
      while (state == 4'(S_BSEARCH)) cycles(1);
      cycles(20);
      check(state == 4'(S_ACQ), $sformatf("state %0d, want ACQ", state));
      reg_write(A_CTRL, 2 | CTRL_RUN);
      acq_hold_oe = 0; en_hi = 0;
      for (int i = 0; i < 300; i++) begin cycles(1); acq_hold_oe += oe; en_hi += !dco_en; end
      check(state == 4'(S_HOLD) && acq_hold_oe == 0 && en_hi == 0,
            $sformatf("hold in ACQ: state %0d, oe %0d, ring off %0d cycles", state, acq_hold_oe, en_hi));
      reg_write(A_CTRL, 1 | CTRL_RUN);
      bs_again = 0; n_lock = -1;
      for (int i = 0; i < 2000; i++) begin
        cycles(1);
        bs_again |= (state == 4'(S_BSEARCH));
        if (locked && state == 4'(S_LOCKED)) begin n_lock = i; break; end
      end
      check(bs_again == 1, "band search did not restart after hold in ACQ");
      check(n_lock >= 0, "no lock after the restart");
      case_end($sformatf("hold in search: ring and oe off 300 cycles; hold in first ACQ: oe off, ring on; both restart band search; lock %0d cycles after the second", n_lock));
    end

    // ---- open_loop_count: the band-search counter reads the open-loop frequency ----
    case_begin("open_loop_count");
    begin
      int d, oe_meas, n;
      real want;
      reset_dut();
      model_setup(9.375, 140.4);
      model_on = 1'b1;
      reg_write(A_K23, 8);
      reg_write(A_INTEG, 100);
      reg_write(A_BAND, 10);
      reg_write(A_F1, 1);
      reg_write(A_CTRL, 3 | CTRL_RUN);
      cycles(6);
      check(state == 4'(S_OPEN) && oe, "not in OPEN");
      reg_write(A_CTRL, 3 | CTRL_RUN | CTRL_MEAS);
      oe_meas = 0; n = 0;
      for (int i = 0; i < 60; i++) begin
        cycles(1); n++;
        if (state == 4'(S_OL_MEAS)) oe_meas += oe;
        if (state == 4'(S_OPEN) && i > 5) break;
      end
      check(state == 4'(S_OPEN) && oe, $sformatf("state %0d after the count", state));
      read_p1(P1_COUNT, d, 3 | CTRL_RUN);
      want = 24.0 * 20000.0 / (2.0 * (T0 + T_BAND * 10 + T_F1 + A3 * (R23 * 12 + 4)));
      check($abs(d - want) <= 1.5, $sformatf("count %0d, model %0.2f", d, want));
      check(oe_meas == 0, "oe high while counting");
      case_end($sformatf("band 10, F1 1, INTEG 100: count %0d, model %0.2f (ring period %0.1f ps); back in OPEN after %0d cycles",
                         d, want, 480000.0 / (2.0 * d), n));
    end

    // ---- cold_integer_10: integer mode, N = 10, from reset ----
    case_begin("cold_integer_10");
    begin
      int n, code_bad;
      reset_dut();
      model_setup(10.0, 140.4);
      cold_start(0, 10, 0);
      n = -1;
      for (int i = 0; i < 2000; i++) begin
        cycles(1);
        if (locked && state == 4'(S_LOCKED)) begin n = i; break; end
      end
      code_bad = 0;
      for (int i = 0; i < 200; i++) begin cycles(1); code_bad += (dtc_code != 0) || (p != 3'd2); end
      check(n >= 0, "no lock at N = 10");
      check(code_bad == 0, "DTC code or p wrong in integer mode");
      case_end($sformatf("N = 10 integer from reset: lock after %0d cycles, DTC code 0, p = 2", n));
    end

    // ---- cold_frac_1024: fractional N = 9 + 1/64 from reset ----
    case_begin("cold_frac_1024");
    begin
      int n;
      reset_dut();
      model_setup(9.0 + 1.0 / 64.0, 140.4);
      cold_start(1, 9, 1024);
      n = -1;
      for (int i = 0; i < 2000; i++) begin
        cycles(1);
        if (locked && state == 4'(S_LOCKED)) begin n = i; break; end
      end
      err_stats(500, m, r);
      check(n >= 0, "no lock at 9 + 1/64");
      check($abs(m) < 10.0 && r < 20.0, $sformatf("error mean %0.2f rms %0.2f ps", m, r));
      case_end($sformatf("N = 9 + 1/64 from reset: lock after %0d cycles; error mean %0.2f rms %0.2f ps", n, m, r));
    end

    // ---- commit_locked: 9.375 -> 9.5 committed in lock: no band search, relock ----
    case_begin("commit_locked");
    begin
      int n, bs_seen, drop, carries;
      reset_dut();
      model_setup(9.375, 140.4);
      start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
      wait_lock(4000, n, oe_bad);
      cycles(200);
      reg_write(A_FRAC, 32768);
      t_target = 20000.0 / 9.5;                   // the model's target follows the ratio
      reg_write(A_CTRL, 1 | CTRL_RUN | CTRL_COMMIT);
      bs_seen = 0; drop = 0; n = -1;
      for (int i = 0; i < 4000; i++) begin
        cycles(1);
        bs_seen |= (state == 4'(S_BSEARCH));
        drop += !dco_en;
        if (i > 2 && locked && state == 4'(S_LOCKED)) begin n = i; break; end
      end
      carries = 0;
      for (int i = 0; i < 16; i++) begin cycles(1); carries += (p == 3'd2); end
      err_stats(300, m, r);
      check(bs_seen == 0 && drop == 0, "band search ran or the ring stopped");
      check(n >= 0, "no relock at 9.5");
      check(carries == 8, $sformatf("%0d carries in 16 cycles at 9.5", carries));
      check($abs(m) < 10.0, $sformatf("error mean %0.2f ps", m));
      case_end($sformatf("commit 9.375 -> 9.5 in lock: relocked after %0d cycles, F1 %0d, W %0d, ring kept; error mean %0.2f ps",
                         n, popcount(64'(f1)), w_word[23:8], m));
    end

    // ---- ref_lost: reference stopped 5 us in lock, then back (R9) ----
    case_begin("ref_lost");
    begin
      logic [31:0] f2_0; logic [46:0] cd0;
      int t_fall, n, d, st_hold, drop, code_moved;
      reset_dut();
      model_setup(9.375, 140.4);
      start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
      wait_lock(4000, n, oe_bad);
      cycles(300);
      f2_0 = f2; cd0 = cdis;
      @(negedge clk);
      ref_on = 1'b0;                               // clk_ref stops low
      t_fall = -1;
      for (int i = 0; i < 500; i++) begin          // 5 us in 10 ns steps
        #10;
        if (t_fall < 0 && !locked && !oe) t_fall = (i + 1) * 10;
      end
      code_moved = (f2 != f2_0) || (cdis != cd0) || !dco_en;
      // lost at the fourth divider edge after the last reference edge, about 10 ns to the
      // first and up to 21.3 ns a cycle after it (ratio N_int + 1 while the accumulator stands)
      check(t_fall > 0 && t_fall <= 100, $sformatf("locked and oe low %0d ns after the reference stopped", t_fall));
      check(code_moved == 0, "codes moved or ring stopped without a reference");
      ref_on = 1'b1;
      st_hold = 0; drop = 0; n = -1;
      for (int i = 0; i < 1500; i++) begin
        cycles(1);
        st_hold += (state == 4'(S_HOLD));
        drop += !dco_en;
        if (i > 10 && locked && state == 4'(S_LOCKED)) begin n = i; break; end
      end
      reg_read(A_STATUS, d);
      check(st_hold >= 64, $sformatf("%0d cycles in HOLD after the reference came back", st_hold));
      check(d[13] == 1'b1 && d[12] == 1'b0, $sformatf("STATUS %h: ref_lost sticky or live wrong", d));
      check(n >= 0 && drop == 0, $sformatf("relock after %0d cycles, ring off %0d cycles", n, drop));
      case_end($sformatf("reference stopped 5 us: locked and oe low after %0d ns, codes kept; back: %0d cycles in HOLD, divider restarted, locked after %0d cycles",
                         t_fall, st_hold, n));
    end

    // ---- slip: a reference cycle lost in lock is a counted slip: lock lost, regained ----
    case_begin("slip");
    begin
      int n, d, lost_seen, drop, quiet_slip;
      reset_dut();
      model_setup(9.375, 140.4);
      start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
      wait_lock(4000, n, oe_bad);
      cycles(2000);
      reg_read(A_STATUS, d);
      quiet_slip = d[14];
      @(negedge clk);
      ref_on = 1'b0; #20; ref_on = 1'b1;           // one reference period missing
      lost_seen = 0; drop = 0; n = -1;
      for (int i = 0; i < 1500; i++) begin
        cycles(1);
        lost_seen |= !locked;
        drop += !dco_en;
        if (lost_seen && locked && state == 4'(S_LOCKED)) begin n = i; break; end
      end
      reg_read(A_STATUS, d);
      check(quiet_slip == 0, "a slip counted in 2000 locked cycles");
      check(d[14] == 1'b1 && d[10] == 1'b1, $sformatf("STATUS %h: slip or lock loss not recorded", d));
      check(lost_seen == 1 && n >= 0 && drop == 0, "lock not lost and regained with the ring running");
      case_end($sformatf("no slip in 2000 locked cycles; one missing reference edge: slip counted, lock lost and regained after %0d cycles", n));
    end

    // ---- cal_no_band: N = 12 with the fastest band too slow: FAIL, cause 1 ----
    case_begin("cal_no_band");
    begin
      int n, d, c, oe_hi;
      reset_dut();
      model_setup(9.375, 140.4);
      T0 = 20000.0 / 12.0 * 1.15 - T_F1 * 2 - A3 * (R23 * 17);   // band 0 15 % slow at N = 12
      cold_start(0, 12, 0);
      n = -1; oe_hi = 0;
      for (int i = 0; i < 600; i++) begin
        cycles(1); oe_hi += oe;
        if (state == 4'(S_FAIL)) begin n = i; break; end
      end
      cycles(20);
      reg_read(A_STATUS, d);
      read_p1(P1_CAUSE, c, CTRL_RUN);
      check(n >= 0 && state == 4'(S_FAIL), $sformatf("state %0d, want FAIL", state));
      check(!dco_en && !oe && oe_hi == 0, "ring or oe on");
      check(d[15] == 1'b1 && c == 1, $sformatf("err_cal %b cause %0d", d[15], c));
      case_end($sformatf("FAIL after %0d cycles, cause %0d (target outside the bands), ring and oe off", n, c));
    end

    // ---- cal_stuck_ring: the ring never runs: FAIL, cause 2 ----
    case_begin("cal_stuck_ring");
    begin
      int n, d, c;
      reset_dut();
      model_setup(9.375, 140.4);
      ring_stuck = 1'b1;
      cold_start(1, 9, 24576);
      n = -1;
      for (int i = 0; i < 600; i++) begin
        cycles(1);
        if (state == 4'(S_FAIL)) begin n = i; break; end
      end
      reg_read(A_STATUS, d);
      read_p1(P1_CAUSE, c, 1 | CTRL_RUN);
      check(n >= 0 && !oe && !dco_en, $sformatf("state %0d", state));
      check(d[15] == 1'b1 && c == 2, $sformatf("err_cal %b cause %0d", d[15], c));
      reg_write(A_STATUS, 16'h8000);
      reg_read(A_STATUS, d);
      check(d[15] == 1'b0, "err_cal not cleared");
      case_end($sformatf("no count: FAIL after %0d cycles, cause %0d, ring and oe off; err_cal cleared by writing 1", n, c));
    end

    // ---- lms_clamp: a DTC gain beyond the register's range: FAIL, cause 3 ----
    case_begin("lms_clamp");
    begin
      int n, d, c;
      reset_dut();
      model_setup(9.375, 140.4);
      lsb_dtc = t_target * 16.0 / 90000.0;          // the gain wanted is 90000 > 65535
      start_loop(1, 9, 24576, 138, 60000, 1'b1, 64);
      n = -1;
      for (int i = 0; i < 20000; i++) begin
        cycles(1);
        if (state == 4'(S_FAIL)) begin n = i; break; end
      end
      reg_read(A_STATUS, d);
      read_p1(P1_CAUSE, c, 1 | CTRL_RUN | CTRL_LMS);
      check(n >= 0 && !oe && !dco_en, $sformatf("state %0d, g %0d", state, g_gain));
      check(d[15] == 1'b1 && c == 3, $sformatf("err_cal %b cause %0d", d[15], c));
      case_end($sformatf("g driven to 65535: FAIL after %0d cycles, cause %0d, ring and oe off", n, c));
    end

    // ---- reg_range_gains: KP, KI, MU, GEAR out of range refused; reset values ----
    case_begin("reg_range_gains");
    begin
      int d, kept;
      reset_dut();
      reg_read(A_KP, d); check(d == 118, $sformatf("KP reset %0d", d));
      reg_read(A_KI, d); check(d == 7, $sformatf("KI reset %0d", d));
      kept = 0;
      reg_write(A_KP, 0);     reg_read(A_KP, d);   kept += (d == 118);
      reg_write(A_KP, 4096);  reg_read(A_KP, d);   kept += (d == 118);
      reg_write(A_KI, 1024);  reg_read(A_KI, d);   kept += (d == 7);
      reg_write(A_MU, 256);   reg_read(A_MU, d);   kept += (d == 2);
      reg_write(A_GEAR, 8);   reg_read(A_GEAR, d); kept += (d == 0);
      check(kept == 5, $sformatf("%0d of 5 refused writes kept the old value", kept));
      reg_read(A_STATUS, d); check(d[9] == 1'b1, "err_range not set");
      reg_write(A_STATUS, 16'h0200);
      reg_write(A_KP, 4095); reg_write(A_KI, 1023); reg_write(A_MU, 255); reg_write(A_GEAR, 7);
      reg_read(A_KP, d); kept = (d == 4095);
      reg_read(A_KI, d); kept += (d == 1023);
      reg_read(A_MU, d); kept += (d == 255);
      reg_read(A_GEAR, d); kept += (d == 7);
      reg_read(A_STATUS, d);
      check(kept == 4 && d[9] == 1'b0, "largest values refused");
      case_end("KP 0 and 4096, KI 1024, MU 256, GEAR 8 refused with err_range; 4095, 1023, 255, 7 taken; KP 118, KI 7 at reset");
    end

    // ---- f1_step_large_after_lock, f1_step_large_near_rail: the true F1 step 45 % above
    // K1; a drift takes the integral to a rail and acquisition steps F1 with oe high.
    // The drift ends with the lock point at F1 1 mid-range (W 136), or 13 F3 LSBs below the
    // top rail zone (W 225 at F1 1, W 15 at F1 2) ----
    f1_large_case("f1_step_large_after_lock", 136.0, 8000);
    f1_large_case("f1_step_large_near_rail", 225.0, 8000);

    // ---- f1_measure_nominal, f1_measure_large: K1 measured from the integral's move after an
    // F1 step taken from lock, with the model's F1 step nominal (F1 2 -> 3 -> 4) and 45 % large
    // (F1 2 -> 1 -> 0); 3 F3 LSBs of tolerance: the model's F2 step is 8.3 F3 LSBs against
    // K23 8, and the integral dithers at gear 0 ----
    f1_measure_case("f1_measure_nominal", 1.0, 1'b1, 3.0, 1'b1);
    f1_measure_case("f1_measure_large", 1.45, 1'b0, 3.0, 1'b1);

    // ---- commit_9375_to_10, commit_9375_to_12: commits in lock beyond the fine range ----
    commit_far("commit_9375_to_10", 10, 0, 6000);
    commit_far("commit_9375_to_12", 12, 0, 6000);

    // ---- integer_mode_in_lock: integer mode written in lock is a commit: oe falls within two
    // cycles, re-acquisition at gear 7, lock at N = 9 ----
    case_begin("integer_mode_in_lock");
    begin
      int n, k_oe, pc_same, oe_same, oe_pre, bs_n, gear_acq, p_bad, fm_at_pc, ratio_bad0;
      logic bs_q;
      real e_max;
      reset_dut();
      model_setup(9.375, 140.4);
      start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
      wait_lock(4000, n, oe_bad);
      check(n >= 0, "no lock at 9.375");
      cycles(200);
      ratio_bad0 = ratio_bad;
      // the same mode again: no commit, lock kept
      reg_write(A_CTRL, 1 | CTRL_RUN);
      pc_same = 0; oe_same = 0;
      for (int i = 0; i < 50; i++) begin cycles(1); pc_same += dut.pair_changed; oe_same += !oe; end
      check(pc_same == 0 && oe_same == 0, $sformatf("writing fractional mode again: %0d commits, oe low %0d cycles", pc_same, oe_same));
      reg_write(A_CTRL, 0 | CTRL_RUN);                       // sampled at R_w
      fm_at_pc = dut.frac_mode;                              // the commit pulse's cycle
      check(dut.pair_changed == 1'b1, "no commit pulse after the mode write");
      k_oe = -1; n = -1; oe_pre = 0; bs_n = 0; bs_q = 1'b0; gear_acq = -1;
      for (int i = 1; i <= 6000; i++) begin
        cycles(1);
        if (k_oe < 0 && !oe) k_oe = i;
        if (locked && state == 4'(S_LOCKED)) begin n = i; break; end
        if (k_oe > 0) oe_pre += oe;
        if (gear_acq < 0 && state == 4'(S_ACQ)) gear_acq = gear_given();
        bs_n += (state == 4'(S_BSEARCH)) && !bs_q;
        bs_q = (state == 4'(S_BSEARCH));
      end
      p_bad = 0; e_max = 0.0;
      for (int i = 0; i < 500; i++) begin
        cycles(1);
        p_bad += (p != 3'd1) || (dtc_code != 0);
        if ($abs(last_err) > e_max) e_max = $abs(last_err);
      end
      err_stats(500, m, r);
      check(fm_at_pc == 1'b0, "frac_mode did not change with the commit pulse");
      check(k_oe >= 1 && k_oe <= 2, $sformatf("oe fell %0d cycles after the write", k_oe));
      check(oe_pre == 0, $sformatf("oe high in %0d cycles before the new lock", oe_pre));
      check(gear_acq == 7, $sformatf("gear %0d at re-acquisition, want 7", gear_acq));
      check(ratio_bad == ratio_bad0, $sformatf("ratio or mode changed without a commit pulse %0d times", ratio_bad - ratio_bad0));
      check(n >= 0 && n <= 3000, $sformatf("lock at N = 9 after %0d cycles (bound 3000)", n));
      check(p_bad == 0, $sformatf("p != 1 or DTC code != 0 in %0d of 500 cycles after lock", p_bad));
      check(e_max < 50.0 && $abs(m) < 10.0 && r < 15.0,
            $sformatf("error after lock: largest %0.1f ps, mean %0.2f rms %0.2f ps", e_max, m, r));
      case_end($sformatf("fractional written again: no commit, oe kept; integer written at R_w: commit pulse with the mode, oe low from R_(w+%0d), re-acquisition at gear %0d, %0d band search(es), lock at N = 9 %0d cycles after the write (bound 3000); p = 1 and DTC code 0 after; error over 500 cycles largest %0.1f ps, then mean %0.2f rms %0.2f ps",
                         k_oe, gear_acq, bs_n, n, e_max, m, r));
    end

    // ---- rail_watchdog_fail: N = 12 beyond every band's fine range (band 0 at mid-fine 5.6 %
    // slow, 5 ps too slow at F1 0 and W 0) but within band search's 1/16: two band searches,
    // then FAIL with cause 4 ----
    case_begin("rail_watchdog_fail");
    begin
      int n, d, c, oe_hi, bs_n, acq_n, t_bs[2];
      logic bs_q, acq_q;
      reset_dut();
      model_setup(9.375, 140.4);
      T0 = 20000.0 / 12.0 * 1.056 - T_F1 * 2 - A3 * (R23 * 17);
      cold_start(0, 12, 0);
      n = -1; oe_hi = 0; bs_n = 0; acq_n = 0; bs_q = 1'b0; acq_q = 1'b0; t_bs = '{-1, -1};
      for (int i = 0; i < 8000; i++) begin
        cycles(1);
        oe_hi += oe;
        if (state == 4'(S_BSEARCH) && !bs_q) begin if (bs_n < 2) t_bs[bs_n] = i; bs_n++; end
        acq_n += (state == 4'(S_ACQ)) && !acq_q;
        bs_q = (state == 4'(S_BSEARCH));
        acq_q = (state == 4'(S_ACQ));
        if (state == 4'(S_FAIL)) begin n = i; break; end
      end
      cycles(20);
      reg_read(A_STATUS, d);
      read_p1(P1_CAUSE, c, CTRL_RUN);
      check(n >= 0 && state == 4'(S_FAIL), $sformatf("state %0d after 8000 cycles, want FAIL", state));
      check(bs_n == 2 && acq_n == 2, $sformatf("%0d band searches, %0d acquisitions, want 2 each", bs_n, acq_n));
      check(!dco_en && !oe && oe_hi == 0, "ring or oe on");
      check(d[15] == 1'b1 && c == 4, $sformatf("err_cal %b cause %0d, want 1 and 4", d[15], c));
      reg_write(A_STATUS, 16'h8000);
      read_p1(P1_CAUSE, c, CTRL_RUN);
      check(c == 0, "cause not cleared with err_cal");
      case_end($sformatf("band %0d picked twice (searches at %0d and %0d cycles after RUN); FAIL %0d cycles after RUN, cause 4 (fine range cannot reach, twice); ring and oe off, oe never high",
                         dut.band, t_bs[0], t_bs[1], n));
    end

    // ---- lock_fall_long_run: the ring 1500 ppm fast at once in lock: locked and oe fall
    // together at the 32nd equal decision (4 x LOCK_R), the ring runs on, lock returns.
    // A frequency jump, not a reference step: ref_shift moves the detector's reference but
    // not clk_ref, and steps beyond about 1 ns move the divider edge past clk_ref's edge ----
    case_begin("lock_fall_long_run");
    begin
      int n, k_fall, run_at, oe_at, drop, oe_bad1, k_back, d, dec_n;
      reset_dut();
      model_setup(9.375, 140.4);
      start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
      wait_lock(4000, n, oe_bad);
      check(n >= 0, "no lock at 9.375");
      cycles(500);
      reg_write(A_STATUS, 16'h0400);
      ppm = -1500.0;
      k_fall = -1; run_at = -1; oe_at = -1; drop = 0; oe_bad1 = 0; k_back = -1; dec_n = 0;
      for (int i = 0; i < 3000; i++) begin
        cycles(1);
        drop += !dco_en;
        oe_bad1 += oe && !locked;
        if (k_fall < 0) dec_n++;
        if (k_fall < 0 && !locked) begin k_fall = i; run_at = dut.run_len; oe_at = oe; end
        if (k_fall >= 0 && k_back < 0 && locked && oe) k_back = i;
        if (k_back >= 0 && i > k_back + 300) break;
      end
      reg_read(A_STATUS, d);
      err_stats(300, m, r);
      check(k_fall >= 0 && run_at == 32 && oe_at == 0,
            $sformatf("locked fell at cycle %0d with a run of %0d, oe %0d at that edge", k_fall, run_at, oe_at));
      check(oe_bad1 == 0, $sformatf("oe high without lock in %0d cycles", oe_bad1));
      check(drop == 0, $sformatf("ring stopped %0d cycles", drop));
      check(d[10] == 1'b1, "lock_lost not recorded in STATUS");
      check(k_back >= 0 && k_back <= 2000 && $abs(m) < 10.0,
            $sformatf("lock back after %0d cycles (bound 2000), mean %0.2f ps", k_back, m));
      ppm = 0.0;
      case_end($sformatf("ring -1500 ppm at once in lock: locked and oe fell together %0d cycles after it, at a run of %0d equal decisions; ring kept; lock_lost in STATUS; lock and oe back %0d cycles after the jump (bound 2000); error mean %0.2f rms %0.2f ps after",
                         k_fall, run_at, k_back, m, r));
    end

    // ---- lost_drops_oe_acq_hold: a slip while oe is high in ACQ (entered from LOCKED near a
    // rail) and in HOLD: locked and oe fall at the same edge, the ring runs on ----
    case_begin("lost_drops_oe_acq_hold");
    begin
      int n, k_acq, k_fall, oe_at, f1_at, f1_0, st_at, drop, d, k_back, st_hold;
      // ACQ: the lock point at W 40, a drift takes the integral under the rail zone (W 34)
      reset_dut();
      model_setup(9.375, 40.0);
      start_loop(1, 9, 24576, 40, 16000, 1'b0, 2);
      wait_lock(4000, n, oe_bad);
      check(n >= 0, "no lock at W 40");
      cycles(100);
      f1_0 = popcount(64'(f1));
      k_acq = -1;
      for (int i = 0; i < 5000; i++) begin
        ppm = ppm + 1.0;
        cycles(1);
        if (state == 4'(S_ACQ)) begin k_acq = i; break; end
      end
      check(k_acq >= 0 && oe && locked, $sformatf("ACQ with oe high not reached (at %0d, oe %0d)", k_acq, oe));
      @(negedge clk);
      ref_on = 1'b0; #20; ref_on = 1'b1;                 // one reference edge missing
      k_fall = -1; oe_at = -1; f1_at = -1; st_at = -1; drop = 0;
      for (int i = 0; i < 20; i++) begin
        cycles(1);
        drop += !dco_en;
        if (k_fall < 0 && !locked) begin k_fall = i; oe_at = oe; f1_at = popcount(64'(f1)); st_at = state; end
      end
      reg_read(A_STATUS, d);
      check(k_fall >= 0 && oe_at == 0 && st_at == S_ACQ && f1_at == f1_0,
            $sformatf("ACQ: locked fell at %0d, oe %0d, state %0d, F1 %0d (was %0d)", k_fall, oe_at, st_at, f1_at, f1_0));
      check(d[14] == 1'b1 && d[10] == 1'b1, $sformatf("ACQ: STATUS %h, slip or lock_lost missing", d));
      check(drop == 0, "ACQ: ring stopped");
      ppm = 0.0;
      // HOLD: lock at 9.375, hold, one reference edge missing
      reset_dut();
      model_setup(9.375, 140.4);
      start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
      wait_lock(4000, n, oe_bad);
      cycles(300);
      reg_write(A_CTRL, 2 | CTRL_RUN);
      cycles(20);
      check(state == 4'(S_HOLD) && oe && locked, "HOLD with oe high not reached");
      @(negedge clk);
      ref_on = 1'b0; #20; ref_on = 1'b1;
      k_back = -1; st_hold = 0; drop = 0;
      begin
        int kf, oa, sa;
        kf = -1; oa = -1; sa = -1;
        for (int i = 0; i < 20; i++) begin
          cycles(1);
          drop += !dco_en;
          st_hold += (state == 4'(S_HOLD));
          if (kf < 0 && !locked) begin kf = i; oa = oe; sa = state; end
        end
        check(kf >= 0 && oa == 0 && sa == S_HOLD, $sformatf("HOLD: locked fell at %0d, oe %0d, state %0d", kf, oa, sa));
        check(drop == 0 && st_hold == 20, "HOLD: ring stopped or hold left");
        reg_write(A_CTRL, 1 | CTRL_RUN);
        for (int i = 0; i < 3000; i++) begin
          cycles(1);
          if (locked && oe && state == 4'(S_LOCKED)) begin k_back = i; break; end
        end
        check(k_back >= 0, "no lock after leaving hold");
        case_end($sformatf("ACQ entered from LOCKED near the rail, F1 %0d: a missing reference edge drops locked and oe at the same edge %0d cycles later, before any F1 step, slip and lock_lost in STATUS; HOLD: the same, %0d cycles later, hold and ring kept; lock %0d cycles after leaving hold",
                           f1_0, k_fall, kf, k_back));
      end
    end

    // ---- droop_5pct_100us, droop_5pct_1ms, rise_5pct_100us: the supply 90 mV (5 %) down or
    // up after lock; at -866 ppm/mV the ring's period moves +77940 ppm down and -77940 ppm up.
    // A droop needs faster bands, and the rail watchdog's band searches must not end in FAIL
    // while the target stays reachable ----
    ramp_case("droop_5pct_100us", "supply -90 mV", 77940.0, 5000, 7000);
    ramp_case("droop_5pct_1ms", "supply -90 mV", 77940.0, 50000, 52000);
    ramp_case("rise_5pct_100us", "supply +90 mV", -77940.0, 5000, 7000);

    // ---- drift_temp_up, drift_temp_down: the period drifting 1 % a millisecond after lock for
    // 1.5 ms (15000 ppm), past a rail zone of the F2:F3 range (about 1 % from its middle) ----
    ramp_case("drift_temp_up", "period +1 %/ms", 15000.0, 75000, 75000);
    ramp_case("drift_temp_down", "period -1 %/ms", -15000.0, 75000, 75000);

    // ---- reset_in_lock: rst_n low 100 ns in LOCKED: oe falls at once, the ring runs two more
    // reference cycles, the coarse codes clear a whole cycle after dco_en falls, no X after the
    // delay, and the loop locks again; then a 5 ns pulse between two edges: the ring still runs
    // to the second edge, the coarse codes are kept ----
    case_begin("reset_in_lock");
    begin
      real t_oe[2], t_en[2], t_cd[2];
      longint edges[2];
      int xz_n[2], n, cb0, band_after;
      cb0 = coarse_bad;
      reset_dut();
      model_setup(9.375, 140.4);
      start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
      wait_lock(4000, n, oe_bad);
      check(n >= 0, "no lock at 9.375");
      cycles(200);
      check(oe && dco_en && dut.band == 24, "not locked in band 24 with oe high");
      reset_lock_part(100000.0, t_oe[0], t_en[0], t_cd[0], edges[0], xz_n[0]);
      band_after = dut.band;
      check(t_oe[0] >= 0.0 && t_oe[0] <= 10.0, $sformatf("100 ns reset: oe fell %0.2f ns after rst_n", t_oe[0] / 1000.0));
      check(t_en[0] > 38000.0 && t_en[0] < 40000.0,
            $sformatf("100 ns reset: dco_en fell %0.2f ns after rst_n, want at R_2 (39 ns)", t_en[0] / 1000.0));
      check(t_cd[0] >= t_en[0] + 20000.0 - 1.0 && cdis == '1 && band_after == 0,
            $sformatf("100 ns reset: coarse codes changed %0.2f ns after rst_n (band %0d), want a whole cycle after dco_en fell", t_cd[0] / 1000.0, band_after));
      check(xz_n[0] == 0, $sformatf("100 ns reset: X or Z in %0d samples after the delay", xz_n[0]));
      start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
      wait_lock(4000, n, oe_bad);
      check(n >= 0 && oe_bad == 0, $sformatf("no lock after the reset (%0d), oe early %0d", n, oe_bad));
      cycles(200);
      reset_lock_part(5000.0, t_oe[1], t_en[1], t_cd[1], edges[1], xz_n[1]);
      check(t_oe[1] >= 0.0 && t_oe[1] <= 10.0, $sformatf("5 ns pulse: oe fell %0.2f ns after rst_n", t_oe[1] / 1000.0));
      check(t_en[1] > 38000.0 && t_en[1] < 40000.0,
            $sformatf("5 ns pulse: dco_en fell %0.2f ns after rst_n, want at R_2", t_en[1] / 1000.0));
      check(t_cd[1] < 0.0 && dut.band == 24, $sformatf("5 ns pulse: coarse codes changed (%0.2f ns, band %0d)", t_cd[1] / 1000.0, dut.band));
      check(xz_n[1] == 0, $sformatf("5 ns pulse: X or Z in %0d samples", xz_n[1]));
      check(coarse_bad == cb0, $sformatf("%0d coarse changes with the ring or oe on", coarse_bad - cb0));
      case_end($sformatf("100 ns reset at R_0 + 1 ns (R_2 39 ns later, R_3 59 ns): oe low %0.2f ns after rst_n, dco_en low %0.2f ns after, %0d ring periods between, coarse codes to band 0 %0.2f ns after, X or Z in %0d samples after the delay, lock again %0d cycles after the next start; 5 ns pulse: oe low %0.2f ns after, dco_en low %0.2f ns after (%0d ring periods), coarse codes kept at band %0d; coarse changes with the ring or oe on %0d",
                         t_oe[0] / 1000.0, t_en[0] / 1000.0, edges[0], t_cd[0] / 1000.0, xz_n[0], n,
                         t_oe[1] / 1000.0, t_en[1] / 1000.0, edges[1], dut.band, coarse_bad - cb0));
    end

    // ---- no_x_anywhere: the X check kept on over every case above ----
    case_begin("no_x_anywhere");
    check(x_seen == 0, $sformatf("%0d checks with X or Z, first %s", x_seen, x_first));
    case_end($sformatf("%0d checks at both clock edges over every case: X or Z in %0d", x_checks, x_seen));

    // ---- coarse_only_stopped: over every case above ----
    case_begin("coarse_only_stopped");
    check(coarse_bad == 0, $sformatf("%0d coarse code changes with the ring or oe on", coarse_bad));
    check(oe_unlocked == 0, $sformatf("oe rose %0d times without lock", oe_unlocked));
    case_end($sformatf("coarse changes with ring or oe on: %0d; oe rising without lock outside OPEN and HOLD: %0d",
                       coarse_bad, oe_unlocked));


    // ---- stored_start_monitor: a start from stored codes as the loop bench makes it (lock
    // window 2, gear 3, 150 ps off) with the divider's edges reaching the monitor ----
    case_begin("stored_start_monitor");
    begin
      int t_lock, t_oe, other, d, oe_drop;
      reset_dut();
      model_setup(9.375, 140.4);
      phi0 = 950.0;                                       // about 150 ps late at the first edge
      reg_write(A_LOCKW, 2);
      reg_write(A_LOCKR, 16);
      reg_write(A_GEAR, 3);
      start_loop(1, 9, 24576, 140, 16000, 1'b1, 1);      // START sampled at R_0
      t_lock = -1; t_oe = -1; other = 0; oe_drop = 0;
      for (int k = 1; k <= 100; k++) begin
        cycles(1);
        if (t_lock < 0 && locked) t_lock = k;
        if (t_oe < 0 && oe) t_oe = k;
        if (t_oe > 0) oe_drop += !oe;
        other += !(state == 4'(S_OFF) && k < 3 || state == 4'(S_LOAD) || state == 4'(S_START) ||
                   state == 4'(S_TRACK) || state == 4'(S_LOCKED));
      end
      reg_read(A_STATUS, d);
      check(other == 0, $sformatf("%0d cycles outside OFF, LOAD, START, TRACK, LOCKED", other));
      check(t_lock > 0 && t_oe == t_lock + 1, $sformatf("locked at R_%0d, oe at R_%0d", t_lock, t_oe));
      check(oe_drop == 0 && d[14] == 1'b0 && d[10] == 1'b0, $sformatf("oe dropped %0d cycles, STATUS %h", oe_drop, d));
      case_end($sformatf("locked at R_%0d, oe at R_%0d, kept to R_100; no slip, no state but OFF, LOAD, START, TRACK, LOCKED", t_lock, t_oe));
    end

    // ---- LMS: g preset 3 % high and low, FRAC 24576 and 1024 (R5) ----
    lms_case("lms_24576_high", 24576, 1.03, 6000);
    lms_case("lms_24576_low",  24576, 0.97, 6000);
    lms_case("lms_1024_high",  1024,  1.03, 6000);
    lms_case("lms_1024_low",   1024,  0.97, 6000);

    // ---- leaving hold with the ring drifted: ACQ, oe low until lock returns ----
    hold_drift_case("hold_exit_drift_1000", 1000.0, 600);
    hold_drift_case("hold_exit_drift_1300", 1300.0, 600);
    hold_drift_case("hold_exit_drift_1500", 1500.0, 600);
    hold_drift_case("hold_exit_drift_2000", 2000.0, 600);

    // ---- hold_commit_exit: 9.375 -> 9.5 committed in hold, then fractional mode: ACQ at
    // gear 7 from the held codes, oe low until the lock at 9.5 ----
    case_begin("hold_commit_exit");
    begin
      int n, gear_at, st_at, oe_at, drop, oe_big, bs_seen, k_back;
      real e_oe;
      reset_dut();
      model_setup(9.375, 140.4);
      start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
      wait_lock(4000, n, oe_bad);
      check(n >= 0, "no lock at 9.375");
      cycles(200);
      reg_write(A_CTRL, 2 | CTRL_RUN);
      cycles(20);
      reg_write(A_FRAC, 32768);
      t_target = 20000.0 / 9.5;
      reg_write(A_CTRL, 2 | CTRL_RUN | CTRL_COMMIT);
      cycles(20);
      check(state == 4'(S_HOLD) && !oe, $sformatf("after the commit in hold: state %0d, oe %0d", state, oe));
      reg_write(A_CTRL, 1 | CTRL_RUN);
      @(posedge clk); #2;
      st_at = state; oe_at = oe; gear_at = gear_given();
      drop = !dco_en; oe_big = 0; bs_seen = 0; k_back = -1; e_oe = 0.0;
      for (int i = 0; i < 4000; i++) begin
        if (i > 0) begin @(posedge clk); #2; end
        drop += !dco_en;
        bs_seen |= (state == 4'(S_BSEARCH));
        if (oe && $abs(last_err) > 100.0) oe_big++;
        if (oe && $abs(last_err) > e_oe) e_oe = $abs(last_err);
        if (k_back < 0 && locked && oe && state == 4'(S_LOCKED)) begin k_back = i; break; end
      end
      err_stats(300, m, r);
      check(st_at == S_ACQ && oe_at == 0 && gear_at == 7,
            $sformatf("at the exit: state %0d, oe %0d, gear %0d", st_at, oe_at, gear_at));
      check(oe_big == 0 && drop == 0 && bs_seen == 0,
            $sformatf("oe over 100 ps %0d cycles, ring off %0d, band search %0d", oe_big, drop, bs_seen));
      check(k_back >= 0 && k_back <= 2000 && $abs(m) < 10.0,
            $sformatf("lock back %0d cycles after the exit (bound 2000), mean %0.2f ps", k_back, m));
      case_end($sformatf("9.375 -> 9.5 committed in hold (oe low from the commit), then fractional mode: ACQ at gear %0d, lock and oe back %0d cycles after the exit (bound 2000), largest error with oe high %0.1f ps, ring kept, no band search; error mean %0.2f rms %0.2f ps",
                         gear_at, k_back, e_oe, m, r));
    end

    // ---- open_loop_mode_writes: fractional, integer, fractional with START and hold written
    // with RUN in open loop: the ring stops, then a cold start (stored codes with START; hold
    // waits stopped in OFF until a closed mode is written) ----
    case_begin("open_loop_mode_writes");
    begin
      int stp[4], bs[4], kl[4], oep[4], d, hold_en, hold_oe, hold_st, kl_h, bs_h, oep_h;
      logic bs_q;
      ol_write(10, 100, 9.375, 1 | CTRL_RUN, stp[0], bs[0], kl[0], oep[0]);
      check(stp[0] == 1 && bs[0] == 1 && kl[0] >= 0 && kl[0] <= 1000 && oep[0] == 0,
            $sformatf("fractional: stopped %0d, %0d searches, lock %0d, oe before lock %0d", stp[0], bs[0], kl[0], oep[0]));
      ol_write(10, 100, 9.0, 0 | CTRL_RUN, stp[1], bs[1], kl[1], oep[1]);
      check(stp[1] == 1 && bs[1] == 1 && kl[1] >= 0 && kl[1] <= 1000 && oep[1] == 0,
            $sformatf("integer: stopped %0d, %0d searches, lock %0d, oe before lock %0d", stp[1], bs[1], kl[1], oep[1]));
      check(dtc_code == 0 && p == 3'd1, $sformatf("integer: DTC code %0d, p %0d", dtc_code, p));
      ol_write(24, 138, 9.375, 1 | CTRL_RUN | CTRL_START, stp[2], bs[2], kl[2], oep[2]);
      check(stp[2] == 1 && bs[2] == 0 && kl[2] >= 0 && kl[2] <= 1000 && oep[2] == 0,
            $sformatf("fractional with START: stopped %0d, %0d searches, lock %0d, oe before lock %0d", stp[2], bs[2], kl[2], oep[2]));
      // hold written: stopped in OFF, then fractional starts the search
      ol_write(10, 100, 9.375, 2 | CTRL_RUN, stp[3], bs[3], kl[3], oep[3]);
      hold_en = 0; hold_oe = 0; hold_st = 0;
      for (int i = 0; i < 100; i++) begin
        cycles(1);
        hold_en += dco_en; hold_oe += oe; hold_st += (state != 4'(S_OFF));
      end
      reg_read(A_STATUS, d);
      check(stp[3] == 1 && bs[3] == 0 && kl[3] < 0 && hold_en == 0 && hold_oe == 0 && hold_st == 0,
            $sformatf("hold: stopped %0d, %0d searches, lock %0d; then 100 cycles with the ring on %0d, oe %0d, not OFF %0d",
                      stp[3], bs[3], kl[3], hold_en, hold_oe, hold_st));
      reg_write(A_CTRL, 1 | CTRL_RUN);
      kl_h = -1; bs_h = 0; oep_h = 0; bs_q = 1'b0;
      for (int i = 0; i < 3000; i++) begin
        @(posedge clk); #2;
        bs_h += (state == 4'(S_BSEARCH)) && !bs_q;
        bs_q = (state == 4'(S_BSEARCH));
        if (locked && state == 4'(S_LOCKED)) begin kl_h = i; break; end
        oep_h += oe;
      end
      check(bs_h == 1 && kl_h >= 0 && kl_h <= 1000 && oep_h == 0,
            $sformatf("hold then fractional: %0d searches, lock %0d, oe before lock %0d", bs_h, kl_h, oep_h));
      case_end($sformatf("from OPEN (band 10): fractional + RUN: ring stopped, %0d band search, lock %0d cycles after the write; integer + RUN: %0d search, lock %0d cycles; fractional + RUN + START (band 24): %0d searches, lock %0d cycles; hold + RUN: ring stopped, OFF and oe low for 100 cycles (STATUS state %0d), then fractional + RUN: %0d search, lock %0d cycles; oe low from each write to its lock (bound 1000)",
                         bs[0], kl[0], bs[1], kl[1], bs[2], kl[2], d[4:1], bs_h, kl_h));
    end

    // ---- ref_step_grid: the whole reference (clk_ref and the detector's reference) 5 ns later
    // at once in lock, then 5 ns earlier (back on the grid) (R9) ----
    case_begin("ref_step_grid");
    begin
      real steps[2] = '{5.0, -5.0};
      int drop[2], oe_big[2], lost_k[2], k_back[2], bs[2], fail[2], slips[2], acq[2], n;
      real peak[2], e_oe[2];
      reset_dut();
      model_setup(9.375, 140.4);
      start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
      wait_lock(4000, n, oe_bad);
      check(n >= 0, "no lock at 9.375");
      cycles(300);
      foreach (steps[j]) begin
        grid_step = steps[j];                       // the next low half period, at R + 10 ns
        drop[j] = 0; oe_big[j] = 0; lost_k[j] = -1; k_back[j] = -1; bs[j] = 0; fail[j] = 0;
        slips[j] = 0; acq[j] = 0; peak[j] = 0.0; e_oe[j] = 0.0;
        for (int i = 0; i < 4000; i++) begin
          @(posedge clk); #2;
          drop[j] += !dco_en;
          if (oe && $abs(last_err) > 100.0) oe_big[j]++;
          if (oe && $abs(last_err) > e_oe[j]) e_oe[j] = $abs(last_err);
          if ($abs(last_err) > peak[j]) peak[j] = $abs(last_err);
          bs[j] += (state == 4'(S_BSEARCH));
          fail[j] += (state == 4'(S_FAIL));
          slips[j] += dut.slip;
          acq[j] |= (state == 4'(S_ACQ));
          if (lost_k[j] < 0 && !locked) lost_k[j] = i;
          if (lost_k[j] >= 0 && k_back[j] < 0 && locked && oe && state == 4'(S_LOCKED)) k_back[j] = i;
          if (k_back[j] >= 0 && i > k_back[j] + 300) break;
        end
      end
      err_stats(300, m, r);
      check(grid_ps == 0.0, $sformatf("grid %0.0f ps off at the end", grid_ps));
      foreach (steps[j]) begin
        check(drop[j] == 0, $sformatf("%0.0f ns: ring stopped %0d cycles", steps[j], drop[j]));
        check(oe_big[j] == 0, $sformatf("%0.0f ns: oe high in %0d cycles with the error above 100 ps (largest %0.0f)", steps[j], oe_big[j], e_oe[j]));
        check(bs[j] == 0 && fail[j] == 0, $sformatf("%0.0f ns: band search %0d, FAIL %0d cycles", steps[j], bs[j], fail[j]));
        check(k_back[j] >= 0 && k_back[j] <= 1000, $sformatf("%0.0f ns: lock back %0d cycles after the step, bound 1000", steps[j], k_back[j]));
      end
      check(locked && oe && $abs(m) < 10.0, $sformatf("not locked at the end, mean %0.2f ps", m));
      case_end($sformatf("+5 ns: peak %0.0f ps, locked and oe fell %0d cycles after the step (oe high in %0d cycles with the error above 100 ps, largest %0.0f ps), %0d slips, ACQ seen %0d, lock and oe back %0d cycles after the step (bound 1000); -5 ns (back on the grid): peak %0.0f ps, fell after %0d (oe high over 100 ps %0d cycles, largest %0.0f ps), %0d slips, ACQ seen %0d, back after %0d; ring kept, no band search; error mean %0.2f rms %0.2f ps after",
                         peak[0], lost_k[0], oe_big[0], e_oe[0], slips[0], acq[0], k_back[0], peak[1], lost_k[1], oe_big[1], e_oe[1], slips[1], acq[1], k_back[1], m, r));
    end

    // ---- ref_runt_return: the reference stopped 5 us in lock comes back with a 1 ns runt
    // ending on a falling edge of its grid, then full cycles (R9) ----
    case_begin("ref_runt_return");
    begin
      int n, x0, hold_n, fail_n, drop, oe_big, k_back, d, st_first, bs_n;
      real e_oe;
      reset_dut();
      model_setup(9.375, 140.4);
      start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
      wait_lock(4000, n, oe_bad);
      check(n >= 0, "no lock at 9.375");
      cycles(300);
      x0 = x_seen;
      @(negedge clk);                              // a falling edge of the grid
      ref_on = 1'b0;
      #4999;                                       // 9 ns after a rising edge of the grid
      check(!locked && !oe && dco_en,
            $sformatf("stopped reference: locked %0d, oe %0d, ring %0d", locked, oe, dco_en));
      clk = 1'b1; ref_on = 1'b1;                   // the runt; the grid's falling edge ends it
      #1.5;
      st_first = state;
      hold_n = 0; fail_n = 0; drop = 0; oe_big = 0; k_back = -1; e_oe = 0.0; bs_n = 0;
      for (int i = 0; i < 3000; i++) begin
        @(posedge clk); #2;
        hold_n += (state == 4'(S_HOLD));
        fail_n += (state == 4'(S_FAIL));
        bs_n += (state == 4'(S_BSEARCH));
        drop += !dco_en;
        if (oe && $abs(last_err) > 100.0) oe_big++;
        if (oe && $abs(last_err) > e_oe) e_oe = $abs(last_err);
        if (k_back < 0 && locked && oe && state == 4'(S_LOCKED)) k_back = i;
        if (k_back >= 0 && i > k_back + 300) break;
      end
      err_stats(300, m, r);
      reg_read(A_STATUS, d);
      check(x_seen == x0, $sformatf("X or Z after the runt: %s", x_first));
      check(fail_n == 0 && bs_n == 0, $sformatf("FAIL %0d, band search %0d cycles", fail_n, bs_n));
      check(hold_n >= 64, $sformatf("%0d cycles in HOLD after the runt", hold_n));
      check(drop == 0, $sformatf("ring stopped %0d cycles", drop));
      check(oe_big == 0, $sformatf("oe high in %0d cycles with the error above 100 ps", oe_big));
      check(k_back >= 0 && k_back <= 1000, $sformatf("lock back %0d cycles after the runt, bound 1000", k_back));
      check(locked && oe && $abs(m) < 10.0, $sformatf("not locked at the end, mean %0.2f ps", m));
      case_end($sformatf("reference stopped 5 us (locked and oe low, ring running, logic without a clock), back with a 1 ns runt: state %0d after it, %0d cycles in HOLD, no X, no FAIL, no band search, ring kept; lock and oe back %0d cycles after the runt (bound 1000), largest error with oe high %0.1f ps; STATUS %h; error mean %0.2f rms %0.2f ps",
                         st_first, hold_n, k_back, e_oe, d, m, r));
    end

    // ---- hold_200us_100ppm: 10000 cycles of hold with the ring 100 ppm slow: codes frozen,
    // ring running, no band search; the drift's first slip drops locked and oe for the rest
    // of the hold (R9). hold_drift_oe_100ps then judges oe against the error in that run ----
    begin
      logic [46:0] cd0; logic [7:0] s10; logic [5:0] s20; logic [3:0] f10; logic [31:0] f20;
      logic [23:0] w0; logic [15:0] g0;
      int n, moved, f3lo, f3hi, st_bad, bs_n, drop, k_slip, n_slip, k_oe, k_lk, oe_back, oe_big, k_100, d;
      real e_oe, e_slip;
      case_begin("hold_200us_100ppm");
      reset_dut();
      model_setup(9.375, 140.4);
      start_loop(1, 9, 24576, 138, 16000, 1'b0, 2);
      wait_lock(4000, n, oe_bad);
      check(n >= 0, "no lock at 9.375");
      cycles(300);
      reg_write(A_CTRL, 2 | CTRL_RUN);
      cycles(2);
      cd0 = cdis; s10 = s1; s20 = s2; f10 = f1; f20 = f2; w0 = w_word; g0 = g_gain;
      moved = 0; f3lo = 99; f3hi = -1; st_bad = 0; bs_n = 0; drop = 0; k_slip = -1; n_slip = 0;
      k_oe = -1; k_lk = -1; oe_back = 0; oe_big = 0; k_100 = -1; e_oe = 0.0; e_slip = 0.0;
      ppm = 100.0;
      for (int i = 0; i < 10000; i++) begin
        @(posedge clk); #2;
        moved += (cdis != cd0) || (s1 != s10) || (s2 != s20) || (f1 != f10) || (f2 != f20)
                 || (w_word != w0) || (g_gain != g0);
        if (popcount(64'(f3)) < f3lo) f3lo = popcount(64'(f3));
        if (popcount(64'(f3)) > f3hi) f3hi = popcount(64'(f3));
        st_bad += (state != 4'(S_HOLD));
        bs_n += (state == 4'(S_BSEARCH));
        drop += !dco_en;
        if (dut.slip) begin n_slip++; if (k_slip < 0) begin k_slip = i; e_slip = last_err; end end
        if (k_oe < 0 && !oe) k_oe = i;
        if (k_lk < 0 && !locked) k_lk = i;
        if (k_oe >= 0 && oe) oe_back++;
        if (oe && $abs(last_err) > 100.0) begin oe_big++; if (k_100 < 0) k_100 = i; end
        if (oe && $abs(last_err) > e_oe) e_oe = $abs(last_err);
      end
      ppm = 0.0;
      reg_read(A_STATUS, d);
      check(moved == 0, $sformatf("codes moved in %0d of 10000 hold cycles", moved));
      check(f3hi - f3lo <= 1, $sformatf("F3 spread %0d..%0d", f3lo, f3hi));
      check(st_bad == 0 && bs_n == 0, $sformatf("left HOLD %0d cycles, band search %0d", st_bad, bs_n));
      check(drop == 0, $sformatf("ring stopped %0d cycles", drop));
      check(k_slip >= 0 && k_oe == k_slip + 1 && k_lk == k_slip + 1 && oe_back == 0,
            $sformatf("first slip at %0d, oe fell at %0d, locked at %0d, oe high again %0d cycles", k_slip, k_oe, k_lk, oe_back));
      check(d[14] == 1'b1 && d[10] == 1'b1, $sformatf("STATUS %h: slip or lock_lost not recorded", d));
      case_end($sformatf("10000 cycles (200 us) of hold with the ring 100 ppm slow: band, F1, F2, W, g fixed, F3 %0d..%0d, ring kept, no band search; first slip counted at cycle %0d (%0.1f us, detector error %0.0f ps, wrapped at 10 ns): locked and oe fell at the next edge and stayed low, hold kept; %0d slips counted in all (the divider edge dithers across the reference's falling edge)",
                         f3lo, f3hi, k_slip, k_slip * 0.02, e_slip, n_slip));
      case_begin("hold_drift_oe_100ps");
      check(oe_big == 0, $sformatf("oe high in %0d hold cycles with the error above 100 ps, the first at cycle %0d, largest %0.0f ps", oe_big, k_100, e_oe));
      case_end($sformatf("hold at 100 ppm (run of hold_200us_100ppm): oe high with the error above 100 ps in %0d cycles, from cycle %0d (%0.2f us), largest %0.0f ps",
                         oe_big, k_100, k_100 * 0.02, e_oe));
    end

    // ---- K23 written in lock waits for the next load ----
    k23_in_lock_case("k23_9_in_lock", 9);
    k23_in_lock_case("k23_16_in_lock", 16);
    // ---- LMS from the converter's corner spread, 0.76 and 1.32 times the answer ----
    lms_conv_case("lms_conv_24576_076_mu1", 24576, 0.76, 1, 8000);
    lms_conv_case("lms_conv_24576_132_mu1", 24576, 1.32, 1, 8000);
    lms_conv_case("lms_conv_24576_076_mu2", 24576, 0.76, 2, 8000);
    lms_conv_case("lms_conv_24576_132_mu2", 24576, 1.32, 2, 8000);
    lms_conv_case("lms_conv_1024_076_mu1",  1024,  0.76, 1, 8000);
    lms_conv_case("lms_conv_1024_132_mu1",  1024,  1.32, 1, 8000);
    lms_conv_case("lms_conv_1024_076_mu2",  1024,  0.76, 2, 8000);
    lms_conv_case("lms_conv_1024_132_mu2",  1024,  1.32, 2, 8000);

    // ---- lock from reset with only a user's writes, the converter's LSB off the reset gain ----
    reset_lock_case("reset_lock_1024_071", 9, 1024, 0.714);
    reset_lock_case("reset_lock_1024_125", 9, 1024, 1.247);
    reset_lock_case("reset_lock_24576_069", 9, 24576, 0.687);
    reset_lock_case("reset_lock_24576_120", 9, 24576, 1.199);
    reset_lock_case("reset_lock_0_100", 9, 0, 1.0);        // FRAC 0: no residue for LMS
    // long patterns: the gain learnt on a nearby pattern, held over two wraps after lock
    reset_lock_case("reset_lock_64_071", 9, 64, 0.714, 2200);
    reset_lock_case("reset_lock_64_125", 9, 64, 1.247, 2200);
    reset_lock_case("reset_lock_256_125", 9, 256, 1.247, 600);
    reset_lock_case("reset_lock_8_1024_140", 8, 1024, 1.40);
    reset_lock_case("reset_lock_11_65472_056", 11, 65472, 0.56, 2200);
    reset_lock_case("reset_lock_8_1_140", 8, 1, 1.40, 2000);

    // ---- lms_clamp_locked: lock with the gain right, then the converter's LSB made small so
    // that the gain wanted is 90000 > 65535: FAIL from a closed state with oe high, the ring
    // stopping only after oe has fallen ----
    case_begin("lms_clamp_locked");
    begin
      int n, n_lock, oe_bad, st_before, oe_before_fail, en_at_fail, en_after, c;
      reset_dut();
      model_setup(9.375, 140.4);
      start_loop(1, 9, 24576, 138, 16000, 1'b1, 2);
      wait_lock(4000, n_lock, oe_bad);
      check(n_lock >= 0, "no lock at 9.375");
      cycles(200);
      lsb_dtc = t_target * 16.0 / 90000.0;
      reg_write(A_MU, 255);
      n = -1; st_before = -1; oe_before_fail = 0;
      for (int i = 0; i < 20000; i++) begin
        st_before = state; oe_before_fail = oe;
        cycles(1);
        if (state == 4'(S_FAIL)) begin n = i; break; end
      end
      en_at_fail = dco_en;
      cycles(2);
      en_after = dco_en;
      read_p1(P1_CAUSE, c, 1 | CTRL_RUN | CTRL_LMS);
      check(n >= 0 && c == 3, $sformatf("no FAIL with cause 3 (state %0d, cause %0d)", state, c));
      check(!oe && !en_after, $sformatf("after FAIL: oe %0d, ring %0d", oe, en_after));
      case_end($sformatf("FAIL %0d cycles after the change, cause %0d, from state %0d with oe %0d; ring on at the FAIL edge %0d, off two edges later",
                         n, c, st_before, oe_before_fail, en_at_fail));
    end

    // ---- stop_after_oe: over every case above ----
    case_begin("stop_after_oe");
    check(stop_with_oe == 0, $sformatf("the ring stopped %0d times at the edge where oe fell", stop_with_oe));
    case_end($sformatf("ring stops with oe high until that edge: %0d", stop_with_oe));

    done();
    $finish(0);
  end

endmodule
