.. ============================================================================
.. design_review.rst    findings of the plan's design review
.. ============================================================================

==========================
nitclk design review table
==========================

1 Findings on the plan
======================

The plan was reviewed before design work, in readings that had only the
specification and the plan. Each finding below has its failing case, its
severity, the fix taken into the plan, and the test or run that covers it.
Where part of a finding is still open, the last column names its entry in
signoff/pending.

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
     - benches/replica_pole.sp in the block bench at every corner gives the
       pole that the model rows bandwidth_low, bandwidth_high and
       phase_margin carry. They were met at every corner in the CI run of
       65505c8 (9.73 to 12.65 MHz, least margin 54.8 deg). The loop bench's
       fit takes the pole with the VIC driven directly (286, 108 and
       551 MHz at tt, ss and ff). Through the filter's resistors the pole is
       50.3 MHz at ss, under the plan's 100 MHz, and the block rows use that
       slower figure (open item replica-pole-ss).
   * - DR-2
     - 450 MHz half-range over 0.25 V needs 1.8 GHz/V; a 1.5 to 1 spread then
       allows 2.7 GHz/V, which gives 14.4 MHz at ff.
     - high
     - Trim target 2.15 GHz/V within 10%, half-range rule per corner,
       Iu = 30 uA.
     - Rows bandwidth_low, bandwidth_high and phase_margin over N = 12 to
       19 at every corner, on the codes that the logic's rules pick from
       that corner's table, met in the CI run of 65505c8. The mismatch bench
       takes both ends of what the trim can leave (the target and one 13%
       code step under it) with each seed's pump current, rows
       mismatch_bandwidth_low, mismatch_bandwidth_high and mismatch_margin
       (7.94 to 12.91 MHz, least margin 55.4 deg). In tests/test_fit.py a
       doubled VCO gain or a halved pump current leaves the window.
   * - DR-3
     - N = 19 and Vcal = 0.25 V give a target difference of 27 counts known to
       2 counts, with linear codes 13 to 21% apart, so one band trims to a
       spread of 1.41.
     - high
     - Divider at 12 during TRIM, geometric gain codes of about 10%, trimmed
       figures from the logic's own rule applied to transistor counts.
     - Stretch rows kvco_trim_highest and kvco_trim_lowest apply the trim
       rule of model/trim.py to each corner's transistor table, and the goal
       kvco_trim_spread holds their ratio under 1.5 (1.878 to 2.333 GHz/V, a
       ratio of 1.2425, in the CI run of 65505c8). The logic bench checks
       the calibrations of its cases against model/trim.py on the logic's
       own counts, and its cases gain_end_low and gain_end_high drive the
       trim to codes 0 and 7. The gain codes span less than the plan asks
       (open item gain-code-range).
   * - DR-4
     - ss, N = 18 to 19 with the VIC 0.8% short: each window reads 126 or 127,
       lock stays set while the divided clock slips a cycle every 0.5 us.
     - high
     - Loss of lock from running totals of reference and divided edges that
       differ by 2.
     - The logic bench's case slow_slip, on an ss-like table whose preset
       curve tops out 0.8% short of N = 19: the window lock must set, and
       loss of lock must follow within 3 us and be flagged. Row
       logic_failures at 0 over 74 cases in the CI run of 65505c8.
   * - DR-5
     - A preset 0.1% off in frequency makes model and transistors differ by 21
       to 28% of the step. A logic released from reset forces the filter and
       restarts the ring. A symmetric ring started from .op does not
       oscillate.
     - high
     - ring_rst start, 8 reference cycles with the pump off to measure the
       ring, then the step. The model starts from the measured frequency and
       the logic is preloaded into LOCK.
     - Rows lock_typical, lock and model_agreement of the loop bench at
       every corner. The whole transistor loop takes about 41 minutes a
       corner, so the bench runs the two-run scheme: a settling run from the
       measured ring curve, and a transistor check started in lock (open
       item loop-single-run). In the CI run of 65505c8 the lock error was
       1.43, 1.69 and 2.33 ps and model_error_pct 2.9, 4.3 and 5.0% at tt,
       ss and ff.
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
     - The ring stages' node loads (1600 fins at l = 100n in
       cells/ring_stage.sp). Rows f_low, f_high and band_overlap at every
       corner, met in the CI run of 65505c8: the lowest band reaches down to
       1.38 to 1.44 GHz, the highest up to 6.29 GHz at ss, and the least
       overlap of adjacent bands was 71.3%.
   * - DR-8
     - ss, band 15 centred at 4.74 GHz reads below target at N = 19 and fails
       calibration, though it reaches 5.15 GHz.
     - medium
     - cal_fail only when the target lies outside the final band's reach at
       plus and minus Vcal less one N step.
     - The logic bench's cases band_end_low (band 0 at 3.02 GHz, N = 12),
       band_end_high (band 15 centred at 4.74 GHz, N = 19, which must
       calibrate without cal_fail and lock) and failed_calibration (band 15
       topping out at 4.3 GHz, which must flag cal_fail). Row logic_failures
       at 0 in the CI run of 65505c8.
   * - DR-9
     - ss with the lowest trimmed gain, N = 13 to 12: peak error 2.3 ns and
       0.75 us to stay under 10 ps, where the plan said 0.3 us.
     - medium
     - The plan carries 0.75 us at ss and 0.8 us for ACQUIRE.
     - Row relock at every corner. The event model on that corner's table
       steps N by one in the held band from every N and prints the named
       case 13 to 12 (relock_13_12_us). In the CI run of 65505c8 the worst
       step was 13 to 12 at every corner, 0.76 us at ss. The case runs on the
       gain code that the trim picks on the ss table, which is not forced to
       the lowest gain that the trim can leave.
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
     - The held reach of DR-22 replaced this fix. The logic bench's cases
       steps_19_18_17 (a second step outside the held reach reruns BAND and
       TRIM, as the mirror of the rule picks), recalibrate (19 to 12) and
       standby_relock (a wake after N was rewritten reruns BAND for 12 and
       not for 18), on the table of every corner. Row logic_failures at 0.
   * - DR-12
     - The prescaler's tails follow the ring's vbn, so at N = 12 its current
       is 37% of that at the top of band 15. With fixed loads a 0.25 V swing
       falls to about 0.09 V, and the divider is only simulated at its top
       frequency.
     - high
     - The prescaler takes vbp too, and its loads are triode PMOS on vbp as
       in the ring, so its swing is held by the replica bias.
     - Row divider_count at every corner counts every N from 12 to 19 at
       N times 250 MHz and N = 19 at 1.1 times the top of band 15, each on
       that frequency's tail bias: 0 miscounts in the CI run of 65505c8,
       with the top at 7.28, 6.92 and 7.19 GHz at tt, ss and ff. With every
       wire load doubled, the first period at ss counted 18 with the earlier
       counter; with the retimed release it counts 19 (DR-49).
   * - DR-13
     - The logic changes n[4:0] just after the reference edge, while in lock
       the counter reloads near that same edge. A step from 15 (01111) to 16
       (10000) with skew can load 11111 or 00000, so one count of 31 moves the
       divided edge by a reference period.
     - medium
     - The logic changes n on the falling reference edge, half a period away
       from the reload, and that path is constrained. The counter loads M at
       one edge per count, but reads A (n0) for the mode control directly.
     - rtl/nitclk_logic.sv moves n on the falling reference edge, and
       flow/nitclk_logic.sdc times n[*] as a half-cycle path in the flow at
       the kit's slow and fast corners (rows setup_slack and hold_slack).
       benches/divider_step.sp steps n from 15 to 16 with skewed code bits,
       row divider_code_step, 0 miscounts at every corner in the CI run of
       65505c8.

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
     - The four faults run in CI: logic_lock_window (logic_failures),
       vic_gate_line_cap (jitter, budget bench), pump_up_unit (pump_balance,
       pump bench) and flow_route_iterations (route_violations). In the CI
       run of 65505c8 all four were caught in 258 s side by side, which is
       part of that run's time.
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

