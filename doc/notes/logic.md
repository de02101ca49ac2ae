# Design notes: control logic

## 1 Design

The logic (rtl/, top module nitclk_logic) runs on the 250 MHz reference. The divided clock is counted in its own domain by a 9-bit Gray counter and sampled into the reference domain by a two-flop synchroniser. Every measurement is the difference of two samples 128 reference cycles apart. All outputs to the analog part are flops, and n[4:0] is taken on the falling reference edge. en_q enables the Q output buffer and is high while en is high and q_en (control bit 5) is set. It has a flop of its own, loaded from the next value of en, to change on the same edge as en without a runt when en and q_en change together. The cal_mux control is named force_on in the RTL because force is a reserved word in SystemVerilog.

The sequence is given in the table below, in reference cycles.

| State | Outputs | Cycles |
|---|---|---|
| RESET | ring_rst for the first 16, bias_rst, div_rst, force_on, preset codes (band 9, gain 4, pump 19, n 19) | 64 |
| BAND | sel, cal code 00, n = N, four trials of successive approximation and one of the band above | 144 a trial, 720 (576 when band 15 is reached) |
| TRIM | sel, n = 12, a pair of trials at +Vcal (cal1 cal0 = 01) and -Vcal (10) per gain bit | 864 (1152 when no bit stays) |
| ACQUIRE | pump = N, div_rst for 16 cycles, then pump_en set and force_on cleared 2 cycles later | 200 |
| LOCK | lock after two windows within the lock window of 128 | runs on |
| STANDBY | en, en_q and pump_en low, force_on, ring_rst and div_rst high, codes kept, then 16 cycles of ring_rst on waking | as long as standby is set |

A trial bit of the band search stays while its count is under 128. The band above the result is then counted, and the nearer of the two is kept, with a tie going to the lower band. A gain bit stays while the count at +Vcal less the count at -Vcal is under the trim target. The counts of the final gain code are held as the band's reach. When no gain bit stays, code 0 has not been counted, so one more pair is run. cal_fail is set when 128 N lies outside 12 times the reach less 128 at either end (one N step). The codes found stay in place.

