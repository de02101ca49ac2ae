.. ============================================================================
.. design_review.rst    findings of the plan's design review
.. ============================================================================

==========================
nitclk design review table
==========================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below has its failing case, its
severity, the fix taken into the plan, and the test or run that covers it.
Where that test comes with later work, the last column says so plainly.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - ff with trimmed gain at the top of its window: a replica loop near
       37 MHz cuts the margin to 48 degrees and lifts the bandwidth to
       15.2 MHz, while a static oscillator fit still agrees within 14%.
     - high
     - replica_bias bandwidth of at least 100 MHz at ss, pole measured by a
       step at the VIC input and carried by the model.
     - Not yet covered. The replica-pole measurement and the bandwidth and
       margin rows come with the model (pending).
   * - DR-2
     - 450 MHz half-range over 0.25 V needs 1.8 GHz/V; a 1.5 to 1 spread then
       allows 2.7 GHz/V, which gives 14.4 MHz at ff.
     - high
     - Trim target 2.15 GHz/V within 10%, half-range rule per corner,
       Iu = 30 uA.
     - Not yet covered. Bandwidth and margin rows over N at every corner come
       with the model (pending).
   * - DR-3
     - N = 19 and Vcal = 0.25 V give a target difference of 27 counts known to
       2 counts, with linear codes 13 to 21% apart, so one band trims to a
       spread of 1.41.
     - high
     - Divider at 12 during TRIM, geometric gain codes of about 10%, trimmed
       figures from the logic's own rule applied to transistor counts.
     - Not yet covered. kvco_trim rows and the logic test at the ends of the
       code range come with the logic (pending).
   * - DR-4
     - ss, N = 18 to 19 with the VIC 0.8% short: each window reads 126 or 127,
       lock stays set while the divided clock slips a cycle every 0.5 us.
     - high
     - Loss of lock from running totals of reference and divided edges that
       differ by 2.
     - Not yet covered. The logic bench's slow-slip case comes with the logic
       (pending).
   * - DR-5
     - A preset 0.1% off in frequency makes model and transistors differ by 21
       to 28% of the step. A logic released from reset forces the filter and
       restarts the ring. A symmetric ring started from .op does not
       oscillate.
     - high
     - ring_rst start, 8 reference cycles with the pump off to measure the
       ring, then the step. The model starts from the measured frequency and
       the logic is preloaded into LOCK.
     - The loop bench (lock_typical at tt). Because the whole transistor
       loop takes about 41 minutes a corner, the bench runs the two-run
       scheme: a settling run from the measured ring curve, and a transistor
       check started in lock. The model comparison (model_agreement) is
       pending.
   * - DR-6
     - A ring at 0.45 mA a stage gives 2.8 ps at N = 19 and 3.6 ps at N = 12,
       and ring and band-reference noise alone reach 4.6 ps.
     - high
     - Ring at 1.4 mA a stage at 4.75 GHz, band reference filtered below
       1 MHz with a bypass in RESET, replica amplifier of at least 0.4 mA.
     - The budget bench (model/budget.py, row jitter at tt), which prints
       jitter by source at N = 12 and 19: 3.25 ps at N = 12 and 2.22 ps at
       N = 19 in the CI run of 41f8e97, with every line in the README. The
       fault tests/faults/vic_gate_line_cap.patch, which leaves out the
       VIC's gate-line capacitor, moves the row to 17.9 ps (dev run of
       0d49a9a at tt), so the row is shown to catch a filter left out.
   * - DR-7
     - 65 fF of ideal capacitance per node scaled by cscale: band 15 at ss
       reaches only 4.4 GHz and band 0 at ff bottoms at 3.3 GHz.
     - high
     - The ring's load is device capacitance in fins, exempt from cscale.
     - The ring cells (MOS loads in fins). The f_low, f_high and band_overlap
       rows at ss and ff are pending.
   * - DR-8
     - ss, band 15 centred at 4.74 GHz reads below target at N = 19 and fails
       calibration, though it reaches 5.15 GHz.
     - medium
     - cal_fail only when the target lies outside the final band's reach at
       plus and minus Vcal less one N step.
     - Not yet covered. The logic bench cases at each end of the band range
       come with the logic (pending).
   * - DR-9
     - ss with the lowest trimmed gain, N = 13 to 12: peak error 2.3 ns and
       0.75 us to stay under 10 ps, where the plan said 0.3 us.
     - medium
     - The plan carries 0.75 us at ss and 0.8 us for ACQUIRE.
     - Not yet covered. The relock row with that named case comes with the
       model (pending).
   * - DR-10
     - A full oscillator sweep of 110 points of 25 ns takes 17 to 57 minutes a
       corner, and the loop bench rerunning it 27 to 83 minutes.
     - medium
     - One-deck reduced sweep with 10 ns windows, loop bench measuring only
       the preset band, CI time measured.
     - The CPU time of each bench and of CI, recorded in the README.

