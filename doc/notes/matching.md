# Design notes: the reference's copies under mismatch

## 1 Bench

The mismatch bench (`make mismatch`, model/mismatch.py with benches/mismatch.sp, tt only) holds bias_ref, the VIC and the pump in one deck, as at the top level: the VIC and the pump take iref from the same bias_ref. Each state is an operating point set by altering the deck's sources (codes, rst, en, the VIC's inputs and the pump's outputs), because a change of a parameter would draw every threshold offset again. One seed runs four operating points:

| State | Codes | What is read |
|---|---|---|
| top of band 15 | band 15, gain 7, Vd = +0.3 V, pump code 19, up on | the VIC's output (the current of its output diode N28), vbn, the pump's up current into lfp and its sink current out of lfn, iref |
| centre, after RESET | band 8, gain 4, Vd = 0, pump code 12 | the VIC's output, the pump current at code 12, pbias |
| standby | as above, en low | pbias held by the keeper alone (section 4) |
| centre, in RESET | as above, rst high | the VIC's output |

The pump's outputs are held at vdd/2, so the up sources drive a fixed voltage and their DC current is the pump current of that seed. There are 64 fixed seeds (1 to 64). Every FinFET of the three cells draws its threshold at 25 mV over the square root of its fins, as the specification's mismatch model gives. `.option seed=N` goes ahead of the corner header, as on the pump bench (doc/notes/pump.md, section 15).

The bench prints, for each end current, the sigma over the 64 seeds as a share of the mean and the seed furthest from the run without mismatch, with its signed departure. The loop's bandwidth and margin are those of model/fit.py's loop with each seed's pump current. The pump current at code 19 comes from this run's charge_pump deck, scaled for each seed and code by its DC up current against the nominal one. The VCO gain is taken at both ends of what the logic's trim can leave (the target of 46 counts, and one 13% code step under it), because the trim calibrates the VCO gain and nothing calibrates the pump current. The replica pole, the detector's reset and the divider's latency are the block bench's figures of the release run at tt. The top of band 15 is each seed's vbn at band 15, gain 7, Vd = +0.3 V read through the ring's frequency against vbn from three vco runs of the same bench (band 15 gain 7 at +0.3 V, band 15 and band 13 at gain 4 and Vd = 0), log-linear between them and along the end segment past them.

A second pair of runs gives each stack's headroom, Vds less the model's saturation voltage, at ss, 0.665 V, at -40 C and at 125 C, without mismatch, at band 15, gain 7, Vd = +0.3 V and pump code 19 with the pump's outputs at Vd = +0.215 V, the held reach at ss. The ss header is derived from the tt header that signoff gives, with the ss model file, the ss supply and the ss R and C factors of the locked limits, and it fails on a header from which it cannot be derived.

The whole bench took 145.6 s of CPU and 27.6 s of wall time on 8 cores (71 ngspice runs, dev run of 2026-12-21 on 92f62c4).

## 2 Before and after

Before: the pump bench's 16 seeds (doc/notes/pump.md, section 16) and copies of the vco, VIC and wake decks on 8 seeds at tt, one thread each. After: the mismatch bench, dev run of 2026-12-21 on 92f62c4.

| Figure | Before | After (64 seeds) |
|---|---|---|
| pump current at code 19 | 0.605 to 1.449 times nominal over 16 seeds | sigma 4.87%, worst seed 41 at -13.5% |
| pump current at code 12 | not run | sigma 6.01%, worst seed 41 at -17.4% |
| VIC output at band 15, gain 7, Vd = +0.3 V | one seed in 8 at 4.855 GHz at the top | sigma 3.80%, worst seed 41 at -11.2% |
| top of band 15, lowest seed | 4.855 GHz (worst of 8) | 6.10 GHz (6.62 GHz without mismatch) |
| loop bandwidth, N = 12 and 19 | 5.9 to 16.9 MHz | 7.94 to 12.91 MHz |
| phase margin, lowest | 49.7 deg | 55.4 deg |
| centre current after RESET against in RESET | -17% to +54% (8 seeds) | at most 0.41% (0.38% without mismatch) |
| iref | not run | sigma 4.24% |

