# Design notes: standby and wake

## 1 Standby

Standby stops every block that draws current in lock and keeps every filtered gate line at its level, so the wake needs no recalibration on account of the bias.

- The logic drops en, pump_en, ring_rst and bias_rst, holds div_rst and force high and keeps every code. ring_rst stays low through standby: with the tails off, ring_start's switches would conduct from vdd through stage 0's pair. It rises with en for the 16 wake cycles, which restart the bias on a held ring, and bias_rst rises with it (section 2).
- VIC. enb opens a PMOS switch at the drain of each copy on pfilt that is not already switched: N52 on the pair's tail bias (N4) and N53 on the band 0 part of the centre current (N19). The band cells' own switches take their gates from NANDs of the band bits with en. The pair's tails lose nbias, so the difference mirrors stop, and N29 pulls vbn to vss. The reference pair runs on its keeper alone (doc/notes/matching.md, section 4), so pbias stays near its level and pfilt holds its charge on C20.
- replica_bias. en low cuts the amplifier's bias at R6 through a 192-fin header, grounds ampbias, so N9 stops the first stage, and lifts first to vdd, so N10 is off and R3 holds vbp at vss. R1, R2 and C1 stay on, so vref keeps its level for the wake.
- cml2cmos. en is the gate of its tail, so the tail is off in standby, and a 2-fin PMOS holds amp at vdd, so the output rests at a defined level and the inverters draw no current.
- The pump and the output buffer have their own en and were off in standby before.
- bias_ref has no standby input and keeps running, since every gate line is held from it.

benches/standby.sp is an operating point of the whole IP (cells/nitclk.sp) in the standby state, with the codes held from lock at N = 19 through kit inverters on a supply of the bench's own, the reference held low and the output loads of the loop bench. The block bench runs it at every corner and prints standby_mw and standby_ua with the currents of the paths of the earlier standby (ring_start's switches, the replica's output resistor and amplifier bias, the converter's tail), and the six largest device currents for the record.

## 2 Wake

On waking, en, ring_rst and bias_rst rise together. The replica and the ring's tails restart on a ring that ring_start holds in a fully switched state, so the swing is set before the ring runs. bias_rst closes the VIC's gate-line bypass, so C20 follows the reference pair's whole level, which differs from the keeper's by up to 4.6 mV under mismatch. 16 cycles (64 ns) later ring_rst and bias_rst fall, the ring runs, and BAND's first count starts when the logic wakes into BAND.

benches/wake.sp is the whole IP, started from its standby operating point. It runs 10 us of standby at a step of up to 50 ns, then the wake at steps of a few ps, and the ring runs for the last 24 ns after the release. Each control is the inverse of tanh edges through one kit inverter, so it has the edges of a logic output. An operating point with the ring free and en high gives the levels that vbp and the replica's tail current return to. The deck prints:

| Figure | Meaning |
|---|---|
| wake_us | the last of wake_vbp_ns, wake_itail_ns and wake_swing_ns, in us, which the wake row judges at 64 ns |
| wake_vbp_ns | from en at half of vdd to vbp's last entry into 1% of its running level |
| wake_itail_ns | the same for the replica's tail current, a copy of the ring tails on vbn |
| wake_swing_ns | the same for the held ring's swing at stages 1 to 3, against the swing just before the release |
| ring_start_ns | from the release to the last 0.5 ns window whose swing is under half the running swing |
| freq_end_ghz | the ring's frequency over the last 4 ns |
| vref_standby_mv | vref at the end of standby less its running level |
| idd_standby_ua | the IP's supply current over the last 1 us of standby |

It fails with an error line when an edge or a level cannot be measured, when the held swing still moves at the release, when a level was inside its band at the wake edge or outside it at the release, or when the ring does not run after the release.

## 3 Results

