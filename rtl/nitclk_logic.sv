// =============================================================================
// nitclk_logic.sv    control logic of the nitclk clock generator
// =============================================================================

module nitclk_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div,

  // register port
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  // analog controls
  output logic [4:0] n,
  output logic [4:0] pump,
  output logic [3:0] band,
  output logic [2:0] gain,
  output logic       en,
  output logic       en_q,
  output logic       pump_en,
  output logic       ring_rst,
  output logic       div_rst,
  output logic       bias_rst,
  output logic       force_on,
  output logic       sel,
  output logic       cal1,
  output logic       cal0
);

  // ---------------------------------------------------------------------------
  // Resets
  // ---------------------------------------------------------------------------

  logic ref_rst_n;
  logic div_rst_n;

  reset_sync ref_reset (.clk(clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  reset_sync div_reset (.clk(div), .rst_n(rst_n), .rst_sync_n(div_rst_n));

  // ---------------------------------------------------------------------------
  // Divided-clock count
  // ---------------------------------------------------------------------------

  logic [8:0] div_gray;
  logic [8:0] div_count;

  gray_counter #(.WIDTH(9)) counter (.div(div), .rst_n(div_rst_n), .gray(div_gray));
  gray_sync    #(.WIDTH(9)) sync    (.clk(clk), .rst_n(ref_rst_n), .gray(div_gray), .count(div_count));

  // ---------------------------------------------------------------------------
  // Registers, sequencer and lock
  // ---------------------------------------------------------------------------

  logic       start, standby, auto_relock, manual, preset;
  logic       q_en;
  logic [4:0] n_value;
  logic       n_change;
  logic [3:0] band_value;
  logic [2:0] gain_value;
  logic [4:0] pump_value;
  logic [7:0] trim_target;
  logic [7:0] lock_window;

  logic       band_load, gain_load, pump_load;
  logic [3:0] band_result;
  logic [2:0] gain_result;
  logic [4:0] pump_result;
  logic       cal_fail;
  logic [2:0] state_code;
  logic       lock_enable;
  logic       lock;
  logic       lol;

  logic [4:0] n_next, pump_next;
  logic [3:0] band_next;
  logic [2:0] gain_next;
  logic       en_next, pump_en_next, ring_rst_next, div_rst_next, bias_rst_next;
  logic       force_next, sel_next, cal1_next, cal0_next;

  reg_block registers (
    .clk(clk), .rst_n(ref_rst_n),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .lock(lock), .lol_event(lol), .cal_fail(cal_fail), .state(state_code),
    .band_load(band_load), .band_result(band_result),
    .gain_load(gain_load), .gain_result(gain_result),
    .pump_load(pump_load), .pump_result(pump_result),
    .start(start), .standby(standby), .auto_relock(auto_relock), .manual(manual), .preset(preset),
    .q_en(q_en),
    .n_value(n_value), .n_change(n_change),
    .band_value(band_value), .gain_value(gain_value), .pump_value(pump_value),
    .trim_target(trim_target), .lock_window(lock_window)
  );

  sequencer control (
    .clk(clk), .rst_n(ref_rst_n),
    .start(start), .standby(standby), .auto_relock(auto_relock), .manual(manual), .preset(preset),
    .n_value(n_value), .n_change(n_change),
    .band_value(band_value), .gain_value(gain_value), .pump_value(pump_value),
    .trim_target(trim_target),
    .div_count(div_count), .lol(lol),
    .band_load(band_load), .band_result(band_result),
    .gain_load(gain_load), .gain_result(gain_result),
    .pump_load(pump_load), .pump_result(pump_result),
    .cal_fail(cal_fail), .state_code(state_code), .lock_enable(lock_enable),
    .n_next(n_next), .band_next(band_next), .gain_next(gain_next), .pump_next(pump_next),
    .en_next(en_next), .pump_en_next(pump_en_next), .ring_rst_next(ring_rst_next),
    .div_rst_next(div_rst_next), .bias_rst_next(bias_rst_next), .force_next(force_next),
    .sel_next(sel_next), .cal1_next(cal1_next), .cal0_next(cal0_next)
  );

  lock_detect detector (
    .clk(clk), .rst_n(ref_rst_n), .enable(lock_enable),
    .div_count(div_count), .window(lock_window),
    .lock(lock), .lol(lol)
  );

  // ---------------------------------------------------------------------------
  // Output flops
  // ---------------------------------------------------------------------------

  // Preset codes come out during reset itself, with the ring held and the
  // filter forced, so the analog part never sees an undefined code.
  //
  // en_q has a flop of its own, because a gate on en and q_en could pass a
  // runt when both flops change on one edge. It is loaded from en_next to
  // change on the same edge as en.
  always_ff @(posedge clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      pump     <= 5'd19;
      band     <= 4'd9;
      gain     <= 3'd4;
      en       <= 1'b1;
      en_q     <= 1'b1;
      pump_en  <= 1'b0;
      ring_rst <= 1'b1;
      div_rst  <= 1'b1;
      bias_rst <= 1'b1;
      force_on <= 1'b1;
      sel      <= 1'b0;
      cal1     <= 1'b0;
      cal0     <= 1'b0;
    end else begin
      pump     <= pump_next;
      band     <= band_next;
      gain     <= gain_next;
      en       <= en_next;
      en_q     <= en_next && q_en;
      pump_en  <= pump_en_next;
      ring_rst <= ring_rst_next;
      div_rst  <= div_rst_next;
      bias_rst <= bias_rst_next;
      force_on <= force_next;
      sel      <= sel_next;
      cal1     <= cal1_next;
      cal0     <= cal0_next;
    end

  // n moves on the falling edge, half a period away from the counter's reload
  always_ff @(negedge clk or negedge ref_rst_n)
    if (!ref_rst_n) n <= 5'd19;
    else            n <= n_next;

endmodule
