// Azorq sequencer.
//
// OFF -> START (dco_en) -> RANGE -> COUNT C=31 -> COUNT C=16 -> FIT -> COUNT at the estimate -> CORRECT
// -> ACQUIRE -> TRACK -> LOCKED; ERR_M (M outside 12..18), ERR_CAL (no code reaches M).
// ACQUIRE runs the loop filter's acquisition gears until the last one ends; TRACK then runs the
// integral with tracking gains until the lock detector qualifies a window (LOCKED), or TRACK_MAX
// cycles pass (calibrate again), or the code sits at a rail for RAIL_CYC cycles (ERR_CAL).
// RANGE counts DIV4 over 16 reference cycles at C = 16 in each range from the slowest up and takes the
// first whose count is at least 7/8 of the target (the target then sits near mid-code), or the
// fastest. While counting, cnt = 1 (every divider cell divides by 2, DIV4 = f/4). Before ACQUIRE the
// divider is held (div_rst) and released on a reference edge, so its starting phase is known.
// Reset, OFF and errors leave the slowest setting: R = 0, C = 31, F = 127.
// preset = 1 at reset release skips calibration: TRACK from preset_r/c/f with tracking gains.
module azorq_seq #(
  parameter int START_CYC = 4,     // DCO start-up allowance, reference cycles (16 ns; it starts in 5)
  parameter int SETTLE    = 1,     // cycles after a code change before a count window is asked
  parameter int TRACK_MAX = 2048,  // cycles in TRACK without lock before a new calibration
  parameter int RST_CYC   = 2,     // cycles the divider is held before ACQUIRE
  parameter int RAIL_CYC  = 256    // cycles at a rail in TRACK that mean no code reaches M
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        start,
  input  logic [4:0]  m,
  input  logic        preset,
  input  logic [1:0]  preset_r,
  input  logic [4:0]  preset_c,
  input  logic [6:0]  preset_f,
  // counter
  output logic        cstart,
  output logic [1:0]  cwsel,
  input  logic        cdone,
  input  logic [10:0] ccount,
  // estimator
  output logic        we31, we16, we3, fit_go, sec_go,
  input  logic        est_done, est_err,
  input  logic [4:0]  c_est,
  input  logic [6:0]  f_est,
  input  logic [4:0]  c_floor_est,
  // loop filter
  output logic        load,
  output logic [4:0]  c_ld,
  output logic [6:0]  f_ld,
  output logic        run, acq,
  output logic [4:0]  c_floor,
  input  logic        acq_done,   // the loop filter's last acquisition gear ended
  input  logic        at_rail,    // the code sits at a rail
  input  logic [2:0]  acq_gear,   // the loop filter's acquisition gear
  // lock
  output logic        trk,        // tracking (monitor and lock detector on)
  input  logic        lock_ok, lol,
  // outputs
  output logic        dco_en,
  output logic [1:0]  r,
  output logic        cnt,
  output logic        div_rst,
  output logic        lock,
  output logic        err_m,
  output logic        err_cal,
  output logic        busy,
  output logic [3:0]  state,
  output logic [4:0]  m_reg
);
  typedef enum logic [3:0] {
    S_OFF = 4'd0, S_START = 4'd1, S_RANGE = 4'd2, S_CNT31 = 4'd3, S_CNT16 = 4'd4, S_FIT = 4'd5,
    S_CNTE = 4'd6, S_CORRECT = 4'd7, S_ACQUIRE = 4'd8, S_TRACK = 4'd9, S_LOCKED = 4'd10,
    S_ERR_M = 4'd11, S_ERR_CAL = 4'd12
  } st_t;
  st_t st;

  logic [11:0] tmr;
  logic [8:0]  rail_cnt;         // consecutive TRACK cycles at a rail
  logic [1:0]  ph;               // count phase: 0 settle, 1 ask, 2 wait
  logic        first;            // first cycle after reset release
  logic        m_ok;
  logic [4:0]  c_e;
  logic [6:0]  f_e;

  assign m_ok  = (m >= 5'd12) && (m <= 5'd18);
  assign state = st;
  assign lock  = (st == S_LOCKED);
  assign err_m = (st == S_ERR_M);
  assign err_cal = (st == S_ERR_CAL);
  assign busy  = (st != S_OFF) && (st != S_LOCKED) && (st != S_ERR_M) && (st != S_ERR_CAL);
  // the lock detector runs from the third acquisition gear on (Kp 8 LSB and less): a window that
  // qualifies there already shows the phase held, so TRACK can go to LOCKED at once
  assign trk   = (st == S_TRACK) || (st == S_LOCKED) || ((st == S_ACQUIRE) && (acq_gear >= 3'd2));

  // the count done in the current state (one-cycle flags)
  always_comb begin
    we31 = (st == S_CNT31) && (ph == 2'd2) && cdone;
    we16 = (st == S_CNT16) && (ph == 2'd2) && cdone;
    we3  = (st == S_CNTE)  && (ph == 2'd2) && cdone;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= S_OFF; tmr <= '0; ph <= '0; first <= 1'b1;
      cstart <= 1'b0; cwsel <= 2'd0; fit_go <= 1'b0; sec_go <= 1'b0;
      load <= 1'b1; c_ld <= 5'd31; f_ld <= 7'd127; run <= 1'b0; acq <= 1'b0; c_floor <= 5'd0;
      dco_en <= 1'b0; r <= 2'd0; cnt <= 1'b0; div_rst <= 1'b1; m_reg <= 5'd16;
      c_e <= 5'd31; f_e <= 7'd127; rail_cnt <= '0;
    end else begin
      rail_cnt <= ((st == S_TRACK) && at_rail) ? rail_cnt + 9'd1 : 9'd0;
      first  <= 1'b0;
      cstart <= 1'b0;
      fit_go <= 1'b0;
      sec_go <= 1'b0;
      load   <= 1'b0;
      run    <= 1'b0;
      if (first && preset) begin
        // skip calibration: track from the preset code
        st <= S_TRACK; tmr <= '0;
        dco_en <= 1'b1; r <= preset_r; cnt <= 1'b0; div_rst <= 1'b0;
        load <= 1'b1; c_ld <= preset_c; f_ld <= preset_f; acq <= 1'b0; c_floor <= 5'd0;
      end else if (!enable && (st != S_OFF)) begin
        st <= S_OFF;
        dco_en <= 1'b0; r <= 2'd0; cnt <= 1'b0; div_rst <= 1'b1; acq <= 1'b0;
        load <= 1'b1; c_ld <= 5'd31; f_ld <= 7'd127; c_floor <= 5'd0;
      end else begin
        unique case (st)
          S_OFF: begin
            dco_en <= 1'b0; r <= 2'd0; cnt <= 1'b0; div_rst <= 1'b1;
            load <= 1'b1; c_ld <= 5'd31; f_ld <= 7'd127;
            if (enable && start) begin
              if (m_ok) begin
                m_reg <= m; st <= S_START; tmr <= '0;
              end else begin
                st <= S_ERR_M;                       // registers unchanged, slowest setting kept
              end
            end
          end
          S_START: begin
            dco_en <= 1'b1; cnt <= 1'b1; div_rst <= 1'b0;
            tmr <= tmr + 12'd1;
            if (32'(tmr) >= START_CYC - 1) begin st <= S_RANGE; r <= 2'd0; ph <= '0; tmr <= '0; end
          end
          S_RANGE, S_CNT31, S_CNT16, S_CNTE: begin
            cnt <= 1'b1; div_rst <= 1'b0; acq <= 1'b0;
            unique case (ph)
              2'd0: begin                              // code for this count, then settle
                load <= 1'b1;
                unique case (st)
                  S_RANGE: begin c_ld <= 5'd16; f_ld <= 7'd0; cwsel <= 2'd0; end
                  S_CNT31: begin c_ld <= 5'd31; f_ld <= 7'd0; cwsel <= 2'd2; end
                  S_CNT16: begin c_ld <= 5'd16; f_ld <= 7'd0; cwsel <= 2'd2; end
                  default: begin c_ld <= c_e;   f_ld <= f_e;  cwsel <= 2'd1; end
                endcase
                tmr <= tmr + 12'd1;
                if (32'(tmr) >= SETTLE) begin ph <= 2'd1; tmr <= '0; end
              end
              2'd1: begin cstart <= 1'b1; ph <= 2'd2; end
              default: begin
                if (cdone) begin
                  ph <= 2'd0; tmr <= '0;
                  unique case (st)
                    S_RANGE: begin
                      // 8 K16 >= 7 * 4M: the target sits at C <= ~19 in this range
                      if ((ccount * 11'd2 >= 11'(m_reg) * 11'd7) || (r == 2'd3)) st <= S_CNT31;
                      else r <= r + 2'd1;
                    end
                    S_CNT31: st <= S_CNT16;
                    S_CNT16: begin st <= S_FIT; fit_go <= 1'b1; end
                    default: begin st <= S_CORRECT; sec_go <= 1'b1; end
                  endcase
                end
              end
            endcase
          end
          S_FIT: begin
            if (est_done) begin
              if (est_err) st <= S_ERR_CAL;
              else begin c_e <= c_est; f_e <= f_est; st <= S_CNTE; ph <= '0; end
            end
          end
          S_CORRECT: begin
            if (tmr == 12'd0) begin
              if (est_done) begin
                if (est_err) st <= S_ERR_CAL;
                else begin
                  load <= 1'b1; c_ld <= c_est; f_ld <= f_est; c_floor <= c_floor_est;
                  cnt <= 1'b0; div_rst <= 1'b1;        // normal /M mode, divider held
                  tmr <= 12'd1;
                end
              end
            end else begin
              tmr <= tmr + 12'd1;
              if (32'(tmr) >= RST_CYC) begin
                div_rst <= 1'b0;                       // released on this reference edge
                st <= S_ACQUIRE; tmr <= '0; acq <= 1'b1;
              end
            end
          end
          S_ACQUIRE: begin                             // gears shift in the loop filter (256 cycles at most)
            run <= 1'b1; acq <= 1'b1;
            if (acq_done) begin st <= S_TRACK; tmr <= '0; acq <= 1'b0; end
          end
          S_TRACK, S_LOCKED: begin
            run <= 1'b1; acq <= 1'b0;
            if (st == S_TRACK) begin
              tmr <= tmr + 12'd1;
              if (lock_ok) st <= S_LOCKED;
              else if (32'(rail_cnt) >= RAIL_CYC - 1) begin
                st <= S_ERR_CAL; run <= 1'b0;          // held at a rail: no code reaches M
              end else if (32'(tmr) >= TRACK_MAX - 1) begin
                st <= S_RANGE; r <= 2'd0; ph <= '0; tmr <= '0; cnt <= 1'b1; run <= 1'b0;
              end
            end else begin
              if (m != m_reg) begin
                if (m_ok) begin                        // a new M: calibrate again
                  m_reg <= m; st <= S_RANGE; r <= 2'd0; ph <= '0; tmr <= '0; cnt <= 1'b1; run <= 1'b0;
                end else begin
                  st <= S_ERR_M; run <= 1'b0;
                end
              end else if (lol) begin                  // loss of lock: count again
                st <= S_RANGE; r <= 2'd0; ph <= '0; tmr <= '0; cnt <= 1'b1; run <= 1'b0;
              end
            end
          end
          S_ERR_M, S_ERR_CAL: begin
            r <= 2'd0; cnt <= 1'b0; div_rst <= 1'b1; acq <= 1'b0;
            load <= 1'b1; c_ld <= 5'd31; f_ld <= 7'd127;
            if (!start) st <= S_OFF;
          end
          default: st <= S_OFF;
        endcase
      end
    end
  end
endmodule