2 Cases from the second review
==============================

A second reading of the plan and the specification gave the cases below. Each
is listed with what it found, its severity, the fix, and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-11
     - ss with a 200 MHz band step, calibrated at N = 15 on a band centred at
       3.65 GHz. A step to N = 16 relocks, but a second step to N = 17 asks
       for 600 MHz above the centre, where the VIC clips near 538 MHz. Waking
       from standby into ACQUIRE after N was rewritten fails the same way.
     - high
     - The logic stores the N of its last calibration and reruns BAND and
       TRIM whenever the new N differs from it by more than one, on waking
       too.
     - Not yet covered. The logic and its bench case of two successive steps
       are not built (pending).
   * - DR-12
     - The prescaler's tails follow the ring's vbn, so at N = 12 its current
       is 37% of that at the top of band 15. With fixed loads a 0.25 V swing
       falls to about 0.09 V, and the divider is only simulated at its top
       frequency.
     - high
     - The prescaler takes vbp too, and its loads are triode PMOS on vbp as
       in the ring, so its swing is held by the replica bias.
     - The divider bench counted every N from 12 to 19 at N times 250 MHz
       with the replica's bias at tt, outside CI. The row divider_count of
       the project's configuration counts N = 12 and 19 at every corner; it
       is met at tt and pending at ss and ff.
   * - DR-13
     - The logic changes n[4:0] just after the reference edge, while in lock
       the counter reloads near that same edge. A step from 15 (01111) to 16
       (10000) with skew can load 11111 or 00000, so one count of 31 moves the
       divided edge by a reference period.
     - medium
     - The logic changes n on the falling reference edge, half a period away
       from the reload, and that path is constrained. The counter loads M at
       one edge per count, but reads A (n0) for the mode control directly.
     - Not yet covered. The logic, its constraint and a transistor run of the
       step from 15 to 16 are pending.

3 Findings on the first loop and the revised plan
=================================================

