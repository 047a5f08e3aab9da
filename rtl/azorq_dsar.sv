module azorq_dsar (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        go,
  input  logic        dcd_out,
  output logic        dcd_clk,
  output logic [1:0]  sel,
  output logic        chop,
  output logic [19:0] trim,
  output logic        busy,
  output logic        done,
  output logic        err,
  output logic [3:0]  err_phase
);
  localparam logic [4:0] MID = 5'd16;

  // OUT changes right after CLK rises, so it is synchronised, and the SAR reads it half a CLK period
  // after the edge
  logic sync1, sync2;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin sync1 <= 1'b0; sync2 <= 1'b0; end
    else        begin sync1 <= dcd_out; sync2 <= sync1; end
  end

  logic [2:0] div8;
  logic [1:0] waits;
  logic [2:0] bit_index;
  logic [4:0] code, c0;
  logic [4:0] trial, kept, final_code;
  logic       tick, decide, d, c0_rail, c1_rail;
  logic [5:0] sum;

  assign tick   = busy && (div8 == 3'd7);
  assign decide = tick && (waits == 2'd2);
  assign d      = sync2 ^ chop;
  assign trial  = code | (5'd1 << bit_index);
  assign kept   = d ? trial : code;

  // the second chop's result is the code kept at its last bit
  assign c0_rail    = (c0 == 5'd0) || (c0 == 5'd31);
  assign c1_rail    = (kept == 5'd0) || (kept == 5'd31);
  assign sum        = 6'(c0) + 6'(kept) + 6'd1;
  assign final_code = c0_rail ? c0 : (c1_rail ? kept : sum[5:1]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      div8 <= '0; waits <= '0; bit_index <= 3'd4; code <= '0; c0 <= '0;
      dcd_clk <= 1'b0; sel <= '0; chop <= 1'b0; trim <= {4{MID}};
      busy <= 1'b0; done <= 1'b0; err <= 1'b0; err_phase <= '0;
    end else if (clear || (busy && !go)) begin
      // cleared, or left while busy: every code back to mid
      div8 <= '0; waits <= '0; bit_index <= 3'd4; code <= '0; c0 <= '0;
      dcd_clk <= 1'b0; sel <= '0; chop <= 1'b0; trim <= {4{MID}};
      busy <= 1'b0; done <= 1'b0; err <= 1'b0; err_phase <= '0;
    end else if (!busy) begin
      dcd_clk <= 1'b0;
      if (!go) done <= 1'b0;
      else if (!done) begin
        div8 <= '0; waits <= '0; bit_index <= 3'd4; code <= '0;
        sel <= '0; chop <= 1'b0; trim <= {4{MID}};
        busy <= 1'b1; err <= 1'b0; err_phase <= '0;
      end
    end else begin
      // CLK is REFCK / 8 and rises four cycles after each tick
      div8 <= div8 + 3'd1;
      dcd_clk <= (div8 >= 3'd3) && (div8 <= 3'd6);

      // each trial stands through three CLK rising edges and the third one decides
      if (tick) waits <= decide ? 2'd0 : waits + 2'd1;

      if (decide) begin
        if (bit_index != 3'd0) begin
          code <= kept;
          bit_index <= bit_index - 3'd1;
          trim[5 * sel +: 5] <= kept | (5'd1 << (bit_index - 3'd1));
        end else if (!chop) begin
          c0 <= kept;
          code <= '0;
          bit_index <= 3'd4;
          chop <= 1'b1;
          trim[5 * sel +: 5] <= MID;
        end else begin
          trim[5 * sel +: 5] <= final_code;
          if (c0_rail || c1_rail) begin
            err <= 1'b1;
            err_phase[sel] <= 1'b1;
          end
          code <= '0;
          bit_index <= 3'd4;
          chop <= 1'b0;
          if (sel == 2'd3) begin
            sel <= '0;
            busy <= 1'b0;
            done <= 1'b1;
          end else begin
            sel <= sel + 2'd1;
          end
        end
      end
    end
  end
endmodule
