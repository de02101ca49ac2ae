# Design notes: replica bias and the noise of vbp

## 1 Design

replica_bias sets vbp, the gate level of the ring's triode loads, so that a replica half stage pulls its low level down to vref. The replica is one side of a ring stage with its input held high (384-fin pair device, 96-fin load on vbp, 192-fin tail on vbn), so it carries the full tail current of a ring stage. A two-stage amplifier compares low with vref and drives vbp through a common-source PMOS into 500 Ohm. vref is 0.56 of vdd from a 44k and 56k divider filtered by C1. While rst is high a divider of the same ratio at a hundredth of the resistance drives vref through a transmission gate, so vref follows a vdd ramp and is settled when the ring is released.

The amplifier's first stage runs from a fixed reference, a 6k resistor of the filter's type into a 12-fin diode, which its 48-fin tail copies. Its current no longer follows vbn, whose tail current halves between N = 19 and N = 12. C1 is 20 pF and the compensation capacitor C2 is 2.5 pF. The operating point of the first stage at band 9 is given below, from operating points of the replica with the ring and prescaler on vbp and vbn from a source (development runs of 2026-12-21).

| Corner | vbn (V) | Reference (uA) | First stage (uA) | Pair source (V) |
|---|---|---|---|---|
| ss | 0.380 | 43 | 121 | 0.091 |
| tt | 0.3927 | 56 | 163 | 0.088 |
| ff | 0.3945 | 76 | 234 | 0.093 |

The first-stage tail copies the reference 2.9 to 1, not 4 to 1, because its drain sits at 0.09 V. The reference and the larger first stage add 0.15 mA to the supply current at band 9 at tt (section 7).

## 2 Testbenches

The two decks below are meant to be called by a budget bench with the parameter vbn. vbn comes from a plain source in both, because the bias chain's own noise is a separate line (benches/tail_noise.sp).

| Deck | Circuit | Parameters | Prints |
|---|---|---|---|
| benches/replica_noise.sp | cells/ring.sp (four stages, ring_start, replica_bias) and the prescaler on vbp and vbn, rst low | vbn | vbp, vref, replica_low, replica_itail (A), amplifier_itail (A), vbp_noise_total and the file replica_noise.data |
| benches/vbp_gain.sp | the four stages, ring_start and dummy loads of cells/ring.sp with vbp and vbn from sources, and the prescaler, cml2cmos and out_buffer as on the vco bench | vbn, vbp, t_stop | freq (Hz), swing, idd |

replica_noise.sp takes its operating point with rst low, where every pair of the ring stands balanced at half its tail current. This stands for the mean of the cycle. The replica sets vbp from its own half stage, so the ring's state changes only the load on vbp and not its level. The deck runs `.noise v(vbp)` from 1 kHz to 1 GHz at 20 points a decade with `.options sparse`, because KLU gives wrong .noise results, and writes the frequency, onoise_spectrum and every device's noise vector in V^2/Hz (`set sqrnoise`) in the format that model/noise.py reads. vbp_gain.sp runs trap at a fixed 4 ps step, 50 steps a cycle at 5 GHz, and counts 8 cycles of stage 2 after 3 ns, so t_stop = 7 ns covers 2.9 GHz.

The tail levels for N = 12 and N = 19 at tt were found with the replica in the loop, on a development copy of the vco bench whose VIC was replaced by a vbn source (10 cycles after 3 ns at a 3 ps step, development runs of 2026-12-21). The values are given below.

| N | Target (GHz) | vbn (V) | Ring frequency, committed replica (GHz) | Ring frequency, new replica (GHz) |
|---|---|---|---|---|
| 12 | 3.00 | 0.3467 | 3.0009 | 2.9990 |
| 19 | 4.75 | 0.3968 | 4.7513 | 4.7565 |

## 3 Hertz per volt of vbp

K is the slope of the ring frequency against vbp at a fixed vbn, from two runs of benches/vbp_gain.sp at vbp0 plus and minus 2 mV, with vbp0 the level that benches/replica_noise.sp prints at the same vbn. The ring is the same before and after the changes, so one K serves both. The runs are given below (tt, development runs of 2026-12-21).

| N | vbn (V) | vbp0 (V) | freq at vbp0 - 2 mV (GHz) | freq at vbp0 + 2 mV (GHz) | K (GHz/V) |
|---|---|---|---|---|---|
| 12 | 0.3467 | 0.2967 | 3.0812 | 2.9057 | -43.9 |
| 19 | 0.3968 | 0.2113 | 4.8079 | 4.6673 | -35.2 |

The same deck at vbp0 gives 2.995 and 4.738 GHz, within 0.3% of the ring with the replica in the loop.

## 4 Jitter of the line

