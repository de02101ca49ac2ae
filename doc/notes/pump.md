# Design notes: detector, pump, filter and reference buffer

## 1 Reset pulse at the lower limit

The first PFD had three minimum inverters in its reset path. The tt run of benches/pfd.sp gave a reset pulse of 40.3 ps, on the edge of the 40 to 60 ps window, so any faster corner would have fallen below it.

Two more minimum inverters were added to the delay line. The same bench at tt then gave 49.9 ps, in the middle of the window.

## 2 Pump current wrong while the common mode settles

With both filters of benches/charge_pump.sp started 100 mV away from vdd/2, the tt run gave 85.6 uA with ref leading and 61.9 uA with div leading, against 71.25 uA. The common-mode feedback moves the NMOS master and so acts only while a pulse is on. During settling the sinks differ from the sources, and with ref leading most of that difference enters one node, so it shows up as differential charge. The early charge on C2 then spreads into C1 over several cycles and biases the slope measured afterwards. A run extended to 85 ns showed both signs converging to 72.7 and 72.5 uA.

The sense pairs of the feedback were widened from 2 to 4 fins, with the reference devices and mirrors doubled to match. This doubles the loop gain and halves the common-mode offset (0.334 V became 0.340 V). The up and down filters of the bench now start at vdd/2, and the settling is shown by a separate set with aligned clocks that starts 100 mV low.

## 3 Open items

The common mode settles slowly at lock. With aligned clocks only the 50 ps reset pulses carry the correction, and from 100 mV low the common mode reaches 0.324 V after six cycles and 0.329 V after eleven, against 0.340 V when settled. It moves monotonically and does not ring. Feedback that also acts while the pump is idle, through its own switches, would make it faster at the cost of a differential leak from the mismatch of its two outputs.

The common mode also depends on the differential voltage. A tt run held at 0.2 V differential with aligned clocks settled at 0.321 V instead of 0.340 V, because the two sense pairs cancel only part of each other's rise.

## 4 Filter common mode under force

The filter short in cal_mux tied lfp to lfn only. While force is on the pump is off (en low), so its common-mode feedback is off as well, and its idle output switches leak more current into each filter node than out of it. benches/force_cm.sp at ss, started with the common mode 100 mV above vdd/2, gave a common mode 219 mV above the mid tap after 4 us and still rising at 5.3 mV/us. Nothing limits it in standby.

Both filter nodes are now also tied to the ladder's mid tap by 2-fin transmission gates in cal_mux, switched with force. The ladder's 35 kOhm at the mid tap (42 kOhm at ss) then sets the common mode, and the switch resistance of a few kOhm adds little to it. The offset is the leakage times that resistance, about 1 mV at ss. Off, the gates of the ties and of the short sit about 0.35 V beyond both of their ends, so they leak little into the filter in lock. The figures of benches/force_cm.sp are given below.

| Figure | tt | ss | Unit |
|---|---|---|---|
| cm_offset_mv | 0.0003 | 0.102 | mV |
| cm_drift_mv_us | 0.00003 | -0.0003 | mV/us |
| vd_force_mv | 0.000 | 0.000 | mV |
| mid_sag_mv | 0.002 | 1.51 | mV |
| leak_lfp_na | -0.143 | -0.655 | nA |
| leak_lfn_na | 0.034 | 0.685 | nA |

The leakage figures are taken with force and sel off and 0.2 V across the filter ports. The mux and the VIC gates behind it draw current out of the higher node and into the lower one, so at ss they remove about 0.67 nA of differential charge current. Against 71 uA of pump current at N = 19 this is a static phase offset of about 0.04 ps.

A bound of 10 mV on cm_offset_mv and 1 mV/us on cm_drift_mv_us is proposed. In lock the pump's common-mode feedback already leaves the filter 10 to 30 mV below vdd/2 depending on Vd, so the VIC input must accept that range, and a 10 mV offset under force adds no new condition at release. A drift of 1 mV/us moves the common mode by less than 7 mV over the 6.6 us from RESET to ACQUIRE, and a drift that small at the end of the run shows that the ties hold a settled state rather than a slow ramp.

## 5 Pump off fails the operating point at ff

