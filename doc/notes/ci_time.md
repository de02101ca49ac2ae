# Sign-off run time notes

## 1 The block bench at ss cut off at 90 minutes

**Fault.** In the CI run of ebed881 (a clean clone, 2026-12-24) signoff stopped the block bench at ss at its limit of 90 minutes. It was in its release decks, with 74 of its runs done, so no block row and not the goal kvco_trim_spread had a figure at ss, and CI failed after 6477 s.

**Cause.** Each bench took a fixed share of the cores: a quarter each for the blocks and loop benches, and half for the budget, pump and mismatch benches. Signoff starts every bench at every corner at once, so at the start about a dozen benches ran two or more ngspice runs each on eight cores. Later, as the short benches and then the loop bench ended, their cores stood idle while each block bench still ran two decks at a time. In that run the block bench at ss still had about twenty release decks of 100 to 290 s each to run two at a time after the loop benches had ended. Its deck times added up to 13737 s, over 5400 s of wall time. The runs were also slower than in the CI run of 4936cf8 on the same decks: 4770 s of CPU for the block bench at tt against 2614 s. A copy of one deck of that run (direct_gain0 at ss) took 37.4 s alone on the idle machine on 2026-12-24, against 32.8 s in the run. So the machine's own speed varies between runs, and this note does not explain the slowdown.

**Fix.** See section 3 for the form that is built.

## 2 The budget bench cut off at 30 minutes behind the loop and block benches

**Fault.** In the first form of the fix, only the loop and power-up benches came ahead, and every other bench waited alike. A CI run on a clean clone of 15ab4a7 (2026-12-24) was stopped after 55 minutes, before its verdict. By then signoff had stopped the budget bench at its limit of 30 minutes, after 22 of its runs.

**Cause.** The block benches at three corners and the budget bench waited for the same slots. The loop benches, which came first, held three to four of the eight slots. So the budget bench got few slots, and its time-out is a third of the block bench's. The I/Q mismatch bench, which started later with a limit of 15 minutes, had run 3 of its 16 decks after 13 minutes.

A second form put the benches in levels by their time-outs: the 15-minute benches first, then the 30-minute ones, then the loop bench, then the block bench. A CI run on a clean clone of b9fd9c1 (2026-12-24) was stopped after about 38 minutes, before its verdict. By then signoff had stopped the I/Q mismatch bench at its limit of 15 minutes, after 15 of its 16 seeds. A slot is not taken back from a running deck. When that bench started, the loop benches' settling runs (up to 30 minutes each) and the block decks held most of the slots.

A third form kept each bench's former share (a quarter for the blocks and loop benches, a half for the short ones) and let runs beyond the shares wait for a free slot. A CI run on a clean clone of c37dc1a (2026-12-24) was stopped after 59 minutes, before its verdict. By then signoff had stopped the I/Q mismatch bench at its limit of 15 minutes again, after 13 of its 22 runs. While all benches ran, the machine carried 16 to 20 ngspice runs on eight cores, as with the fixed shares, and each of the I/Q bench's seeds took about 250 s against 100 to 170 s in earlier runs.

A fourth form let the block bench run only on free slots, while the others kept their shares. A CI run on a clean clone of c6c9fc3 (2026-12-24) was stopped after 37 minutes, before its verdict. The block bench at ss had run 1 deck in 28 minutes, and signoff had stopped the I/Q mismatch bench at its 15 minutes after 17 of its 22 runs. Its seeds took 170 to 190 s each. Seeds of about 150 s, four at a time after about 240 s of search runs one after another, do not end within 15 minutes even on an idle machine.

A fifth form was built as follows.
- Each bench has a share that it runs at once whatever the others do: a quarter of the cores for the blocks and loop benches, a half for the budget, pump, mismatch and power-up benches, and every core for the I/Q mismatch bench.
- A run beyond the share waits for one of the machine's slots. A slot is a lock on one of as many files as the machine has cores, in its temporary folder, and the kernel lets go of it when its process ends, however it ends.
- A run within a share takes a free slot if there is one. If there is none, it runs all the same and holds a shared lock on a file named over. Every 5 s while its ngspice runs, it looks for a slot that has been freed, and once it has one, it lets go of over.
- A run beyond the shares starts only while no run holds over. A run that took a slot while another run went over gives the slot back.

