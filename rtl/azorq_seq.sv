module azorq_seq #(
  parameter int START_CYC = 3,     // DCO start-up, reference cycles (it starts within 5 ns)
  parameter int SETTLE    = 1,     // cycles after a code change before a count is asked
  parameter int RST_CYC   = 2,     // cycles the divider is held before ACQUIRE
  parameter int ACQ_LEN   = 104,   // cycles of ACQUIRE, as scheduled in the loop filter
  parameter int QUAL_LEAD = 40,    // the lock detector starts this many cycles before ACQUIRE ends
  parameter int TRACK_MAX = 2048   // cycles in TRACK without lock before a new calibration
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

  output logic        cstart,
  output logic [1:0]  cwsel,
  output logic        cabort,
  input  logic        cdone,
  input  logic [10:0] ccount,

  output logic        we31, we16, we3, fit_go, sec_go, est_abort,
  input  logic        est_done, est_err, est_near,
  input  logic [4:0]  c_est,
  input  logic [6:0]  f_est,
  input  logic [4:0]  c_floor_est,

  output logic        load,
  output logic [4:0]  c_ld,
  output logic [6:0]  f_ld,
  output logic        run, acq,
  output logic [4:0]  c_floor,
  input  logic        acq_done,

  output logic        trk,
  input  logic        lock_ok, lol,

  input  logic        trim_en,
  output logic        trim_go,
  output logic        trim_clear,
  input  logic        trim_done,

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
    S_ERR_M = 4'd11, S_ERR_CAL = 4'd12, S_TRIM = 4'd13
  } seq_state_t;
  seq_state_t st;

  logic [11:0] tmr;
  logic [1:0]  ph;
  logic        first;
  logic        repeat_count;     // the count at the estimate is the repeated one
  logic        trimmed;
  logic        m_ok;
  logic [4:0]  m_q;
  logic [4:0]  c_e;
  logic [6:0]  f_e;

  assign m_ok    = (m_q >= 5'd12) && (m_q <= 5'd18);
  assign state   = st;
  assign lock    = (st == S_LOCKED) || (st == S_TRIM);
  assign err_cal = (st == S_ERR_CAL);
  assign busy    = (st != S_OFF) && (st != S_LOCKED) && (st != S_ERR_M) && (st != S_ERR_CAL);
  assign trk     = (st == S_TRACK) || (st == S_LOCKED) || (st == S_TRIM) ||
                   ((st == S_ACQUIRE) && (32'(tmr) >= ACQ_LEN - QUAL_LEAD));
  assign trim_go    = (st == S_TRIM);
  assign trim_clear = !trim_en || (st == S_OFF);

  always_comb begin
    we31 = (st == S_CNT31) && (ph == 2'd2) && cdone;
    we16 = (st == S_CNT16) && (ph == 2'd2) && cdone;
    we3  = (st == S_CNTE)  && (ph == 2'd2) && cdone;
  end

  // a write of M outside 12..18 is refused and flagged, and nothing else changes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      m_q <= 5'd16; err_m <= 1'b0;
    end else begin
      m_q <= m;
      err_m <= (st == S_ERR_M) || (enable && (st != S_OFF) && !m_ok);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= S_OFF; tmr <= '0; ph <= '0; first <= 1'b1; repeat_count <= 1'b0; trimmed <= 1'b0;
      cstart <= 1'b0; cwsel <= 2'd0; cabort <= 1'b1; fit_go <= 1'b0; sec_go <= 1'b0; est_abort <= 1'b1;
      load <= 1'b1; c_ld <= 5'd31; f_ld <= 7'd127; run <= 1'b0; acq <= 1'b0; c_floor <= 5'd0;
      dco_en <= 1'b0; r <= 2'd0; cnt <= 1'b0; div_rst <= 1'b1; m_reg <= 5'd16;
      c_e <= 5'd31; f_e <= 7'd127;
    end else begin
      first     <= 1'b0;
      cstart    <= 1'b0;
      fit_go    <= 1'b0;
      sec_go    <= 1'b0;
      load      <= 1'b0;
      run       <= 1'b0;
      est_abort <= 1'b0;
      if (!trim_en) trimmed <= 1'b0;

      if (first && preset) begin
        st <= S_TRACK; tmr <= '0; cabort <= 1'b0;
        dco_en <= 1'b1; r <= preset_r; cnt <= 1'b0; div_rst <= 1'b0; m_reg <= m;
        load <= 1'b1; c_ld <= preset_c; f_ld <= preset_f; acq <= 1'b0; c_floor <= 5'd0;
      end else if (!enable && (st != S_OFF)) begin
        st <= S_OFF; cabort <= 1'b1; est_abort <= 1'b1; trimmed <= 1'b0;
        dco_en <= 1'b0; r <= 2'd0; cnt <= 1'b0; div_rst <= 1'b1; acq <= 1'b0;
        load <= 1'b1; c_ld <= 5'd31; f_ld <= 7'd127; c_floor <= 5'd0;
      end else begin
        unique case (st)
          S_OFF: begin
            cabort <= 1'b1; est_abort <= 1'b1; trimmed <= 1'b0;
            dco_en <= 1'b0; r <= 2'd0; cnt <= 1'b0; div_rst <= 1'b1;
            load <= 1'b1; c_ld <= 5'd31; f_ld <= 7'd127;
            if (enable && start) begin
              if (m_ok) begin m_reg <= m_q; st <= S_START; tmr <= '0; end
              else      st <= S_ERR_M;
            end
          end

          // counters stay cleared while the DCO starts
          S_START: begin
            dco_en <= 1'b1; cnt <= 1'b1; div_rst <= 1'b0;
            tmr <= tmr + 12'd1;
            if (32'(tmr) >= START_CYC - 1) begin
              st <= S_RANGE; r <= 2'd0; ph <= '0; tmr <= '0; cabort <= 1'b0;
            end
          end

          S_RANGE, S_CNT31, S_CNT16, S_CNTE: begin
            cnt <= 1'b1; div_rst <= 1'b0; acq <= 1'b0;
            unique case (ph)
              2'd0: begin
                load <= 1'b1;
                unique case (st)
                  S_RANGE: begin c_ld <= 5'd31; f_ld <= 7'd0; cwsel <= 2'd0; end
                  S_CNT31: begin c_ld <= 5'd31; f_ld <= 7'd0; cwsel <= 2'd1; end
                  S_CNT16: begin c_ld <= 5'd16; f_ld <= 7'd0; cwsel <= 2'd1; end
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
                    // slowest range first, the first whose full-load count reaches 5/8 of the target
                    S_RANGE: begin
                      if ((14'(ccount) * 14'd8 >= 14'(m_reg) * 14'd20) || (r == 2'd3)) st <= S_CNT31;
                      else r <= r + 2'd1;
                    end
                    S_CNT31: st <= S_CNT16;
                    S_CNT16: begin st <= S_FIT; fit_go <= 1'b1; repeat_count <= 1'b0; end
                    default: begin
                      st <= S_CORRECT;
                      if (repeat_count) ph <= 2'd2;
                      else              sec_go <= 1'b1;
                    end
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

          // secant, then the count once more; a second secant only if that count is 0.8 % off or more
          S_CORRECT: begin
            unique case (ph)
              2'd0: begin
                if (est_done) begin
                  if (est_err) st <= S_ERR_CAL;
                  else begin
                    c_e <= c_est; f_e <= f_est;
                    if (!repeat_count) begin repeat_count <= 1'b1; st <= S_CNTE; ph <= 2'd0; tmr <= '0; end
                    else               begin ph <= 2'd1; tmr <= '0; end
                  end
                end
              end
              2'd2: begin
                if (est_near) begin ph <= 2'd1; tmr <= '0; end
                else          begin ph <= 2'd0; sec_go <= 1'b1; end
              end
              default: begin
                // divider held in /M mode, then released on a reference edge
                if (tmr == 12'd0) begin
                  load <= 1'b1; c_ld <= c_e; f_ld <= f_e; c_floor <= c_floor_est;
                  cnt <= 1'b0; div_rst <= 1'b1;
                end
                tmr <= tmr + 12'd1;
                if (32'(tmr) >= RST_CYC) begin
                  div_rst <= 1'b0;
                  st <= S_ACQUIRE; tmr <= '0; acq <= 1'b1;
                end
              end
            endcase
          end

          S_ACQUIRE: begin
            run <= 1'b1; acq <= 1'b1;
            tmr <= tmr + 12'd1;
            if (acq_done) begin
              acq <= 1'b0; tmr <= '0;
              if (lock_ok) st <= S_LOCKED;
              else         st <= S_TRACK;
            end
          end

          // the loop tracks on through TRIM, and the lock flag stays up
          S_TRACK, S_LOCKED, S_TRIM: begin
            run <= 1'b1; acq <= 1'b0;
            if (st == S_TRACK) begin
              tmr <= tmr + 12'd1;
              if (lock_ok) st <= S_LOCKED;
            end
            if ((st == S_LOCKED) && trim_en && !trimmed) st <= S_TRIM;
            if (st == S_TRIM) begin
              if (!trim_en) st <= S_LOCKED;
              else if (trim_done) begin st <= S_LOCKED; trimmed <= 1'b1; end
            end
            // calibrate again from the slowest setting: R falls at once, the code one edge later,
            // and counting starts only after that. a trim cut short runs again after the next lock,
            // and a finished one stands unless M changes.
            if ((m_ok && (m_q != m_reg)) || lol || ((st == S_TRACK) && (32'(tmr) >= TRACK_MAX - 1))) begin
              if (m_ok) m_reg <= m_q;
              if (m_ok && (m_q != m_reg)) trimmed <= 1'b0;
              st <= S_START; r <= 2'd0; tmr <= '0; run <= 1'b0; cabort <= 1'b1;
              load <= 1'b1; c_ld <= 5'd31; f_ld <= 7'd127;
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
