# nitclk 3.0 to 4.75 GHz clock generator

## 1 Description

nitclk is an integer-N charge-pump clock generator that multiplies a 250 MHz reference by N = 12 to 19, giving 3.0 to 4.75 GHz for the general clocks of a system on chip. It is designed on ASAP7 low-threshold FinFETs at 0.7 V as a pre-layout design, with its circuits in SPICE and its control logic in SystemVerilog.

The oscillator is the replica-biased differential ring of Kim and Kim ("A 950 MHz CMOS RF Frequency Synthesizer for CDMA Wireless Transceivers", section III). Four source-coupled stages with triode PMOS loads run from tail currents that a linear voltage-to-current converter (VIC) sets from the loop filter. A replica stage holds the swing constant, so the frequency follows the tail current. The VIC's 4-bit centre current selects one of 16 bands and its 3-bit gain array trims the VCO gain. The control logic runs at the reference rate, finds the band and the gain code by counting the divided clock, sets the pump current from N and then closes the loop.

The block diagram is shown below.

```
 ref -> ref_buffer -> pfd -up/dn-> charge_pump -> loop_filter -lfp/lfn-> cal_mux -> vic -vbn-> ring (4 x ring_stage,
                       ^           pump[4:0]     (R, C1, C2)             force,sel   gain[2:0]   replica_bias, ring_start)
                       |                                                              band[3:0]       |       |
                       +-- div <- counter (TSPC) <- cml2cmos <- prescaler (CML /2/3, vbn and vbp) <---+       |
                                  n[4:0], mc                                  stage 1 -> out_buffer -> clkqp, clkqn (Q)
                                                                              stage 3 -> out_buffer -> clkp, clkn (I)
 logic (nitclk_logic, reference clock): sequencer, band search, gain trim, pump code, lock detect, registers, standby
```

The divider is a CML divide-by-2/3 prescaler followed by a TSPC program and swallow counter (N = 2M + A). The pump current is N eighths of a unit current that is referenced to a resistor of the filter's type, so the loop bandwidth holds over N and over the resistor spread.

## 2 Pins

The pins of the analog top level (subcircuit nitclk) are listed below. Every control input is driven by the logic from flops clocked at the reference.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| ref | input | reference | 250 MHz reference clock, squared by kit inverters |
| clkp, clkn | output | output clock | differential CMOS clock at N times the reference (I) |
| clkqp, clkqn | output | output clock | the same clock 90 degrees after I (Q); both low while en_q is low |
| div_out | output | divided clock | divided clock at the reference rate, through a kit BUFx2, to the logic's div input |
| n4 to n0 | input | reference, falling edge | divide ratio N, 12 to 19 |
| pump4 to pump0 | input | reference | pump current in eighths of the unit current |
| band3 to band0 | input | reference | VIC centre current (band) |
| gain2 to gain0 | input | reference | VIC gain code |
| en | input | reference | high to run, low for standby |
| en_q | input | reference | Q output buffer on; the logic holds it low while en is low |
| pump_en | input | reference | charge pump on |
| ring_rst | input | reference | ring start switch, asserted for the first 16 cycles of RESET and of a wake, low through standby |
| div_rst | input | reference | counter reset, released on a reference edge |
| bias_rst | input | reference | bias reference start-up and VIC gate-line bypass, asserted in RESET and for the 16 wake cycles |
| force | input | reference | shorts lfp to lfn and ties both to the ladder's mid tap |
| sel | input | reference | feeds the VIC from the calibration ladder instead of the filter |
| cal1, cal0 | input | reference | ladder level: 00 for 0, 01 for +Vcal, 10 for -Vcal |
| vdd, vss | supply | | 0.7 V supply and ground |

The pins of the logic (module nitclk_logic) are listed below.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| clk | input | reference | 250 MHz reference clock |
| rst_n | input | asynchronous | reset, asserted low, released through a synchroniser in each domain |
| div | input | divided clock | divided clock, counted in its own domain in Gray code |
| addr[2:0] | input | reference | register address |
| wdata[7:0] | input | reference | register write data |
| we | input | reference | register write enable |
| rdata[7:0] | output | reference | register read data, one cycle after addr |
| n[4:0] | output | reference, falling edge | divide ratio to the counter |
| pump[4:0] | output | reference | pump code |
| band[3:0] | output | reference | band code |
| gain[2:0] | output | reference | gain code |
| en, pump_en, ring_rst, div_rst, bias_rst | output | reference | enables and resets of the analog part |
| en_q | output | reference | Q output buffer enable, high while en is high and q_en is set |
| force_on | output | reference | drives force (force is a reserved word in SystemVerilog) |
| sel, cal1, cal0 | output | reference | calibration ladder controls |

