# nitclk

nitclk is an integer-N clock generator IP that multiplies a 250 MHz reference by N = 12 to 19, giving 3.0 to 4.75 GHz for the general clocks of a system on chip. It is designed on ASAP7 low-threshold FinFETs at 0.7 V ±5%, from -40 to 125 °C, as a pre-layout design in hand-written SPICE with its control logic in SystemVerilog.

It ports the replica-biased differential ring of the 950 MHz CDMA synthesizer of Kim and Kim ("A 950 MHz CMOS RF Frequency Synthesizer for CDMA Wireless Transceivers", section III). A linear voltage-to-current converter (VIC) drives the tails of a four-stage ring of source-coupled pairs whose triode PMOS loads are set by a replica bias, so the swing is held and the frequency follows the tail current. The VIC's 3-bit gain array holds the VCO gain flat and its 4-bit centre current selects the band. The logic calibrates band and gain at the reference rate before it closes the loop.

## 1 Block diagram

```
 ref -> ref_buffer -> pfd -up/dn-> charge_pump -> loop_filter -lfp/lfn-> cal_mux -> vic -vbn-> ring (4 x ring_stage,
                       ^           pump[4:0]     (R, C1, C2)             force,sel   gain[2:0]   replica_bias, ring_start)
                       |                                                              band[3:0]       |       |
                       +-- div <- counter (TSPC) <- cml2cmos <- prescaler (CML /2/3, vbn and vbp) <---+       |
                                  n[4:0], mc                                              out_buffer -> clkp, clkn
 logic (rtl/, reference clock): sequencer, band search, gain trim, pump code, lock detect, registers, standby
```

Each analog block is one subcircuit in cells/, and cells/ring.sp and cells/nitclk.sp are the levels above. The logic is in rtl/, one module a file, with its register map and sequence in doc/notes/logic.md.

## 2 Results

The figures below come from one `signoff run signoff/nitclk.toml --release` on e195dff, on 2026-12-21, which took 2184 s (36 minutes) on 8 cores. Every row of the specification at every corner that it names, with its margin, its tag (schematic, model, estimate or layout) and its bench, is tabulated in doc/datasheet.md, section 5, whose tables `make datasheet` generated from that run. The run printed the lines below as its verdict.

```
PASS  lock         2 of 2 items passed, 0 s
FAIL  spec         28 of 29 items passed, 1877 s
        fail iq_phase_spacing: 3 of 3 runs gave no value ... [open: the quadrature output is not built yet, ...]
PASS  goals        1 of 1 items passed, 0 s
PASS  faults       4 of 4 items passed, 306 s
figures: kvco_trim_spread=1.2428
SIGNOFF FAIL nitclk (not signed off): 3 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt
```

A release allows no open item, so the one open row, iq_phase_spacing, fails it. The quadrature output that the row judges is not built yet, and the row is on the list of open items with its reason. Every other row was met at every corner that it names, the flow's setup_slack, hold_slack and route_violations among them, and each of the four planted faults was caught (section 4). The same run without --release gives SIGNOFF OPEN. The commits after e195dff change no cell, bench deck or limit. They change the logic bench so that d_cosim takes its band and gain from the sweep's own cold start, which in a dev run gave failures 0, cases 74 and the same d_cosim figures, and they change tests, notes, open items and the README.

The rows that are closest to their limits in that run are given below, at the corner where the margin is least.

| Row | Limit | Figure | Corner | Tag |
|---|---|---|---|---|
| hold_slack | at least 0 ns | 0.021 ns | fast | layout |
| bias_chain_jitter (own row) | at most 1.5 ps | 1.41 ps | tt | estimate |
| relock | at most 1 us | 0.77 us | ss | model |
| jitter | at most 4 ps | 3.25 ps | tt | estimate |
| f_high | at least 4.75 GHz | 6.26 GHz | ss | schematic |
| bandwidth_high | at most 14 MHz | 11.27 MHz | ss | model |
| power (specification sets tt; 12.3 mW at ss and 23.0 mW at ff, printed for sizing the supply) | at most 20 mW | 16.35 mW | tt | schematic |
| phase_margin | at least 50 deg | 54.2 deg | ss | model |

The loop bench's figures beyond its rows are given below, from the same run. Every loop run ran at its own step (step scale 1). The free run at ff took its operating point with gmin stepping first, and every other loop run with the direct solve.

