// Azorq bang-bang loop filter, integral path.
//
// The proportional path is the DCO's own switched load, driven by the BBPD latch directly; this block
// holds the integral of the BBPD signs on one code, code = C * RATIO + F, where RATIO is the drawn
// number of fine LSB in one coarse step (128 fine codes span 1.06 coarse steps: 121 LSB).
// The integral carries FR fractional bits so that the tracking gain Ki can be 1/16 .. 1/4 LSB a
// reference cycle. C moves only when the integer fine code leaves [FLO, FHI]; it lands RATIO codes
// away, so the frequency is continuous across the move, and the gains stay as they were.
// Acquisition shifts gears: the output carries a proportional kick Kp and the integral gain is Ki,
// (Kp, Ki) = (32, 1), (16, 1/2), (8, 1/4), (4, 1/8), (2, 1/8) LSB; a gear ends after REV sign
// reversals (the phase is held: the loop slides) or after its cycle limit (128 for the first, which
// must pull up to half a reference period of phase, 32 for the rest). The first kick (32 LSB, about
// 25 ps of phase a cycle) exceeds the largest frequency error left by the estimator (0.5 %, 20 ps a
// cycle), so the loop slides from the first reversal on; each gear halves the residual. acq_done
// flags the end of the last gear. The kick is added to the whole code (it may cross a C boundary).
//
// UP = 1: the DCO is late, so the code falls (the frequency rises). Every output is registered.
module azorq_bbf #(
  parameter int RATIO  = 121,  // fine LSB per coarse step, as drawn
  parameter int FLO    = 2,    // C moves down when F would fall below this
  parameter int FHI    = 125,  // C moves up when F would rise above this
  parameter int REV    = 4     // sign reversals that end an acquisition gear
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,      // take c_ld/f_ld as the code (calibration, reset, errors)
  input  logic [4:0] c_ld,
  input  logic [6:0] f_ld,
  input  logic       run,       // integrate the sign this cycle
  input  logic       acq,       // acquisition: start at gear 0 when it rises, shift gears while high
  input  logic       up,        // BBPD sign, sampled mid-cycle
  input  logic [1:0] ki_sel,    // tracking Ki: 0: 1/16, 1: 1/8, 2 and 3: 1/4 LSB a cycle
  input  logic [4:0] c_floor,   // fastest C allowed (the 5.0 GHz floor from the estimator)
  output logic [4:0] c,
  output logic [6:0] f,
  output logic       at_rail,   // C and F at a rail of the allowed span
  output logic       c_moved,   // C changed this cycle (one-cycle flag)
  output logic       acq_done,  // acquisition's last gear ended (level, until acq falls)
  output logic [2:0] acq_gear   // acquisition gear (0 .. 4)
);
  localparam int FR = 4;                      // fractional bits of the integral
  localparam int IW = 13;                     // integral width, signed, with room for one step past a rail
  localparam logic signed [IW-1:0] ONE  = IW'(1 << FR);
  localparam logic signed [IW-1:0] STEP = IW'(RATIO << FR);
  localparam logic signed [IW-1:0] IMAX = IW'((128 << FR) - 1);

  logic        [4:0]    c_i;                  // integral coarse code
  logic signed [IW-1:0] integ;                // integral fine code, FR fractional bits

  logic signed [IW-1:0] ki, kp, nx, nx2;
  logic        [2:0]    gear;
  logic        [7:0]    gcnt;                 // cycles in this gear
  logic        [2:0]    grev;                 // sign reversals in this gear
  logic                 up_l;                 // last sign
  logic                 acq_l;                // acq last cycle
  logic                 shift;
  assign acq_gear = gear;
  logic        [4:0]    c_n;
  logic signed [IW-1:0] fo;
  logic        [4:0]    co;
  logic                 rail_n;

  always_comb begin
    unique case (ki_sel)
      2'd0:    ki = IW'(1);
      2'd1:    ki = IW'(2);
      default: ki = IW'(4);
    endcase
    kp = '0;
    if (acq && !acq_done) begin
      unique case (gear)
        3'd0:    begin kp = IW'(32); ki = IW'(16); end
        3'd1:    begin kp = IW'(16); ki = IW'(8);  end
        3'd2:    begin kp = IW'(8);  ki = IW'(4);  end
        3'd3:    begin kp = IW'(4);  ki = IW'(2);  end
        default: begin kp = IW'(2);  ki = IW'(2);  end
      endcase
    end
    shift = (32'(grev) >= REV - 1) && (up != up_l) ||
            (gear == 3'd0 ? (gcnt == 8'd127) : (gcnt == 8'd31));
    nx  = up ? integ - ki : integ + ki;
    c_n = c_i;
    nx2 = nx;
    if ((nx < IW'(FLO << FR)) && (c_i > c_floor)) begin
      c_n = c_i - 5'd1;                        // one coarse step faster, F RATIO codes slower
      nx2 = nx + STEP;
    end else if ((nx >= IW'((FHI + 1) << FR)) && (c_i < 5'd31)) begin
      c_n = c_i + 5'd1;                        // one coarse step slower, F RATIO codes faster
      nx2 = nx - STEP;
    end
    if (nx2 < 0)    nx2 = '0;                  // clamp at the rails
    if (nx2 > IMAX) nx2 = IMAX;
    fo = (nx2 >>> FR) + (up ? -kp : kp);       // kick on the whole code
    co = c_n;
    if (fo < 0) begin
      if (c_n > c_floor) begin co = c_n - 5'd1; fo = fo + IW'(RATIO); end
      else fo = '0;
    end else if (fo > 127) begin
      if (c_n < 5'd31) begin co = c_n + 5'd1; fo = fo - IW'(RATIO); end
      else fo = IW'(127);
    end
    rail_n = ((c_n <= c_floor) && (nx2 < ONE)) || ((c_n == 5'd31) && (nx2 >= IW'(127 << FR)));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      c_i     <= 5'd31;                        // slowest setting
      integ   <= IW'(127 << FR);
      c       <= 5'd31;
      f       <= 7'd127;
      at_rail <= 1'b0;
      c_moved <= 1'b0;
    end else if (load) begin
      c_i     <= c_ld;
      integ   <= IW'({f_ld, 4'b1000});         // mid-LSB fraction: no bias either way
      c       <= c_ld;
      f       <= f_ld;
      at_rail <= 1'b0;
      c_moved <= 1'b0;
    end else if (run) begin
      c_i     <= c_n;
      integ   <= nx2;
      c       <= co;
      f       <= fo[6:0];
      at_rail <= rail_n;
      c_moved <= (c_n != c_i);
    end else begin
      c_moved <= 1'b0;
    end
  end

  // acquisition gears
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gear <= '0; gcnt <= '0; grev <= '0; up_l <= 1'b0; acq_l <= 1'b0; acq_done <= 1'b0;
    end else begin
      acq_l <= acq;
      if (!acq || !acq_l) begin
        gear <= '0; gcnt <= '0; grev <= '0; acq_done <= 1'b0; up_l <= up;
      end else if (run && !acq_done) begin
        up_l <= up;
        if (shift) begin
          gcnt <= '0; grev <= '0;
          if (gear == 3'd4) acq_done <= 1'b1;
          else              gear <= gear + 3'd1;
        end else begin
          gcnt <= gcnt + 8'd1;
          if (up != up_l) grev <= grev + 3'd1;
        end
      end
    end
  end
endmodule