## 3 Operating conditions

The operating conditions are given below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply vdd | 0.665 | 0.700 | 0.735 | V |
| junction temperature | -40 | 25 | 125 | °C |
| reference frequency | | 250 | | MHz |
| divide ratio N | 12 | | 19 | |
| output frequency | 3.0 | | 4.75 | GHz |
| load on each output | | 10 fF and one BUFx4_ASAP7_75t_L | | |

Every figure is judged at three corners, which move process, supply, temperature and the resistor and capacitor values together. Resistors and capacitors are ideal elements with a 20% spread, because the kit has none.

The output range is not reached at every crossing of these ranges. With fast transistors at 125 C and every resistor and capacitor 20% high, the highest band at its highest gain code reaches 4.61 GHz at 0.735 V and 4.53 GHz at 0.665 V at the end of the control range that the logic holds in lock, below 4.75 GHz, so N = 19 does not lock there (make crossings of 2026-12-24 on the cells of 1d0053c; open item crossing-ff-hot-rc-high). The band currents are copies of vdd over a resistor and fall by a sixth there. At -40 C with every resistor and capacitor 20% high, N = 19 locks on band 15 at gain code 7, but the logic sets cal_fail, because that band at +Vcal lies less than one N step above the target. No run of the project has measured this: it comes from the shipped logic closed around a behavioural loop on that crossing's oscillator and VIC tables, and make crossings stopped before the row calibration_clear there (open item crossing-ff-rc-high).

<!-- begin generated part corners: model/datasheet.py, from the configuration -->
Generated by model/datasheet.py from the corners of the sign-off configuration.

The corners are given below. R and C scale every resistor and capacitor of the IP, and the
wire load is placed on every local net.

| Corner | Process | vdd (V) | Temperature (C) | R scale | C scale | Wire load (fF) |
|---|---|---|---|---|---|---|
| tt | tt | 0.700 | 25 | 1 | 1 | 0.15 |
| ss | ss | 0.665 | 125 | 1.2 | 1.2 | 0.15 |
| ff | ff | 0.735 | -40 | 0.8 | 0.8 | 0.15 |
<!-- end generated part corners: model/datasheet.py -->

## 4 Register map

Every register is 8 bits wide. It is written through addr, wdata and we, and read on rdata one reference cycle after the address is set. Writes are taken from two reference cycles after rst_n rises. The registers are given below.

| Address | Register | Reset | Fields |
|---|---|---|---|
| 0 | control | 0x25 | bit 0 start, 1 standby, 2 auto-relock, 3 manual codes, 4 test preset, 5 Q output enable |
| 1 | N | 19 | 12 to 19; another value is refused, the error bit is set and N is kept |
| 2 | band | 9 | calibration result, or the code written |
| 3 | gain | 4 | calibration result, or the code written |
| 4 | pump | 19 | set to N on entering ACQUIRE unless manual codes are set |
| 5 | status | | bit 0 lock, 1 loss of lock (held until status is written), 2 cal_fail, 3 error (cleared by an accepted N), 6:4 state |
| 6 | trim target | 46 | count difference between +Vcal and -Vcal at a divide ratio of 12 |
| 7 | lock window | 1 | allowed distance of a window count from 128 |

## 5 Performance

### 5.1 Rows of the specification

Each figure is tagged by its source. Schematic figures come from transistor runs of the SPICE cells, model figures from the loop and event models fitted to the same run's transistor benches, and estimates from .noise and the ring's impulse sensitivity. The settling run has a behavioural oscillator and divider with every other loop block on transistors, so its figures are tagged model and schematic. A row marked open is listed among the project's open items with its reason. Stretch rows are printed and gate nothing.

<!-- begin generated part performance: model/datasheet.py, from signoff run on 3fee355 in its CI run (.ci/run on a clean clone), 2026-12-22 -->
Generated by model/datasheet.py from signoff run on 3fee355 in its CI run (.ci/run on a clean clone), 2026-12-22.

The table below gives every row of the specification with its limit, its figure at each
corner that the row names, its margin (distance to the nearer limit in the row's unit,
negative where the row is missed, at the corner given) and the bench and run that made it.
A dash marks a corner that the row does not name.

