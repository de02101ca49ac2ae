# Design notes: bias chain of the ring tails

## 1 Noise of the tail current

The ring's frequency follows its tail current, so every device between the last filter of the bias chain and the ring tails adds jitter in proportion to its relative current noise. benches/tail_noise.sp runs a .noise of one ring tail's drain current over the whole chain (bias_ref, cal_mux, vic, vbn) with the ring, its replica and the prescaler hanging on vbn. The probe tail is a copy of a ring tail (192 fins, l=40n, when this section was written; 384 fins since the ring stages were doubled) with its drain held at the ring's mean tail-node level from the vco bench. model/noise.py turns the spectrum into rms jitter from 10 kHz to 100 MHz through the loop's error transfer at tt (pump current 4.73 uA times N, 4.7 kOhm, 24 pF, 1.1 pF, 1.98 GHz/V, 100 MHz replica pole). The chain total leaves out the probe itself (ring noise) and the bench's two 4.7 kOhm filter resistors (filter noise).

The operating points are given below. alpha is d ln f / d ln I, taken from two band codes of the vco bench at tt with the tail currents that benches/tail_noise.sp prints at the same codes (bands 2 and 3 for N = 12, bands 8 and 9 for N = 19, first-cut vic). The same alpha is used after the mend, because the ring is unchanged. After the mend the N = 19 point is set 0.01 V above band 9's 4.731 GHz with the measured 1.98 GHz/V.

| N | Band | Vd (V) | Frequency (GHz) | Tail current (mA) | alpha |
|---|---|---|---|---|---|
| 12 | 3 | -0.035 | 2.985 before, 3.004 after | 0.705 before, 0.701 after | 0.746 |
| 19 | 9 | +0.03 before, +0.01 after | 4.744 before, 4.75 after | 1.309 before, 1.288 after | 0.740 |

The jitter by device is given below, from benches/tail_noise.sp at tt (before: the first-cut vic with its 1 to 16 output diode; after: the mended vic). Only devices above 0.5 ps in one of the four runs are listed.

| Device | Function | N = 12 before | N = 19 before | N = 12 after | N = 19 after |
|---|---|---|---|---|---|
| chain total | | 22.0 | 17.6 | 6.95 | 3.93 |
| vic N2 | reference PMOS diode | 8.91 | 8.22 | 0.08 | 0.08 |
| vic N1 | reference NMOS mirror | 8.34 | 7.69 | 0.10 | 0.09 |
| bias_ref N11 | output diode | 8.00 | 7.38 | 0.09 | 0.09 |
| bias_ref N10 | output mirror | 7.69 | 7.09 | 0.08 | 0.07 |
| bias_ref R5 | output filter resistor | 4.80 | 4.43 | 0.19 | 0.17 |
| vic N8, N9 | input pair tails | 4.96, 4.95 | 2.58, 2.51 | 2.49, 2.48 | 1.31, 1.27 |
| vic N13, N14 | pair drain diodes | 4.93, 5.09 | 2.58, 2.58 | 2.47, 2.55 | 1.30, 1.32 |
| vic N15, N16 | difference copies | 3.44, 3.52 | 1.82, 1.78 | 1.73, 1.77 | 0.92, 0.91 |
| vic N17, N18 | difference flip mirror | 3.31, 3.33 | 1.67, 1.66 | 1.66, 1.67 | 0.86, 0.85 |
| vic N28 | vbn output diode | 4.15 | 2.75 | 2.08 | 1.39 |
| vic N19 | centre current, band 0 part | 3.33 | 1.71 | 1.67 | 0.87 |
| vic N20, N21, N23 | band cells | 1.61, 2.26, 0.02 | 0.83, 0.01, 2.33 | 0.81, 1.14, 0.03 | 0.42, 0.01, 1.18 |
| vic R1 | gain array, fixed part | 1.99 | 1.02 | 1.00 | 0.52 |
| vic R5 | gate line filter resistor | | | 0.96 | 0.90 |
| probe tail (left out) | ring tail | 1.08 | 0.75 | 1.08 | 0.75 |

The first cut was 22 ps at N = 12 against the 1.5 ps line. The four devices ahead of the old filter point were the largest single sources at about 8 ps each. The mended chain is 6.95 ps at N = 12 and 3.93 ps at N = 19, so the 1.5 ps line is still not met. What remains is white noise of devices in the VIC's output path. N = 12 is the worse case, because the difference path runs at a fixed current while the tail current is about half that of N = 19.

