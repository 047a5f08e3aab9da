`timescale 1ps / 1fs
module azorq_reset_tb;
  logic clk = 1'b0, rst_n = 1'b1, enable = 1'b0, start = 1'b0, preset = 1'b0;
  logic [4:0] m = 5'd16, preset_c = 5'd16;
  logic [1:0] preset_r = 2'd0, ki_sel = 2'd0;
  logic [6:0] preset_f = 7'd64;
  logic up = 1'b0, div = 1'b0, div4 = 1'b0;
  logic dco_en, cnt, div_rst, lock, err_m, err_cal, busy;
  logic [1:0] r;
  logic [4:0] c;
  logic [6:0] f;
  logic [3:0] state;
  logic trim_en = 1'b0, dcd_out = 1'b0;
  logic dcd_clk, dcd_chop, trim_err;
  logic [1:0] dcd_sel;
  logic [19:0] trim;
  logic [3:0] trim_err_phase;

  azorq_logic dut (
    .clk, .rst_n, .enable, .start, .m, .preset, .preset_r, .preset_c, .preset_f, .up, .div, .div4,
    .ki_sel, .trim_en, .dcd_out, .dco_en, .r, .c, .f, .cnt, .div_rst, .lock, .err_m, .err_cal, .busy, .state,
    .dcd_clk, .dcd_sel, .dcd_chop, .trim, .trim_err, .trim_err_phase);

  always #2000 clk = ~clk;

  wire [55:0] outs = {trim_err_phase, trim_err, trim, dcd_chop, dcd_sel, dcd_clk,
                      dco_en, r, c, f, cnt, div_rst, lock, err_m, err_cal, busy, state};
  int unknown = 0, wrong = 0, cycles = 0;
  logic watching = 1'b0;

  task automatic look_unknown(input string when);
    for (int i = 0; i < 56; i++)
      if (outs[i] === 1'bx || outs[i] === 1'bz) begin
        unknown++;
        $display("unknown output bit %0d %s (t = %0t)", i, when, $time);
      end
  endtask

  task automatic look(input string when);
    look_unknown(when);
    if (!(dco_en === 1'b0 && r === 2'd0 && c === 5'd31 && f === 7'd127 && div_rst === 1'b1 &&
          lock === 1'b0 && err_m === 1'b0 && err_cal === 1'b0 && busy === 1'b0 && state === 4'd0 &&
          trim === {4{5'd16}} && dcd_clk === 1'b0 && dcd_sel === 2'd0 && dcd_chop === 1'b0 &&
          trim_err === 1'b0 && trim_err_phase === 4'd0)) begin
      wrong++;
      $display("not the reset state %s: dco_en %b r %b c %b f %b div_rst %b state %b trim %h dcd_clk %b", when,
               dco_en, r, c, f, div_rst, state, trim, dcd_clk);
    end
  endtask

  // dco: a period line per range, as the plan's ranges at the typical corner, and the proportional step
  // of UP, without which the loop cannot hold lock through the trim
  real f_ghz;
  logic p1 = 1'b0;
  always begin
    if (dco_en !== 1'b1) begin
      p1 = 1'b0;
      @(posedge dco_en);
    end
    f_ghz = (2.1 + 0.7 * r) * 2.2 / (1.0 + 0.0387 * (real'(c) + real'(f) / 121.0)) * (up ? 1.00015 : 1.0);
    #(500.0 / f_ghz);
    p1 = ~p1;
  end

  // divider and bbpd
  int mc = 0;
  logic d2 = 1'b0, divr = 1'b0;
  always @(posedge p1) begin
    divr <= div;
    if (div_rst) begin
      mc <= 0; div <= 1'b0; div4 <= 1'b0; d2 <= 1'b0;
    end else if (cnt) begin
      d2 <= ~d2;
      if (d2) div4 <= ~div4;
    end else if (mc + 1 >= 16) begin
      mc <= 0; div <= 1'b1;
    end else begin
      mc <= mc + 1;
      if (mc + 1 == 8) div <= 1'b0;
    end
  end

  always @(posedge clk) up <= #100 ~divr;

  // duty detector: every phase's duty crosses 50 % between codes 13 and 14
  always @(posedge dcd_clk) dcd_out <= #1500 ((int'(trim[5 * dcd_sel +: 5]) <= 13) ^ dcd_chop);

  always @(negedge clk) if (watching) begin
    look_unknown("during the calibration");
    cycles++;
  end

  initial begin
    #1 rst_n = 1'b0;
    #1 look("right after reset asserts, before any clock edge");
    repeat (3) @(posedge clk);
    #100 look("during reset");
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #100 look("after release (idle, enable = 0)");
    repeat (16) @(negedge clk);
    look("16 cycles after release");

    // a whole calibration at M = 16 and the duty trim after it, every output watched each cycle
    @(negedge clk);
    watching = 1'b1;
    enable = 1'b1; start = 1'b1; trim_en = 1'b1;
    while (lock !== 1'b1 && err_cal !== 1'b1 && cycles < 2000) @(negedge clk);
    $display("calibration: lock %b, err_cal %b, R %0d C %0d F %0d after %0d cycles", lock, err_cal, r, c, f,
             cycles);
    while (state !== 4'd13 && cycles < 2100) @(negedge clk);
    while (state === 4'd13 && cycles < 3200) @(negedge clk);
    repeat (64) @(negedge clk);
    watching = 1'b0;
    $display("trim: state %0d, codes %0d %0d %0d %0d, error %b after %0d cycles", state, trim[4:0], trim[9:5],
             trim[14:10], trim[19:15], trim_err, cycles);
    $display("wrong_reset_values = %0d", wrong);
    $display("calibration_locked = %0d", (lock === 1'b1) ? 1 : 0);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
