# Divider and output buffer design notes

## 1 Prescaler divided by 1 at 3 GHz

Cause. The first prescaler drove its latch clock switches straight from the ring's 0.22 V swing. The tail, the clock switches and the data pair are stacked in 0.7 V with the clock and the data at the same common mode, so the switches sit in triode with under 0.1 V across them and steer the tail current only softly. With a sinusoidal clock the master and the slave were both partly transparent for a large part of each cycle. The data raced through both latches and the output followed the input clock. The standalone prescaler deck (sine clock through 180 Ohm, fixed vbn and vbp) gave a ratio of 1 at 3 GHz with mc low and high, while it divided correctly at 6.6 GHz once the hold pair was made larger than the sample pair.

Fix. A clock buffer on vbn and vbp was placed ahead of the latches. Its loads have about 0.6 times the fins of a latch load for the same current, so the latch clocks swing about 0.33 V and the off switch is cut off below its source. The hold pair (32 fins) was kept larger than the sample pair (24 fins). The same deck then divided by 2 and 3 at 2, 3, 6.6 and 8 GHz.

## 2 No operating point with the counter

Cause. The divider bench at tt stopped before the first time step ("Transient op failed, timestep too small", trouble reported at node vbn). The TSPC flip-flops leave nodes with nothing but off devices on them at DC (qb while the clock is low, the stack nodes in other states), and the OSDI FinFET models add no conductance that would pin them. A balanced sine clock at t = 0 also put the prescaler and cml2cmos at their metastable point, with clk at mid-rail.

Fix. Each dynamic node of the counter carries 1 GOhm to vss, which droops a held node by under 1% in a cycle. The terminal-count flip-flop gets a 1-fin pull-up on rst, so div and mc are low during reset without a clock. The benches start the clock sines at their peaks.

## 3 Prescaler latches stuck at mid-swing on the real bias

Cause. With vbn and vbp taken from replica_bias (0.40 V and 0.21 V at tt), the divider bench at fin = 4.75 GHz showed every latch output parked near 0.66 V. The loads were sized at the ring's fin ratio of load to tail, but a latch tail has less voltage across it than the ring's tail, so at 0.19 mA the load was only about 400 Ohm. The latch loop gain was under 1 and the swing about 40 mV. The clock buffer's loads were sized for twice the ring swing, which its input pair cannot reach. Its output dropped to 0.36 V at the high level and starved the latch tails.

Fix. Latch and reference loads were cut to 14 fins (about 1.1 kOhm at 0.2 mA). The clock buffer was set to 28 tail fins, a 20-fin input pair and 12-fin loads, for a 0.33 V swing from vdd. The latch outputs then swing 0.27 V and the divider bench gives ratio = 19 at 4.75 GHz.

## 4 Output buffer duty cycle and disabled current

Cause. In the out_buffer bench at tt (4.75 GHz), both outputs were high for 53.5% of the cycle, because the mirror pull-up of each amplifier is slower than its pull-down. Weak cross-coupled inverters between the two gate nodes brought the duty cycle to 48.8%, but the disabled buffer in the same bench then drew 59 uA. Both gate nodes are forced low while disabled and the inverters fought that state.

Fix. The cross-coupled inverters were replaced by NOR gates on enb, which agree with the forced state. The bench then gave a duty cycle of 50.1% on both outputs and 10 nA in the disabled buffer.

## 5 Prescaler lost the swallow cycle at ss

Cause. The divider deck at ss with fin = 5.28 GHz and nval = 19 (run sstop) gave ratio = 18, while N = 12 at 3 GHz was right at ss. The prescaler never divided by 3. In the second flip-flop, q2p fell half an input cycle early, as the clocks crossed: the master had begun to sample while the slave still passed data, so the data raced through. The first flip-flop then saw q2p low when it sampled the NOR and skipped the extra cycle. At ss the clock buffer swings only 0.28 V and both latches stay partly transparent longer.

Fix. In every latch the sample switch was cut to 24 fins and the hold switch raised to 48, so the hold side takes most of the tail current where the clocks cross and the transparent windows no longer overlap. The q2p device was widened to 32 fins and the mode switch to 64, to keep that branch ahead of vref. A shortened copy of the divider deck then counted every div period right at ss (5.28 GHz, N = 19), tt (6.6 GHz, N = 19, and 3 GHz, N = 12) and ff (8.25 GHz, N = 19, and 3 GHz, N = 12).