The first loop was read again on its netlists, its CI run at tt, ss and ff,
and its lock waveform, and the revised plan once more after that. Each finding
below is listed with its failing case, its severity, the fix and the test or
run that covers it. Where the covering run does not meet its row yet, the row
is in signoff/pending with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - The benches ran at tt only. At ss the oscillator deck had no operating
       point (the failure followed temperature), and at ff it stopped at
       0.22 ns with a time step too small.
     - high
     - Held in reset, the ring stood within a few mV of balance and left the
       prescaler's and the output buffer's latches at their trip points,
       where Newton failed at some corners and bands. Every oscillator and
       loop deck now takes its operating point with the ring free and
       asserts the reset in the transient. The ff stop came from the
       unloaded cml2cmos output, which now carries the counter's clock load.
       The charge pump's internal nodes are held at a rail while it is off,
       for ff (see doc/notes/vco.md and doc/notes/pump.md). At ff the divider
       deck's operating point now starts from vbn at vbias and, where that
       fails, from the direct solve or 2 mV higher; the transistor loop deck
       steps at 3.2 ps; a loop deck that stops in its run is rerun at a
       smaller step; and the settling run no longer puts its phase step on
       the reference's falling edge, which made an extra edge (see
       doc/notes/divider.md and doc/notes/loop.md). The loop decks' stops
       came from Newton divergence at the detector's latch, which the kit's
       model does not limit and which every retry inherited; the loop decks
       now hold their step to 2 ps in windows at the reference edges, the
       pump's turn-on and the counter's release (benches/step_window.va,
       doc/notes/loop.md, section 11), and a loop deck whose operating point
       fails is run once more with gmin stepping first (section 12).
     - Benches blocks and loop at tt, ss and ff in CI, and the rows lock,
       reference_spur and divider_count.
   * - DR-15
     - bias_ref had a zero-current state. A vdd ramp from 0 in 0.5 ns left
       the ring dead after 500 ns.
     - high
     - A start-up device in bias_ref pulls the amplifier's output down while
       the sense node is low and turns off once the loop runs. The replica's
       vref filter is bypassed while the ring is reset, and ring_start pulls
       n0 down against p0, so the release is a differential kick.
     - benches/power_up.sp at every corner in blocks, row power_up.
   * - DR-16
     - The transistor check was not in lock before its step (47, 81 and
       88 ps, drift about +8 ps a cycle), and its counter release was a
       constant tuned at tt.
     - high
     - A free run of the whole transistor deck with the pump off measures
       the ring and the divider latency. Vd is corrected from the measured
       gain, and ring start and counter release move together so that a
       divided edge meets a reference edge. The bias filters are no longer
       released during the run. The check prints its error and drift before
       the step and fails above 10 ps or 2 ps a cycle.
     - The loop bench at every corner (model/closed_loop.py, judge_lock).
   * - DR-17
     - model_agreement could not be judged on 7 cycles after the step.
     - high
     - The check runs 11 cycles after the step. The Python model and the
       behavioural loop start from the check's measured phase and frequency
       error, and model_error_pct is the worse of the two.
     - Row model_agreement in the loop bench, and tests/test_loop.py, where
       a model with its VCO gain doubled or halved gives more than 20% on
       every recorded case in tests/cases/.
   * - DR-18
     - The divider was counted only at N times 250 MHz, while the band search
       runs the ring to the top of band 15.
     - high
     - Every N is counted at N times 250 MHz on that frequency's tail bias,
       and N = 19 at 1.1 times band 15's highest frequency.
     - Row divider_count at every corner.
   * - DR-19
     - The settling run's divided edges fell on the 4 ps time grid, which made
       most of the 4.1 ps lock figure.
     - medium
     - The behavioural oscillator tracks the phase of each divided edge and
       asks for a 0.2 ps step as an edge nears. The settling data of a dev
       run at tt on 71bef02 still had its edges 0 to 2.0 ps late, the step
       windows' step, so every behavioural run now takes each divided edge
       from the oscillator's crossing, interpolated between time points,
       plus the divider's latency (loop notes, section 14).
     - Rows lock and lock_typical; tests of model/measure.py divided_edges.
   * - DR-20
     - The benches ran their decks one at a time.
     - medium
     - Each bench runs its decks in parallel workers, one thread and one run
       folder each, and prints its CPU and wall time. The oscillator table is
       composed from tail-bias runs and DC sweeps of the VIC. Band runs end by
       each band's frequency floor, the vco deck steps at 3 ps, and the loop
       bench runs only the pump's current deck. The pump current comes from
       the filter's charge over one cycle, the settling run ends 120 cycles
       after its step, and the block bench yields the cores to the loop
       bench's chain (loop notes, section 14). Both benches still take more
       than the plan's 30 minutes of CPU a corner; that stays open.
     - bench_cpu_s and bench_wall_s of each bench, recorded in the README;
       open item bench-cpu-budget.
   * - DR-21
     - Four devices at about 10 uA and two at about 82 uA sat after the
       band-reference filter, about 26 ps of jitter against 4 ps.
     - high
     - The centre current is filtered at the VIC's own gate line with a
       bypass in RESET, and the output path runs four times the current.
     - benches/tail_noise.sp at tt (N = 12 and 19) in blocks, row
       bias_chain_jitter.
   * - DR-22
     - Recalibrating by N distance threw away a band that still reached the
       new N.
     - medium
     - TRIM's counts at plus and minus Vcal are kept as the held reach, and
       only an N outside it less 2 counts reruns BAND and TRIM.
     - Logic bench cases steps_19_18_17 and recalibrate.
   * - DR-23
     - The filter's common mode floated while the pump was off, rising about
       43 mV a microsecond at ss.
     - medium
     - force also ties lfp and lfn to the ladder's mid tap, and stays on
       through standby.
     - benches/force_cm.sp in blocks at every corner, rows
       force_common_mode and force_common_mode_drift.
   * - DR-24
     - The planted circuit faults could not all be caught, and their reruns
       were not counted in CI's time.
     - medium
     - The circuit faults aim at binding rows judged at tt on short benches.
     - The logic fault runs in CI now. The circuit faults come with the noise
       budget and the pump bench and are listed as open.
   * - DR-25
     - The noise budget came after the work it would overturn.
     - medium
     - The tail current's noise and the bias chain's sizing came first in the
       corners work.
     - Order of work; benches/tail_noise.sp.

4 Findings after the corners work
=================================

