// =============================================================================
// lock_detect.sv    window lock and running-total loss of lock
// =============================================================================

module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [8:0] div_count,
  input  logic [7:0] window,
  output logic       lock,
  output logic       lol
);

  localparam logic [8:0] TARGET = 9'd128;

  logic [6:0]        timer;
  logic [8:0]        window_start;
  logic [8:0]        previous;
  logic [1:0]        good_run;
  logic signed [3:0] slip;

  logic [8:0]        window_count;
  logic [8:0]        delta;
  logic [8:0]        distance;
  logic              window_good;
  logic signed [3:0] slip_next;
  logic              slipped;

  // window of 128 reference cycles
  assign window_count = div_count - window_start;
  assign distance     = (window_count >= TARGET) ? window_count - TARGET : TARGET - window_count;
  assign window_good  = distance <= {1'b0, window};

  // running totals: reference edges less divided edges since lock
  assign delta     = div_count - previous;
  assign slip_next = slip + 4'sd1 - $signed({1'b0, delta[2:0]});
  assign slipped   = (delta > 9'd3) || (slip_next >= 4'sd2) || (slip_next <= -4'sd2);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer        <= '0;
      window_start <= '0;
      previous     <= '0;
      good_run     <= '0;
      slip         <= '0;
      lock         <= 1'b0;
      lol          <= 1'b0;
    end else begin
      previous <= div_count;
      lol      <= 1'b0;

      if (!enable) begin
        timer        <= '0;
        window_start <= div_count;
        good_run     <= '0;
        slip         <= '0;
        lock         <= 1'b0;
      end else begin
        timer <= timer + 1'b1;

        // lock after two good windows in a row
        if (timer == 7'd127) begin
          window_start <= div_count;
          if (!window_good)
            good_run <= '0;
          else if (good_run != 2'd2)
            good_run <= good_run + 1'b1;
          if (!lock && window_good && good_run != 2'd0) begin
            lock <= 1'b1;
            slip <= '0;
          end
        end

        // loss of lock once the totals part by two edges
        if (lock) begin
          if (slipped) begin
            lock     <= 1'b0;
            lol      <= 1'b1;
            good_run <= '0;
            slip     <= '0;
          end else begin
            slip <= slip_next;
          end
        end
      end
    end

endmodule
