module azorq_fcnt #(
  parameter int CW  = 11,  // 2047 edges: DIV4 up to 8 GHz over 64 cycles
  parameter int TMO = 16   // reference cycles to wait for a count after its window closes
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          cclk,
  input  logic          abort,
  input  logic          start,
  input  logic [1:0]    wsel,     // 0: 16, 1: 32, 2 and 3: 64 reference cycles
  output logic          busy,
  output logic          done,
  output logic [CW-1:0] count,
  output logic          timeout
);
  logic       arm;
  logic       win;
  logic       closed;
  logic [5:0] wleft;
  logic [5:0] wlen_m1;
  logic       t1, t2, tseen;
  logic [4:0] tmo_cnt;
  logic       cl1;

  always_comb begin
    unique case (wsel)
      2'd0:    wlen_m1 = 6'd15;
      2'd1:    wlen_m1 = 6'd31;
      default: wlen_m1 = 6'd63;
    endcase
  end

  // window on the falling edge
  // in lock the DIV edge sits at the rising edge, so the window boundary is 2 ns away from it and the
  // monitor's count is exact unless a cycle slipped.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      win    <= 1'b0;
      closed <= 1'b0;
      wleft  <= '0;
    end else if (!arm || abort) begin
      win    <= 1'b0;
      closed <= 1'b0;
    end else if (!win && !closed) begin
      win    <= 1'b1;
      wleft  <= wlen_m1;
    end else if (win) begin
      if (wleft == 6'd0) begin
        win    <= 1'b0;
        closed <= 1'b1;
      end else begin
        wleft  <= wleft - 6'd1;
      end
    end
  end

  // counted clock side
  logic          s1, s2, s3, tog;
  logic [CW-1:0] cnt_c;
  logic          crst_n;

  // abort clears this side too, so a window cut short by a disable never returns a stale count.
  // it comes straight from a flip-flop, so it is safe as an asynchronous clear.
  assign crst_n = rst_n && !abort;

  always_ff @(posedge cclk or negedge crst_n) begin
    if (!crst_n) begin
      s1    <= 1'b0;
      s2    <= 1'b0;
      s3    <= 1'b0;
      tog   <= 1'b0;
      cnt_c <= '0;
    end else begin
      s1 <= win;
      s2 <= s1;
      s3 <= s2;
      if (s2 && !s3)                 cnt_c <= CW'(1);
      else if (s2 && (cnt_c != '1))  cnt_c <= cnt_c + CW'(1);
      if (s3 && !s2)                 tog   <= ~tog;
    end
  end

  // count handed back by toggle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      arm     <= 1'b0;
      busy    <= 1'b0;
      done    <= 1'b0;
      count   <= '0;
      timeout <= 1'b0;
      t1      <= 1'b0;
      t2      <= 1'b0;
      tseen   <= 1'b0;
      tmo_cnt <= '0;
      cl1     <= 1'b0;
    end else begin
      t1   <= tog;
      t2   <= t1;
      cl1  <= closed;
      done <= 1'b0;
      if (abort) begin
        arm     <= 1'b0;
        busy    <= 1'b0;
        timeout <= 1'b0;
        tmo_cnt <= '0;
        tseen   <= t2;
      end else if (start && !arm) begin
        arm     <= 1'b1;
        busy    <= 1'b1;
        timeout <= 1'b0;
        tmo_cnt <= '0;
        tseen   <= t2;
      end else if (arm) begin
        if (t2 != tseen) begin
          tseen <= t2;
          count <= cnt_c;
          done  <= 1'b1;
          arm   <= 1'b0;
          busy  <= 1'b0;
        end else if (cl1) begin
          // a stopped clock returns zero rather than hanging the sequencer
          if (tmo_cnt == 5'(TMO)) begin
            count   <= '0;
            timeout <= 1'b1;
            done    <= 1'b1;
            arm     <= 1'b0;
            busy    <= 1'b0;
          end else begin
            tmo_cnt <= tmo_cnt + 5'd1;
          end
        end
      end else begin
        tseen <= t2;
      end
    end
  end
endmodule
