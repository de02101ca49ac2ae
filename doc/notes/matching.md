# Design notes: the reference's copies under mismatch

## 1 Bench

The mismatch bench (`make mismatch`, model/mismatch.py with benches/mismatch.sp) holds bias_ref, the VIC and the pump in one deck, as at the top level: the VIC and the pump take iref from the same bias_ref. It runs at tt, ss and ff, over seeds fixed before the sizing of section 8: 1001 to 1064 at tt, 2001 to 2064 at ss and 3001 to 3256 at ff, where -40 C spreads weak inversion most. Each state is an operating point set by altering the deck's sources (codes, rst, en, up and down, the VIC's inputs, the pump's outputs and the resistor that ties their common node), because a change of a parameter would draw every threshold offset again. One seed runs six operating points:

| State | Codes | What is read |
|---|---|---|
| top of band 15 | band 15, gain 7, Vd = +0.3 V, pump code 19, up on | the VIC's output (the current of its output diode N28), vbn, the pump's up current into lfp, iref, the drawn offset of the pump's Nsource_up4 |
| centre, after RESET | band 8, gain 4, Vd = 0, pump code 12 | the VIC's output, the pump current at code 12, pbias |
| standby | as above, en low | pbias held by the keeper alone (section 4) |
| centre, in RESET | as above, rst high | the VIC's output |
| pump, common mode free | pump code 19, up and down on, Vd = +reach | the common node's voltage, the headroom of the units nearest their rails |
| the same at Vd = -reach | | the other two units |

In the first four states the pump's outputs are held at vdd/2 plus and minus half of their Vd, so the up sources drive a fixed voltage and their DC current is the pump current of that seed. In the last two the common node floats, so the pump's feedback sets the common mode, and the reach is Vcal less two counts at the corner (0.228, 0.2166 and 0.2394 V). Every FinFET of the three cells draws its threshold at 25 mV over the square root of its fins, as the specification's mismatch model gives. `.option seed=N` goes ahead of the corner header, as on the pump bench (doc/notes/pump.md, section 15). Each seed reads back the drawn offset of one device, and the bench fails when a seed reads zero or two seeds read the same value, which is what a lost mismatch switch or a lost seed gives.

The bench prints, for each end current, the sigma over the corner's seeds as a share of the mean, its one-sided 95% chi-square bound (the sigma times 1.1736 at 64 seeds and 1.0790 at 256), and the seed furthest from the run without mismatch. The sigma rows judge the bound. The loop rows take the corner's fitted loop (model/fit.py) with the pump current at three times the bound sigma either side of the loop current of this run (model/pump.py, loop_current), at both ends of what the logic's trim can leave (the target of 46 counts, and one 13% code step under it), because the trim calibrates the VCO gain and nothing calibrates the pump current. The replica pole, the detector's reset and the divider's latency are bounds of 10% either side of the block bench's figures in the CI run of 088dfc2, and every end of those bounds is taken. Each seed's own loop is printed beside them.

The top of band 15 runs at tt only, where its row is judged: each seed's vbn at band 15, gain 7, Vd = +0.3 V read through the ring's frequency against vbn from three vco runs of the same bench (band 15 gain 7 at +0.3 V, band 15 and band 13 at gain 4 and Vd = 0), log-linear between them and along the end segment past them. The ring and replica carry no mismatch there, which leaves out their own share, about 1.7% of a 3.0% sigma of the top at tt (design review, section 6, DR-55).

At ss two more runs give each stack's headroom, Vds less the model's saturation voltage, at 0.665 V and at -40 C and 125 C, without mismatch: the copies at band 15, gain 7, Vd = +0.3 V and pump code 19 with the pump's outputs held at the reach, then the pump's units with the common mode free. The runs take the ss header that signoff gives with only its temperature changed.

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
- Pump. The feed Nfeed_p is bias_ref's diode 24 times over (1536 fins over 500 Ohm) and gives 240 uA into a 1536-fin PMOS master at l = 80n (section 8). The units take no degeneration, which would cost their output compliance, so they match the master by fins and length alone: 24 fins at l = 80n a 3.75 uA unit. The NMOS master has 192 fins at l = 80n and 30 uA, and it takes the common-mode feedback.