So the runs beyond the shares never load the machine past its cores, and a bench that still runs when the others have ended takes the cores that they leave. A deck's printed time starts when the deck starts, not when it began to wait.

A CI run on a clean clone of bfe36f3 (2026-12-24) was stopped after 35 minutes, before its verdict. By then the budget bench (577.1 s of wall time) and the pump bench (135.9 s) had ended, and signoff had stopped the I/Q mismatch bench at its 15 minutes after 15 of its 22 runs. Its seeds took 321 to 387 s each, eight at a time beside about 12 other runs on eight cores: every run within a share ran whatever the load, so the machine carried 20 runs and the I/Q bench's runs had no more of a core than the long benches' runs had.

A test of the second form found one more fault. Between a run's failed look for a slot and its lock on over, a run beyond the share could take a slot that had just been freed. In that form a run within its share then took the lock on over first, and let go of it once it had a slot.

The pump bench and the mismatch bench at ss, started side by side on eight cores (`make pump` and `make mismatch CORNER=ss`, dev runs of 2026-12-24 with the fourth form), took 44.6 s and 35.5 s of wall time and 232.1 s and 89.9 s of CPU, with at most 12 ngspice runs at once.

## 3 Commands one after another, and ranks by nice values

**Finding.** The command logs of the CI run of bfe36f3 show how signoff starts its commands: at most eight at once, in the order of the rows. The blocks and loop benches at three corners started first, with the budget and pump benches (18:17). The logic bench started when the pump bench ended (18:19), the flow when the budget bench ended (18:26), the I/Q mismatch bench when the logic bench ended (18:28), and the power-up bench when signoff stopped the I/Q mismatch bench (18:43); the mismatch benches had not started. So the six long commands hold six of the eight places for most of a run, and the short benches pass one after another through the other two. The I/Q mismatch bench starts some 11 minutes in, while every long bench runs, and no form of sections 1 and 2 gave it the cores when it started.

**Fix, as built now.** Not yet run through CI.
- Each bench's ngspice runs start at a nice value of its own, ranked by the minutes after which signoff stops the bench: 0 for the I/Q mismatch, pump and power-up benches (15 minutes), 10 for the budget and mismatch benches (30 minutes), 14 for the loop bench and 19 for the block bench (90 minutes). The kernel gives a run at nice 0 about 98% of a core that it shares with a run at nice 19, so a short bench runs at nearly its full speed from its start, while the long runs go on in the cores that it leaves. Signoff starts every command in its own process group in one session, so the nice values rank the benches' runs against each other.
- The short benches start their runs at once, up to their share: every core for the 15-minute benches, half of them for the 30-minute ones. They take no slot.
- The loop and block benches run on the machine's slots alone, so that their runs never load the machine past its cores among themselves. A waiting run holds a shared lock on the file wait<k>, where k is its bench's count of runs going, and takes a free slot only while no run waits at a lower count. So a freed slot goes to the bench with the fewest runs going, and the block bench at ss, when it runs one deck after another, is not held behind the other long benches' waiting decks (the fourth form of section 2 ran 1 deck of it in 28 minutes).
- The I/Q mismatch bench runs its two first search runs side by side. The steps of the search after them, and the seeds, are as before, so its figures do not move.

tests/test_machine_slots.py checks the following.
- The long benches' runs never pass the slots, and a lock that holds nothing fails that count. A short bench runs its share while every slot is held.
- A killed holder frees its slot. A long bench waits for a slot.
- A freed slot goes to the waiting bench with fewer runs going, in both orders, and wait<k> holds back only the benches with more than k runs going. Counting waits with the wrong count, or from none, fails these cases.
- ngspice starts at the bench's nice value (a stand-in that prints its own). Every simulating bench of the sign-off configuration has a rank, none that signoff stops sooner runs at a higher nice value than one that it stops later, and pump at nice 19 fails that check. The loop bench runs ahead of the block bench, and the benches on the slots are the ones with the longest time-out.
- The shares at 2, 4, 8 and 16 cores.

## 4 The CI run of 2dc644c: the work does not fit the block bench's 90 minutes on this machine

**Run.** A CI run on a clean clone of 2dc644c (2026-12-24, the ranks of section 3), under env -i with an empty HOME, started signoff's benches at 21:20:43 and was stopped at 22:27, 66 minutes in, once it was plain that the block benches could not end within their 90 minutes. Its command logs and run folders were read up to then.