The phase noise is S_phi(f) = K^2 S_vbp(f) / f^2, shaped by |1 - H|^2 of the loop at tt and integrated from 10 kHz to 100 MHz. model/noise.py computes it as tail_jitter with a current of 1 and alpha = K / f0, with loop_at(N) and f0 = N times 250 MHz. The line is the sum of every device in replica_bias. The ring's and prescaler's devices add under 0.001 ps, because they are symmetric about vbp.

The line by group at N = 12 and N = 19 is given below, from benches/replica_noise.sp at tt (development runs of 2026-12-21). The committed replica is commit 64d1560 of cells/replica_bias.sp. The third pair of columns is the new replica with a replica half stage of twice the fins and current, which is not adopted (section 9).

| Group | Devices | N = 12, committed | N = 19, committed | N = 12, new | N = 19, new | N = 12, half stage x2 | N = 19, half stage x2 |
|---|---|---|---|---|---|---|---|
| line | every device | 3.41 | 2.21 | 3.24 | 1.99 | 2.34 | 1.50 |
| replica half stage | N1 to N4 | 3.16 | 1.85 | 3.16 | 1.85 | 2.23 | 1.31 |
| first stage and its bias | N5 to N9, N20, R6 | 1.20 | 1.13 | 0.66 | 0.69 | 0.66 | 0.69 |
| vref divider and bypass | R1, R2, N11 to N19, R4, R5 | 0.44 | 0.45 | 0.24 | 0.25 | 0.24 | 0.25 |
| output stage | N10, R3 | 0.07 | 0.06 | 0.05 | 0.06 | 0.05 | 0.06 |

All figures are in ps rms. The largest single devices are given below from the same runs.

| Device | Function | N = 12, committed | N = 19, committed | N = 12, new | N = 19, new |
|---|---|---|---|---|---|
| N4 | replica tail | 2.31 | 1.30 | 2.31 | 1.30 |
| N3 | replica load | 2.15 | 1.31 | 2.15 | 1.32 |
| N6 | amplifier input on low | 0.68 | 0.63 | 0.38 | 0.39 |
| N5 | amplifier input on vref | 0.66 | 0.62 | 0.36 | 0.38 |
| N8 | mirror output | 0.54 | 0.51 | 0.30 | 0.31 |
| N7 | mirror diode | 0.52 | 0.48 | 0.28 | 0.30 |
| R1 | vref divider, upper | 0.33 | 0.34 | 0.18 | 0.19 |
| R2 | vref divider, lower | 0.29 | 0.30 | 0.16 | 0.17 |
| N9 | first-stage tail | 0.02 | 0.03 | 0.01 | 0.01 |

The replica half stage sets the line. Its tail and load carry white channel noise that the loop must follow, because low is held at vref, so vbp moves by the noise current over the load's transconductance and carries it to every ring load at once. Above 10 MHz, where the loop passes most of the jitter, more than 80% of the noise of N4 and N3 is white. The first-stage tail on vbn was not a large source, because a tail's noise is common mode to the pair. The pair and its mirror were, and the larger fixed current halves their share. A larger C1 halves the vref share, as its noise on vbp falls as C1 squared above the filter corner.

## 5 Replica loop and pole

The replica pole from benches/replica_pole.sp (band 9, gain 4, Vd step from -0.05 to +0.05 V) is given below, from development runs of 2026-12-21 with cells/vic.sp as in commit 330ea62. The committed figures at tt and ff are those of the CI run of 5545ead, which had the same VIC and replica, and the one at ss is a development run of the committed replica.

| Corner | pole_mhz, committed | pole_mhz, new |
|---|---|---|
| ss | 93.7 | 97.2 |
| tt | 207.9 | 212.8 |
| ff | 343 | 345.8 |

The loop's crossover and phase margin come from a development deck (runs of 2026-12-21) that breaks the loop at the gate of N6 with a 1 MH inductor and drives it through 1 F, with the ring and prescaler on vbp and vbn at each corner's band 9 level. The figures are given below.

| Corner | vbn (V) | Crossover, committed | Margin, committed | Crossover, new | Margin, new |
|---|---|---|---|---|---|
| ss | 0.380 | 233 MHz | 86.0 deg | 253 MHz | 85.2 deg |
| tt | 0.3927 | 966 MHz | 71.3 deg | 1.02 GHz | 69.1 deg |
| ff | 0.3945 | 2.86 GHz | 40.9 deg | 2.96 GHz | 37.2 deg |

With an uncommitted resize of cells/vic.sp from the working tree of 2026-12-21 in place of commit 330ea62's, the pole at ss was 49.1 MHz with the committed replica and 49.4 MHz with the new one (development runs), so that VIC then set the pole and the replica did not lower it.

