# Closed-loop integration notes

## 1 Code pins shorted to the ring

The first transistor loop (benches/loop.sp at tt, 40 ns) divided by 31 instead of 19, and the code pins n3 to n0 sat between 0.58 and 0.66 V at the operating point. The top level named its ring outputs p0 n0 to p3 n3, which are also the names of its divider code ports, so the ring's negative outputs were wired to the code pins. The ring nets of cells/nitclk.sp were renamed ring_p0 to ring_n3, and the same run then divided by 19.

## 2 No operating point for the whole loop

With the first cells, the loop deck stopped before its first time step with "Transient op failed" after gmin and source stepping. The TSPC counter left dynamic nodes with no path at DC, and the kit cells in the logic left stack nodes floating. After the counter's leak resistors and the own gates that replaced the kit cells, source stepping converges at tt. The loop deck also sets rshunt to 1 GOhm, which ff needs for the stack nodes of static gates.

## 3 Start from power-up stayed dead

A run started with uic and both supplies ramped from zero in 0.5 ns drew 0.66 mA and the ring never started in 500 ns. bias_ref came up in its zero-current state, with its amplifier output held at vdd by the 0.5 pF pole capacitor and slewing on a few microamperes. The loop benches start from the operating point instead. A start-up path for bias_ref is an open item, because a cold start from power-up depends on it.

## 4 Time step too small at the reference edges

Runs with KLU stopped at 33.1 ns and with the default solver at 601 ns, both with "Timestep too small" at node ref, the input of the reference buffer. The corners of the PWL reference met the extracted kit inverter there. The reference is now a tanh-shaped source with the same 30 ps edges through 200 Ohm, and no run has stopped since. KLU is not used in the loop decks.

## 5 Whole loop over 30 minutes a corner

The closed loop on transistors ran at 3.8 to 4.4 s of CPU per simulated ns at tt (4 ps steps, 2857 circuit equations, about four Newton iterations a step, 83% of the time in device evaluation), so 160 reference cycles would take about 41 minutes. Replacing the kit cells inside the IP with own gates and cutting the bench's code drivers to one inverter a bit halved the equations but not the device evaluations. The loop bench therefore uses the two-run scheme of the specification: a settling run with the behavioural oscillator and divider fitted at the corner, and ten reference cycles on transistors alone, started in lock.

## 6 Detector state at pump turn-on

In a transistor run whose counter was released while the ring ran 0.7% slow, the first divided edges came 264 ps ahead of the reference, after the detector had already latched the reference edge before them. The detector read the error as 3.74 ns late and drove the loop the long way round, to Vd = 0.265 V. The check run now releases the counter so that its first edge follows a reference edge by about 20 ps, and turns the pump on only after both edges of that cycle.

## 7 Operating point of the vco bench

In the first CI run the vco bench had no operating point at band 9 (tt) once its ring reset came from a tanh-shaped behavioural source, while the same deck with a pulse source converged at bands 8 to 12. Source stepping ramps independent sources only, so the behavioural reset stayed at vdd while the supply ramped. The vco bench keeps the pulse source. A shunt of 100 MOhm on every node also made the operating point converge, but it moved the ring frequency of band 9 by 1.6% through the high-impedance bias nodes, so the benches keep 1 GOhm. At ss (no operating point) and ff (time step too small in a kit code inverter) the bench still fails, and those corners are open.

## 8 Time step too small at ff at the counter's release

In the CI run of c09b6ab the loop bench at ff stopped in its free run (pump off) at 3.372 ns with a time step too small at node ref. A dump of every node at the stop showed ref still and the counter's TSPC stages all switching on the first clock edge after the release at 3.0 ns, with a1 of the count flip-flops held at -61 mV since the reset. More Newton iterations (itl4 50 and 100), gmin 1e-11 and Gear integration each stopped at the same point or a later one. A copy of the deck with a 3 ps or 3.2 ps largest step ran through its 14 ns, and 2 and 2.5 ps through 5 ns; the same failure at 3 GHz in the divider deck was mended by its 2.5 ps step (divider notes, section 8). Fix: the loop deck's largest step is 4 ps times the corner's capacitance scale, at most 4 ps, so tt and ss keep 4 ps and ff runs at 3.2 ps.