## 2 Mend of the VIC

The centre current is now filtered at the VIC's own gate line. The PMOS copies (the centre current and the pair's tail bias) sit on pfilt, which is fed from pbias through 500 kOhm with 10 pF to vdd (a 32 kHz corner at tt). A transmission gate bypasses the resistor while rst is high, and a reference copy at eight times the current with a matching PMOS diode joins pbias during rst, so that the 10 pF follows pbias quickly after power-up. The rst port is tied to bias_rst at the top level.

The output path now runs four times the first-cut current. The vbn diode is 48 fins, so the ring tails copy it 1 to 4, and the centre current, the input pair, its tails, the gain array and the difference mirrors were all scaled by four in fins and current (the resistors by a quarter). The band step, the VCO gain and the input range are therefore unchanged. The figures at tt are given below, from the vco bench (gain 4) and benches/tail_noise.sp.

| Figure | Run | Before | After |
|---|---|---|---|
| band 0, Vd = 0 | vco, tt | | 2.111 GHz |
| band 8, Vd = 0 | vco, tt | 4.432 GHz | 4.475 GHz |
| band 9, Vd = 0 | vco, tt | 4.685 GHz | 4.731 GHz |
| band 15, Vd = 0 | vco, tt | | 6.115 GHz |
| band step 8 to 9 | vco, tt | 253 MHz | 255 MHz |
| VCO gain, band 9, Vd = -0.1 to +0.1 V | vco, tt | | 1.98 GHz/V |
| VIC power, band 3 (N = 12) | tail_noise, tt | | 0.32 mW |
| VIC power, band 9 (N = 19) | tail_noise, tt | | 0.43 mW |
| VIC power, band 15 | tail_noise, tt | | 0.52 mW |

The band 0, 8 and 9 figures and the gain were taken with 2-fin bypass gates. With the final 32-fin gates band 9 gives 4.714 GHz (vco, tt), 0.35% lower, probably from off-state leakage of the gates into pfilt across the 500 kOhm. Leakage is far higher at ss and 125 C, so the centre current's shift there must be checked once the vco bench has an operating point at ss.

Every white source of the chain scales as one over the square root of the current that the whole output path runs at. Reaching 1.5 ps at N = 12 by scaling alone would take about 21 times the present current (about 7 mW in the VIC at band 3), far beyond its 1.5 mW budget. Closing the line needs a quieter circuit, not more current: the input pair's tails and drain diodes run in weak inversion, where a device's current noise is largest for its current, and the vbn diode must match the ring tails' density, so its noise is set by the tail design in cells/ring_stage.sp.

## 3 Failures met

### 3.1 Filter resistor noise

The gate line filter was first 1 MOhm with 2 pF (80 kHz). benches/tail_noise.sp at tt gave 3.34 ps at N = 12 from that resistor alone, because the PMOS copies behind it run in weak inversion with a high gm per ampere and the resistor's noise above the corner falls only as fc/C. The capacitor was raised to 10 pF.

### 3.2 Operating point lost on the vco bench

With 2 MOhm and 10 pF the vco bench at tt (band 9) stopped with "Transient op failed" after gmin and source stepping. The same deck converged with 1 kOhm or 500 kOhm in place of 2 MOhm. Gate leakage through the resistor also moved vbn by about 3 mV at 2 MOhm. The resistor is now 500 kOhm with 10 pF.

### 3.3 Slow reference start

bias_ref reached only 0.8 nA at 100 ns and 9.8 uA at 500 ns after a 0.5 ns vdd ramp at tt with rst high, and 0.56 uA at 500 ns with rst low. Three causes were found, and each was fixed:

1. vset rose with a time constant of 86 ns (1 pF on 86 kOhm), and the amplifier stayed nearly off until it arrived. The capacitor is now 0.1 pF.
2. The amplifier slewed the 2.5 pF on gate (bypass on) with its 5 uA tail. A 32-fin PMOS (N14) from gate to vss with its gate on sense now pulls gate down while sense is low and turns off once sense rises above gate. An NMOS from gate to sense, tried first, fed its own current into R4 and stalled near 4 uA, and 8 fins stopped 0.2 V short of the settled gate.
3. The 2-fin bypass gates had only about 0.35 V of drive at the gate level, and C3 followed gate with a time constant near 200 ns. They are now 16 fins in bias_ref and 32 fins in vic.

