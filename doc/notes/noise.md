# Noise budget design notes

## 1 Method

The jitter row is judged on an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. model/budget.py is the command of the budget bench. It makes every input in its own run (the loop, the bias points, the device noise and the slew rates). The row is set at tt, and the bench fails when it is run at any other corner or without the corner's temperature (SIGNOFF_TEMP), which the filter resistor's 4kTR takes. Every line is placed on one grid of offsets from 10 kHz to 100 MHz (200 points a decade) at N = 12 and N = 19, with the pump code equal to N.

Oscillator-side lines are open-loop densities of output phase, shaped by |1 - H|^2. Input-side lines are densities of reference phase, shaped by N^2 |H|^2. H is the closed loop of model/loop.py, built from this run's pump current, detector reset pulse, replica pole, VCO gain and divider latency, with R, C1 and C2 scaled by the corner. Each shaped line is integrated over the band, and the rms jitter of the output clock is sqrt(integral of S df) / (2 pi N f_ref). jitter_ps is the total of the worse N.

The lines and the runs that give them are listed below.

| Line | Side | How it is made | Decks |
|---|---|---|---|
| ring thermal, ring flicker | oscillator | impulse sensitivity from charge kicks and device noise at the cycle's bias points (model/ring_noise.py) | ring_frequency, ring_isf, ring_device_noise |
| bias chain | oscillator | .noise of one ring tail's current over bias_ref, cal_mux and the VIC, times alpha f0 / I | tail_noise |
| replica | oscillator | .noise of vbp, times the ring's d f / d vbp | replica_noise, vbp_gain |
| filter resistor | oscillator | 4kTR to Vd by C1 / (C1 + C2 + s R C1 C2), then 2 pi Kvco / s and the replica pole | none (closed form) |
| pump | input | .noise of the differential output current with both switches on, white part times t_on/T and flicker part times (t_on/T)^2, referred by (2 pi / Icp)^2, plus the same with both switches off over the rest of the period | pump_noise |
| detector | input | edge timing of both latch paths to up and dn | edge_noise |
| reference buffer | input | edge timing of the two inverters | edge_noise |
| divider | input | edge timing of the prescaler slave, cml2cmos and the counter's last three gates | edge_noise_divider |

The bias chain's point at each N comes from DC alone. The ring's vbn at N times 250 MHz comes from ring_bias. Operating points of benches/tail_noise.sp at gain 4 then pick the band as the logic's band search does (successive approximation at Vd = 0, then the neighbour above, keeping the nearer) and solve Vd between two points 50 mV either side of 0. The same two points give d vbn / d Vd, which times the ring's d f / d vbn is the VCO gain, and d ln I / d vbn, which divides the ring's d ln f / d vbn to give alpha. The run at the solved Vd must land within 1 mV of the ring's vbn.

An edge's timing noise is read from the switching node with the stage's input held at the level that puts its output at vdd/2. The input is found by a DC sweep, and .noise gives the output noise voltage there. The slew rate at vdd/2 comes from a short transient of the same circuit with real edges (stage 0 of each deck). Noise above half the reference frequency folds into a white sequence of variance sigma^2 = integral S_v df / slew^2, one-sided 2 sigma^2 / f_ref in time, and noise below it passes as S_v / slew^2. Each stage is independent, so the variances of a path add.

## 2 Results

The figures below come from `make budget` at tt on 2026-12-21 (signoff sim of bench budget, eight workers), on the cells of commit 3594321: the VIC at ten times its first output current, the ring stages at twice their first current and node load, and the replica half stage at twice a ring stage. Every figure is an estimate.

| Line | N = 12 (ps) | N = 19 (ps) |
|---|---|---|
| ring thermal | 2.26 | 1.46 |
| ring flicker | 0.33 | 0.30 |
| bias chain | 1.31 | 0.89 |
| replica | 1.79 | 1.34 |
| filter resistor | 0.57 | 0.32 |
| pump | 0.099 | 0.071 |
| detector | 0.124 | 0.113 |
| reference buffer | 0.047 | 0.043 |
| divider | 0.165 | 0.110 |
| total (jitter_n12_ps, jitter_n19_ps) | 3.25 | 2.22 |

