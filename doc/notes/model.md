# Design notes: linear loop model

## 1 Continuous loop

The loop is a charge pump into the floating filter, the replica pole and the oscillator, divided by N. The open loop is

    L(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / (s (1 + s / wp)) / N * exp(-s D)

    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s tau2)),  tau2 = R C1 C2 / (C1 + C2)

with wp = 2 pi times the replica pole and D = T/2 + t_det + t_div. T/2 stands for the detector's sampling, t_det is the detector's delay from an edge to the pump current and t_div is the divider latency. The reset pulse is used for t_det. It is the reset path's full delay, longer than the flip-flop's clock to output, so it overstates t_det and the margin errs low (about 0.1 degrees at 50 ps). Crossover is where |L| falls through 1. Bandwidth is the highest frequency at which |L / (1 + L)| falls through 1/sqrt(2), so peaking never hides it. Phase margin is 180 degrees plus the unwrapped phase of L at crossover.

## 2 Fit over N

model.fit builds the loop of every N from 12 to 19 from one corner's block figures and returns the lowest and highest bandwidth and the lowest margin, each with the N that sets it. The pump code equals N, so Icp = N (Iup + Idn) / (2 x 19) from the pump bench's two currents at code 19. R, C1 and C2 are the values of cells/loop_filter.sp scaled by SIGNOFF_RSCALE and SIGNOFF_CSCALE, which must be set. C2 is the 1.0 pF across the filter plus 0.1 pF from the two 0.2 pF common-mode capacitors in series. The pump's output capacitance is not included.

The inputs are listed below, in SI units. A missing, zero, negative or non-finite input raises ValueError, as does a missing N in the gain table.

| Key | Quantity | Source |
|---|---|---|
| icp_up_a, icp_dn_a | pump current with ref leading and with div leading, pump code 19 (A) | pump bench |
| kvco_hz_v | VCO gain of each N's calibrated band after trim, N = 12 to 19 (Hz/V) | oscillator table with the trim rule |
| pole_hz | replica pole (Hz) | oscillator bench, step at the VIC input |
| reset_s | detector reset pulse (s) | pfd bench |
| latency_s | divider latency (s) | divider bench or loop check |

With the first loop's values at tt (75.5 uA at code 19, 1.98 GHz/V at every N, 100 MHz pole, 50 ps reset, 58 ps latency, rscale and cscale 1) the fit gives the figures below. Icp follows N and the gain is equal, so N = 12 and N = 19 give the same loop.

| Case (model.fit) | bw_min_mhz | bw_max_mhz | pm_min_deg |
|---|---|---|---|
| first loop, tt | 9.69 | 9.69 | 58.5 |
| VCO gain doubled | 20.8 | 20.8 | 49.9 |
| pump current or VCO gain halved | 4.77 | 4.77 | 55.8 |

## 3 Sampled step response

model.loop.step_response runs the loop edge by edge. Its state is the C1 voltage v1, the filter voltage Vd, the replica pole's output Vc and theta, the advance of the oscillator's edges over an oscillator at exactly N fref:

    C1 dv1/dt = (Vd - v1) / R
    C2 dVd/dt = I - (Vd - v1) / R
    dVc/dt    = wp (Vd - Vc)
    dtheta/dt = Kvco Vc / (N fref)

The pump current I is +Icp or -Icp while a pulse is on and zero otherwise, so the state is advanced exactly with the matrix exponential of each constant-current interval. Divided edge k comes t_div after the time s at which s + theta(s) = k T. The pulse runs from the earlier of the two edges to the later, both moved by t_det, so its on-time equals the phase error. An up pulse can therefore start before the oscillator's edge for its own cycle, and the divided edge is then found with the pump on. Without C2 this shortens an up pulse by 1 + Kvco Icp R T / N, which the tests carry. The run starts from the measured phase error phase0 at cycle 0 with the filter settled at freq0 / Kvco.

The figure model_error_pct is 100 max |e_model[k] - e_transistor[k]| / step over k from first_cycle to the last cycle of the check. A 100 ps step moves Vd by at most 10.4 mV in the first loop's case, far inside the VIC's linear input, so the model does not clip.

## 4 Recorded checks