Whole IP, block bench at each corner (`make blocks`, dev runs of 2026-12-21 on the cells of this change, with the 1M resistors across the VIC's switches of doc/notes/matching.md, section 6.5):

| Corner | standby_mw | standby_ua | wake_us | wake_vbp_ns | wake_itail_ns | wake_swing_ns | vref_standby_mv |
|---|---|---|---|---|---|---|---|
| tt | 0.146 | 208.0 | 0.0223 | 5.5 | 22.3 | 6.2 | 0.06 |
| ss | 0.159 | 239.7 | 0.0377 | 21.9 | 37.7 | 13.8 | 9.41 |
| ff | 0.199 | 270.7 | 0.0177 | 3.9 | 17.7 | 4.4 | 0.00 |

Before this change standby drew 4.85 mA at tt (3.43 at ss, 6.86 at ff), about 3.5 mW: ring_rst stayed high with the tails off, so ring_start's switches conducted through stage 0's pair, the replica amplifier drove its output stage fully on with no tail current to regulate, and cml2cmos drew 56 to 113 uA with its inputs equal. The keeper is now most of the standby current (160 uA at tt). At ss and 125 C the rest is mostly subthreshold leakage of the VIC's wide output path (N15 at Vgs = 0, about 16 uA) through N29. The wake is set by the replica's tail current, which follows vbn as C20 returns to the whole pair's level through the bypass.

The wake deck runs without mismatch. Under mismatch the keeper's step adds to what the bypass must take out; at the worst of 64 seeds (4.6 mV) and the bypass's time constant at ss (about 25 ns), that is about another 1.2 time constants at ss, which the 64 ns of the wake cycles were not shown to hold: a wake deck under mismatch was not run (signoff/pending, wake-mismatch).

## Earlier wake bench

Before the whole-IP deck, benches/wake.sp ran the bias chain alone (bias_ref, cal_mux and the VIC) with a probe tail and no ring, and judged the wake on the probe's current. The sections below record its failures.

## 4 Failures met

### 4.1 Slow return of pfilt

en low used to pull pbias (N3) and pfilt (N44) to vdd. On waking, pfilt returned through 500 kOhm on 10 pF (5 us at tt, 7.2 us at ss) from 0.4 V away, so the probe current was back within 1% only after 28.5 us at tt and 38.9 us at ss (section 3), against the 0.8 us of ACQUIRE that follow a wake. N3 and N44 were removed, and the copies are now stopped at their drains (section 1). pfilt also stood 11.5 mV above pbias at ss (band 15, .op of benches/tail_noise.sp, development run on 2026-12-21), mostly from N44's off-state leakage across 500 kOhm. Without N44 the offset is 0.17 mV.

### 4.2 Operating point with switches at the sources

The first standby switches sat between the copies' source resistors and vdd, driven by enb, with always-on headers of the same density on the reference diode and the boost, so that the ratios held. They stopped the current as well (wake_us 0.0037 at tt and 0.0020 at ss), but the operating points of the vco, vic_dc and wake benches at tt, which drive en through kit inverters, lost gmin stepping and were found by source stepping. benches/vic_dc.sp took 418 s at tt against 89 s with the VIC of doc/notes/bias.md, section 6, and the wake bench at ff had no operating point without rshunt (it now converges without it). With en from a DC source, or with the switch gates tied to vss, gmin stepping converged. The switches were moved to the drains, and the band switches now take en through NANDs. benches/vic_dc.sp then takes 113 s at tt with no gmin failure, and its vbn is within 0.31 mV of the earlier VIC's at every code and Vd. The wake bench and the vco bench at bands 0 and 9 also converge by gmin stepping at tt, but band 15 on the vco bench still needs source stepping, which the earlier VIC did not. All of these are development runs on 2026-12-21.

### 4.3 Time step too small at the sleep edge

With a plain 20 ns step limit, the run stopped with a time step too small in the first kit inverter (node x1.n_m0_d) 30 to 60 ps into the edge of en, also with a 100 ps input edge. A 1 ns limit ran through. The step grid of section 2 brings the step down in halvings before each edge and grows it again after, and it gives the same wake_us, itail_end_ma and pfilt_move_mv as the 1 ns limit at ss (0.00183 us, 0.555371 mA, 0.0978 mV) in 3 s of CPU against 35 s.

### 4.4 Entry into the band not found

The entry into the 1% band was first taken with a crossing measured from the last time point outside the band. ngspice's meas reported it out of interval, probably because its search starts after the from time and the crossing lay in the very next step. The deck now takes the last crossing of that side's band edge over the whole run, which is the entry, because the current stays inside the band afterwards.

## 5 Start from the standby operating point

The wake deck holds the counter, so it starts from a solved neighbouring deck, as every deck with the counter does. The block bench runs benches/standby.sp and then benches/wake.sp in one task of its first stage, at the same corner, and writes a .nodeset of every solved node of the standby deck under xip into the wake deck. Both decks instantiate nitclk as xip, so each node keeps its name. The nets and code inverters of the bench itself are not written. Both operating points of the wake deck start from these nodes: the settled one with the ring free and en high, and the standby state at the start of the run.

An operating point inside a control block prints no node table, so the standby deck lists its nodes with `print all` between the lines "operating point nodes:" and "end of operating point nodes", which model/start.py reads. A listing with an unreadable line, a NaN or no closing line fails the bench, as a garbled table does.

The standby solution holds the pump's idle followers (hp and hn at vdd, where the clamps take them with pump_en low), so the wake deck's own start of 0.3 V for them was removed. The settled operating point at ss, which needed that start from the default one, solved from the standby's nodes. The runner fails when the standby's solution lacks either node. The standby deck holds the codes of N = 19 (band 9) and the wake deck those of N = 12 (band 3), so the code-dependent nodes start at the other code's levels, and Newton's method moved them to the wake deck's own at both corners.

The start that each deck solved is printed from ngspice's own solution: the standby deck's operating point, and the wake deck's first time point (the initial transient solution). The values below come from the dev runs of 2026-12-22 on c626f35 with this change in the working tree (build/dev/wake_standby.py through build/dev/env.sh, one ngspice process a corner).

| Node | standby, tt | wake, tt | standby, ss | wake, ss |
|---|---|---|---|---|
| xip.xcnt.q0 | 0.7000 | 0.7000 | 0.6649 | 0.0006 |
| xip.xcnt.q1 | 0.7000 | 0.7000 | 0.0006 | 0.6649 |
| xip.xcnt.q2 | 0.7000 | 0.7000 | 0.0006 | 0.6649 |
| xip.xcnt.q3 | 0.7000 | 0.7000 | 0.6649 | 0.0006 |
| xip.xcnt.qb4 | 0.7000 | 0.7000 | 0.6650 | 0.6650 |
| xip.xcnt.q6 | 0.0527 | 0.0527 | 0.5970 | 0.5970 |
| xip.xcnt.rst_int | 0.7000 | 0.7000 | 0.6650 | 0.6650 |
| xip.vbn | 0.0002 | 0.0002 | 0.0077 | 0.0077 |
| xip.vbp | 0.0000 | 0.0000 | 0.0001 | 0.0001 |

The start wrote 410 nodes at tt. The figures of the same runs are given below.

| Corner | standby_mw | standby_ua | wake_us | wake_vbp_ns | wake_itail_ns | wake_swing_ns | ring_start_ns | freq_end_ghz | vref_standby_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.146 | 208.3 | 0.0223 | 5.49 | 22.27 | 6.16 | 0 | 3.030 | 0.06 |
| ss | 0.163 | 245.3 | 0.0377 | 21.88 | 37.71 | 13.80 | 0 | 2.920 | 9.41 |

The wake figures equal those of section 3 to the printed digits at both corners, so the start moved no figure. The standby deck solves from its own default start as before, and its ss figures differ from section 3 because that run was on earlier cells. The wake deck took 282 s at tt and 345 s at ss, and the standby deck 5 s and 9 s. The wake and standby decks were not run at ff, and the block bench was not run.

### 5.1 Own start at ff

In a CI run on a clean clone of 8c732c7 (2026-12-22) the wake deck at ff, started from the standby's nodes, printed no wake or release edge: its settled operating point (ring free, en high) went through failed dynamic and true gmin stepping before the run, and the levels that the measures take from it were missing. The runner now runs the deck once more from its own start, with the pump's idle followers at 0.3 V as before section 5, where the start from the standby's nodes fails, and prints wake_start (0 from the standby's nodes, 1 from its own start). Where the own start serves, the wake deck does not start from a solved neighbouring deck. The own start failed at ff as well (CI run of 54e0810); section 5.2 gives the fix.