In a scratch run of bias_ref alone from a 10 ns ramp with rst high, the output mirror gave 9.3 uA at 50 ns at tt (9.84 uA settled) and 7.6 uA at 100 ns at ss.

### 3.4 Ring dead or slow after power-up

The first benches/power_up.sp ramped vdd in 10 ns with bias_rst high, released ring_rst 40 ns after vdd reached 95% and ran to 70 ns. It failed at every corner, for causes outside the bias chain:

1. The replica's vref is not ready. cells/replica_bias.sp filters vref with 10 pF on 24.6 kOhm, a time constant of 246 ns, with no bypass. In a tt run 45 ns into the ramp vref was 0.059 V of its 0.39 V, vbp sat at 0 V, and the ring was dead. Later the ring runs with the loads not yet regulated (1.11 V differential swing at 1.57 GHz at tt at 70 ns).
2. The ring starts without a kick. While ring_rst is high the stages carry almost no current, so the pull-up of ring_start leaves no imbalance to release, and the ring grows from numerical noise (about a doubling a nanosecond at ss).

A scratch copy with the replica's 10 pF at 1 pF (bench released at the same time) started at tt with a 364 mV settled swing, but at 3.02 GHz against 4.475 GHz on the vco bench, because the VIC was still settling 20 ns after the release. At ss it was still growing from numerical noise at 70 ns.

### 3.5 Kit inverter in the power-up bench

The first power-up bench squared the codes and ring_rst with kit inverters fed from a ramping supply. The ff run stopped with "Timestep too small" in the ring_rst inverter at 67.3 ns, and the tt run with a 10 ps step limit stopped at 88.7 ns in a code inverter. The codes and ring_rst are now PWL sources that follow the ramp, with a 20 ps edge on ring_rst, and the step limit is 5 ps. The ff run still stopped at 67.3 ns, which pointed to the unregulated ring rather than the bench.

### 3.6 VCO gain lost with the 1 to 1 copy

With the difference copied 1 to 1 and the gain array halved, the VCO gain at code 4 fell from 1.98 to 1.64 GHz/V (vco, tt, band 9, Vd = -0.1 to +0.1 V). The pair's own source resistance (about 0.8 kOhm a side at 40 uA) is a larger part of the halved array. The array was scaled to 0.83 of that value (R1 14.5 kOhm), which gives 1.91 GHz/V.

### 3.7 Pair headroom with degenerated diodes

With 1.25 kOhm under the 512-fin diodes, the pair's high side at ss (band 0, gain 7, Vd = +0.25 V) kept only 0.080 V from drain to source, against 0.096 V in the VIC of section 2 (.op of benches/tail_noise.sp, ss). The diode then carries 73 uA and drops 0.09 V across its resistor. The resistors are now 625 Ohm, which gives 0.116 V there.

### 3.8 Flip mirror headroom at the lowest vbn

With 2.5 kOhm under N17 and N18, N18 kept only 0.076 V from drain to source at ss (band 0, gain 7, Vd = -0.25 V), where it sinks 73 uA and vbn is at 0.254 V. The resistors are now 1.25 kOhm, which gives 0.176 V there and 0.1 ps more jitter at N = 12.

### 3.9 pfilt short of its level at the end of RESET

With R5, C20, the bypass and the reset boost all scaled by ten (the boost at 70 times the reference), pfilt was still 1.43 mV from its level at the end of RESET at ss (265.5 ns, against 0.65 mV with the VIC of section 6), because the reference's own 10 uA does not grow with C20. The boost is now 100 times the reference, which leaves 0.18 mV. The figures come from a copy of benches/power_up.sp at ss run to 330 ns with bias_rst high throughout (development runs on 2026-12-21).

### 3.10 Boost leakage into pbias at ss

