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

The figures below are at the typical corner (tt, 0.70 V, 25 °C). Each is tagged schematic (transistors) or model (behavioural blocks), and names the bench run that made it: `blocks tt` and `loop tt` are `signoff sim signoff/nitclk.toml BENCH --corner tt` runs of 2026-12-20, on the cells of this revision. Every other row of the specification is open and listed in signoff/pending.

| Figure | Value | Limit | Tag | Run |
|---|---|---|---|---|
| lock error, last 40 of 160 reference cycles after a 100 ps step, N = 19 | 3.7 ps | at most 10 ps | model and schematic (settling run) | loop tt |
| supply power in lock, N = 19 | 6.1 mW | at most 20 mW | schematic (transistor check) | loop tt |
| reference spur, settled part | -68.7 dBc | at most -35 dBc at ss | model and schematic (settling run) | loop tt |
| divided periods of 19 ring cycles in the transistor loop | 9 of 9 | every one | schematic (transistor check) | loop tt |
| phase error jump at the 100 ps reference step, transistor loop | -97.7 ps | | schematic (transistor check) | loop tt |
| preset band for 4.75 GHz (gain code 4) | 9 | | schematic | blocks tt |
| ring frequency of band 9 over Vd = -0.3 to +0.3 V | 4.045 to 5.300 GHz | | schematic | blocks tt |
| VCO gain of band 9 at Vd = 0 (±0.1 V) | 1.98 GHz/V | 2.15 GHz/V within 10% after trim | schematic | blocks tt |
| pump current at pump = 19, up and down | 75.6 and 75.4 uA | 71.25 uA | schematic | blocks tt |
| detector reset pulse | 49.9 ps | 40 to 60 ps | schematic | blocks tt |
| divider count at N = 12 (3.0 GHz) and N = 19 (4.75 GHz) | 12 and 19 | exactly N | schematic | blocks tt |

The settling run uses the transistor reference buffer, detector, pump, filter, bias and mux, with the oscillator and divider behavioural and fitted to the transistor benches of the same run. The CPU time at tt is about 13.5 minutes for blocks and 14 minutes for loop (3.5 minutes for the transistor check and 6.5 for the settling run).

## 3 Getting started

The project needs ngspice 45 with OSDI, OpenVAF, GNU make, Python 3 and the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk` by default). It also needs `signoff`, the sign-off tool of the project's flow, which judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

Two commands do the whole set-up on a fresh machine (each installs the Python packages of requirements.txt and compiles the Verilog-A oscillator first):

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | runs the closed loop on transistors at one corner (tt, ss or ff) and prints its figures |
| `make test` | runs the pytest tests and `signoff run signoff/nitclk.toml` |

CI (`.ci/run`) installs what it uses, prints the open items and runs `make test`.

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

Every row of the specification that is not met yet, and every part that is not built yet, is listed with its reason in signoff/pending, which CI prints.
