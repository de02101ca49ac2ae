// =============================================================================
// reset_test.sv    no unknown output after reset
// =============================================================================

`timescale 1ps / 1ps

module reset_test;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       div = 1'b0;
  logic [2:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       we = 1'b0;

  logic [7:0] rdata;
  logic [4:0] n, pump;
  logic [3:0] band;
  logic [2:0] gain;
  logic       en, en_q, pump_en, ring_rst, div_rst, bias_rst, force_on, sel, cal1, cal0;

  int failures = 0;
  int samples  = 0;

  nitclk_logic dut (.*);

  always #2000 clk = ~clk;

  // every output bit, reduced so that one x or z shows
  wire [49:0] outputs = {rdata, n, pump, band, gain, en, en_q, pump_en, ring_rst, div_rst,
                         bias_rst, force_on, sel, cal1, cal0};

  task automatic sample(input string when);
    samples++;
    if ($isunknown(outputs)) begin
      failures++;
      $display("unknown output %s at %0t ps: %b", when, $time, outputs);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  initial begin
    // inputs unknown before reset, as at power-up
    addr  = 'x;
    wdata = 'x;
    we    = 1'bx;
    div   = 1'bx;
    #1000;
    rst_n = 1'b0;
    #1000;
    sample("in reset, inputs unknown");
    addr  = '0;
    wdata = '0;
    we    = 1'b0;
    div   = 1'b0;

    // held in reset with no divided clock
    repeat (8) @(negedge clk) sample("in reset");

    // released with the ring still stopped: no divided edge at all
    rst_n = 1'b1;
    repeat (80) @(negedge clk) sample("after release, no divided clock");

    // divided clock at the reference rate, read every register
    fork
      repeat (2000) begin
        #1000 div = 1'b1;
        #2000 div = 1'b0;
        #1000;
      end
      begin
        for (int k = 0; k < 8; k++) begin
          @(negedge clk) addr = k[2:0];
          @(negedge clk) sample("reading registers");
        end
        repeat (1500) @(negedge clk) sample("calibrating");
      end
    join_any

    // reset again mid-run
    @(posedge clk) #300 rst_n = 1'b0;
    #100 sample("reset asserted mid-run");
    repeat (4) @(negedge clk) sample("in second reset");

    $display("reset_samples = %0d", samples);
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