The built design was reviewed again after every bench ran at tt, ss and ff.
The findings and what now covers each are given below. Figures are from the
runs named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-26
     - tt, N = 12: the bias chain alone gave 4.25 ps against the 4 ps row
       for the whole loop, with the VIC within its first 1.5 mW. The output
       diode, copied 1 to 4, gave 2.17 ps, and the gate line's filter
       resistor (0.34 ps) did not fall with the path's current.
     - high
     - The VIC's output path runs ten times its first current (480-fin
       diode, 4.39 mW at band 15 at tt), sized from the .noise run. The gate
       line is 50 kOhm on 100 pF, with the RESET bypass and boost scaled to
       settle it within RESET at ss. The pair's input capacitance is counted
       in the model's C2.
     - Row bias_chain_jitter (1.34 ps at N = 12 in a development run at tt),
       the bias chain line of the budget bench, and row power_up at every
       corner.
   * - DR-27
     - The replica line was expected near 2.5 ps against its 1.0 ps share.
       Measured, it was 3.41 ps at N = 12, almost all from the replica half
       stage's own tail and load, which vbp carries to every ring load.
     - medium
     - The first stage runs on a fixed bias and vref on 20 pF. The half stage
       runs at twice a ring stage, and the ring stages at twice their first
       current, which also lowers the ring's own line. The budget is
       rebalanced on the measured lines.
     - The budget bench's replica and ring lines at N = 12 and 19, and row
       jitter.
   * - DR-28
     - In standby en pulled the VIC's filtered gate line to vdd, and on
       waking it returned through 500 kOhm on 10 pF, 28.5 us at tt and
       38.9 us at ss on the wake bench.
     - high
     - en no longer pulls a filtered line to a rail. The copies are stopped
       by switches at their drains and by the band switches, and the
       reference diode keeps running, so every filter capacitor keeps its
       charge. The wake is now a few nanoseconds, so the event model has no
       line to carry.
     - benches/wake.sp in blocks at every corner, row wake (at most 64 ns,
       BAND's first count), and tests/test_wake.py.
   * - DR-29
     - A split tail would starve the replica and the prescaler.
     - high (plan only)
     - The split is not built.
     - None needed.
   * - DR-30
     - Before the step the behavioural loop stood 10 to 22 ps from the check
       and drifted up to -3.2 ps a cycle, so its model_error_pct mixed its
       own pull-in with the step response. It also kept the transistor
       detector. At ff the Python model corrected 9.6 ps in the first cycle
       after the step against the transistors' 11.0 ps.
     - medium
     - The comparison has its own deck (benches/loop_compare.sp) with an
       XSPICE detector fitted to the pfd bench (delay and reset pulse). It is
       first run free with the pump off and started at the frequency that
       gives the check's own drift, with the divider's latency counted. The
       short fitted quantity was the replica pole, whose bench drove the VIC
       through the filter's resistors; the fit now takes the pole with the
       input driven directly and counts the VIC's input capacitance in C2.
       make model writes and prints the corner's fitted parameters.
     - The bench fails where the behavioural loop's error or drift before
       the step differ from the check's by more than 2 ps or 0.5 ps a cycle
       (within 0.4 ps and 0.15 ps a cycle in development runs at every
       corner). Row model_agreement at every corner, and tests/test_compare.py,
       where a doubled or halved VCO gain gives more than 20% on a recorded
       case.
   * - DR-31
     - The settling run's edge times fell on the 2 ps step of the step
       windows, so the settled error alternated between -2.75 and -4.75 ps
       at tt and about 0.7 ps of the lock figure was grid.
     - medium
     - Every loop run takes each divided edge from the oscillator's crossing,
       interpolated between time points, plus the divider's latency.
     - tests/test_measure.py on the last 40 cycles of a recorded settling run
       at tt, whose interpolated error moves by at most 0.13 ps a cycle while
       the grid's moves by 2 ps, and which a doubled or halved latency or the
       falling crossing fails. Rows lock and lock_typical.
   * - DR-32
     - CI had no room for the benches still to come. The pump, pump hold and
       detector decks were transients of a few hundred devices at 1 to 3 ps
       over 8 to 45 ns.
     - medium
     - The pump current comes from one cycle's filter charge, the held pump
       from its operating point, and the detector, power-up and code step
       decks step finely only in windows around their edges. Make targets
       that run one bench use every core, and each bench prints a line as
       each deck ends.
     - bench_cpu_s of every bench and the CI time, in the README.