5 Findings after the wire-load work
===================================

The corners, jitter and wire-load work was reviewed on its netlists, a CI run
on a clean clone of 0472534, the loop runs' phase error per cycle and the
budget bench's own files. Copies of the decks were run at tt, at ss and at the
ss cold crossing, and mutations of a copy of the budget code were run against
its tests. The revised plan was then read once more with small
operating-point decks on the built cells, which gave DR-42 to DR-46. Each
finding is listed with its failing case, its severity, the fix and the test or
run that covers it, or the open item of signoff/pending that records what is
not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-33
     - An operating point of the whole IP in STANDBY drew 4.85 mA from the
       ring's supply at tt (3.43 mA at ss, 6.86 mA at ff), about 3.5 mW at
       tt. ring_rst stayed high through STANDBY, so with the tails off
       ring_start's N3 and N5 conducted through stage 0's pair (1.81 mA at
       tt). replica_bias had no enable and, with no tail current, turned its
       output stage fully on into 250 Ohm (2.14 mA). cml2cmos drew 56 to
       113 uA with its inputs equal.
     - high
     - ring_rst is low through STANDBY and high only for the first cycles of
       a wake. replica_bias and cml2cmos take en, which stops them with
       defined outputs.
     - benches/standby.sp and benches/wake.sp in the block bench at every
       corner, rows standby_power (at most 0.3 mW at tt) and wake. In the CI
       run of 65505c8 standby took 0.146 mW at tt, with 0.159 and 0.199 mW
       printed at ss and ff. The logic bench's case standby_relock checks
       ring_rst and bias_rst low through standby and their 16-cycle pulse
       on waking.
   * - DR-34
     - tt, band 8, gain 4, Vd = 0, 8 seeds: the VIC's settled output after
       RESET differed from its level in RESET by -17% to +54% (+0.4%
       without mismatch). In RESET the gate line was set through a boost
       copy at 100 times the reference, and after it through the reference
       mirror's 2-fin device, and the two did not track, so pfilt moved
       through BAND and TRIM with its 5 us time constant (7.2 us at ss).
     - high
     - The RESET boost is removed. The reference pair that sets pbias after
       RESET also settles the gate line's capacitor in it, at 800 uA as 80
       copies of bias_ref's output diode, split into a keeper and a main
       part for standby.
     - The mismatch bench (model/mismatch.py, benches/mismatch.sp) over 64
       seeds at tt, row vic_reset_step at 1%: 0.41% in the CI run of
       65505c8, against 0.38% without mismatch from gate leakage through the
       50k gate-line resistor. That step and its settling through BAND and
       TRIM are open item pfilt-after-reset.
   * - DR-35
     - bias_ref's 2-fin output diode and its 2-fin and 6-fin first copies ran
       in weak inversion, about 40% rms under the mismatch model. Over the
       pump bench's 16 seeds the pump current at code 19 spanned 0.605 to
       1.449 times nominal, which put the fitted loop at 5.9 to 16.9 MHz with
       a margin down to 49.7 deg. The VIC's output at band 15, gain 7 and
       +0.3 V spanned -35% to +33% over 8 seeds, and one seed topped out
       band 15 at 4.855 GHz at tt (6.58 GHz nominal).
     - high
     - The end currents (the pump at code 19, the VIC at band 15) are held to
       a sigma of at most 7%, the amplifier and N7 to N10 included, mainly by
       fins and length. bias_ref's output diode N11 has 64 fins over 12k,
       every first copy repeats it at its own fin count, N7 and N10 have 128
       fins at l = 2u, and the pump's units match a 128-fin master at
       l = 320n.
     - The mismatch bench over 64 seeds at tt, rows mismatch_pump_sigma_19,
       mismatch_pump_sigma_12 and mismatch_vic_sigma (at most 7%),
       mismatch_bandwidth_low, mismatch_bandwidth_high, mismatch_margin and
       mismatch_top_band15. In the CI run of 65505c8 the sigmas were 4.87%
       and 6.01% for the pump at codes 19 and 12 and 3.80% for the VIC at
       band 15, the loop's bandwidth spanned 7.94 to 12.91 MHz with a least
       margin of 55.4 deg, and the lowest top of band 15 was 6.10 GHz.
   * - DR-36
     - div_rst came from a flop on the reference and reached loadb, d4 and
       the terminal-count stage with no retiming to the prescaler's output.
       With 0.3 fF at ss it fell 39 ps before a rising prescaler edge, the
       terminal count was sampled mid-transition, and a 60 ps runt on div and
       mc made the first period count 18. The 0.15 fF runs passed only
       because their release missed that window, and the runt also reaches
       the detector.
     - high
     - The counter's reset is asserted at once and released on a falling
       edge of its clock, and d4 is taken from the terminal count's
       complement (DR-49 and DR-58).
     - Built as rst_int in cells/counter.sp. The release deck
       benches/divider_release.sp runs in the block bench at tt, ss and ff
       and at 0.3 fF through make wireload, judged by the rows
       divider_release_extra_edges and divider_release_miscounts with a
       limit of 0 (divider notes, sections 21 to 23).
   * - DR-37
     - Pump bench at tt without mismatch, filter started at Vd: the offset
       of zero charge was +7.4 ps at +0.25 V and -7.6 ps at -0.25 V against
       -0.12 ps at 0. With both switches on, the down to up current ratio
       was 1.086 at +0.25 V at tt and 1.156 at ss, where the up source into
       lfp falls 19% from 0 to +0.3 V. The settled loop also stood at
       -5.3 ps at tt and 5.1 ps at ff, and no note explained the difference.
     - medium
     - The pump's sources and sinks are kept in saturation over the held
       reach, and the settled loop's static error is traced to its cause.
     - The pump bench without mismatch at Vd = 0 and at both ends of the
       held reach at tt, rows pump_balance, pump_balance_reach_low and
       pump_balance_reach_high (-0.14, -1.93 and +1.70 ps, dev run of
       2026-12-22). The idle current of each unit is held at the output
       voltage by followers. The settled loop's static error is traced in
       the pump notes, section 21. At ss and 125 C the reach ends give
       -2.97 and +2.71 ps, where no row judges them (open item
       pump-balance-reach).
   * - DR-38
     - pytest.approx's default absolute tolerance of 1e-12 was larger than
       the quantities compared (densities near 1e-22, jitter near 1e-13 s)
       in 13 assertions of tests/test_noise.py, test_budget.py and
       test_ring_noise.py. Of 13 factor-of-2 mutations of a copy of the
       budget code, 3 passed every test: the probe's own noise kept in the
       bias chain, the sampled edge term doubled and the pump density
       doubled. replica_density, the second-largest line, had no test.
     - medium
     - Comparisons with abs=0 or in scaled units, and tests that fail on the
       three mutations and on a wrong replica_density.
     - tests/test_noise.py, tests/test_budget.py and tests/test_ring_noise.py
       compare in scaled units or with abs=0. tests/test_mutations.py
       applies each patch of tests/cases/mutations to a copy of model/ (the
       probe kept in the chain, the sampled edge term doubled, the pump
       density doubled, the replica line doubled, the chain's flicker left
       unscaled) and shows that the budget tests named for it fail.
   * - DR-39
     - The kit's model cards carry no noise parameters, so flicker comes
       from the transistor model's built-in defaults. Flicker is 41% of
       vbp's noise and 10% of the bias chain's at 1 MHz, and scaled by 0.1
       and by 10 it gave 3.16 and 3.98 ps at N = 12.
     - medium (no design fault)
     - The budget prints the jitter with every flicker part scaled by 0.1
       and by 10 beside the estimate, and the datasheet states that the
       flicker coefficients are the model's defaults.
     - The budget bench's jitter_flicker_x0p1_ps and jitter_flicker_x10_ps,
       3.15 and 3.95 ps beside the 3.23 ps estimate in the CI run of
       65505c8. tests/test_budget.py checks that the scale moves every
       flicker part and nothing else. The datasheet, section 7.6.
   * - DR-40
     - At tt and code 19 the block bench gave 75.9 uA (charge over one cycle
       at a 200 ps offset, which the loop fit takes) and the pump bench
       92.5 uA (slope between plus and minus 15 ps), 22% apart with no note
       of why. The budget took 47.9 uA at N = 12.
     - medium
     - One definition of the pump current, shared by the fit, the budget and
       the pump bench, with the other explained.
     - loop_current of model/pump.py, the charge per cycle per second of
       offset near lock, which the block bench's fit and event model, the
       loop bench's fit, the budget and the mismatch bench take, and which
       the pump bench prints (70.5 and 71.2 uA at code 19 and tt). The
       one-cycle charge at 200 ps is explained in the pump notes, section
       20.
   * - DR-41
     - ss at 0.665 V and -40 C with R and C at +20%: the oscillator deck of
       band 11 had no operating point (NaN at a kit inverter's internal
       node). With DC levels in place of the kit inverters that drive the
       codes it solved in 3.9 s, and bias_ref with the VIC, and the ring
       alone, solved too, so no loop of the IP has a zero-current state. At
       that crossing vbp sits at 0.106 V at the top band, at the replica's
       stated floor of 0.1 V, so the top band's regulation there is not
       judged.
     - medium
     - The block decks hold their kit-inverter codes at DC through 1 H, so
       that the weakly held code nodes cannot drift during the solve. The
       divider decks carry no such hold.
     - With the hold every deck of the block bench's first stage solved at
       ss, 0.665 V and -40 C (crossing notes, section 3). make crossings
       was not rerun on the finished design, so no row is measured at
       either crossing. Both stay open, as items crossing-ss-cold and
       crossing-ff-rc-high.
   * - DR-42
     - ss, 0.665 V, -40 C, 10 uA: an NMOS copy into a PMOS diode with 0.2 V
       on each degeneration resistor kept 21 to 32 mV across the copy and
       lost 21% of its current at 8 fins, 9% at 32 and 3% at 128 (7.5% at
       8 fins and 1.4% at 32 with 0.15 V). With 0.2 V under bias_ref's N11,
       iref sits at 0.44 to 0.52 V and leaves 0.15 to 0.22 V for N10. The
       VIC's band-15 cell kept only 0.114 V at ss.
     - high
     - Matching mainly from fins and length. bias_ref's 64-fin N11 has
       12k (about 0.12 V) under its source and N10 above it has none. The
       pump's units take no degeneration (DR-43). Each stack's headroom is
       printed at ss and 0.665 V, at -40 C and 125 C.
     - The mismatch bench's operating points without mismatch at ss and
       0.665 V, at -40 C and 125 C, which print each copy's Vds less its
       saturation voltage (headroom_*_ss_cold_mv, headroom_*_ss_hot_mv) and
       the band-15 cell's Vds: 99 and 101 mV in the CI run of 65505c8,
       against 4 kT/q of 80 and 137 mV, so the cell is under 4 kT/q at
       125 C and that part of the fix is not met. At 125 C three stacks
       stand below the model's saturation voltage and are not mended:
       bias_ref's amplifier input N4 (-17 mV), and at the top of band 15
       with Vd = +0.3 V the VIC's centre copy N19 (-49 mV) and its band 3
       cell (-77 mV). At the held reach each of the pump's idle followers
       runs on one of its two complementary pairs, and the other pair's tail
       sits in triode by design. These are open item headroom-ss.
   * - DR-43
     - A code-19 unit with its 8-fin switch into lfp at ss and -40 C: the
       source gave 66.9, 65.9 and 62.3 uA at Vd = -0.2, 0 and +0.2 V without
       degeneration, and 58.9, 55.4 and 46.0 uA with 0.2 V. At +0.2 V the up
       and down charges then differed by 6%, 19% and 26% with none, 0.15 V
       and 0.2 V, about 4, 13 and 18 ps with the 68.5 ps reset pulse of ss,
       so a step of N that lands there misses the relock row.
     - high
     - No degeneration on the pump's output units, which match their master
       by fins and length (24 fins at l = 80n a unit), and the balance held
       at the logic's real reach.
     - The pump bench at both ends of the held reach at tt, rows
       pump_balance_reach_low and pump_balance_reach_high. The units keep
       65 mV or more above their saturation voltage at ss, -40 and 125 C
       (mismatch bench headroom print).
   * - DR-44
     - The pump's up current passes four ratios. Over 48 seeds the built
       bias_ref gave 5.3% across R4 from the amplifier alone and 24.7% from
       N7 to N10 (26% at N10). Four ratios at 5% make 10%, which puts the top
       bandwidth near 14.7 MHz at three sigma against 14 MHz, and a sample
       sigma of 5% from 16 seeds has a one-sided 95% upper bound of 7.2%.
     - high
     - The end currents are held to 7% with about 3.5% a ratio, the
       amplifier (offset at most about 14 mV on 0.4 V) and N7 to N10
       included, on 64 seeds, whose bound factor is about 1.17.
     - The mismatch bench over 64 seeds at tt, rows mismatch_pump_sigma_19,
       mismatch_pump_sigma_12 and mismatch_vic_sigma at 7% (4.87, 6.01 and
       3.80% in the CI run of 65505c8) and mismatch_bandwidth_high at 14 MHz
       (12.91 MHz). At code 12 the sample sigma of 6.01% has a one-sided 95%
       upper bound of about 7.06%, just over the 7% line.
   * - DR-45
     - The pump bench took 243 s for 16 seeds, and its balance at plus and
       minus 0.2 V over the same seeds would take about 730 s, which the
       pump fault reruns. Eight separate divider releases at about 70 s each
       add about 560 s a corner at one N, and blocks already took 1910 to
       2192 s against its 1800 s.
     - medium
     - The balance at the reach without mismatch (two runs), one divider
       deck with eight successive resets, and the mismatch bench as
       operating points.
     - The mismatch bench runs as operating points (146 s of CPU in the CI
       run of 65505c8). Open item bench-cpu-budget. bench_cpu_s and
       bench_wall_s of every bench and the CI time are recorded in the
       README, section 2.
   * - DR-46
     - benches/wake.sp held bias_ref, cal_mux and the VIC only, so its 1.8
       to 3.3 ns said nothing of vbp restarting under the replica's new en
       (its first node slews 2.5 pF over about 0.37 V at 0.12 mA, about
       7.6 ns, then settles at 50 to 109 MHz) or of the ring's start at the
       end of the wake pulse.
     - medium
     - Standby current from an operating point of the whole IP, and a
       whole-IP wake deck started from its standby operating point, with
       10 us of standby at a coarse step, that prints vbp within 1% and the
       ring's full swing before ring_rst is released.
     - benches/wake.sp, now the whole IP from its standby operating point
       through 10 us of standby, in the block bench at every corner, row
       wake at 64 ns: 22, 38 and 18 ns at tt, ss and ff in the CI run of
       65505c8. tests/test_wake.py runs the deck's measures on stand-in
       waveforms. The wake runs without mismatch (open item wake-mismatch).