Out of reset the boost of section 7 was first held off by N46 and N48 alone, scaled to 200 fins each. At ss and 125 C the diode half N47, still on with its gate at pbias, drove its drain up, and N48's leakage from there into pbias left the probe tail at 1.277 mA at band 15, against 1.346 mA with the boost removed (.op of benches/tail_noise.sp, ss, development runs on 2026-12-21). Gating N45 and adding a header to N47 did not help, because N48 still had N47's leakage behind it. N45 and N47 now take their gates from iref and pbias through 1-fin transmission gates that open out of reset, and they are turned off there, while boostn is pulled to vdd and boostp to vss. N46 and N48 then sit in deep cut-off, and the probe tail carries the same current with and without the boost (1.350 and 1.351 mA in the final VIC).

## 4 Power-up results

The first power-up bench, which released the ring 40 ns after the ramp, failed at every corner (section 3.4). With the replica's vref bypass and the reset kick of ring_start, benches/power_up.sp passes at tt, ss and ff, and its figures are kept in doc/notes/power_up.md (section 3, and section 5 for the VIC of section 7).

The bias chain itself settles well inside RESET. With the reference filter bypassed, benches/bias_ref.sp at tt gives 9.84 uA, the same as before the start-up path was added, and bias_ref draws 42 uA.

## 5 Other corners

On the vco bench (band 8, gain 4) the ff run oscillates at 4.464 GHz, and the ss run has no operating point ("Transient op failed" after gmin and source stepping), as before the mend.

## 6 Quieter VIC output path

After the mend of section 2 the chain was 6.95 ps at N = 12 and 3.93 ps at N = 19, almost all of it white noise of the VIC's output path. Three changes were made in turn, each kept, and each measured with benches/tail_noise.sp at tt at both points (jitter through model/noise.py, alpha as in section 1). The figures below are the chain totals.

| Attempt | Change | N = 12 (ps) | N = 19 (ps) |
|---|---|---|---|
| 0 | mended VIC of section 2 | 6.95 | 3.93 |
| 1 | source degeneration of every PMOS on pbias and pfilt, and of the flip mirror | 6.37 | 3.53 |
| 2 | difference copied 1 to 1, gain array at half the resistance | 4.23 | 2.51 |
| 3 | diode and copy PMOS widened by four and degenerated | 4.00 | 2.41 |
| final | attempt 3 with half the degeneration on N13 to N18, the gain array at 0.83 of attempt 2, operating points reset | 4.20 | 2.43 |

Attempt 1 placed a source resistor of 80 kOhm over the fin count on every PMOS of the reference line (0.1 V at 1.25 uA a fin) and 0.1 V on N17 and N18. The centre copies and the flip mirror fell to about two thirds of their noise, because the resistors' own 4kT/R remains and is about half of the bare device's noise at a 0.1 V drop. The pair tails and diodes were untouched and still near 2.5 ps each at N = 12.

Attempt 2 moved the gain of the difference path from the mirror into the pair. The copies N15 and N16 are now the size of the diodes, the flip mirror carries 40 uA, and the gain array has half the resistance, so the pair carries twice the signal current for the same output. The tails and diodes enter vbn at unity instead of twice their noise current, and the copies carry half the standing current. This was the largest single step.

Attempt 3 degenerated N13 to N16 by 0.05 V (1.25 kOhm). Headroom for that was made by widening them to 512 fins, which lowers the diode drop by about 50 mV in weak inversion and keeps the pair drains near 0.45 V at tt. The devices fell to 0.5 ps, but the four resistors add about 0.87 ps each at N = 12, so the gain was small. The final 625 Ohm (section 3.7) leaves the resistors' noise as it was, because gm times R is near 1 in both cases, while the devices rise to 0.7 ps. The flip mirror's resistors were also halved (section 3.8). The final chain is therefore 0.2 ps worse at N = 12 than attempt 3.

Attempt 2 also lowered the VCO gain at code 4, and attempt 3 cost pair headroom at ss. Both were mended before the final figures (sections 3.6 and 3.7).

The jitter by device is given below (ps, benches/tail_noise.sp at tt, before: attempt 0, after: final). The final points are band 3 at Vd = -0.016 (tail current 0.696 mA) and band 9 at Vd = +0.075 (1.305 mA), chosen to give close to the tail currents of section 1 (0.701 and 1.288 mA), since the ring frequency follows the tail current alone.

