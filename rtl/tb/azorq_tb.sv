module azorq_tb;
  logic clk = 1'b0, rst_n = 1'b0, enable = 1'b0, start = 1'b0, preset = 1'b0;
  logic [4:0] m = 5'd16, preset_c = 5'd16;
  logic [1:0] preset_r = 2'd0;
  logic [6:0] preset_f = 7'd64;
  logic up = 1'b0, div = 1'b0, div4 = 1'b0;
  logic dco_en, cnt, div_rst, lock, err_m, err_cal, busy;
  logic [1:0] r;
  logic [4:0] c;
  logic [6:0] f;
  logic [3:0] state;
  logic trim_en = 1'b0, dcd_out = 1'b0;
  logic dcd_clk, dcd_chop, trim_err;
  logic [1:0] dcd_sel;
  logic [19:0] trim;
  logic [3:0] trim_err_phase;

  localparam int SEQ_BOUND = 450;

  azorq_logic dut (
    .clk, .rst_n, .enable, .start, .m, .preset, .preset_r, .preset_c, .preset_f, .up, .div, .div4,
    .ki_sel(2'd0), .trim_en, .dcd_out, .dco_en, .r, .c, .f, .cnt, .div_rst, .lock, .err_m, .err_cal, .busy,
    .state, .dcd_clk, .dcd_sel, .dcd_chop, .trim, .trim_err, .trim_err_phase);

  always #2000 clk = ~clk;

  // dco from the measured tables
  // period is linear in F between the F = 0 and F = 127 tables. with step_lsb set, the fine slope is
  // instead one coarse step in step_lsb codes, to place the true step where a case needs it. UP = 1
  // takes the proportional load off, a fixed share of a fine LSB's period step at every code, as the
  // load cell does on the ring.
`include "azorq_dco_tables.svh"

  int  corner = 0;
  real kscale = 1.0;
  real drift = 1.0;
  real step_lsb = 0.0;
  real jitter_fs = 50.0;
  real start_ps = 2000.0;
  real fmax_seen = 0.0;
  real fmax_counted = 0.0;
  real fmax_range = 0.0;
  logic drop_fast = 1'b0;
  logic p1 = 1'b0;
  int unsigned seed = 32'd12345;

  function automatic real f_model(input int rr, input int cc, input int ff, input logic u);
    real p0, p127, dp;
    int  ca;
    p0   = 1.0 / (dco_f0[corner][rr][cc] * kscale);
    p127 = 1.0 / (dco_f127[corner][rr][cc] * kscale);
    if (step_lsb > 0.0) begin
      ca = (cc < 31) ? cc : 30;
      dp = (1.0 / dco_f0[corner][rr][ca + 1] - 1.0 / dco_f0[corner][rr][ca]) / kscale / step_lsb;
    end else begin
      dp = (p127 - p0) / 127.0;
    end
    return 1.0 / (p0 + dp * (real'(ff) - (u ? dco_dfp_lsb[corner] : 0.0)));
  endfunction

  function automatic real code_f(input int rr, input int cc, input int ff);
    return f_model(rr, cc, ff, 1'b0);
  endfunction

  function automatic real urand();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return real'(seed >> 8) / 16777216.0;
  endfunction

  real fnow;
  real phase_kick = 0.0;
  real kick;
  initial begin
    forever begin
      if (!dco_en) begin
        p1 = 1'b0;
        wait (dco_en == 1'b1);
        #(start_ps);
      end
      fnow = f_model(int'(r), int'(c), int'(f), up) * drift;
      if (fnow > fmax_seen) fmax_seen = fnow;
      if (cnt && fnow > fmax_counted) fmax_counted = fnow;
      if (state == 4'd2 && fnow > fmax_range) fmax_range = fnow;
      kick = phase_kick;
      phase_kick = 0.0;
      #(500.0 / fnow + jitter_fs * 1.0e-3 * (2.0 * urand() - 1.0) + kick);
      if (dco_en) p1 = ~p1;
    end
  end

  // divider: f/M, or f/4 while counting
  // above 5.5 GHz it swallows every second input edge, as a divider past its limit may.
  int mc = 0;
  logic d2 = 1'b0, divr = 1'b0;
  always @(posedge p1) begin
    divr <= div;
    if (drop_fast && fnow > 5.5) d2 <= ~d2;
    if (div_rst) begin
      mc <= 0; div <= 1'b0; div4 <= 1'b0; d2 <= 1'b0;
    end else if (!(drop_fast && fnow > 5.5 && d2)) begin
      if (cnt) begin
        d2 <= ~d2;
        if (d2) div4 <= ~div4;
      end else begin
        if (mc + 1 >= int'(m_div)) begin mc <= 0; div <= 1'b1; end
        else begin
          mc <= mc + 1;
          if (mc + 1 == int'(m_div) / 2) div <= 1'b0;
        end
      end
    end
  end

  // the divider divides by the M that the logic holds, as in the chip
  logic [4:0] m_div;
  assign m_div = dut.u_seq.m_reg;

  // bbpd: DIVR sampled at the reference edge, latch settled 100 ps later
  always @(posedge clk) begin
    automatic logic s = ~divr;
    #100 up = s;
  end

  // phase error at each DIVR edge
  real pe_min = 1.0e9, pe_max = -1.0e9;
  logic pe_on = 1'b0;
  always @(posedge divr) begin
    real t, pe;
    t  = $realtime;
    pe = t - (2000.0 + 4000.0 * $floor(t / 4000.0));
    if (pe_on) begin
      if (pe < pe_min) pe_min = pe;
      if (pe > pe_max) pe_max = pe;
    end
  end

  // reference cycles from enable to the lock flag
  int seq_cycles = 0;
  always @(posedge clk) begin
    if (!enable)    seq_cycles <= 0;
    else if (!lock) seq_cycles <= seq_cycles + 1;
  end

  // range counts and secant corrections in the sequence
  int range_counts = 0, secants = 0, acq_to_lock = 0;
  always @(posedge clk) begin
    if (!enable) begin range_counts <= 0; secants <= 0; acq_to_lock <= 0; end
    else if (!lock) begin
      if (state >= 4'd8) acq_to_lock <= acq_to_lock + 1;
      if (dut.cstart && state == 4'd2) range_counts <= range_counts + 1;
      if (dut.sec_go) secants <= secants + 1;
    end
  end

  int c_moves = 0;
  logic watch = 1'b0;
  logic [4:0] c_prev = 5'd31;
  always @(posedge clk) begin
    if (watch && dut.u_bbf.c_moved) c_moves++;
    c_prev <= c;
  end

  int failures = 0, cases = 0, seq_worst = 0;
  string fail_list = "", seq_worst_case = "";

  task automatic expect_that(input string cname, input logic ok, input string what, inout logic all);
    if (!ok) $display("  check failed: %s: %s", cname, what);
    all &= ok;
  endtask

  task automatic finish_case(input string cname, input logic ok);
    cases++;
    if (ok) $display("PASS %s", cname);
    else begin
      failures++;
      fail_list = {fail_list, " ", cname};
      $display("FAIL %s", cname);
    end
  endtask

  task automatic reset_all();
    rst_n = 1'b0; enable = 1'b0; start = 1'b0; preset = 1'b0; trim_en = 1'b0;
    drift = 1.0; drop_fast = 1'b0; watch = 1'b0; pe_on = 1'b0; step_lsb = 0.0; kscale = 1.0; corner = 0;
    start_ps = 2000.0;
    #40000;
    @(negedge clk);
    fmax_seen = 0.0; fmax_counted = 0.0; fmax_range = 0.0;
  endtask

  task automatic wait_lock(input int n, output int took);
    took = -1;
    for (int i = 0; i < n; i++) begin
      @(posedge clk);
      if (lock) begin took = i; break; end
    end
  endtask

  task automatic watch_lock(input int n, output logic held);
    held = 1'b1;
    for (int i = 0; i < n; i++) begin
      @(posedge clk);
      if (!lock) held = 1'b0;
    end
  endtask

  int seq_worst_ranges = 0, seq_worst_secants = 0;
  task automatic note_sequence(input string cname, input int cycles);
    if (cycles > seq_worst) begin
      seq_worst = cycles; seq_worst_case = cname;
      seq_worst_ranges = range_counts; seq_worst_secants = secants;
    end
  endtask

  // enable and start
  task automatic enable_and_start(input int mm);
    m = 5'(mm);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    enable = 1'b1; start = 1'b1;
  endtask

  // the frequency written when ACQUIRE starts, against M x 250 MHz
  task automatic estimate_error(input int mm, output real err_pct);
    wait (state == 4'd8 || err_cal || err_m);
    @(posedge clk); @(negedge clk);
    err_pct = 100.0 * (code_f(int'(r), int'(c), int'(f)) * drift / (0.25 * real'(mm)) - 1.0);
  endtask

  // whole calibration from enable, then lock held
  task automatic case_lock(input string cname, input int cn, input real ks, input int mm,
                           input logic dropping = 1'b0, input real resid = 0.0, input real start = 2000.0);
    int took; logic held, ok; real est_err, f_mid;
    ok = 1'b1;
    reset_all();
    corner = cn; kscale = ks; drop_fast = dropping; start_ps = start;
    enable_and_start(mm);
    if (resid != 0.0) begin
      // the DCO moves after the first secant, so the repeated count finds it off by resid
      wait (state == 4'd7);
      drift = 1.0 + resid;
    end
    estimate_error(mm, est_err);
    wait_lock(SEQ_BOUND + 600, took);
    if (took < 0) begin
      $display("  %s: no lock (state %0d, R %0d, C %0d, F %0d)", cname, state, r, c, f);
      ok = 1'b0;
    end else begin
      int seq;
      seq = seq_cycles;
      note_sequence(cname, seq);
      watch = 1'b1; c_moves = 0;
      repeat (64) @(posedge clk);
      pe_min = 1.0e9; pe_max = -1.0e9; pe_on = 1'b1;
      watch_lock(400, held);
      pe_on = 1'b0;
      f_mid = code_f(int'(r), 16, 0) * drift;
      $display("  %s: R %0d C %0d F %0d, floor %0d, estimate error %0.2f %%, sequence %0d cycles (%0d range counts, %0d secants, %0d from ACQUIRE), pe_pp %0.1f ps, C moves %0d, highest counted %0.2f GHz (range counts %0.2f, midscale %0.2f)",
               cname, r, c, f, dut.c_floor, est_err, seq, range_counts, secants, acq_to_lock, pe_max - pe_min, c_moves, fmax_counted,
               fmax_range, f_mid);
      expect_that(cname, held, "lock not held", ok);
      expect_that(cname, (est_err < 3.0) && (est_err > -3.0), "estimate error over 3 %", ok);
      expect_that(cname, seq <= SEQ_BOUND, "sequence longer than its bound", ok);
      expect_that(cname, (pe_max - pe_min) <= 10.0, "peak-to-peak phase error over 10 ps", ok);
      expect_that(cname, c_moves == 0, "C moved in lock", ok);
      expect_that(cname, fmax_counted <= 5.5, "a count above 5.5 GHz", ok);
      expect_that(cname, fmax_range <= f_mid * 1.001, "a range count above the midscale code", ok);
      expect_that(cname, dropping || (fmax_seen <= 5.5), "DCO above 5.5 GHz", ok);
    end
    finish_case(cname, ok);
  endtask


  task automatic case_err_m(input string cname, input int mm);
    logic ok;
    ok = 1'b1;
    reset_all();
    enable_and_start(mm);
    repeat (50) @(posedge clk);
    $display("  %s: err_m %0d state %0d, R %0d C %0d F %0d", cname, err_m, state, r, c, f);
    expect_that(cname, err_m && !err_cal && !lock && (state == 4'd11), "no ERR_M", ok);
    expect_that(cname, (r == 2'd0) && (c == 5'd31) && (f == 7'd127), "not at the slowest setting", ok);
    finish_case(cname, ok);
  endtask

  task automatic case_err_cal(input string cname, input int cn, input real ks, input int mm);
    logic ok, seen;
    ok = 1'b1; seen = 1'b0;
    reset_all();
    corner = cn; kscale = ks;
    enable_and_start(mm);
    for (int i = 0; i < 3000; i++) begin
      @(posedge clk);
      if (err_cal) begin seen = 1'b1; break; end
      if (lock) break;
    end
    repeat (4) @(posedge clk);
    $display("  %s: err_cal %0d state %0d, R %0d C %0d F %0d", cname, err_cal, state, r, c, f);
    expect_that(cname, seen && err_cal && !lock, "no ERR_CAL", ok);
    expect_that(cname, (r == 2'd0) && (c == 5'd31) && (f == 7'd127), "not at the slowest setting", ok);
    finish_case(cname, ok);
  endtask

  task automatic lock_from_start(input int cn, input int mm, output int took);
    reset_all();
    corner = cn;
    enable_and_start(mm);
    wait_lock(SEQ_BOUND + 600, took);
  endtask

  // a 3 % step of the DCO in lock must show as loss of lock, then lock again
  task automatic case_step(input string cname, input real step);
    int took; logic ok, lost; real t1, tl;
    ok = 1'b1; lost = 1'b0; tl = 0.0;
    lock_from_start(0, 16, took);
    expect_that(cname, took >= 0, "no first lock", ok);
    repeat (200) @(posedge clk);
    drift = step;
    t1 = $realtime;
    for (int i = 0; i < 500; i++) begin
      @(posedge clk);
      if (!lock) begin lost = 1'b1; tl = ($realtime - t1) * 1.0e-6; break; end
    end
    wait_lock(SEQ_BOUND + 600, took);
    $display("  %s: loss of lock %0d after %0.3f us, lock again %0.3f us after the step, R %0d C %0d F %0d",
             cname, lost, tl, ($realtime - t1) * 1.0e-6, r, c, f);
    expect_that(cname, lost, "no loss of lock", ok);
    expect_that(cname, took >= 0, "no lock again", ok);
    finish_case(cname, ok);
  endtask

  task automatic wait_unlock(input int n, inout logic ok);
    logic seen;
    seen = 1'b0;
    for (int i = 0; i < n; i++) begin
      @(posedge clk);
      if (!lock) begin seen = 1'b1; break; end
    end
    expect_that("m_change", seen, "lock did not drop for a new M", ok);
  endtask

  // the code in lock gives M x 250 MHz within the phase loop's reach
  function automatic logic frequency_right(input int mm);
    real e;
    e = code_f(int'(r), int'(c), int'(f)) * drift / (0.25 * real'(mm)) - 1.0;
    return (e < 0.002) && (e > -0.002);
  endfunction

  task automatic case_m_change(input string cname);
    int took1, took2, took3; logic ok;
    ok = 1'b1;
    lock_from_start(0, 16, took1);
    repeat (100) @(posedge clk);
    m = 5'd17;
    wait_unlock(8, ok);
    wait_lock(SEQ_BOUND + 600, took2);
    expect_that(cname, frequency_right(17), "locked off 17 x 250 MHz", ok);
    repeat (100) @(posedge clk);
    m = 5'd16;
    wait_unlock(8, ok);
    wait_lock(SEQ_BOUND + 600, took3);
    expect_that(cname, frequency_right(16), "locked off 16 x 250 MHz", ok);
    $display("  %s: lock at M = 16, then 17, then 16: %0d, %0d, %0d cycles; R %0d C %0d F %0d",
             cname, took1, took2, took3, r, c, f);
    expect_that(cname, (took1 >= 0) && (took2 >= 0) && (took3 >= 0), "no lock after a change", ok);
    finish_case(cname, ok);
  endtask

  // M out of range while locked: flagged, refused, lock kept
  task automatic case_err_m_locked(input string cname);
    int took; logic ok, held, flagged; logic [4:0] c0; logic [6:0] f0;
    ok = 1'b1; held = 1'b1; flagged = 1'b1;
    lock_from_start(0, 16, took);
    expect_that(cname, took >= 0, "no first lock", ok);
    repeat (50) @(posedge clk);
    c0 = c; f0 = f;
    m = 5'd19;
    repeat (4) @(posedge clk);
    for (int i = 0; i < 200; i++) begin
      @(posedge clk);
      if (!lock) held = 1'b0;
      if (!err_m) flagged = 1'b0;
    end
    $display("  %s: M = 19 for 200 cycles: err_m held %0d, lock held %0d, M held %0d, code C %0d F %0d (before C %0d F %0d)",
             cname, flagged, held, dut.u_seq.m_reg, c, f, c0, f0);
    expect_that(cname, flagged, "ERR_M not flagged", ok);
    expect_that(cname, held, "lock dropped", ok);
    expect_that(cname, dut.u_seq.m_reg == 5'd16, "M taken", ok);
    m = 5'd16;
    repeat (4) @(posedge clk);
    watch_lock(100, held);
    expect_that(cname, held && !err_m, "lock lost or ERR_M left after M came back", ok);
    finish_case(cname, ok);
  endtask

  // disable while a count runs, enable again: the next calibration must be clean
  task automatic case_disable_mid_count(input string cname, input int cn, input int mm, input int off_cycles);
    int took; logic ok; real est_err;
    ok = 1'b1;
    reset_all();
    corner = cn;
    enable_and_start(mm);
    wait (state == 4'd3);
    repeat (12) @(posedge clk);
    enable = 1'b0;
    repeat (off_cycles) @(posedge clk);
    enable = 1'b1;
    estimate_error(mm, est_err);
    wait_lock(SEQ_BOUND + 600, took);
    $display("  %s: off for %0d cycles in a count; then R %0d C %0d F %0d, estimate error %0.2f %%, err_cal %0d, sequence %0d cycles",
             cname, off_cycles, r, c, f, est_err, err_cal, seq_cycles);
    expect_that(cname, took >= 0 && !err_cal, "no clean lock after the disable", ok);
    expect_that(cname, (est_err < 3.0) && (est_err > -3.0), "estimate error over 3 %", ok);
    expect_that(cname, seq_cycles <= SEQ_BOUND, "sequence longer than its bound", ok);
    finish_case(cname, ok);
  endtask

  // preset start at (R, C, F) with the DCO scaled so that the target is exactly there
  task automatic start_near_lock(input real pe0);
    real d, t, pe;
    repeat (4) @(posedge clk);
    @(posedge divr);
    t  = $realtime;
    pe = t - (2000.0 + 4000.0 * $floor(t / 4000.0));
    d  = pe0 - pe;
    while (d < 300.0) d = d + 4000.0;
    phase_kick = d;
    repeat (2) @(posedge clk);
  endtask

  task automatic preset_start(input int rr, input int cc, input int ff, input int mm, input real slope_lsb = 0.0);
    reset_all();
    step_lsb = slope_lsb;
    m = 5'(mm);
    kscale = (0.25 * real'(mm)) / code_f(rr, cc, ff);
    preset = 1'b1; preset_r = 2'(rr); preset_c = 5'(cc); preset_f = 7'(ff); enable = 1'b1;
    #10000 rst_n = 1'b1;
  endtask

  task automatic case_preset(input string cname, input int rr, input int cc, input int ff, input int mm,
                             input int max_moves, input real pe0);
    int took; logic held, ok;
    ok = 1'b1;
    preset_start(rr, cc, ff, mm);
    start_near_lock(pe0);
    wait_lock(3000, took);
    if (took < 0) begin
      ok = 1'b0;
      $display("  %s: no lock (state %0d, C %0d, F %0d)", cname, state, c, f);
    end else begin
      watch = 1'b1; c_moves = 0;
      pe_min = 1.0e9; pe_max = -1.0e9; pe_on = 1'b1;
      watch_lock(1000, held);
      pe_on = 1'b0;
      $display("  %s: lock after %0d cycles, C %0d F %0d, C moves %0d, pe_pp %0.1f ps",
               cname, took, c, f, c_moves, pe_max - pe_min);
      expect_that(cname, held, "lock not held", ok);
      expect_that(cname, c_moves <= max_moves, "C moved", ok);
      expect_that(cname, (pe_max - pe_min) <= 10.0, "peak-to-peak phase error over 10 ps", ok);
    end
    finish_case(cname, ok);
  endtask

  // preset lock near a band edge, then a slow drift of the DCO by lsb fine LSB across the edge and
  // back: lock held, C moves exactly once each way, phase error within 10 ps. the first carry meets
  // the stored step at its start value, the second one the step measured after the first.
  task automatic case_drift(input string cname, input real step, input int cc, input int ff, input real lsb);
    int took; logic held, ok; real dend, kf_rel, pe_first, pe_second;
    ok = 1'b1; held = 1'b1;
    preset_start(1, cc, ff, 16, step);
    kf_rel = code_f(1, cc, ff) / code_f(1, cc, ff + 1) - 1.0;
    dend = 1.0 - lsb * kf_rel;
    start_near_lock(15.0);
    wait_lock(3000, took);
    expect_that(cname, took >= 0, "no lock", ok);
    watch = 1'b1; c_moves = 0;
    repeat (64) @(posedge clk);
    pe_min = 1.0e9; pe_max = -1.0e9; pe_on = 1'b1;
    for (int i = 0; i <= 2500; i++) begin
      drift = 1.0 + (dend - 1.0) * real'(i) / 2500.0;
      @(posedge clk); if (!lock) held = 1'b0;
    end
    repeat (200) @(posedge clk);
    pe_first = pe_max - pe_min;
    $display("  %s: after the drift one way: C %0d F %0d, C moves %0d, stored step %0.2f, pe_pp %0.1f ps", cname, c, f,
             c_moves, real'(dut.u_bbf.step) / 16.0, pe_first);
    pe_min = 1.0e9; pe_max = -1.0e9;
    for (int i = 2500; i >= 0; i--) begin
      drift = 1.0 + (dend - 1.0) * real'(i) / 2500.0;
      @(posedge clk); if (!lock) held = 1'b0;
    end
    repeat (200) @(posedge clk);
    pe_on = 1'b0;
    pe_second = pe_max - pe_min;
    $display("  %s: true step %0.1f LSB, back: C %0d F %0d, C moves %0d, stored step %0.2f, lock held %0d, pe_pp %0.1f ps (%0.1f and %0.1f)",
             cname, step, c, f, c_moves, real'(dut.u_bbf.step) / 16.0, held,
             (pe_first > pe_second) ? pe_first : pe_second, pe_first, pe_second);
    expect_that(cname, held, "lock not held", ok);
    expect_that(cname, c_moves == 2 && c == 5'(cc), "C did not move exactly once each way", ok);
    expect_that(cname, (pe_first <= 10.0) && (pe_second <= 10.0), "peak-to-peak phase error over 10 ps", ok);
    finish_case(cname, ok);
  endtask

  // the DCO forced to a fast code at the fast corner, its divider dropping pulses: the logic must
  // fall back to the slowest setting and calibrate from there, counting nothing above 5.5 GHz
  task automatic case_fast_start(input string cname);
    int took; logic ok, slowest; real f_start;
    ok = 1'b1; slowest = 1'b0;
    reset_all();
    corner = 2; drop_fast = 1'b1; m = 5'd16;
    preset = 1'b1; preset_r = 2'd3; preset_c = 5'd0; preset_f = 7'd0; enable = 1'b1;
    #10000 rst_n = 1'b1;
    f_start = code_f(3, 0, 0);
    for (int i = 0; i < 400; i++) begin
      @(posedge clk);
      if (r == 2'd0 && c == 5'd31) begin slowest = 1'b1; break; end
    end
    fmax_counted = 0.0;
    wait_lock(SEQ_BOUND + 600, took);
    $display("  %s: started at %0.2f GHz; slowest setting reached %0d; then R %0d C %0d F %0d, lock %0d, highest counted after %0.2f GHz",
             cname, f_start, slowest, r, c, f, lock, fmax_counted);
    expect_that(cname, slowest, "the slowest setting never came", ok);
    expect_that(cname, took >= 0, "no lock", ok);
    expect_that(cname, fmax_counted <= 5.5, "a count above 5.5 GHz", ok);
    finish_case(cname, ok);
  endtask

  // a floor of 17 or more (the 5.0 GHz code high in the range) must not wrap
  task automatic case_high_floor(input string cname);
    int took; logic ok, held; real est_err;
    ok = 1'b1;
    reset_all();
    corner = 2;
    kscale = 5.0 / dco_f0[2][0][20];
    enable_and_start(18);
    estimate_error(18, est_err);
    wait_lock(SEQ_BOUND + 600, took);
    watch_lock(200, held);
    $display("  %s: floor %0d, R %0d C %0d F %0d, estimate error %0.2f %%, lock %0d, highest counted %0.2f GHz",
             cname, dut.c_floor, r, c, f, est_err, held, fmax_counted);
    expect_that(cname, dut.c_floor >= 5'd17, "floor below 17: the case does not test the wrap", ok);
    expect_that(cname, took >= 0 && held, "no lock", ok);
    expect_that(cname, c >= dut.c_floor, "C below the floor", ok);
    expect_that(cname, fmax_counted <= 5.5, "a count above 5.5 GHz", ok);
    expect_that(cname, (est_err < 3.0) && (est_err > -3.0), "estimate error over 3 %", ok);
    finish_case(cname, ok);
  endtask

  // duty detector on the four buffers
  // each buffer's duty is a line in its trim code that crosses 50 % at duty_cross[p], and the
  // comparator's offset reverses with CHOP. a decision whose inputs changed less than two whole CLK
  // periods before its edge comes out at random, as the low-pass would leave it, so a SAR that decides
  // early gives wrong codes.
  real duty_slope[4] = '{0.32, 0.30, 0.34, 0.31};
  real duty_cross[4] = '{16.0, 16.0, 16.0, 16.0};
  real det_offset = 0.0;
  real input_changed = 0.0;
  int unsigned det_seed = 32'd4242;

  function automatic real buffer_duty(input int p, input int code);
    return 50.0 + duty_slope[p] * (duty_cross[p] - real'(code));
  endfunction

  function automatic logic detector(input int p, input int code, input logic ch);
    real reading;
    reading = buffer_duty(p, code) + (ch ? -det_offset : det_offset);
    return (reading > 50.0) ^ ch;
  endfunction

  logic [22:0] det_inputs = '0;
  always @(posedge clk) begin
    #10;
    if ({dcd_sel, dcd_chop, trim} != det_inputs) begin
      det_inputs = {dcd_sel, dcd_chop, trim};
      input_changed = $realtime - 10.0;
    end
  end

  always @(posedge dcd_clk) begin
    automatic logic decision;
    automatic int p = int'(dcd_sel);
    if ($realtime - input_changed < 2.0 * 32000.0) begin
      det_seed = det_seed * 32'd1664525 + 32'd1013904223;
      decision = det_seed[23];
    end else begin
      decision = detector(p, int'(trim[5 * p +: 5]), dcd_chop);
    end
    #1500 dcd_out = decision;
  end

  // the SAR's result worked out from its rules
  function automatic int sar_chop(input int p, input logic ch);
    int code, trial;
    code = 0;
    for (int b = 4; b >= 0; b--) begin
      trial = code | (1 << b);
      if (detector(p, trial, ch) ^ ch) code = trial;
    end
    return code;
  endfunction

  function automatic logic at_rail(input int code);
    return (code == 0) || (code == 31);
  endfunction

  function automatic int sar_code(input int p);
    int c0, c1;
    c0 = sar_chop(p, 1'b0);
    c1 = sar_chop(p, 1'b1);
    if (at_rail(c0)) return c0;
    if (at_rail(c1)) return c1;
    return (c0 + c1 + 1) >> 1;
  endfunction

  function automatic logic sar_error(input int p);
    return at_rail(sar_chop(p, 1'b0)) || at_rail(sar_chop(p, 1'b1));
  endfunction

  task automatic set_detector(input real c0, input real c1, input real c2, input real c3, input real offset);
    duty_cross = '{c0, c1, c2, c3};
    det_offset = offset;
  endtask

  function automatic logic codes_mid();
    return trim == {4{5'd16}};
  endfunction

  // codes and error bits against the rules
  task automatic check_codes(input string cname, inout logic ok);
    logic [3:0] want_err;
    string line;
    line = "";
    want_err = '0;
    for (int p = 0; p < 4; p++) begin
      int got, want;
      got = int'(trim[5 * p +: 5]);
      want = sar_code(p);
      want_err[p] = sar_error(p);
      line = {line, $sformatf(" T%0d %0d (c0 %0d c1 %0d, want %0d, duty %0.2f %%)", p, got, sar_chop(p, 1'b0),
                              sar_chop(p, 1'b1), want, buffer_duty(p, got))};
      if (got != want) expect_that(cname, 1'b0, $sformatf("phase %0d code %0d, not %0d", p, got, want), ok);
    end
    $display("  %s:%s, error %0d phases %b (want %b)", cname, line, trim_err, trim_err_phase, want_err);
    expect_that(cname, trim_err_phase == want_err, "per-phase error bits wrong", ok);
    expect_that(cname, trim_err == (want_err != 4'd0), "error bit wrong", ok);
  endtask

  // waits with a bound, so that a logic that never gets there fails the case instead of hanging the bench
  task automatic wait_for_sel(input logic [1:0] sel_want, input logic chop_want, inout logic ok,
                              input string cname);
    int n;
    n = 0;
    while (!(state == 4'd13 && dcd_sel == sel_want && dcd_chop == chop_want) && n < 4000) begin
      @(posedge clk);
      n++;
    end
    expect_that(cname, n < 4000, "the SAR never reached the phase", ok);
  endtask

  task automatic wait_for_trim(inout logic ok, input string cname);
    int n;
    n = 0;
    while (state != 4'd13 && n < 4000) begin
      @(posedge clk);
      n++;
    end
    expect_that(cname, n < 4000, "TRIM never entered", ok);
  endtask

  // lock at tt, M = 16, with trim enabled
  task automatic lock_with_trim(input string cname, inout logic ok);
    int took;
    reset_all();
    trim_en = 1'b1;
    enable_and_start(16);
    wait_lock(SEQ_BOUND + 600, took);
    expect_that(cname, took >= 0, "no lock", ok);
    expect_that(cname, seq_cycles <= SEQ_BOUND, "sequence longer than its bound with trim enabled", ok);
    expect_that(cname, codes_mid() && !trim_err, "codes not at mid before TRIM", ok);
  endtask

  // from LOCKED through TRIM and back
  task automatic through_trim(input string cname, inout logic ok, output int cycles);
    logic held, entered;
    held = 1'b1; entered = 1'b0; cycles = 0;
    for (int i = 0; i < 40; i++) begin
      @(posedge clk);
      if (state == 4'd13) begin entered = 1'b1; break; end
    end
    expect_that(cname, entered, "TRIM never entered", ok);
    while (entered && state == 4'd13 && cycles < 2000) begin
      @(posedge clk);
      cycles++;
      if (!lock) held = 1'b0;
    end
    expect_that(cname, held, "lock flag dropped in TRIM", ok);
    expect_that(cname, state == 4'd10, "TRIM did not end in LOCKED", ok);
  endtask

  task automatic case_trim(input string cname, input real c0, input real c1, input real c2, input real c3,
                           input real offset, input logic want_error = 1'b0);
    logic ok, held; int cycles; logic [19:0] codes;
    ok = 1'b1;
    set_detector(c0, c1, c2, c3, offset);
    lock_with_trim(cname, ok);
    pe_min = 1.0e9; pe_max = -1.0e9; pe_on = 1'b1;
    through_trim(cname, ok, cycles);
    codes = trim;
    check_codes(cname, ok);
    watch_lock(200, held);
    pe_on = 1'b0;
    $display("  %s: detector offset %0.2f %%, %0d cycles in TRIM, pe_pp %0.1f ps", cname, offset, cycles,
             pe_max - pe_min);
    expect_that(cname, (sar_error(0) || sar_error(1) || sar_error(2) || sar_error(3)) == want_error,
                "the case does not test what it names", ok);
    expect_that(cname, held && state == 4'd10 && trim == codes, "lock, state or codes changed after TRIM", ok);
    expect_that(cname, (pe_max - pe_min) <= 10.0, "peak-to-peak phase error over 10 ps", ok);
    finish_case(cname, ok);
  endtask

  // trim_en low in the third phase, then high again
  task automatic case_trim_disable(input string cname);
    logic ok, held, seen_mid; int cycles;
    ok = 1'b1; held = 1'b1; seen_mid = 1'b0;
    set_detector(9.4, 21.7, 13.2, 18.6, 0.9);
    lock_with_trim(cname, ok);
    wait_for_sel(2'd2, 1'b0, ok, cname);
    trim_en = 1'b0;
    for (int i = 0; i < 100; i++) begin
      @(posedge clk);
      if (!lock) held = 1'b0;
    end
    $display("  %s: trim_en low in phase 2: state %0d, codes mid %0d, dcd_clk %0d, error %0d", cname, state,
             codes_mid(), dcd_clk, trim_err);
    expect_that(cname, held && state == 4'd10, "not LOCKED with lock held after trim_en fell", ok);
    expect_that(cname, codes_mid() && !trim_err && !dcd_clk, "not back at mid codes and idle", ok);
    trim_en = 1'b1;
    through_trim(cname, ok, cycles);
    check_codes(cname, ok);
    finish_case(cname, ok);
  endtask

  // enable low in TRIM, then a clean start
  task automatic case_disable_in_trim(input string cname);
    logic ok; int took, cycles;
    ok = 1'b1;
    set_detector(17.3, 12.1, 19.9, 15.2, -0.6);
    lock_with_trim(cname, ok);
    wait_for_sel(2'd1, 1'b1, ok, cname);
    enable = 1'b0;
    repeat (10) @(posedge clk);
    $display("  %s: enable low in TRIM: state %0d, codes mid %0d, dcd_clk %0d, lock %0d", cname, state,
             codes_mid(), dcd_clk, lock);
    expect_that(cname, state == 4'd0 && !lock && !dcd_clk && codes_mid(), "not OFF at mid codes", ok);
    set_detector(11.6, 20.3, 16.8, 14.1, -0.6);
    enable = 1'b1;
    wait_lock(SEQ_BOUND + 600, took);
    expect_that(cname, took >= 0 && seq_cycles <= SEQ_BOUND, "no clean lock after the disable", ok);
    expect_that(cname, codes_mid(), "codes not at mid before the new TRIM", ok);
    through_trim(cname, ok, cycles);
    check_codes(cname, ok);
    finish_case(cname, ok);
  endtask

  // a 3 % step of the DCO in TRIM
  task automatic case_lol_in_trim(input string cname);
    logic ok, lost; int took, cycles;
    ok = 1'b1; lost = 1'b0;
    set_detector(14.2, 18.5, 16.9, 12.7, 0.5);
    lock_with_trim(cname, ok);
    wait_for_trim(ok, cname);
    repeat (300) @(posedge clk);
    drift = 1.03;
    for (int i = 0; i < 500; i++) begin
      @(posedge clk);
      if (!lock) begin lost = 1'b1; break; end
    end
    @(posedge clk);
    expect_that(cname, lost, "no loss of lock", ok);
    expect_that(cname, codes_mid() && !dcd_clk, "codes not back at mid when the trim was cut short", ok);
    wait_lock(SEQ_BOUND + 600, took);
    expect_that(cname, took >= 0, "no lock again", ok);
    through_trim(cname, ok, cycles);
    $display("  %s: loss of lock %0d, lock again %0d, then %0d cycles in TRIM", cname, lost, took >= 0, cycles);
    check_codes(cname, ok);
    finish_case(cname, ok);
  endtask

  initial begin
    $display("Azorq logic bench: DCO tables per corner (tt, ss, ff), R0 at C = 31 to R3 at C = 0: tt %0.2f-%0.2f, ss %0.2f-%0.2f, ff %0.2f-%0.2f GHz",
             dco_f127[0][0][31], dco_f0[0][3][0], dco_f127[1][0][31], dco_f0[1][3][0],
             dco_f127[2][0][31], dco_f0[2][3][0]);
    case_lock("lock_tt_m12", 0, 1.0, 12);
    case_lock("lock_tt_m16", 0, 1.0, 16);
    case_lock("lock_tt_m18", 0, 1.0, 18);
    case_lock("lock_ss_m12", 1, 1.0, 12);
    case_lock("lock_ss_m16", 1, 1.0, 16);
    case_lock("lock_ss_m18", 1, 1.0, 18);
    case_lock("lock_ff_m12", 2, 1.0, 12);
    case_lock("lock_ff_m16", 2, 1.0, 16);
    case_lock("lock_ff_m18", 2, 1.0, 18);
    case_lock("residual_plus_1p5_ss_m18", 1, 1.0, 18, 1'b0, 0.015);
    case_lock("residual_minus_1p5_ss_m18", 1, 1.0, 18, 1'b0, -0.015);
    case_lock("residual_plus_1p5_tt_m12", 0, 1.0, 12, 1'b0, 0.015);
    case_lock("residual_minus_1p5_tt_m12", 0, 1.0, 12, 1'b0, -0.015);
    // the DCO started at other phases of the reference, so the count windows fall elsewhere
    for (int k = 1; k < 8; k++) begin
      case_lock($sformatf("phase_%0d_tt_m13", k), 0, 1.0, 13, 1'b0, 0.0, 2000.0 + 501.0 * k);
      case_lock($sformatf("phase_%0d_ss_m18", k), 1, 1.0, 18, 1'b0, 0.0, 2000.0 + 501.0 * k);
      case_lock($sformatf("phase_%0d_ff_m15", k), 2, 1.0, 15, 1'b0, 0.0, 2000.0 + 501.0 * k);
    end
    case_lock("lock_just_reaches_4g5_m18", 0, 4.53 / dco_f0[0][3][0], 18);
    case_lock("dropping_divider_ff_m18", 2, 1.0, 18, 1'b1);
    case_high_floor("floor_above_17_ff_m18");
    case_fast_start("fast_start_ff_dropping_divider");
    case_err_m("err_m_11", 11);
    case_err_m("err_m_19", 19);
    case_err_m_locked("err_m_while_locked");
    case_err_cal("err_cal_too_slow_m18", 0, 4.3 / dco_f0[0][3][0], 18);
    case_err_cal("err_cal_too_fast_m12", 0, 3.3 / dco_f127[0][0][31], 12);
    case_disable_mid_count("disable_mid_count_ff_m12", 2, 12, 20);
    case_disable_mid_count("disable_mid_count_tt_m16_short", 0, 16, 2);
    case_step("step_up_3pct", 1.03);
    case_step("step_down_3pct", 0.97);
    case_m_change("m_change_16_17_16");
    case_preset("preset_f1", 1, 18, 1, 16, 1, 15.0);
    case_preset("preset_f126", 1, 18, 126, 16, 1, 15.0);
    case_preset("preset_f64_pe15", 1, 18, 64, 16, 0, 15.0);
    case_preset("preset_f64_pe_minus20", 1, 18, 64, 16, 0, -20.0);
    case_drift("carry_119_drift_both_ways", 119.0, 18, 12, 40.0);
    case_drift("carry_123_drift_both_ways", 123.0, 18, 12, 40.0);
    case_drift("carry_121_drift_both_ways", 121.0, 18, 12, 40.0);
    // the least and largest coarse step that the dco bench measured at any corner, 120.0 LSB (ff) and
    // 122.2 LSB (ss) in the whole CI run of commit 29b8d21, and 2 LSB beyond each, first carry down
    // and first carry up
    case_drift("carry_118_down_first", 118.0, 18, 12, 40.0);
    case_drift("carry_118_up_first", 118.0, 18, 115, -40.0);
    case_drift("carry_124p2_down_first", 124.2, 18, 12, 40.0);
    case_drift("carry_124p2_up_first", 124.2, 18, 115, -40.0);
    // duty SAR after lock, each buffer crossing 50 % at the code given
    case_trim("trim_small_offset", 15.6, 16.4, 17.2, 14.7, 0.35);
    case_trim("trim_unequal_phases", 6.3, 12.8, 20.4, 26.1, 0.7);
    case_trim("trim_offset_far_side", 17.1, 9.6, 22.3, 13.5, -1.1);
    case_trim("trim_offset_beyond_reach", 15.6, 20.4, 10.3, 16.8, 4.2, 1'b1);
    case_trim("trim_lock_held_high_codes", 27.4, 28.9, 25.2, 28.3, 0.45);
    case_trim_disable("trim_disabled_mid_sar");
    case_disable_in_trim("disable_in_trim");
    case_lol_in_trim("loss_of_lock_in_trim");
    $display("worst sequence: %0d cycles from enable to the lock flag (bound %0d), in %s, with %0d range counts and %0d secant corrections",
             seq_worst, SEQ_BOUND, seq_worst_case, seq_worst_ranges, seq_worst_secants);
    $display("failed cases:%s", (failures == 0) ? " none" : fail_list);
    $display("sequence_cycles = %0d", seq_worst);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end
endmodule