jitter_ps is therefore 3.25 ps at N = 12, within the specification's 4 ps and the plan's 3.5 ps for the root sum square. The lines are compared with the budget in the table below, each group as the root sum square of its lines. The ring's and the replica's lines are over their first shares, and the budget is rebalanced on the measured lines, as the plan allows, because the bias chain, the pump and the divider lines came in well under theirs.

| Budget line | Budget (ps) | N = 12 (ps) | N = 19 (ps) | Met |
|---|---|---|---|---|
| ring thermal and flicker | 2.0 | 2.29 | 1.49 | no at N = 12 |
| bias chain | 1.5 | 1.31 | 0.89 | yes |
| replica amplifier and vref | 1.0 | 1.79 | 1.34 | no |
| pump, detector and reference buffer | 1.0 | 0.17 | 0.14 | yes |
| filter resistor | 0.5 | 0.57 | 0.32 | no at N = 12 |
| divider | 0.5 | 0.17 | 0.11 | yes |
| total | 3.0 (plan 3.5 after rebalancing, row 4) | 3.25 | 2.22 | yes |

The loop and the bias points of the same run are given below.

| Figure | N = 12 | N = 19 |
|---|---|---|
| ring vbn (ring_bias) | 0.3466 V | 0.3963 V |
| band, Vd (tail_noise) | 3, +2.5 mV | 10, -48.7 mV |
| alpha, d ln f / d ln I | 0.722 | 0.745 |
| VCO gain | 2.28 GHz/V | 1.88 GHz/V |
| pump current (charge_pump at pump = 19, scaled by N/19) | 47.9 uA | 75.8 uA |
| ring gain to vbp (vbp_gain) | -44.2 GHz/V | -35.4 GHz/V |
| replica pole (replica_pole) | 71.0 MHz | 71.0 MHz |
| detector reset pulse (pfd), pump duty | 49.9 ps, 1.25% | 49.9 ps, 1.25% |
| divider latency (edge_noise_divider) | 73.7 ps | 58.4 ps |
| closed-loop bandwidth | 11.8 MHz | 9.38 MHz |
| phase margin | 56.1 deg | 57.4 deg |

The run took 807 s of CPU and 229 s of wall time in 82 ngspice runs, under the 15 minutes that the plan allows. The closed-loop phase noise by line at N = 12 is drawn in doc/phase_noise.png from this run.

### 2.1 Flicker coefficients