The step across RESET without mismatch is not a matching error. In RESET the bypass joins pfilt to pbias; after it, the copies' gate leakage flows through the 50k resistor and lowers the gate drive a little.

## 3 Sizing

Where the spread came from was found by running the same 64 seeds with every device's draw set to zero except one group's, in copies of the cells (dev run of 2026-12-21, with N7 and N10 at 256 fins and the pump master still at 32 fins):

| Group | iref | pump at 19 | pump at 12 | VIC at band 15 |
|---|---|---|---|---|
| bias_ref N7 and N10 (256 fins, l = 2u) | 3.63% | 3.07% | 3.26% | 2.82% |
| bias_ref amplifier pair and load | 1.31% | 1.10% | 1.17% | 1.00% |
| bias_ref output diode N11 | 0.07% | 1.74% | 1.85% | 1.59% |
| bias_ref, the rest | 0.10% | 0.08% | 0.09% | 0.07% |
| pump feed | | 0.91% | 0.97% | |
| pump PMOS master (32 fins) | | 3.45% | 3.66% | |
| pump up units | | 2.68% | 3.16% | |
| VIC reference pair | | | | 0.53% |
| VIC copies | | | | 0.35% |

The sizes now:

- bias_ref. The amplifier's pair N3 and N4 has 64 fins each (3 mV a side) and its load N5 and N6 64 fins at l = 400n. N7 and N10 are one ratio of the output current and take no degeneration, which would leave too little under N10 at ss and -40 C: 128 fins each at l = 2u. The output diode N11 has 64 fins over 12k (0.12 V), and every first copy repeats it at its own fin count with 12k over the count's ratio under its source.
- VIC. The reference pair is 80 times bias_ref's diode: 5120 NMOS fins at 800 uA into a 640-fin PMOS diode, 1.25 uA a fin for every PMOS copy, each side split into a keeper and a main part (section 4).
- Pump. The feed Nfeed_p is bias_ref's diode twelve times over (768 fins over 1k) and gives 120 uA into a 128-fin PMOS master at l = 320n. The units take no degeneration, which would cost their output compliance, so they match the master by fins and length alone: 4 fins at l = 320n a 3.75 uA unit. The NMOS master stays at 32 fins and 30 uA, because it takes the common-mode feedback, whose gain a wider master would lower.

The power at tt rises by about 0.56 mW for the VIC's reference pair and 0.06 mW for the pump's master; the block bench's power row gives the whole.

## 4 The VIC's level across RESET, and standby

The RESET boost is gone. It joined pbias through other devices than the reference pair, so the gate line's level in RESET was theirs, and after RESET it moved through the 50k and 100 pF filter (5 us at tt, 7.2 us at ss) right through BAND and TRIM. Now the pair that sets pbias after RESET is the pair that settles C20 in it. At 800 uA, pfilt ends the 256 ns of RESET 0.76 mV above its final level at ss, and 0.3 mV above it 34 ns later (the power-up deck with bias_rst held, run on to 500 ns at ss, dev run of 2026-12-21); at tt it is within 0.1 mV by 200 ns.

800 uA would cost 0.56 mW in standby alone, against the 0.3 mW row. Each side of the pair is therefore a keeper of 16 units (N1, 1024 fins, and N2, 128 fins, 160 uA) and a main part of 64 units (N3, 4096 fins, and N44, 512 fins), all at one density. Standby opens the main part at its sources (N45 and N46, 640 fins each, with the supply as drive), so its gates and drains stay on their lines and need no charge on waking. The main part's resistors are 12k/64 and 80k/512 less the switches' 8 and 11 Ohm at tt, so the keeper's level equals the whole pair's within 0.03 mV without mismatch. Under mismatch the keeper's level lies up to 4.62 mV from the whole pair's (seed 28, keeper_step_max_mv). A 1M resistor across each switch gives the main part's sources a defined level while it is off, for under 1 uA (section 6.5). The logic therefore raises bias_rst with ring_rst for the 16 wake cycles, and the VIC's bypass takes that step out of C20 before BAND (doc/notes/wake.md).

