# Design notes: standby and wake of the ring tail bias

## 1 Standby

en low stops the ring and the VIC's output current without moving any filtered gate line. Inside the VIC, enb opens a PMOS switch at the drain of each copy on pfilt that is not already switched: N52 on the pair's tail bias (N4) and N53 on the band 0 part of the centre current (N19). The band cells' own switches (N24 to N27) take their gates from NANDs of the band bits with en, so standby opens them as well. The pair's tails lose nbias and the pair stops, so the difference mirrors carry no current either, and N29 pulls vbn to vss. The copies' sources and gates are untouched. The reference diode N2 keeps its 10 uA, so pbias stays at its level and pfilt holds its charge on C20. bias_ref has no standby input and keeps running.

The standby switches are listed below. Each has twice its copy's fins, so it takes less than 5 mV of the copy's drain headroom at tt (7.4 kOhm a fin at tt and 11.6 kOhm at ss, from an .op of one 100-fin pmos_lvt with 10 mV across it, development run on 2026-12-21).

| Switch | Copy | Current at tt | Fins | On-resistance at tt | Drop at tt |
|---|---|---|---|---|---|
| N52 | N4, tail bias of the pair | 100 uA | 160 | 46 Ohm | 4.6 mV |
| N53 | N19, band 0 part | 1.05 mA | 1680 | 4.4 Ohm | 4.6 mV |

enb is driven by a 16-fin inverter (N30, N31), because it carries about 1900 fins of switch gate. The switches sit at the copies' drains, where their noise does not reach the copies' current, and the chain's jitter is the same as without them (1.34 ps at N = 12, benches/tail_noise.sp, tt, development run on 2026-12-21).

## 2 Wake bench

benches/wake.sp runs the bias chain (bias_ref, cal_mux and vic) at the N = 12 point (band 3, gain 4, Vd = -0.016 V). No ring runs. vbn carries the tails alone, every one that hangs on it at the top level (the four ring tails, the replica's tail and amplifier source, the prescaler's six tails), with their drains held at the ring's mean tail-node level. A probe tail (192 fins, drain at 0.387 V) gives the ring's tail current. en comes from a PWL source through a pair of kit inverters, so it has the edges of a logic output. It is high for 1 us, low for 10 us and high again for 3 us.

The deck prints the figures below, and it stops with an error line when an edge or a level cannot be measured, when the probe still carries over 1% of its current in standby, or when the current is not back within 1% by the end of the run.

| Figure | Meaning |
|---|---|
| wake_us | from the rising edge of en at the VIC (half of vdd) to the probe current's last entry into 1% of itail_before_ma |
| itail_before_ma | probe current, mean over the last 100 ns before standby |
| itail_end_ma | probe current at the end of the run |
| itail_standby_ua | probe current, mean over the last 1 us of standby |
| vic_standby_ua | the VIC's supply current over the same microsecond |
| pfilt_move_mv | pfilt at the wake edge less pfilt 10 ns before standby |

The largest step is 20 ns. A grid of time points whose spacing doubles away from each edge of en (10 ps at the edge) keeps the step fine where the switches and vbn move. A run takes 3 s of CPU.

## 3 Results

The results of benches/wake.sp are given below, before the change (the VIC of doc/notes/bias.md, section 6, with en pulling pbias and pfilt to vdd) and after it (section 7 there). All are development runs on 2026-12-21, and the runs before the change were lengthened to 60 us (tt) and 80 us (ss) after the wake edge, so that the current could return.

| Corner | VIC | wake_us | itail_before_ma | itail_end_ma | itail_standby_ua | vic_standby_ua | pfilt_move_mv | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | before | 28.5 | 0.7003 | 0.7003 | 0.0083 | 11.0 | 405 | 7 |
| ss | before | 38.9 | 0.5185 | 0.5185 | 0.160 | 12.9 | 345 | 10 |
| tt | after | 0.0033 | 0.6982 | 0.6985 | 0.0083 | 12.4 | 0.02 | 3 |
| ss | after | 0.0018 | 0.5553 | 0.5554 | 0.195 | 78.7 | 0.10 | 3 |
| ff | after | 0.0030 | 0.9233 | 0.9240 | 0.0010 | 13.5 | -0.12 | 3 |

At ss the probe carries 7% more before standby after the change, because the leakage into pbias and pfilt of the earlier VIC is gone (doc/notes/bias.md, section 7.5). With the gate line held, the copies restart as soon as their switches close, and the tail current is back within 1% in a few nanoseconds. pfilt moves by 0.1 mV at most through 10 us of standby, and the current at the end of the run is within 0.1% of its level before standby. Of the VIC's standby current at tt, 10 uA is the reference diode, which keeps running by design. At ss and 125 C the rest is subthreshold leakage of the wide output path: the difference copies N15 and N16 (18 and 20 uA with vbn at 0 V), N19 through its open switch (10 uA) and the band cells, from an .op of benches/tail_noise.sp with en low (development run on 2026-12-21).

The ff corner was run after the change only.

## 4 Failures met

### 4.1 Slow return of pfilt

en low used to pull pbias (N3) and pfilt (N44) to vdd. On waking, pfilt returned through 500 kOhm on 10 pF (5 us at tt, 7.2 us at ss) from 0.4 V away, so the probe current was back within 1% only after 28.5 us at tt and 38.9 us at ss (section 3), against the 0.8 us of ACQUIRE that follow a wake. N3 and N44 were removed, and the copies are now stopped at their drains (section 1). pfilt also stood 11.5 mV above pbias at ss (band 15, .op of benches/tail_noise.sp, development run on 2026-12-21), mostly from N44's off-state leakage across 500 kOhm. Without N44 the offset is 0.17 mV.

### 4.2 Operating point with switches at the sources

The first standby switches sat between the copies' source resistors and vdd, driven by enb, with always-on headers of the same density on the reference diode and the boost, so that the ratios held. They stopped the current as well (wake_us 0.0037 at tt and 0.0020 at ss), but the operating points of the vco, vic_dc and wake benches at tt, which drive en through kit inverters, lost gmin stepping and were found by source stepping. benches/vic_dc.sp took 418 s at tt against 89 s with the VIC of doc/notes/bias.md, section 6, and the wake bench at ff had no operating point without rshunt (it now converges without it). With en from a DC source, or with the switch gates tied to vss, gmin stepping converged. The switches were moved to the drains, and the band switches now take en through NANDs. benches/vic_dc.sp then takes 113 s at tt with no gmin failure, and its vbn is within 0.31 mV of the earlier VIC's at every code and Vd. The wake bench and the vco bench at bands 0 and 9 also converge by gmin stepping at tt, but band 15 on the vco bench still needs source stepping, which the earlier VIC did not. All of these are development runs on 2026-12-21.

### 4.3 Time step too small at the sleep edge

With a plain 20 ns step limit, the run stopped with a time step too small in the first kit inverter (node x1.n_m0_d) 30 to 60 ps into the edge of en, also with a 100 ps input edge. A 1 ns limit ran through. The step grid of section 2 brings the step down in halvings before each edge and grows it again after, and it gives the same wake_us, itail_end_ma and pfilt_move_mv as the 1 ns limit at ss (0.00183 us, 0.555371 mA, 0.0978 mV) in 3 s of CPU against 35 s.

### 4.4 Entry into the band not found

The entry into the 1% band was first taken with a crossing measured from the last time point outside the band. ngspice's meas reported it out of interval, probably because its search starts after the from time and the crossing lay in the very next step. The deck now takes the last crossing of that side's band edge over the whole run, which is the entry, because the current stays inside the band afterwards.