With that step the loop bench at ff (dev run of 2026-12-20) passed the free run and then stopped in the settling run (behavioural oscillator and divider, transistor detector, pump and filter) at 30.23 ns, 28 ps after the pump's turn-on, with a time step too small at node ref. Copies of that deck run to 36 ns: 4 ps and 3 ps stopped there, 3.2 ps and 2 ps ran through; with the pump's enable from a PWL edge instead of the tanh source, 3 ps ran through, 3.2 ps stopped at the turn-on and 4 ps at 32.25 ns. A shunt capacitance on every node (cshunt 1e-18 and 1e-17 F) did not help. No cause was found; the stop moves with the step by tenths of a ps, as a Newton iteration that ends in NaN would. The runner now runs a loop deck that stops with a time step too small (not at its operating point) again at 0.8 times its step, with the settling run's f0 correction taken at the step that ran, and prints each run's scale (check_free_step_scale, check_step_scale, settle_step_scale, compare_step_scale). The settling deck keeps 4 ps at every corner, so that its f0 correction holds.

## 9 An extra reference edge at the step of the settling run

A dump of every node at the ff stop of the settling run showed the reference source itself jumping from 0.60 to 0.09 to 0.74 V over three steps at the pump's turn-on. The settling run applied its 100 ps phase step (a unit step inside the tanh reference) half a period after a divided edge, which is where the reference's falling edge lies: the jump moved the reference from 15 ps after its falling edge to 85 ps before it, so the reference rose again and fell 85 ps later, an edge that no reference makes and a discontinuity without a breakpoint. In the CI run of c09b6ab this extra edge is what settle_step_error_ps measured at tt (-1987 ps, about half a period, against -87.9 ps at ss). Fix: the pump turns on and the step applies a quarter period before a rising edge, in the low phase, where the reference is flat before and after the jump, as the transistor check already did. Copies of the ff settling deck with that timing, run to 40 ns: 3.6, 3.2 and 3 ps ran through, 4 ps stopped at 32.32 ns, at the first rising edge after the step, so the runner's rerun at 0.8 times the step stays.

## 10 The loop at ff, still open

A run of the loop bench at ff on 6cf7581 (dev run of 2026-12-20), with the timing of section 9: the free run passed at 3.2 ps; the transistor check stopped at 62.6 ns at 3.2 ps and ran through at 2.56 ps (1079 s); the settling run stopped at 32.3 ns at 4 ps and at 48.3 ns at 3.2 ps, in the first cycles of the pump after its turn-on, and at 2 ps it had not finished after the runner's 40 minutes a run, on a machine loaded by a CI run. A run of 2 ps through 672 ns takes about twice the 4 ps run's CPU, more than CI's time allows, so the rerun stops at 0.8 times the step, the loop bench fails at ff, and the rows lock and model_agreement at ff stay open. The 40-minute limit a run was also a wall-clock limit that a loaded machine could reach at tt; it is now a hang guard of 110 minutes. No cause of the stops was found: they come at the detector's and pump's edges at ff (-40 C), at times that move with the step, and a dump at the first of them found the extra reference edge of section 9 and nothing else out of place.

In the CI run of 0e3d530 the settling run at tt, with the fit of that run, stopped at 4 ps at 256.4 ns with a time step too small at node ref and ran through at 3.2 ps (settle_step_scale 0.8, lock error 3.86 ps); the earlier CI runs at tt, with other fits, had run through at 4 ps. So the stop is not an ff matter only: it comes with the settling deck at any corner, at times that move with the fit's numbers. Copies of the tt deck run to 270 ns: a 20 fF capacitor on the reference input (200 Ohm source) stopped at 260.4 ns, and Gear integration stopped at 20.4 ns. The rerun at 0.8 times the step covers tt here; the cause is still open.