**What the ranks did.** Every short bench ended within its time-out:

| Bench | Wall time (s) | CPU (s) | Time-out (s) |
|---|---|---|---|
| pump | 49.8 | 313.9 | 900 |
| budget | 406.1 | 1035.6 | 1800 |
| logic | about 370 | 371.9 | 900 |
| flow | 779.1 | 1091.8 | 1800 |
| iq_mismatch | 685.9 | 2789.0 | 900 |
| power_up tt, ss, ff | 561.0, 586.7, 612.8 | 559.9, 585.5, 611.7 | 900 |
| mismatch tt, ss, ff | 72.3, 29.7, 535.3 | 236.0, 83.4, 1784.6 | 1800 |

The I/Q mismatch bench's search runs took 45 to 70 s and its seeds 158 to 210 s, against 34 to 43 s and 132 to 171 s alone on the idle machine (make iq_mismatch, dev run of 2026-12-24 on 2dc644c, 482.3 s of wall time, with the same figures as its CI run). The loop bench at tt ended in 3554.9 s of wall time and 3839.6 s of CPU. The machine's eight slots were held by the loop and block decks throughout, and the processor was fully used.

**Why the block benches could not end.** After 66 minutes the block benches had run 37 (tt), 29 (ss) and 40 (ff) of their about 84 runs each. At ss the bench was still in its standby, wake and forced-wake decks, one after another, which held back every counter deck; at tt and ff the counter decks had begun. The loop benches at ss and ff were in their settling runs; at ff the loop deck's copy had spent 27 minutes failing from each of its four starts before the free run began (design notes on the loop, section 16.3). By ngspice's own elapsed times, the runs of the block and loop benches had taken 30 439 s by then, the eight slots' whole time, and the decks still to run (32 release runs of about 45 s, the divider, I/Q and forced-wake decks, and the loop's settling runs at ss and ff) came to roughly 12 000 s more at full speed, about 25 more minutes of all eight slots, so the block bench at ss would have ended past its 90 minutes. The whole block bench at tt took 6868 s by ngspice's elapsed times in a dev run of 2026-12-24.

**The machine's speed.** A copy of that run's first release deck (release_n19_first at tt) took 45.4 s alone on the idle machine, and eight copies at once took 48.1 to 52.2 s each. The design notes on the divider (section on the release deck) give about 22 s of CPU for a release run at tt on 2026-12-22, and neither the deck nor any cell that it loads has changed since. The loop bench at tt took 3839.6 s of CPU here against 1487 s in the CI run of 088dfc2 (2026-12-23), and the block bench at tt 6463 s in a dev run of 2026-12-24 against 2371 s there. So the machine runs these decks at about half the speed it had on 2026-12-22 and 2026-12-23. The cause is not known here. The sign-off run that took 60 minutes on 088dfc2 would take about 120 on this machine now.

**What was changed after the run (not yet run through CI).**
- The block bench runs its standby and wake decks beside its other decks, from the start, since no later deck needs them. So the counter and I/Q decks start once the oscillator table is known.
- The loop deck's copy runs its four starts side by side, judged in their order as before (design notes on the loop, section 16.3).
- Every deck solves its matrix with ngspice's KLU solver (model/spice.py), but the noise decks, which set the sparse solver after it because KLU gives wrong .noise results. A run whose log does not name the solver that its deck asks for fails. A first CI run of this change (2150e69, 2026-12-24) was stopped after 6 minutes of signoff, when the budget bench had stopped at its edge-noise deck: the check then asked every log for KLU, and that deck ran, as it asks, on the sparse solver. A second CI run (35c17d6, 2026-12-24) was stopped after 23 minutes of signoff, when the loop bench at ff had stopped: with KLU, each of the loop deck's copy's four starts failed in about 20 s (against 5 to 9 minutes each before), but the third start's error was raised as 'ngspice exited with 1' without its line, because the error pattern began its match at a blank line before the line 'Error: Transient op failed', so the copy did not pass on to its next start. The pattern now begins at the line that holds the error (tests/test_solver.py). Copies of decks of the CI run of 2dc644c, run alone with and without KLU (dev runs of 2026-12-24):

