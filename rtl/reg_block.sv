// =============================================================================
// reg_block.sv    8-bit control and status registers
// =============================================================================

module reg_block (
  input  logic       clk,
  input  logic       rst_n,

  // register port
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  // status sources
  input  logic       lock,
  input  logic       lol_event,
  input  logic       cal_fail,
  input  logic [2:0] state,

  // calibration results
  input  logic       band_load,
  input  logic [3:0] band_result,
  input  logic       gain_load,
  input  logic [2:0] gain_result,
  input  logic       pump_load,
  input  logic [4:0] pump_result,

  // register contents
  output logic       start,
  output logic       standby,
  output logic       auto_relock,
  output logic       manual,
  output logic       preset,
  output logic       q_en,
  output logic [4:0] n_value,
  output logic       n_change,
  output logic [3:0] band_value,
  output logic [2:0] gain_value,
  output logic [4:0] pump_value,
  output logic [7:0] trim_target,
  output logic [7:0] lock_window
);

  // ---------------------------------------------------------------------------
  // Map and reset values
  // ---------------------------------------------------------------------------

  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_N       = 3'd1;
  localparam logic [2:0] ADDR_BAND    = 3'd2;
  localparam logic [2:0] ADDR_GAIN    = 3'd3;
  localparam logic [2:0] ADDR_PUMP    = 3'd4;
  localparam logic [2:0] ADDR_STATUS  = 3'd5;
  localparam logic [2:0] ADDR_TARGET  = 3'd6;
  localparam logic [2:0] ADDR_WINDOW  = 3'd7;

  localparam logic [4:0] N_MIN        = 5'd12;
  localparam logic [4:0] N_MAX        = 5'd19;

  // the target is the +Vcal to -Vcal count difference at the divider's 12
  // for 2.15 GHz/V and Vcal = 0.25 V (128 x 1.075 GHz / 3 GHz)
  localparam logic [7:0] TARGET_RESET = 8'd46;

  logic       lol_seen;
  logic       error;
  logic       n_valid;

  assign n_valid = (wdata[4:0] >= N_MIN) && (wdata[4:0] <= N_MAX) && (wdata[7:5] == 3'b000);

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {q_en, preset, manual, auto_relock, standby, start} <= 6'b100101;
      n_value     <= 5'd19;
      n_change    <= 1'b0;
      band_value  <= 4'd9;
      gain_value  <= 3'd4;
      pump_value  <= 5'd19;
      trim_target <= TARGET_RESET;
      lock_window <= 8'd1;
      lol_seen    <= 1'b0;
      error       <= 1'b0;
    end else begin
      n_change <= 1'b0;

      if (we) begin
        case (addr)
          ADDR_CONTROL: {q_en, preset, manual, auto_relock, standby, start} <= wdata[5:0];
          ADDR_N:
            if (n_valid) begin
              n_value  <= wdata[4:0];
              n_change <= wdata[4:0] != n_value;
              error    <= 1'b0;
            end else begin
              error    <= 1'b1;
            end
          ADDR_TARGET:  trim_target <= wdata;
          ADDR_WINDOW:  lock_window <= wdata;
          default: ;
        endcase
      end

      // calibration results win over a write in the same cycle
      if (band_load)
        band_value <= band_result;
      else if (we && addr == ADDR_BAND)
        band_value <= wdata[3:0];

      if (gain_load)
        gain_value <= gain_result;
      else if (we && addr == ADDR_GAIN)
        gain_value <= wdata[2:0];

      if (pump_load)
        pump_value <= pump_result;
      else if (we && addr == ADDR_PUMP)
        pump_value <= wdata[4:0];

      // loss of lock stays until the status register is written
      if (lol_event)
        lol_seen <= 1'b1;
      else if (we && addr == ADDR_STATUS)
        lol_seen <= 1'b0;
    end

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else
      case (addr)
        ADDR_CONTROL: rdata <= {2'b00, q_en, preset, manual, auto_relock, standby, start};
        ADDR_N:       rdata <= {3'b000, n_value};
        ADDR_BAND:    rdata <= {4'b0000, band_value};
        ADDR_GAIN:    rdata <= {5'b00000, gain_value};
        ADDR_PUMP:    rdata <= {3'b000, pump_value};
        ADDR_STATUS:  rdata <= {1'b0, state, error, cal_fail, lol_seen, lock};
        ADDR_TARGET:  rdata <= trim_target;
        default:      rdata <= lock_window;
      endcase

endmodule
