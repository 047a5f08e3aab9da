// the duty SAR alone for ngspice's d_cosim, as one input and one output vector, since vlnggen
// reorders ports. go stands for the sequencer's TRIM state.
module azorq_cosim_trim (
  input  logic [4:0]  din,
  output logic [30:0] dout
);
  logic        dcd_clk, chop, busy, done, err;
  logic [1:0]  sel;
  logic [19:0] trim;
  logic [3:0]  err_phase;

  azorq_dsar u_dsar (
    .clk(din[0]), .rst_n(din[1]), .clear(din[2]), .go(din[3]), .dcd_out(din[4]),
    .dcd_clk, .sel, .chop, .trim, .busy, .done, .err, .err_phase);

  assign dout = {err_phase, err, done, busy, trim, chop, sel, dcd_clk};
endmodule