The kit's model cards carry no noise parameters, so every flicker figure comes from the transistor model's default coefficients. The bench therefore also prints the jitter with every flicker part scaled by 0.1 and by 10, beside the estimate. Each source is split as follows:
- The ring's own lines are already split into thermal and flicker (model/ring_noise.py), and the flicker line is scaled.
- The bias chain, vbp and the pump are written with their device generators, so their flicker part is the sum of the 1/f generators (the bias chain's without the probe tail and the filter resistors).
- The edge decks write only the total noise voltage of each held node, so the 1/f part is fitted as A/f + B to its points up to 10 MHz, below the node's roll-off. A node that the fit misses by more than 2% there fails the bench. On the run below every edge node was fitted within 0.02%, and a replay of that run's files with the edges' flicker left unscaled moves the scaled totals by about 0.001 ps.
- The filter resistor is ideal and carries no flicker.

Each scaled spectrum is the total plus (k - 1) times its flicker part, so the estimate itself is unchanged. At 1 MHz, flicker is 41% of vbp's noise and 10% of the bias chain's at N = 12 (44% and 18% at N = 19). The figures below come from a dev run of bench budget at tt on 2026-12-21 (signoff sim, two workers) on a copy of commit 19727f4 with the present budget code, which gave the same lines as section 2 to the last printed digit. It took 419 s of CPU and 218 s of wall time in 82 ngspice runs.

| Flicker coefficients | N = 12 (ps) | N = 19 (ps) | Figures |
|---|---|---|---|
| 0.1 times the defaults | 3.17 | 2.12 | jitter_n12_flicker_x0p1_ps, jitter_n19_flicker_x0p1_ps |
| defaults (the estimate) | 3.25 | 2.22 | jitter_n12_ps, jitter_n19_ps |
| 10 times the defaults | 3.99 | 3.11 | jitter_n12_flicker_x10_ps, jitter_n19_flicker_x10_ps |

The worse N of each scale is printed as jitter_flicker_x0p1_ps and jitter_flicker_x10_ps, both at N = 12. With ten times the defaults the total stays under the specification's 4 ps, by 0.01 ps, and over the plan's 3.5 ps, so the jitter row rests on coefficients that the kit does not state. The shares of flicker at 1 MHz are printed as bias_chain_flicker_n12_pct and replica_flicker_n12_pct (and at N = 19).

### 2.2 Earlier runs

The first development runs of the bench, on the cells before the ring and replica were resized (VIC already at ten times), gave 4.86 ps at N = 12 and 3.23 ps at N = 19. The ring's own devices gave 3.19 ps (thermal) and 0.47 ps (flicker) and the replica 3.34 ps at N = 12, against the same bias chain, pump, detector and divider lines as above. Those two lines are what the resizing answers (ring notes and replica notes).

## 3 What stays estimated

- Flicker uses the transistor model's default coefficients, because the kit's model cards carry no noise parameters (section 2.1).
- Device noise comes from .noise at fixed operating points. The ring's own lines weight the noise at 16 bias points of the cycle by the impulse sensitivity, and every other line uses one operating point.
- The bias chain and replica lines treat vbn and vbp as quasi-static inputs of the ring, through its DC sensitivity.
- The pump's noise is taken with its outputs held at the lock point by sources. The common mode there is vdd/2 less 10 mV, where the common-mode feedback still draws 4 to 6 uA, so the pump's devices sit a few mV from their point in lock.
- Edge noise is read at a static crossing with the stage's input held. The integral of the noise voltage assumes that the whole node bandwidth acts during the edge, which overstates each edge's variance. The counter's qb4 is a dynamic node with no static crossing and is not counted, and the PFD's upb and dnb paths and the pump's switch drivers are not counted either.
- The two latches of the detector are held reset while their own input stage is swept, so each latch's regeneration is not part of its stage's noise.
- The noise of the reference source and of the supply is not part of the budget.

## 4 Failures met

### 4.1 Detector latch in the DC sweep

Cause. A first edge deck swept the reference input of the buffer and detector together. The sweep stopped at about 0.26 V ("Timestep too small", trouble at the buffer's output) and at about 0.34 V in a second deck, because the detector's latch flips as its input crosses and a DC solve cannot follow it.

Fix. Each stage is held on its own, with its input set by a source and both latches held reset (q_ref and q_div at 0) wherever they are not part of the stage. Each stage is a run of its own (the stage parameter of the deck), which also cut the CPU time of the first deck with all copies in one circuit from 146 s to a few seconds a stage.

### 4.2 Held nodes on subcircuit ports

Cause. The cml2cmos amplifier's input was held at x11.inp, a port name inside the subcircuit. ngspice made a new node of that name, and the amplifier's output did not move over the whole sweep.

Fix. The outer nodes (pre_p and pre_n) are held. Every other held node is internal to its cell.

### 4.3 Divider stages without an operating point

Cause. The divider's held stages stopped at the operating point in three ways. The counter counting with its clock held at the crossing loops through its half-open clocked stages. The replica bias in the same deck failed at its start-up nodes (trouble at x1.rstb and x1.rstd). The detector load flipped as div crossed.

Fix. The counter is held in reset, and where clk is the stage's output it is loaded by the counter's 20 clock fins of each type in place of the counter, as on the replica pole bench. The edge run prints vbp, and the held stages take it from a source. The detector load has both latches held reset.

### 4.4 Slew rate measure

Cause. `meas tran ... deriv ... when` failed at every node in the control section, while `when` alone found the crossings.

Fix. The slope is taken as a vector, deriv(v(node)), and read with `find ... when` at the crossing.

### 4.5 Sign of the ring's gain to vbp

Cause. The first whole run stopped with the replica line's gain at -43.9 GHz/V at N = 12, because the bench asked for a frequency that rises with vbp. A higher vbp weakens the loads, raises the swing and lowers the frequency.

Fix. Only the size of the gain enters the line, and a zero or non-finite gain still fails.

### 4.6 Budget tests that could not fail

Cause. Several tests compared densities near 1e-22 and jitter in seconds near 1e-13 with pytest.approx, whose absolute tolerance of 1e-12 passed any value of that size. A copy of the budget code with the probe tail's noise kept in the bias chain, with the sampled edge term doubled, or with the pump density doubled passed every test, and the replica line had no test at all. The first of these, replayed on the files of the run of section 2.1, raises the bias chain line from 1.31 to 1.52 ps and jitter_ps from 3.25 to 3.34 ps at N = 12.

Fix. Small quantities are compared in their own scaled units (ps, pA^2/Hz, nrad^2/Hz), or with abs=0. The lines are built from their sources in one function (line_densities in model/budget.py), and each line is tested against its closed form, the bias chain with the probe tail and filter resistors in its spectrum. tests/cases/mutations holds each broken copy as a patch, and tests/test_mutations.py applies every patch to a copy of model/ and requires the matching tests to fail on it.

### 4.7 Temperature by default

Cause. The bench took 25 C for the filter resistor's 4kTR when the sign-off tool gave no SIGNOFF_TEMP, so a run outside the tool gave a figure at a temperature that no corner had given.

Fix. SIGNOFF_TEMP is required, and the bench stops with an error before its first run without it.

## 5 Divider edge runs from a solved start

The divider's edge runs hold the counter, so each starts from the nodes of a solved neighbouring deck. In its first stage the budget bench runs its own operating point of benches/divider.sp at N = 19 on the divider's own tail bias (divider_start of model/run.py, tagged budget_divider_start). The edge run at N = 12 and 19 and the seven held stages at each N are then run with a .nodeset of those nodes, under the edge deck's names. Nothing is kept from another bench or run.

The names that change between the two decks are given below. Every other instance and net keeps its name.

| divider.sp | edge_noise_divider.sp |
|---|---|
| x15 (detector) | x13 |
| outp, outn | pre_p, pre_n |
| vbn | not written, a source holds it |

Each run writes only the nodes that it holds, and no node that one of its sources sets, because ngspice fails the run on a nodeset of a missing node. The nodes left out are listed below. The detector's latch outputs (x13.q_ref, x13.q_div) are left out of every run, and the held stages also leave out the replica (x1), the ring stage (x2), vref, ck_inp, ck_inn, ckp, ckn, rst and vbp.

| Run | Stage | Nodes left out as well |
|---|---|---|
| edge run | 0 | none |
| prescaler | 1 | clk, x10.m1p, x10.m1n |
| c2c_amp | 2 | clk, pre_p, pre_n |
| c2c_mid | 3 | clk, x11.amp |
| c2c_out | 4 | the counter (x12), mc, x11.mid |
| last | 5 | x12.qb4 |
| divb | 6 | x12.last |
| div | 7 | x12.divb |

Each run prints its start from ngspice's own solution. The edge run prints its first time point (the initial transient solution), and a held stage lists its operating point at the crossing with `print all` between two echoed lines. A held stage that failed from the solved start would keep the deck's own start (OWN_START_STAGES in model/budget.py), with its reason in signoff/pending. In the run below every one of the 16 runs solved from the solved start, so none keeps its own.

The figures come from a dev run of bench budget at tt on 2026-12-22 on c626f35 with this change in the working tree (`signoff sim`, two workers). The divider start printed vbn = 0.4015 V, clk = 0, q0 to q3 = 0.0528 V, qb4 = 0.7000 V, q6 = 0 and rst_int = 0.7000 V, solved from its first start. The edge runs printed the same counter state with pre_p at 0.4201 V (N = 12) and 0.4320 V (N = 19).

| Figure | N = 12 | N = 19 |
|---|---|---|
| total jitter (jitter_n12_ps, jitter_n19_ps) | 3.344 ps | 2.250 ps |
| divider line | 0.159 ps | 0.108 ps |
| divider latency | 74.68 ps | 59.43 ps |

jitter_ps is 3.34 ps at N = 12. A reference run of the same tree with the budget code and edge deck of c626f35, in which each edge run solved from its own start, gave the same figures to six digits. The largest difference, in the divider line at N = 12, was 2 parts in 10^7. The run with the solved start took 449 s of CPU and 239 s of wall time in 83 ngspice runs, against 419 s and 226 s in 82 runs for the reference. Section 2 was run on earlier cells, and the rise of jitter_ps from 3.25 ps comes from the cells of later commits, not from the start.
