# Design notes: logic through d_cosim

## 1 Design

The logic (rtl/, top nitclk_logic) runs inside ngspice as an XSPICE d_cosim instance and closes the behavioural loop from reset through band search, gain trim and lock at N = 19. Verilator builds it through ngspice's vlnggen script into build/cosim/logic/cosim_logic.so, with the compiler flags that vlnggen sets (-Os, -fpic). vlnggen orders the ports of the top module by its own rule, so the thin wrapper tb/cosim_logic.sv packs every input into one vector and the outputs into another. d_cosim hands a vector over MSB first, and the deck lists its nodes in that order.

The two vectors are given below.

| Vector | Bits, MSB first |
|---|---|
| inputs[14:0] | clk, rst_n, div, we, addr[2:0], wdata[7:0] |
| outputs[29:0] | n[4:0], pump[4:0], band[3:0], gain[2:0], en, pump_en, ring_rst, div_rst, bias_rst, force_on, sel, cal1, cal0, lock, state[2:0] |

rdata is not brought out. The shim tests each output bit against a 32-bit int mask, so a vector must stay within 32 bits, and the cold start reads no register. en_q is not brought out either, because the deck has no Q output buffer. lock and the sequencer state are taken from inside the logic for the run's record. The cocotb cold start writes no register either, so the register port is held idle by a pull-down.

## 2 Deck

benches/cosim_lock.sp holds the loop. tb/run_cosim.py writes cosim_setup.sp beside it in the run folder with the table's loop parameters, the run length and the d_cosim model (delay 10 ps), and a .spiceinit with num_threads=1 that loads the oscillator. Every XSPICE gate and bridge has its delays set (1 ps for gates and input bridges, 20 ps edges for the output bridges).

The blocks are listed below. Every figure of a block comes from the table (tests/cases/oscillator_tt.json by default), from its frequency array or from its loop parameters.

| Block | Model |
|---|---|
| reference | 250 MHz pulse with 30 ps edges through 50 Ohm, rising through vdd/2 at 1 ns + k 4 ns |
| reset | rst_n rises 100 ps after the fifth reference edge |
| oscillator | model/vco_table.va: replica pole (pole_hz), then the table's frequency at the row 8 band + gain, linear in Vd between the table's points and held at its ends; phase integrated in turns, stopped while en is low or ring_rst high |
| divider | benches/behavioural/divider.sp at latency_s, code n[4:0] from the logic |
| detector | benches/behavioural/pfd.sp with reset_width = pfd_reset_s |
| pump | benches/behavioural/charge_pump.sp, current icp_unit times the pump code, gated by pump_en |
| filter | R, C1 and C2 of the table, floating |
| calibration mux | sel feeds the oscillator from 0, +vcal (cal1 cal0 = 01) or -vcal (10); force_on shorts lfp and lfn to vdd/2 through 10 Ohm |

The behavioural divider has no reset. While div_rst is high its code is forced to 1, so the ring's own edges bring the count to its end, where it stays with div high. After the release the count reloads N at the first clock crossing and div rises at the (N + 1)th. The first divided period is therefore whole, as in the counter, and starts at the first ring edge after the release. The event model instead stops the ring's phase during div_rst and starts a whole count at the release, so the two differ by less than one ring period (about 0.21 ns at 4.75 GHz) at each release.

Every bridge switches at the first time point past its threshold. The oscillator therefore bounds the step. It lands 0.1 ps ahead of the clock crossing that ends a count, of the divided edge that this crossing launches one latency later, and of each reference edge at vdd/2, and crosses each in a step of 0.2 ps. Elsewhere the step stays under 0.35 of a ring period, so that no crossing is missed. The crossing that ends a count is found from div's last fall. An internal node follows the phase while div is high and holds it after the fall, which comes one latency after the crossing that follows the end of a count, and the next count ends N - 1 crossings later. After a change of n (19 to 12 into TRIM, 12 to 19 into ACQUIRE) the first count still ends at the old ratio, so that one divided edge is taken at the coarse step.

The run lasts 8.5 us after the release, about the cold lock plus the cocotb case's hold of 1 us.

## 3 Measurement