| Row | Limit | tt | ss | ff | Margin | Tag | Bench, run | Status |
|---|---|---|---|---|---|---|---|---|
| f_low | at most 3 GHz | 1.418 | 1.444 | 1.378 | 1.556 (ss) | schematic | blocks, direct oscillator run | met |
| f_high | at least 4.75 GHz | 6.622 | 6.287 | 6.534 | 1.537 (ss) | schematic | blocks, direct oscillator run | met |
| band_overlap | at least 25% | 73.58 | 76.63 | 71.28 | 46.28 (ff) | schematic | blocks, oscillator table | met |
| kvco_trim_highest | at most 100 GHz/V | 2.135 | 2.333 | 2.087 | 97.67 (ss) | schematic | blocks, oscillator table and trim rule | met (stretch) |
| kvco_trim_lowest | at least 0.001 GHz/V | 2.002 | 2.08 | 1.878 | 1.877 (ff) | schematic | blocks, oscillator table and trim rule | met (stretch) |
| iq_phase_spacing | at most 1 deg | not measured | not measured | not measured | not measured | schematic | blocks, oscillator | open: the quadrature output is not built yet |
| bandwidth_low | at least 6 MHz | 9.436 | 10.96 | 9.176 | 3.176 (ff) | model | blocks, fitted loop | met |
| bandwidth_high | at most 14 MHz | 10.01 | 11.83 | 9.916 | 2.173 (ss) | model | blocks, fitted loop | met |
| phase_margin | at least 50 deg | 57.05 | 53.48 | 54.25 | 3.478 (ss) | model | blocks, fitted loop | met |
| cold_lock | at most 10 us | 7.038 | 7.03 | 6.936 | 2.962 (tt) | model | blocks, event model and logic in cocotb | met |
| relock | at most 1 us | 0.488 | 0.768 | 0.364 | 0.232 (ss) | model | blocks, event model | met |
| jitter | at most 4 ps | 3.344 | - | - | 0.6565 | estimate | budget | met |
| lock_typical | at most 10 ps | 3.61 | - | - | 6.39 | model and schematic | loop, settling run | met |
| lock | at most 10 ps | 3.61 | 2.728 | 4.333 | 5.667 (ff) | model and schematic | loop, settling run | met |
| reference_spur | at most -35 dBc | - | -102 | - | 67.03 | model and schematic | loop, settling run | met |
| power | at most 20 mW | 17.03 | - | - | 2.97 | schematic | loop, transistor check | met |
| model_agreement | at most 20% | 2.922 | 3.257 | 5.826 | 14.17 (ff) | model against schematic | loop, comparison | met |
| static_phase_error | at most 20 ps | 4.782 | - | - | 15.22 | schematic | pump, 16 mismatch seeds | met (stretch) |
| logic_failures | at most 0 | 0 | - | - | 0 | model | logic, RTL around the event model | met |
| logic_cases | at least 10 | 74 | - | - | 64 | model | logic, RTL around the event model | met |
| setup_slack | at least 0 ns | 0.768 | - | - | 0.768 | layout | flow, routed logic | met |
| hold_slack | at least 0 ns | 0.0208 | - | - | 0.0208 | layout | flow, routed logic | met |
| route_violations | at most 0 | 0 | - | - | 0 | layout | flow, routed logic | met |
| divider_count | at most 0 | 0 | 0 | 0 | 0 (tt) | schematic | blocks, divider decks | met |
| divider_code_step | at most 0 | 0 | 0 | 0 | 0 (tt) | schematic | blocks, divider code step | met |
| bias_chain_jitter | at most 1.5 ps | 1.459 | - | - | 0.04136 | estimate | blocks, .noise of a ring tail | met |
| pump_balance | -2 to 2 ps | -0.1411 | - | - | 1.859 | schematic | pump, without mismatch | met |
| pump_balance_reach_low | -2 to 2 ps | -1.931 | - | - | 0.06899 | schematic | pump, without mismatch, Vd at the low end of the reach | met |
| pump_balance_reach_high | -2 to 2 ps | 1.702 | - | - | 0.298 | schematic | pump, without mismatch, Vd at the high end of the reach | met |
| cosim_cold_lock | at most 10 us | 7.056 | - | - | 2.944 | model | logic, Verilator d_cosim on the behavioural loop | met |
| power_up | at most 200 ns | 64.01 | 64.01 | 64.01 | 136 (tt) | schematic | blocks, vdd ramp | met |
| wake | at most 0.064 us | 0.02227 | 0.03771 | 0.01769 | 0.02629 (ss) | schematic | blocks, wake deck of the whole IP | met |
| standby_power | at most 0.3 mW | 0.1458 | - | - | 0.1542 | schematic | blocks, standby operating point of the whole IP | met |
| mismatch_pump_sigma_19 | at most 7% | 5.805 | - | - | 1.195 | schematic | mismatch, 64 seeds | met |
| mismatch_pump_sigma_12 | at most 7% | 6.894 | - | - | 0.1062 | schematic | mismatch, 64 seeds | met |
| mismatch_vic_sigma | at most 7% | 3.799 | - | - | 3.201 | schematic | mismatch, 64 seeds | met |
| mismatch_bandwidth_low | at least 6 MHz | 7.049 | - | - | 1.049 | model | mismatch, 64 seeds in the fitted loop | met |
| mismatch_bandwidth_high | at most 14 MHz | 11.95 | - | - | 2.054 | model | mismatch, 64 seeds in the fitted loop | met |
| mismatch_margin | at least 50 deg | 56.02 | - | - | 6.021 | model | mismatch, 64 seeds in the fitted loop | met |
| mismatch_top_band15 | at least 4.75 GHz | 6.099 | - | - | 1.349 | schematic | mismatch, 64 seeds through the ring's measured frequency | met |
| vic_reset_step | at most 1% | 0.4091 | - | - | 0.5909 | schematic | mismatch, 64 seeds | met |
| force_common_mode | -10 to 10 mV | -0.0002166 | -0.0003463 | -0.0002042 | 10 (ss) | schematic | blocks, filter under force | met |
| force_common_mode_drift | -1 to 1 mV/us | -0.0002234 | -0.0002682 | -0.00016 | 0.9997 (ss) | schematic | blocks, filter under force | met |