## 5 Headroom at ss

Vds less the saturation voltage in mV, ss, 0.665 V, without mismatch (mismatch bench, dev run of 2026-12-21 on 92f62c4):

| Device | -40 C | 125 C |
|---|---|---|
| bias_ref N7 | 106.8 | 19.8 |
| bias_ref N10 | 118.7 | 102.4 |
| bias_ref N4 (amplifier input) | 61.8 | -17.5 |
| bias_ref N6 (amplifier load) | 298.7 | 199.7 |
| VIC N1 (reference keeper) | 61.4 | 91.5 |
| VIC N3 (reference main part) | 61.4 | 91.3 |
| VIC N19 (centre copy, band 0 part) | 10.2 | -49.0 |
| VIC N23 (band 3 cell) | -13.3 | -77.4 |
| pump Nfeed_p | 54.3 | 34.9 |
| pump Nfeed_n | 49.6 | -47.0 |
| pump up source, bit 4 | -73.1 | -195.5 |
| pump up sink, bit 4 | -35.9 | -105.6 |

The model's saturation voltage for these long, weakly inverted devices is far above the few kT/q at which their current stops moving with Vds, so a small negative figure does not by itself mean a copy has lost its current. The band cells' Vds is printed beside it (98.9 mV at -40 C and 100.7 mV at 125 C, against 4kT/q of 80 and 137 mV). The pump's units at the held reach are short of saturation at ss: the pump's balance over the held reach is a repair of its own (signoff/pending, pump-balance-reach), with longer or cascoded units. The VIC's centre copies at the top of band 15 with Vd = +0.3 V at ss are the range's far end; the top-of-range row at ss holds with them (block bench).

## 6 Failures met

### 6.1 Pump current at code 12 at 7.0%

With the pump's PMOS master at 32 fins, the sigma at code 12 was 7.01% over 64 seeds, just over the 7% row. The master alone gave 3.5% (section 3). At 128 fins with four times the feed the sigma at code 12 fell from 6.81% to 5.78% in the run with N7 and N10 at 256 fins, and it is 6.01% with them back at 128 (dev runs of the mismatch bench, 2026-12-21). The master's own share was not rerun at 128 fins.

### 6.2 N7 and N10 at 256 fins

With N7 and N10 at 256 fins the reference's spread fell from 4.2% to 3.9% over 64 seeds, but the power-up run at tt stopped 13 ns after the supply ramp with a time step too small at bias_ref's vset, and sense swung far below vss just before. At 128 fins the same run settles iref within 100 ns and pfilt within 0.1 mV by 200 ns at tt. They stay at 128 fins.

### 6.3 Keeper of 8 units

With a keeper of 8 units (80 uA) the keeper's level lay up to 7.1 mV from the whole pair's over 64 seeds. At 16 units it is 4.6 mV, for 56 uW more in standby.

### 6.4 Drain switches on the main part

The main part was first switched at its drains. Its drains then sat at the rails through standby (N3's at vss, N44's at vdd), and on waking their charge pulled pbias, and C20 through the bypass, 19 mV low. The tail current was still 1.5% high at the end of the 64 ns wake, and the wake deck failed. Switches at the sources keep the drains on pbias, and the wake is 23 ns at tt.

### 6.5 Operating point of the vco deck at ff

With the source switches alone, the vco deck at band 3 and ff found no operating point in the CI run of 771f1a8: gmin stepping failed, as it did before this change, and source stepping, which had found it before, failed too. With the switches replaced by resistors, or with either switch alone, source stepping found it. A 1M resistor across each switch, which gives the switched sources a DC path while the main part is off, lets source stepping find it with both switches (3.05 GHz, dev run of 2026-12-21), and the block bench then met every block row at ff (`make blocks CORNER=ff`, dev run of 2026-12-21).