6 Findings after the matching, standby and flow work
====================================================

The flow, d_cosim, matching, standby and pump work was reviewed on its
netlists and on a CI run on a clean clone of 8abac40. Copies of the decks were
then run one thread each: the mismatch bench's operating points on 1,024 fresh
seeds at tt and 128 at ss and ff, the pump with its common mode left free
under mismatch, the keeper in standby, the release deck with the counter of
8abac40 and two changed forms, the power-up deck with the VIC's gate-line
capacitor doubled, and the event model with its divided train started early
and late. The documents were compared with the CI run, and make budget was
run as on a first checkout. The revised plan (sections 2, 4, 5, 7 and 10) was
then read once more with small DC decks of the common-mode sense pairs at ss
and ff and one timed seed of the mismatch deck, which gave DR-56 to DR-60.
Each finding is listed with its failing case, its severity, the fix and what
covers it now. For a fix that is built the rows, tests and notes are named,
and their figures are not recorded here yet. For a fix that is not built the
last column names its open item in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-47
     - Pump with up and down both on, lfp and lfn at plus and minus Vd/2
       about a free common mode, 64 seeds at tt: the common mode sat 8.4 mV
       under vdd/2 at Vd = 0 and 22.7 mV under at the held reach (sigma 17
       and 24.6 mV). The worst seed, at -90 mV, left the sink unit at the
       low output 43 mV above its saturation voltage against 110 mV without
       mismatch. At ss and 125 C the worst seed sat at -97 mV with that unit
       in triode (-2.6 and -8.9 mV). With the common mode 85 mV low the
       VIC's gain over the reach is 8.9% above the gain that TRIM measured
       at vdd/2. The sense devices have 4 and 8 fins, and the pairs sit on
       switches in place of biased tails.
     - high
     - The feedback senses the common mode from a resistive or capacitive
       average of lfp and lfn (DR-56), sized so that its three-sigma offset
       keeps every unit in saturation at the reach at ss and ff.
     - Not built. Open item pump-common-mode-mismatch.
   * - DR-48
     - The end currents meet 7% only at 25 C and on the seeds they were
       sized on. The 24-fin pump units were picked on seeds 1 to 64 (16, 24
       and 32 fins gave 7.33, 6.89 and 6.59% at code 12), and one inert
       1-fin device added to bias_ref moves the 6.89% to 7.40%. Sixteen
       disjoint blocks of 64 fresh seeds gave 5.53 to 7.89%, and the
       one-sided 95% bound on 6.89% over 64 seeds is 8.09%. At ff, 0.735 V
       and -40 C the same 128 seeds gave 8.25% at code 12 and 7.00% at code
       19, because n kT/q of weak inversion is 22% lower there. At ss, on
       that corner's fitted loop, the pump's three-sigma current gives
       13.69 MHz and 50.84 deg, and 13.91 MHz and 50.51 deg at the sigma's
       bound, against 14 MHz and 50 deg.
     - high
     - The end currents are held to 7% as the one-sided 95% bound over at
       least 256 seeds at the cold corner, mainly by fins where the spread
       arises (at tt N7 to N10 give 3.75%, the units at code 12 3.81%, the
       master 2.48% and N11 2.07%). The mismatch bench runs at tt, ss and
       ff on each corner's fitted loop.
     - Not built. Open item mismatch-bound-corners.
   * - DR-49
     - The counter's extra divided edge came from its own reset logic, and
       the release deck and its row had been taken out. With
       d4 = nor(rst, loadb) and loadb = nor(rst, tc), d4 stayed high from
       the fall of rst until loadb rose, and a rising clock edge in that
       window fired the terminal-count stage. At ss, 0.3 fF and 6.92 GHz,
       releases at phase 0.939 gave a whole divided pulse 0.32 input cycles
       after the release, and at tt and 0.15 fF, with the phases moved by
       0.13 cycles, one came at 0.26 cycles. The removed deck's eight
       phases were 0.31 cycles apart against a window about 0.1 cycle wide,
       so its run at tt passed. BAND and TRIM count after the release, so
       no band is picked wrongly. In ACQUIRE the event model settled in
       382 ns from a clean start and in up to 482 ns with the divided train
       one ring period early.
     - high
     - d4 is taken from the terminal count's complement, and the counter's
       reset is retimed to its own clock (DR-58). The release deck returns
       at tt, ss and ff and at 0.3 fF, with phases at most 0.05 input
       cycles apart around the rising edge and a first-period window
       matched to the counter's form. A failing case is kept as a listed
       miss.
     - Built in cells/counter.sp: rst_int is asserted at once and released
       on the falling edge of the counter's clock, and d4 = nor(rst_int,
       tcb) with tcb from a 2-fin inverter on tc. benches/divider_release.sp
       releases the counter once a run at 17 phases of its clock in reset
       (5 at most 0.05 input cycles apart across the rising edge, 4 across
       the falling edge and the rest 0.25 cycles apart), at N = 16 and 19
       at 1.1 times the top of band 15. It runs in the block bench at tt,
       ss and ff, and at 0.3 fF through make wireload. The rows
       divider_release_extra_edges and divider_release_miscounts have a
       limit of 0. In tests/test_release.py the earlier counter's runs
       (tests/cases/release_earlier_counter_tt.json) stay a listed miss
       with their extra edges. The release is described in the divider
       notes, sections 21 to 23. The logic bench prints the event model's settling time in ACQUIRE with the
       divided train one ring period early and with a first period near
       two reference cycles beside the clean case's
       (acquire_settle_clean_ns, acquire_settle_early_ns and
       acquire_settle_long_ns, logic notes, section 9).
   * - DR-50
     - With the six-NAND counter the code-step deck had no operating point
       at tt, ss or ff. Gmin stepping met a singular matrix at internal
       nodes of the clock stand-in's 1600-fin MOS-capacitor loads, and
       source stepping and the transient's own start then failed. Started
       from the solution with the counter of 8abac40, direct Newton
       converged in 0.14 s with every flip-flop node at a rail. That counter
       also failed the divider deck at tt and N = 16. Holding the clock at
       DC through 1 H left the prescaler at its balanced point (both outputs
       at 0.624 V), after which the deck never divided, so it gives no
       start.
     - medium
     - Every deck that holds the counter starts from a nodeset written in
       the same bench run from the same corner's solved deck. The stand-in
       loads are checked for a DC path at every internal node, and each
       deck prints the start it used.
     - Built in model/start.py. Every deck that holds the counter (divider,
       code step, release, edge noise, wake and loop) starts from a nodeset
       of a deck solved earlier in the same bench run at the same corner,
       written in its own node paths. The divider decks start from an
       operating point of the divider deck, the wake deck from the standby
       deck and the loop decks from an operating point of the loop deck.
       Each run prints "start of NAME" from ngspice's own solution. The
       clock stand-in (the ring's own stage with its 1600-fin MOS-capacitor
       node loads) is kept. Every internal node named by the singular
       matrix has a DC path through the device's series resistances, and
       the solve also failed with the counter or the whole divider left out
       and solved without the detector or with vbn 20 mV lower, so the
       cause is the numerical path of gmin stepping from the default start
       (divider notes, section 21). At ff the loop decks found no solution
       from their solved start in a CI run and take their own starts there
       (open item loop-start-ff). The wake deck's settled operating point
       at ff solves as the last point of a sweep of temperature from 27 C
       (wake notes, section 5.2).
   * - DR-51
     - The power-up row could not fail. The deck released ring_rst at
       73.5 ns and stopped at 90 ns, so its figure lay between 64 and
       76.5 ns against the 200 ns row. With the VIC's gate-line capacitor
       doubled it still gave 64.01 ns, while vbn moved from 0.295 to
       0.326 V and the ring ended at 2.22 GHz against 4.21 GHz. BAND starts
       counting at 256 ns.
     - medium
     - The deck runs past 270 ns, and the figure is the time after which vbn
       and the ring's frequency stay within 1% of their final values,
       judged at 256 ns.
     - Built as the bench power_up, which runs the deck through RESET and
       judges vbn and the ring's frequency against final values from the
       deck's own operating point with RESET released and a ring run
       started from it. Rows power_up (the time after t95 from which both
       stay within 1%, at most 200 ns), power_up_vbn and power_up_frequency
       (each within 1% at the start of BAND). tests/test_power_up.py applies
       a patch that doubles the VIC's gate-line capacitor to a copy of the
       project, and the row fails there (249.8 ns at tt). At ss the figure
       is 205.7 ns, an open item of signoff/pending (power-up notes, section
       7).
   * - DR-52
     - On 256 fresh seeds at tt the keeper's level differs from the main
       pair's by up to 7.12 mV, and 8 seeds exceed the 4.62 mV of seeds 1
       to 64 (8.65 mV at ss and 125 C). In standby at ss the off switches
       leak 3.19 uA into the keeper's line against 0.25 uA in the 1 MOhm
       resistors, which adds +3.13 mV. No wake is run under mismatch.
     - medium
     - Longer or stacked off switches on the keeper's lines. A wake deck at
       ss with the keeper's offset forced to its three-sigma value plus the
       leakage's step meets the wake row.
     - Not built. Open item keeper-offset-leakage.
   * - DR-53
     - Nothing shows that the mismatch offsets were drawn. With the
       mismatch switch or the seed lost, every seed is equal, the bench
       prints a sigma near 1e-13% and every mismatch row passes.
     - medium
     - The bench reads back one device's delvtrand for each seed and fails
       where it is zero or repeats.
     - Not built. Open item mismatch-offsets-drawn.
   * - DR-54
     - The documents and the wire-load sweep come from older runs. The
       datasheet's jitter by source gives 3.25 ps against the run's
       3.34 ps, the phase-noise plot 3.23 ps, and the lock-transient plot
       settles near -6 ps against 3.61 ps. The flow section gives 2334
       cells against 2273 and the power 16.3 mW against 17.03 mW. The
       wire-load report is on cells from before the pump rework and the
       whole-IP wake, sweeps none of the pump balance, mismatch, reset-step
       and standby rows, and names no open item. This table claimed fixes
       that are not in the design for DR-36, DR-41 and DR-42. The README's
       results open with a paraphrased verdict and give 30 figures in prose
       and a table without limits or runs. make budget prints nothing for
       four minutes and rewrites a committed plot.
     - medium
     - make datasheet draws every section and plot from one named run, with
       a test that a plot's figure equals the run's. make wireload is run
       on the finished design with every row, or the gap becomes an open
       item. This table is checked against the run. The README's results
       become one table of row, limit, tt, ss, ff, margin, source and run,
       with the set-up steps.
     - Not built. Open item documents-one-run. The rows of DR-36, DR-41 and
       DR-42 above now claim only what is built.
   * - DR-55
     - The mismatch bench takes the top of band 15 from its vbn through a
       ring without mismatch. With every device drawn the top's sigma is
       2.97% against 2.69%, of which the ring and the replica give 1.68%.
       The lowest of 1,024 seeds gives 5.97 GHz at tt against 4.75 GHz.
     - low
     - The omission is stated with its share, or the replica and one ring
       stage are added to the deck.
     - Not built. Open item top-band-ring-mismatch.
   * - DR-56
     - Biased tails on the common-mode sense pairs, as the revised plan
       proposed, at ss and 0.665 V, -40 C and 125 C: the built pairs on a
       4 uA, 8-fin tail leave both tails 28 and 49 mV short of saturation
       at Vd = 0, and a 16 uA tail does not fit under pairs eight times
       wider. With 32 against 64 fins at 4 uA the feedback's gain falls from
       172 to 12.9 uA/V at Vd = 0.215 V, and at ff, -40 C and 0.24 V from
       182 to 7.6 uA/V. Each 1% of mismatch between the NMOS and PMOS tails
       then moves the common mode by 3.0 to 5.2 mV.
     - high
     - The common mode is sensed from a resistive or capacitive average of
       lfp and lfn, so the feedback sees only the common-mode error at
       every Vd.
     - Not built. Open item pump-common-mode-mismatch.
   * - DR-57
     - One seed of the mismatch deck takes 2.86 s of CPU in four operating
       points, so 256 seeds take 560 to 730 s a corner. Each corner's loop
       figures cannot be taken from another bench (the pole deck alone
       takes over 300 s). Three corners would add 3.5 to 7 minutes to CI,
       which is already near its 30-minute aim.
     - medium
     - 64 seeds at tt and ss and 256 at ff and -40 C, where weak inversion
       spreads most, with each corner's loop figures from short runs of the
       same bench or a stated bound.
     - Not built. Open item mismatch-corners-cpu.
   * - DR-58
     - As rst falls, load falls and the next-state lines change from M to
       M - 1. At N = 16 and 17 every bit flips (1000 to 0111), so an edge
       inside the skew can load 0000 (an early divided edge) or 1111 (a
       period near two reference cycles). At N = 12 and 13 the first period
       can be two counts off. At N = 19 only bit 0 changes, so the release
       deck of DR-49 at N = 19 alone cannot show it.
     - medium
     - The counter's reset is released on a falling edge of its clock, as
       well as the d4 change of DR-49. The three earlier retimed forms
       counted right, and were withdrawn only for operating points that a
       solved start now serves.
     - Built as rst_int in cells/counter.sp, covered as for DR-49 by
       benches/divider_release.sp at N = 16 and 19 with 5 phases at most
       0.05 input cycles apart across the rising edge, the rows
       divider_release_extra_edges and divider_release_miscounts, and
       tests/test_release.py (divider notes, sections 21 to 23).
   * - DR-59
     - In a three-line deck ngspice warns that a nodeset on a non-existent
       node is ignored and exits with 0. The project's error patterns did
       not match that warning, so a nodeset copied with another deck's
       instance paths would be dropped while the bench printed it as the
       start it used.
     - medium
     - Nodesets are written in the target deck's own paths, that warning
       fails the run, and the start is printed from ngspice's own solution.
     - Built in model/spice.py, which fails a run on ngspice's warning of a
       nodeset on a non-existent node, with tests in tests/test_starts.py
       and tests/test_loop_start.py. The nodesets of model/start.py are
       written in each deck's own node paths, and each run prints "start of
       NAME" from ngspice's own solution (DR-50).
   * - DR-60
     - Final values from a run that ends about 14 ns after 256 ns miss a
       slow settling by about 1% times the ratio of its time constant to
       14 ns. The deck holds bias_rst high to its end, and RESET starts at
       t95 = 9.5 ns, so BAND begins at 265.5 ns.
     - low
     - Final values from the deck's operating point with RESET released, or
       from a run several of the slowest time constants long.
     - Built in the bench power_up, whose final values come from the deck's
       own operating point with RESET released and a ring run started from
       it. Rows power_up, power_up_vbn and power_up_frequency and
       tests/test_power_up.py, as for DR-51 (power-up notes, section 7).
   * - DR-61
     - Band 15 at gain code 7 reached 4.53 GHz at the held reach at ff,
       125 C, 0.665 V, R and C +20%.
     - high
     - A wider band step on a wider ring range, or band currents that do
       not follow R.
     - Not built. Open item crossing-ff-hot-rc-high; rows f_high_reach and
       calibration_clear (VCO notes, section 10).
   * - DR-62
     - At ff, -40 C, R and C +20%, N = 19 locks with cal_fail set; the
       range statement omitted it.
     - low
     - Datasheet, section 3, says so.
     - Open item crossing-ff-rc-high.
