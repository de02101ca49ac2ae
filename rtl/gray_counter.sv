// =============================================================================
// gray_counter.sv    divided-clock edge counter in Gray code
// =============================================================================

module gray_counter #(
  parameter int WIDTH = 9
) (
  input  logic             div,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  assign binary_next = binary + 1'b1;

  // gray is a flop of its own, so one bit changes per divided edge
  always_ff @(posedge div or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

endmodule
