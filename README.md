# nitclk

nitclk is an integer-N clock generator IP that multiplies a 250 MHz reference by N = 12 to 19, giving 3.0 to 4.75 GHz for the general clocks of a system on chip. It is designed on ASAP7 low-threshold FinFETs at 0.7 V ±5%, from -40 to 125 °C, as a pre-layout design in hand-written SPICE.

It ports the replica-biased differential ring of the 950 MHz CDMA synthesizer of Kim and Kim ("A 950 MHz CMOS RF Frequency Synthesizer for CDMA Wireless Transceivers", section III). A linear voltage-to-current converter (VIC) drives the tails of a four-stage ring of source-coupled pairs whose triode PMOS loads are set by a replica bias, so the swing is held and the frequency follows the tail current. The VIC's 3-bit gain array holds the VCO gain flat and its 4-bit centre current selects the band.

## 1 Block diagram

```
 ref -> ref_buffer -> pfd -up/dn-> charge_pump -> loop_filter -lfp/lfn-> cal_mux -> vic -vbn-> ring (4 x ring_stage,
                       ^           pump[4:0]     (R, C1, C2)             force,sel   gain[2:0]   replica_bias, ring_start)
                       |                                                              band[3:0]       |       |
                       +-- div <- counter (TSPC) <- cml2cmos <- prescaler (CML /2/3, vbn and vbp) <---+       |
                                  n[4:0], mc                                              out_buffer -> clkp, clkn
```

Each block is one subcircuit in cells/, and cells/ring.sp and cells/nitclk.sp are the levels above.

## 2 Results

The figures below are at the typical corner (tt, 0.70 V, 25 °C). Each is tagged schematic (transistors) or model (behavioural blocks), and names the run that made it: `CI blocks` and `CI loop` are the benches blocks and loop of one `signoff run signoff/nitclk.toml` in CI on 2026-12-20, on the cells of this revision. Every other row of the specification is open and listed in signoff/pending.

| Figure | Value | Limit | Tag | Run |
|---|---|---|---|---|
| lock error, last 40 of 160 reference cycles after a 100 ps step, N = 19 | 4.1 ps | at most 10 ps | model and schematic (settling run) | CI loop |
| supply power in lock, N = 19 | 6.1 mW | at most 20 mW | schematic (transistor check) | CI loop |
| reference spur, settled part | -68.9 dBc | at most -35 dBc at ss | model and schematic (settling run) | CI loop |
| divided periods of 19 ring cycles in the transistor loop | 9 of 9 | every one | schematic (transistor check) | CI loop |
| phase error jump at the 100 ps reference step, transistor loop | -98.1 ps | | schematic (transistor check) | CI loop |
| pump charge over the cycle of the step, for an error of -10.4 ps | -1.05 fC | same sign as the error | schematic (transistor check) | CI loop |
| preset band for 4.75 GHz (gain code 4) | 9 | | schematic | CI blocks |
| ring frequency of band 9 over Vd = -0.3 to +0.3 V | 4.045 to 5.300 GHz | | schematic | CI blocks |
| VCO gain of band 9 at Vd = 0 (±0.1 V) | 1.98 GHz/V | 2.15 GHz/V within 10% after trim | schematic | CI blocks |
| pump current at pump = 19, up and down | 75.6 and 75.4 uA | 71.25 uA | schematic | CI blocks |
| detector reset pulse | 49.9 ps | 40 to 60 ps | schematic | CI blocks |
| divider count at N = 12 (3.0 GHz) and N = 19 (4.75 GHz) | 12 and 19 | exactly N | schematic | CI blocks |

The settling run uses the transistor reference buffer, detector, pump, filter, bias and mux, with the oscillator and divider behavioural and fitted to the transistor benches of the same run (f0 = 4.685 GHz, 1.98 GHz/V, divider latency 58 ps). The XSPICE divider switches on simulator time points, so its edges fall on the 4 ps grid of the run. The sawtooth of a few picoseconds in the settled phase error of doc/lock_transient.png comes from that grid, and it is part of the 4.1 ps. The tuning curve of the preset band is doc/tuning_curve.png.

The CPU time (ngspice analysis time) at tt is 817 s for blocks and 847 s for loop, of which the transistor check takes 216 s and the settling run 405 s. The whole CI run took 853 s on 8 cores. At ss and ff both benches stop early (section 5).

## 3 Getting started

The project needs ngspice 45 with OSDI, OpenVAF, GNU make, Python 3 and the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk` by default). It also needs `signoff`, the sign-off tool of the project's flow, which judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

Two commands do the whole set-up on a fresh machine (each installs the Python packages of requirements.txt and compiles the Verilog-A oscillator first):

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | runs the loop bench at one corner (tt, ss or ff), both runs of section 4, and prints its figures |
| `make test` | runs the pytest tests and `signoff run signoff/nitclk.toml` |

CI (`.ci/run`) installs what it uses, prints the open items and runs `make test`. `make blocks` runs the block bench alone, and `make plots` (which needs matplotlib) draws the two plots of doc/ from the tt runs of `make blocks` and `make loop`.

## 4 Verification

The sign-off configuration signoff/nitclk.toml includes the specification's limits (signoff/nitclk.limits.toml, an equal copy of the locked file), lists the leaf cells, and names two command benches. Both are model/run.py, which simulates the plain ngspice decks of benches/ through the corner's header and netlist that signoff gives it, and measures their waveforms with model/measure.py (tested by tests/test_measure.py).

| Bench | What it runs |
|---|---|
| blocks | band search at Vd = 0 and the tuning curve of the preset band (benches/vco.sp, ring loaded by the prescaler and the output buffer), pump current (benches/charge_pump.sp), detector reset pulse (benches/pfd.sp), and the divider's count at N = 12 and 19 (benches/divider.sp) |
| loop | band search, the preset band's curve near the target, then the two runs below |

The closed loop on transistors takes about 3.8 s of CPU per simulated ns at tt, so 160 reference cycles would take about 41 minutes a corner. The loop bench therefore uses the two-run scheme of the specification, and each figure names its run.

| Run | Deck | Blocks | What it shows |
|---|---|---|---|
| settling run | benches/loop_settle.sp | behavioural oscillator (model/vco.va, fitted to the corner's tuning curve) and divider (XSPICE, with the transistor divider's latency), transistor reference buffer, detector, pump, filter, bias and mux | 160 reference cycles from a preset Vd, pump off for 8 cycles, then a 100 ps step of the reference: lock_error_ps over the last 40 cycles and spur_dbc over the settled part |
| transistor check | benches/loop.sp with cells/nitclk.sp | every analog block on transistors | 12 reference cycles started in lock, with the 100 ps step at the sixth: every divided period must be 19 ring cycles and Vd must move the right way, or the bench fails. power_mw is the supply power in lock |

Static codes enter as DC levels through kit inverters, and the reference is a 250 MHz source with 30 ps edges through 200 Ohm. The runs start from the operating point with the filter preset.

## 5 Open items

Every row of the specification that is not met yet, and every part that is not built yet, is listed with its reason in signoff/pending, which CI prints. At ss the vco bench finds no operating point, and at ff it stops on a time step too small in a kit code inverter, so neither bench runs at those corners yet. Design failures met on the way and their fixes are kept in doc/notes/, and the design review of the plan in doc/design_review.rst.