The margin at ff is 3.7 deg lower. A 20 mV step of vbn at ff (0.3868 to 0.4068 V, ring running) overshoots vbp by 15.5% against 13.9% before, with about the same rise to 90% (153 and 155 ps). The crossover spreads by a factor of 12 from ss to ff, about equally through the first stage's gm over C2 and through the gain of the output stage and replica, so a C2 that restores the margin at ff slows the pole at ss (section 8.3).

## 6 Power-up

The figures of a development copy of benches/power_up.sp that also prints vref are given below (development runs of 2026-12-21, cells/vic.sp as in commit 330ea62). vref at the release is compared with 0.56 of the settled vdd, and the move is that of the last 13.5 ns before the release.

| Corner | powerup_ns, committed | powerup_ns, new | vref error at release, committed | vref error at release, new | vref move before release, committed | vref move before release, new |
|---|---|---|---|---|---|---|
| tt | 64.0 | 64.0 | +0.19 mV | +0.20 mV | -0.04 mV | -0.03 mV |
| ss | 70.0 | 64.0 | -1.23 mV | -1.26 mV | +0.64 mV | +0.69 mV |

The settled swing at the end of the run is 353 mV at tt and 317 mV at ss, unchanged. The same figures came from the current benches/power_up.sp, which holds the step with window instruments, and with the uncommitted VIC of section 5 it also gave 64.0 ns at tt and ss. The doubled bypass settles the 20 pF as the former bypass settled 10 pF. Out of reset its larger switches leak little more into vref. In an operating point at ss and 125 C (band 9 vbn, ring and prescaler on vbp) vref stands 2.5 uV below 0.56 vdd, against 1.3 uV with the committed bypass.

## 7 Frequency check

The vco bench (development runs of 2026-12-21) at band 9, gain 4 and Vd = 0 at tt gives 4.6069 GHz with the new replica against 4.6027 GHz with the committed one, both with cells/vic.sp as in commit 330ea62 and at the same vbn_avg of 0.3927 V (+0.09%). Its supply current rose from 8.606 to 8.759 mA. The ring with a vbn source moves by -0.06% at N = 12 and +0.11% at N = 19 (section 2).

## 8 Failures met

### 8.1 vref not settled at the release with 20 pF

With C1 raised to 20 pF and the bypass left as it was, vref at ss stood 9.2 mV below 0.56 vdd at the release and was still moving by 9.2 mV over the last 13.5 ns. The bypass time constant had doubled with C1. The divider (R4, R5) was halved and every switch and its driver doubled, after which vref at the release is within 0.05 mV of the committed figures (section 6).

### 8.2 Phase margin at ff with 2 pF

The first stage at 0.16 mA with 48-fin devices and C2 at 2 pF gave 114 MHz of pole at ss but left 31 deg of margin at ff, where the committed loop had 41 deg. A zero made by a resistor in series with C2 pushed the crossover past 6 GHz at ff and was dropped. A mirror of 16 or 20 fins instead of 24 changed the margin by under 0.5 deg.

### 8.3 Pole slowed at ss with 2.7 pF

C2 at 2.7 pF restored the margin at ff to 39.4 deg but the pole fell to 92.1 MHz at ss, 206.9 MHz at tt and 340.7 MHz at ff, below the committed figures. The crossover at ss was the committed one (234 MHz), so the loss is likely the feed of each vbn step into the first stage through its former tail, which the fixed bias no longer has. C2 is 2.5 pF, which keeps every pole above the committed one at the cost of the margin at ff (section 5).

### 8.4 vbp_gain too short at the low end

At N = 12, vbp0 + 5 mV slowed the ring to below 2.9 GHz and the last counted crossing fell after the 6 ns run, so the measure failed and the run stopped. t_stop is now 7 ns and the slope is taken over plus and minus 2 mV, where the curve is closer to straight (-43.9 GHz/V against -42.4 GHz/V from the lower 5 mV).

## 9 Half stage at twice a ring stage

With the ring stages doubled for their own noise (ring noise notes, section 6), the replica half stage was set at twice the new stage (1536, 1536, 384 and 768 fins), and the output stage at 192 fins into 250 Ohm. The budget bench at tt on commit 3594321 gives the replica line as 1.79 ps at N = 12 and 1.34 ps at N = 19, over the first 1.0 ps share, within the rebalanced budget (noise notes, section 2). The half stage adds 2.8 mA at N = 12 and 5.2 mA at N = 19 against the ring's 5.7 and 10.5 mA.

## 10 Open items

The line is over its first 1.0 ps share. Meeting that share at N = 12 would take about twenty times the first replica current, so the line is budgeted from the measured figures.

The pole at ss is below 100 MHz, and the margin at ff is about 39 deg. A first-stage current that tracks the ring's speed less than a resistor reference does would help both. Noise runs were made at tt only.