### 5.2 Settled operating point by a sweep of temperature

Cause. A copy of the CI's ff wake deck (CI run of 54e0810, 2026-12-22) showed that the settled operating point alone fails at ff: direct Newton, dynamic and true gmin stepping, source stepping and the transient start all failed, and the last node table was NaN throughout. The same copy solved with the header's temperature set to 27 C in place of -40 C, with vbp 0.3278 V and the replica's tail 3.809 mA. Neither 200 gmin steps, 200 source steps, noopiter, 1000 iterations, dropping the pump followers' nodeset nor holding the ring solved it at -40 C. The cause is the start at -40 C, not the circuit: from the 27 C solution every step down to -40 C converged at once.

Fix. The settled operating point is now the last point of a DC sweep of temperature from 27 C to the corner's temperature in ten equal steps; each point starts from the one before. The block bench passes the corner's temperature as t_corner (SIGNOFF_TEMP, no default), and the deck fails the run where the sweep does not have eleven points ending at it. The standby's nodes remain the start of the sweep's first point and of the run.

Copies of the CI's wake decks, each with the standby's nodes of its own corner (ngspice 1 thread, 2026-12-22):

| Corner | single operating point: vbp, V / tail, mA | sweep's last point: vbp, V / tail, mA |
|---|---|---|
| tt, 25 C | 0.295800 / 2.850557 | 0.295800 / 2.850564 |
| ss, 125 C | 0.275430 / 2.250228 | 0.275430 / 2.250233 |
| ff, -40 C | no solution | 0.319439 / 3.777573 |