The goal below is a ratio of two stretch rows over every corner.

| Goal | Formula | Limit | Figure | Margin | Tag | Bench, run | Status |
|---|---|---|---|---|---|---|---|
| kvco_trim_spread | spec.kvco_trim_highest / spec.kvco_trim_lowest | at most 1.5 | 1.242 | 0.2575 | schematic | blocks, oscillator table and trim rule | met |

The figures below are printed by the benches and judged by no row. Where a bench prints
a figure more than once (the logic bench once for each oscillator table), the range is given.

| Figure | Description | Value | Unit | Tag |
|---|---|---|---|---|
| logic.cold_lock_us | cold lock, N = 19, logic in cocotb around the event model | 6.876 to 7.154 | us | model |
| logic.cosim_cold_lock_us | cold lock, N = 19, logic in ngspice through d_cosim | 7.056 | us | model |
| flow.area_um2 | area of the routed logic | 277.2 | um2 | layout |
| flow.power_mw | power of the routed logic | 0.14 | mW | layout |
<!-- end generated part performance: model/datasheet.py -->

### 5.2 Jitter by source

The jitter row is broken down by source below, from the budget bench of the same run at tt. Every line is an estimate from .noise at fixed bias points and the ring's impulse sensitivity, shaped by the loop fitted in the same run and integrated from 10 kHz to 100 MHz.

| Source | N = 12 | N = 19 |
|---|---|---|
| ring, thermal and flicker | 2.26 and 0.33 ps | 1.46 and 0.30 ps |
| bias chain (band reference, VIC, tail mirrors) | 1.31 ps | 0.89 ps |
| replica amplifier and vref | 1.79 ps | 1.34 ps |
| pump, detector and reference buffer | 0.10, 0.12 and 0.05 ps | 0.07, 0.11 and 0.04 ps |
| filter resistor | 0.57 ps | 0.32 ps |
| divider | 0.16 ps | 0.11 ps |
| root sum square | 3.25 ps | 2.22 ps |

### 5.3 Logic

The logic's figures from the flow bench of the same run are given below. The routed logic is timed with the kit's slow and fast libraries, parasitics from the platform's RCX rules and a derate of 1.05 late and 0.95 early. Power is at the slow corner with both clocks at 250 MHz.

| Figure | Slow corner | Fast corner |
|---|---|---|
| worst setup slack | 0.766 ns | 0.878 ns |
| worst hold slack | 0.033 ns | 0.021 ns |
| routing and antenna violations | 0 | |
| standard cells, area | 2334 cells, 284.6 um2 | |
| power | 0.146 mW | |

