module azorq_bbf #(
  parameter int RATIO     = 121,  // drawn fine LSB per coarse step, the first stored step
  parameter int FLO       = 1,    // carry down below this fine code
  parameter int FHI       = 126,  // carry up above this fine code
  parameter int STEP_SPAN = 8,    // stored step kept within RATIO +- STEP_SPAN
  parameter int ACQ_FIRST = 32,   // cycles of the first acquisition gear
  parameter int ACQ_GEAR  = 12,   // cycles of each later gear
  parameter int ACQ_GEARS = 6,    // gears, each with half the gains of the one before
  parameter int ACQ_LAST  = 24,   // cycles of the last gear
  parameter int CARRY_WIN = 48,   // cycles after a carry with the carry aid
  parameter int KI_REF    = 144,  // ki_first at which tracking takes the nominal ki_sel step, about tt at 4 GHz
  parameter int KI_CARRY  = 8,    // Ki in the carry aid at KI_REF, 1/64 LSB
  parameter int KP_LAND   = 2,    // F offset in LSB from the first sign that has seen a carry to its first reversal
  parameter int KP_CARRY  = 1     // F offset in LSB for the rest of the carry aid
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [4:0]  c_ld,
  input  logic [6:0]  f_ld,
  input  logic        run,
  input  logic        acq,
  input  logic        up,          // 1: DCO late, so the code falls
  input  logic [7:0]  ki_first,    // 1/16 LSB
  input  logic [1:0]  ki_sel,      // tracking Ki at KI_REF, 1/64 LSB: 0: 3, 1: 2, 2: 8, 3: 16
  input  logic [4:0]  c_floor,
  output logic [4:0]  c,
  output logic [6:0]  f,
  output logic        at_rail,
  output logic        c_moved,
  output logic        acq_done,
  output logic [2:0]  acq_gear,
  output logic [15:0] travel,      // running sum of integral steps, 1/16 LSB, unchanged by carries
  output logic [11:0] step         // stored coarse step, 1/16 LSB
);
  localparam int FR = 6;          // integral fraction, 1/64 LSB
  localparam int GUARD = FR - 4;  // ki_first, travel and step are in 1/16 LSB
  localparam int IW = 16;
  localparam int ACQ_LEN = ACQ_FIRST + (ACQ_GEARS - 2) * ACQ_GEAR + ACQ_LAST;
  localparam logic [13:0] STEP_LO = 14'((RATIO - STEP_SPAN) << FR);
  localparam logic [13:0] STEP_HI = 14'((RATIO + STEP_SPAN) << FR);

  logic        [4:0]    c_i;
  logic signed [IW-1:0] integ;
  logic        [FR-1:0] sd;

  // acquisition schedule
  logic [6:0] acq_cnt;
  logic       acq_l;
  logic       acq_on;
  logic [2:0] gear;

  always_comb begin
    gear = 3'd0;
    for (int k = 1; k < ACQ_GEARS; k++)
      if (32'(acq_cnt) >= ACQ_FIRST + (k - 1) * ACQ_GEAR) gear = 3'(k);
  end
  assign acq_on   = acq && acq_l && !acq_done;
  assign acq_gear = gear;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acq_cnt <= '0; acq_l <= 1'b0; acq_done <= 1'b0;
    end else begin
      acq_l <= acq;
      if (!acq || !acq_l) begin
        acq_cnt <= '0; acq_done <= 1'b0;
      end else if (run && !acq_done) begin
        if (32'(acq_cnt) == ACQ_LEN - 1) acq_done <= 1'b1;
        acq_cnt <= acq_cnt + 7'd1;
      end
    end
  end

  // gains
  // tracking Ki follows the fine gain measured for ACQUIRE, so that the integral's step in frequency
  // stays a fixed fraction of the DCO's proportional step. where the fine gain is high (ss, fast
  // ranges) a fixed Ki came near the proportional step and the limit cycle grew past 10 ps.
  localparam int AGE_W = $clog2(CARRY_WIN + 1);

  logic signed [IW-1:0] ki, kp;
  logic        [7:0]    ki_gear;
  logic        [4:0]    ki_nominal;
  logic        [10:0]   ki_scaled, ki_track, ki_aid, ki_carry;
  logic        [AGE_W-1:0] carry_age;
  logic                 aid_on;
  logic                 land_on, land_up;
  always_comb begin
    unique case (ki_sel)
      2'd0:    ki_nominal = 5'd3;
      2'd1:    ki_nominal = 5'd2;
      2'd2:    ki_nominal = 5'd8;
      default: ki_nominal = 5'd16;
    endcase
    ki_scaled = 11'((32'(ki_nominal) * 32'(ki_first) + KI_REF / 2) / KI_REF);
    if (ki_scaled == 11'd0) ki_scaled = 11'd1;
    ki_aid = 11'((32'(KI_CARRY) * 32'(ki_first) + KI_REF / 2) / KI_REF);
    if (ki_aid == 11'd0) ki_aid = 11'd1;
  end

  // the scaled gains are registered, which keeps their dividers off the loop's path. ki_first is
  // written during the count at the estimate and ki_sel is static, so the registers have settled
  // long before the loop runs.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin ki_track <= '0;        ki_carry <= '0; end
    else        begin ki_track <= ki_scaled; ki_carry <= ki_aid; end
  end

  // carry aid
  // until the stored step has been measured a carry can land 3 LSB off, and the tracking Ki alone
  // leaves that to ring for longer than the lock detector's run limit. so for CARRY_WIN cycles after a
  // carry the integral runs at the raised Ki. the first sign that has seen the new code moves the
  // integral one more LSB, and from that sign on F takes KP_LAND LSB against the sign until the sign
  // first reverses, then KP_CARRY LSB. the sign used right after the carry was sampled before the new
  // code reached the DCO, so it gets neither.
  logic seen, land_first, land_open;
  assign aid_on     = 32'(carry_age) < CARRY_WIN;
  assign seen       = aid_on && (carry_age != '0);
  assign land_first = run && !acq_on && (carry_age == AGE_W'(1));
  assign land_open  = run && !acq_on && seen && land_on;

  always_comb begin
    ki_gear = ki_first >> gear;
    if (ki_gear == 8'd0) ki_gear = 8'd1;
    if (acq_on) begin
      ki = IW'(ki_gear) <<< GUARD;
      kp = IW'(ki_gear >> 1);
    end else begin
      ki = aid_on ? IW'(ki_carry) : IW'(ki_track);
      kp = seen ? IW'(KP_CARRY) : '0;
    end
  end

  logic [13:0] step_r;
  logic [17:0] travel_r;
  logic signed [IW-1:0] step_lsb;
  assign step   = step_r[13:GUARD];
  assign travel = travel_r[17:GUARD];
  assign step_lsb = IW'(step_r >> FR);

  // both outcomes of the sign
  // up comes from a flip-flop on the falling edge and has half a cycle to reach the registers. so the
  // integral, carries, sigma-delta, offset and landing run are worked out for up = 0 and up = 1 from the
  // registered state over the whole cycle, and up only picks one of the two at the register inputs.
  logic [1:0]           o_land_run, o_carry_up, o_carry_down, o_rail;
  logic [1:0][IW-1:0]   o_nx2, o_fo;
  logic [1:0][4:0]      o_c_n, o_co;
  logic [1:0][FR:0]     o_sd_sum;
  logic [1:0][17:0]     o_travel;

  for (genvar u = 0; u < 2; u++) begin : outcome
    azorq_bbf_next #(.UP(u), .FR(FR), .IW(IW), .FLO(FLO), .FHI(FHI)) u_next (
      .integ, .c_i, .sd, .travel(travel_r), .step(step_r), .step_lsb, .ki, .kp, .kp_land(IW'(KP_LAND)),
      .land_first, .land_open, .land_up, .c_floor, .land_run(o_land_run[u]), .carry_up(o_carry_up[u]),
      .carry_down(o_carry_down[u]), .rail(o_rail[u]), .nx2(o_nx2[u]), .fo(o_fo[u]), .c_n(o_c_n[u]),
      .co(o_co[u]), .sd_sum(o_sd_sum[u]), .travel_n(o_travel[u]));
  end

  // the late sign picks
  // the pick is and-or, not a multiplexer: synthesis merges two adders that feed one multiplexer
  // into one adder with multiplexed operands (yosys opt_share), which puts the sign back in front
  // of the carry chain.
  function automatic logic [17:0] pick(input logic sel, input logic [17:0] when_up, input logic [17:0] when_down);
    return ({18{sel}} & when_up) | ({18{!sel}} & when_down);
  endfunction

  logic                 land_run, carry_up, carry_down, rail_n;
  logic signed [IW-1:0] nx2, fo;
  logic        [4:0]    c_n, co;
  logic        [FR:0]   sd_sum;
  logic        [17:0]   travel_n;
  always_comb begin
    land_run   = pick(up, 18'(o_land_run[1]), 18'(o_land_run[0])) != '0;
    carry_up   = pick(up, 18'(o_carry_up[1]), 18'(o_carry_up[0])) != '0;
    carry_down = pick(up, 18'(o_carry_down[1]), 18'(o_carry_down[0])) != '0;
    rail_n     = pick(up, 18'(o_rail[1]), 18'(o_rail[0])) != '0;
    nx2        = IW'(pick(up, 18'(o_nx2[1]), 18'(o_nx2[0])));
    fo         = IW'(pick(up, 18'(o_fo[1]), 18'(o_fo[0])));
    c_n        = 5'(pick(up, 18'(o_c_n[1]), 18'(o_c_n[0])));
    co         = 5'(pick(up, 18'(o_co[1]), 18'(o_co[0])));
    sd_sum     = (FR + 1)'(pick(up, 18'(o_sd_sum[1]), 18'(o_sd_sum[0])));
    travel_n   = pick(up, o_travel[1], o_travel[0]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      c_i     <= 5'd31;
      integ   <= IW'(127 << FR);
      sd      <= '0;
      c       <= 5'd31;
      f       <= 7'd127;
      at_rail <= 1'b0;
      c_moved <= 1'b0;
      travel_r <= '0;
    end else if (load) begin
      c_i     <= c_ld;
      integ   <= IW'({f_ld, 1'b1, {(FR - 1){1'b0}}});
      sd      <= '0;
      c       <= c_ld;
      f       <= f_ld;
      at_rail <= 1'b0;
      c_moved <= 1'b0;
    end else if (run) begin
      c_i     <= c_n;
      integ   <= nx2;
      sd      <= sd_sum[FR-1:0];
      c       <= co;
      f       <= fo[6:0];
      at_rail <= rail_n;
      c_moved <= (c_n != c_i);
      travel_r <= travel_n;
    end else begin
      c_moved <= 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      carry_age <= AGE_W'(CARRY_WIN); land_on <= 1'b0; land_up <= 1'b0;
    end else if (load || !run || acq_on) begin
      carry_age <= AGE_W'(CARRY_WIN); land_on <= 1'b0;
    end else if (carry_up || carry_down) begin
      carry_age <= '0; land_on <= 1'b0;
    end else begin
      if (aid_on) carry_age <= carry_age + AGE_W'(1);
      land_on <= land_run;
      if (land_first) land_up <= up;
    end
  end

  // stored step, from the integral's mean after a carry in tracking
  // the mean is taken over cycles 16..47 after the carry, once the integral has taken up the error
  // of the landing. a new carry or a reload restarts the measurement.
  logic [5:0]  meas_cnt;
  logic        meas_on, meas_up;
  logic [IW-1:0] landing;
  logic [IW+4:0] meas_sum;
  logic signed [17:0] mean, delta, next_step;

  always_comb begin
    mean      = 18'(meas_sum >> 5);
    delta     = meas_up ? 18'($signed({2'b0, landing})) - mean : mean - 18'($signed({2'b0, landing}));
    next_step = 18'($signed({4'b0, step_r})) + delta;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_r <= 14'(RATIO << FR);
      meas_cnt <= '0; meas_on <= 1'b0; meas_up <= 1'b0; landing <= '0; meas_sum <= '0;
    end else if (load || !run || acq) begin
      meas_on <= 1'b0;
    end else if (carry_up || carry_down) begin
      meas_on <= 1'b1; meas_up <= carry_up; landing <= nx2; meas_cnt <= '0; meas_sum <= '0;
    end else if (meas_on) begin
      meas_cnt <= meas_cnt + 6'd1;
      if ((meas_cnt >= 6'd15) && (meas_cnt <= 6'd46)) meas_sum <= meas_sum + (IW+5)'(integ);
      if (meas_cnt == 6'd47) begin
        meas_on <= 1'b0;
        if (next_step < $signed({4'b0, STEP_LO}))      step_r <= STEP_LO;
        else if (next_step > $signed({4'b0, STEP_HI})) step_r <= STEP_HI;
        else                                            step_r <= next_step[13:0];
      end
    end
  end
endmodule

// next state of the integral path for one value of the sign
module azorq_bbf_next #(
  parameter int UP  = 0,
  parameter int FR  = 6,
  parameter int IW  = 16,
  parameter int FLO = 1,
  parameter int FHI = 126
) (
  input  logic signed [IW-1:0] integ,
  input  logic        [4:0]    c_i,
  input  logic        [FR-1:0] sd,
  input  logic        [17:0]   travel,
  input  logic        [13:0]   step,
  input  logic signed [IW-1:0] step_lsb,
  input  logic signed [IW-1:0] ki,
  input  logic signed [IW-1:0] kp,
  input  logic signed [IW-1:0] kp_land,
  input  logic                 land_first,
  input  logic                 land_open,
  input  logic                 land_up,
  input  logic        [4:0]    c_floor,
  output logic                 land_run,
  output logic                 carry_up,
  output logic                 carry_down,
  output logic                 rail,
  output logic signed [IW-1:0] nx2,
  output logic signed [IW-1:0] fo,
  output logic        [4:0]    c_n,
  output logic        [4:0]    co,
  output logic        [FR:0]   sd_sum,
  output logic        [17:0]   travel_n
);
  localparam logic signed [IW-1:0] IMAX = IW'((128 << FR) - 1);
  localparam logic SIGN = (UP != 0);

  logic signed [IW-1:0] kstep, kp_u, nx;

  always_comb begin
    land_run   = land_first || (land_open && (SIGN == land_up));
    kp_u       = land_run ? kp_land : kp;
    kstep      = land_first ? ki + IW'(1 << FR) : ki;
    nx         = SIGN ? integ - kstep : integ + kstep;
    carry_down = (nx < IW'(FLO << FR)) && (c_i > c_floor);
    carry_up   = (nx >= IW'((FHI + 1) << FR)) && (c_i < 5'd31);
    c_n = c_i;
    nx2 = nx;
    if (carry_down) begin
      c_n = c_i - 5'd1;
      nx2 = nx + IW'(step);
    end else if (carry_up) begin
      c_n = c_i + 5'd1;
      nx2 = nx - IW'(step);
    end
    if (nx2 < 0)    nx2 = '0;
    if (nx2 > IMAX) nx2 = IMAX;

    sd_sum = {1'b0, sd} + {1'b0, nx2[FR-1:0]};
    fo = (nx2 >>> FR) + IW'(sd_sum[FR]) + (SIGN ? -kp_u : kp_u);

    // an offset past either end of the fine bank borrows from the coarse code
    co = c_n;
    if (fo < 0) begin
      if (c_n > c_floor) begin co = c_n - 5'd1; fo = fo + step_lsb; end
      if (fo < 0) fo = '0;
    end else if (fo > 127) begin
      if (c_n < 5'd31) begin co = c_n + 5'd1; fo = fo - step_lsb; end
      if (fo > 127) fo = IW'(127);
    end
    rail = ((c_n <= c_floor) && (nx2 < IW'(1 << FR))) || ((c_n == 5'd31) && (nx2 >= IW'(127 << FR)));
    travel_n = SIGN ? travel - 18'(kstep) : travel + 18'(kstep);
  end
endmodule