At ff (-40 C) both benches/force_cm.sp and benches/charge_pump.sp stop at the operating point (gmin and source stepping fail, and ngspice names a kit inverter's node or early_in). benches/force_cm.sp converges at ff with en high, and without the pump, so the pump's off state is the cause. A 1 TOhm shunt on every node, pull-ups on the idle mirror gates pc, nc and vcm_ref, more iterations and node sets on the floating nodes did not help. The cause is not found, so force_cm has no ff figures and the pump bench has no ff figures.

## 6 Bench run time

benches/pfd.sp ran 30 ns at a 1 ps step to measure the sixth cycle. The detectors have their own supplies and settle after the first edge pair, so the bench now measures the second cycle and stops at 8 ns. The supply current is averaged over one cycle instead of two. The figures are unchanged to five digits at tt, ss and ff, and the CPU time at tt fell from 260 s to 79 s. A 5 ps or 10 ps maximum step stops the run with a time step too small at the first clock edges, and 2 ps moves reset_ps by 0.5%, so the 1 ps step is kept.

benches/charge_pump.sp is left as it was (45 ns at a 2 ps step, 398 s at tt). Its lock set settles from a start 100 mV low and is read at fixed cycles, so the run cannot be shortened without changing vcm_lock_move_mv. A 3 ps step cut the tt run to 291 s and held icp_ua, icp_dn_ua and vcm_lock_move_mv within 0.8%, but moved idd_off by 5%. A 4 ps step moved idd_off by 9%.

## 7 Pump off fails the operating point at ff (cause and mend)

With en low, 17 nodes of the pump sat between two off devices and had no DC path other than leakage. They were the divider (div_top, vcm_ref, div_bot), cut at both ends, the four unit nodes between the off current units and the off output switches, the feedback mirror gates and tails (pc, sn_tail, rn_tail, nc, sp_tail, rp_tail) and the stack nodes of the four switch-driver gates. At -40 C the off current of an l=20n fin falls to 6.7 pA (NMOS) and 4.4 pA (PMOS) with ff models, against 133 and 183 pA at tt and 25 C. A sweep of vcm_ref with the pump off gave the divider a conductance of 23 pS. With that many nodes of a few tens of pS, gmin and source stepping ended with every node at NaN.

The evidence is as follows:

- The pump alone, with its ports driven, fails at ff in the same way. It converges with 1 GOhm on any one node of the divider, with 100 GOhm or a source on vcm_ref, or with the foot of the divider held on. 1 TOhm on vcm_ref does not help.
- In benches/force_cm.sp the divider alone is not enough. With the divider held, 1 GOhm on the unit nodes, or on the feedback tails and mirror gates together, made it converge. The tails alone, the mirror gates alone or the stack nodes alone did not. After a later change to the VIC, clamps on the divider, the unit nodes and the stack nodes still failed, and the bench converged once the feedback nodes were held as well. The failure follows the number of leakage-only nodes rather than any one loop.

The foot of the divider (Ndiv_bot) is now always on, so the divider rests at vss when the pump is off. Every other node in the list is held at a rail by a 1-fin clamp gated by en or enb. The rail is chosen so that no current flows through the clamp while the pump is off:

- The unit nodes go to the far rail (src_up and src_dn to vss, snk_up and snk_dn to vdd). The off switches then see a reverse gate drive.
- pc and sn_tail go to vdd, and nc, sp_tail, rn_tail and rp_tail go to vss.
- The driver stack nodes go to vdd. A NAND stack node clamped to vss drew current through the up device on every pulse in the hold set. It gave idd_off = 3.1 uA at tt and a hold leakage of 1.07 uA at ss before it was moved to vdd.

While en is high every clamp is off. The figures of benches/charge_pump.sp are listed below. "Before" is the original pump at a 2 ps step (the ss column is an earlier run of the same deck). "After" is the mended pump at the 3 ps step of section 8.

| Figure | tt before | tt after | ss before | ss after | ff after | Unit |
|---|---|---|---|---|---|---|
| icp_ua | 75.582 | 75.681 | 62.845 | 62.995 | 100.08 | uA |
| icp_dn_ua | 75.360 | 75.474 | 62.613 | 62.786 | 99.84 | uA |
| vcm | 0.34324 | 0.34327 | 0.31879 | 0.31881 | 0.36344 | V |
| vcm_lock_move_mv | 6.573 | 6.522 | 12.236 | 12.219 | 1.466 | mV |
| drift_uv | -0.168 | -0.0073 | -4.94 | -0.039 | -0.0097 | uV |
| leak_ua | -1.06e-4 | -4.6e-6 | -3.72e-3 | -2.9e-5 | -4.8e-6 | uA |
| idd | 147.84 | 147.88 | 118.17 | 118.37 | 203.61 | uA |
| idd_off | 0.0147 | 0.0235 | 0.315 | 0.716 | 0.0031 | uA |

The pump current moves by 0.15% at tt and 0.3% at ss, mostly from the step. A 2 ps run with an earlier form of the mend (divider foot and unit clamps only) gave 75.578 uA at tt and 62.966 uA at ss. The off state leaks 20 to 130 times less into the filter, because the switches see a reverse gate drive. The off supply current rises to 0.72 uA at ss, because the units now hold the full supply across them.

The lower leakage also changes benches/force_cm.sp. With the original pump at ss (same cells), cm_offset_mv was 0.102 and mid_sag_mv 1.51. Both came from the current that the off pump pushed into the filter and the ties carried to the mid tap, about 36 nA at ss with the pump alone and 0.2 V across its ports. With the mended pump the figures are as follows.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| cm_offset_mv | -0.0002 | -0.0003 | -0.0002 | mV |
| cm_drift_mv_us | -0.000005 | -0.00018 | -0.000001 | mV/us |
| vd_force_mv | 0.000 | 0.000 | 0.000 | mV |
| mid_sag_mv | -0.005 | 0.0007 | -0.0065 | mV |
| leak_lfp_na | -0.142 | -0.661 | -0.180 | nA |
| leak_lfn_na | 0.052 | 0.736 | 0.014 | nA |

## 8 Pump bench run time

The slope of benches/charge_pump.sp cannot be read earlier. Each pulse charges C2 first, and C2 shares that charge with C1 through R with a time constant of about 4.7 ns, which is one reference cycle. Read over a single cycle, the slope gives 408 uA in the first cycle, 85 uA in the fifth and 74.1 uA in the tenth (2 ps, tt). The five-cycle reading over cycles 6 to 10 is 75.58 uA. A reading of the charge in both capacitors, through the filter's zero node, gives 74.8 uA at the second cycle and 74.4 uA at the fifth (3 ps, tt). That reading would allow a run of about 17 ns, but icp_ua would fall by about 1.6%. The present slope reading is about 1.6% above the charge a cycle actually delivers.

The run therefore keeps its 45 ns and its windows, and the maximum step is 3 ps. The CPU time at tt fell from 397 s to 305 s. icp_ua and icp_dn_ua move by 0.13% and 0.15%, and vcm_lock_move_mv by 0.8%. vd_lock_mv falls from 9.8 to 6.8 uV. A 3 ps run with the original pump also gave 6.8 uV, so the change comes from the step.

## 9 Detector at ff in the closed loop

The first closed-loop runs at ff (benches/loop.sp, free run with the pump off) stopped at 3.37 ns with "Timestep too small" at node ref. A copy of the detector with every device doubled, which keeps each ratio, was tried: the detector bench then gave a reset pulse of 53.1 ps at tt and 41.0 ps at ff (49.9 and 37.7 ps before), but the ff free run stopped at the same time and node, and a settling run at tt with that detector stopped at 52.3 ns with a time step too small. The doubled detector was not kept, and the loop at ff stays open.

The cause was the counter's release, not the detector: see the loop notes, section 8, for the mend (a 3.2 ps step at ff).

## 10 Pump bench split in two

Only the pump current of benches/charge_pump.sp feeds a row or the fit, yet both benches ran all four of its pump copies (up, down, held with en low, and in lock), 305 s of CPU at tt at 3 ps (section 8) and 742 s of run time under CI's load. The held and lock copies now sit in benches/pump_hold.sp with the same clocks, codes, step and windows; the block bench runs both decks and prints the held pump's leak and supply and the lock copy's common-mode move, and the loop bench runs charge_pump.sp alone. Dev runs of each deck at tt on 2026-12-20:

| Deck | icp_ua | icp_dn_ua | vcm_lock_move_mv | leak_ua | CPU (s) |
|---|---|---|---|---|---|
| charge_pump.sp, four copies (CI run of c09b6ab, blocks tt) | 75.68 | 75.47 | 6.52 | -4.6e-6 | 742 s of run time under load; 305 s alone (section 8) |
| charge_pump.sp, up and down | 75.97 | 75.76 | - | - | 178 |
| pump_hold.sp, held and lock | - | - | 6.48 | -4.6e-6 | 180 |

The current moves by 0.4% and the lock common mode by 0.6%; the cause of the move was not looked into.

## 11 Pump current from the charge of one cycle

benches/charge_pump.sp read the current from the slope of Vd over cycles 6 to 10 of a 45 ns run, times the filter's whole differential capacitance. That holds only once the charge that each pulse leaves on C2 has shared into C1 through R by the same amount every cycle. At ss the sharing time constant is about 7 ns against the 4 ns period, so the share still grew over those cycles and the slope read high. The deck now reads the filter's differential charge, (C2 + C3/2) Vd plus C1 across its own plates, at both ends of the second cycle. Sharing through R moves Vd but not that sum, so one cycle gives the current and the run ends at 8.5 ns. The bias reference settles in the operating point, so its reset bypass was dropped.

The per-cycle charge of a 24.5 ns copy at ss fell from 60.7 to 56.6 uA over cycles 1 to 6, as Vd rose to 13 mV and the common mode fell by 7 mV, so the second cycle (Vd near 2 mV, the common mode near the ladder's mid tap) is the one read. Dev runs on 2026-12-21 (CPU of the deck alone):

| Corner | icp_ua, slope of cycles 6 to 10 | icp_ua, charge of cycle 2 | CPU, slope deck (s) | CPU, charge deck (s) |
|---|---|---|---|---|
| tt | 75.97 | 75.92 | 156 | 24 |
| ss | 63.42 | 58.86 | 106 | 20 |
| ff | 100.6 (CI run of fbdcd19) | 101.27 | - | 24 |

The common-mode move over five cycles (vcm_move_mv) went with the long run. The lock copy of pump_hold.sp still gives the common mode in lock.

## 12 Held pump read at the operating point

benches/pump_hold.sp read leak_ua from the drift of Vd over 40 ns of a 45 ns run at a 3 ps step, and idd_off from the pump supply averaged over five cycles. While en is low the switch drivers are gated and the idle clamps hold every internal node, so both are DC figures. The held copy is now driven with the detector's idle levels (up and dn low), its ports are held by sources at vdd/2 + 50 mV and vdd/2 - 50 mV, and the figures are read at the operating point. leak_ua is half the difference of the currents that the pump drives into lfp and lfn, which is the current that moved Vd in the old reading, and idd_off is the pump supply current.

The drift reading was not linear in time. Copies of the old hold with extra measures gave the drift of Vd over the two halves of the window listed below. The bias reference leaves its bypass at 5 ns, where the window starts, and the first half most likely carries its settling. The second half agrees with the operating point within 5%, so the old leak_ua read 2 to 3 times high. The leak is 10 pA at most over the three corners, against the 0.67 nA that the mux draws at ss (section 4).

| Corner | Drift, 4.9 to 24.9 ns (nV) | Drift, 24.9 to 44.9 ns (nV) | Leak from the second half (pA) | Leak at the operating point (pA) |
|---|---|---|---|---|
| tt | -5.41 | -1.88 | -2.36 | -2.25 |
| ss | -30.99 | -8.11 | -10.2 | -10.2 |

The same copy with the detector replaced by idle levels gave the same drift to 0.1% at tt, and idd_off moved by 0.7%, so the detector's pulses carry no measurable charge through a held pump.

## 13 Lock copy and detector bench on step windows

The lock copy must still run 45 ns, because vcm_lock_move_mv compares cycles 6 and 11 after a start 100 mV low. The pump moves the filter only in the reset pulses, so the run now uses the loop decks' window instrument (benches/step_window.va): 3 ps from 150 ps before to 200 ps after every rising clock edge and from 30 ps before to 100 ps after every falling one, and 50 ps between the windows. A run without the falling-edge windows stopped at 7.04 ns with a time step too small at early_in, the reference buffer's input.

benches/pfd.sp measures edges of its second cycle and the detector current over one whole cycle, so it keeps its 8 ns. It now uses the same windows at 1 ps and 50 ps between them. The edges are unchanged to six digits and the detector current moves by 0.3%, from the longer steps between the edges.

The figures of both decks are listed below. Every run was a development run of the deck alone on 2026-12-21, on a machine that other runs loaded to 2 to 10 on 8 cores. "Before" is the deck of 2abe5de, and its tt and ss runs were made within 30 minutes of the "after" runs. None of the cells in these decks changed between them. CPU is the user and system time of the ngspice run.

| Deck, figure | tt before | tt after | ss before | ss after | ff after | Unit |
|---|---|---|---|---|---|---|
| pump_hold, leak_ua | -4.61e-6 | -2.25e-6 | -2.95e-5 | -1.02e-5 | -3.47e-6 | uA |
| pump_hold, idd_off | 0.02314 | 0.02297 | 0.7160 | 0.7161 | 0.00228 | uA |
| pump_hold, vcm_lock_move_mv | 6.484 | 6.429 | 12.244 | 12.214 | 1.541 | mV |
| pump_hold, vd_lock_mv | 0.0129 | 0.0136 | 0.0108 | 0.0111 | 0.0165 | mV |
| pump_hold, CPU | 104.5 | 18.8 | 106.9 | 19.8 | 25.1 | s |
| pfd, reset_ps | 49.857 | 49.857 | 68.477 | 68.477 | 37.749 | ps |
| pfd, up_ps | 68.439 | 68.439 | 86.055 | 86.055 | 56.774 | ps |
| pfd, dn_ps | 48.732 | 48.732 | 66.435 | 66.435 | 36.973 | ps |
| pfd, idd | 1.980 | 1.986 | 1.891 | 1.896 | 2.347 | uA |
| pfd, CPU | 65.0 | 11.9 | 45.8 | 14.4 | 46.4 | s |

The common-mode move in lock changes by 0.85% at tt and 0.24% at ss, and vd_lock_mv by under 1 uV, less than the 3 uV that the step from 2 to 3 ps made (section 8).

## 14 Filter common-mode deck through the VIC's reset release

benches/force_cm.sp at ss stopped with a time step too small at 5.18 ns, 0.18 ns after rst fell, in the block bench run of 2026-12-21 on 3594321. The resized VIC switches its bypass and reset boost off as rst falls, and the deck's 1 ns step could not follow that at ss. A window instrument (benches/step_window.va) now holds the step to 10 ps from 0.1 ns before the edge to 30 ns after it. Development runs at ss, tt and ff then gave a common-mode offset of -0.0003, -0.0002 and -0.0002 mV, the same as before the VIC was resized.

## 15 Mismatch bench and static phase error

The pump bench (model/pump.py with benches/pump_mismatch.sp, tt only) runs the detector and pump with bias_ref and the filter for four reference cycles. The first cycle settles the common-mode feedback at zero offset, and the next three put the divided edge at 0, -15 and +15 ps after the reference edge. Zero-volt sources between pump and filter carry the output currents. Each cycle's differential charge is half of what flows into lfp less what flows into lfn, taken from 1 ns before the reference edge to 1 ns before the next. The charge rises with the offset, and the offset at which it is zero is where the loop locks, so it is that sample's static phase error. The zero is interpolated between the two offsets around the sign change. Outside the offsets run it is extrapolated, and the bench counts such samples in static_error_outside_offsets. The slopes on either side give the differential up and down currents.

There are 16 fixed seeds (1 to 16). Every FinFET of bias_ref, the detector and the pump draws its threshold at 25 mV over the square root of its fins. One run without mismatch gives the design's own balance, which the project's row pump_balance holds within 2 ps either way. ngspice takes the first seed option that it reads and warns of any later one, so the script puts `.option seed=N` ahead of the corner header, which carries seed=1, and sets mismatch = 1 after it. A trial deck with two resistors on agauss showed that a seed placed after the header is ignored and one placed before it is used.

Four of the first sixteen samples (seeds 1, 9, 12 and 14) stopped before the first edge with a time step too small at node ref. Their operating point needed source stepping after both gmin methods failed. The detector's two latches are bistable while both inputs are low, and the reset loop closes over them, so the solver could land on a point from which the transient diverged. Both latches now start clear (.ic on q and qb of each), and every sample runs.

The first version ran seven cycles at five offsets (0, -30, -10, +10 and +30 ps) with a 50 ps step between windows, and took 28 s a sample. Four cycles at three offsets with 100 ps between windows take 14 to 21 s. The charge at zero offset repeated within 0.009 fC (0.1 ps) between the second and fifth cycles of the long version.

The dev run of 0d49a9a at tt (16 seeds, 237 s of CPU) gave the figures below.

| Figure | Value |
|---|---|
| static_error_ps, worst over 16 seeds (seed 7) | 6.67 ps |
| mean and sigma over the seeds | -0.23 ps and 2.62 ps |
| samples extrapolated | 0 |
| nominal_error_ps, without mismatch | -0.12 ps |
| up and down current without mismatch | 92.5 and 93.1 uA (-0.6%) |

The stretch row static_phase_error (at most 20 ps) is met. With the wire loads doubled (the same bench in a sweep of cwire) the worst seed gives 8.69 ps, and the design's own balance -0.11 ps.

## 16 Pump current under mismatch

The same run shows a large spread of the pump current itself. Over the 16 seeds the differential current at code 19 runs from 56 to 134 uA, about the 92.5 uA without mismatch. With the mismatch of the detector and pump set to zero in a copy of the cells, so that only bias_ref draws, seeds 4 and 12 give 64 and 120 uA. The reference is therefore most of it. Its output diode N11 has 2 fins, its mirror N7 and N10 4 fins each, and its amplifier pair 4 fins, with about 0.4 V across R4. Every copy of that diode in the pump and the VIC adds its own share.

The pump current has no trim, so the loop's bandwidth and margin follow it, and no row judges them under mismatch. The repair would be larger mirrors at the reference and in its copies, with the copies' ratios kept. That changes the bias chain's noise and every row that follows it, so it is listed in signoff/pending (pump-current-mismatch) for a run of its own.

## 17 Planted pump fault

tests/faults/pump_up_unit.patch draws bit 4's up source with half its fins, the width of bit 3's unit (192 in place of 384 since section 18). In a dev run of the pump bench on a patched copy of the tree (2026-12-22, on f71969f with the cell of section 18, tt, without mismatch), the up current fell to 51.1 uA against 67.8 uA down, and the balance moved to +16.1 ps, outside pump_balance's 2 ps (and +15.9 and +16.7 ps at the ends of the reach). tests/test_pump.py shows the same on ideal pulses: a fifth less up current, a doubled up current (moved by a whole reset pulse, and marked as extrapolated) and a swapped offset sign (refused) all fail.

## 18 Balance over the held reach

The logic holds Vd within Vcal less two counts, 0.228 V at tt, 0.215 V at ss and 0.240 V at ff. At those ends the pump bench's deck, with the filter started at Vd and run without mismatch, gave the balance below for the cell of 65505c8, against about 0.15 ps at Vd = 0. The dev runs were made on 2026-12-22 on 65505c8. An error marked (e) lies outside the offsets run and is extrapolated.

| Corner | Vd (V) | Balance at -Vd (ps) | Balance at +Vd (ps) |
|---|---|---|---|
| tt | 0.228 | -17.25 (e) | +16.57 (e) |
| ss, 125 C | 0.215 | -27.29 (e) | +25.89 (e) |
| ss, -40 C | 0.215 | -15.40 (e) | +14.70 |
| ff | 0.240 | -11.50 | +11.19 |

There were two causes. The larger one was charge sharing at the unit nodes. Between pulses each group of units ran its node into a rail (src_up to vdd, snk_up to vss), and the next pulse returned the charge of that node's capacitance across the rail-to-output voltage into the filter. That charge is the same for up and down only at Vd = 0, and the difference is about C Vd a cycle, 1.2 fC at 0.228 V with the filter's charge read cycle by cycle (qd of the deck at zero offset), or 17 ps of the down current. The smaller cause was the units themselves. At 4 fins and l=320n a unit needed 0.37 V of Vds at ss and 125 C (0.26 V at tt), and the up source at the high end of the reach had about 0.19 V at ss, so its current fell with Vd. Even in saturation the kit's FinFETs lose about 3% of current for each 0.1 V less of Vds at every length tried up to l=1280n, so the units' output conductance alone leaves about 1.3 to 1.5 ps at the reach at tt.

The repair has three parts:

- Between pulses each unit group's current is steered into hp (up source and down sink) or hn (down source and up sink) by idle switches of the output switches' width, and two one-stage followers hold hp at lfp and hn at lfn. Each follower has an NMOS and a PMOS input pair in parallel, because lfp and lfn span 0.21 to 0.45 V at the reach and neither pair covers that range at 0.665 V. The up source and the down sink share hp, so only the difference of their currents, a few uA, flows in a follower between pulses.
- The units are 24 fins at l=80n a 3.75 uA unit, in weak inversion, with the masters at the same density (768 fins PMOS, 192 fins NMOS). The output and idle switches are 32 fins.
- The idle switches' gates are taken from the output drivers' inner nodes through one gate each (NAND with en for the PMOS idle switches, NOR with enb for the NMOS ones), so that each idle switch turns off as its output switch turns on and both are off while en is low.

The balance of the repaired cell from the same deck is given below (dev runs of 2026-12-22 on 65505c8 with the cell of this section). The tt figures are the pump bench's own (dev run of 2026-12-22 on 7ac44b1 with this cell, 123 s of CPU for its 19 runs, against 108 s for 17 runs in the CI run of 65505c8).

| Corner | Vd (V) | Balance at -Vd (ps) | Balance at 0 (ps) | Balance at +Vd (ps) |
|---|---|---|---|---|
| tt | 0.228 | -1.93 | -0.14 | +1.70 |
| ss, 125 C | 0.215 | -2.97 | -0.17 | +2.71 |
| ss, -40 C | 0.215 | -1.83 | -0.13 | +1.59 |
| ff | 0.240 | -1.47 | -0.12 | +1.26 |

The rows pump_balance_reach_low and pump_balance_reach_high hold the tt figures within 2 ps. ss at 125 C stays above 2 ps at both ends. Even with ideal followers (voltage-controlled sources in place of the followers' outputs) the tt balance was +1.29 and -1.54 ps with 32-fin units, so the units' output conductance sets the floor. The transistor followers leave hp about 10 mV below lfp at 0.45 V and within 2 mV at 0.21 V, which costs about 0.5 ps. At 0.45 V the PMOS pair's tail runs out of headroom, and the most likely cause is the NMOS mirror of that pair, which carries more current at its larger Vds. Wider tails and longer mirrors made the offset larger.

The steps tried, each at tt with the pump bench's deck at Vd = -0.228 and +0.228 V, are listed below.

| Form | Balance at -Vd and +Vd (ps) | Result |
|---|---|---|
| 65505c8: 4 fins at l=320n, 8-fin switches, nodes run into the rails | -17.25, +16.57 | charge sharing and units out of saturation |
| Source switches, one a bit, units (16 fins at l=80n) with drains on the filter | -5.20, +4.99 | the gate lines kicked back on every pulse, and the current near lock fell to 18 uA |
| Units of 16 fins at l=80n, 16-fin switches, nodes run into the rails | -9.89, +9.85 | in saturation, with the charge sharing left |
| The same with 32-fin switches | -7.64, +7.51 | as above |
| Idle current into a node held at vdd/2 (ideal source), 8 fins at l=80n a unit | -6.57, +6.38 | a fixed node leaves C Vd, only with the smaller node capacitance of units in saturation |
| Idle nodes held at lfp and lfn by ideal sources, 16 fins at l=80n, 32-fin switches | -1.97, +1.73 | the floor of the output conductance |
| Transistor followers, idle gates on the output drivers of the other type | -2.29, +2.05 | the idle switches would conduct while en is low |
| The same with en-gated NAND and NOR chains of their own from up and upb | -2.74, +2.52 | the idle switches no longer changed with the output switches |
| Idle gates from the drivers' inner nodes (the cell), 16 fins a unit | -1.82, +1.59 | met, with pump sigma at code 12 of 7.33% over 64 seeds |
| The same, 32 fins a unit | -2.08, +1.86 | pump sigma 6.59%, low end missed |
| The same, 24 fins a unit | -1.93, +1.70 | kept, pump sigma 6.89% |
| Transmission-gate output and idle switches | -2.55, +2.31 | more channel charge, not kept |

The followers take 75 uA a tail, four tails in all, and their bias 3.75 uA, so the pump's supply current over one cycle of benches/charge_pump.sp rose from 235 to about 640 uA at tt (dev run with 16 fins a unit, whose tails and bias were the same).

With en low, every new inner node is held at a rail by a 1-fin clamp (the followers' mirror gates and tails, hp and hn at vdd, the tail bias at vss). The held pump of benches/pump_hold.sp then found its operating point at tt, ss (125 C and -40 C) and ff (-40 C and 125 C). Its differential leak into the filter was -9.8 pA at tt, -41 pA at ss and -14 pA at ff, against -2.2, -10 and -3.5 pA before. The common mode of the lock copy now moves by 10.4 mV over its five cycles at tt (3.3 mV before), because the wider NMOS master has more transconductance, so the feedback's current moves bnc less (dev runs of the deck alone with the cell of 16 fins a unit).

## 19 Headroom at ss

The mismatch bench's headroom runs (ss, 0.665 V, nominal devices, the common mode at vdd/2, pump code 19 with its outputs at Vd = +0.215 V, the up source driving the higher side) gave the margins below, as Vds less the model's saturation voltage. They come from dev runs of the mismatch bench on 2026-12-22, on 65505c8 and on f71969f with the cell of section 18.

| Device | 65505c8, -40 C (mV) | 65505c8, 125 C (mV) | Cell of section 18, -40 C (mV) | Cell of section 18, 125 C (mV) |
|---|---|---|---|---|
| Nsource_up4, up source of bit 4 | -73 | -195 | +122 | +65 |
| Nsink_up4, up sink of bit 4 | -36 | -106 | +125 | +76 |
| Nfeed_p, feed from bias_ref | +54 | +35 | +208 | +269 |
| Nfeed_n, feed of the NMOS master | +50 | -47 | +313 | +322 |

The followers' devices are not in the headroom print. At the high end of the reach each follower's PMOS pair and tail leave saturation, as intended, while its NMOS pair holds the node, and the other way round at the low end.

## 20 Pump current for the loop

The loop's small-signal gain takes the pump current as the charge per reference cycle per second of divided-edge offset near lock. The pump bench already measures that slope, between offsets of 0 and plus or minus 15 ps, on benches/pump_mismatch.sp without mismatch. model/pump.py's loop_current() returns it, and the block bench's fit and event model, the loop bench's fit and the budget take the pump current from there, at code 19 and scaled by N/19. The budget took 47.9 uA at N = 12, which is 75.9 uA at code 19 scaled by 12/19, so it had no definition of its own.

benches/charge_pump.sp divides one cycle's filter charge at a 200 ps offset by that offset. A pulse that long averages over the edges, where the units' currents differ from their settled value. With the 65505c8 cell, whose unit nodes ran into the rails between pulses, the 200 ps figure was 77.8 uA at tt, against 65.4 (up) and 66.2 uA (down) near lock. With the cell of section 18 the unit nodes stay at the output voltage, and the figures are 71.4 uA at 200 ps and 70.5 and 71.2 uA near lock (mismatch and pump benches, dev runs of 2026-12-22 on f71969f). The 22% between 75.9 and 92.5 uA of the design review's DR-40 came from an earlier cell and was not retraced. The deck still gives the pump's supply current to the block bench, and the mismatch bench still scales its 200 ps figure by each seed's DC current.

## 21 Static error of the settled loop

The loop bench's settling run of 65505c8 (CI run, last 40 reference cycles) stood at -0.94 ps at tt, -1.50 ps at ss and -2.24 ps at ff. Its data files were reread and three parts were separated with cheap decks, as follows.

- The bench reads each divided edge as the oscillator's interpolated crossing plus the divider's latency. The behavioural divider sees that crossing only at the next time point, so its output at the detector comes up to one step later. The loop locks that later edge, and the edge that the bench reads leads it by 1.22, 0.77 and 1.01 ps at tt, ss and ff (mean over the same cycles). This part is the measurement's, not the pump's.
- At the detector's inputs the settling run has the reference through ref_buffer (a fast edge) and the divider's 20 ps ramp without source resistance, while the pump bench drives both inputs with 30 ps edges through 200 Ohm. A copy of the pump bench's deck with the settling run's inputs (the offsets taken between the vdd/2 crossings at the detector) gave -3.37, -2.67 and -3.65 ps at Vd = 0 with the 65505c8 cell, against -0.17, -0.21 and -0.13 ps on the pump bench.
- The pump's balance at the lock's Vd (52.8, 14.0 and 63.7 mV at tt, ss and ff) was +3.03, +1.30 and +2.25 ps with the 65505c8 cell on the pump bench's deck.

The copy with the settling run's inputs at the lock's Vd gave -0.18, -1.19 and -1.18 ps, against -0.24, -0.95 and -1.23 ps at the detector in the settling run (the tt run was still settling by about 0.3 ps over its last 40 cycles). The filter's leakage (tens of pA from the held pump, 0.67 nA from the mux at ss) is worth under 0.05 ps. The earlier figures of -5.3 and +5.1 ps came from runs whose data were not kept, so they were not retraced.

With the cell of section 18 the pump's part falls to +0.36 ps at 52.8 mV at tt, and the copy with the settling run's inputs gives -3.06, -2.44 and -3.76 ps at the lock's Vd. The settled loop is therefore expected at about -4.3, -3.2 and -4.8 ps, within the lock row's 10 ps, and most of it comes from the detector's unequal input edges in the settling run and from the grid of the behavioural divider.

## 22 Rows with the cell of section 18

The rows that the pump feeds were rerun at tt with the cell of section 18 and the pump current of section 20. The pump and loop benches ran on 7ac44b1, the mismatch and block benches on f71969f (dev runs of 2026-12-22), and the other column is the CI run of 65505c8. The budget bench and the block and loop benches at ss and ff were not run.

| Row or figure | CI run of 65505c8 | Dev run with the cell | Limit |
|---|---|---|---|
| pump_balance (ps) | -0.17 | -0.14 | -2 to 2 |
| pump_balance_reach_low (ps) | (not a row) | -1.93 | -2 to 2 |
| pump_balance_reach_high (ps) | (not a row) | +1.70 | -2 to 2 |
| static_phase_error, worst of 16 seeds (ps) | 5.01 | 4.78 | at most 20 |
| mismatch_pump_sigma_19 (%) | 4.87 | 5.81 | at most 7 |
| mismatch_pump_sigma_12 (%) | 6.01 | 6.89 | at most 7 |
| mismatch_bandwidth_low (MHz) | 7.94 | 7.10 | at least 6 |
| mismatch_bandwidth_high (MHz) | 12.91 | 12.05 | at most 14 |
| mismatch_margin (deg) | 55.36 | 55.95 | at least 50 |
| bandwidth_low, tt (MHz) | 10.51 | 9.44 | at least 6 |
| bandwidth_high, tt (MHz) | 11.16 | 10.01 | at most 14 |
| phase_margin, tt (deg) | 56.47 | 57.05 | at least 50 |
| bias_chain_jitter (ps) | 1.41 | 1.46 | at most 1.5 |
| relock (us) | 0.50 | 0.49 | at most 1 |
| cold_lock (us) | 7.04 | 7.04 | at most 10 |
| lock, tt (ps) | 1.43 | 3.58 | at most 10 |
| power, tt (mW) | 16.78 | 17.03 | at most 20 |
| model_agreement, tt (%) | 2.88 | 2.71 | at most 20 |
| pump current near lock, code 19 (uA) | 65.4 and 66.2 (dev run) | 70.5 and 71.2 | |
| pump supply current, one cycle (uA) | 235 | 644 | |
| mismatch bench CPU (s) | 146 | 249 | |
| pump bench CPU (s) | 108 | 123 | |
| block bench CPU (s) | 1286 | 1929 | |
| loop bench CPU (s) | 1240 | 1328 | |

The loop bandwidth falls by about 10% because the fit now takes the current near lock, 70.8 uA against 77.7 uA from the 200 ps charge of the old cell, and the bias chain's jitter rises with it to within 0.04 ps of its row. The settling run now stands at -3.34 ps over its last 40 cycles (-3.55 ps over the last 10, still settling), and at -2.23 ps at the detector's inputs, close to the -3.06 ps that section 21 gives for its inputs at the lock's Vd. The transistor check before its step stands at -1.13 ps (-1.51 ps in the CI run). The block bench's CPU was taken while other runs loaded the machine to 6 to 8 on 8 cores, and on f71969f that bench also runs the counter's release deck, which 65505c8 did not have, so the two CPU figures do not compare the pump alone.

## 23 Common-mode feedback from the followers' average

The feedback sensed lfp and lfn with 4-fin pairs on switch tails. Each pair's current rises with Vd, and only their difference reached bnc, so the even-order error moved the common mode with Vd, by 8.4 mV under vdd/2 at Vd = 0 and 22.7 mV under it at the reach at tt without mismatch. Under mismatch its sigma was 17 to 25 mV, and at ss and 125 C the worst seed put a sink unit in triode (design review, section 6, DR-47 and DR-56).

The feedback now senses vavg, the midpoint of two 1M resistors between hp and hn. The idle followers hold hp and hn at lfp and lfn, so vavg is the common mode at every Vd and the filter carries no load beyond the followers' gates, which were already on it. One pair on vavg against vcm_ref is mirrored into bnc for each polarity, on one tail switch a pair. Every pair and mirror device has 32 fins at l = 160n.

The sizes come from DC operating points of bias_ref and the pump with up and down on and the common mode free (dev runs of 2026-12-23, 24 seeds at tt and ss, Vd at the reach):

| Pair and mirror | CM sigma, tt (mV) | CM sigma, ss (mV) | Pair current, tt (uA) |
|---|---|---|---|
| 16 fins, l = 40n | 8.1 | 8.3 | 37 and 30 |
| 32 fins, l = 160n | 6.3 | 6.4 | 26 and 20 |
| 64 fins, l = 320n | 5.2 | 5.3 | 31 and 23 |

The average loads the followers and not the filter. At the reach its 2 MOhm carry 0.11 uA of a follower's 75 uA, and the filter's leakage at the reach stays that of the gates on it and the idle pump, 5.4 nA differentially at tt and 8.2 nA at ss, about 0.24 and 0.44 ps of static error (design review, section 6). The oscillator tables were not rerun, because neither the pump nor the VIC's running point moved (pbias within 0.0001 mV at every corner, doc/notes/wake.md, section 6.1).

Beyond 32 fins the followers' own offsets set much of the spread. Without mismatch the common mode no longer moves with Vd (under 0.5 mV from Vd = 0 to the reach at every corner, 100k resistors).

The lock copy of benches/pump_hold.sp starts the common mode 100 mV under vdd/2 and now runs for 125 ns. It settles without overshoot at every corner: the peak stands 0.21, 0.20 and 0.34 mV above the settled level at tt, ss and ff, with the settled level 6.4 mV (tt) and 10.8 mV (ss) under the feedback's reference (dev runs of 2026-12-23). The rows pump_lock_cm_error and pump_lock_cm_overshoot hold it. A feedback of the wrong sign runs the common mode to a rail, which the first row fails.

### 23.1 Balance at the ends of the reach

With 100k resistors the pump bench gave -2.30 and +2.04 ps at the ends of the reach at tt, against -1.93 and +1.70 ps with the former feedback. The difference is mostly a property of the deck. It starts the filter's common mode at vdd/2, while the former feedback held it 22.7 mV lower at the reach, so the reach decks ran while the feedback pulled the common mode down through its sinks. A copy of the former cell started at its own settled common mode gave -2.21 and +1.95 ps (dev run of 2026-12-23), so the former figures were flattered by that transient. The new feedback settles 6 mV under vdd/2 at tt, so the deck's start is close to its own level.

Three changes were tried against the remaining error (pump bench at tt, dev runs of 2026-12-23):

| Change | Reach low (ps) | Reach high (ps) |
|---|---|---|
| 100k resistors (first build) | -2.30 | +2.04 |
| reference at 0.45 of vdd, the deck started there | -2.32 | +2.07 |
| 0.1 and 0.3 pF on vavg | -2.30 and -2.29 | +2.04 and +2.03 |
| units with twice the fins at l = 160n | -3.06 | +2.79 |
| 1M resistors (built) | -2.16 | +1.91 |

A reference at 0.45 of vdd with the deck still started at vdd/2 gave -1.89 ps, which is again the start's transient. Each follower's offset grows with its load, and the unit nodes carry that offset into every pulse, so the 1M resistors take 0.14 ps off. The longer units match their up and down currents within 0.5% at the reach, but their larger drains carry more charge across each edge. The low end stays open at -2.16 ps against the row's -2 ps.

## 24 Enable: the sense node's rest, the late switch enable and the pump's own reference

The loop bench at ff found three faults of the pump's enable, which the pump's own benches do not see because they start with en high (doc/notes/loop.md, section 19):

- In standby hp and hn both sat at vdd, so vavg woke at vdd and the first pulses pulled the filter's common mode 29 mV down at ff. hn now rests at vss, so vavg rests at vdd/2. R4 and R5 then carry 0.35 uA from vdd to vss in standby.
- The output switches now take en_sw, which rises some ns after en, through R6 (200k) into C_del (25 fF) and a NOR with enb, and falls with en at once. The idle switches keep en, so the unit nodes follow hp and hn from the start. The NAND and NOR stack clamps follow en_sw, so their nodes stay held through the delay.
- The pump's master takes its reference from iref_cp, a second output leg of bias_ref, and no longer from the VIC's iref.