## 6 No operating point at ff

Cause. The divider deck at ff (-40 C) stopped before the first time step with the same message as in note 2, although the counter's own dynamic nodes carry leaks. The internal stack nodes of the kit cells (AO22, NOR3, NOR4 and XOR2 in the counter) also float at DC in the reset state, and at -40 C their leakage is too small to pin them.

Fix. The divider and out_buffer benches set `.options rshunt=1e9`, which puts 1 GOhm from every node to ground. Any deck that holds the counter at ff needs the same option.

## 7 Output buffer duty cycle with own gates

Cause. With the kit NOR2 on each amplifier output replaced by a plain 1-fin inverter (enb is not needed there, because the amplifier holds ampp and ampn high while disabled), the out_buffer bench at tt (run outbuf in build/sim/gates2) gave a duty cycle of 48.5% on both outputs. A single 1-fin pull-up is weaker than the two 2-fin devices in series that it replaced, so gatep and gaten rose late and the high time of the outputs was cut.

Fix. The pull-up of each inverter was raised to 2 fins with the pull-down left at 1 fin. The same bench then gave 50.3% on both outputs, 0.23 mA when enabled and 42 nA disabled.

## 8 Runs stopped at the counter's edges with long time steps

Cause. With the time step limited to 50 steps an input cycle, the divider deck at tt with fin = 3 GHz and N = 12 (6.7 ps steps) stopped at 0.36 ns with a time step too small. With 5 ps steps it stopped at 5.7 ns. Both stops came where many counter gates switch within one step (cb1, cb2, upper, tc and the decrement gates). Once a Newton iteration there returns NaN, every later attempt starts from NaN, so the step is cut down to its minimum. The node that ngspice names (vbn) is only the first node of the matrix. A counter alone, clocked through kit inverters at 1.5 GHz with 6.7 ps steps, stopped in the same way at tc's edge. Its run completed 20 ns once the two 1-fin pull-downs of loadb were raised to 2 fins, but the whole divider deck still stopped at 6.7 ps.

Fix. The loadb pull-downs were raised to 2 fins, which also shortens the tc to load path. The divider deck holds the step to 2.5 ps below 8 GHz and to 1/(50 fin) above. At 2.5 ps it completed every run listed in section 13.

## 9 Operating point ended in NaN

Cause. When the bias diode was fed from a current source (itail) in place of the resistor, and again when the swallow flip-flop of section 10 was added, the divider deck at tt failed before its first time step. The direct Newton solve ended in NaN on every node, and dynamic gmin, true gmin, source stepping and the transient operating point all started from that NaN and failed. Removing almost any one block (the detector, the prescaler, or the current source) let it converge, so the failure depends on the Newton path and not on one device.

Fix. The divider benches set `.options noopiter`, so the solve starts with gmin stepping, and `.nodeset v(vbn)=0.4`. The operating point then solved at tt, ss and ff for every N from 12 to 19. Neither measure alone was enough at tt.

## 10 Swallow bit read outside the reload

Cause. The counter took n1 to n4 only through its load muxes, on the edge after the terminal count, but fed n0 straight into the mc gate. The logic changes n on the falling reference edge, and a skewed code that reaches n0 while last is high would change the swallow of a period whose M was loaded from the old code. This was found by reading the netlist, before any run had failed from it.

Fix. n0 is now taken into a sixth TSPC flip-flop through its own load mux, on the same edge as M. The mux holds the stored value between reloads. The flip-flop stores the complement, so swallow comes one inverter after the clock, as last does, and mc has no glitch when the swallow bit falls. The step deck (n from 15 to 16 at a falling reference edge, bits 25 ps apart) then counted 15, 15, 16 and 16 at tt and ss (section 13).

## 11 Step deck stopped at the reference edges

Cause. The step deck at tt with 2.5 ps steps stopped at 0.65 ns, where the first reference edge reached the detector. A copy of the detector with its 1-fin devices raised to 2 fins ran past 1.5 ns at the same step, so the 1-fin devices of the detector are where the Newton iteration fails. At ff with 2 ps steps the deck stopped at 0.1 ns, with a reference edge 30 ps after t = 0.