tests/test_loop.py runs every tests/cases/check_*.json. The format is given below.

| Key | Content |
|---|---|
| note, run | what the record is and the run that made it |
| loop | the fields of model.loop.Loop (A, Ohm, F, Hz/V, Hz, s) |
| phase0_s, freq0_hz | phase error at cycle 0 and frequency error at the oscillator |
| step_s, step_cycle | reference delay and the first cycle that has it |
| errors_s | phase error of each cycle from cycle 0, with at least 10 cycles after step_cycle |

For each record a model with its VCO gain doubled or halved must differ from the record by more than 20% of the step. check_tt.json holds the transistor check of the dev run of 2026-12-21 at tt with the loop fit of the same run (section 6) and the behavioural loop's errors. The fitted model differs from it by 9.7% of the step, and the model with its VCO gain doubled or halved by more than 20% (tests/test_compare.py). check_synthetic.json is made by step_response itself with the first loop's values at tt (phase0 3 ps, freq0 1 MHz, step at cycle 3), so the unchanged model reproduces it. The differences below are from that case, counted from the step cycle.

| Cycle after step | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain x 2 (% of step) | -0.6 | 4.7 | 14.3 | 24.5 | 32.7 | 37.7 | 39.5 | 38.6 | 35.5 | 31.1 | 26.0 |
| gain x 0.5 (% of step) | 0.3 | -2.3 | -7.2 | -13.0 | -18.7 | -23.7 | -27.8 | -31.0 | -33.3 | -34.8 | -35.5 |

Finding DR-17 of the nitclk design review (section "Review of the first loop") worked the same check with an independent sampled model at 71 uA, 4.7 kOhm, 24 pF, 1.98 GHz/V and N = 19. It gave 34% for twice the gain within 6 cycles, and 23% at 6 and 32% at 10 for half the gain. Counting the step cycle as the first, this model gives 37.7%, 23.7% and 34.8% on the synthetic case, and 35.9%, 22.6% and 32.9% with 71 uA, 1.1 pF, the 100 MHz pole and no delays.

## 5 Linear recursion disagreed at the first up pulse

The first closed-form test of the sampled loop (C2 = 0, no pole) used the textbook recursion, in which each pulse acts only after the divided edge. It agreed to 1e-7 of the step while the error was negative and then fell 15% short at the first positive error. During an up pulse the R Icp step in Vd (0.35 V here) speeds the oscillator by 14.8% while the pulse waits for the divided edge, so the measured error is the free error over 1.148. The model was right. The test's recursion now divides up-pulse errors by 1 + Kvco Icp R T / N and agrees within 1e-5 of the step.

## 6 Loop of the transistor check

model_agreement builds the loop of the check at N = 19 from the loop bench's own block runs (model.fit.check_loop). The pump current is the mean of icp_ua and icp_dn_ua of the pump bench at code 19. The VCO gain is the slope of the preset band's curve at the preset Vd, from the parabola through its points at -0.1, 0 and +0.1 V. The detector delay is the pfd bench's delay from an input at vdd/2 to up or dn at vdd/2, and the latency is the free run's. R, C1 and C2 carry the corner's scales, and C2 also carries the VIC's input capacitance Cin. The check's step response starts from the check's first error and from the frequency error that gives the model the check's drift before the step (section 4 of the behavioural notes).

### 6.1 First-cycle shortfall

In the CI run of 5545ead the model corrected the step by 6.83 ps in the first cycle at tt and 9.65 ps at ff, against the check's 7.69 and 10.98 ps. The model showed that this cycle is set by C2 and the replica pole more than by the gain, because R C2 is about 5 ns: during a 100 ps pulse Vd rises by only Icp t / C2 (7 mV at tt) and then decays into C1 over a reference period. A pole of 208 MHz in place of an infinite one takes 15% off the first cycle at tt.

The candidates were tried as runs at tt, ff and ss (dev runs of 2026-12-21). The results are listed below.