| Figure | tt | ss | ff |
|---|---|---|---|
| transistor check: error before the step, drift (at most 10 ps and 2 ps a cycle) | -1.52 ps, +0.28 ps a cycle | -0.59 ps, +0.24 ps a cycle | -0.93 ps, +0.35 ps a cycle |
| comparison: behavioural loop's difference from the check before the step | -0.37 ps | -0.18 ps | -0.31 ps |
| model_error_pct, Python model and behavioural loop | 7.56% and 5.33% | 6.52% and 2.43% | 8.90% and 5.02% |
| settling run length, and the error's move over its last quarter (plan: under 0.5 ps) | 120 cycles, -0.13 ps | 160 cycles, -0.15 ps | 120 cycles, +0.06 ps |
| lock error over the last 40 cycles | 5.60 ps | 1.87 ps | 5.42 ps |
| reference spur from the control ripple | -92.6 dBc | -100.6 dBc | -107.3 dBc |
| power in lock, N = 19 (row at tt only) | 16.3 mW | 12.3 mW | 23.0 mW |
| fitted replica pole (input driven directly), VIC input capacitance in C2, detector delay | 288 MHz, 0.180 pF, 22.3 ps | 109 MHz, 0.152 pF, 29.3 ps | 554 MHz, 0.200 pF, 17.8 ps |
| pump current at code 19 from one cycle's filter charge (block bench) | 75.9 uA | 58.9 uA | 101.3 uA |

The logic's flow in the same run timed the routed logic at a worst setup slack of 0.766 ns (slow corner, 0.878 ns at the fast one) and a worst hold slack of 0.021 ns (fast corner, 0.033 ns at the slow one), with a derate of 1.05 late and 0.95 early and no routing or antenna violation. The logic has 2334 cells on 284.6 um2 and takes 0.146 mW at the slow corner, beside the 16.3 mW of the analog blocks in lock at tt. The logic built by Verilator and run in ngspice through d_cosim locked the behavioural loop of the tt table from reset in 7.056 us at N = 19, on band 10 and gain code 6, the same time and codes as the cocotb bench around the event model on that table.

The jitter by source is given in doc/datasheet.md, section 5.2. The kit's model cards carry no noise parameters, so flicker uses the transistor model's default coefficients. With every flicker part scaled by 0.1 and by 10, the budget bench gives 3.17 and 3.99 ps at N = 12 (jitter_flicker_x0p1_ps and jitter_flicker_x10_ps) beside the estimate of 3.25 ps (bench budget at tt, dev run of 2026-12-21 on a copy of 19727f4). The ring (2.26 ps thermal and 0.33 ps flicker at N = 12), the replica (1.79 ps) and the filter resistor (0.57 ps) are over the plan's first shares, and the budget is rebalanced on the measured lines (doc/notes/noise.md). The VIC takes 1.92, 2.42, 3.42 and 4.39 mW at bands 0, 3, 9 and 15 at tt (operating points of benches/tail_noise.sp, dev runs of 2026-12-21), within the plan's 5 mW. The IP's 16.3 mW in lock at tt is within the specification's 20 mW and above the plan's 15 mW, because the ring stages and the replica run at twice and four times their first current for their noise.

CPU and wall time of each bench in that run (bench_cpu_s and bench_wall_s, or cpu_s and wall_s) are given below.

| Bench | tt | ss | ff |
|---|---|---|---|
| blocks | 1694 s and 1785 s | 1691 s and 1765 s | 1871 s and 1876 s |
| loop | 2007 s and 1334 s | 2206 s and 1564 s | 2225 s and 1417 s |
| budget | 621 s and 378 s | | |
| pump | 130 s and 72 s | | |
| logic (no corner) | 210 s of CPU | | |
| flow (no corner) | 637 s and 475 s | | |

The four faults ran side by side in 306 s. Other runs shared the machine during that run, which lengthens every CPU time. In the CI run of 79ab679 on a clean clone (`.ci/run`, 2026-12-21), alone on 8 cores, the same benches took 1002, 974 and 1119 s of CPU for blocks at tt, ss and ff, 1141, 1247 and 1237 s for loop, 432 s for budget, 95 s for pump, 152 s for logic and 417 s for flow, and the four faults 242 s. That run printed the same figures, SIGNOFF OPEN with iq_phase_spacing the only open row, and CI time 1338 s (22 minutes). Whether the blocks and loop benches keep within the plan's 30 minutes of CPU a corner depends on the machine's load, so the item stays open (bench-cpu-budget).

