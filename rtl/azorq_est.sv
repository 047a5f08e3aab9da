module azorq_est #(
  parameter int RATIO      = 121,  // fine LSB per coarse step, as drawn
  parameter int KFLOOR     = 320,  // 5.0 GHz in W = 64 units: 5.0 GHz / 4 * 256 ns
  parameter int UNC        = 30,   // count uncertainty at a rail, fine LSB: one count of 144 is a quarter step near C = 0
  parameter int KI_NUM     = 51,   // first Ki of 7 ps a cycle squared: 16 * 7 ps / 4 ns * 15 * RATIO
  parameter int KI_NOMINAL = 144   // ki_first before a measurement (preset), the nominal tracking gain
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  m,
  input  logic [10:0] count,
  input  logic        we31,
  input  logic        we16,
  input  logic        we3,
  input  logic        fit_go,
  input  logic        sec_go,
  input  logic        abort,
  output logic        done,
  output logic        err,
  output logic        near,       // the last count at the estimate is within 0.8 % of the target
  output logic [4:0]  c_est,
  output logic [6:0]  f_est,
  output logic [4:0]  c_floor,
  output logic [7:0]  ki_first    // first acquisition Ki, 1/16 LSB
);
  localparam int CODE_MAX = 31 * RATIO + 127;
  localparam int RECIP    = ((1 << 20) + RATIO - 1) / RATIO;
  localparam int QB       = 14;

  typedef enum logic [2:0] {E_IDLE, E_PREP, E_PREP2, E_DIV, E_FIN} est_state_t;
  typedef enum logic [1:0] {J_FIT, J_FLOOR, J_SECANT, J_GAIN} job_t;

  est_state_t st;
  job_t       job;

  logic [11:0] k31, k16, k3;
  logic signed [15:0] code_e;
  logic [4:0]  floor_r;

  logic signed [15:0] ca, cb;
  logic [11:0] ka, kb, kt, kz;
  logic [11:0] dk_at, dk_ab;
  logic [11:0] dc;
  logic        sgn;
  logic [23:0] p1;
  logic [37:0] num;
  logic [37:0] den_sh;
  logic [QB-1:0] quo;
  logic [4:0]  it;
  logic        degenerate;
  logic        sec_pend;

  logic [11:0] kt_m;
  assign kt_m = {3'b0, m, 4'b0};

  // residual of the last count
  logic [11:0] dk3;
  always_comb begin
    dk3  = (k3 >= kt_m) ? k3 - kt_m : kt_m - k3;
    near = (19'(dk3) * 19'd125) < 19'(kt_m);
  end

  // code from the quotient
  logic signed [15:0] res;
  always_comb res = sgn ? ca - $signed({2'b0, quo}) : ca + $signed({2'b0, quo});

  function automatic logic signed [15:0] floor_code(input logic [4:0] fl);
    return $signed({4'b0, 12'(fl) * 12'(RATIO)});
  endfunction

  // clamp to [floor, slowest]
  logic [11:0] code_c;
  logic [31:0] prod;
  logic [4:0]  c_of;
  always_comb begin
    if (res < floor_code(floor_r))  code_c = 12'(floor_code(floor_r));
    else if (res > 16'(CODE_MAX))   code_c = 12'(CODE_MAX);
    else                            code_c = res[11:0];
    prod = 32'(code_c) * 32'(RECIP);
    c_of = (prod[31:20] > 12'd31) ? 5'd31 : prod[24:20];
  end

  // floor as a coarse code, rounded up
  logic [11:0] fl_code;
  logic [31:0] fl_prod;
  always_comb begin
    fl_code = (res <= 0) ? 12'd0 : ((res > 16'(31 * RATIO)) ? 12'(31 * RATIO) : res[11:0]);
    fl_prod = (32'(fl_code) + 32'(RATIO - 1)) * 32'(RECIP);
  end

  logic far_lo, far_hi;
  always_comb begin
    far_lo = res < (floor_code(floor_r) - 16'(RATIO + UNC));
    far_hi = res > 16'(CODE_MAX + RATIO + UNC);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      k31 <= '0; k16 <= '0; k3 <= '0;
      code_e <= 16'(CODE_MAX);
      floor_r <= '0;
      st <= E_IDLE; job <= J_FIT;
      ca <= '0; cb <= '0; ka <= '0; kb <= '0; kt <= '0; kz <= '0;
      dk_at <= '0; dk_ab <= '0; dc <= '0; sgn <= 1'b0;
      p1 <= '0; num <= '0; den_sh <= '0; quo <= '0; it <= '0; degenerate <= 1'b0; sec_pend <= 1'b0;
      done <= 1'b0; err <= 1'b0;
      c_est <= 5'd31; f_est <= 7'd127; c_floor <= 5'd0; ki_first <= 8'(KI_NOMINAL);
    end else begin
      done <= 1'b0;
      if (sec_go && (st != E_IDLE)) sec_pend <= 1'b1;
      if (we31) k31 <= {count, 1'b0};
      if (we16) k16 <= {count, 1'b0};
      if (we3)  k3  <= {count, 1'b0};
      if (abort) begin
        st <= E_IDLE; sec_pend <= 1'b0;
      end else
      unique case (st)
        E_IDLE: begin
          if (fit_go) begin
            job <= J_FIT; floor_r <= 5'd0; err <= 1'b0;
            ca <= 16'(31 * RATIO); cb <= 16'(16 * RATIO); ka <= k31; kb <= k16; kt <= kt_m; kz <= kt_m;
            st <= E_PREP;
          end else if (sec_go || sec_pend) begin
            sec_pend <= 1'b0;
            job <= J_SECANT;
            // an estimate held at a rail whose count still misses by more than one count: no code reaches M
            err <= ((code_e <= floor_code(floor_r)) && (k3 + 12'd2 < kt_m)) ||
                   ((code_e >= 16'(CODE_MAX)) && (k3 > kt_m + 12'd2));
            ca <= code_e; ka <= k3; kt <= kt_m; kz <= kt_m;
            // the farther anchor keeps the secant well conditioned
            if (code_e > $signed(16'(((16 + 31) * RATIO) / 2))) begin cb <= 16'(16 * RATIO); kb <= k16; end
            else                                                 begin cb <= 16'(31 * RATIO); kb <= k31; end
            st <= E_PREP;
          end
        end

        E_PREP: begin
          dk_at <= (ka >= kz) ? ka - kz : kz - ka;
          dk_ab <= (ka >= kb) ? ka - kb : kb - ka;
          dc    <= (job == J_GAIN) ? 12'(KI_NUM) : ((cb >= ca) ? 12'(cb - ca) : 12'(ca - cb));
          sgn   <= (cb < ca) ^ (ka < kt) ^ (ka < kb);
          degenerate <= ((ka >= kb) && (job != J_SECANT)) || (ka == kb) || (kt == 12'd0);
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

        // restoring division, one bit a cycle, saturating
        E_DIV: begin
          if (it == 5'd0) begin
            num <= 38'(p1) * 38'(dk_at) + 38'(den_sh >> (QB + 1));
            it  <= 5'd1;
          end else begin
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
            J_FIT: begin
              err    <= degenerate || far_lo || far_hi;
              code_e <= $signed({4'b0, code_c});
              c_est  <= c_of;
              f_est  <= 7'(code_c - 12'(c_of) * 12'(RATIO));
              done   <= 1'b1;
              // floor and gain follow while the count at the estimate runs
              job <= J_FLOOR; kt <= 12'(KFLOOR); kz <= 12'(KFLOOR);
              ca <= 16'(31 * RATIO); cb <= 16'(16 * RATIO); ka <= k31; kb <= k16;
              if (degenerate) st <= E_IDLE;
              else            st <= E_PREP;
            end
            J_FLOOR: begin
              floor_r <= fl_prod[24:20];
              c_floor <= fl_prod[24:20];
              // Ki = KI_NUM K31 K16 / (Kt (K16 - K31)): the same fine step in ps at every code
              job <= J_GAIN; kt <= kt_m; kz <= 12'd0;
              ka <= k31; kb <= k16;
              st <= E_PREP;
            end
            J_GAIN: begin
              if (quo > QB'(255))     ki_first <= 8'd255;
              else if (quo < QB'(16)) ki_first <= 8'd16;
              else                    ki_first <= quo[7:0];
              st <= E_IDLE;
            end
            default: begin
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
