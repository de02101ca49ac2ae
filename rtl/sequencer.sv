// =============================================================================
// sequencer.sv    start-up, band search, gain trim and relock
// =============================================================================

module sequencer (
  input  logic       clk,
  input  logic       rst_n,

  // registers
  input  logic       start,
  input  logic       standby,
  input  logic       auto_relock,
  input  logic       manual,
  input  logic       preset,
  input  logic [4:0] n_value,
  input  logic       n_change,
  input  logic [3:0] band_value,
  input  logic [2:0] gain_value,
  input  logic [4:0] pump_value,
  input  logic [7:0] trim_target,

  // measurement and lock
  input  logic [8:0] div_count,
  input  logic       lol,

  // results
  output logic       band_load,
  output logic [3:0] band_result,
  output logic       gain_load,
  output logic [2:0] gain_result,
  output logic       pump_load,
  output logic [4:0] pump_result,
  output logic       cal_fail,
  output logic [2:0] state_code,
  output logic       lock_enable,

  // analog controls, before the output flops
  output logic [4:0] n_next,
  output logic [3:0] band_next,
  output logic [2:0] gain_next,
  output logic [4:0] pump_next,
  output logic       en_next,
  output logic       pump_en_next,
  output logic       ring_rst_next,
  output logic       div_rst_next,
  output logic       bias_rst_next,
  output logic       force_next,
  output logic       sel_next,
  output logic       cal1_next,
  output logic       cal0_next
);

  // ---------------------------------------------------------------------------
  // Timing and thresholds
  // ---------------------------------------------------------------------------

  typedef enum logic [2:0] {
    RESET   = 3'd0,
    IDLE    = 3'd1,
    BAND    = 3'd2,
    TRIM    = 3'd3,
    ACQUIRE = 3'd4,
    LOCK    = 3'd5,
    STANDBY = 3'd6
  } state_t;

  localparam logic [8:0] RESET_CYCLES   = 9'd64;
  localparam logic [8:0] RING_RST_END   = 9'd16;
  localparam logic [8:0] SETTLE_END     = 9'd15;
  localparam logic [8:0] TRIAL_END      = 9'd143;
  localparam logic [8:0] ACQUIRE_CYCLES = 9'd200;
  localparam logic [8:0] DIV_RST_END    = 9'd16;
  localparam logic [8:0] PUMP_ON        = 9'd18;
  localparam logic [8:0] WAKE_CYCLES    = 9'd16;

  localparam logic [8:0] COUNT_TARGET   = 9'd128;
  localparam logic [4:0] TRIM_N         = 5'd12;

  // held-reach margin in counts at the divider's 12 (one count is 23 MHz)
  localparam int         REACH_MARGIN   = 2;

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  state_t     state;
  logic [8:0] cycle;
  logic [8:0] count_start;

  logic [2:0] band_step;
  logic [3:0] trial_band;
  logic [3:0] band_sar;
  logic       band_kept;
  logic [8:0] count_low;
  logic [8:0] count_high;

  logic [1:0] gain_step;
  logic [2:0] trial_gain;
  logic [2:0] gain_sar;
  logic       gain_kept;
  logic       minus_phase;
  logic [8:0] plus_count;

  logic [8:0] reach_minus;
  logic [8:0] reach_plus;
  logic       reach_valid;

  logic       align;
  logic       waking;

  // ---------------------------------------------------------------------------
  // Reach rules, in counts at the divider's 12 scaled by 12
  // ---------------------------------------------------------------------------

  function automatic logic reach_keeps(input logic [8:0] low, input logic [8:0] high, input logic [4:0] ratio);
    int target;
    target = 128 * int'(ratio);
    return (12 * (int'(low) + REACH_MARGIN) <= target) && (target <= 12 * (int'(high) - REACH_MARGIN));
  endfunction

  // the target must sit one N step inside the reach at plus and minus Vcal
  function automatic logic reach_fails(input logic [8:0] low, input logic [8:0] high, input logic [4:0] ratio);
    int target;
    target = 128 * int'(ratio);
    return !((12 * int'(low) + 128 <= target) && (target + 128 <= 12 * int'(high)));
  endfunction

  // ---------------------------------------------------------------------------
  // Measurement and decisions
  // ---------------------------------------------------------------------------

  logic [8:0]        count;
  logic              trial_end;
  logic              below;
  logic [3:0]        band_sar_next;
  logic              band_kept_next;
  logic [8:0]        low_next;
  logic [8:0]        high_next;
  logic [8:0]        offset_low;
  logic [8:0]        offset_high;
  logic [3:0]        band_bit;
  logic signed [9:0] difference;
  logic              gain_low;
  logic [2:0]        gain_sar_next;
  logic              gain_kept_next;
  logic [2:0]        gain_bit;
  logic              keeps_n;
  logic              wake_target_band;

  assign count      = div_count - count_start;
  assign trial_end  = cycle == TRIAL_END;

  // band: keep the trial bit while the count is under 128
  assign below          = count < COUNT_TARGET;
  assign band_bit       = 4'b1000 >> band_step;
  assign band_sar_next  = below ? trial_band : band_sar;
  assign band_kept_next = band_kept | below;
  assign low_next       = (band_step == 3'd4) ? (band_kept ? count_low : count) : (below ? count : count_low);
  assign high_next      = (band_step == 3'd4) ? (band_kept ? count : count_high) : (below ? count_high : count);
  assign offset_low     = (low_next  < COUNT_TARGET) ? COUNT_TARGET - low_next  : low_next  - COUNT_TARGET;
  assign offset_high    = (high_next < COUNT_TARGET) ? COUNT_TARGET - high_next : high_next - COUNT_TARGET;

  // gain: keep the trial bit while the difference is under the target
  assign difference     = $signed({1'b0, plus_count}) - $signed({1'b0, count});
  assign gain_low       = difference < $signed({2'b00, trim_target});
  assign gain_bit       = 3'b100 >> gain_step;
  assign gain_sar_next  = gain_low ? trial_gain : gain_sar;
  assign gain_kept_next = gain_kept | gain_low;

  assign keeps_n          = reach_valid && reach_keeps(reach_minus, reach_plus, n_value);
  assign wake_target_band = !manual && !keeps_n;

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= RESET;
      cycle       <= '0;
      count_start <= '0;
      band_step   <= '0;
      trial_band  <= 4'b1000;
      band_sar    <= '0;
      band_kept   <= 1'b0;
      count_low   <= '0;
      count_high  <= '0;
      gain_step   <= '0;
      trial_gain  <= 3'b100;
      gain_sar    <= '0;
      gain_kept   <= 1'b0;
      minus_phase <= 1'b0;
      plus_count  <= '0;
      reach_minus <= '0;
      reach_plus  <= '0;
      reach_valid <= 1'b0;
      cal_fail    <= 1'b0;
      align       <= 1'b0;
      waking      <= 1'b0;
      band_load   <= 1'b0;
      band_result <= '0;
      gain_load   <= 1'b0;
      gain_result <= '0;
      pump_load   <= 1'b0;
      pump_result <= '0;
    end else begin
      band_load <= 1'b0;
      gain_load <= 1'b0;
      pump_load <= 1'b0;
      cycle     <= cycle + 1'b1;

      if (cycle == SETTLE_END)
        count_start <= div_count;

      case (state)

        RESET:
          if (cycle == RESET_CYCLES - 1) begin
            cycle <= '0;
            if (!start)        state <= IDLE;
            else if (preset)   state <= LOCK;
            else if (manual)   begin state <= ACQUIRE; align <= 1'b1; end
            else               begin state <= BAND; band_step <= '0; trial_band <= 4'b1000; band_sar <= '0; band_kept <= 1'b0; end
          end

        IDLE: begin
          cycle <= '0;
          if (standby)       begin state <= STANDBY; waking <= 1'b0; end
          else if (start) begin
            if (preset)      state <= LOCK;
            else if (manual) begin state <= ACQUIRE; align <= 1'b1; end
            else             begin state <= BAND; band_step <= '0; trial_band <= 4'b1000; band_sar <= '0; band_kept <= 1'b0; end
          end
        end

        BAND:
          if (standby || !start) begin
            if (standby) state <= STANDBY;
            else         state <= IDLE;
            waking      <= 1'b0;
            cycle       <= '0;
            reach_valid <= 1'b0;
          end else if (n_change) begin
            cycle      <= '0;
            band_step  <= '0;
            trial_band <= 4'b1000;
            band_sar   <= '0;
            band_kept  <= 1'b0;
          end else if (trial_end) begin
            cycle <= '0;
            if (band_step != 3'd4) begin
              band_sar   <= band_sar_next;
              band_kept  <= band_kept_next;
              count_low  <= low_next;
              count_high <= high_next;
            end
            if (band_step < 3'd3) begin
              band_step  <= band_step + 1'b1;
              trial_band <= band_sar_next | (band_bit >> 1);
            end else if (band_step == 3'd3 && !band_kept_next) begin
              band_step  <= 3'd4;
              trial_band <= 4'd0;
            end else if (band_step == 3'd3 && band_sar_next != 4'd15) begin
              band_step  <= 3'd4;
              trial_band <= band_sar_next + 1'b1;
            end else begin
              // keep the nearer of the search result and the band above it
              if (band_step == 3'd4)
                band_result <= (offset_high < offset_low) ? band_sar + 1'b1 : band_sar;
              else
                band_result <= band_sar_next;
              band_load   <= 1'b1;
              state       <= TRIM;
              reach_valid <= 1'b0;
              gain_step   <= '0;
              trial_gain  <= 3'b100;
              gain_sar    <= '0;
              gain_kept   <= 1'b0;
              minus_phase <= 1'b0;
            end
          end

        TRIM:
          if (standby || !start) begin
            if (standby) state <= STANDBY;
            else         state <= IDLE;
            waking <= 1'b0;
            cycle  <= '0;
          end else if (n_change) begin
            state      <= BAND;
            cycle      <= '0;
            band_step  <= '0;
            trial_band <= 4'b1000;
            band_sar   <= '0;
            band_kept  <= 1'b0;
          end else if (trial_end) begin
            cycle <= '0;
            if (!minus_phase) begin
              plus_count  <= count;
              minus_phase <= 1'b1;
            end else begin
              minus_phase <= 1'b0;
              if (gain_step == 2'd3 || gain_low) begin
                reach_plus  <= plus_count;
                reach_minus <= count;
              end
              if (gain_step != 2'd3) begin
                gain_sar  <= gain_sar_next;
                gain_kept <= gain_kept_next;
              end
              if (gain_step < 2'd2) begin
                gain_step  <= gain_step + 1'b1;
                trial_gain <= gain_sar_next | (gain_bit >> 1);
              end else if (gain_step == 2'd2 && !gain_kept_next) begin
                // code 0 was never measured, so its reach takes one more pair
                gain_step  <= 2'd3;
                trial_gain <= 3'd0;
              end else begin
                gain_result <= (gain_step == 2'd3) ? 3'd0 : gain_sar_next;
                gain_load   <= 1'b1;
                reach_valid <= 1'b1;
                cal_fail    <= (gain_step == 2'd3 || gain_low)
                               ? reach_fails(count, plus_count, n_value)
                               : reach_fails(reach_minus, reach_plus, n_value);
                state       <= ACQUIRE;
                align       <= 1'b1;
                pump_result <= n_value;
                pump_load   <= 1'b1;
              end
            end
          end

        ACQUIRE:
          if (standby || !start) begin
            if (standby) state <= STANDBY;
            else         state <= IDLE;
            waking <= 1'b0;
            cycle  <= '0;
          end else if (n_change) begin
            if (manual || keeps_n) begin
              pump_result <= n_value;
              pump_load   <= !manual;
              if (!align || cycle >= PUMP_ON) begin
                cycle <= '0;
                align <= 1'b0;
              end
            end else begin
              cycle      <= '0;
              state      <= BAND;
              band_step  <= '0;
              trial_band <= 4'b1000;
              band_sar   <= '0;
              band_kept  <= 1'b0;
            end
          end else if (cycle == ACQUIRE_CYCLES - 1) begin
            state <= LOCK;
            cycle <= '0;
            align <= 1'b0;
          end

        LOCK:
          if (standby || !start) begin
            if (standby) state <= STANDBY;
            else         state <= IDLE;
            waking <= 1'b0;
            cycle  <= '0;
          end else if (n_change) begin
            cycle <= '0;
            if (manual || keeps_n) begin
              // a step inside the held reach keeps band and gain
              state       <= ACQUIRE;
              align       <= 1'b0;
              pump_result <= n_value;
              pump_load   <= !manual;
            end else begin
              state      <= BAND;
              band_step  <= '0;
              trial_band <= 4'b1000;
              band_sar   <= '0;
              band_kept  <= 1'b0;
            end
          end else if (lol && auto_relock && !manual) begin
            state      <= BAND;
            cycle      <= '0;
            band_step  <= '0;
            trial_band <= 4'b1000;
            band_sar   <= '0;
            band_kept  <= 1'b0;
          end else begin
            cycle <= '0;
          end

        STANDBY:
          if (standby) begin
            waking <= 1'b0;
            cycle  <= '0;
          end else if (!waking) begin
            waking <= 1'b1;
            cycle  <= '0;
          end else if (cycle == WAKE_CYCLES - 1) begin
            waking <= 1'b0;
            cycle  <= '0;
            if (!start)                 state <= IDLE;
            else if (wake_target_band) begin
              state      <= BAND;
              band_step  <= '0;
              trial_band <= 4'b1000;
              band_sar   <= '0;
              band_kept  <= 1'b0;
            end else begin
              state       <= ACQUIRE;
              align       <= 1'b1;
              pump_result <= n_value;
              pump_load   <= !manual;
            end
          end

        default: state <= RESET;

      endcase
    end

  // ---------------------------------------------------------------------------
  // Controls to the analog part
  // ---------------------------------------------------------------------------

  logic pump_running;

  assign pump_running = (state == LOCK) || (state == ACQUIRE && (!align || cycle >= PUMP_ON));

  assign state_code    = state;
  assign lock_enable   = state == LOCK;
  assign n_next        = (state == TRIM) ? TRIM_N : n_value;
  assign band_next     = (state == BAND) ? trial_band : band_value;
  assign gain_next     = (state == TRIM) ? trial_gain : gain_value;
  assign pump_next     = pump_value;
  assign en_next       = (state != STANDBY) || waking;
  assign pump_en_next  = pump_running;
  // ring_rst stays low through standby, because with the tails off the start
  // switches would conduct from vdd through stage 0's pair. It is set again
  // with en for the wake cycles, which restart the bias on a held ring.
  assign ring_rst_next = (state == RESET && cycle < RING_RST_END) || (state == STANDBY && waking);
  assign div_rst_next  = (state == RESET) || (state == STANDBY) || (state == ACQUIRE && align && cycle < DIV_RST_END);
  // bias_rst also closes the VIC's gate-line bypass for the wake cycles,
  // because its reference pair runs on a keeper alone through standby.
  assign bias_rst_next = (state == RESET) || (state == STANDBY && waking);
  assign force_next    = !pump_running;
  assign sel_next      = (state == BAND) || (state == TRIM);
  assign cal1_next     = (state == TRIM) && minus_phase;
  assign cal0_next     = (state == TRIM) && !minus_phase;

endmodule
