# Design notes: crossings of the ranges

## 1 Runs

`make crossings` ran the block bench once at four crossings of the specification's ranges, outside CI. The runs started on 53643bf, whose cells and block decks are those of 0d49a9a. doc/crossings.md has the table. Two crossings gave every row, and every binding row is met there:

- ff_hot_low: ff at 0.665 V and 125 C, R and C at -20%;
- ss_rc_low: ss at 0.665 V and 125 C, R and C at -20%.

The closest is phase_margin at ss_rc_low, 51.4 deg against 50, where the bandwidth is 8.53 to 9.14 MHz against 10.41 to 11.27 MHz at ss with R and C at +20% (CI run of 41f8e97). The cause of that move was not traced in this run.

## 2 Runs that stopped

The two other crossings stopped at an operating point, so none of their rows is measured:

- **ss_cold** (ss at 0.665 V and -40 C, R and C at +20%). The oscillator deck of band 11 failed its operating point with the direct solve, and a copy of the deck with gmin stepping first (`.options noopiter`) failed with dynamic gmin, true gmin and source stepping in turn (dev run). The solver named a kit inverter's internal node. Conventions section 3 records the same failure in the first loop's oscillator deck at ss, which solved with the slow models at 25 C.
- **ff_rc_high** (ff at 0.735 V and -40 C, R and C at +20%). The divider deck at N = 17 failed from all three of the runner's starts (vbn at its bias, the direct solve, and vbn 2 mV higher). At ff, N = 17 already takes the direct solve at the nominal corner (doc/notes/divider.md, sections 14 and 17).

Neither is a block that stops working: the deck has no operating point from which to start. Sections 3 and 4 give the cause and the fix of each, and signoff/pending (crossing-ss-cold and crossing-ff-rc-high) what stays open.

## 3 Operating points at ss_cold

The code and control inputs of the block decks are driven by kit inverters from DC levels. At ss, 0.665 V and -40 C their outputs are soft. In a dev run of one inverter its output carried the 0.66 nA of its 1 GOhm shunt with a 36 uV drop from the rail, about 54 kOhm. The same decks solve with these nodes held stiff through the solve (below), so a node this weakly held is taken to be moved far by the Newton iterations of a deck whose ring and latches are hard to solve, until the solve ends in NaN. The node that the solver names is only the first node in the deck's order that holds NaN, which is the drain of the first kit inverter.

The failure was reproduced in a dev run of 2026-12-22: the oscillator deck of band 11 with the cells of 0d49a9a, on the ss header with `.temp -40`, failed as in the crossings run. Operating points alone (each deck run for 20 ps) at 36 codes (every band at gain code 4 with Vd at 0 and +0.05 V, and bands 0 and 15 at gain codes 0 and 7 with Vd at -0.3 and +0.3 V) gave the counts of failed operating points in the table below.

| vco deck | Cells of 0d49a9a | Cells of f71969f |
|---|---|---|
| codes through the kit inverters alone | 2 of 36 (band 11 at Vd = 0, band 15 at gain 7 and Vd = +0.3 V) | 1 of 36 (band 5 at Vd = +0.05 V) |
| codes also held at DC (below) | 0 of 36 | 0 of 36 |

A start from the code levels alone does not mend it. With a nodeset on every inverter output the band-11 deck of 0d49a9a solved, and those of bands 8 and 15 failed instead (the 18 ring points of the block bench, whole runs). The wake deck with the cells of f71969f failed its settled operating point at ss_cold (en high, ring free), which stopped the deck, both as committed and with nodesets on every bit and control and on the inverters' drains. The same operating point solved in 9.5 s with the kit inverters of the bits and controls replaced by ideal levels, and in 11 s with the DC hold. A nodeset is released after the first iterations, so the node must be held through the solve, not only started at its level.

Fix. In the vco, vic_dc, standby and wake decks every code and control that a kit inverter drives also reaches its node from its level through 1 H. In the operating point the inductor is a short, so the node sits at its level as if a DC source drove it. In the run the inverter drives the node, and the inductor passes only its operating-point current (nA at most), because the codes are static and the wake deck's holds follow the inverse of their sources.

The standby deck also holds the detector's two latches clear through 1 H. They keep either state with ref and div low, and with the codes held alone the div latch ended at its balance point at tt (251.6 uA against 208.0 uA). The latch holds carry 0.37 nA at tt and 7 pA at ss_cold, so the held state is one that the latches keep on their own.