| Device | Function | N = 12 before | N = 19 before | N = 12 after | N = 19 after |
|---|---|---|---|---|---|
| chain total | | 6.95 | 3.93 | 4.20 | 2.43 |
| vic N28 | vbn output diode | 2.08 | 1.39 | 2.14 | 1.40 |
| vic N8, N9 | input pair tails | 2.48, 2.49 | 1.27, 1.31 | 1.12, 1.09 | 0.58, 0.54 |
| vic N13, N14 | pair drain diodes | 2.47, 2.55 | 1.30, 1.32 | 0.73, 0.71 | 0.37, 0.36 |
| vic R16, R17 | diode degeneration | | | 0.90, 0.90 | 0.50, 0.41 |
| vic N15, N16 | difference copies | 1.73, 1.77 | 0.92, 0.91 | 0.72, 0.70 | 0.37, 0.35 |
| vic R18, R19 | copy degeneration | | | 0.91, 0.92 | 0.51, 0.42 |
| vic N17, N18 | flip mirror | 1.66, 1.67 | 0.86, 0.85 | 0.52, 0.54 | 0.26, 0.27 |
| vic R14, R15 | flip degeneration | | | 0.75, 0.78 | 0.36, 0.37 |
| vic N19 | centre current, band 0 part | 1.67 | 0.87 | 0.62 | 0.32 |
| vic R9 | its degeneration | | | 1.04 | 0.53 |
| vic N20, N21, N23 | band cells | 0.81, 1.14, 0.03 | 0.42, 0.01, 1.18 | 0.30, 0.43, 0.01 | 0.16, 0.01, 0.44 |
| vic R10, R11, R13 | their degeneration | | | 0.50, 0.71, 0.00 | 0.25, 0.00, 0.71 |
| vic R1 | gain array, fixed part | 1.00 | 0.52 | 0.71 | 0.36 |
| vic R5 | gate line filter resistor | 0.96 | 0.90 | 0.34 | 0.31 |
| probe tail (left out) | ring tail | 1.08 | 0.75 | 1.09 | 0.75 |

The 1.5 ps line is not met, and it cannot be met at N = 12 with the present output diode. N28 alone gives 2.14 ps there and 1.40 ps at N = 19. Its relative noise is set by its current (a quarter of the tail current) and by its fin density, which must match the ring tails, so no change inside the VIC lowers it. Without N28 the rest of the chain is 3.6 ps at N = 12 and 2.0 ps at N = 19. The tails N8 and N9 are then the largest devices, and they have no headroom for degeneration below sources near 0.1 V. Most of what remains is the thermal noise of the degeneration resistors, which falls only as the drop across them rises, and that drop is limited by vbn at ss. Closing the line needs a lower copy ratio at the output diode together with the VIC changes above. A 1 to 1 copy would halve N28's jitter, but the VIC's output path would then carry four times its current, about 1 mW more at band 15 at tt.

The figures of the final VIC at tt are given below beside those of section 2. The vco runs use gain 4 and Vd = 0 unless stated.

| Figure | Run | Section 2 | Final |
|---|---|---|---|
| band 0 | vco, tt | 2.111 GHz | 2.043 GHz |
| band 8 | vco, tt | 4.475 GHz (2-fin gates) | 4.352 GHz |
| band 9 | vco, tt | 4.714 GHz | 4.601 GHz |
| band 15 | vco, tt | 6.115 GHz | 5.971 GHz |
| band step 8 to 9 | vco, tt | 255 MHz | 249 MHz |
| VCO gain, band 9, gain 4, Vd = -0.1 to +0.1 V | vco, tt | 1.98 GHz/V | 1.93 GHz/V |
| VCO gain, band 9, gain 0, Vd = -0.2 to +0.2 V | vco, tt | | 1.38 GHz/V |
| VCO gain, band 9, gain 7, Vd = -0.2 to +0.2 V | vco, tt | | 2.29 GHz/V |
| VIC power, band 0 | tail_noise, tt | | 0.20 mW |
| VIC power, band 3 (N = 12) | tail_noise, tt | 0.32 mW | 0.25 mW |
| VIC power, band 9 (N = 19) | tail_noise, tt | 0.43 mW | 0.35 mW |
| VIC power, band 15 | tail_noise, tt | 0.52 mW | 0.44 mW |
| gate capacitance of N6 (cgg), band 9, Vd = 0 | tail_noise .op, tt | | 58 fF |