Fix. The reference now starts after the reset, about 2 ns before the reload that precedes the code change. At ff the deck still stopped at 2 ps, 75 ps after the first reference edge, so the step is held to 1 ps. The detector cell was left as it is.

## 12 Swallow lost at ss at the top of band 15

Cause. The divider deck at ss with fin = 6.05 GHz (1.1 times 5.5 GHz) and N = 19 counted 18 in all four periods (miscounts = 4). In the second flip-flop q2p fell 0.34 input cycles early, before the clock edge, so the first flip-flop saw q2p low when it sampled the NOR and skipped the extra cycle. The clock buffer swung only 0.27 V at ss, which left the master and slave partly transparent together.

Fix. The clock buffer loads were cut from 12 to 10 fins, for a 0.32 V swing at ss. A shortened run of the same deck then gave q2p on the clock edge and a period of 19 input cycles.

## 13 Counts

The divider deck counts four whole periods after start-up at fin = N x 250 MHz and at 1.1 times the top of band 15, with itail at its default (1.4 mA at 4.75 GHz, scaled with fin). The table below gives the count of every period as cycles1 to cycles4 and the CPU time of each run. Runs marked 12 were made with the 12-fin clock buffer loads of section 12, the others with 10 fins.

| Deck, corner | N | fin (GHz) | Counts | miscounts | Loads | CPU (s) |
|---|---|---|---|---|---|---|
| divider, tt | 12 to 19 | N x 0.25 | N in every period | 0 | 12 | 82 to 101 |
| divider, ss | 12 to 18 | N x 0.25 | N in every period | 0 | 12 | 99 to 109 |
| divider, ff | 12, 14 | N x 0.25 | N in every period | 0 | 12 | 78 to 85 |
| divider, ss | 19 | 6.05 | 18, 18, 18, 18 | 4 | 12 | 86 |
| divider, ss | 19 | 6.05 | 19, 19, 19, 19 | 0 | 10 | 73 |
| divider, tt | 19 | 7.48 | 19, 19, 19, 19 | 0 | 10 | 68 |
| divider, ff | 19 | 9.35 | 19, 19, 19, 19 | 0 | 10 | 78 |
| divider, ss | 12 | 3.0 | 12, 12, 12, 12 | 0 | 10 | 95 |

The step deck changes n from 15 to 16 at a falling reference edge, 2 ns after a reload at tt, with the bits 25 ps apart from n0 to n4. It reports the count of each period as step_cycles1 to step_cycles4.

| Deck, corner | Step (ps) | Loads | Counts | step_miscounts | Margin to next reload (ns) | CPU (s) |
|---|---|---|---|---|---|---|
| divider_step, tt | 2 | 12 | 15, 15, 16, 16 | 0 | 1.63 | 111 |
| divider_step, ss | 2 | 12 | 15, 15, 16, 16 | 0 | 1.63 | 101 |
| divider_step, tt | 2 | 10 | 15, 15, 16, 16 | 0 | 1.63 | 117 |
| divider_step, ff | 1 | 10 | 15, 15, 16, 16 | 0 | 1.63 | 226 |

## 14 No operating point at ff with vbn started 40 mV off

In the CI run of c09b6ab the block bench stopped at ff where the divider deck at N = 13 (3.25 GHz, vbias 0.3587 V) found no operating point: gmin and source stepping failed, then the transient operating point stopped with a time step too small at node vbn. N = 19 failed the same way. The deck skips the direct Newton solve and starts vbn at 0.4 V, 40 to 50 mV above vbias at these N, and at ff and -40 C the gmin path from there did not solve. Single runs of copies of the ff decks:

| Change | N = 13, ff | N = 19, ff |
|---|---|---|
| none (vbn started at 0.4 V) | no operating point | no operating point |
| vbn started at vbias, as a number | 0 miscounts | 0 miscounts |
| direct Newton solve kept (no noopiter) | 0 miscounts | 0 miscounts |
| vbn started at vbias through a brace expression | no operating point (x1.rstd) | not run |
| both supplies ramped from 0 in 100 ps | no first edge within the run: the replica takes tens of ns to start | not run |

