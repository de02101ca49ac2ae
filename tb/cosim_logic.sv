// =============================================================================
// cosim_logic.sv    nitclk_logic on one input and one output vector
// =============================================================================

// vlnggen orders the ports of the top module by its own rule, so every input
// is packed into one vector and every output into another. d_cosim hands the
// vector's bits over MSB first, so the deck lists them in the order below.
//
// rdata is left out: the shim masks each output with a 32-bit int, so a
// vector must stay within 32 bits, and the cold start reads no register.
// en_q is left out as well, because the deck has no Q output buffer.
// lock and the sequencer state are brought out for the run's record.

module cosim_logic (
  input  logic [14:0] inputs,
  output logic [29:0] outputs
);

  logic       clk, rst_n, div, we;
  logic [2:0] addr;
  logic [7:0] wdata;
  logic [7:0] rdata;

  logic [4:0] n, pump;
  logic [3:0] band;
  logic [2:0] gain;
  logic       en, en_q, pump_en, ring_rst, div_rst, bias_rst, force_on, sel, cal1, cal0;

  // ---------------------------------------------------------------------------
  // Input vector
  // ---------------------------------------------------------------------------

  assign {clk, rst_n, div, we, addr, wdata} = inputs;

  // ---------------------------------------------------------------------------
  // Logic
  // ---------------------------------------------------------------------------

  nitclk_logic core (
    .clk(clk), .rst_n(rst_n), .div(div),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .n(n), .pump(pump), .band(band), .gain(gain),
    .en(en), .en_q(en_q), .pump_en(pump_en), .ring_rst(ring_rst), .div_rst(div_rst),
    .bias_rst(bias_rst), .force_on(force_on), .sel(sel), .cal1(cal1), .cal0(cal0)
  );

  // ---------------------------------------------------------------------------
  // Output vector
  // ---------------------------------------------------------------------------

  assign outputs = {n, pump, band, gain,
                    en, pump_en, ring_rst, div_rst, bias_rst, force_on, sel, cal1, cal0,
                    core.lock, core.state_code};

endmodule