The centre current is about 2% lower than in section 2 at tt, so every band is 2 to 3% lower in frequency. The degenerated copies have about 0.1 V less from source to drain than the reference diode, and their output conductance costs that current. The gain codes span 1.66 from code 0 to code 7, the same as before. Taken against the code-4 gain (over Vd = -0.1 to +0.1 V), code 0 gives 0.72 and code 7 gives 1.18, so the span of 0.72 to 1.4 at the VCO is still not reached at the top. The input pair is unchanged, so the capacitance on inp and inn is as before. It is the 58 fF of cgg at most, because the degenerated source follows the gate.

The DC operating point at ss (0.665 V, 125 C) was checked with a .op of benches/tail_noise.sp. The smallest drain-to-source voltages of the output path are given below.

| Point (ss) | Device | Vds (V) |
|---|---|---|
| band 15, gain 4, Vd = 0 | N23, band cell 3 | 0.127 |
| band 15, gain 4, Vd = 0 | N15, difference copy | 0.223 |
| band 15, gain 4, Vd = 0 | N6 and N7, input pair | 0.254 |
| band 0, gain 7, Vd = +0.25 V | N6, high side of the pair (0.096 in section 2) | 0.116 |
| band 0, gain 7, Vd = +0.25 V | N9, low-side tail | 0.184 |
| band 0, gain 7, Vd = -0.25 V | N7, high side of the pair | 0.116 |
| band 0, gain 7, Vd = -0.25 V | N18, flip copy | 0.176 |

At band 15 the probe tail carries 1.275 mA at ss, against 1.243 mA with the VIC of section 2. In that VIC, leakage across R5 held pfilt 10 mV above pbias at ss. The degenerated copies are less sensitive to that offset, which probably explains most of the difference.

## 7 Output path at ten times the current

The chain of section 6 was 4.20 ps at N = 12 and 2.43 ps at N = 19, almost all of it white noise of the VIC's output path. That noise falls as one over the square root of the path's current, so the whole path was scaled up within a VIC budget of 5 mW at band 15 at tt. Every figure of this section is from a development run on 2026-12-21 of the deck named, with the other cells as committed at 2abe5de.

### 7.1 Sizing

Every fin count and current of the output path was multiplied by one factor and every resistor divided by it: the output diode N28, the centre current and band cells with their switches, the pair's tail bias, the input pair and its tails, the gain array with its switches, and the difference mirrors. The reference mirror stays at 10 uA. The band step, the VCO gain per code and the input range therefore stay as they were (section 7.4). The factor was chosen from benches/tail_noise.sp at tt, and the chain totals are given below.

| Attempt | Factor | Output diode (fins) | Ring tail copies it | N = 12 (ps) | N = 19 (ps) | VIC power at the N = 19 point (mW) |
|---|---|---|---|---|---|---|
| section 6 | 1 | 48 | 1 to 4 | 4.20 | 2.43 | 0.35 |
| 1 | 8 | 384 | 1 to 0.5 | 1.50 | 0.873 | 2.73 |
| 2 | 9 | 432 | 1 to 0.44 | 1.41 | 0.825 | 3.07 |
| final | 10 | 480 | 1 to 0.4 | 1.34 | 0.785 | 3.41 |

The square-root rule would give 1.48 ps at eight times. The run gave 1.50 ps, because the devices ahead of pfilt (bias_ref and the reference mirror) and the mux switches do not fall with the path's current. Together they are 0.25 ps at N = 12 in the final run. Nine times still missed 1.4 ps, so the output diode is two and a half ring tails wide. The probe tails carry 0.6961 mA (N = 12) and 1.3059 mA (N = 19), within 0.1% of section 6 at the same points, so the points were not moved.

### 7.2 Gate line, reset and standby

The copies on pfilt have ten times the fins, and so ten times the gate leakage. R5 is now 50 kOhm and C20 100 pF, which keeps the 32 kHz corner and the leakage's drop across R5. The bypass gates N42 and N43 grew to 320 fins with the capacitor, and the reset boost to 100 times the reference (sections 3.9 and 3.10). Out of reset both halves of the boost are turned off at their gates. pfilt stands 0.17 mV above pbias at ss (band 15), against 11.5 mV in section 6, where most of the offset was the off-state leakage of the standby pull-up N44.