Fix. The runner writes vbias as a number on the deck's .nodeset line (model/run.py, run_deck). All 27 divider decks of that CI run (N = 12 to 19 and 1.1 x band 15's top, tt, ss and ff) then counted every period, 0 miscounts, in single runs of copies with the new line. The step deck at ff, whose start is unchanged, gave 0 miscounts in 200 s.

A later block run at ff, whose table gave vbias 0.35867 V at N = 13 (10 uV from the value above), failed again at N = 13 and 19 from vbn = vbias. Single runs of copies of those two decks: the direct Newton solve (noopiter dropped) and a start at vbias + 2 mV each counted 0 miscounts at both N, and a start at vbias - 2 mV failed at both. The operating point of this deck at ff is that sensitive to its start, so the runner now tries, in turn, vbias, the direct solve and vbias + 2 mV, prints the start that solved as divider_nN_start (0, 1 or 2), and fails the bench when none solves.

## 15 Step deck at 1 ps only around the reference edges

benches/divider_step.sp ran its 20.2 ns at a 1 ps step, because longer steps stopped it at the reference edges into the detector (section 11). The step is now held to 1 ps only in windows around every reference edge, with the loop decks' window instrument (benches/step_window.va), and to the divider deck's 2.5 ps between them. The div edges come about 250 ps before or after a reference edge, so the windows reach 350 ps before a rising edge and 400 ps after it, and 30 ps before and 200 ps after a falling one, which covers the code bits as they change.

With the fine window opening 150 ps before each reference edge, the ff run stopped at 11.79 ns with a time step too small. A div edge 255 ps ahead of the reference edge set the detector's dn latch there at a 2.5 ps step. The divider deck sets the same latch at 2.5 ps without a stop, but only once in its run, because its reference never rises. The window now opens 350 ps before the edge, and the same run then counted every period.

The counts before and after are listed below. The tt and ss pairs were development runs of the deck alone, made back to back on 2026-12-21 on one copy of the cells, taken while vic and replica_bias were being resized. The ff run used the same copy, and a later ff run on the working tree's cells gave the same counts and margin. CPU is the user and system time of the ngspice run, on a machine that other runs loaded to 3 to 7 on 8 cores.

| Corner | Deck | Counts | step_miscounts | Margin to next reload (ns) | CPU (s) |
|---|---|---|---|---|---|
| tt | before | 15, 15, 16, 16 | 0 | 1.6275 | 155.7 |
| tt | after | 15, 15, 16, 16 | 0 | 1.6275 | 82.6 |
| ss | before | 15, 15, 16, 16 | 0 | 1.6341 | 174.5 |
| ss | after | 15, 15, 16, 16 | 0 | 1.6341 | 98.3 |
| ff | after | 15, 15, 16, 16 | 0 | 1.6251 | 91.9 |

The div edges at tt and ss agree to the six digits printed.

## 16 Divider deck at a 4 ps step

The divider deck runs 1.5 ns + 5 N / fin: reset until 1 ns, the start-up period up to the first div edge, the four counted periods and under 1.1 ns after the fifth edge. Only the step is left to cut, 2.5 ps below 8 GHz (section 8). Copies of the deck at min(4 ps, 1 / (50 fin)), on the vbias of the CI run of 5545ead, gave the results below. They were development runs of the deck alone on 2026-12-21, both runs of a row on the same cells, on a machine that other runs loaded to 4 to 10 on 8 cores.

| Corner | N | fin (GHz) | miscounts at 2.5 and 4 ps | latency_ps at 2.5 ps | latency_ps at 4 ps | CPU at 2.5 ps (s) | CPU at 4 ps (s) |
|---|---|---|---|---|---|---|---|
| tt | 12 | 3.0 | 0, 0 | 96.11 | 97.05 | 69.3 | 52.3 |
| tt | 19 | 4.75 | 0, 0 | 75.62 | 76.49 | 80.6 | 47.6 |
| tt | 19 | 7.20 | 0, 0 | 65.50 | 65.60 | 52.5 | 44.0 |
| ss | 12 | 3.0 | 0, 0 | 104.59 | 105.04 | 61.4 | 44.0 |
| ss | 19 | 4.75 | 0, 0 | 84.93 | 85.66 | 70.8 | 45.2 |
| ff | 12 | 3.0 | 0, stopped | 89.30 | - | 68.0 | - |

