// Azorq logic reset test (Icarus): every input defined, reset asserted before the first clock edge and
// held for three reference cycles; every output checked for X or Z right after reset asserts (the
// asynchronous reset alone), during reset, after release and while idle after it. Also checks the
// reset values: dco_en = 0, R = 0, C = 31, F = 127 (the slowest setting), div_rst = 1, state OFF.
`timescale 1ps / 1ps
module azorq_reset_tb;
  logic clk = 1'b0, rst_n = 1'b1, enable = 1'b0, start = 1'b0, preset = 1'b0;
  logic [4:0] m = 5'd16, preset_c = 5'd16;
  logic [1:0] preset_r = 2'd0, ki_sel = 2'd1;
  logic [6:0] preset_f = 7'd64;
  logic up = 1'b0, div = 1'b0, div4 = 1'b0;
  logic dco_en, cnt, div_rst, lock, err_m, err_cal, busy;
  logic [1:0] r;
  logic [4:0] c;
  logic [6:0] f;
  logic [3:0] state;

  azorq_logic dut (
    .clk, .rst_n, .enable, .start, .m, .preset, .preset_r, .preset_c, .preset_f, .up, .div, .div4,
    .ki_sel, .dco_en, .r, .c, .f, .cnt, .div_rst, .lock, .err_m, .err_cal, .busy, .state);

  always #2000 clk = ~clk;

  wire [26:0] outs = {dco_en, r, c, f, cnt, div_rst, lock, err_m, err_cal, busy, state};
  int unknown = 0, wrong = 0;

  task automatic look(input string when);
    for (int i = 0; i < 27; i++)
      if (outs[i] === 1'bx || outs[i] === 1'bz) begin
        unknown++;
        $display("unknown output bit %0d %s", i, when);
      end
    if (!(dco_en === 1'b0 && r === 2'd0 && c === 5'd31 && f === 7'd127 && div_rst === 1'b1 &&
          lock === 1'b0 && err_m === 1'b0 && err_cal === 1'b0 && busy === 1'b0 && state === 4'd0)) begin
      wrong++;
      $display("not the reset state %s: dco_en %b r %b c %b f %b div_rst %b state %b", when, dco_en, r, c,
               f, div_rst, state);
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;                       // reset asserted at 1 ps, with no clock edge yet
    #1 look("right after reset asserts, before any clock edge");
    repeat (3) @(posedge clk);
    #100 look("during reset");
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #100 look("after release (idle, enable = 0)");
    repeat (16) @(negedge clk);
    look("16 cycles after release");
    $display("wrong_reset_values = %0d", wrong);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