model/cosim.py reads the run's binary raw file and measures the cold lock as the cocotb case does. Rising edges of the reference and of div at vdd/2 are interpolated between time points. They are paired as the detector pairs them (the first edge opens a pair, an edge of the other input closes it, and edges within the reset pulse after a close are ignored), and each pair's error is the divided edge less the reference edge, time-stamped at its closing edge. Pairs count from div_rst's last fall. The cold lock runs from rst_n at vdd/2 to the first pair from which every error stays under 10 ps, and it counts only where the run holds that for 1 us after it. Band and gain are read from the oscillator's row at the end of the run.

tb/run_logic.py runs the deck after the cocotb cases, on the tt table alone, and compares its band and gain with those that the cocotb cold start found on the same table (info of its band_search and gain_trim cases). A d_cosim run that does not hold lock, or that ends at another band or gain, adds one to failures. A deck that does not build, stops or cannot be measured stops the bench with an error. `python3 tb/run_cosim.py` runs the deck alone.

## 4 Results

The figures below come from a dev run of `python3 tb/run_logic.py` on the working tree of 54845ca with the files of this note, on 2026-12-21. The model's figures are those of the cocotb cases of the same run, on the same tt table.

| Figure | d_cosim (ngspice) | cocotb (event model) |
|---|---|---|
| cold lock, N = 19 | 7.056 us | 7.056 us |
| band, gain | 10, 6 | 10, 6 |
| phase error over the 255 pairs after 7.5 us | mean -0.05 ps, sigma 0.07 ps, largest 0.21 ps | |
| largest error from the settling pair on | 9.77 ps | |
| lock flag | 8.424 us after the release | |
| CPU | 44.9 s of ngspice for 8.5 us, 449939 time points | |

The sequencer entered BAND at 0.281 us, TRIM at 3.161 us, ACQUIRE at 6.617 us and LOCK at 7.417 us. The band search ran bands 8, 12, 10 and 9, and then 10 as the band above, at gain 4. The trim ended at gain 6. The whole logic bench reported failures = 0 and cases = 74 in 213.5 s of CPU and 205 s of wall time, of which the d_cosim run took about 70 s with the Verilator build (about 13 s) and the OpenVAF compile of the table (about 9 s). An earlier run of the deck alone for 8.6 us gave the same cold lock, band and gain in 39.0 s of CPU.

## 5 Failures met

### 5.1 vlnggen named the library .so

Cause. vlnggen takes the library's name from the first argument that ends in .v. With only .sv sources it built a library named .so in a folder named _obj_dir.

Fix. The runner links tb/cosim_logic.sv as cosim_logic.v in the build folder and passes that first. Verilator reads every file as SystemVerilog.

### 5.2 Input vector one bit short

Cause. The wrapper's input vector was declared 14 bits wide for 15 bits of ports, and Verilator warned of a width expansion.

Fix. The vector is 15 bits wide. The build log is checked for Verilator errors.

### 5.3 OpenVAF crashed on ceil

Cause. openvaf stopped with an internal error (intrinsic llvm.ceil.f64 not found) on a ceil() in the step control. OpenVAF also takes no array parameters, so the table cannot be passed on the model card.

Fix. The step control uses floor() + 1. The runner writes the table as the analog functions table_vd and table_freq into build/cosim/<table>/oscillator_table.vams and compiles model/vco_table.va against it for every run.

### 5.4 Phase error never held under 10 ps

Cause. The first deck cut the step only within 8 ps of a crossing, while the step between crossings was about 74 ps. Few time points fell that close, so the divider's clock bridge saw the crossings 5 to 37 ps late (div came 81 to 113 ps after the interpolated crossing, against a latency of 75.8 ps), and the error in lock wandered by about 25 ps from cycle to cycle.

Fix. The step lands just ahead of each edge and crosses it in one fine step (section 2).

### 5.5 Fine steps at every crossing took 267 s

Cause. With the step cut at every clock crossing and after it at the divided edge's time, the run took 267 s of CPU. ngspice grows the step by at most a factor of two a time point, so every fine step costs about nine more on the way back to the coarse step.

Fix. Only the crossing that ends a count and its divided edge are approached finely (section 2). The same run then took 39 s with the same cold lock to the printed digits.

### 5.6 ngspice crashed writing a digital node

Cause. A debugging copy of the deck that wrote the divider's internal digital node xdiv.m0 with `write` ended in a segmentation fault after the run.

Fix. The deck writes analog nodes only. The runner fails a run whose exit code is not 0, whose log lacks the end marker or shows an error.
