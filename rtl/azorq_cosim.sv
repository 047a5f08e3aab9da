// vlnggen reorders ports, so the logic crosses into ngspice as one input and one output vector.
// trim is never entered here: the duty SAR runs in its own wrapper, azorq_cosim_trim.
module azorq_cosim (
  input  logic [28:0] din,
  output logic [24:0] dout
);
  logic       dco_en, cnt, div_rst, lock, err_m, err_cal, busy;
  logic [1:0] r;
  logic [4:0] c;
  logic [6:0] f;
  logic [3:0] state;
  logic       dcd_clk, dcd_chop, trim_err;
  logic [1:0] dcd_sel;
  logic [3:0] trim_err_phase;
  logic [19:0] trim;

  azorq_logic u_logic (
    .clk(din[0]), .rst_n(din[1]), .enable(din[2]), .start(din[3]), .m(din[8:4]), .preset(din[9]),
    .preset_r(din[11:10]), .preset_c(din[16:12]), .preset_f(din[23:17]), .up(din[24]),
    .div(din[25]), .div4(din[26]), .ki_sel(din[28:27]), .trim_en(1'b0), .dcd_out(1'b0),
    .dco_en, .r, .c, .f, .cnt, .div_rst, .lock, .err_m, .err_cal, .busy, .state,
    .dcd_clk, .dcd_sel, .dcd_chop, .trim, .trim_err, .trim_err_phase);

  assign dout = {state, busy, err_cal, err_m, lock, div_rst, cnt, f, c, r, dco_en};
endmodule