The force_cm deck is unchanged. At ss_cold its committed copy solved on the cells of 65505c8 and on those of the block run below. A held copy solved on the first and failed on the second, and solved there again with its .meas lines taken out, which add behavioural sources to the circuit. Its operating point depends on such details either way, and the hold was not shown to help it.

Figures at tt before and after the hold (dev runs of 2026-12-22 on the netlist of 65505c8) are given below. Every deck's figures agree within the solver's noise. The wake deck's standby supply current, which is no row, moved, because the committed deck's operating point had left the detector's div latch at its balance point (251.7 uA) and the held one does not (208.1 uA, as the standby deck's 208.0 uA).

| Deck | Figure | Committed | Held |
|---|---|---|---|
| vco, band 11 | freq | 5.13545 GHz | 5.13545 GHz |
| vic_dc | vbn at every code and Vd | reference | within 0.35 uV of it |
| wake | wake_us | 0.02227 us | 0.022275 us |
| wake | wake_vbp_ns, wake_swing_ns | 5.485 ns, 6.16 ns | 5.485 ns, 6.16 ns |
| wake | idd_standby_ua | 251.7 uA | 208.1 uA |
| standby | standby_ua | 208.028 uA | 208.016 uA |

At ss_cold, with the cells of f71969f (wake with the charge pump cell as it then stood in the working tree) and the held decks, every deck below solved its operating point and gave its figures (single runs of copies, dev runs of 2026-12-22).

| Deck | Operating point | CPU time |
|---|---|---|
| vco, the 18 ring points of the block bench | all solved | 12.3 to 31.1 s each, 313 s in all |
| vic_dc, every code | solved | 57 s |
| wake | solved, wake_us 0.0235 us | 263 s |
| standby | solved, 160.3 uA | 7.6 s |

