# Design notes: the ring's own noise line

## 1 Method

The ring's own line is the phase noise that the thermal and flicker noise of the ring's devices put on the oscillator. ngspice devices are silent in a transient, so the line is an estimate built from two parts. Charge kicks in one transient give the ring's impulse sensitivity function (ISF), and a .noise run of each device at the bias points of the cycle gives its noise. model/ring_noise.py runs both at tt and combines them into open-loop phase noise densities, which the budget bench shapes by the loop. The three decks are listed below.

| Deck | What it runs |
|---|---|
| benches/ring_frequency.sp | cells/ring.sp with vbn from a source, released from ring_rst as on the vco bench, 50 steps a cycle. It prints the frequency over 10 cycles from 2.5 ns and the mean tail level of stage 1 over the same cycles. Static currents (i_outp, i_tail) can be put into stage 1's outp and tail. |
| benches/ring_isf.sp | The same ring at 200 steps a cycle, with charge kicks of q into stage 1's outp (p1) or its tail, selected by node. It writes v(p1) - v(n1) for the crossing times and the node voltages of stage 1 and its inputs (p1, n1, tail, p0, n0, vbp, vbn). |
| benches/ring_device_noise.sp | One pair device, one load and one tail, each on its own ideal sources. The .noise of each drain current (a 0 V source and a 1 V/A CCVS) runs from 1 kHz to 1 GHz at 10 points a decade, with `.options sparse`. |

vbn comes from a plain source in every deck, because the bias chain's noise is a separate line. Gate fins in place of the prescaler's clock pair (20 fins on p1 and n1) and the output buffer (8 fins on p3 and n3) give every stage the load of the top level, so the four stages are copies of one another. The mean tail levels (0.387 V at N = 12, 0.348 V at N = 19) agree with the levels that the tail noise bench takes from the vco bench.

### 1.1 Bias search

ring_bias(target_hz, tag) runs ring_frequency.sp five times. Two runs at vbn = 0.32 V and 0.43 V must bracket the target, or the search fails. Two runs 10 mV apart at the linear interpolation between them give d ln f / d vbn, and one Newton step from them gives the final vbn. The final run must lie within 0.5% of the target.

### 1.2 Charge kicks

Each ISF run has 24 kicks of 0.5 fC (a trapezoid 3 ps wide). A kick is placed every 3.382 cycles, so successive kicks step through the cycle by 0.382 of a cycle (the golden section). This keeps the kicks' phases close to even for any count, and when the ring runs a little off the given period. The reference run has the same sources with q = 0, so every run has the same breakpoints.

Each kick's delay is the step in the mean of the kicked run's rising crossings minus the reference run's, taken over the crossings from 1.5 cycles after the kick to the next one. The first crossing after a kick still carries the kick's transient. The kick's phase counts from the kicked run's own last rising crossing of v(p1) - v(n1). The ISF sample is h = -2 pi dt / (T q) in rad/C, so a later crossing is a phase lag. The ISF over the cycle is the periodic linear interpolation of the 24 samples, and its mean and rms are taken from that interpolation.

Each run of ring_lines checks the kicks in three ways. It fails if one of these checks fails.

| Check | Rule |
|---|---|
| linearity | 4 kicks of 2q at the same phases give twice the delay within 5% of the largest |
| resolution | the rms delay of the kicks is at least 20 times the largest spread of one kick's reading |
| static mean | the ISF's mean agrees within 10% with 2 pi (f+ - f-) / (2 I) from ring_frequency.sp runs with I = 10 uA into the node and out of it |

### 1.3 Device noise and combination

The bias points are 16 even phases of the last whole cycle of the reference run, with phase 0 at a rising crossing of v(p1) - v(n1). The device noise deck runs all 16 in one deck, with its control block written by model/ring_noise.py as one alterparam and reset per phase and a .noise per device. The white level of a device at each phase is the top of its sweep (1 GHz), where every spectrum is flat. The run fails if the top two points (794 MHz and 1 GHz) differ by more than 2%, and in the runs below they differed by at most 0.08%. The flicker part at each phase and offset is the total less that white level.

A channel noise current from node a to node b has the ISF h_b - h_a. The outn side repeats the outp side half a cycle later, so N1 and N4 take the ISF and the bias of N2 and N3 shifted by half a cycle. The devices of one stage are given below.