The power at tt rises by about 0.56 mW for the VIC's reference pair and 0.06 mW for the pump's master; the block bench's power row gives the whole.

## 4 The VIC's level across RESET, and standby

The RESET boost is gone. It joined pbias through other devices than the reference pair, so the gate line's level in RESET was theirs, and after RESET it moved through the 50k and 100 pF filter (5 us at tt, 7.2 us at ss) right through BAND and TRIM. Now the pair that sets pbias after RESET is the pair that settles C20 in it. At 800 uA, pfilt ends the 256 ns of RESET 0.76 mV above its final level at ss, and 0.3 mV above it 34 ns later (the power-up deck with bias_rst held, run on to 500 ns at ss, dev run of 2026-12-21); at tt it is within 0.1 mV by 200 ns.

800 uA would cost 0.56 mW in standby alone, against the 0.3 mW row. Each side of the pair is therefore a keeper of 16 units (N1, 1024 fins, and N2, 128 fins, 160 uA) and a main part of 64 units (N3, 4096 fins, and N44, 512 fins), all at one density. Standby opens the main part at its sources (N45 over N47 and N46 over N48, stacks of two 1280-fin devices with the supply as drive, doc/notes/wake.md, section 6), so its gates and drains stay on their lines and need no charge on waking. The main part's resistors are 12k/64 and 80k/512 less the switches' 8 and 11 Ohm at tt, so the keeper's level equals the whole pair's within 0.03 mV without mismatch. Under mismatch the keeper's level lies up to 4.62 mV from the whole pair's (seed 28, keeper_step_max_mv). A 1M resistor across each switch gives the main part's sources a defined level while it is off, for under 1 uA (section 6.5). The logic therefore raises bias_rst with ring_rst for the 16 wake cycles, and the VIC's bypass takes that step out of C20 before BAND (doc/notes/wake.md).

### 4.1 bias_ref's filter and the pump's reference leg

bias_ref's output filter, R5 and C3, is shorted past while rst is high, so the gate leakage of the copies on gatefilt drops across R5 only after RESET. When the pump took its own output leg (N15, 128 fins at l = 2u, as N10), that leakage doubled, and the VIC's centre current stepped -0.95% across RESET at tt without mismatch and -1.02% at the worst of 64 seeds (seed 1012, mismatch bench in the CI run of f6527eb, 2026-12-23), over the row's 1%; with N10 alone it had been -0.38%. R5 is now 100k and C3 4p, the same 400 kHz corner at half the drop: the step is -0.49% without mismatch and -0.53% at the worst seed, the same seed (`make mismatch CORNER=tt`, dev run of 2026-12-23).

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

## 7 Common mode and unit headroom

The pump's common-mode feedback senses the average of its idle followers' outputs (doc/notes/pump.md, section 23). With up and down on and the common node free, the mismatch bench gives the figures below (dev runs of 2026-12-23 on the cells of this change, before commit). The common mode is given against vdd/2, and the headroom is Vds less the saturation voltage of each bit-4 unit at the end of the reach where it is nearest its rail.

| Figure | tt | ss | ff |
|---|---|---|---|
| seeds | 64 | 64 | 256 |
| common mode without mismatch (mV) | -5.9 | -11.4 | -4.2 |
| common mode, mean and sigma (mV) | -5.9 and 8.4 | -11.1 and 8.3 | -4.3 and 8.6 |
| worst seed (mV) | -27.5 (1026) | -28.8 (2026) | -31.1 (3005) |
| feedback's gain at the common node (uA/V) | 3416 | 2085 | 5767 |
| least unit headroom over the seeds (mV) | 99.1 | 53.3 | 126.0 |
| least nominal unit headroom with the common mode at three sigma (mV) | 94.4 | 49.0 | 126.9 |

At ss the same three-sigma figure, with the units' nominal headroom from operating points at -40 C and at 125 C, is 99.1 and 49.0 mV. Every unit stays in saturation at the reach on every seed. With the former feedback the worst of 64 seeds at tt lay 90 mV under vdd/2, and at ss and 125 C a sink unit was in triode.

## 8 Bound at every corner

The figures of the bench at each corner are given below (same dev runs). The bound is the one-sided 95% chi-square bound on the sigma, and the loop figures are those of the corner's fitted loop at three times the bound sigma of the pump current.

