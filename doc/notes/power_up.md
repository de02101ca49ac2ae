# Design notes: ring start from power-up

## 1 Start sequence

The ring is started by ring_rst, which the logic holds high through the first 16 reference cycles (64 ns) of RESET. RESET is taken to begin when vdd reaches 95%. While ring_rst is high, ring_start pulls p0 up and n0 down, so the ring stands in a fully switched state, and replica_bias drives vref from a low-resistance divider. The release of ring_rst flips stage 0 with a full differential step, and the ring runs at its regulated swing within the first nanosecond at tt.

The bypass of the vref filter is a divider of the same ratio as R1 and R2 (880 Ohm and 1.12 kOhm), switched at both ends and joined to vref through a transmission gate. It draws 0.35 mA only while rst is high. Out of reset the divider's tap is tied to the replica's low node, which the loop holds within a few mV of vref, so the open gate has almost no voltage across it. The filter keeps its full 246 ns time constant and its noise role in lock.

## 2 Failures met

### 2.1 vref not ready at the release

replica_bias filtered vref with 10 pF on 24.6 kOhm and had no bypass. 45 ns into the ramp vref was at 0.06 V of its 0.39 V, vbp sat at 0 V and the ring ran unregulated (1.11 V differential swing at tt). The bypass of section 1 was added on a new rst port, wired to the ring's rst inside ring.

### 2.2 Bypass leakage in lock

The first bypass tied the tap straight to vref and left both ends floating on open switches. In an operating point of replica_bias alone at ss (rst low) vref stood 6.5 mV above 0.56 vdd, because the 64-fin PMOS header leaked about 0.3 uA into the 24.6 kOhm filter. On the vco bench (band 9, ss) the ring then ran 1.1% fast. The tap now reaches vref only through the transmission gate and is held at the replica's low node out of reset. The same operating point then gives vref within 3 uV of 0.56 vdd at tt, ss and ff.

### 2.3 Charge step on vref at the release

With the foot switch driven by rst and the header by the inverted rst, the foot opened first and the tap rose toward vdd while the transmission gate was still on. vref stepped by 1.2 to 1.5 mV at every corner within 6.5 ns of the release. The foot is now driven through a second inverter, so the gate opens before the divider does, and the step is below 0.1 mV.

### 2.4 Ring held near balance in reset

ring_start pulled only p0 up. The loop's inversion then pulled n0 up as well, and the release gave no differential step. At ss the ring grew from numerical noise and had not started by the end of the run. A 48-fin NMOS now pulls n0 down while rst is high, with a 48-fin dummy held off on p0 next to the 96-fin PMOS dummy on n0, so both outputs carry the same load. In reset n0 stands at 0.14 V at tt and 0.36 V at ss with p0 at 0.64 V and 0.63 V (benches/power_up.sp). The open switch leaks 0.11 uA at ss and 125 C with 0.7 V across it, well under 1% of a stage's current (1.41 mA at 3.0 GHz and 2.60 mA at 4.75 GHz at tt, tail_noise runs of the block bench in the CI run of 65505c8).

## 3 Results

The figures of benches/power_up.sp are given below. Codes are the logic's presets (band 9, gain 4), vdd ramps in 10 ns, bias_rst stays high and ring_rst falls 64 ns after vdd reaches 95%. The settled swing is the differential swing of stage 2 over the last 4 ns of the 90 ns run.

| Corner | powerup_ns | Settled swing (mV) | Frequency at end (GHz) | CPU (s) |
|---|---|---|---|---|
| tt | 64.0 | 354 | 3.70 | 117 |
| ss | 70.0 | 317 | 2.56 | 100 |
| ff | 64.0 | 375 | 4.49 | 129 |

At tt and ss the frequency at the end of the run is below that of the vco bench at the same codes (4.60 GHz at tt, 4.23 GHz at ss), because vbn is still rising 16 ns after the release (0.345 to 0.372 V at tt, 0.294 to 0.329 V at ss). The tail bias, not the ring or the replica, sets this, and the settled swing shows the replica regulating.

## 4 Other benches

The vco bench (band 9, gain 4, Vd = 0) gives the frequencies below before and after the changes of section 2.

