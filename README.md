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

RESULTS_TABLE

## 3 Getting started

The project needs ngspice 45 with OSDI, OpenVAF, GNU make, Python 3 and the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk` by default). It also needs `signoff`, the sign-off tool of the project's flow, which judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

Two commands do the whole set-up on a fresh machine (each installs the Python packages of requirements.txt and compiles the Verilog-A oscillator first):

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | runs the closed loop on transistors at one corner (tt, ss or ff) and prints its figures |
| `make test` | runs the pytest tests and `signoff run signoff/nitclk.toml` |

CI (`.ci/run`) installs what it uses, prints the open items and runs `make test`.

## 4 Verification

VERIFICATION

## 5 Open items

Every row of the specification that is not met yet, and every part that is not built yet, is listed with its reason in signoff/pending, which CI prints.