At tt and ss the sweep gives the single operating point's levels to 3 parts in 1e6, against the 1% band that the wake rows judge. Dev runs of standby and wake through the block bench's runner on this change (build/dev/env.sh, 2026-12-22) gave at tt the figures of section 5 to the printed digits (wake_us 0.0223, wake_itail_ns 22.28, start 0). At ff the run started from the standby's nodes (wake_start 0) and gave wake_us 0.0177, wake_vbp_ns 3.94, wake_itail_ns 17.70, wake_swing_ns 4.37, ring_start_ns 0 and freq_end_ghz 3.053; the wake deck took 273 s. The own start of section 5.1 stays as the runner's second try.

### 5.3 Second try from the corner's temperature

In the CI run of 5c5a0f7 (2026-12-23), with the Q buffer and clock_load added to the IP, the sweep's first point at 27 C found no solution at ss from the standby's nodes, which are solved at 125 C, and the deck ran from its own start (wake_start 1). The runner now tries the sweep from 27 C, then a sweep from 1 C above the corner's temperature down to it, both from the standby's nodes, and last the deck's own start. wake_start prints the try that solved (0, 1 or 2). In a dev run at ss on 088dfc2 (2026-12-23) the second try failed as well, at 126 C, so the wake deck at ss runs from its own start (open item wake-start-ss, closed by section 5.4).

### 5.4 The settled sweep at ss: a branch that ends near 84 C

**Fault.** In the CI run on a clean clone of a05afb5 (2026-12-25), where every deck ran on ngspice's KLU solver, the wake deck at ss failed from all three tries, and the block bench at ss stopped there, so none of its rows had a figure at ss. The first try's sweep of temperature from 27 C stopped at 85.8 C ('Timestep too small', at a code inverter's inner node, which names where Newton's method last failed, not the cause); the second found no solution at its first point, 126 C; the own start's sweep stopped at 85.8 C as well.

**Cause.** Copies of those decks, and of the bench's standby and wake through its runner, at ss (dev runs of 2026-12-25):
- Standby and wake both on the sparse solver: the first try ran through and woke (434.9 s): wake_us 0.0211, wake_vbp_ns 8.79, wake_itail_ns 21.08, wake_swing_ns 13.17, ring_start_ns 0, freq_end_ghz 2.899 and vref_standby_mv 9.41.
- The CI's first-try deck, whose nodesets came from the standby solved on KLU and differ from those of the run above by at most 6 uV, on the sparse solver: stopped at 85.8 C, as on KLU. The two decks are otherwise the same.
- The same deck on KLU with 20 and 40 points in place of 10: stopped at 85.8 and 83.35 C.
- The same deck on KLU sweeping from 90, 100 and 110 C: ran through from 90 and from 110 C; from 100 C its first point found no solution.
- Code inverters held at DC through 1 H, as on the standby deck, did not change the stop of either try.