A new N in ACQUIRE or LOCK keeps band and gain when 128 N lies within 12 times the reach less a margin of 2 counts at each end (2 counts at the divider's 12 is 47 MHz). Any other N reruns BAND and TRIM, and the same rule decides between ACQUIRE and BAND on waking. A step inside the reach skips the divider reset and the force, so the loop moves from its locked state. Loss of lock is raised when the running totals of reference and divided edges since lock differ by 2. With auto-relock set and manual codes clear, it reruns BAND.

The register map is given below. Every register is 8 bits wide, written through addr, wdata and we, and read one cycle after the address is set (rdata is a flop).

| Address | Register | Reset | Fields |
|---|---|---|---|
| 0 | control | 0x25 | bit 0 start, 1 standby, 2 auto-relock, 3 manual codes, 4 test preset, 5 q_en (Q output enable) |
| 1 | N | 19 | 12 to 19; any other value is refused, the error bit is set and N is kept |
| 2 | band | 9 | calibration result, or the code written |
| 3 | gain | 4 | calibration result, or the code written |
| 4 | pump | 19 | set to N on ACQUIRE unless manual codes are set |
| 5 | status | | bit 0 lock, 1 loss of lock (held until status is written), 2 cal_fail, 3 error (cleared by an accepted N), 6:4 state |
| 6 | trim target | 46 | count difference between +Vcal and -Vcal at the divider's 12 |
| 7 | lock window | 1 | allowed distance of a window count from 128 |

The test preset enters LOCK straight from RESET with the register codes, so the transistor loop can start in lock. Writes are taken once the reset synchroniser has released the register block, two reference cycles after rst_n rises.

## 2 Bench and results

tb/run_logic.py runs the Icarus reset test and then the cocotb cases (tb/test_logic.py) on each oscillator table it is given. The bench closes the logic around model/event.py. The logic's outputs set the model's codes every half reference period, and the model's divided edges drive the div input. Every calibration is replayed through model/trim.py on the counts that the logic measured, and band, gain, reach and cal_fail must agree. Every measured count must lie within 1 of the table's ideal count. Cases at the ends of the ranges run on copies of the given table that are rescaled in frequency or tuning. With --cold-lock, only the cold start at N = 19 is run, in a work folder of its own for each table, to give the model's cold-lock figure.

The results below come from `python3 tb/run_logic.py` on tests/cases/oscillator_synthetic.json (model, synthetic table). No transistor table was available for this run.

| Case | Result | Figure |
|---|---|---|
| reset (Icarus, no x or z on any output) | pass | 1602 samples |
| startup, band_search (N = 12 to 19), gain_trim, pump_code, lock | pass | |
| cold_lock, N = 19 | pass | 7.01 us to a phase error held under 10 ps |
| registers, n_out_of_range | pass | |
| steps_19_18_17 (no BAND or TRIM) | pass | relock 0.452 and 0.456 us |
| recalibrate (19 to 12) | pass | |
| loss_of_lock (band moved by 4, auto-relock) | pass | |
| slow_slip (ss-like table, VIC 0.8% short of N = 19) | pass | loss of lock 0.908 us after lock |
| standby_relock (same N, 18, 12) | pass | settled 0.20, 0.63 and 6.83 us after waking |
| band_end_low, band_end_high | pass | band 0 at N = 12, band 15 at N = 19 without cal_fail |
| gain_end_low, gain_end_high | pass | gain 0 and 7 |
| failed_calibration | pass | band 15, gain 7, cal_fail set |

The standby_relock case also checks, on every standby, that ring_rst and bias_rst stay low through standby after the output flops and that div_rst stays high, and, on every wake, that ring_rst rises with en and holds for 16 or 17 cycles with en and div_rst, that bias_rst follows ring_rst cycle for cycle, and that both are low 24 cycles after the wake. With these checks the logic bench gave failures = 0 and cases = 74 at tt (dev run of 2026-12-21, `signoff sim` of the logic bench on the RTL of 92f62c4).

The run reported failures = 0 and cases = 19 in 48.5 s of CPU. With tests/faults/logic_lock_window.patch applied to a copy, the same run gave failures = 1 (slow_slip, the window lock is never set because a window of 127 no longer counts).

The q_enable case checks that en_q follows en from reset into BAND and that clearing q_en holds en_q low while en stays high and the loop stays in lock. It also checks that en and en_q fall on the same edge into standby and rise on the same edge when one write clears standby and sets q_en. With this case, `python3 tb/run_logic.py` on the synthetic, tt, ss and ff tables gave failures = 0 and cases = 79.

flow/synth.tcl (`yosys -c flow/synth.tcl`) gave 1853 generic cells with 254 flops, no latch and no flop without reset. A latch placed in a copy of the RTL made the script exit with an error.

## 3 Writes lost after reset

Cause. The first bench wrote N in the first cycles after rst_n rose. The register block was still held by the reset synchroniser for two reference cycles, so the write was lost and every calibration in the sweep ran at N = 19.

Fix. Software must wait two reference cycles after reset before it writes. The bench now writes four cycles after the release, well inside the 64 cycles of RESET.

## 4 Calibration results read one cycle early

Cause. The bench compared the band and gain registers with model/trim.py on the first cycle of ACQUIRE and found the preset gain (4 against 3 at N = 19). The sequencer raises its load strobes on the edge that enters ACQUIRE, so the registers take the results one edge later.

Fix. The bench reads the results two cycles into ACQUIRE. The same registered read explains a loss of lock that did not show in a status read on the cycle of the event. The bench reads status one cycle after the event.

## 5 Lock flag later than the relock

Cause. After a step of N by one, the lock flag was still clear 1.5 us later, while the phase error had settled under 10 ps within 0.46 us. ACQUIRE holds for 200 cycles and lock then needs two windows of 128, which takes 1.82 us.

Fix. The step cases judge relock by the phase error and check the flag after 2.2 us. Relock time in the specification's sense is the phase error, so the flag's delay is left as it is.

## 6 Event model counted the first period with the wrong ratio

Cause. A model started at N = 12 gave its first divided edge after 19 ring cycles, because the divider took N only at its next reload and started with the default of 19.

Fix. The divider takes N at the start of a count (after its reset or at construction), as the counter loads n at one edge per count.

## 7 Reset test saw unknown outputs in reset

Cause. The reset test started with rst_n at 0, so the simulator saw no falling edge and the asynchronous resets never fired. Every output read x.

Fix. The test starts rst_n and every input at x and then drives them, as at power-up. The outputs are known from the first sample in reset on.

## 8 Tool limits met

Icarus 13 rejects a conditional expression assigned to an enum state without a cast, and does not take constant part-selects in always_comb, so the state is assigned in an if and the Gray decode is a generate loop. Yosys's `select -count` and `scratchpad -get` print to the log and return nothing to Tcl, so flow/synth.tcl reads the counts from the statistics it writes to build/synth/stat.txt.

## 9 First divided period in ACQUIRE

The counter is released at the reference edge 17 cycles into ACQUIRE, and the pump starts two cycles later. A release that races the prescaler's edge can give a wrong first divided period. The event model can start its divided train after a release in one of the three ways given below, set by its first_period parameter, which is clean unless a case names another.

| first_period | First count after the release | Divided train |
|---|---|---|
| clean | N ring cycles | as built |
| early | N - 1 ring cycles | one ring period early |
| long | 2N - 1 ring cycles | first edge near two reference cycles after the release, then one ring period early |

The case acquire_start runs on the tt table only. For each start it runs a cold calibration at N = 19 to ACQUIRE, sets first_period there, so the calibration counts are untouched, and runs on to the lock flag and 1 us beyond it. The settling time is counted from the reference edge that enters ACQUIRE to the phase error from which every later one stays under 10 ps, as for the cold lock. Errors are paired once a reference cycle, so every time is a multiple of 4 ns. The case fails where the first count differs from the table above by 0.1 ring cycle or more, or where a start does not settle.

The results below come from `python3 tb/run_logic.py`, dev run of 2026-12-22, on tests/cases/oscillator_tt.json. Every other case of that run gave the same figures as before the case was added.

| Start | First count | Settling from ACQUIRE | Figure |
|---|---|---|---|
| clean | 19.0 | 456 ns | acquire_settle_clean_ns |
| early | 18.0 | 552 ns | acquire_settle_early_ns |
| long | 37.0 | 552 ns | acquire_settle_long_ns |

Note that the early and long starts settle identically. No divided edge reaches the detector while the divider is held, so up stays set from the first reference edge of the reset until the first divided edge after the release. A traced run of the case shows the clean first edge 16 ps before the next reference edge, inside the detector's 50 ps reset pulse, so that reference edge is ignored and the pairs line up. The early first edge comes 222 ps before that reference edge, which then sets up again. Every divided edge is then paired with the reference edge before it, and the pump starts on an up error of 3.5 ns while the divided edge in fact leads by 0.5 ns. The long start holds up until its first edge, which falls where the early train's second edge does, and from there the detector and the train are the same as with the early start. The wrong pairing adds 96 ns to the settling.