| Device | Drain, gate, source | ISF | Noise |
|---|---|---|---|
| N2 (pair, outp side) | outp, inn, tail | h_tail(theta) - h_outp(theta) | pair at theta |
| N1 (pair, outn side) | outn, inp, tail | h_tail(theta) - h_outp(theta + 1/2) | pair at theta + 1/2 |
| N3 (load, outp side) | outp, vbp, vdd | h_outp(theta) | load at theta |
| N4 (load, outn side) | outn, vbp, vdd | h_outp(theta + 1/2) | load at theta + 1/2 |
| N5 (tail) | tail, vbn, vss | -h_tail(theta) | tail at theta |

The white line of a device is mean_theta[h^2 S_w] / (2 pi f)^2. The flicker line is (mean_theta[h sqrt(S_fl(theta, f))])^2 / (2 pi f)^2. Both are one-sided S_phi in rad^2/Hz. The four stages are shifted copies, so each device's line is counted four times. The node loads N6 and N7 have both ends of their channel on vss and add nothing. ring_start is off, and the replica bias and vbn have lines of their own.

## 2 Results

The figures below come from development runs at tt on 2026-12-21 of `python3 model/ring_noise.py --n 12` and `--n 19`, which run the three decks at the bias that ring_bias finds. The bias points are given below.

| Figure | N = 12 | N = 19 |
|---|---|---|
| vbn | 0.34691 V | 0.39696 V |
| frequency (ring_frequency.sp) | 3.0026 GHz | 4.7521 GHz |
| d ln f / d vbn | 10.66 1/V | 7.61 1/V |
| mean tail level of stage 1 | 0.387 V | 0.348 V |

The ISF and the kick checks are given below.

| Figure | N = 12 | N = 19 |
|---|---|---|
| ISF rms at outp | 1.74e13 rad/C | 1.35e13 rad/C |
| ISF mean at outp | 5.38e12 rad/C | 3.28e12 rad/C |
| static mean at outp | 5.43e12 rad/C | 3.43e12 rad/C |
| ISF rms at the tail | 1.34e13 rad/C | 0.95e13 rad/C |
| ISF mean at the tail | 5.53e12 rad/C | 2.99e12 rad/C |
| static mean at the tail | 5.63e12 rad/C | 3.19e12 rad/C |
| rms kick delay, outp and tail | 461 fs, 376 fs | 235 fs, 165 fs |
| largest spread of one reading, outp and tail | 7.1 fs, 7.3 fs | 3.7 fs, 4.1 fs |
| linearity of the 2q kicks, outp and tail | 0.70%, 1.76% | 1.13%, 2.02% |

The jitter of each device kind is given below, in ps rms from 10 kHz to 100 MHz through the tt loop of model/noise.py (loop_at(N)). The single-sideband noise at 1 MHz offset is given beside it.

| Device kind | N = 12 thermal | N = 12 flicker | N = 19 thermal | N = 19 flicker |
|---|---|---|---|---|
| pair (N1, N2) | 1.61 ps, -88.8 dBc/Hz | 0.004 ps, -134.1 dBc/Hz | 1.05 ps, -88.5 dBc/Hz | 0.006 ps, -126.2 dBc/Hz |
| load (N3, N4) | 2.24 ps, -85.9 dBc/Hz | 0.42 ps, -92.9 dBc/Hz | 1.34 ps, -86.4 dBc/Hz | 0.34 ps, -90.9 dBc/Hz |
| tail (N5) | 1.41 ps, -90.0 dBc/Hz | 0.16 ps, -101.3 dBc/Hz | 0.78 ps, -91.0 dBc/Hz | 0.10 ps, -101.5 dBc/Hz |
| ring thermal, ring flicker | 3.10 ps | 0.45 ps | 1.87 ps | 0.35 ps |
| ring line | 3.13 ps | | 1.90 ps | |

The ring line is 3.13 ps at N = 12 against its budget of 2.0 ps, and 1.90 ps at N = 19. Thermal noise gives 98% of the variance at N = 12 and 97% at N = 19. The triode loads are the largest source, then the pair and the tail. The flicker corners of the devices lie between 1.6 kHz and 2.5 MHz, so flicker adds little inside the loop's 10 MHz bandwidth.

## 3 Accuracy

The line is an estimate. It assumes a linear response to small noise currents and cyclostationary white and flicker sources. It leaves out gate-induced noise and any correlation between devices.