So the settled solution at ss has a branch that ends between 83 and 86 C, and the sweep's first point lands on it or on another branch by microvolts of its start, whatever the solver; the own start and the start at 126 C find no solution, and the fragile first point, not the solver, is the fault.

**Fix.** The wake deck ends at once where its sweep stops, so a failed try costs its sweep alone and not a whole run. The runner tries the sweep from 27 C, then from 90 and from 110 C (WAKE_SETTLE_FROM in model/run.py), then from 1 C above the corner's temperature, and last the own start. A stopped sweep counts as a failed operating point in model/spice.py, so every try runs once more on the sparse solver where its sweep stops on KLU. tests/test_retries.py checks the tries and that the deck ends where its sweep stops.

In the CI run of 00b249e (2026-12-25) the wake deck at ss stopped its sweep from 27 C on KLU and on the sparse solver, and ran through from 90 C on KLU (wake_start 1, wake_us 0.0211, freq_end_ghz 2.899), from the standby's solved nodes.

## 6 Keeper step and standby leakage

In standby the keeper (N1 and N2) alone holds pbias, and the bypass of the wake cycles takes the keeper's step (pbias in standby less pbias running) out of C20. At ss and 125 C that step was +3.13 mV without mismatch. Of it, +2.29 mV came from the main part's source switches. As single 640-fin devices they leaked 1.14 uA (N45) and 2.94 uA (N46) there, which N3 drew from pbias and N44 drove into it. The other +0.84 mV is the keeper's own offset from the whole pair at ss, because R21 and R7 are set for tt and the switches' on-resistance does not follow rscale. For the same reason the keeper lies 0.51 mV below the pair at ff.