Standby now opens switches at the drains of the copies and leaves pbias and pfilt at their level. The switches, the wake bench and its results are described in doc/notes/wake.md. The probe tail is back within 1% 3.3 ns after the wake edge at tt and 1.8 ns at ss, against 28.5 us and 38.9 us before. The VIC draws 12.4 uA in standby at tt, of which 10 uA is the reference diode, and 78.7 uA at ss and 125 C, most of it subthreshold leakage of the wide output path.

benches/power_up.sp as committed at 2abe5de passes at tt, ss and ff (doc/notes/power_up.md, section 5).

### 7.3 Jitter by device

The jitter by device is given below (ps, benches/tail_noise.sp at tt, before: the final VIC of section 6, after: this section, at the same points).

| Device | Function | N = 12 before | N = 19 before | N = 12 after | N = 19 after |
|---|---|---|---|---|---|
| chain total | | 4.20 | 2.43 | 1.34 | 0.79 |
| vic N28 | vbn output diode | 2.14 | 1.40 | 0.68 | 0.44 |
| vic N8, N9 | input pair tails | 1.12, 1.09 | 0.58, 0.54 | 0.35, 0.34 | 0.18, 0.17 |
| vic N13, N14 | pair drain diodes | 0.73, 0.71 | 0.37, 0.36 | 0.23, 0.22 | 0.12, 0.11 |
| vic R16, R17 | diode degeneration | 0.90, 0.90 | 0.50, 0.41 | 0.28, 0.28 | 0.16, 0.13 |
| vic N15, N16 | difference copies | 0.72, 0.70 | 0.37, 0.35 | 0.23, 0.22 | 0.12, 0.11 |
| vic R18, R19 | copy degeneration | 0.91, 0.92 | 0.51, 0.42 | 0.29, 0.29 | 0.16, 0.13 |
| vic N17, N18 | flip mirror | 0.52, 0.54 | 0.26, 0.27 | 0.17, 0.17 | 0.08, 0.08 |
| vic R14, R15 | flip degeneration | 0.75, 0.78 | 0.36, 0.37 | 0.24, 0.25 | 0.11, 0.12 |
| vic N19 | centre current, band 0 part | 0.62 | 0.32 | 0.20 | 0.10 |
| vic R9 | its degeneration | 1.04 | 0.53 | 0.33 | 0.17 |
| vic N20, N21, N23 | band cells | 0.30, 0.43, 0.01 | 0.16, 0.01, 0.44 | 0.10, 0.14, 0.00 | 0.05, 0.00, 0.14 |
| vic R10, R11, R13 | their degeneration | 0.51, 0.71, 0.00 | 0.25, 0.00, 0.71 | 0.16, 0.22, 0.00 | 0.08, 0.00, 0.23 |
| vic R1 | gain array, fixed part | 0.71 | 0.36 | 0.22 | 0.11 |
| vic R5 | gate line filter resistor | 0.34 | 0.31 | 0.09 | 0.08 |
| bias_ref R5 | output filter resistor | 0.17 | 0.16 | 0.14 | 0.13 |
| probe tail (left out) | ring tail | 1.09 | 0.75 | 1.09 | 0.75 |

The 1.4 ps line is met at N = 12 with 0.06 ps to spare, and N = 19 is 0.79 ps. The standby switches at the copies' drains add nothing that shows (0.003 ps). N28 is still the largest device. The bench's filter resistors (left out of the chain) give 0.65 ps each at N = 12, the same as before, because the VCO gain is unchanged.

### 7.4 Oscillator, power and input load

The figures at tt are given below beside those of section 6. The vco runs use gain 4 and Vd = 0 unless stated, and the VIC power is vic_power_uw of an .op of benches/tail_noise.sp at Vd = 0.