## 11 Cause of the stops: Newton divergence that every retry inherits

Cause. A copy of the kit's FinFET model compiled with a print of any device whose charge or current left the finite range (a debug build kept under build/, not committed) showed, at each stop, that the first Newton iteration that failed diverged at the detector's edge latch: in the ff settling deck at 2.21 ns, 20 ps after a falling reference edge, the latch's internal nodes set_ref and qb_ref swung -0.9, +1.4, -2.6 V on successive iterations, then the gate-tunnelling currents of the neighbouring devices overflowed (1e16 A at a gate voltage of 5 V) and every node became NaN ("non-convergence, node ref is nan" with ngspice's debug output on; ref is only the first node in the list). The kit's model has no voltage limiting ($limit), and ngspice starts the Newton iteration of a compiled Verilog-A device from the last iterate, not from the last accepted point, so each retry at a step cut by 8 starts from NaN and fails too, down to a step of 5e-24 s. That is why a 4e-23 s step could not pass a point that a 4 ps step had nearly reached, and why the stops moved with the step, the tolerances (reltol 1e-4 stopped at 0.44 ns), Gear and KLU by nothing but chance. Every stop of the settling deck, in sections 8 to 10 and in these copies, came within 0.4 ns of a reference edge or at the pump's turn-on. Among copies of the ff settling deck run to 150 ns, 4, 3.6 and 3.2 ps stopped and 3 ps ran through; holding the step at 1 or 2 ps only while a few logic nodes were between their rails did not help, because the latch switches after its inputs have settled.