Each switch is now a stack of two 1280-fin devices (N45 over N47, N46 over N48). Two devices of twice the fins in series have the on-resistance of the single 640-fin device at every corner, so R21 and R7 are unchanged. In standby a 4-fin tie (N49 on the NMOS stack, N50 on the PMOS stack) holds the stack's middle at the far rail, so the device next to the main part sees 0.3 V of reverse gate drive. Longer devices alone would not do. At ss and 125 C a 20 nm device leaks 1.79 nA a fin (NMOS) and 4.57 nA (PMOS) at 0.3 V, and a 60 nm device 0.56 and 1.49 nA, but with 1.7 and 1.8 times the on-resistance a fin, so at equal on-resistance the leakage only halves. A plain stack of two at twice the fins leaks 0.92 times as much as the single device. The outer devices' leakage now flows from rail to rail through the ties (2.9 and 7.8 uA at ss and 125 C, with the ties' nodes within 8 and 15 mV of their rails).

### 6.1 Leakage's move

The leakage's move is pbias in standby with the switch devices in place less pbias in standby with every switch and tie device removed, on nominal devices. Both come from operating points of the mismatch deck at band 8 and gain 4 with the committed charge pump (dev runs of 2026-12-23):

| Corner | Step before, mV | Leakage's move before, mV | Step after, mV | Leakage's move after, mV | Running pbias, after less before, mV |
|---|---|---|---|---|---|
| ss, 125 C | +3.128 | +2.287 | +0.841 | -0.001 | +0.0001 |
| ss, -40 C | -0.031 | -0.001 | -0.030 | 0.000 | 0.0000 |
| tt | +0.014 | +0.008 | +0.005 | -0.001 | 0.0000 |
| ff | -0.514 | -0.002 | -0.513 | -0.001 | -0.0001 |

Running, the stacks drop 5.79 mV (NMOS, 11.6 Ohm) and 8.68 mV (PMOS, 17.4 Ohm) at ss and 125 C, and 4.58 and 6.28 mV at ss and -40 C, as the single switches did. The standby deck of the whole IP draws 255.4 uA at ss against 245.9 uA before, and 208.7 uA at tt against 208.3 uA (dev runs of 2026-12-23).

### 6.2 Forced keeper offset

Over mismatch seeds 1 to 64 at ss the keeper's step has a mean of +0.883 mV and a sigma of 1.807 mV, with seed 28 the furthest at +5.29 mV (mismatch deck, dev run of 2026-12-23). The nominal step, which holds the leakage's move, plus three sigma is +6.262 mV. A delvtrand of +7.22 mV on N2, the keeper's PMOS diode, gives that step at ss nominal. A positive delvtrand raises pbias, by about 0.75 mV of step a mV.

The block bench at ss runs the wake deck a second time with this offset. The runner sets it by alter after every reset, because reset in ngspice undoes an alter, and the deck prints the offset read back from the device and the step (pbias at the end of standby less its settled level). The bench fails when the offset read back differs or the step lies more than 1 mV from +6.262 mV. It prints wake_keeper_forced_us, wake_keeper_forced_step_mv and wake_keeper_forced_start.

Wake deck at ss (dev runs of 2026-12-23):

| Run | wake_us | wake_vbp_ns | wake_itail_ns | wake_swing_ns | Start |
|---|---|---|---|---|---|
| Single switches | 0.0377 | 21.85 | 37.69 | 13.80 | 2 |
| Stacked switches | 0.0199 | 8.79 | 19.89 | 13.14 | 0 |
| Stacked, N2 at +7.22 mV | 0.0453 | 30.74 | 45.32 | 13.33 | 0 |
| Stacked, N2 at -7.20 mV | 0.0134 | 9.17 | 9.09 | 13.39 | 0 |

These runs had the former pump cell. With the pump's new common-mode feedback (doc/notes/pump.md, section 23) the forced deck found no settled operating point at ss: its temperature sweep stopped near 85 C at the inner node of a code inverter (xn4), from the nominal wake's start, from 126 C and from the deck's own start, at +7.22, +7.60 and +8.07 mV, and at +7.22 and +8.07 mV also with 40 sweep steps in place of 10 (dev runs of 2026-12-23). The nominal wake at ss solved from its first try and woke in 19.9 ns (dev run of 2026-12-23 with the new pump cell). The mismatch bench's own seeds at ss (2001 to 2064) give a keeper sigma of 2.020 mV, so the forced offset is now +8.07 mV on N2, for a step of +6.90 mV (+6.896 mV in a DC operating point at ss). The bench takes the first try alone for the forced run, because each failing try costs a whole run, and without a solution the row wake_keeper_forced has no figure and stays open.

The forced runs showed a step of +6.285 mV and -4.560 mV in the wake deck. The forced wake meets the 64 ns of the wake row with 19 ns to spare. -7.20 mV gives the nominal step less three sigma (-4.58 mV on the mismatch deck) and wakes faster than the nominal deck, so the bench forces the positive side.

With +7.22 mV forced, every try of section 5.3 from the standby deck's nodes failed at ss. The sweep from 27 C stopped at 85.8 C, and after the sweep from 126 C the transient's operating point was not found. The forced run therefore starts from the nominal wake's first time point, the standby state of the same deck, through the same three tries. The nominal wake's tries are unchanged.

### 6.3 Wake edge

The stacks also shorten the wake at tt, from 0.0222 to 0.0158 us (wake_itail_ns 22.25 to 15.83), although the leakage's move there is under 0.01 mV. At ff the wake is 0.0132 us (dev runs of 2026-12-23). The wake edge pulls the main part's sources from their standby levels to the rails, and the kick on pbias reaches C20 through the bypass, which then takes it out. With the single switches pbias swung from +28.7 to -33.4 mV around the edge and pfilt rose 3.96 mV. With the stacks enb falls 320 ps after en in place of 104 ps, because N46 and N48 put 2560 fins on enb in place of 640, and the stack middles discharge at the same time. pbias then swings only from -5.3 to +6.1 mV, and pfilt rises 2.65 mV (traces of the wake deck at tt, dev runs of 2026-12-23).
