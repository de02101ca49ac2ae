# Design notes: logic flow

## 1 Design

The control logic (rtl/, top module nitclk_logic) is taken from SystemVerilog to a routed layout by the stock OpenROAD-flow-scripts flow on the asap7 platform, with the LVT cells of the kit. flow/run.tcl runs the flow's make targets in a fresh work folder, build/flow, and then a timing session of its own (flow/report.tcl) on the routed design. It prints the figures of the flow bench as `name = number` lines and exits non-zero where a step stops or a figure cannot be read. No layout, database or parasitics file is committed.

The run has three parts:
1. `make route` of the flow, from synthesis (Yosys with the slang front end) to detailed routing and fill.
2. `make run` with flow/report.tcl, which reads the routed database with the kit's slow and fast Liberty, extracts parasitics with the platform's RCX rules and writes timing, cell and power reports.
3. The readers of flow/reports.tcl, which take the figures from those reports, from the detailed router's DRC report and from the route log.

The core count is taken from NITCLK_WORKERS, or 2 when it is not set.

## 2 Flow settings

The settings of flow/config.mk that differ from the platform's defaults are given below.

| Setting | Value | Reason |
|---|---|---|
| ASAP7_USE_VT | LVT | the IP is on LVT devices |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNER | WC | synthesis maps at the slow corner, where the platform's default is the fast one |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, the WC and BC NLDM lists | repair works at both corners, where the stock flow repairs hold at one |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.45 | the detailed router is most of the run time and runs faster on a sparse core |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 20 ps each | repair leaves some margin for the difference between the flow's estimates and the extracted timing |

## 3 Constraints

flow/nitclk_logic.sdc is in ps and fF, the units of the kit's Liberty. It sets a timing derate of 1.05 late and 0.95 early, so the flow repairs against the same derated timing that is reported. The clocks are given below.

| Clock | Port | Period | Note |
|---|---|---|---|
| clk | clk | 4000 ps | the 250 MHz reference |
| div | div | 1600 ps | the divided clock reaches about 600 MHz in band search at the top band with the divider at 12 |

Every input is driven by BUFx2_ASAP7_75t_L and every output carries 2 fF. The port budgets are given below, relative to clk.

| Ports | Max | Min | Budget |
|---|---|---|---|
| addr, wdata, we | 2000 ps | 50 ps | half the period for the host's clock-to-output and wire, 50 ps its fastest clock-to-output |
| rdata | 2000 ps | 0 | sampled by the host with the same split |
| pump, band, gain, en, en_q, pump_en, ring_rst, div_rst, bias_rst, force_on, sel, cal1, cal0 | 1000 ps | 0 | the analog part samples the codes on the rising edge and needs them settled 1000 ps ahead |
| n | 1000 ps | 0 | as the codes, but launched on the falling edge |

The exceptions and their reasons are given below. Each has its reason beside it in the SDC as well.

| Exception | Reason |
|---|---|
| set_max_delay 1600 -ignore_clock_latency from clock div to sync.meta*/D, set_false_path -hold on the same paths | the Gray count changes one bit per divided edge, so the two-flop synchroniser reads a count at most one off while every bit arrives within one div period |
| set_max_delay 1600 -ignore_clock_latency from rst_n, set_false_path -hold from rst_n | rst_n asserts asynchronously and is released through reset_sync in each domain, so only the wire to the clear pins is bounded |

The n flops change on the falling reference edge, half a period away from the counter's reload near the rising edge (design review DR-13). They are timed as the half-cycle paths they are, with no multicycle: setup from the falling edge to the next rising edge, and hold against the rising edge before it. Internal paths into the n flops have half a period as well. rst_n has no input delay, because its only paths are bounded by the exception above. check_setup reports it as an input without a delay.

The bound on the Gray crossing is set from the clock rather than from named flops. Synthesis merges the top Gray bit with the top bit of the binary count, so the flops of the counter's Gray code are not all named gray.

## 4 Timing and figures

The timing session reads the routed database (5_route.odb) with the slow (SS) and fast (FF) NLDM libraries of the platform, named by the platform's own lists and not by the flow's corner settings, so a slip in those cannot hide a corner. It reads the committed SDC afresh, propagates the clocks and extracts the routed wires with the platform's RCX rules (rcx_patterns.rules, one set for the kit), whose parasitics serve both corners. The 43 drivers that the extraction leaves unannotated are unconnected outputs (unused half-adder sums and the clock tree's dummy loads).

The figures are listed below.