Fix. benches/step_window.va, an instrument with no effect on any node, bounds the step of the loop decks to 2 ps (times the run's step scale) in windows from 150 ps before to 400 ps after every rising reference edge, 30 ps before to 200 ps after every falling one, and for 400 ps after the pump's turn-on and the counter's release; elsewhere the deck keeps its own largest step. The windows are 19.5% of the time, and the settling run's f0 correction takes the time average of the squared step (13.66 ps^2 against 16; tests/test_step_window.py). Copies of settling decks through their whole 672 ns at 4 ps with windows that ended 200 ps after a rising edge (dev runs of 2026-12-20, one thread each on a shared machine): the ff deck that stopped at 32.3 ns ran through at 2 ps in the windows in 1879 s, and at 1.5 ps in 1969 s; the tt deck of the CI run of 0e3d530, which had stopped at 256.4 ns, ran through in 1846 s. A run of the loop bench at ff with those windows (dev run of 2026-12-20 on this change) passed the free run, the transistor check at 3.2 ps and the settling run at 4 ps, but its comparison run stopped at 4 ps at 40.49 ns, 201 ps after a rising edge, and ran at 3.2 ps (lock error 5.48 ps, model error 15.4%). The rising windows now end 400 ps after the edge, and a copy of that comparison deck with them ran through at 4 ps. The runner's rerun at 0.8 times the steps stays for a stop that the windows do not prevent.

## 12 Operating point of the transistor check at ff

In the CI run of cd030a1 the transistor check at ff failed at its operating point: the direct Newton solve ended in NaN at every node, and dynamic gmin stepping, true gmin stepping and source stepping each failed after it. The dev run of the same bench an hour earlier, whose check differed only in Vd (-47.98 against -48.12 mV, from its own free run) and the reference's offset, had passed. Cause: the mechanism of section 11 at the operating point. The direct solve diverges from its start, and the NaN it leaves is where ngspice's compiled Verilog-A devices start the stepping that follows, so no later method recovers. A copy of the failed deck with `.options noopiter`, which begins with gmin stepping, took its operating point and ran (dev run of 2026-12-21, 21 s for 0.3 ns), and the copy without it failed as in CI (47 s). Fix: a loop deck whose operating point fails is run once more with noopiter at the same step, and the start that gave the operating point is printed (check_op_start and the like, 0 for the direct solve, 1 for gmin stepping); a deck that fails at both starts fails the bench (tests/test_retries.py). The divider deck, whose operating point has its own starts (divider notes, section 14), is unchanged.

## 13 The reference spur read from the behavioural output was the simulator's

In the CI run of 4168737 (2026-12-21) spur_dbc read -57.4, -57.5 and -57.3 dBc at tt, ss and ff, against -78.3 and -77.2 dBc at tt and ss in the CI run of 0e3d530, with no change in the pump or filter. Cause: the settling run's oscillator is a trapezoidal quadrature oscillator, which runs slow by (2 pi f h)^2 / 12 at a step h. The step windows of section 11 hold the step at 2 ps for 19.5% of every reference period and 4 ps otherwise, so the oscillator's frequency steps by about 0.09% at each window: a frequency modulation at the reference rate that exists only in the simulator, about 0.015 rad of phase, which is the -57 dBc. Before the windows the 0.2 ps steps that the model takes before each divided edge did the same on a smaller scale, so the -78 dBc was most likely the simulator's too; the earlier runs were not read again to show it. The control voltage of the same runs carries a ripple at 250 MHz of 1.0 uV at tt, 8.9 uV at ss and 0.5 uV at ff. Fix: spur_dbc is now the narrowband FM sideband of that ripple through the oscillator model's own pole and gain (model/measure.py, fm_sideband_dbc, with a known-answer test and a test that a missing pole or a doubled gain moves it), which is what the behavioural oscillator turns the ripple into, without the integration error. On the settling data of the CI run of 4168737 it gives -110.8, -98.9 and -117.2 dBc at tt, ss and ff, and the CI run of fbdcd19, with this measure in the bench, printed the same.

## 14 Settling run length and CI time

The CI run of fbdcd19 took 63 minutes on 8 cores, over the 60 that the plan allows. The loop bench was its longest chain: its block runs and free run, then the settling run, which took about 1850 s of one core at each corner under CI's load while the block benches shared the cores with it. A dev run of the loop bench at tt on 71bef02 (2026-12-21, four workers, a quiet machine) took 1179 s for the 168 cycles of the settling run. Its errors settle as below (ps, cycles after the step).

| Cycles | Error |
|---|---|
| 0 to 20 | -81.6 to +7.3, the step's recovery |
| 20 to 70 | +7.3 to -2.8, the filter zero's tail |
| 70 to 121 | -3.46 to -4.09, about 0.015 ps a cycle |
| 122 to 160 | -2.75 or -4.75, the 2 ps grid of section 11 |

The errors of the table were read from the behavioural divider's own edges, which lie on the time grid: a divider clocked at time points sees its clock cross zero only at the next point, so each edge came 0 to 2.0 ps late (0.9 ps on average at tt), and the settled error stood still for several cycles and then jumped by the window's 2 ps step. Every behavioural run now takes each divided edge from the oscillator's rising crossing, interpolated between time points, plus the divider's latency (model/measure.py, divided_edges, with tests on a gridded clock whose edges are known, and a doubled or halved latency or the falling crossing must fail). On the same tt data the error then falls smoothly, from -4.52 ps at cycle 70 to -5.14 ps at cycle 119.

The settling run now ends when the zero's tail has passed: 30 cycles of recovery and 90 of tail at tt, scaled by R C1 at the corner and rounded up to a multiple of 8, at least 120 (model/closed_loop.py, settle_cycles). That gives 120 cycles at tt and ff and 160 at ss. Lock is still judged over the last 40 cycles, and settle_move_ps prints the error's move over the last quarter, read from a straight line fitted to it (model/measure.py, settle_move), against the plan's 0.5 ps. The figure is printed and judged by no row. Read again from the dev runs' data with the interpolated edges:

| Run | Cycles | lock_error_ps | settle_move_ps |
|---|---|---|---|
| tt, 71bef02 | 120 of 160 | 5.14 | -0.40 |
| tt, 71bef02 | 160 | 5.15 | -0.01 |
| ss, dev run of 2026-12-21 with the charge-read pump and 120 cycles, made before the interpolation | 120 | 1.04 | -0.96 |

At ss the error still fell by about 1 ps over cycles 90 to 105 and then stood near -0.5 ps, which is why ss runs 160 cycles. The comparison run's model_error_pct moves from 11.98 to 12.05% at tt and from 8.71 to 8.64% at ss with the interpolated edges.

The block bench now runs its decks at nice 5, so that while both benches run the loop bench's chain takes the cores first and the block runs fill the rest. A bench run alone is not slowed by it.

The CI run of 5545ead (clean clone, 2026-12-21) took 2799 s on 8 cores. The loop bench's wall time fell to 2032, 2456 and 2161 s at tt, ss and ff (3274, 3327 and 3519 s in the CI run of fbdcd19), and the block bench, at nice 5, became the last to end (2533, 2477 and 2607 s). The settling runs gave lock_error_ps 5.14, 0.65 and 5.19 and settle_move_ps -0.40, -0.11 and -0.04 at tt, ss and ff.

## 15 Operating point at ff with doubled wire loads

In the wire-load sweep (started on 0d49a9a), the loop bench at ff with cwire at 0.3 fF stopped at its free run. The transistor deck's operating point failed with the direct solve and again with gmin stepping first (check_free and check_free_gmin), with "Transient op failed, timestep too small" and trouble at node ref. At 0.15 fF the same deck had solved. Wire loads do not enter the operating point, but the preset Vd comes from the bench's tuning runs, which they do move, and the solve at ff and -40 C was already close to failing (section 12).

The detector's two latches are bistable while both inputs are low, and its reset loop closes over them. The same solver trouble at node ref had stopped four of the pump bench's sixteen samples (doc/notes/pump.md, section 15). A copy of the failed deck with both latches started clear (.ic on q and qb of each) solved with gmin stepping, and its free run divided by 19 (dev run at ff and 0.3 fF). benches/loop.sp and benches/loop_settle.sp now start the latches clear. The pump is off until t_pump, and the first reference and divided edges set the latches, so the start changes no later state. The loop bench at ff and 0.3 fF was rerun on c9496f5 (build/wireload-ff), and the table takes it beside the sweep's ff run at 0.15 fF, which used the deck as it was.

## 16 Solved start of the loop deck

The counter now releases its reset on a falling edge of its own clock (rst_int), and decks that hold it can lose their operating point for numerical reasons alone (divider notes, section 19). Every run of the loop deck therefore starts from a solved operating point of the same deck, found first in the same bench run at the same corner. The free run solves an operating-point copy of benches/loop.sp at its own parameters (loop_start in model/closed_loop.py), trying the starts of section 12 in turn, and prints the start that solved it. The free run, the check and the retimed check then carry a nodeset for every node under xip from that solution. The nodes held by the deck's .ic lines (the filter and both detector latches) get no nodeset, so the preset Vd and the clear detector stand as before. An operating point ignores .ic, so the copy takes those lines as nodesets, which leaves its latches clear as well.

Each run prints its own start from ngspice's solution. Under .control the batch initial solution is not printed, so the deck saves eleven nodes and prints their values at the first time point as a node table, which the runner reads. An op in the control block was not used, because it would solve the deck a second time and without its .ic lines. A nodeset on a node that the deck does not hold fails the run, and tests/test_loop_start.py shows that, along with a nodeset line for every free node given and a failure on a garbled node table.

### 16.1 signoff sim of loop at ss with cwire 0.3 fF on c626f35, 2026-12-22

The run was made with this change in the working tree, three workers and `--at cwire=0.3e-15`. It ran to its end in 1684.6 s of CPU and 1047.2 s of wall time, with 17 ngspice runs. With the earlier counter the same run had stopped at its free run, which divided by 18 and then 19. Its rows were as follows.

| Row | Figure |
|---|---|
| lock | 3.19 ps |
| reference_spur | -98.4 dBc |
| power | 12.99 mW |
| model_agreement | 3.13% |

The transistor check started in lock and needed no retiming. Its figures were as follows.

| Figure | Value |
|---|---|
| Error before the step | -0.84 ps |
| Drift before the step | +0.44 ps a cycle |
| Miscounts | 0 of 14 periods |
| Error at the step | -99.3 ps |
| Charge at the step | -5.80 fC, with the error's sign |
| Error at the end | -7.64 ps |
| Frequency in lock | 4.7495 GHz |
| First divided edge against the plan | -0.75 ps |

Every loop run solved with start 0 (the direct solve) at a step scale of 1. Within that start ngspice's Newton solve did not converge from the nodesets alone and passed to dynamic gmin stepping, which completed, after singular-matrix warnings at the ring's device-internal nodes in loop_start and the check. Those nodes carry a # in their names and are left out of every solved start. The starts that the runs printed are given below (V).

| Run | Time (s) | vbn | div_clk | q0 to q3 | qb4 | q6 | rst_int | lfp | lfn |
|---|---|---|---|---|---|---|---|---|---|
| loop_start | 17.7 | 0.3943 | 0.0004 | 0.596 | 0.6649 | 0.0001 | 0.6650 | 0.1676 | 0.1691 |
| check_free | 109.6 | 0.3951 | 0.0004 | 0.596 | 0.6649 | 0.0001 | 0.6650 | 0.3389 | 0.3261 |
| check | 384.1 | 0.3952 | 0.0004 | 0.596 | 0.6649 | 0.0001 | 0.6650 | 0.3399 | 0.3251 |

The copy's filter nodes sit where the pump's leakage leaves them, because its .ic lines are only nodesets there. The runs start at the preset Vd (12.86 mV in the free run, 14.79 mV in the check). The free run, released at 3.0 ns, gave its first divided edge at 6.888 ns, 19 ring cycles after the release, and then a period of 19. The free run's timing and the check's plan, which are both taken from the free run, were left unchanged.

### 16.2 No solved copy at ff

In a CI run on a clean clone of 8c732c7 (2026-12-22), the operating-point copy of the loop deck at ff found no solution from the direct solve or from gmin stepping, and the loop bench stopped there. A copy of that deck with gmin stepping in 200 steps failed as well. The runner now tries that third start (OP_STARTS, "gentle_gmin"), and where every start of the copy fails, the free run and the checks take their own starts, as they did before this section, and the bench prints that no solved loop start was found (loop_start_op_start = 3). At ff the loop runs therefore do not start from a solved start (open item loop-start-ff).

Copies of the failing free run at ff solved with every node's shunt at 100 or 300 MOhm in place of 1 GOhm, and failed with a vbn nodeset or with 200 gmin steps. The runner's last start (OP_STARTS, "shunt") therefore sets the shunt to 300 MOhm. It leaks about 1 nA from each filter node at half the supply, against the pump's 70 uA over a few ps a cycle, about 0.07 ps of static error, and about 0.3% a cycle from a 1 fF dynamic node of the counter. The start that solved each run is printed (check_free_op_start and the like, 3 for this one).

### 16.3 The copy's starts side by side

In the CI run on a clean clone of 2dc644c (2026-12-24), the copy at ff failed from each of its four starts, one after another: the direct solve ended at 21:49:32, gmin stepping at 21:58:23, 200 gmin steps at 22:05:27 and the shunt at 22:11:48, 27 minutes after the copy began, and only then did the free run start (from its own shunt start, 256 s). The settling run at ff therefore began about 60 minutes into the 90 that signoff gives the bench. The copy's four starts now run side by side and are judged in their order, as before: the first that solves is taken, a failure other than the operating point's raises, and once one decides, the runs after it are stopped (tests/test_loop_start.py). So at ff the copy takes as long as its slowest start, and at tt and ss, where the direct solve gives the copy, the other three run only until it ends.

### 16.4 The shunt start changes the circuit: the check at tt out of lock

**Fault.** In the CI run on a clean clone of a05afb5 (2026-12-25, every deck on KLU), the loop bench at tt stopped: "the transistor check was not in lock before its step: error -23.2 ps, drift -7.41 ps a cycle". The free run (check_free) had solved from the direct start. The check's direct start and both gmin starts failed their operating points on KLU, and the check then ran from the shunt start.

**Cause.** Copies of that run's check deck, run alone on the sparse solver (dev runs of 2026-12-25) and judged by check_figures:

| Start | Solver | check_error_before_ps | check_drift_ps | check_step_error_ps |
|---|---|---|---|---|
| direct | sparse | -0.99 | +0.19 | -100.0 |
| shunt | sparse | -35.47 | -7.13 | -140.3 |
| shunt | KLU (the CI run's own deck) | -35.47 | -7.13 | -140.3 |

The solver moves no figure; the start does. The shunt start sets every node's shunt to 300 MOhm in place of the deck's 1 GOhm, so it is another circuit, and the check then no longer matches the free run, from which its timing and Vd are taken. The estimate of section 16.2, 0.07 ps from the filter's leak, left out the other nodes that the shunt loads, and is not a bound.

**Fix.** The checks take only the starts on the free run's shunts: direct and both gmin starts after a free run from one of them, and the shunt start alone after a free run from it (closed_loop.same_circuit_starts). Within those, the first and the last start run once more on the sparse solver where their operating point fails on KLU, so at tt the check solves from the direct start on the sparse solver, as the copy above did. tests/test_retries.py checks both. At ff the free run and the checks all take the shunt start, as in every CI run since 8c732c7, and in the CI run of a05afb5 the check there was in lock (5.40 ps, drift +1.75 ps a cycle, against bounds of 10 ps and 2 ps a cycle).

## 17 Direct replica pole at ff

In the CI run of ca013b2 (2026-12-23), after the VIC's keeper switches became stacks with tied middles, the pole deck driven directly (its 4.7k input resistors shorted) found no operating point at ff: gmin stepping, true gmin stepping and source stepping failed at the inner node of a code inverter, and the loop bench stopped. The same deck with its resistors had solved. No DC current flows in those resistors, so both decks share one operating point, and the direct deck now starts from the solved nodes of the deck with resistors, run first. At ff it then solved, with 89.06 MHz through the resistors and 550.8 MHz driven directly (dev run of 2026-12-23). In the same CI run the loop deck's solved copy at ff also failed from its shunt start, and the free run solved from the shunt start (section 16.2).

## 18 Transistor check at ff with the pump's new common-mode feedback

In the CI run of b21a30b (2026-12-23) the direct pole solved at ff from the pole deck's nodes, and the loop bench at ff then stopped at its transistor check: the check was not in lock before its step, with an error of 4.7 ps and a drift of +2.29 ps a cycle against the bounds of 10 ps and 2 ps a cycle. The settling run before it had ended (538.7 s, power 24.70 mW at 4.748 GHz). The check first ran with the pump's feedback sensing the followers' average (doc/notes/pump.md, section 23) and the doubled pump master, which also move the loop current at ff. The free run's start at ff came from the shunt start, as in section 16.2. The cause and its mend are in section 19.

## 19 Pump enable in a loop started in lock

The check of section 18 was read back from its waves (CI run of b21a30b, loop bench at ff) and rerun as a 17 to 30 ns copy at ff with more nodes saved (dev runs of 2026-12-23, one thread each). Two faults of the pump's enable met in it.

- **Common mode.** The first detector pulse after pump_en pulled the filter's common mode from 367.4 to 338.9 mV, and it came back only over about 50 ns. The feedback's sense node vavg, between two 1M resistors from hp and hn, both held at vdd in standby, woke at vdd and took about 20 ns to come down, so the feedback saw a common mode 80 mV high and drove the sinks hard. hn now goes to vss in standby, so vavg rests at vdd/2 and wakes near balance: the first pulse then moved the common mode 4.5 mV.
- **Unsettled pump.** With vavg at vdd/2, the first pulse, 2 ns after pump_en, still met hp and hn some 100 to 250 mV from lfp and lfn, because bp and the followers' tail bias were still rising, and Vd moved 2.3 mV. The output switches now take a late enable, en_sw, which rose 2.6 ns after pump_en at ff. The first pulse that reaches the filter is then the next one, which moved the common mode 0.8 mV and Vd 0.14 mV.
- **Shared reference.** With both mends the ring still ran 1.3 MHz slow from pump_en on, and the check drifted 1.12 ps a cycle. The pump's pass gate joins its 1536-fin feed device, held at vss in standby, to iref, which the VIC shares: iref fell from 370 to 303 mV at pump_en and took about 10 ns to return, and the VIC's output filter kept the ring slow after it. A copy of the deck with a second bias_ref for the pump ran within 0.5 MHz of its first cycle and drifted -0.2 ps a cycle. bias_ref now has a second output leg, iref_cp, for the pump alone (10 uA). A source switch in the pump's feed leg, tried first in place of the leg, pulled iref 84 mV down through the feed device's gate and source and was not kept.

| Deck at ff | CM after the first pulse (mV) | Errors before the step (ps) | Drift (ps a cycle) |
|---|---|---|---|
| CI run of b21a30b | 338.1 | 0.11, 2.27, 4.69 | +2.29 |
| hn to vss, late enable | 366.9 | 0.08, 1.21, 2.33 | +1.12 |
| and the pump's own reference leg | 366.9 | -1.20, -1.51, -1.60 | -0.20 |


The loop bench at ff on the mended cells then stopped before its check, in its detector deck (benches/pfd.sp), with a time step too small at 69 ps at node ref_in (dev run of 2026-12-23). That deck holds the pump's en high from the start, so the late enable's RC node and NOR settle in its first picoseconds. Standalone copies of that deck at ff (dev runs of 2026-12-23): the same stop at 69 ps, at 70 ps with rshunt at 300 MOhm and at 170 ps with Gear integration; the former cells passed (reset 37.8 ps), and the mended cells with only the drivers taken back from en_sw to en passed too (reset 37.8 ps, up 56.8 ps). A plain operating point of the deck with the late enable failed as well. So the late enable, not the sense node's rest or the second reference leg, set off the stop; the cause and the bench's mend are in section 20.

## 20 Detector deck at ff: latches at their balanced point

The stop of section 19 was read back from a copy of the detector deck at ff run to 66 ps with every node saved (dev run of 2026-12-23). The nodes that moved were not the late enable's but the skewed detector's: its operating point had put both edge latches at their balanced point (q_div 0.35 V, div_x and dnb 0.45 V), and from the first 10 ps step on they fell apart, faster than the step could follow. The late enable's nodes sat at their rails (en_sw 0.735 V, enb_sw and en_rc below 1 uV). The pump's new devices only moved the Newton path of the operating point to that solution; 1 fF more on each of the late enable's four nodes still stopped the deck at 60 to 70 ps. The loop decks already start the detector's latches clear with .ic lines; the detector deck now does the same for both of its detectors, and at ff it ran to its end with reset 37.75 ps, up 56.78 ps and dn 36.98 ps, the figures of the former cells (dev run of 2026-12-23). The loop bench at ff on these cells then ran to its end (`make loop CORNER=ff`, dev run of 2026-12-23 on 8 workers, 2160.7 s CPU and 1432.0 s wall): the transistor check's error before the step 0.32 ps, drift +0.15 ps a cycle, error at its end 3.01 ps, lock 5.82 ps against 10, model agreement 6.30% against 20, and the solved copy of section 16.2 still failed, so the free run took the shunt start.