| Candidate | Run | Finding |
|---|---|---|
| pole bench's input RC | benches/replica_pole.sp with its 4.7 kOhm input resistors shorted | lag 540.0 ps against 765.4 ps at tt (pole 295 MHz against 208 MHz) and 272.8 against 464.4 ps at ff (583 against 343 MHz). At ss, with the resized VIC and replica, 1483 against 3220 ps (107 against 49.4 MHz). The difference is 2 R Cin, so Cin is 24.0 fF at tt, 25.5 fF at ff and 154 fF at ss |
| VIC input capacitance in C2 | the same pair of runs | 24 to 26 fF differential at tt and ff (2 to 3% of C2). With the resized VIC, 154 fF at ss (12%) and 181 fF at tt (16%, the whole bench run of section 4.2 of the behavioural notes) |
| gain at the check's Vd | the preset band's curve | 1.903 GHz/V at -48.7 mV against 1.892 over -0.1 to +0.1 V at tt (+0.6%), 1.802 against 1.789 at ff (+0.7%), 1.834 at +44.5 mV against 1.842 at ss (-0.4%) |
| detector delay | benches/pfd.sp with its input edges measured | 22.3 ps at tt and 17.8 ps at ff against the 49.9 and 37.7 ps reset pulse used before. The first cycle moves by under 0.1 ps over 0 to 50 ps |
| pump current at the check's common mode | the check's filter charge per cycle against its error | 76.7 uA at tt and 102.8 uA at ff against the pump bench's 75.8 and 101.1 uA, with a further -0.14 and -0.29 fC a cycle that no error explains. The first pulse after the step carries 3.0% (tt) and 4.5% (ff) more charge than the bench's current gives |
| common mode into the VIC | benches/vco.sp with the filter's common mode moved by +/-20 mV at Vd = -49 mV, band 10 | 32.8 MHz/V at tt and 34.8 MHz/V at ff. The check's common mode fell from vdd/2 to 8.8 mV below it before the step and to 12.4 mV below it at the end (tt) |

The fitted quantity that was short is the replica pole. The pole bench drives the VIC input through the filter's resistors, so its lag holds the input RC, which in the loop is part of the filter. The fit now takes the pole from the bench driven directly and adds Cin to C2 (model.fit.pole_and_input), and it takes the gain at the preset Vd. The first-cycle corrections of the Python model before and after the mend are listed below, each on the check of the same dev run, in ps. The gain mend alone moves them by under 1%.

| Corner | Check | Fit before | Fit after | Behavioural loop |
|---|---|---|---|---|
| tt | 7.69 | 6.83 | 7.08 | 7.10 |
| ff | 10.93 | 9.54 | 9.84 | 10.06 |
| ss, resized VIC and replica | 3.88 | 2.75 | 3.64 | 3.95 |

A split of the checks shows what remains. The check's own Vd, passed through the fitted gain and pole, gives the ring's frequency in every cycle within 0.2 ps of phase at tt and ff once a steady fall of the ring's frequency is taken out. That fall, about 140 kHz each reference cycle at tt and 180 kHz at ff, is there before the step as well, where Vd is nearly still, and the check's error already curves upward over its three cycles before the step (-1.70, -1.37, -0.80 ps at tt). The common mode accounts for about a fifth of it (12 mV at 33 MHz/V). The rest of its cause was not found. At ff the first cycle's remaining 1.1 ps is about 0.45 ps from the pump's extra charge and 0.35 ps from the fall. No model carries either, so the difference grows by about 1 ps a cycle over the check and sets model_error_pct at its last cycles.

### 6.2 Agreement

The figures below are model_error_pct of the two models against the check, in percent. The dev runs are those of section 4.2 of the behavioural notes.

| Corner | Python model, CI run of 5545ead | Python model, dev run | Behavioural loop, CI run | Behavioural loop, dev run |
|---|---|---|---|---|
| tt | 9.02 | 9.71 | 12.0 | 7.29 |
| ff | 12.0 | 12.0 | 15.9 | 8.50 |
| ss | 7.59 | 7.18 | 8.64 | 1.90 |

The Python model's figure at tt rose from 9.0 to 9.7%, because its start frequency is now fitted to the check's drift (-0.37 MHz against -0.53 MHz from the drift alone), and the larger start frequency had offset part of the ring's fall by chance. On the ss check of the dev run the fit before the mend gives 5.87% against 7.18% after it, while its first cycle is 29% short against 6%. The figure is set at the last cycles, where neither fit carries the ring's fall.