With every local net's wire load doubled to 0.3 fF, `make wireload` (doc/wireload.md, on the cells of 0d49a9a, before the buffer of div_out was added) moved no met row by more than 0.52 ps of lock error, 0.13 MHz of bandwidth or 0.12 deg of margin, apart from the static phase error (6.67 to 8.69 ps, a stretch row). Two cases at ss do not hold, both from one cause, listed as wireload-divider-start (doc/notes/divider.md, section 18). The counter's first divided edge after it starts is a runt pulse, so the first period counts 18:
- the divider deck at 1.1 times band 15 miscounts once;
- the loop bench stops at its free run, so lock, reference_spur and model_agreement are not measured at ss with doubled loads.

The sweep does not cover the flow or the d_cosim row, which no wire load of the analog blocks reaches.

The release run above predates the matched reference copies and the standby that stops every block. The CI run of 675676d on a clean clone (`.ci/run`, 2026-12-21, alone on 8 cores) printed SIGNOFF OPEN with iq_phase_spacing the only open row: 37 of 38 specification items met at every corner they name, the goal met and the four planted faults caught, in 1728 s (29 minutes). Its figures that moved: power in lock 16.78 mW at tt (12.78 mW at ss and 23.63 mW at ff, where no row judges it), jitter 3.23 ps, bias_chain_jitter 1.407 ps, lock error 1.43, 1.69 and 2.33 ps at tt, ss and ff, model_agreement 2.9 to 5.0%, bandwidth 9.73 to 12.65 MHz and margin at least 54.8 deg over the corners, wake 22, 38 and 18 ns and standby 0.146 mW at tt. CPU and wall time: blocks 1349 and 1361 s at tt, 1289 and 1326 s at ss, 1499 and 1432 s at ff; loop 1240 and 837 s, 1370 and 1000 s, 1351 and 910 s; budget 403 and 215 s; pump 90 and 48 s; mismatch 147 and 57 s; logic 136 s of CPU; flow 473 and 377 s; the faults 282 s side by side. Dev runs of 2026-12-21 on the cells of this change gave the figures below (the mismatch bench on 92f62c4, whose cells differ only by two 1M resistors across the VIC's standby switches; the CI run printed the same mismatch figures); the CI run of the finished change gives every row.

- Mismatch bench at tt over 64 fixed seeds: the pump current's sigma is 4.87% at code 19 and 6.01% at code 12 (worst seed 41, -13.5% and -17.4%), the VIC's output at band 15 3.80% (worst -11.2%). With each seed's pump current in the fitted loop the bandwidth stays within 7.94 to 12.91 MHz and the margin at or above 55.4 deg, the top of band 15 at or above 6.10 GHz, and the centre current after RESET within 0.41% of its level in RESET. Before, the pump current spanned 0.605 to 1.449 times nominal over 16 seeds (5.9 to 16.9 MHz, margin down to 49.7 deg), and the centre current stepped by -17% to +54% across RESET over 8 seeds (doc/notes/matching.md).
- Standby: 0.146 mW at tt, 0.159 mW at ss and 0.199 mW at ff (block bench at each corner), against 4.85 mA (about 3.4 mW) at tt before. The wake of the whole IP from its standby operating point took 22 ns at tt, 38 ns at ss and 18 ns at ff to bring vbp, the replica's tail current and the held swing within 1%, inside the 64 ns of the wake cycles (doc/notes/wake.md).
- Block bench at tt, ss and ff: every block row met, bias_chain_jitter 1.407 ps at tt (1.41 ps before). Budget bench at tt: jitter 3.23 ps (3.25 ps before).

## 3 Getting started

The project needs ngspice 45 with OSDI and its vlnggen script, OpenVAF, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (`/opt/orfs/flow` by default), Tcl, a C++ compiler, GNU make, Python 3 and the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk` by default). It also needs `signoff`, the sign-off tool of the project's flow, which judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

The make targets are listed below. Each installs the Python packages of requirements.txt (cocotb among them) and compiles the Verilog-A oscillator and the loop decks' step-window instrument first where they need them.

| Command | What it does |
|---|---|
| `make blocks CORNER=tt` | the block bench at one corner (tt, ss or ff) |
| `make loop CORNER=ss` | the loop bench at one corner: the transistor check started in lock and the settling run |
| `make model CORNER=ff` | the same bench, whose behavioural oscillator, divider and detector are fitted to that corner's transistor runs and compared with them on the phase step; it prints the fitted parameters that it writes to model_fit.json |
| `make budget` | the noise budget bench at tt, then doc/phase_noise.png from its result |
| `make pump` | the detector and pump bench at tt over 16 fixed mismatch seeds |
| `make mismatch` | operating points of bias_ref, the VIC and the pump at tt over 64 fixed mismatch seeds |
| `make wireload` | the blocks, loop, budget and pump benches at their rows' corners with every local net's wire load at 0.15 and at 0.3 fF, then doc/wireload.md with each row's figure and margin at both loads |
| `make crossings` | the block bench once at each crossing of the ranges (ss at -40 C, ff at 0.665 V and 125 C, ss with R and C at -20%, ff with R and C at +20%), then doc/crossings.md |
| `make logic` | the logic bench (the Icarus reset test, the cocotb cases and the logic in ngspice through Verilator d_cosim), a Yosys synthesis of rtl/ and `make flow` |
| `make cosim` | the logic through Verilator d_cosim on the behavioural loop fitted at tt, from reset to lock at N = 19, alone |
| `make flow` | the stock OpenROAD flow of the logic to a routed layout in build/flow, timed at the kit's slow and fast corners (doc/notes/flow.md) |
| `make tables` | the block bench at every corner, copying its oscillator tables to tests/cases/ for the logic bench |
| `make datasheet RUN=DIR NAME=TEXT` | the generated tables of doc/datasheet.md from the --out folder DIR of a whole signoff run named TEXT, and doc/tuning_curves.png |
| `make test` | the pytest tests and `signoff run signoff/nitclk.toml` |

A target that runs one bench prints every figure that the bench printed and every row of that bench as `signoff sim` judged it at the corner given. `signoff sim` judges each row at that corner, a row set at tt alone among them, so `make model CORNER=ff` prints power as missed (23.0 mW against the 20 mW that the specification sets at tt). Such a miss does not stop the target, and the row is judged only at its own corners by `signoff run`. The target fails where the bench's command failed, where a row that names the corner given and is not an open item of signoff/pending got no figure, or where a file that the bench writes (loop_result.json and model_fit.json of the loop bench, blocks_result.json and the oscillator table of the block bench) is missing.

CI (`.ci/run`) installs what it uses, prints the open items and runs `make test`.

## 4 Verification

The sign-off configuration signoff/nitclk.toml includes the specification's limits (signoff/nitclk.limits.toml, an equal copy of the locked file), lists the leaf cells, and names seven command benches. model/run.py is the runner of the blocks and loop benches, model/budget.py of the budget bench, model/pump.py of the pump bench and model/mismatch.py of the mismatch bench. Each simulates the plain ngspice decks of benches/ through the corner's header and netlist that signoff gives it, in parallel workers with one thread and one run folder each, prints a line as each deck ends, and prints the bench's CPU and wall time (bench_cpu_s, bench_wall_s). Under signoff run the blocks and loop benches take a quarter of the cores each and the budget, pump and mismatch benches half, since those end long before the others (the budget and pump benches are also rerun alone under their faults) (NITCLK_WORKERS sets another count), a count that holds for the ngspice processes of nested workers too, and the block bench runs at nice 5, so that the loop bench's settling run, the longest chain of the run, is not slowed by it. The make targets that run one bench give it every core.

| Bench | What it runs |
|---|---|
| blocks | the oscillator table over 16 bands, 8 gain codes and Vd, with direct runs at the ends of the range; the logic's band and trim rules on the table's counts; pump current from the filter's charge over one cycle (benches/charge_pump.sp), the pump held with en low and in lock (benches/pump_hold.sp), and detector; replica pole; filter common mode under force; power-up from a vdd ramp; the whole IP's supply current as an operating point in standby (benches/standby.sp), and its wake from that operating point after 10 us of standby (benches/wake.sp); the divider at every N and at the top of band 15, and a code step from 15 to 16; the bias chain's tail-current noise (tt); the fitted loop's bandwidth and margin over N; relock in the event model and cold lock with the logic through cocotb |
| loop | the preset band's curve, pump current, detector and replica pole, a free run of the whole transistor deck with the pump off, the transistor check started in lock, the settling run, and the comparison of the Python model and the behavioural loop with the check |
| budget | at tt only: the ring's bias at N = 12 and 19, its impulse sensitivity from 24 charge kicks at each of two nodes and .noise of its devices at 16 bias points of the cycle, .noise of the bias chain's tail current, of vbp and of the pump's output current, the edge noise of the reference buffer, detector and divider, the filter resistor's 4kTR, and the loop fitted in the same run; every line is shaped by the loop and integrated from 10 kHz to 100 MHz, and jitter_ps is the worse N. jitter_flicker_x0p1_ps and jitter_flicker_x10_ps are the same with every flicker part scaled by 0.1 and by 10, because the kit's model cards carry no noise parameters. Every figure is an estimate |
| pump | at tt only: the detector and pump with bias_ref and the filter (benches/pump_mismatch.sp), without mismatch and over 16 fixed seeds with every FinFET's threshold drawn at 25 mV over the square root of its fins; each run's differential charge per cycle at the divided edge's offsets of 0, -15 and +15 ps gives the offset of zero charge, where the loop locks. static_error_ps is the worst seed's (stretch row static_phase_error) and nominal_error_ps the design's own (row pump_balance, within 2 ps) |
| mismatch | at tt only: operating points of bias_ref, the VIC and the pump in one deck (benches/mismatch.sp) over 64 fixed seeds with every FinFET's threshold drawn at 25 mV over the square root of its fins: the pump's up current at codes 12 and 19, the VIC's output at band 15, gain 7 and Vd = +0.3 V, its centre current in RESET and after it, and pbias in standby. It prints the sigma and the worst seed of each, the bandwidth and margin of the fitted loop with each seed's pump current at N = 12 and 19, the top of band 15 for each seed through the ring's frequency against vbn from three vco runs of the same bench, and each stack's headroom at ss, 0.665 V, at -40 and 125 C without mismatch (doc/notes/matching.md) |
| logic | the cocotb bench of the logic closed around the event model on each table of tests/cases/, and the Icarus reset test. A corner whose table is missing stops the bench with an error, and a case that makes no check counts as a failure. The tables are a synthetic one (tests/cases/make_synthetic.py) and the block bench's oscillator tables, generated by model/oscillator.py and copied by `make tables`: tt from a run of the block bench on 3594321 and ss and ff from runs on 4332f4d, all of 2026-12-21, with the same cells. Last, the logic built by Verilator runs in ngspice through d_cosim (tb/run_cosim.py, benches/cosim_lock.sp) on the behavioural loop of the tt table, from reset through band search and gain trim to lock at N = 19, and prints cosim_cold_lock_us beside the cocotb cold lock on the same table (row cosim_cold_lock, at most 10 us); a run that does not hold lock, or ends at another band or gain than the cocotb cold start, is a failure (doc/notes/cosim.md) |
| flow | the stock OpenROAD flow of the logic (flow/config.mk, flow/nitclk_logic.sdc, flow/run.tcl) from synthesis at the slow corner to detailed routing, with repair at the slow and fast corners, then a timing session of its own on the routed database with the kit's slow and fast libraries, the platform's RCX parasitics and a derate of 1.05 late and 0.95 early. It prints setup_slack_ns, hold_slack_ns (the worse of the two corners), violations (the detailed router's DRC markers and antenna nets), cells, area_um2 and power_mw (doc/notes/flow.md) |

Four planted faults in tests/faults/ are patches that signoff run applies to a copy of the project, each a slip that a designer could make. Each must fail its row, and the first lines of each patch say that it is a deliberate test bug:

| Patch | Slip | Row that must fail |
|---|---|---|
| logic_lock_window.patch | the lock window compared with < in place of <= | logic_failures (logic bench) |
| vic_gate_line_cap.patch | the VIC's gate-line filter capacitor left out | jitter (budget bench, tt) |
| pump_up_unit.patch | bit 4's up source drawn at 192 fins in place of 384 | pump_balance (pump bench, tt) |
| flow_route_iterations.patch | the detailed router of the logic's flow stopped after its second pass, to shorten the run | route_violations (flow bench) |

The oscillator table is composed, because the replica bias makes the ring's frequency a function of its tail bias alone. The vco bench (benches/vco.sp, ring loaded by the prescaler and the output buffer) gives the ring's frequency against its mean vbn at every band and at the two ends of the range, and one DC run of benches/vic_dc.sp gives the VIC's vbn at every band, gain code and Vd. Direct runs at the ends of the range, at the preset and at gain code 0 check the composition, and table_difference_pct is the largest difference. f_low and f_high are the direct runs.

The closed loop on transistors takes about 4 s of CPU per simulated ns, so the loop bench uses the two-run scheme of the specification, and each figure names its run.

| Run | Deck | What it shows |
|---|---|---|
| free run | benches/loop.sp | every block on transistors with the pump off for 14 ns, the ring released at 1.2 ns and the counter at 3 ns: the ring's frequency in the whole deck, the divider latency and the first divided edge. It fails where a divided period is not 19 ring cycles |
| transistor check | benches/loop.sp | Vd corrected from the free run's frequency and the slope of the preset band's curve, ring start and counter release as in the free run, and the reference moved so that an edge meets the first divided edge. The pump turns on half a cycle later and runs 3 cycles before a 100 ps step and 11 after it. A check whose first divided edge lands more than 10 ps from the planned one is run again with the reference moved to that edge (check_retimed_ps). The check prints its error and drift before the step (check_error_before_ps, check_drift_ps) and fails where they exceed 10 ps or 2 ps a cycle, where a divided period is not 19 ring cycles, or where the correction has the wrong sign. power_mw is the supply power in lock before the step |
| settling run | benches/loop_settle.sp | behavioural oscillator (model/vco.va) and divider (XSPICE) with the transistor reference buffer, detector, pump, filter, bias_ref and cal_mux. The oscillator takes its frequency and the divider its latency from the free run, the gain from the preset band's curve, and the replica pole and the VIC's input capacitance from benches/replica_pole.sp, run through the filter's resistors and with its input driven directly. It runs 8 reference cycles with the pump off, then turns the pump on with the same step and runs 120 cycles at tt and ff or 160 at ss (settle_cycles), the filter zero's tail at that corner's R C1. Divided edges are taken from the oscillator's crossings between time points plus the divider's latency. lock_error_ps is the largest error over the last 40 cycles, settle_move_ps the error's move over the last quarter from a fitted straight line (the plan asks for less than 0.5 ps, open item settle-move-tt), and spur_dbc the reference sideband over the last 40 cycles, as the narrowband FM of the control ripple through the oscillator model's pole and gain (doc/notes/loop.md, sections 13 and 14) |
| comparison | benches/loop_compare.sp and model/loop.py | the behavioural loop (the oscillator and divider of the settling run with an XSPICE detector fitted to the pfd bench's delay and reset pulse, and the transistor reference buffer, pump, filter, bias_ref and cal_mux) and the Python model. The behavioural loop is first run free with the pump off and then started at the check's phase and at the frequency that gives the check's own drift, on the check's 3 cycles before the step and 11 after it, with the step held to 0.5 ps near every rising reference edge for the detector's input bridges. The Python model starts from the same phase and frequency. The bench fails where the behavioural loop's error or drift before the step differ from the check's by more than 2 ps or 0.5 ps a cycle. model_error_python_pct and model_error_behavioural_pct are each model's largest difference from the check per cycle from the step on, as a share of the 100 ps step, and model_error_pct is the larger. The fit takes the replica pole with the VIC driven directly and counts the VIC's input capacitance in C2 (doc/notes/model.md) |

Four numerical retries stand in the runner, each printed with the figures. The divider deck's operating point at ff is so sensitive to its start that a table 10 uV away decides it, so the runner tries vbn at vbias, the direct Newton solve and vbias + 2 mV in turn (divider_nN_start). A divider deck that stops in its run with a time step too small is run once more at 0.8 times its largest step from the start that solved (divider_nN_step_scale). A loop deck that stops with a time step too small in its run is run again at 0.8 times its largest step (check_step_scale, settle_step_scale and the like), and one whose operating point fails is run once more with gmin stepping first (check_op_start and the like, doc/notes/loop.md, section 12). Each ngspice run has a hang guard of 110 minutes, above any run's time, and a run that reaches it fails. A deck that fails every try fails the bench. The loop decks' largest step is 4 ps, and the transistor deck's follows the corner's capacitance scale below that (3.2 ps at ff). In windows around every reference edge, after the pump's turn-on and after the counter's release, benches/step_window.va holds the step to 2 ps: the kit's FinFET model has no voltage limiting, a Newton step at the detector's latch could diverge to NaN there, and ngspice retried from that NaN until the run stopped (doc/notes/loop.md, section 11).

The behavioural divider is clocked on simulator time points, so each of its edges comes up to one step late. The oscillator model asks for a 0.2 ps step as a divided edge nears, yet in the dev run of 71bef02 at tt the edges still came 0 to 2.0 ps late, the step windows' step. The lock and comparison figures therefore take each divided edge from the oscillator's rising crossing, interpolated between time points, plus the divider's latency (doc/notes/loop.md, section 14).

## 5 Open items

Every row of the specification that is not met yet, and every part that is not built yet, is listed with its reason in signoff/pending, which CI prints. Design failures met on the way and their fixes are kept in doc/notes/, and the design review of the plan in doc/design_review.rst.