| Corner | Before (GHz) | After (GHz) |
|---|---|---|
| tt | 4.6007 | 4.6058 |
| ss | 4.2335 | 4.2358 |

benches/replica_pole.sp gives 207.5 MHz at tt before the changes and 93.7 MHz at ss after them, below the 100 MHz that the replica loop must reach at ss.

## 5 Results with the wider VIC

The VIC's output path now runs at ten times its former current, with 100 pF on its gate line and a reset boost of 100 times the reference (doc/notes/bias.md, section 7). The figures of benches/power_up.sp as committed at 2abe5de with that VIC are given below (development runs on 2026-12-21).

| Corner | powerup_ns | Settled swing (mV) | Frequency at end (GHz) | CPU (s) |
|---|---|---|---|---|
| tt | 64.0 | 366 | 4.12 | 94 |
| ss | 64.0 | 339 | 3.08 | 100 |
| ff | 64.0 | 376 | 4.54 | 113 |

The ring now ends the run nearer the frequency of the vco bench, because the larger boost brings pfilt closer to its level by the release. At ss pfilt is 107 mV from its reset level at the release and 0.18 mV at the end of RESET (265.5 ns), and vbn rises from 0.319 V at the release to 0.347 V 16 ns later (a copy of the deck run to 330 ns).

## 6 Run time

benches/power_up.sp ran its 90 ns at a 5 ps step, although only the bias moves between the end of the vdd ramp and the release of ring_rst. The step is now held to 20 ps over the ramp and its first nanosecond and to 5 ps from the release to the end, by two window instruments (benches/step_window.va) with one edge each in the run, and may reach 50 ps between them. A step of 200 ps there stopped the ff run with a time step too small in bias_ref, at 3.7 ns without the ramp window and at 29.9 ns with it.

The figures before and after the change are listed below. Each pair of runs was made back to back on 2026-12-21 as development runs of the deck alone. Both runs of a pair used one copy of the cells, taken while vic and replica_bias were being resized, so they saw the same netlist. That copy already carried the wider VIC of section 5, before its last changes, and powerup_ns at ss is 64.0 ns on both decks. The ff row is a single run of the new deck on the working tree's later cells, and CI of 5545ead gave 64 ns there. CPU is the user and system time of the ngspice run, on a machine that other runs loaded to 5 to 7 on 8 cores.

| Corner | Deck | powerup_ns | Settled swing (mV) | Frequency at end (GHz) | CPU (s) |
|---|---|---|---|---|---|
| tt | before | 64.01 | 364.28 | 4.0950 | 106.0 |
| tt | after | 64.01 | 364.28 | 4.0950 | 45.8 |
| ss | before | 64.01 | 337.24 | 3.0416 | 90.3 |
| ss | after | 64.01 | 337.24 | 3.0417 | 35.8 |
| ff | after | 64.01 | 375.56 | 4.5372 | 49.0 |

## 7 Settling at the start of BAND

The figure of sections 3 to 6 ended with the last 1 ns window after the release whose swing was below half the settled one, and the run stopped 16.5 ns after the release. The ring starts within a nanosecond of the release at every corner, so the figure lay between 64 and 76.5 ns whatever the bias did. With C20 doubled to 200 pF it still gave 64.01 ns at tt, while vbn and the frequency at the end of the run were far from their final values.

The deck now follows RESET to its end. ring_rst falls 64 ns and bias_rst 256 ns after vdd reaches 95% (t95), and the run stops 8 ns after the start of BAND (273.5 ns). The final values are taken in the same ngspice run from the released state (vdd and the preset codes at their levels, bias_rst low). vbn is that operating point's. The frequency comes from 10 ns of the ring started from that point with a 1 ns kick on ring_rst, counted from 3 ns, because the gate line's filter (50k and 100 pF, 5 us at tt) would need a run of tens of microseconds. Both runs hold the step to 5 ps while the ring runs, so their frequencies carry the same step error, and the step may reach 50 ps between the ramp and the release. The figures are taken by model/power_up.py as the bench power_up, and are listed below.