At 7.20 GHz the copy runs at 1 / (50 fin), 2.78 ps. At ff and N = 12 the 4 ps run stopped at 2.04 ns with a time step too small, in the first period after the release. A stop in the run fails the deck, because the runner retries only a failed operating point, so the deck keeps 2.5 ps and its CPU is unchanged.

## 17 No operating point at ff with the replica's larger reset drivers

After the replica's reset drivers were doubled for its 20 pF vref, the block bench at ff (development run of 2026-12-21 on 3594321) stopped at N = 19 with "Transient op failed" from all three starts of the runner, each at x1.rstd, a node of the replica's reset inverters (rst is tied low in this deck). A copy of the deck with `.nodeset v(x1.rstb)={vdd} v(x1.rstd)=0` solved at once and counted 0 miscounts with a latency of 68.5 ps. The deck now carries that line beside the vbn start.

## 18 Runt first edge with doubled wire loads

The wire-load sweep (`make wireload`, started on 0d49a9a) found two failures at ss with cwire at 0.3 fF, and both show the same signature. The first divided period counts 18 input cycles, and every later one counts 19:

- the divider deck at N = 19 and 1.1 times the top of band 15 (6.88 GHz) gave cycles1 = 18.0 and cycles2 to cycles4 = 19.0, so divider_miscounts is 1;
- the loop bench's free run stopped with "the free run divided by [18, 19], not 19".

At 0.15 fF every first period counted 19, at every corner and N.

A rerun of the free-run deck at ss and 0.3 fF with the counter's nodes saved (a dev run, t_stop 8 ns) shows the cause. The counter is held in reset with M = 9 loaded (q0 to q3 = 1001) and loadb low. div_rst falls at 3.023 ns, and the next rising prescaler edge comes at 3.062 ns. loadb is still rising through that edge (0.47 V at 3.06 ns). The terminal-count flip-flop samples its input mid-transition, and qb4 falls for about 60 ps. This gives a runt divided pulse from 3.09 to 3.16 ns and a runt mc from 3.10 to 3.16 ns. The runt mc is too short for the prescaler to take its divide-by-3 cycle, so the first period has no swallow and counts 18. In steady state mc is high for 646 ps, a whole prescaler cycle. The divider deck has rst tied low, and its counter starts from the operating point's state of the dynamic nodes. It shows the same runt on its first edge.

The release is asynchronous to the prescaler output. Whether it races with a clock edge depends on where in the cycle it falls, and the doubled loads slow loadb enough that this release did. A runt pulse also reaches the detector. The repair is a reset that is asserted at once and released on the falling edge of the prescaler output, half a prescaler cycle before the edge that counts. The counter then always starts with a whole first period, and the benches count from it. This changes the divider's latency and every loop figure, so it is listed in signoff/pending (wireload-divider-start) for a run of its own. The rows are recorded as missed (divider_count at ss) or not measured (the loop bench's rows at ss) at 0.3 fF in doc/wireload.md.

## 19 Retimed counter reset, three attempts

div_rst comes from a flip-flop on the reference, so its release falls at any phase of the prescaler output. The repair of section 18 asserts the counter's internal reset (rst_int) at once and releases it on a falling edge of clk, so that loadb and d4 settle half a prescaler cycle before the rising edge that counts, against 39 ps in the failing case. rst_int is rst or a copy of rst sampled on the falling edge. Three forms of that flip-flop were built and run on 2026-12-22 (dev runs). Each counted right wherever it ran, and each left the operating point of some deck without a solution at ff or ss, so the counter went back to its form of 65505c8 and the item stayed open (wireload-divider-start, closed by sections 21 and 22).

The release deck (benches/divider_release.sp in 59d5d30, not in the tree now) releases the counter eight times at N = 19 and 1.1 times the top of band 15. Each reset lasts 10.75 input cycles and the releases are 78.25 input cycles apart, 39 prescaler cycles and an eighth of one. Every run between releases holds the same count of swallow cycles, so the release steps through the prescaler period in eighths (5/8 of a period each time). After each release the first divided edge must come N - 2 to N + 1 input cycles later, because the wait for the falling edge spans one prescaler period, the first divided pulse must be at least one input cycle wide, and the next two periods must each count N. The runner also failed the deck where the eight phases left a gap of more than a quarter period.