A development run at N = 19 on 2026-12-21 with 48 kicks and 32 bias phases (the same decks, with the module's KICKS and BIAS_PHASES raised in a copy) gave the ring line below.

| Kicks | Bias phases | Thermal | Flicker | Ring line |
|---|---|---|---|---|
| 24 | 16 | 1.870 ps | 0.350 ps | 1.902 ps |
| 24 | 32 | 1.861 ps | 0.353 ps | 1.894 ps |
| 48 | 16 | 1.887 ps | 0.350 ps | 1.919 ps |
| 48 | 32 | 1.878 ps | 0.353 ps | 1.910 ps |

The ISF's mean from the kicks lies 1 to 2% below the static mean at N = 12 and 4 to 7% below at N = 19. The mean of the kicks' delays still grows by 0.7 to 3.3% from the second to the third crossing after a kick (the runs at N = 12 and the 48-kick run at N = 19), so the reading window cuts off a slow part of the response. The flicker line goes as the square of the mean, so it may read about 10% low in variance at N = 19, which moves the ring line by under 0.5%.

## 4 Run time

The CPU of the runs at one N is given below, from the same development runs with two ngspice runs at a time. Each ngspice run takes one thread, so its wall time stands for its CPU.

| Run | Count | N = 12 | N = 19 |
|---|---|---|---|
| ring_frequency.sp, bias search | 5 | 1.8 to 3.5 s each | 1.8 to 2.5 s each |
| ring_frequency.sp, static currents | 4 | 1.7 to 2.1 s each | 1.9 to 2.4 s each |
| ring_isf.sp, 24 kicks (reference, outp, tail) | 3 | 25 to 35 s each | 24 to 28 s each |
| ring_isf.sp, 4 kicks of 2q | 2 | 6.0 and 6.3 s | 7.1 and 7.7 s |
| ring_device_noise.sp, 16 phases and 3 devices | 1 | 0.1 s | 0.1 s |
| total ngspice CPU (bench_cpu_s) | | 122 s | 107 s |

## 5 Failures met

### 5.1 Kick phases bunched in pairs

The first runs stepped the kicks by 11/24 of a cycle, meant to fall on 24 even phases. The ring at 200 steps a cycle runs about 0.2% faster than the period from the 50-step frequency run, so the phases drifted by 0.16 of a cycle over the run and fell in pairs with gaps between them. The plain mean of the samples at the tail then read 8.3e12 rad/C, where a static current of 7 uA into stage 1's tail gave 5.6e12 rad/C. The kicks now step by the golden section, the ISF's mean and rms come from the interpolation over the cycle, and every run checks the mean against static currents.

### 5.2 No AC value on the noise input

The first device noise deck stopped at the first .noise, because its input source had no AC value. The gate sources now carry `ac 1`, and the input source does not enter the output noise.

## 6 Ring and replica at twice the current

The first ring (192-fin tails, 800-fin node loads) gave 3.13 ps at N = 12 from its own devices, over its 2.0 ps share, and the replica half stage gave about 3.2 ps more through vbp (replica notes, section 4). Both lines fall as one over the square root of the current when the circuit is scaled as a whole at a fixed frequency, so three sizings were run at tt on a copy of the cells (development runs of 2026-12-21, ring_noise.py, replica_noise.sp and vbp_gain.sp, jitter through the tt loop of model/noise.py). Ring and replica current is the mean supply current of ring_frequency.sp, which covers ring, replica_bias and ring_start.

| Attempt | Sizing | N | Ring line (ps) | Replica line (ps) | Ring and replica power (mW) |
|---|---|---|---|---|---|
| 1 | first ring | 12 | 3.13 | 3.24 | 3.07 |
| 1 | first ring | 19 | 1.90 | 1.99 | 5.06 |
| 2 | every ring and replica stage device twice | 12 | 2.21 | 2.35 | 5.97 |
| 2 | every ring and replica stage device twice | 19 | 1.35 | 1.50 | 9.93 |
| 3 | as 2, replica half stage at twice the new stage | 12 | 2.22 | 1.73 | 6.96 |
| 3 | as 2, replica half stage at twice the new stage | 19 | 1.35 | 1.18 | 11.77 |

Attempt 3 is kept. The replica's output stage doubles with the vbp net (192 fins into 250 Ohm), because at 96 fins into 500 Ohm the larger net left 30 deg of replica loop margin at ff; with the output stage doubled it was 86, 70 and 39 deg at ss, tt and ff (loop broken at the first stage's gate, band 9). The ring's frequency at a fixed vbn moved by +0.12% at N = 12 and +0.13% at N = 19. The VIC's output current does not change, because the tails copy its diode at the same vbn, 1 to 0.8 now. The dummy loads of cells/ring.sp stay at 20 and 12 fins, because the prescaler and output buffer loads that they balance are unchanged.

The ring line at N = 12 (2.29 ps with flicker in the budget bench) is still over its first 2.0 ps share. The budget is rebalanced on the measured lines (noise notes, section 2), with the root sum square at 3.25 ps.

## 7 Open items

Only tt was run, as the budget asks. No mismatch seed was run.