| Figure | Definition |
|---|---|
| vbn_error_pct | mean vbn over the last 16 whole ring cycles before t95 + 256 ns, against the released operating point |
| freq_error_pct | frequency over the same 16 cycles from interpolated rising crossings of p2 - n2, against the reference run |
| powerup_ns | time after t95 from which vbn (every time point) and the frequency (every window of 16 cycles, at its last edge) stay within 1% of their final values, to the end of the run |

The rows power_up (at most 200 ns), power_up_vbn and power_up_frequency (each within 1%) judge them at every corner. A value still outside 1% at the end of the run makes powerup_ns the end of the run less t95, a lower bound that fails the row, and the bench says so. A dead ring or a swing above 600 mV in either run, a missing sequence edge or fewer than 16 cycles before BAND stop the bench with an error.

The figures of `signoff sim` of power_up on the working tree of 8abac40 (dev runs of 2026-12-22, tt alone, ss and ff side by side) and of the same runner on the tt netlist with C20 at 200 pF (dev run of 2026-12-22) are given below.

| Case | vbn error | Frequency error | vbn settles | Frequency settles | powerup_ns | Final vbn, frequency | CPU and wall time |
|---|---|---|---|---|---|---|---|
| tt | +0.086% | +0.116% | 100.1 ns | 126.3 ns | 126.3 | 0.3934 V, 4.643 GHz | 192.6 s and 192.7 s |
| ss | +0.110% | -0.051% | 167.3 ns | 205.7 ns | 205.7 (missed) | 0.3874 V, 4.492 GHz | 181.1 s and 181.2 s |
| ff | +0.014% | -0.085% | 71.2 ns | 89.3 ns | 89.3 | 0.3948 V, 4.625 GHz | 200.1 s and 200.3 s |
| tt, C20 at 200 pF | -0.224% | -0.855% | 200.0 ns | 249.8 ns | 249.8 (missed) | 0.3934 V, 4.643 GHz | 204.1 s and 204.0 s |

In share the frequency moves about four times as much as vbn, so the frequency sets powerup_ns at every corner. At ss it enters 1% 5.7 ns after the row's 200 ns, and the row is an open item (signoff/pending). With the doubled capacitor both errors at the start of BAND still lie within 1% at tt, and only powerup_ns fails. At tt vbn and the frequency end RESET about 0.1% above their released values, where the centre current steps down by about 0.4% out of RESET and settles with the filter's 5 us (open item pfilt-after-reset). The ring runs for 200 ns at the 5 ps step, so the bench takes about four times the CPU of the former 90 ns deck.

tests/test_power_up.py runs the measures on stand-in waveforms with known answers, feeds them broken inputs, and runs `signoff sim` of power_up at tt on a copy of the project with and without the patch tests/cases/power_up_gate_line_doubled.patch (C20 at 200 pF). The row power_up is met on the copy without the patch and missed with it (pytest run of 2026-12-22).

## 8 Time step with the Q buffer

With the Q output buffer and clock_load added to the deck's loads, the run at tt stopped at 26.75 ns with a time step too small at bias_ref's vset, 50 ps being the largest step between the ramp and the release. Copies of the deck of a pytest run of the power-up tests (2026-12-22) showed the cause: without the Q buffer the run ended, and without clock_load it stopped at the same point. With step_max at 20 ps the run with both ended, in 360 s of analysis against 329 s for the run without the Q buffer on the same loaded machine. The copy with the VIC's gate-line capacitor doubled (tests/cases/power_up_gate_line_doubled.patch, which the power-up tests apply) then stopped at 41.0 ns at 20 ps, also with the gear method or with trtol at 1, and ended at 10 ps (241 s of analysis). step_max is now 10 ps. The figures with the new loads come from the power_up bench in CI.

## 9 Released operating point at ff

In the CI run of 5c5a0f7 (2026-12-23) the deck at ff, with the Q buffer and clock_load on the ring, found no released operating point, and the reference run's own operating point failed the same way (dynamic and true gmin stepping and source stepping). The wake deck had met the same failure at -40 C (doc/notes/wake.md, section 5.2). The released operating point is now the last point of a sweep of temperature from 27 C to the corner's in ten steps, and the reference run that follows solved its operating point after it on a copy of the CI's ff deck. The runner passes the corner's temperature as t_corner.