The logic adds 0.146 mW to the 16.3 mW that the analog blocks draw in lock at N = 19 and tt. In the same run, the logic built by Verilator and run in ngspice through d_cosim locked the behavioural loop of the tt table from reset in 7.056 us at N = 19, on band 10 and gain code 6, the same time and codes as the cocotb bench around the event model.

## 6 Changes from the original design

The changes from the 0.8 um, 5 V synthesizer of Kim and Kim are given below with their reasons.

| Original | nitclk | Reason |
|---|---|---|
| 950.4 MHz from a 13.2 MHz reference, divide by 72 | 3.0 to 4.75 GHz from 250 MHz, N = 12 to 19 | a system clock taken from a shared reference |
| CML divide by 72 | CML divide by 2 or 3 followed by a TSPC counter | a programmable ratio at low power |
| fixed centre current | 4-bit band | the corners are covered at 0.7 V while the VCO gain stays narrow |
| 3-bit gain chosen at test | gain trimmed by a search in the logic | VCO gain held within 1.5 to 1 with no test step |
| fixed pump current | pump current in eighths of N, referenced to a resistor of the filter's type | bandwidth that does not move with N or with the resistor spread |
| 50 Ohm output driver | CMOS output buffer | the load is on chip |
| 50 Ohm I/Q drivers off chip | CMOS I and Q buffers on chip, with a Q enable | the quadrature clock is used on chip, and a system that needs one clock does not pay for two |

## 7 Integration notes

### 7.1 Supply and reference

nitclk runs from one 0.7 V supply. The reference must be a 250 MHz clock, which kit inverters square before the detector.

### 7.2 Output loading

Each of clkp, clkn, clkqp and clkqn drives 10 fF and one kit BUFx4_ASAP7_75t_L, the load that every bench places on them. A heavier load must be buffered, and the I and Q loads must be equal to keep the spacing.

### 7.3 I and Q outputs

The Q output (clkqp, clkqn) is the output clock 90 degrees after I (clkp, clkn). I is buffered from ring stage 3 and Q from stage 1 with its inputs crossed, through the same out_buffer cell. The stages are loaded in pairs, so that the spacing is the same from I to Q as from Q to I: stage 0 carries the start switch and stage 2 a copy of its drains held off, and stage 1 carries the prescaler and stage 3 a copy of the prescaler's clock buffer (clock_load). Bit 5 of the control register (q_en, set after reset) enables the Q buffer through en_q. With it clear the Q buffer draws no current and clkqp and clkqn rest low. Standby turns off both buffers.

The spacing and the duty cycles at 3.0 and 4.75 GHz are given below, from the block bench's vco runs at the codes and Vd that give those frequencies (row iq_phase_spacing, at most 1 degree from 90 at every corner, CI run of 5c5a0f7). The spacing is taken over 24 cycles of each output, and the duty cycle is the worst of those cycles.

| Corner | Frequency | Spacing (deg) | Largest departure from 90 (deg) | Duty I | Duty Q |
|---|---|---|---|---|---|
| tt | 3.0 GHz | 89.88 | 0.13 | 0.500 | 0.500 |
| tt | 4.75 GHz | 89.95 | 0.06 | 0.500 | 0.500 |
| ss | 3.0 GHz | 89.95 | 0.06 | 0.500 | 0.500 |
| ss | 4.75 GHz | 89.96 | 0.05 | 0.500 | 0.500 |
| ff | 3.0 GHz | 89.81 | 0.21 | 0.500 | 0.500 |
| ff | 4.75 GHz | 89.94 | 0.07 | 0.500 | 0.500 |

Under mismatch the spacing is far wider. Over 16 fixed seeds at tt and 4.75 GHz the worst seed departs 25.6 degrees and the duty cycles spread from 0.38 to 0.61 (same run), against the 2 degrees of the row iq_mismatch_spacing, which is open (doc/notes/iq.md, section 4). A system that needs quadrature to a degree must calibrate it. At 4.75 GHz the Q buffer draws 0.17 mW at tt, 0.13 mW at ss and 0.22 mW at ff, and clearing q_en saves it.

### 7.4 Start-up and sequence

After rst_n rises the logic runs the sequence below on its own, in reference cycles of 4 ns.