| Figure | Run | Section 6 | This section | Change |
|---|---|---|---|---|
| band 0 | vco, tt | 2.043 GHz | 2.039 GHz | -0.2% |
| band 9 | vco, tt | 4.601 GHz | 4.594 GHz | -0.1% |
| band 15 | vco, tt | 5.971 GHz | 5.963 GHz | -0.1% |
| VCO gain, band 9, Vd = -0.1 to +0.1 V | vco, tt | 1.93 GHz/V | 1.93 GHz/V | +0.1% |
| VIC power, band 0 | tail_noise .op, tt | 0.20 mW | 1.92 mW | |
| VIC power, band 3 | tail_noise .op, tt | 0.25 mW | 2.42 mW | |
| VIC power, band 9 | tail_noise .op, tt | 0.35 mW | 3.42 mW | |
| VIC power, band 15 | tail_noise .op, tt | 0.44 mW | 4.39 mW | |
| differential input capacitance at 10 MHz | tail_noise .ac, tt | 24.1 fF | 203 fF | |

The input capacitance is the current into a 1 V differential source on lfp and lfn at 10 MHz, through cal_mux to the VIC's pair, divided by 2 pi f, at the N = 19 point (an .ac copy of benches/tail_noise.sp with the filter's 4.7 kOhm replaced by the source). It loads the filter as a floating capacitor in parallel with C2 (1.1 pF), so the 179 fF that the wider pair adds must be counted in C2. cells/loop_filter.sp is unchanged.

### 7.5 DC headroom at ss

The smallest drain-to-source voltages of the output path at ss (0.665 V, 125 C) are given below from an .op of benches/tail_noise.sp, beside those of section 6.

| Point (ss) | Device | Section 6 (V) | This section (V) |
|---|---|---|---|
| band 15, gain 4, Vd = 0 | N23, band cell 3 | 0.127 | 0.114 |
| band 15, gain 4, Vd = 0 | N15, difference copy | 0.223 | 0.214 |
| band 15, gain 4, Vd = 0 | N6 and N7, input pair | 0.254 | 0.252 |
| band 0, gain 7, Vd = +0.25 V | N6, high side of the pair | 0.116 | 0.114 |
| band 0, gain 7, Vd = +0.25 V | N9, low-side tail | 0.184 | 0.179 |
| band 0, gain 7, Vd = -0.25 V | N7, high side of the pair | 0.116 | 0.114 |
| band 0, gain 7, Vd = -0.25 V | N18, flip copy | 0.176 | 0.179 |

At band 15 the probe tail carries 1.350 mA at ss, against 1.275 mA in section 6 (+5.9%), while at tt it carries 1.779 mA against 1.777 mA. The difference at ss is the leakage into pfilt and pbias that section 6 still had (sections 3.10 and 7.2). On the vco bench at ss (band 9, gain 4, Vd = 0) the ring runs at 4.441 GHz against 4.234 GHz with the VIC of section 6 (+4.9%), so the ss oscillator tables made before this change no longer hold. The headroom is slightly smaller for the same reason, and N23 still keeps 0.114 V.

pbias is 1.4 mV lower while rst is high than after it at ss (.op of benches/tail_noise.sp with rst tied high and low), because the boost does not copy the reference exactly at that corner. After RESET, pfilt therefore moves by 1.5 mV (0.6% of the tail current) with R5 C20, 7.2 us at ss. At tt the move is -0.14 mV. In section 6 the same move was 14 mV at ss, most of it the leakage of N44.

### 7.6 With the ring at twice its current

The ring stages were then doubled for their own noise (doc/notes/ring_noise.md, section 6), so each 384-fin tail now copies the 480-fin diode 1 to 0.8, and the probe tail of benches/tail_noise.sp and benches/wake.sp is 384 fins. The VIC is unchanged, because the tails copy its diode at the same vbn. In the CI run of 41f8e97 the block bench at tt gives the chain as 1.41 ps at N = 12 and 0.84 ps at N = 19, within the 1.5 ps row and 0.01 ps over the 1.4 ps that the VIC was sized for. The budget bench of the same run finds its own bias point (band 3, Vd = +2.5 mV) and gives 1.31 ps at N = 12.

## 8 Second output leg for the pump

bias_ref has a second output leg, N15 and N16 over R7, the same sizes as N10 and N11 over R6, on the port iref_cp, which feeds the charge pump alone. When pump_en rose, the pump's pass gate joined its feed device's gate, held at vss in standby, to the shared iref and pulled it 67 mV down at ff, which the VIC carried to the ring (doc/notes/loop.md, section 19). Benches without a pump leave iref_cp to its own diode. The leg adds 10 uA at every corner, in lock and in standby. The pump's current now spreads with N15 where it spread with N10; the two have equal sizes.