The counter of 65505c8 fails that deck at tt with 0.15 fF and at ss with 0.3 fF. At one release in four the first divided edge came 0.23 input cycles (tt) or 0.44 input cycles (ss) after the release, a whole extra edge into the detector. The extra period changes the count of swallow cycles between releases, so only four phases were reached. The 0.15 fF runs of section 18 passed because their single release missed this window.

The attempts are listed below. "Release deck" is the deck above at tt, ss and ff with 0.15 and 0.3 fF, run through model/run.py's divider_run.

| Attempt | Flip-flop | Release deck | Other decks |
|---|---|---|---|
| 1 | falling-edge TSPC stage clocked on clk, the dual of the count stages | 0 miscounts at all six points | the loop bench's free run at ff had no operating point from either start |
| 2 | a count stage (rising-edge TSPC) on clkb from a 2-fin inverter, also with pull-downs that set its nodes while rst is high | no operating point at ff from the runner's three starts or from vbn 5 and 10 mV off | the loop deck's operating point at ff solved |
| 3 | static six-NAND edge-triggered stage on clkb, preset by rst, also with its clocked NAND held high by rst so that no node closes a loop at DC | 0 miscounts at all six points (ff at 0.15 fF at a 2 ps step) | the loop bench ran to its end at ss (with 0.3 fF) and ff, but the code-step deck had no operating point at tt, ss and ff and the divider deck at N = 16 none at ff from any start |

For attempt 1 copies of the loop deck's netlist placed the cause in the flip-flop: the counter of 65505c8 solved, a copy with the flip-flop present and its output unused failed, and one with the flip-flop's clock inputs tied to vss solved. For attempt 3 the code-step deck solved at tt with the flip-flop present and rst_int taken from rst alone, and failed with rst_int taken from the flip-flop even with its clock input tied to vss, with node sets on every node of the flip-flop, with vbn set from the runner, without the deck's shunt option and with a larger gmin. No change of the decks found a start that solves every deck at every corner. Attempt 3's figures of the release deck were:

| Corner | cwire | Miscounts | First edge (input cycles) | Largest phase gap |
|---|---|---|---|---|
| tt | 0.15 fF | 0 | 17.24 to 18.99 | 0.125 |
| ss | 0.15 fF | 0 | 17.40 to 19.15 | 0.125 |
| ff | 0.15 fF | 0 | 17.29 to 19.04 | 0.125 |
| tt | 0.3 fF | 0 | 17.28 to 19.03 | 0.125 |
| ss | 0.3 fF | 0 | 17.20 to 18.95 | 0.125 |
| ff | 0.3 fF | 0 | 17.32 to 19.07 | 0.125 |

With attempt 3 the loop bench at ss with 0.3 fF ran to its end (signoff sim on 59d5d30): lock 2.78 ps, spur -98.5 dBc, power 12.99 mW, model_agreement 3.14%, in 1940 s of CPU and 1200 s of wall time. With the counter of 65505c8 that run still stops at its free run.

A DC hold of the divider decks' codes and reset through 1 H, as on the vco bench, was also tried with attempts 2 and 3 and dropped, because with it the release deck stopped in its run at ss and ff.

## 20 Step retry of the divider decks

With attempt 3 the release deck at ff with 0.15 fF stopped 61.1 ns into its run with a time step too small at vbn at the 2.5 ps step, and ran to its end at 2 ps. The runner now runs a divider deck that stops in its run once more at 0.8 times its largest step, from the start whose operating point solved, and prints the step scale with the counts (divider_nN_step_scale). tests/test_retries.py shows the order of the retries and that a deck that stops at every step fails.

## 21 Solved starts of the counter decks

Cause. The three retimed counters of section 19 were taken back because some deck that holds the counter found no operating point, and the cause was numerical. At ff the divider deck at N = 19 with the retimed counter of section 22 failed from all three of the runner's starts: ngspice's gmin stepping reported a singular matrix at internal nodes (di and t) of N6 and N7, the 1600-fin MOS capacitors on the outputs of the clock stand-in, and then ran into NaN on every node. Copies of that deck (dev runs of 2026-12-22, ff) placed the cause elsewhere:

| Copy of the ff deck at N = 19 | Operating point |
|---|---|
| as it is | no solution |
| counter left out | no solution |
| prescaler, cml2cmos and counter left out | no solution |
| detector left out | solved |
| vbn set 20 mV lower (vbias of N = 16) | solved |
| counter's clock tied to vss | no solution |
| nodesets from the solved N = 16 deck, gmin stepping first | solved |

The solve therefore fails or passes on the path of gmin stepping from the default start, not on a node without a DC path. The internal nodes that ngspice named each have a DC path through the device's own series resistances to vss (1.6e-12 V and 1.1e-13 V at the solved point). The stand-in is the ring's own stage with its node loads, so it stays as it is.

Fix. Every deck that holds the counter starts from a nodeset of every node of a deck solved earlier in the same bench run at the same corner, in its own node paths (model/start.py). The block bench first solves an operating point of the divider deck at N = 19 on its own tail bias (divider_start). The divider decks at every N, the top-of-band deck and every release run start from it, with vbn set to the runner's vbias. The code-step deck starts from the divider deck solved at its own N = 15 and 4 GHz, itself started from divider_start. The wake deck starts from the standby deck's operating point, the loop decks from an operating point of the loop deck at the free run's settings (loop notes, section 16), and the budget bench's edge runs from its own divider start (noise notes, section 5). Each run prints a line "start of NAME" with the counter's state, clk and vbn from ngspice's own solution, and the start index that solved is printed with its figures. model/spice.py fails a run on ngspice's warning of a nodeset on a node that the deck does not hold, which ngspice otherwise ignores with exit code 0 (tests/test_starts.py, tests/test_loop_start.py).

Where a deck still fails from the solved nodes, the runner tries the direct Newton solve, vbn's start 2 mV higher, 5 mV lower, 10 mV higher and 20 mV lower, and gmin stepping in 200 steps in place of ngspice's 10, and last the deck's own start without the solved nodes. In a block bench run at ss (dev run of 2026-12-22) the divider deck at N = 13 failed from every start up to the last, its own start included, and from the solved nodes of its neighbours at N = 12 and 14. Copies of it solved with 200 gmin steps, or with rshunt at 100 MOhm in place of 1 GOhm, and failed with more source steps, more iterations, a smaller gmin or the direct solve. The gentler gmin stepping leaves the circuit as it is, so it is the runner's last start before the deck's own. The code-step deck at ss is the case that needed more than the solved nodes. From its tail copy alone (Ibias) it found no operating point at ss with the retimed counter, from the solved nodes, from any vbn start or from its own start, and an operating point alone of the same deck failed as well. The divider deck at N = 15 and 4 GHz on that copy failed likewise. The code-step deck now takes vbn from the oscillator table at 4 GHz through the diode's own resistance, as the divider decks do, and runs after the table. It then solved from its first start at tt, ss and ff (0 miscounts, dev runs of 2026-12-22).

## 22 Retimed and hazard-free release

The counter's reset is now asserted at once and released on a falling edge of its own clock. rst_int is rst or a copy of rst sampled on the falling edge of clk by the falling-edge dual of the TSPC count stages (q6 holds the sampled complement), so load, loadb and the next-state lines settle half a prescaler cycle before the rising edge that counts. d4 is now nor(rst_int, tcb), with tcb from a 2-fin inverter on tc. tc is low through reset, so no gate output rises as rst_int falls. Taken from loadb, d4 was high from rst's fall until loadb rose, and a rising clock edge in that window fired the terminal-count stage (a whole extra divided pulse).

The three forms of section 19 all counted right where they ran. The first was this same falling-edge TSPC stage and was taken back only because the loop deck at ff found no operating point, the second clocked a rising-edge stage from an inverted clock and left the release deck at ff without one, and the third, a static six-NAND stage, left the code-step deck without one at every corner. Section 21 shows that those failures were of the solve, so the form with the fewest devices and the same timing as the count stages was built again. The static stage needs more devices and a preset, and the inverted clock adds a gate delay in the sampling path. Neither buys anything once the starts solve.

## 23 Release deck

