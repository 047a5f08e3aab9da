// Azorq logic bench (Verilator, --timing): the logic around an SV transcription of the loop model.
//
// Model (the behavioural loop's equations):
//   DCO period   P(R, x) = P0[R] * (1 + S * x + Q * x * (x - 31)),  x = C + F * 1.06 / 128
//                (line in C per range with a little curvature; 128 fine codes span 1.06 coarse steps)
//   frequency    f = kscale * drift(t) / P * (1 + DFP * UP)         (proportional bank: +0.66 MHz at 4 GHz)
//   period jitter: uniform, +-JIT fs on every half period (seeded)
//   divider      CNT = 1: DIV4 = f / 4; CNT = 0: DIV = f / M, high for the first M/2 input cycles,
//                first DIV edge M input cycles after RST falls; DIVR = DIV retimed by the next input edge
//   BBPD         UP = DIVR low at REFCK's rising edge, 100 ps later (latch)
//   reference    250 MHz, REFCK rising at 2 ns + k * 4 ns
// Each case prints its figures and PASS or FAIL with its name; the last lines are `failures = N`
// and `cases = N`.

module azorq_tb;
  // ---------------- stimulus and DUT ----------------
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

  azorq_logic dut (
    .clk, .rst_n, .enable, .start, .m, .preset, .preset_r, .preset_c, .preset_f, .up, .div, .div4,
    .ki_sel(2'd1), .dco_en, .r, .c, .f, .cnt, .div_rst, .lock, .err_m, .err_cal, .busy, .state);

  always #2000 clk = ~clk;                      // 250 MHz

  // ---------------- DCO model ----------------
  real F0_TT [4] = '{4.6, 5.8, 7.0, 8.2};       // GHz at C = 0, F = 0, typical
  real S   = 1.1 / 31.0;                         // period spans 2.1x over C = 0..31
  real Q   = 5.0e-5;                             // curvature: 1.2 % of period at mid-code
  real FINE = 1.06 / 128.0;                      // coarse steps per fine LSB
  real DFP = 1.65e-4;                            // proportional step: 0.66 MHz at 4 GHz (dco bench)
  real JIT = 50.0;                               // fs, +- on every half period (29 fs rms)
  real kscale = 1.0;                             // corner scale of every range
  real drift  = 1.0;                             // slow factor in time (steps, drift cases)
  real fmax_seen = 0.0;                          // highest DCO frequency while running, GHz
  logic drop_fast = 1'b0;                        // divider drops pulses above 5.5 GHz (DR-6)
  logic p1 = 1'b0;                               // the ring phase that drives the divider
  int unsigned seed = 32'd12345;

  function automatic real f_model(input int rr, input int cc, input int ff, input logic u);
    real x, p;
    x = real'(cc) + real'(ff) * FINE;
    p = (1.0 / (F0_TT[rr] * kscale)) * (1.0 + S * x + Q * x * (x - 31.0));
    return (1.0 / p) * (u ? 1.0 + DFP : 1.0);   // GHz before drift
  endfunction

  function automatic real urand();               // 0 .. 1, LCG (fixed seed)
    seed = seed * 32'd1664525 + 32'd1013904223;
    return real'(seed >> 8) / 16777216.0;
  endfunction

  real fnow;
  real phase_kick = 0.0;                         // a one-time phase step of the DCO, ps (bench only)
  real kick;
  initial begin
    forever begin
      if (!dco_en) begin
        p1 = 1'b0;
        wait (dco_en == 1'b1);
        #2000;                                   // starts within 5 ns
      end
      fnow = f_model(int'(r), int'(c), int'(f), up) * drift;
      if (fnow > fmax_seen) fmax_seen = fnow;
      kick = phase_kick;
      phase_kick = 0.0;
      #(500.0 / fnow + JIT * 1.0e-3 * (2.0 * urand() - 1.0) + kick);
      if (dco_en) p1 = ~p1;
    end
  end

  // ---------------- divider model ----------------
  int mc = 0;
  logic d2 = 1'b0, divr = 1'b0;
  always @(posedge p1) begin
    divr <= div;                                 // retimed by the next input edge
    if (drop_fast && fnow > 5.5) begin
      // above its limit the divider swallows input edges: it counts every second one
      d2 <= ~d2;
    end
    if (div_rst) begin
      mc <= 0; div <= 1'b0; div4 <= 1'b0; d2 <= 1'b0;
    end else if (!(drop_fast && fnow > 5.5 && d2)) begin
      if (cnt) begin
        d2 <= ~d2;
        if (d2) div4 <= ~div4;                   // f / 4
      end else begin
        if (mc + 1 >= int'(m)) begin mc <= 0; div <= 1'b1; end
        else begin
          mc <= mc + 1;
          if (mc + 1 == int'(m) / 2) div <= 1'b0;
        end
      end
    end
  end

  // ---------------- BBPD model ----------------
  always @(posedge clk) begin
    automatic logic s = ~divr;
    #100 up = s;
  end

  // ---------------- phase error in lock ----------------
  real pe_min = 1.0e9, pe_max = -1.0e9, pe_last = 0.0;
  logic pe_on = 1'b0;
  always @(posedge divr) begin
    real t, pe;
    t  = $realtime;
    pe = t - (2000.0 + 4000.0 * $floor((t - 2000.0 + 2000.0) / 4000.0));
    pe_last = pe;
    if (pe_on) begin
      if (pe < pe_min) pe_min = pe;
      if (pe > pe_max) pe_max = pe;
    end
  end

  // C moves and lock drops, counted while watching
  int c_moves = 0, lock_drops = 0;
  logic watch = 1'b0;
  logic [4:0] c_prev = 5'd31;
  logic lock_prev = 1'b0;
  always @(posedge clk) begin
    if (watch && state >= 4'd9 && c != c_prev) c_moves++;
    if (watch && lock_prev && !lock) lock_drops++;
    c_prev <= c;
    lock_prev <= lock;
  end

  // ---------------- cases ----------------
  int failures = 0, cases = 0;
  string fail_list = "";

  task automatic check(input string cname, input logic ok, input string what);
    if (!ok) begin
      $display("  check failed: %s: %s", cname, what);
    end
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
    rst_n = 1'b0; enable = 1'b0; start = 1'b0; preset = 1'b0;
    drift = 1.0; drop_fast = 1'b0; watch = 1'b0; pe_on = 1'b0;
    #40000;
    @(negedge clk);
    fmax_seen = 0.0;
  endtask

  // wait for a condition for at most n reference cycles; returns the cycles taken or -1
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

  function automatic real code_f(input int rr, input int cc, input int ff);
    return f_model(rr, cc, ff, 1'b0);
  endfunction

  // full calibration from enable/start, then lock and hold
  task automatic case_lock(input string cname, input real ks, input int mm, input int hold_cyc,
                           input real lock_us_max, input logic dropping = 1'b0);
    int took; logic held, ok; real ftarget, fest, est_err, t0;
    ok = 1'b1;
    reset_all();
    drop_fast = dropping;
    kscale = ks; m = 5'(mm);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    enable = 1'b1; start = 1'b1;
    t0 = $realtime;
    // the estimate: the DCO frequency at the code written when ACQUIRE starts
    wait (state == 4'd8 || err_cal || err_m);
    @(posedge clk); @(negedge clk);
    ftarget = 0.25 * real'(mm);
    fest    = code_f(int'(r), int'(c), int'(f)) * drift;
    est_err = 100.0 * (fest - ftarget) / ftarget;
    wait_lock(5000, took);
    if (took < 0) begin
      $display("  %s: no lock (state %0d, r %0d, c %0d, f %0d)", cname, state, r, c, f);
      ok = 1'b0;
    end else begin
      real lt;
      lt = ($realtime - t0) * 1.0e-6;
      watch = 1'b1; c_moves = 0; lock_drops = 0;
      repeat (64) @(posedge clk);
      pe_min = 1.0e9; pe_max = -1.0e9; pe_on = 1'b1;
      watch_lock(hold_cyc, held);
      pe_on = 1'b0;
      $display("  %s: R = %0d C = %0d F = %0d, estimate error = %0.2f %%, lock time = %0.3f us, pe_pp = %0.1f ps, C moves = %0d, f_max = %0.2f GHz",
               cname, r, c, f, est_err, lt, pe_max - pe_min, c_moves, fmax_seen);
      check(cname, held, "lock not held"); ok &= held;
      check(cname, (est_err < 3.0) && (est_err > -3.0), "estimate error over 3 %"); ok &= (est_err < 3.0) && (est_err > -3.0);
      check(cname, lt <= lock_us_max, "lock time over the bar"); ok &= (lt <= lock_us_max);
      check(cname, (pe_max - pe_min) <= 10.0, "peak-to-peak phase error over 10 ps"); ok &= ((pe_max - pe_min) <= 10.0);
      check(cname, c_moves <= 1, "C moved more than once in lock"); ok &= (c_moves <= 1);
      check(cname, fmax_seen <= 5.5, "DCO above 5.5 GHz"); ok &= (fmax_seen <= 5.5);
    end
    finish_case(cname, ok);
  endtask

  task automatic case_err_m(input string cname, input int mm);
    logic ok;
    reset_all();
    kscale = 1.0; m = 5'(mm);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    enable = 1'b1; start = 1'b1;
    repeat (50) @(posedge clk);
    ok = err_m && !err_cal && !lock && (r == 2'd0) && (c == 5'd31) && (f == 7'd127) && (state == 4'd11);
    $display("  %s: err_m = %0d state = %0d code R %0d C %0d F %0d", cname, err_m, state, r, c, f);
    finish_case(cname, ok);
  endtask

  task automatic case_err_cal(input string cname, input real ks, input int mm);
    logic ok, seen;
    seen = 1'b0;
    reset_all();
    kscale = ks; m = 5'(mm);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    enable = 1'b1; start = 1'b1;
    for (int i = 0; i < 3000; i++) begin
      @(posedge clk);
      if (err_cal) begin seen = 1'b1; break; end
      if (lock) break;
    end
    repeat (4) @(posedge clk);
    ok = seen && err_cal && (r == 2'd0) && (c == 5'd31) && (f == 7'd127) && !lock;
    $display("  %s: err_cal = %0d state = %0d code R %0d C %0d F %0d", cname, err_cal, state, r, c, f);
    finish_case(cname, ok);
  endtask

  // lock, then a frequency step: loss of lock must show, then a new lock
  task automatic case_step(input string cname, input real step);
    int took; logic ok, lost; real t1, tl;
    ok = 1'b1; lost = 1'b0; tl = 0.0;
    reset_all();
    kscale = 1.0; m = 5'd16;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    enable = 1'b1; start = 1'b1;
    wait_lock(5000, took);
    if (took < 0) ok = 1'b0;
    repeat (200) @(posedge clk);
    drift = step;
    t1 = $realtime;
    for (int i = 0; i < 500; i++) begin
      @(posedge clk);
      if (!lock) begin lost = 1'b1; tl = ($realtime - t1) * 1.0e-6; break; end
    end
    wait_lock(5000, took);
    $display("  %s: loss of lock seen %0d after %0.3f us, relock %0.3f us after the step, R %0d C %0d F %0d",
             cname, lost, tl, ($realtime - t1) * 1.0e-6, r, c, f);
    ok &= lost && (took >= 0);
    finish_case(cname, ok);
  endtask

  // lock at M = 16, then M = 17 and back to 16 while locked: each change calibrates again and relocks
  task automatic case_m_change(input string cname);
    int took1, took2, took3; logic ok;
    reset_all();
    kscale = 1.0; m = 5'd16;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    enable = 1'b1; start = 1'b1;
    wait_lock(5000, took1);
    repeat (100) @(posedge clk);
    m = 5'd17;
    repeat (4) @(posedge clk);
    wait_lock(5000, took2);
    repeat (100) @(posedge clk);
    m = 5'd16;
    repeat (4) @(posedge clk);
    wait_lock(5000, took3);
    $display("  %s: lock at M = 16 after %0d cycles, at 17 after %0d, back at 16 after %0d; R %0d C %0d F %0d",
             cname, took1, took2 + 4, took3 + 4, r, c, f);
    ok = (took1 >= 0) && (took2 >= 0) && (took3 >= 0);
    finish_case(cname, ok);
  endtask

  // preset start at (R, C, F) with the DCO scaled so that the target is exactly there
  // the loop starts as the transistor loop does: preset code, DIVR pe0 ps late at the reference edge
  task automatic start_near_lock(input real pe0);
    real d, t, pe;
    repeat (4) @(posedge clk);
    @(posedge divr);
    t  = $realtime;
    pe = t - (2000.0 + 4000.0 * $floor(t / 4000.0));
    d  = pe0 - pe;
    while (d < 300.0) d = d + 4000.0;              // never a negative delay; at least one DCO period
    phase_kick = d;
    repeat (2) @(posedge clk);
  endtask

  task automatic case_preset(input string cname, input int rr, input int cc, input int ff, input int mm,
                             input int hold_cyc, input int max_moves, input real pe0);
    int took; logic held, ok;
    ok = 1'b1;
    reset_all();
    m = 5'(mm);
    kscale = 1.0;
    kscale = (0.25 * real'(mm)) / code_f(rr, cc, ff);
    preset = 1'b1; preset_r = 2'(rr); preset_c = 5'(cc); preset_f = 7'(ff); enable = 1'b1;
    #10000 rst_n = 1'b1;
    start_near_lock(pe0);
    wait_lock(3000, took);
    if (took < 0) begin
      ok = 1'b0;
      $display("  %s: no lock (state %0d, C %0d, F %0d)", cname, state, c, f);
    end else begin
      watch = 1'b1; c_moves = 0; lock_drops = 0;
      pe_min = 1.0e9; pe_max = -1.0e9; pe_on = 1'b1;
      watch_lock(hold_cyc, held);
      pe_on = 1'b0;
      $display("  %s: lock after %0d cycles, C %0d F %0d, C moves = %0d, pe_pp = %0.1f ps",
               cname, took, c, f, c_moves, pe_max - pe_min);
      ok &= held && (c_moves <= max_moves) && ((pe_max - pe_min) <= 10.0);
    end
    finish_case(cname, ok);
  endtask

  // preset lock at (R, C, F), then a slow drift that moves the code 40 LSB down across the coarse
  // band edge and back: lock must hold, C must move once each way
  task automatic case_drift(input string cname, input int rr, input int cc, input int ff);
    int took, n; logic held, ok; real dend;
    ok = 1'b1;
    reset_all();
    m = 5'd16;
    kscale = 1.0;
    kscale = 4.0 / code_f(rr, cc, ff);
    dend = code_f(rr, cc, ff) / code_f(rr, cc - 1, ff + 121 - 40);   // DCO slower by 40 LSB
    preset = 1'b1; preset_r = 2'(rr); preset_c = 5'(cc); preset_f = 7'(ff); enable = 1'b1;
    #10000 rst_n = 1'b1;
    start_near_lock(15.0);
    wait_lock(3000, took);
    if (took < 0) ok = 1'b0;
    watch = 1'b1; c_moves = 0; lock_drops = 0;
    held = 1'b1;
    n = 2500;                                  // 10 us each way: about 4 MHz/us
    for (int i = 0; i <= n; i++) begin
      drift = 1.0 + (dend - 1.0) * real'(i) / real'(n);
      @(posedge clk); if (!lock) held = 1'b0;
    end
    $display("  %s: down: C %0d F %0d, C moves = %0d", cname, c, f, c_moves);
    for (int i = n; i >= 0; i--) begin
      drift = 1.0 + (dend - 1.0) * real'(i) / real'(n);
      @(posedge clk); if (!lock) held = 1'b0;
    end
    $display("  %s: back: C %0d F %0d, C moves = %0d, lock held = %0d", cname, c, f, c_moves, held);
    ok &= held && (c_moves == 2) && (c == 5'(cc));
    finish_case(cname, ok);
  endtask

  initial begin
    $display("Azorq logic bench: DCO line per range, P0 at C=0 typical %0.1f/%0.1f/%0.1f/%0.1f GHz, span 2.1x",
             F0_TT[0], F0_TT[1], F0_TT[2], F0_TT[3]);
    case_lock("lock_tt_m12", 1.0, 12, 400, 2.0);
    case_lock("lock_tt_m16", 1.0, 16, 400, 2.0);
    case_lock("lock_tt_m18", 1.0, 18, 400, 2.0);
    case_lock("lock_ss_m12", 0.72, 12, 400, 2.0);
    case_lock("lock_ss_m16", 0.72, 16, 400, 2.0);
    case_lock("lock_ss_m18", 0.72, 18, 400, 2.0);
    case_lock("lock_ff_m12", 1.30, 12, 400, 2.0);
    case_lock("lock_ff_m16", 1.30, 16, 400, 2.0);
    case_lock("lock_ff_m18", 1.30, 18, 400, 2.0);
    // DR-3: the fastest range just reaches 4.53 GHz at C = 0
    case_lock("lock_just_reaches_4g5_m18", 4.53 / 8.2, 18, 400, 2.0);
    // DR-6: a divider that drops pulses above 5.5 GHz, fast corner, highest M: no run-away
    case_lock("dr6_ff_m18_dropping_divider", 1.30, 18, 400, 2.0, 1'b1);
    case_err_m("err_m_11", 11);
    case_err_m("err_m_19", 19);
    case_err_cal("err_cal_too_slow_m18", 4.3 / 8.2, 18);
    case_err_cal("err_cal_too_fast_m12", 1.45 * 2.1 * 3.0 / 4.6 / 1.0, 12);
    case_step("step_up_3pct", 1.03);
    case_step("step_down_3pct", 0.97);
    case_m_change("m_change_16_17_16");
    case_preset("preset_f1", 1, 18, 1, 16, 1000, 1, 15.0);
    case_preset("preset_f126", 1, 18, 126, 16, 1000, 1, 15.0);
    case_preset("preset_f64_pe15", 1, 18, 64, 16, 1000, 0, 15.0);
    case_preset("preset_f64_pe_minus20", 1, 18, 64, 16, 1000, 0, -20.0);
    case_drift("drift_band_edge", 1, 18, 30);
    $display("failed cases:%s", (failures == 0) ? " none" : fail_list);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end
endmodule
