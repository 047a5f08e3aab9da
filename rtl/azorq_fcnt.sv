// Azorq frequency counter: counts rising edges of a divided DCO clock (cclk: DIV4 while calibrating,
// DIV for the slip monitor) over a window of W reference cycles, W = 16, 32 or 64.
//
// The window opens and closes on REFCK's falling edge. In lock the DIV edge sits at REFCK's rising
// edge, so the window's boundary is half a reference period (2 ns) from every DIV edge and never falls
// in the synchroniser's aperture: the monitor's count is exact (W) unless a cycle slipped.
// The window crosses into the cclk domain through two flip-flops; the counter counts the cclk edges
// that see it open; when it closes, a toggle crosses back through two REFCK flip-flops and the held
// count is taken (it no longer moves). A count that never comes back within TMO reference cycles
// (a stopped DCO) returns 0 with timeout set, so the sequencer never waits forever.
module azorq_fcnt #(
  parameter int CW  = 11,  // count width: 2047 edges, DIV4 up to 8 GHz over 64 cycles
  parameter int TMO = 16   // reference cycles to wait for the count after the window closes
) (
  input  logic          clk,      // REFCK
  input  logic          rst_n,
  input  logic          cclk,     // the counted clock
  input  logic          start,    // one-cycle request (REFCK rising-edge domain)
  input  logic [1:0]    wsel,     // 0: 16, 1: 32, 2 and 3: 64 reference cycles
  output logic          busy,
  output logic          done,     // one-cycle flag: count is valid
  output logic [CW-1:0] count,
  output logic          timeout
);
  // ---- REFCK domain ----
  logic       arm;                // a window is requested and not yet returned
  logic       win;                // the window (REFCK falling-edge flip-flop)
  logic       closed;             // the window has closed (falling-edge domain)
  logic [5:0] wleft;
  logic [5:0] wlen_m1;
  logic       t1, t2, tseen;      // toggle synchroniser
  logic [4:0] tmo_cnt;
  logic       cl1;                // closed, seen on the rising edge

  always_comb begin
    unique case (wsel)
      2'd0:    wlen_m1 = 6'd15;
      2'd1:    wlen_m1 = 6'd31;
      default: wlen_m1 = 6'd63;
    endcase
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      win    <= 1'b0;
      closed <= 1'b0;
      wleft  <= '0;
    end else if (!arm) begin
      win    <= 1'b0;
      closed <= 1'b0;
    end else if (!win && !closed) begin
      win    <= 1'b1;                 // open: W falling edges from now it closes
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

  // ---- cclk domain ----
  logic          s1, s2, s3, tog;
  logic [CW-1:0] cnt_c;

  always_ff @(posedge cclk or negedge rst_n) begin
    if (!rst_n) begin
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
      if (s3 && !s2)                 tog   <= ~tog;     // closed: the count holds from here
    end
  end

  // ---- back in the REFCK rising-edge domain ----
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
      if (start && !arm) begin
        arm     <= 1'b1;
        busy    <= 1'b1;
        timeout <= 1'b0;
        tmo_cnt <= '0;
        tseen   <= t2;
      end else if (arm) begin
        if (t2 != tseen) begin
          tseen <= t2;
          count <= cnt_c;             // stable: the counter stopped before the toggle moved
          done  <= 1'b1;
          arm   <= 1'b0;
          busy  <= 1'b0;
        end else if (cl1) begin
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
