# =============================================================================
# nitclk_logic.sdc    timing constraints of the control logic
# =============================================================================
# Times in ps and loads in fF, the units of the kit's Liberty.

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

create_clock -name clk -period 4000 [get_ports clk]

# The divided clock reaches about 600 MHz in band search at the top band with
# the divider at 12, so it is constrained at 1600 ps.
create_clock -name div -period 1600 [get_ports div]

# Slow and fast Liberty corners are each timed with a 5% derate.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Port drive and load
# -----------------------------------------------------------------------------

set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# -----------------------------------------------------------------------------
# Register port
# -----------------------------------------------------------------------------
# The host's registers on clk launch addr, wdata and we. Half the period is
# left to the host's clock-to-output and wire, and 50 ps is its fastest
# clock-to-output. rdata is sampled by the host's registers with the same split.

set host_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay  -clock clk -max 2000 $host_inputs
set_input_delay  -clock clk -min   50 $host_inputs
set_output_delay -clock clk -max 2000 [get_ports {rdata[*]}]
set_output_delay -clock clk -min    0 [get_ports {rdata[*]}]

# -----------------------------------------------------------------------------
# Analog controls
# -----------------------------------------------------------------------------
# The analog part samples the codes on the rising reference edge and needs
# them settled 1000 ps ahead of it, with no hold time of its own.

set codes [get_ports {pump[*] band[*] gain[*] en en_q pump_en ring_rst
                      div_rst bias_rst force_on sel cal1 cal0}]
set_output_delay -clock clk -max 1000 $codes
set_output_delay -clock clk -min    0 $codes

# The n flops change on the falling edge, half a period away from the
# counter's reload near the rising edge. They stay half-cycle paths, so no
# multicycle is set. Setup runs from the falling edge to the next rising edge
# and hold is checked against the rising edge before it.
set_output_delay -clock clk -max 1000 [get_ports {n[*]}]
set_output_delay -clock clk -min    0 [get_ports {n[*]}]

# -----------------------------------------------------------------------------
# Exceptions
# -----------------------------------------------------------------------------

# Gray count from div into clk. One bit changes per divided edge, so the
# two-flop synchroniser reads a count at most one off as long as every bit
# arrives within one div period. The crossing is bounded at that period and
# has no hold relation. Synthesis merges the top Gray bit with the binary
# count's, so the bound is set from the clock rather than from named flops.
set gray_meta [get_pins {sync.meta*/D}]
set_max_delay 1600 -ignore_clock_latency -from [get_clocks div] -to $gray_meta
set_false_path -hold -from [get_clocks div] -to $gray_meta

# rst_n asserts asynchronously and is released through reset_sync in each
# domain. Its wire to the clear pins is bounded at one div period, and it
# has no hold relation.
set_max_delay 1600 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
