// Azorq frequency estimator: the code for M from counts of DIV4 (f_DCO / 4).
//
// K = DIV4 cycles in W reference cycles, so f_DCO = 4 * K * 250 MHz / W. All counts are kept in W = 64
// units (a W = 32 count is doubled). The target count is Kt = 16 * M, the 5.0 GHz floor count 320.
// Codes are in fine LSB, code = C * RATIO + F. Period is a line in the code, and period is 1 / K, so
// the code at which a line through (ca, Ka) and (cb, Kb) reaches the count Kt is
//     code = ca + (cb - ca) * Kb * (Ka - Kt) / (Kt * (Ka - Kb)),
// worked as magnitudes and a sign with one sequential (restoring) division.
//   fit:    a = (31, K31), b = (16, K16): the estimate for M (done flags it), then the floor code for
//           5.0 GHz, worked while the count at the estimate runs.
//   secant: a = (estimate, 2 * K3), b = whichever of 16 and 31 lies farther from the estimate.
// The result is clamped to [floor, 31/127]; a result more than one coarse code plus the count
// uncertainty (UNC) beyond a rail means no code of this range reaches M: err (ERR_CAL).
module azorq_est #(
  parameter int RATIO = 121,   // fine LSB per coarse step, as drawn
  parameter int KFLOOR = 320,  // count (W = 64) at the 5.0 GHz ceiling: 5.0 GHz * 64 * 4 ns / 4
  parameter int UNC = 30       // count uncertainty at the rail, fine LSB: +-1 of 144 counts (W = 32,
                               // 4.5 GHz) is 0.7 %, a quarter of a coarse step near C = 0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  m,
  input  logic [10:0] count,      // from the counter
  input  logic        we31,       // count is K31 (W = 64)
  input  logic        we16,       // count is K16 (W = 64)
  input  logic        we3,        // count is K3 at the estimate (W = 32)
  input  logic        fit_go,     // fit the line: estimate and floor
  input  logic        sec_go,     // secant correction from K3
  output logic        done,       // one-cycle flag after fit_go or sec_go
  output logic        err,        // with done: no code reaches M (ERR_CAL)
  output logic [4:0]  c_est,
  output logic [6:0]  f_est,
  output logic [4:0]  c_floor
);
  localparam int CODE_MAX = 31 * RATIO + 127;            // slowest code: C = 31, F = 127
  localparam int RECIP    = ((1 << 20) + RATIO - 1) / RATIO;  // code / RATIO = (code * RECIP) >> 20
  localparam int QB       = 14;                           // quotient bits (saturating)

  logic [11:0] k31, k16, k3;
  logic signed [15:0] code_e;                             // the estimate in fine LSB
  logic [4:0]  floor_r;

  // sequencing: 0 idle, 1 prep, 2 prep2, 3 divide, 4 finish
  typedef enum logic [2:0] {E_IDLE, E_PREP, E_PREP2, E_DIV, E_FIN} est_st_t;
  est_st_t st;
  logic [1:0] job;          // 0: fit estimate, 1: floor, 2: secant

  // operands
  logic signed [15:0] ca, cb;
  logic [11:0] ka, kb, kt;
  logic [11:0] dk_at, dk_ab;    // |Ka - Kt|, |Ka - Kb|
  logic [11:0] dc;              // |cb - ca|
  logic        sgn;
  logic [23:0] p1;              // dc * Kb
  logic [37:0] num;             // dc * Kb * |Ka - Kt| + D/2
  logic [37:0] den_sh;          // D << QB
  logic [QB-1:0] quo;
  logic [4:0]  it;
  logic        degenerate;
  logic        sec_pend;

  logic [11:0] kt_m;
  assign kt_m = {3'b0, m, 4'b0};                          // 16 * M

  // result of the division as a code
  logic signed [15:0] res;
  always_comb res = sgn ? ca - $signed({2'b0, quo}) : ca + $signed({2'b0, quo});

  // clamp a code to [fl * RATIO, CODE_MAX]
  function automatic logic [11:0] clampc(input logic signed [15:0] v, input logic [4:0] fl);
    logic signed [15:0] lo;
    lo = 16'($signed({1'b0, 11'(fl) * 11'(RATIO)}));
    if (v < lo)                 return 12'(lo);
    else if (v > 16'(CODE_MAX)) return 12'(CODE_MAX);
    else                        return v[11:0];
  endfunction

  logic [11:0] code_c;           // clamped result
  logic [31:0] prod;
  logic [4:0]  c_of;
  always_comb begin
    code_c = clampc(res, floor_r);
    prod   = 32'(code_c) * 32'(RECIP);
    c_of   = (prod[31:20] > 12'd31) ? 5'd31 : prod[24:20];
  end

  // floor code: ceil(code / RATIO), clipped to 0..31
  logic [11:0] fl_code;
  logic [31:0] fl_prod;
  always_comb begin
    fl_code = (res <= 0) ? 12'd0 : ((res > 16'(31 * RATIO)) ? 12'(31 * RATIO) : res[11:0]);
    fl_prod = (32'(fl_code) + 32'(RATIO - 1)) * 32'(RECIP);
  end

  logic far_lo, far_hi;
  always_comb begin
    far_lo = res < (16'($signed({1'b0, 11'(floor_r) * 11'(RATIO)})) - 16'(RATIO + UNC));
    far_hi = res > 16'(CODE_MAX + RATIO + UNC);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      k31 <= '0; k16 <= '0; k3 <= '0;
      code_e <= 16'(CODE_MAX);
      floor_r <= '0;
      st <= E_IDLE; job <= '0;
      ca <= '0; cb <= '0; ka <= '0; kb <= '0; kt <= '0;
      dk_at <= '0; dk_ab <= '0; dc <= '0; sgn <= 1'b0;
      p1 <= '0; num <= '0; den_sh <= '0; quo <= '0; it <= '0; degenerate <= 1'b0; sec_pend <= 1'b0;
      done <= 1'b0; err <= 1'b0;
      c_est <= 5'd31; f_est <= 7'd127; c_floor <= 5'd0;
    end else begin
      done <= 1'b0;
      if (sec_go && (st != E_IDLE)) sec_pend <= 1'b1;   // the floor is still being worked
      if (we31) k31 <= {1'b0, count};
      if (we16) k16 <= {1'b0, count};
      if (we3)  k3  <= {count, 1'b0};
      unique case (st)
        E_IDLE: begin
          if (fit_go) begin
            job <= 2'd0; floor_r <= 5'd0; err <= 1'b0;
            ca <= 16'(31 * RATIO); cb <= 16'(16 * RATIO); ka <= k31; kb <= k16; kt <= kt_m;
            st <= E_PREP;
          end else if (sec_go || sec_pend) begin
            sec_pend <= 1'b0;
            job <= 2'd2;
            // an estimate held at a rail whose count still misses Kt by more than the count's
            // uncertainty (+-1 at W = 32, +-2 here): no code reaches M
            err <= ((code_e <= $signed({5'b0, 11'(floor_r) * 11'(RATIO)})) && (k3 + 12'd2 < kt_m)) ||
                   ((code_e >= 16'(CODE_MAX)) && (k3 > kt_m + 12'd2));
            ca <= code_e; ka <= k3; kt <= kt_m;
            // the farther anchor keeps the secant well conditioned
            if (code_e > $signed(16'(((16 + 31) * RATIO) / 2))) begin cb <= 16'(16 * RATIO); kb <= k16; end
            else                                        begin cb <= 16'(31 * RATIO); kb <= k31; end
            st <= E_PREP;
          end
        end
        E_PREP: begin
          dk_at <= (ka >= kt) ? ka - kt : kt - ka;
          dk_ab <= (ka >= kb) ? ka - kb : kb - ka;
          dc    <= (cb >= ca) ? 12'(cb - ca) : 12'(ca - cb);
          sgn   <= (cb < ca) ^ (ka < kt) ^ (ka < kb);
          degenerate <= (ka == kb) || (kt == 12'd0);
          st <= E_PREP2;
        end
        E_PREP2: begin
          p1     <= 24'(dc) * 24'(kb);
          den_sh <= 38'(24'(kt) * 24'(dk_ab)) << QB;
          st <= E_DIV;
          it <= 5'd0;
          quo <= '0;
          num <= '0;
        end
        E_DIV: begin
          if (it == 5'd0) begin
            // numerator with half the divisor added for rounding
            num <= 38'(p1) * 38'(dk_at) + 38'(den_sh >> (QB + 1));
            it  <= 5'd1;
          end else begin
            // restoring division, one quotient bit a cycle, saturating at 2^QB - 1
            if (it == 5'd1 && (num >= den_sh)) begin
              quo <= '1;
              st  <= E_FIN;
            end else begin
              if ((num << 1) >= den_sh) begin
                num <= (num << 1) - den_sh;
                quo <= {quo[QB-2:0], 1'b1};
              end else begin
                num <= num << 1;
                quo <= {quo[QB-2:0], 1'b0};
              end
              if (it == 5'(QB)) st <= E_FIN;
              it <= it + 5'd1;
            end
          end
        end
        E_FIN: begin
          unique case (job)
            2'd0: begin                          // estimate for M (clamped to the rails, floor not known yet)
              err    <= degenerate || far_lo || far_hi;
              code_e <= $signed({4'b0, code_c});
              c_est  <= c_of;
              f_est  <= 7'(code_c - 12'(c_of) * 12'(RATIO));
              done   <= 1'b1;
              // the floor for 5.0 GHz follows while the count at the estimate runs
              job <= 2'd1; kt <= 12'(KFLOOR);
              ca <= 16'(31 * RATIO); cb <= 16'(16 * RATIO); ka <= k31; kb <= k16;
              if (degenerate) st <= E_IDLE;
              else            st <= E_PREP;
            end
            2'd1: begin                          // floor code: ceil(code / RATIO)
              floor_r <= fl_prod[24:20];
              c_floor <= fl_prod[24:20];
              st <= E_IDLE;
            end
            default: begin                       // secant result, clamped to [floor, slowest]
              err    <= err || far_lo || far_hi;
              code_e <= $signed({4'b0, code_c});
              c_est  <= c_of;
              f_est  <= 7'(code_c - 12'(c_of) * 12'(RATIO));
              done   <= 1'b1;
              st     <= E_IDLE;
            end
          endcase
        end
        default: st <= E_IDLE;
      endcase
    end
  end
endmodule