| Figure | tt | ss | ff |
|---|---|---|---|
| pump at code 19, sigma and bound (%) | 6.33 and 7.42 | 4.56 and 5.35 | 7.14 and 7.71 |
| pump at code 12, sigma and bound (%) | 6.96 and 8.17 | 4.53 and 5.31 | 7.54 and 8.13 |
| VIC at band 15, sigma and bound (%) | 3.77 and 4.43 | 2.47 and 2.90 | 4.77 and 5.15 |
| iref, sigma (%) | 4.23 | 3.39 | 4.85 |
| bandwidth at three sigma (MHz) | 6.45 to 13.16 | 8.06 to 13.22 | 6.62 to 12.55 |
| margin at three sigma (deg) | 54.6 | 50.7 | 51.2 |
| keeper step, sigma and worst seed (mV) | 1.97 and 4.77 | 2.02 and 6.24 | 2.03 and 6.41 |
| step across RESET, worst seed (%) | 0.40 | 0.89 | 0.10 |
| CPU and wall time (s) | 119 and 63 | 46 and 19 | 438 and 160 |

The pump current's bound misses 7% at tt and ff, at both codes, and it is met at ss, where the units' weak inversion turns the least of a threshold offset into current. At ff and -40 C a linear breakdown of the spread at code 12 (one 1 mV offset on each device in turn, without mismatch) gave 7.77% in all: the up units at code 12 4.95%, bias_ref's N10 and N7 3.30 and 3.26%, the pump's master 2.93%, bias_ref's diode N11 1.94% and its amplifier 1.4%.

Three changes were tried at the sources of that spread (dev runs of 2026-12-23):

1. The pump's master and feed at twice the fins (1536 each, 240 uA). The master's share fell to 2.07% and the whole to 7.48% at ff in the linear breakdown. This is built. It costs about 0.08 mW at tt.
2. bias_ref's N7 and N10 at l = 4u. Their shares fell to 2.52 and 2.48%, and the whole to 6.86% at ff, but at ss and 125 C N7 stood 41.7 mV and the amplifier's N4 72.6 mV into triode (19.8 and -17.5 mV above saturation as built). It is not built.
3. The units at a third more fins, with the masters to match, on top of change 2. The whole fell to 6.53% at ff, but the pump bench gave -2.62 and +2.36 ps at the ends of the reach at tt. With twice the fins at l = 160n it gave -3.06 and +2.79 ps. The units' drains carry charge across each edge in proportion to their fins. It is not built.

Meeting 7% at ff would need bias_ref's output ratio to leave weak and moderate inversion or take degeneration, for which N7 has no headroom at ss and 125 C. The two sigma rows stay open with these figures.

The bench took the seeds' six operating points by gmin stepping at first, 1400 s of CPU at ff. Source stepping from the start finds the same points within 0.01 mV and 3 ppm of a current, and the bench now takes 438 s at ff.

### 8.1 A seed that source stepping did not solve

In the CI run of f6527eb (a clean clone, 2026-12-23), after the pump's enable took its late switch enable and its own reference leg, seed 3021 at ff failed its operating point with up and down on and the common mode free at -reach: source stepping failed, the transient start failed, and the bench stopped. Its four earlier points had solved, and the common mode at +reach was 361.7 mV. A copy of that seed's deck with ngspice's own start, direct Newton and then gmin stepping, solved every point, with the common mode at 361.7 mV at +reach, as by source stepping, and 359.7 mV at -reach (dev run of 2026-12-23). A seed whose points fail by source stepping is now run again from ngspice's own start; the bench prints gmin_start_seeds and names those seeds, and a seed that fails both starts still stops the bench. The bench at ff then ran to its end (`make mismatch CORNER=ff`, dev run of 2026-12-23 on 4 workers beside a CI run, 777.1 s CPU and 215.9 s wall): 7 of the 256 seeds took the second start (3021, 3069, 3119, 3164, 3193, 3199 and 3232), the pump current's bound was 7.65% at code 19 and 7.97% at code 12, the common mode's sigma 8.32 mV with its worst seed at -31.8 mV (3145), the least unit headroom 126.9 mV, and the margin at three sigma 51.5 degrees.
