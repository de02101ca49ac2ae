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

RESULTS_TABLE

## 3 Getting started

The project needs ngspice 45 with OSDI, OpenVAF, Icarus Verilog, Yosys, GNU make, Python 3 and the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk` by default). It also needs `signoff`, the sign-off tool of the project's flow, which judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

The make targets are listed below. Each installs the Python packages of requirements.txt (cocotb among them) and compiles the Verilog-A oscillator first where it needs them.

| Command | What it does |
|---|---|
| `make blocks CORNER=tt` | the block bench at one corner (tt, ss or ff) |
| `make loop CORNER=ss` | the loop bench at one corner: the transistor check started in lock and the settling run |
| `make model CORNER=ff` | the same bench, whose behavioural oscillator and divider are fitted to that corner's transistor runs and compared with them on the phase step |
| `make logic` | the cocotb and Icarus benches of the logic and a Yosys synthesis of rtl/ |
| `make tables` | the block bench at every corner, copying its oscillator tables to tests/cases/ for the logic bench |
| `make test` | the pytest tests and `signoff run signoff/nitclk.toml` |

CI (`.ci/run`) installs what it uses, prints the open items and runs `make test`.

## 4 Verification

The sign-off configuration signoff/nitclk.toml includes the specification's limits (signoff/nitclk.limits.toml, an equal copy of the locked file), lists the leaf cells, and names three command benches. model/run.py is the runner of the two analog benches. It simulates the plain ngspice decks of benches/ through the corner's header and netlist that signoff gives it, in parallel workers with one thread and one run folder each, and prints the bench's CPU and wall time (bench_cpu_s, bench_wall_s).

| Bench | What it runs |
|---|---|
| blocks | the oscillator table over 16 bands, 8 gain codes and Vd, with direct runs at the ends of the range; the logic's band and trim rules on the table's counts; pump and detector; replica pole; filter common mode under force; power-up from a vdd ramp; the divider at every N and at the top of band 15, and a code step from 15 to 16; the bias chain's tail-current noise (tt); the fitted loop's bandwidth and margin over N; relock in the event model and cold lock with the logic through cocotb |
| loop | the preset band's curve, a free run of the whole transistor deck with the pump off, the transistor check started in lock, the settling run, and the comparison of the Python model and the behavioural loop with the check |
| logic | the cocotb bench of the logic closed around the event model on each table of tests/cases/, and the Icarus reset test |

The oscillator table is composed, because the replica bias makes the ring's frequency a function of its tail bias alone. The vco bench (benches/vco.sp, ring loaded by the prescaler and the output buffer) gives the ring's frequency against its mean vbn at every band and at the two ends of the range, and one DC run of benches/vic_dc.sp gives the VIC's vbn at every band, gain code and Vd. Direct runs at the ends of the range, at the preset and at gain code 0 check the composition, and table_difference_pct is the largest difference. f_low and f_high are the direct runs.

The closed loop on transistors takes about 4 s of CPU per simulated ns, so the loop bench uses the two-run scheme of the specification, and each figure names its run.

| Run | Deck | What it shows |
|---|---|---|
| free run | benches/loop.sp | every block on transistors with the pump off: the ring's frequency in the whole deck, the divider latency and the first divided edge |
| transistor check | benches/loop.sp | Vd corrected from the free run and the measured gain, the reference moved so that an edge meets a divided edge, pump on for 3 cycles before a 100 ps step and 11 after it. It fails where the error before the step exceeds 10 ps or its drift 2 ps a cycle, where a divided period is not 19 ring cycles, or where the correction has the wrong sign. power_mw is the supply power in lock |
| settling run | benches/loop_settle.sp | behavioural oscillator (model/vco.va) and divider (XSPICE), fitted to the free run, with the transistor reference buffer, detector, pump, filter, bias and mux: 160 reference cycles after 8 with the pump off and the same step. lock_error_ps is the largest error over the last 40 cycles and spur_dbc the reference sideband over the settled part |
| comparison | benches/loop_settle.sp and model/loop.py | the behavioural loop and the Python model, each started from the check's measured phase and frequency error; model_error_pct is the larger difference per cycle after the step, as a share of the step |

The behavioural divider is clocked on simulator time points. The oscillator model tracks the phase of each divided edge and bounds the time step to 0.2 ps as an edge nears, so the divided edges are placed within 0.2 ps and the 4 ps step of the run no longer shows in the lock figure.

## 5 Open items

Every row of the specification that is not met yet, and every part that is not built yet, is listed with its reason in signoff/pending, which CI prints. Design failures met on the way and their fixes are kept in doc/notes/, and the design review of the plan in doc/design_review.rst.