benches/divider_release.sp releases the counter once a run, from the solved start, at N = 16 and 19 and 1.1 times the top of band 15. The first run releases at 1.5 ns and measures a rising clk edge in reset, where the prescaler divides by 2. Every later run starts from the same operating point, so its clk edges in reset lie on that edge's grid of two input cycles, and the runner places its release at a phase after the rising edge: 0.25 to 1.75 input cycles in steps of 0.25, -0.1 to 0.1 in steps of 0.05 across the rising edge, and 0.05 and 0.1 either side of the falling edge. Each run prints its own phase, the wait to the falling edge, its first divided edge, the next period and the first pulse's width. The judge (model/run.py, release_case and release_judge, tests/test_release.py) takes each release's count from the wait to the first divided edge, which must equal the median of its N and corner within 0.25 input cycle and lie within one input cycle of N - 1 less the swallowed cycle of an odd N. An edge more than 0.75 cycle early is an extra edge, and any other departure, a next period that is not N, a pulse narrower than one input cycle or a third edge in the run is a miscount. Near the falling edge a release may be sampled one clock cycle later, and the count may then be two input cycles longer. The rows divider_release_extra_edges and divider_release_miscounts hold both to 0.

The earlier counter, released at once on rst, was run through the same deck as a copy of the netlist at tt and 0.15 fF (dev run of 2026-12-22, judged with its own form, which waits for the rising edge). Releases 0.05 to 0.25 input cycles before a rising clk edge gave a divided edge 0.19 to 0.39 input cycles after the release: at N = 19 at two phases, and at N = 16 at three, one of them a 0.14-cycle runt followed by a 32-cycle period. Its runs are kept in tests/cases/release_earlier_counter_tt.json (generator tests/cases/make_release_cases.py) as a listed miss, which the judge must keep finding.

The retimed counter gave the figures below (dev runs of 2026-12-22 through model/run.py's release_runs, 17 releases at each N). Offset is the count after the wait less N - 1 and the swallowed cycle, in input cycles.

| Corner | cwire | fin (GHz) | N | Releases | Extra edges | Miscounts | Offset (cycles) | First edge (cycles) | Gap at the rising edge (cycles) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.15 fF | 7.28 | 16 | 17 | 0 | 0 | 0.145 | 15.14 to 17.10 | 0.051 |
| tt | 0.15 fF | 7.28 | 19 | 17 | 0 | 0 | 0.145 | 17.14 to 19.10 | 0.051 |
| ss | 0.15 fF | 6.92 | 16 | 17 | 0 | 0 | 0.162 | 15.11 to 17.06 | 0.050 |
| ss | 0.15 fF | 6.92 | 19 | 17 | 0 | 0 | 0.163 | 17.11 to 19.06 | 0.050 |
| ff | 0.15 fF | 7.19 | 16 | 17 | 0 | 0 | 0.121 | 15.11 to 17.07 | 0.051 |
| ff | 0.15 fF | 7.19 | 19 | 17 | 0 | 0 | 0.121 | 17.11 to 19.07 | 0.051 |
| tt | 0.3 fF | 7.28 | 16 | 17 | 0 | 0 | 0.165 | 15.11 to 17.06 | 0.050 |
| tt | 0.3 fF | 7.28 | 19 | 17 | 0 | 0 | 0.165 | 17.12 to 19.07 | 0.050 |
| ss | 0.3 fF | 6.92 | 16 | 17 | 0 | 0 | 0.189 | 15.14 to 17.10 | 0.050 |
| ss | 0.3 fF | 6.92 | 19 | 17 | 0 | 0 | 0.190 | 17.14 to 19.10 | 0.050 |
| ff | 0.3 fF | 7.19 | 16 | 17 | 0 | 0 | 0.136 | 15.12 to 17.09 | 0.050 |
| ff | 0.3 fF | 7.19 | 19 | 17 | 0 | 0 | 0.135 | 17.13 to 19.09 | 0.050 |

Every release solved from its first start. The runs at 0.3 fF took vbn and the top of band 15 from ring runs at 0.15 fF. In the same ss run at 0.3 fF the divider deck at N = 19 and 1.1 times the top of band 15, which counted 18 in its first period with the earlier counter (section 18), counted 19.0 in each of its four periods. A release run took about 22 s of CPU at tt, so the 34 runs add about 750 s a corner to the block bench. The block bench's own figures of the release deck are those of its CI run.