| State | Action | Cycles | Time |
|---|---|---|---|
| RESET | ring_rst for the first 16 cycles, bias_rst, div_rst and force asserted, preset codes (band 9, gain 4, pump 19, N 19) | 64 | 256 ns |
| BAND | successive approximation of the band at Vd = 0, then a count of the band above, keeping the nearer | 720 (576 when band 15 is reached) | 2.88 us |
| TRIM | successive approximation of the gain code from counts at +Vcal and -Vcal with N = 12 | 864 (1152 when no gain bit stays) | 3.46 us |
| ACQUIRE | pump code set to N, counter reset for 16 cycles, then the pump enabled and force released | 200 | 0.8 us |
| LOCK | lock flag set after two windows of 128 cycles within the lock window | runs on | |
| STANDBY | en, pump_en, ring_rst and bias_rst low, force and div_rst asserted, codes kept; on waking en rises with ring_rst and bias_rst for 16 cycles | as long as standby is set, then 16 | 64 ns to wake |

Power-up is covered by RESET. From vdd at 95% of its value, the ring's swing reached half its settled value in 64 ns at every corner, inside the 256 ns of RESET (the run of section 5). The cold lock at N = 19, to a phase error held under 10 ps, took 6.88 to 7.15 us over the corners in the same run.

A new N by one step inside the held band's reach keeps band and gain and relocks from the locked state. Any other N reruns BAND and TRIM. Loss of lock is raised when the running totals of reference and divided edges since lock differ by 2, and with auto-relock set and manual codes clear the logic reruns BAND. Calibration fails (cal_fail) only when the target lies outside the final band's reach less one N step, and the nearest codes are then kept.

The logic's div input is connected to div_out. The counter's reset asserts at once and is released on a falling edge of the counter's own clock, so its first divided period is whole at every phase of the release (rows divider_release_extra_edges and divider_release_miscounts).

### 7.5 Standby

Setting the standby bit stops every block that draws current in lock: the VIC's output path, the replica amplifier and output stage, the ring's tails, the prescaler's converter (en) and the pump (pump_en). Every code is kept, force holds the filter at the ladder's common mode, and the filtered gate lines keep their charge: bias_ref keeps running, and the VIC's reference pair runs on a keeper of a fifth of its current, which holds pbias near its level. The IP's supply current in standby, an operating point of the whole IP in the standby state, is 0.146 mW at tt, 0.159 mW at ss and 0.199 mW at ff (block bench, dev runs of 2026-12-21; row standby_power, at most 0.3 mW at tt). On waking, en rises with ring_rst and bias_rst for 16 cycles: the replica and tails restart on a held ring, and the VIC's bypass returns its gate line to the whole pair's level. vbp, the replica's tail current and the held swing were within 1% of their running levels 22 ns after the wake at tt, 38 ns at ss and 18 ns at ff after 10 us of standby (wake deck of the whole IP, without mismatch, same runs), inside the 64 ns of the wake cycles. The logic then enters ACQUIRE, or BAND when N has moved outside the held reach.

### 7.6 Test preset

Bit 4 of the control register makes the logic enter LOCK straight from RESET with the codes held in the registers, so that a transistor loop can start in lock.

### 7.7 Pre-layout status

Every figure is pre-layout. Each local net carries an estimated wire load of 0.15 fF, and no analog block is drawn on ASAP7. The layout step therefore reruns the bench of every analog row with every local net's wire load doubled to 0.3 fF, and its table gives each row's figure and margin at both loads. That sweep ran on the cells of 0d49a9a, before the buffer of div_out was added, and covers neither the flow nor the d_cosim rows. In that sweep no met row moved by more than 0.52 ps of lock error, 0.13 MHz of bandwidth or 0.12 deg of margin, apart from the static phase error (6.67 to 8.69 ps, a stretch row). Two cases at ss did not hold with doubled loads, both from a runt first divided edge after the counter starts: the divider deck at 1.1 times the top of band 15 miscounted once, and the loop bench stopped at its free run, so lock, spur and model agreement were not measured at ss. A deck that releases the counter at eight phases of one prescaler period found an extra divided edge at the release at tt with 0.15 fF too (dev run of 2026-12-22). The counter's reset is now released on a falling edge of its own clock, and every deck that holds the counter starts from a solved operating point. The release deck found no extra edge and no miscount at tt, ss and ff with 0.15 and 0.3 fF at N = 16 and 19 (dev runs of 2026-12-22), and the sweep has not been rerun on that counter. The crossings of the supply, temperature and passive ranges ran on the cells of 1d0053c on 2026-12-24 (doc/crossings.md), and none of the six gave its block rows; section 3 names the one where the output range is not reached, and the open items crossing-ss-cold, crossing-ff-rc-high, crossing-ss-rc-low, crossing-ff-hot-low and crossing-ff-hot-rc-high give the others.

