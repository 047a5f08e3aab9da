// Azorq lock detector.
//
// The slip monitor (a second frequency counter) counts DIV against 32 reference cycles, window after
// window; in lock the count is exactly 32, any other count is a cycle slip.
// Lock (qualified at the end of each monitor window): no slip in the window, no run of equal BBPD
// signs longer than RUN_LOCK in it, and the integral code moved by at most STEADY fine LSB across it.
// Loss of lock (flagged at once): a slip, a run of RUN_LOL equal signs, or C and F at a rail.
module azorq_lock #(
  parameter int RUN_LOCK = 12,  // longest sign run allowed in a qualifying window (runs of 9-10
                                // are normal in lock with a 0.5 ps proportional step and one cycle
                                // of integral latency; a frequency error shows as a slip instead)
  parameter int RUN_LOL  = 32,  // a run this long is loss of lock
  parameter int STEADY   = 4,   // integral drift allowed across one window, fine LSB
  parameter int RATIO    = 121
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,        // tracking: the monitor runs and signs are counted
  input  logic        up,        // BBPD sign sampled this cycle
  input  logic        mon_done,  // a monitor window ended
  input  logic [10:0] mon_count, // DIV edges in it
  input  logic        at_rail,
  input  logic [4:0]  c,
  input  logic [6:0]  f,
  output logic        mon_start, // request the next monitor window
  output logic        lock_ok,   // the last window qualified
  output logic        lol        // loss of lock (one-cycle flag)
);
  logic        last_up;
  logic [5:0]  run, max_run;
  logic [11:0] code, code_w;
  logic        have_w;           // a window start code is held
  logic        pend;             // a monitor window is open
  logic        slip;
  logic [11:0] drift;
  logic        en_d1, en_d;      // en delayed two cycles: the code is loaded one edge after the state

  always_comb begin
    code  = 12'(c) * 12'(RATIO) + 12'(f);
    drift = (code >= code_w) ? code - code_w : code_w - code;
    slip  = mon_count != 11'd32;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin en_d1 <= 1'b0; en_d <= 1'b0; end
    else        begin en_d1 <= en; en_d <= en_d1 && en; end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_up <= 1'b0; run <= '0; max_run <= '0; code_w <= '0; have_w <= 1'b0;
      pend <= 1'b0; mon_start <= 1'b0; lock_ok <= 1'b0; lol <= 1'b0;
    end else if (!en_d || !en) begin
      run <= '0; max_run <= '0; have_w <= 1'b0; pend <= 1'b0; mon_start <= 1'b0;
      lock_ok <= 1'b0; lol <= 1'b0;
    end else begin
      mon_start <= 1'b0;
      lol       <= 1'b0;
      // sign runs
      if (up == last_up) begin
        if (run != 6'd63) run <= run + 6'd1;
      end else begin
        run <= 6'd1;
      end
      last_up <= up;
      if (run > max_run) max_run <= run;
      if (32'(run) >= RUN_LOL) lol <= 1'b1;
      if (at_rail)             lol <= 1'b1;
      // monitor windows back to back
      if (!pend) begin
        mon_start <= 1'b1;
        pend      <= 1'b1;
        code_w    <= code;
        have_w    <= 1'b1;
        max_run   <= '0;
      end else if (mon_done) begin
        pend    <= 1'b0;
        lock_ok <= have_w && !slip && (32'(max_run) <= RUN_LOCK) && (32'(drift) <= STEADY);
        if (slip) lol <= 1'b1;
      end
    end
  end
endmodule