The block bench was then run once at that crossing (`signoff sim signoff/nitclk.toml blocks --corner ss --at temp=-40` with NITCLK_WORKERS=3, dev run of 2026-12-22 on 7ac44b1, with the charge pump's cell and runner as they stood in the working tree). Every deck of its first stage solved: the ring points and the two direct runs, vic_dc, charge_pump, the pump current deck, pfd, replica_pole, force_cm (unchanged, cm_offset_mv -0.00016 mV), power_up, divider_step, pump_hold, wake (0.0235 us) and standby (0.1066 mW). The bench then stopped at the divider decks. N = 12 to 16, 18 and 19 and the release deck failed from all three of the runner's starts, and N = 17 solved from the direct solve, so no row of that crossing was measured.

The divider deck's code inputs, rst and ref are driven by kit inverters as well. Its operating points alone at ss_cold on the netlist of that run, at the vbias of each N from that run, are counted in the table below.

| divider deck | First start | Direct solve | Start 2 mV higher |
|---|---|---|---|
| committed | 8 of 8 N failed | 7 of 8 N failed (all but N = 17) | 8 of 8 N failed |
| held as in this section | 0 of 8 N failed | 1 of 8 N failed (N = 18) | 0 of 8 N failed |

Held, the whole deck counted 0 miscounts at ss_cold at N = 12 (latency 112.78 ps) and N = 19 (86.47 ps), and at tt at N = 19 it gave the committed deck's figures (0 miscounts, latency 76.67 ps, divider current 587.8 uA). benches/divider.sp and benches/divider_release.sp are being reworked at the same time and are unchanged here, so the crossing stays open until they carry the hold.

The vco deck now also prints vbp_avg, the replica's vbp averaged over the run. At ss_cold it is 0.128 V at band 15 with gain code 4 and Vd = 0, and 0.101 V at the top of the range (band 15, gain code 7, Vd = +0.3 V, 7.03 GHz), at the replica's 0.1 V floor. No row holds vbp, and the replica's regulation there is judged by the block rows of that crossing.

## 4 Divider deck at ff_rc_high

The divider deck's operating point at ff and -40 C depends on its start, as sections 9, 14 and 17 of doc/notes/divider.md record, and the crossing's failure is another case of it. Operating points alone were run at ff_rc_high (dev runs of 2026-12-22). The vbias values came from the vco deck's ring points at that crossing, 0.38500 V at N = 17 (4.25 GHz) on the cells of f71969f. The crossings run's own vbias was not kept.

- With the cells and divider deck of 0d49a9a, N = 17 at vbias 0.38500 V failed from all three of the runner's starts, as in the crossings run. Over vbias 0.3830 to 0.3870 V in 0.2 mV steps the first start failed at 2 of 21 values, the direct solve at 1 and the start 2 mV higher at 1, and only 0.38500 V failed from all three.
- With the cells of f71969f and the committed deck the first start solved at every one of those 21 values, and the whole deck at 0.38500 V counted 0 miscounts with a latency of 73.47 ps (46 s of CPU). Over every N from 12 to 19, each at seven vbias values within 0.6 mV of its own, the first start failed at 3 of 56 points, and another start of the runner solved each of them.
- The same DC hold as in section 3, on the counter's code inputs, rst and ref, made the case of 0d49a9a solve from the first start, with 0 miscounts and a latency of 72.64 ps. It did not make the deck less sensitive. On the cells of 0d49a9a its first start failed at 2 of the 21 values (others than before), and on those of f71969f at 3 of the 56 points. Another start of the runner solved each of those, so no value of either sweep failed from all three starts. The figures did not move (N = 17 at 0.38500 V on f71969f, 0 miscounts, latency 73.47 ps, divider current 609.4 uA, with and without the hold).
- A nodeset on the clock stage's outputs (ckp at vdd, ckn 0.32 V below it) solved every value of the 0d49a9a sweep from the first start, and failed at 8 of the 56 points of f71969f, so it was dropped.

The crossing's failure does not occur on the cells of f71969f at the tested points. At ff_rc_high the hold, which ss_cold needs (section 3), neither mends nor worsens the deck's dependence on its start, which the runner's three starts cover.

## 5 Run on 59d5d30

`make crossings` ran once more on 59d5d30 (2026-12-22), whose counter carried the third retimed reset of doc/notes/divider.md, section 19. At ss_cold, ss_rc_low and ff_rc_high the block bench stopped at the code-step deck's operating point, a failure of that counter, and the ff_hot_low run was stopped when the counter went back to its form of 65505c8. model/crossings.py then stopped on iq_phase_spacing, which no bench measures until the quadrature output is built. It now marks a row that signoff/pending lists as open as an open item in place of an error, as model/wireload.py does (tests/test_wireload.py). The crossings were not rerun on the finished design, so their rows stay open (crossing-ss-cold, crossing-ff-rc-high).

## 6 Run on 1d0053c, with fast and hot at R and C +20%

`make crossings` ran once more on 2026-12-24, on the cells of 1d0053c, with
two crossings added: ff at 125 C with every R and C +20%, at
0.735 V (ff_hot_rc_high) and at 0.665 V (ff_hot_rc_high_low). There the
band currents are lowest, and band 15 at gain code 7 reached 4.606 and
4.526 GHz at the end of the reach that the logic holds, below the 4.75 GHz
of the row f_high_reach. The block bench then stopped at its I/Q run at
N = 19, which no code reaches, so no other row of those two crossings has a
figure. The fault, its cause and three attempts at a fix are in the VCO
notes, section 10, and the crossing is open (crossing-ff-hot-rc-high).

The four earlier crossings gave no block rows either:

- ss_cold: the counter's start deck (divider_start), which the divider and
  release decks start from, failed from all six of its starts with a time
  step too small in its transient operating point.
- ff_rc_high: the wake deck stopped with a time step too small at the wake
  edge (10.0006 us, at a kit inverter's node) from all three of its tries.
- ss_rc_low: the ring points came out of order at the top of band 15. The
  run at the end of the held reach, which this run adds to the ring points,
  gave 6.984 GHz with vbp at 1.5 mV, and the top (Vd = +0.3 V) 6.962 GHz with
  vbp at 0.9 mV: past the current at which the replica holds the swing, the
  frequency falls. The earlier runs had no point between band 15 at Vd = 0
  and the top, so they did not show it. No code that calibration picks for
  N = 12 to 19 lies there, but the oscillator table cannot be composed, and
  the crossing is open (crossing-ss-rc-low).
- ff_hot_low: the block bench had not ended after the 90 minutes that
  signoff sim allows it, in its release decks, with six runs sharing the
  cores. It was not rerun alone.

The six runs shared the eight cores with two workers each, and the power-up
bench did not end within its 15 minutes at ff_rc_high, ff_hot_rc_high and
ff_hot_rc_high_low, so doc/crossings.md marks its rows there as not
measured; they were not rerun alone. model/crossings.py now names a bench that signoff sim
stopped at its time-out as the reason for its missing rows, from the sim's
log beside the runs (tests/test_crossings.py). At ss_cold the power-up bench gave
231.4 ns against the 200 ns of the row power_up, which is open at ss as
well (208.3 ns in the CI run of 4936cf8).