| Deck | Sparse (s) | KLU (s) | Figures |
|---|---|---|---|
| loop deck's operating point, tt | 23.2 | 10.8 | nodes within 2e-5 of their values, but the output buffers behind the ring held in reset with equal sides, which settled to the other side |
| release_n19_first, tt | 45.4 | 34.3 | every measure the same to the printed digit |
| band00, tt | 74.3 | 60.5 | every measure the same to the printed digit |
| vic_dc, ss | 106.1 | 78.8 | not compared (both runs wrote to one folder) |

The first two changes do not lower the work. The solver lowers it by a fifth to a half by those copies; whether the run then fits the block bench's 90 minutes on this machine is for the next CI run to show, and signoff's time-outs are not raised. The pytest suite passed on it (765 tests, 601.9 s, against 474.9 s on 2dc644c two hours before; the cause of the difference was not looked into).

**Leads for lowering the work further, not built.**
- At ff the loop deck's copy fails from every start (open item loop-start-ff); each start costs 5 to 9 minutes.
- At ss the wake deck spends about 10 minutes on two tries that fail before its own start solves (open item wake-start-ss, since closed: design notes on standby and wake, section 5.4).

## 5 The CI run of de2816c: KLU stops the loop bench at ff, and the block benches still do not fit

**Run.** A CI run on a clean clone of de2816c (2026-12-24, the ranks of section 3 and the KLU solver of section 4), under env -i with an empty HOME. pytest passed (773 tests, 488.3 s), and signoff started its benches at 23:51:55. The run was read up to 00:43, 51 minutes into signoff, and then stopped before its verdict because it could not pass.

**Short benches.** pump 44.1 s, budget 345.6 s, iq_mismatch 614.0 s, mismatch at tt and ss 165.2 and 37.1 s, and power_up at tt, ss and ff 604.9, 520.9 and 708.8 s of wall time, each within its time-out. power_up at ff came within 192 s of its 900.

**Loop bench at ff.** The copy of the loop deck failed from each of its four starts in about 20 s each, and the free run solved from its own shunt start, with a step of 0.8. The direct replica-pole deck (replica_pole) then failed its operating point ('Transient op failed, timestep too small'), which it had solved on the sparse solver in the CI run of 2dc644c (547.0 s). So the loop bench at ff stopped with an error, and the run could not pass. A deck that fails its operating point on KLU has no other start yet (open item klu-op-ff).

**Block benches.** After 51 minutes they had run 27 (tt), 23 (ss) and 25 (ff) of their about 84 runs each, against 25, 25 and 24 after 42 minutes in the CI run of 2dc644c. The solver's gains on single decks (section 4) did not show at this level, where the order of the runs and the short benches' share of the cores set the deck times. So the block benches' work still does not fit their 90 minutes on this machine.

**Not done.** No run of this session passed through CI. What is left to try, none of it built:
- a second start on the sparse solver for a deck whose operating point fails on KLU, or KLU kept only for the decks where it was measured faster;
- lowering the block bench's own work (its standby, wake and forced-wake chain at ss, and the loop copy's starts at ff);
- a run of the block bench alone at each corner, to part the machine's speed from the benches' work.

## 6 A second run on the sparse solver, and the machine's speed on 2026-12-25

**The commits of sections 3 to 5.** The commits named in sections 1 to 5 (1d0053c to 340214a) ran through CI but did not land. Their content was carried onto 4936cf8 as one commit, dba081c. Their names stay here because they name the CI runs that made the figures.

**Fix for the KLU failure of section 5.** model/spice.py runs a deck whose operating point fails on KLU once more on the sparse solver, in the same folder and under the same name. The failed run's deck and log are kept as `<name>_klu.sp` and `.log`. A ladder of starts asks for that second run only at its last start, so its earlier starts still cost one run each: the loop runs at their shunt start, the divider and counter decks at their own start, the wake deck at its own-start try, the mismatch seeds at their gmin start and the power-up deck at its sweep from the corner. The loop deck's copy asks for it at none of its starts, because where none of them solves the runs take their own starts. The noise decks already ask for the sparse solver and are not run again. tests/test_solver.py checks this on a stand-in for ngspice: a failed operating point on KLU runs again on the sparse solver, a failure later in the run does not, a caller's `sparse_retry=False` is kept, and a failure on both solvers raises the sparse run's error. tests/test_retries.py and tests/test_loop_start.py check which start of each ladder asks for it.