The kit's model cards carry no noise parameters, so the flicker noise of every device comes from the transistor model's default coefficients. With every flicker part scaled by 0.1 and by 10, the jitter estimate at N = 12 is 3.25 and 4.13 ps against 3.34 ps (budget bench at tt in the release run on dc39f25, 2026-12-22), so at ten times the defaults it would miss the 4 ps row by 0.13 ps.

### 7.8 Matching

The pump current has no trim, so the loop's bandwidth and margin follow the matching of the reference and its copies. The mismatch bench draws the specification's mismatch model over fixed seeds at each corner, 64 at tt (seeds 1001 to 1064) and ss (2001 to 2064) and 256 at ff and -40 C (3001 to 3256). Each sigma is judged as its one-sided 95% chi-square bound, and the loop as the corner's fitted loop with the pump current three bound sigmas either side, at both ends of the trimmed VCO gain. The figures below are from dev runs of the mismatch bench of 2026-12-23 on the cells of this release's pump, before commit.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| pump current at code 19, bound on sigma | at most 7% | 7.42% (open) | 5.35% | 7.71% (open) |
| pump current at code 12, bound on sigma | at most 7% | 8.17% (open) | 5.31% | 8.13% (open) |
| VIC output at band 15, bound on sigma | at most 7% | 4.43% | 2.90% | 5.15% |
| loop bandwidth at three sigma | 6 to 14 MHz | 6.45 to 13.16 MHz | 8.06 to 13.22 MHz | 6.62 to 12.55 MHz |
| phase margin at three sigma | at least 50 deg | 54.6 deg | 50.7 deg | 51.2 deg |
| pump common mode, sigma and worst seed | | 8.4 and -27.5 mV | 8.3 and -28.8 mV | 8.6 and -31.1 mV |
| least pump unit headroom at the reach, worst seed | at least 0 mV | 99.1 mV | 53.3 mV | 126.0 mV |
| VIC keeper step, sigma | | 1.97 mV | 2.02 mV | 2.03 mV |

The top of band 15 stays at or above 6.19 GHz over the tt seeds, with the ring and replica themselves drawn without mismatch (about 1.7% of a 3.0% sigma at tt is left out), and the VIC's centre current after RESET lies within 0.40% of its level in RESET on every tt seed. These are rows of the project's own (mismatch_*, vic_reset_step). The pump current's bound at tt and ff is open in signoff/pending.

The pump's units run at 24 fins and l = 80n per 3.75 uA, and between pulses each unit's current flows into a node that a follower holds at its output's voltage, so an output switch closes on a node already at the filter's level. Without mismatch the pump's offset of zero charge at code 19 and tt is -0.14 ps at Vd = 0, -2.16 ps at -0.228 V and +1.91 ps at +0.228 V, the ends of the reach that the logic holds (rows pump_balance, pump_balance_reach_low and pump_balance_reach_high, pump bench, dev run of 2026-12-23); the low end is open. At ss and 125 C the ends of its reach give -2.97 and +2.71 ps (dev run of 2026-12-22), where no row judges them. The worst of 16 mismatch seeds stands at 4.78 ps (static_phase_error).

## 8 Plots

The tuning curves of every band at gain code 4 are shown below at tt, ss and ff, over the differential filter voltage Vd. The grey band is the output range of 3.0 to 4.75 GHz. They are drawn from the oscillator tables that model/oscillator.py wrote in runs of the block bench of 2026-12-21 (tt on 3594321, ss and ff on 4332f4d), and the runs are named at the foot of the figure.

![Tuning curves at tt, ss and ff](tuning_curves.png)

The lock transient below is the phase error of the settling run at tt and N = 19 after a 100 ps reference step, from the loop bench of the run of section 5.

![Lock transient at tt](lock_transient.png)

The phase noise at N = 12 by source is shown below, an estimate from the budget bench at tt, with a total of 3.25 ps rms. Drawn again from the budget bench of the run of section 5, it is the same picture to the pixel as the one drawn from a dev run on 3594321.

![Phase noise by source](phase_noise.png)
