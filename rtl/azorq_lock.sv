module azorq_lock #(
  parameter int RUN_LOCK   = 8,   // longest sign run in a qualifying window
  parameter int RUN_LOL    = 32,  // a run this long is loss of lock
  parameter int CARRY_HOLD = 96,  // cycles after a carry with twice that run limit
  parameter int STEADY     = 64   // integral travel allowed across a window, 1/16 LSB
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        locked,
  input  logic        up,
  input  logic        mon_done,
  input  logic [10:0] mon_count,
  input  logic        at_rail,
  input  logic        carried,
  input  logic [15:0] travel,
  output logic        mon_start,
  output logic        mon_abort,
  output logic        lock_ok,
  output logic        lol
);
  logic        last_up;
  logic [6:0]  run, max_run;
  logic [15:0] travel_w;
  logic        pend;
  logic        slip;
  logic [15:0] moved;
  logic        en_d;
  logic        armed;
  logic [6:0]  since_carry;
  logic [6:0]  run_limit;

  always_comb begin
    moved = travel - travel_w;
    if (moved[15]) moved = -moved;
    slip  = mon_count != 11'd32;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_d <= 1'b0; mon_abort <= 1'b1; since_carry <= 7'(CARRY_HOLD);
    end else begin
      en_d <= en; mon_abort <= !en;
      if (carried)                            since_carry <= '0;
      else if (32'(since_carry) < CARRY_HOLD) since_carry <= since_carry + 7'd1;
    end
  end

  // until the stored step has been measured a carry can land 2 LSB off, and removing that takes runs
  // of up to 32 signs, so the run limit is doubled for a while after a carry. a real loss of lock
  // still shows in the slip monitor.
  assign run_limit = (32'(since_carry) < CARRY_HOLD) ? 7'(2 * RUN_LOL) : 7'(RUN_LOL);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_up <= 1'b0; run <= '0; max_run <= '0; travel_w <= '0; armed <= 1'b0;
      pend <= 1'b0; mon_start <= 1'b0; lock_ok <= 1'b0; lol <= 1'b0;
    end else if (!en_d || !en) begin
      run <= '0; max_run <= '0; pend <= 1'b0; mon_start <= 1'b0; armed <= 1'b0;
      lock_ok <= 1'b0; lol <= 1'b0;
    end else begin
      mon_start <= 1'b0;
      lol       <= 1'b0;

      // sign runs
      if (up == last_up) begin
        if (run != 7'd127) run <= run + 7'd1;
      end else begin
        run <= 7'd1;
      end
      last_up <= up;
      if (run > max_run) max_run <= run;
      // a run counts only once locked, since pulling in a start-up phase error takes runs of 30.
      // the first window may open before the divider runs, so a slip or a rail counts only after it.
      if (locked && (run >= run_limit)) lol <= 1'b1;
      if (armed && at_rail)               lol <= 1'b1;

      // slip monitor, windows back to back
      if (!pend) begin
        mon_start <= 1'b1;
        pend      <= 1'b1;
        travel_w  <= travel;
        max_run   <= '0;
      end else if (mon_done) begin
        pend    <= 1'b0;
        armed   <= 1'b1;
        lock_ok <= !slip && (32'(max_run) <= RUN_LOCK) && (32'(moved) <= STEADY);
        if (armed && slip) lol <= 1'b1;
      end
    end
  end
endmodule