**The machine's speed.** On a newly started machine on 2026-12-25, `make pump` took 16.9 s of wall time and 109.8 s of CPU (19 runs, KLU), against 44.1 s of wall time in the CI run of de2816c, also on KLU, and 49.8 s and 313.9 s in the CI run of 2dc644c, on the sparse solver. So this machine runs these decks two to three times as fast as the machine of 2026-12-24. The cause is not known here.

## 7 The CI run of a05afb5: the work fits, and two faults of the solver's change

**Run.** A CI run on a clean clone of a05afb5 (2026-12-25, the ranks of section 3, KLU and the second run of section 6), under env -i with an empty HOME, took 56 minutes in all: pytest passed (782 tests, 323.9 s), signoff's benches took 2730 s, and its fault runs 287 s. Signoff failed (SIGNOFF FAIL), on the two faults below and on the listed open rows.

| Bench | Wall time (s) | CPU (s) |
|---|---|---|
| blocks tt, ff | 2562.1, 2714.4 | 2376.9, 2813.9 |
| loop ss, ff | 1704.1, 2729.9 | 1649.6, 2261.3 |
| budget | 201.0 | 537.1 |
| iq_mismatch | 325.0 | 1372.9 |
| mismatch tt, ss, ff | 66.4, 15.5, 920.2 | 148.2, 42.2, 3511.4 |
| power_up tt, ss, ff | 278.1, 267.4, 274.0 | 277.3, 266.6, 273.6 |
| pump | 23.1 | 144.4 |

Every bench that ended did so well within its time-out, so the work fits on this machine. The second run on the sparse solver served where KLU failed an operating point: the replica-pole deck at ff on both the block and loop benches (so the loop bench at ff ended, and the former open item klu-op-ff is closed), and the gmin starts of some mismatch seeds at ff.

**Faults, each mended after the run.**
- The loop bench at tt stopped: its check ran from the shunt start, which is another circuit than its free run's (design notes on the loop, section 16.4). The checks now keep the free run's shunts, and their direct start runs once more on the sparse solver.
- The block bench at ss stopped: the wake deck's sweep of temperature stopped at 85.8 C in its first and last tries, and its second try found no first point. Copies showed a branch of the settled solution that ends near 84 C, taken or missed by microvolts of the start on either solver (design notes on standby and wake, section 5.4). The wake deck now ends where its sweep stops, the runner tries the sweep from 90 and 110 C as well, and every try runs once more on the sparse solver where its sweep stops on KLU.

## 8 The CI run of 00b249e: SIGNOFF OPEN in 50 minutes

A CI run on a clean clone of 00b249e (2026-12-25, the mends of section 7), under env -i with an empty HOME, took 3006 s in all: pytest passed (791 tests, 278.7 s), signoff's benches took 2457 s and its fault runs 267 s, and signoff printed SIGNOFF OPEN. The spec check passed 48 of its 54 items; the six that missed are the open rows of signoff/pending (iq_mismatch_spacing, pump_balance_reach_low, power_up, wake_keeper_forced, mismatch_pump_sigma_19 and mismatch_pump_sigma_12). The goal kvco_trim_spread and the four fault runs passed.

| Bench | Wall time (s) | CPU (s) |
|---|---|---|
| blocks tt, ss, ff | 2298.7, 2456.2, 2370.2 | 2103.8, 2810.7, 2505.4 |
| loop tt, ss, ff | 1869.1, 1594.4, 2079.3 | 1464.8, 1506.8, 1983.9 |
| budget | 180.5 | 440.1 |
| iq_mismatch | 249.5 | 1028.7 |
| mismatch tt, ss, ff | 62.2, 14.2, 899.5 | 130.3, 39.3, 3455.7 |
| power_up tt, ss, ff | 259.5, 250.2, 253.5 | 259.0, 249.7, 253.1 |
| pump | 19.8 | 128.7 |

- The loop check at tt solved from the direct start on the sparse solver and was in lock: -0.99 ps before its step, drift +0.19 ps a cycle. At ss it took the direct start (-1.07 ps, +0.09 ps a cycle), and at ff the free run and both checks took the shunt start (+5.40 ps, +1.75 ps a cycle).
- The wake deck at ss stopped its sweep from 27 C on both solvers and ran through from 90 C on KLU (wake_start 1, wake_us 0.0211), so it starts from the standby's solved nodes again. The forced-keeper wake printed no wake or release edge and has no figure, as before (open row wake_keeper_forced).
- The block bench's CPU stays over the plan's 30 minutes a corner (open item bench-cpu-budget).
