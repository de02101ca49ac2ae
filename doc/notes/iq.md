# Design notes: I and Q outputs

## 1 Design

The I output (clkp, clkn) is taken from ring stage 3 and the Q output (clkqp, clkqn) from stage 1 with its inputs crossed. Stage 3 crosses zero two stage delays after stage 1, and the crossing adds half a period, so Q lags I by a quarter period. Both outputs use the same out_buffer cell with the same load.

The spacing from a rising edge of I to the next of Q spans the delays of stages 0 and 1, and the spacing from Q back to I spans stages 2 and 3. The two are equal when stage 0 matches stage 2 and stage 1 matches stage 3, which is how the loads are set:

| Stage | Loads on each output |
|---|---|
| 0 | ring_start's switch and dummy (96 PMOS and 48 NMOS fins of off drain), 28 gate fins |
| 1 | prescaler's clock pair (20 fins), Q buffer's input (8 fins) |
| 2 | 96 PMOS and 48 NMOS fins of off drain, held off as in ring_start, 28 gate fins |
| 3 | clock_load (20 fins), I buffer's input (8 fins) |

clock_load is a copy of the prescaler's clock buffer (its pair, loads and tail on vbn and vbp), with 144 gate fins on each output for the latches' clock switches. A bare 20-fin gate would not carry the Miller charge of the pair's switching drains. It draws about 0.2 mA at 4.75 GHz. The start switch's drains are not repeated on stages 1 and 3, because the pairing makes the spacing exact without them and they would slow the ring by a further stage's worth of drain capacitance.

The Q buffer is enabled by en_q, which the logic drives high only while en is high and the control register's Q enable bit is set. With en_q low its tails are off, its amplifier nodes are held high and clkqp and clkqn rest low, as the I buffer's outputs do in standby.

## 2 Measurement

The block bench runs the vco bench (VIC, ring, prescaler dividing by 2, both buffers and clock_load, 10 fF and a BUFx4 on each output) at the band and gain codes that the logic picks at N = 12 and 19, with Vd from the oscillator table at 3.0 and 4.75 GHz. The time step is held to 1 ps, against the 0.58 ps that one degree is at 4.75 GHz. model/iq.py takes the rising zero crossings of clkp - clkn and clkqp - clkqn over 24 I periods after 3 ns and gives each Q rise's delay after the I rise before it as a share of that period. iq_error_deg is the largest departure from 90 degrees. A Q that leads I reads near 270 degrees and is never folded back, so a swapped pair fails with an error near 180 degrees. The bench also prints each output's duty cycle, the spacing's sign and the frequency. A third run at 4.75 GHz with the Q buffer off gives its power.

The iq_mismatch bench runs benches/iq.sp (the ring with its replica bias, prescaler and both buffers on a fixed vbn) at tt. Runs without mismatch find the vbn that gives 4.75 GHz within 0.5% by a secant on log frequency, in at most six runs, and 16 fixed seeds then run at that vbn. It fails when every seed gives the same spacing, because then no offset was drawn.

## 3 Results

The figures below come from dev runs of 2026-12-22 on the cells of this change, through the block bench's I/Q runner (build/dev/iq_dev.py through build/dev/env.sh). The codes and Vd came from oscillator tables of the ring before the Q buffer and the new dummies (at tt and ss those of the CI run of 54e0810, at ff tests/cases/oscillator_ff.json with the logic's band and trim rules), so the frequencies land from 0.2% below to 0.4% above the targets. The duty cycles are the means over the window.

| Corner | Point | Frequency (GHz) | Mean spacing (deg) | Worst departure (deg) | Duty I | Duty Q |
|---|---|---|---|---|---|---|
| tt | 4.75 GHz | 4.745 | 89.951 | 0.063 | 0.4999 | 0.5001 |
| ss | 3.0 GHz | 2.995 | 89.952 | 0.062 | 0.5000 | 0.5000 |
| ss | 4.75 GHz | 4.742 | 89.961 | 0.051 | 0.5000 | 0.5000 |
| ff | 3.0 GHz | 3.010 | 89.812 | 0.207 | 0.5001 | 0.5001 |
| ff | 4.75 GHz | 4.767 | 89.937 | 0.071 | 0.5000 | 0.5000 |

At ss and 4.75 GHz the oscillator bench drew 12.90 mW with the Q buffer on and 12.77 mW with it off, so the Q buffer costs 0.13 mW there.

