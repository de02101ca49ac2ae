# Behavioural loop

## 1 Design

The behavioural loop closes nitclk on models of its blocks, so that topology, signs and timing are proven before the transistor blocks are swapped in. Each block is a subcircuit in benches/behavioural/ whose ports follow the transistor cell, so a swap changes the instance line only. The oscillator is the Verilog-A module model/vco.va, compiled by OpenVAF to build/model/vco.osdi and loaded by the run's .spiceinit (`osdi` in [spice] of the signoff configuration). The divider and the PFD are XSPICE, and the pump is a pair of B-sources.

The oscillator is a two-integrator quadrature oscillator with amplitude control. Its frequency is f0 + kvco times the differential control voltage, clipped at vd_min and vd_max and passed through a first-order pole for the replica-bias loop. The operating point of such an oscillator is its unstable centre, so a pull towards x = 1 that fades with a 3 ps time constant sets the starting phase. Only ddt, $abstime and continuous functions are used.

## 2 Blocks

The ports and parameters of the behavioural blocks are listed below. Every XSPICE delay is set, and vss must be the ground node because the bridges are referred to it.

| Subcircuit | Ports | Parameters (default) |
|---|---|---|
| oscillator_behavioural | lfp lfn outp outn vdd vss | f0 (4.6425 GHz), kvco (2.15 GHz/V), vd_min (-0.25 V), vd_max (0.25 V), pole_hz (100 MHz), vhigh (0.7 V), swing (0.25 V) |
| divider_behavioural | clkp clkn n4 n3 n2 n1 n0 div vdd vss | latency (60 ps) |
| pfd_behavioural | ref div up upb dn dnb vdd vss | reset_width (50 ps) |
| charge_pump_behavioural | up upb dn dnb pump4 pump3 pump2 pump1 pump0 en iref lfp lfn vdd vss | unit (30 uA) |
| loop_filter_behavioural | lfp lfn vdd vss | none (4.7 kOhm, 24 pF, 1.0 pF, scaled) |

The divider is a 5-bit down counter of d_dff flops that counts N to 1 and reloads the code n[4:0]. Its latency runs from the zero crossing of outp - outn to div at vdd/2. The PFD is a d_dff pair reset by an AND, and reset_width is the time that up and dn overlap. The pump drives Icp = unit times pump/8 into lfp and out of lfn while up is high, and the reverse on dn. It ignores upb, dnb and iref. A common-mode hold of 100 MOhm from each of lfp and lfn to vdd/2 stands in for the CMFB. The outputs of oscillator, divider and PFD are CML and rail levels as in the transistor cells.

## 3 Loop run

benches/loop_behavioural.sp runs N = 19 with f0 set so that 4.75 GHz falls at Vd = 0.05 V. The filter starts at vd0 = 0.05 V and the counter starts at its terminal count, so the first VCO edge gives the first div edge. The reference (250 MHz, 30 ps edges, 50 Ohm) has its first edge at t_first = 233 ps to meet that div edge. The pump is enabled half a cycle before the ninth reference edge, from which on every reference edge is 100 ps late. The run stops at 640 ns (160 reference cycles) with trap and a 1 ps maximum step.

The deck prints phase_error_K_ps (div edge minus ref edge at the PFD inputs, reference cycle K) and lock_error_ps (largest magnitude over cycles 121 to 160). It writes v(ref), v(div) and v(lfp)-v(lfn) to loop_behavioural.txt in the run folder. A cycle whose measure fails keeps a sentinel of 1 s, which no limit passes.

The results at each corner are listed below (phase error in ps, pole_hz = 100 MHz). The linear model (model/loop.py) gives a crossover of 5.86 MHz, a closed-loop bandwidth of 9.86 MHz and a phase margin of 59.5 degrees for this loop at tt, and its phase-step response agrees with the tt run within 3 ps at every listed cycle.

| Cycle | tt | ss | ff |
|---|---|---|---|
| 8 (before the step) | 2.5 | 2.5 | 2.5 |
| 9 | -97.5 | -97.5 | -97.5 |
| 12 | -67.5 | -67.5 | -69.5 |
| 16 | -24.5 | -19.5 | -30.5 |
| 24 | 11.5 | 13.5 | 11.5 |
| 32 | 16.5 | 12.5 | 23.5 |
| 48 | 10.5 | 7.5 | 13.5 |
| 64 | 5.5 | 5.5 | 3.5 |
| 96 | 1.5 | 2.5 | 0.5 |
| 160 | -0.5 | -0.5 | -0.5 |
| lock_error_ps | 0.5 | 1.5 | 0.5 |

The pump unit is not scaled with the corner here, so ss and ff differ from tt only through R, C and vdd. A run takes 12 to 15 s of CPU (ngspice Total analysis time).

## 4 Design failures and simulator faults

### 4.1 XSPICE refuses delays under 1 ps

Cause. The first hand run of benches/loop_behavioural.sp at tt, cut to 60 ns, warned "Value 1e-15 below limit 1e-12 for parameter 'rise_delay'" for every bridge and flop. XSPICE digital models hold a floor of 1 ps on each delay, and d_dff adds its rise_delay or fall_delay to clk_delay and reset_delay, so a flop's delay is the sum of the two.

Fix. Every rise_delay and fall_delay is 1 ps and the flops use 9 ps, so each switches in 10 ps. The divider latency and the PFD reset width take off these fixed parts, and the same deck at tt with added measures shows a latency of 60.2 ps and an up pulse of 50 ps after the step.

### 4.2 pre_osdi does not search the source path

Cause. In a deck of the oscillator alone, `pre_osdi build/model/vco.osdi` in the control section failed with "Error opening osdi lib". ngspice resolves that path against the deck's own folder, which is the run folder under build/sim, and not against sourcepath as .include does.

Fix. The deck does not load the model. The run's .spiceinit does, through `osdi = ["build/model/vco.osdi"]` in [spice] of the signoff configuration, or an `osdi` line in the local .spiceinit of a hand run.

### 4.3 Figures printed after rusage are dropped

Cause. The first run of benches/loop_behavioural.sp through `signoff sim` at tt ended with "no line 'name = number' was printed", though the log held every figure. model/spice.py reads figures only ahead of "Total DRAM available", which rusage prints, and rusage came first in the control section.

Fix. rusage is the last command of the control section. It still prints the analysis time that the runner checks.

### 4.4 Trapezoidal integration slows the oscillator

Cause. The deck of the oscillator alone at Vd = 0.05 V ran at 4.74964 GHz with a 1 ps maximum step and 4.74854 GHz with 2 ps, against 4.75 GHz. Trap lags the phase of an undamped oscillator by (w h)^2/12 a step.

Fix. The loop runs with a 1 ps maximum step (75 ppm). The loop absorbs the rest as a 0.17 mV shift of Vd, and before the step the phase drifts by 2 ps over the eight open-loop cycles.

### 4.5 adc_bridge switches on time points

Cause. Every phase error of the loop run comes in steps of 1 ps (for example 0.5, 1.5 and 2.5 ps). adc_bridge switches at the first time point past its threshold and does not interpolate the crossing, so div edges fall on the 1 ps grid of the run.

Fix. None is needed for a lock limit of 10 ps. The figures are read to a resolution of 1 ps, and a finer one needs a smaller maximum step.
