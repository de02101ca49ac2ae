// =============================================================================
// reset_sync.sv    asynchronous assert, synchronous release
// =============================================================================

module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, stage} <= 2'b00;
    else        {rst_sync_n, stage} <= {stage, 1'b1};

endmodule
