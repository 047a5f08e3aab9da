module azorq_logic #(
  parameter int RATIO     = 121,  // fine LSB per coarse step, as drawn
  parameter int CARRY_WIN = 48    // cycles of the carry aid after a carry
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic [4:0] m,
  input  logic       preset,
  input  logic [1:0] preset_r,
  input  logic [4:0] preset_c,
  input  logic [6:0] preset_f,
  input  logic       up,
  input  logic       div,
  input  logic       div4,
  input  logic [1:0] ki_sel,
  input  logic       trim_en,
  input  logic       dcd_out,
  output logic       dco_en,
  output logic [1:0] r,
  output logic [4:0] c,
  output logic [6:0] f,
  output logic       cnt,
  output logic       div_rst,
  output logic       lock,
  output logic       err_m,
  output logic       err_cal,
  output logic       busy,
  output logic [3:0] state,
  output logic       dcd_clk,
  output logic [1:0] dcd_sel,
  output logic       dcd_chop,
  output logic [19:0] trim,
  output logic       trim_err,
  output logic [3:0] trim_err_phase
);
  // reset released on the second rising edge
  logic rs1, rs2;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin rs1 <= 1'b0; rs2 <= 1'b0; end
    else        begin rs1 <= 1'b1; rs2 <= rs1;  end
  end

  // the sign is taken half a cycle after the decision, once the latch has settled
  logic up_s;
  always_ff @(negedge clk or negedge rs2) begin
    if (!rs2) up_s <= 1'b0;
    else      up_s <= up;
  end

  logic        cstart, cdone, ctmo, cbusy, cabort;
  logic [1:0]  cwsel;
  logic [10:0] ccount;
  logic        mstart, mdone, mtmo, mbusy, mabort;
  logic [10:0] mcount;
  logic        we31, we16, we3, fit_go, sec_go, est_abort, est_done, est_err, est_near;
  logic [4:0]  c_est, c_floor_est, c_floor, c_ld;
  logic [6:0]  f_est, f_ld;
  logic [7:0]  ki_first;
  logic        load, run, acq, acq_done, at_rail, c_moved, trk, lock_ok, lol;
  logic [2:0]  acq_gear;
  logic [15:0] travel;
  logic [11:0] step;
  logic [4:0]  m_reg;
  logic        trim_go, trim_clear, trim_done, trim_busy;

  azorq_fcnt u_fcnt (
    .clk, .rst_n(rs2), .cclk(div4), .abort(cabort), .start(cstart), .wsel(cwsel),
    .busy(cbusy), .done(cdone), .count(ccount), .timeout(ctmo));

  azorq_fcnt u_mon (
    .clk, .rst_n(rs2), .cclk(div), .abort(mabort), .start(mstart), .wsel(2'd1),
    .busy(mbusy), .done(mdone), .count(mcount), .timeout(mtmo));

  azorq_est #(.RATIO(RATIO)) u_est (
    .clk, .rst_n(rs2), .m(m_reg), .count(ccount), .we31, .we16, .we3, .fit_go, .sec_go,
    .abort(est_abort), .done(est_done), .err(est_err), .near(est_near), .c_est, .f_est,
    .c_floor(c_floor_est), .ki_first);

  azorq_bbf #(.RATIO(RATIO), .CARRY_WIN(CARRY_WIN)) u_bbf (
    .clk, .rst_n(rs2), .load, .c_ld, .f_ld, .run, .acq, .up(up_s), .ki_first, .ki_sel, .c_floor,
    .c, .f, .at_rail, .c_moved, .acq_done, .acq_gear, .travel, .step);

  // the doubled run limit outlasts the carry aid
  azorq_lock #(.CARRY_HOLD(2 * CARRY_WIN)) u_lock (
    .clk, .rst_n(rs2), .en(trk), .locked(lock), .up(up_s), .mon_done(mdone), .mon_count(mcount), .at_rail, .carried(c_moved), .travel,
    .mon_start(mstart), .mon_abort(mabort), .lock_ok, .lol);

  azorq_seq u_seq (
    .clk, .rst_n(rs2), .enable, .start, .m, .preset, .preset_r, .preset_c, .preset_f,
    .cstart, .cwsel, .cabort, .cdone, .ccount,
    .we31, .we16, .we3, .fit_go, .sec_go, .est_abort, .est_done, .est_err, .est_near, .c_est, .f_est,
    .c_floor_est, .load, .c_ld, .f_ld, .run, .acq, .c_floor, .acq_done, .trk, .lock_ok, .lol,
    .trim_en, .trim_go, .trim_clear, .trim_done,
    .dco_en, .r, .cnt, .div_rst, .lock, .err_m, .err_cal, .busy, .state, .m_reg);

  azorq_dsar u_dsar (
    .clk, .rst_n(rs2), .clear(trim_clear), .go(trim_go), .dcd_out, .dcd_clk, .sel(dcd_sel),
    .chop(dcd_chop), .trim, .busy(trim_busy), .done(trim_done), .err(trim_err), .err_phase(trim_err_phase));
endmodule
