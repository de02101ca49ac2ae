// =============================================================================
// gray_sync.sv    two-flop synchroniser and Gray to binary
// =============================================================================

module gray_sync #(
  parameter int WIDTH = 9
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] meta;
  logic [WIDTH-1:0] stable;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta   <= '0;
      stable <= '0;
    end else begin
      meta   <= gray;
      stable <= meta;
    end

  for (genvar i = 0; i < WIDTH; i++) begin : decode
    assign count[i] = ^stable[WIDTH-1:i];
  end

endmodule