## 4 Mismatch

The first iq_mismatch runs at tt started every seed's operating point with the ring free, as the vco bench does. Seeds 2, 5, 6, 8 and 11 found no operating point, and with nodesets from the design's own solution seeds 2 and 6 still failed through gmin stepping. Every run now skips the operating point and starts from the design's solved nodes as initial conditions, with the ring released at 1 ns.

Over 16 fixed seeds at tt and 4.75 GHz (vbn 0.3963 V) the worst seed's spacing departs 25.6 degrees from 90, with a sigma of 12.3 degrees, and the duty cycles spread from 0.38 to 0.61 (dev run of 2026-12-23). The design without mismatch gives 89.94 degrees on the same bench. The row iq_mismatch_spacing asks for 2 degrees, so it is open.

Three attempts were recorded, each over the same 16 seeds:

| Attempt | out_buffer | Worst departure (deg) | Sigma (deg) | Duty cycles | Ring stages alone, worst (deg) |
|---|---|---|---|---|---|
| 1 | as built: 4-fin pairs and mirrors, 70 uA tails, 2- and 1-fin gates | 25.6 | 12.3 | 0.38 to 0.61 | 2.07 |
| 2 | a pre-amplifier in front, a sixth of a ring stage on vbp and vbn (128-fin pair, 32-fin loads, 64-fin tail) | 18.0 | 7.5 | 0.44 to 0.53 | 2.09 |
| 3 | attempt 2 with the amplifiers four times as large (16-fin pairs and mirrors, 280 uA tails) and the following gates four times and twice as large | 11.5 | 5.2 | 0.47 to 0.52 | 2.09 |

The last column takes the same spacing on the ring's own stages (p3 - n3 against n1 - p1), ahead of any buffer (for attempt 1 from the iq_mismatch bench of the CI run of 5c5a0f7, 2026-12-23, which gave the same output figures as the dev run). Their worst seed departs 2.07 to 2.09 degrees, with a sigma of 1.07 degrees, from the offsets of the stages' pairs and triode loads on the ring's edge. That alone misses the 2-degree row, so no buffer can meet it on this ring, and the row stays open. Attempts 2 and 3 are not built. Each adds about 0.6 mW to each buffer and 128 fins of gate to its ring stage, and it changes the I output as well, with no CI run behind it yet (open item out-buffer-matching).

## 5 Results of the CI run

The block bench of the CI run of 5c5a0f7 (2026-12-23) gave the figures below, on the codes and Vd from its own oscillator tables. The duty cycles are the worst cycle's.

| Corner | Point | Frequency (GHz) | Mean spacing (deg) | Worst departure (deg) | Duty I | Duty Q |
|---|---|---|---|---|---|---|
| tt | 3.0 GHz | 3.002 | 89.882 | 0.128 | 0.4999 | 0.5001 |
| tt | 4.75 GHz | 4.755 | 89.952 | 0.063 | 0.5000 | 0.5000 |
| ss | 3.0 GHz | 3.002 | 89.952 | 0.061 | 0.5000 | 0.5000 |
| ss | 4.75 GHz | 4.754 | 89.960 | 0.053 | 0.5000 | 0.5000 |
| ff | 3.0 GHz | 3.002 | 89.811 | 0.211 | 0.5001 | 0.5002 |
| ff | 4.75 GHz | 4.754 | 89.937 | 0.072 | 0.4999 | 0.5001 |

The row iq_phase_spacing (at most 1 degree) is met at every corner, with the least margin at ff and 3.0 GHz. On the vco bench at 4.75 GHz the Q buffer draws 0.166 mW at tt (16.97 mW with it and 16.81 mW without), 0.131 mW at ss and 0.222 mW at ff. The loop bench's power in lock at tt, with Q on, is 17.36 mW, against 17.03 mW before the Q buffer and the paired loads (CI run of a2877dd).

With every local net's wire load at 0.3 fF (dev runs of 2026-12-22 through build/dev/env.sh with CWIRE, on the codes of tests/cases/ tables), the worst departure is 0.125 and 0.064 degrees at 3.0 and 4.75 GHz at tt, 0.062 and 0.056 at ss and 0.208 and 0.073 at ff, with every duty cycle within 0.0002 of 0.5. The wire-load sweep of `make wireload` was not run.