| Figure | Source |
|---|---|
| setup_slack_ns, hold_slack_ns | worst over both corners of the figures below |
| setup_slack_slow_ns, setup_slack_fast_ns | report_checks -path_delay max -format slack_only at each corner, worst path group (setup, recovery and the crossing bounds) |
| hold_slack_slow_ns, hold_slack_fast_ns | the same with -path_delay min (hold and removal) |
| violations | markers of the detailed router's DRC report (5_route_drc.rpt) plus the nets of its last antenna check in the route log; the DRC report must agree with the router's last count |
| drc_violations, antenna_violations | the two parts of violations |
| cells, area_um2 | report_cell_usage less fill, decap and tap cells |
| power_mw | report_power at the slow corner (SS libraries, 0.63 V, 100 C) with both clocks at 250 MHz as in lock, inputs toggling 0.1 times a cycle and the activity propagated |
| cpu_s, wall_s | the flow's children (user and system time) and its elapsed time |

Two dev runs on the working tree of 2026-12-21 gave the figures below, one of flow/run.tcl on 4 cores (NITCLK_WORKERS=4) and one of `signoff sim` of the flow bench on 2, whose rows setup_slack, hold_slack and route_violations were met. Every figure but the times is the same in both. The CPU time of the second lies within 1% of the 651 s that /usr/bin/time gave for the whole `signoff sim`.

| Figure | Dev run, 4 cores | signoff sim, 2 cores |
|---|---|---|
| setup_slack_slow_ns | 0.7660 | 0.7660 |
| setup_slack_fast_ns | 0.8777 | 0.8777 |
| hold_slack_slow_ns | 0.0326 | 0.0326 |
| hold_slack_fast_ns | 0.0207 | 0.0207 |
| violations | 0 | 0 |
| cells | 2334 | 2334 |
| area_um2 | 284.64 | 284.64 |
| power_mw | 0.146 | 0.146 |
| cpu_s | 611 | 649 |
| wall_s | 270 | 407 |

The worst setup path is an n output at the slow corner, launched on the falling edge. The worst hold path at the fast corner sits at the 20 ps margin of repair. The detailed router takes about half of the wall time and two thirds of the CPU time.

## 5 Layout fault

tests/faults/flow_route_iterations.patch stops the detailed router after its second pass (DETAILED_ROUTE_END_ITERATION = 1), as if to shorten the run. The patched flow runs to its end and the routed layout keeps the markers that the later passes clear. The clean and patched runs of `signoff sim` of the flow bench on 2 cores, dev runs of 2026-12-21, are compared below. route_violations was missed on the patched run and met on the clean one. A dev run of the patch through flow/run.tcl on 4 cores gave the same 20 markers.

| Figure | Clean | Patched |
|---|---|---|
| violations | 0 | 20 (9 end-of-line keep-out, 7 recheck, 2 cut spacing, 1 end-of-line spacing, 1 short) |
| setup_slack_ns | 0.7660 | 0.7660 |
| hold_slack_ns | 0.0207 | 0.0207 |
| cpu_s | 649 | 538 |
| wall_s | 407 | 336 |

A hold margin typed as -20 in place of 20 was tried first. It left the worst hold slack at -0.0023 ns (slow corner), too close to zero to count on as a catch, so the router's iteration cap was taken instead.

## 6 Failures met

### 6.1 Crossing bound matched no pins

Cause. The first SDC bounded the Gray crossing from counter.gray_reg*/CLK to sync.meta_reg*/D. The flow's synthesis names its flops after the signal (counter.gray[0]$_DFF_PN0_) and merges the top Gray bit with the top binary bit, so neither pattern matched and OpenSTA warned that the bound had no objects.

Fix. The bound is set from clock div to sync.meta*/D, which covers every bit.

### 6.2 No corner option on the worst slack

Cause. report_worst_slack of this OpenROAD build has no corner or scene option, so it gave one slack over both corners.

Fix. Each corner's slack is read from report_checks -scenes with the slack_only format, whose table gives the worst slack of each path group.

### 6.3 Exit status of the timing session

Cause. The flow's make target run pipes the OpenROAD session through tee, so make exits 0 when the session stops on an error.

Fix. The session writes an end marker as its last line, and the readers fail where it is missing.

### 6.4 Run time of the detailed router

Cause. At 40% core utilization and a placement density of 0.55, the detailed router took 161 s of wall time and 485 s of CPU on 4 cores, and the flow up to routing 315 s. Its first two passes are full passes over the design and take 93 s of that. It left 546 markers after its first pass.

Fix. At 30% and 0.45 the router took 138 s, with 378 markers after its first pass, and the flow up to routing 261 s. Both needed four passes.
