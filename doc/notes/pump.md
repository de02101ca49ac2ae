# Design notes: detector, pump, filter and reference buffer

## 1 Reset pulse at the lower limit

The first PFD had three minimum inverters in its reset path. The tt run of benches/pfd.sp gave a reset pulse of 40.3 ps, on the edge of the 40 to 60 ps window, so any faster corner would have fallen below it.

Two more minimum inverters were added to the delay line. The same bench at tt then gave 49.9 ps, in the middle of the window.

## 2 Pump current wrong while the common mode settles

With both filters of benches/charge_pump.sp started 100 mV away from vdd/2, the tt run gave 85.6 uA with ref leading and 61.9 uA with div leading, against 71.25 uA. The common-mode feedback moves the NMOS master and so acts only while a pulse is on. During settling the sinks differ from the sources, and with ref leading most of that difference enters one node, so it shows up as differential charge. The early charge on C2 then spreads into C1 over several cycles and biases the slope measured afterwards. A run extended to 85 ns showed both signs converging to 72.7 and 72.5 uA.

The sense pairs of the feedback were widened from 2 to 4 fins, with the reference devices and mirrors doubled to match. This doubles the loop gain and halves the common-mode offset (0.334 V became 0.340 V). The up and down filters of the bench now start at vdd/2, and the settling is shown by a separate set with aligned clocks that starts 100 mV low.

## 3 Open items

The common mode settles slowly at lock. With aligned clocks only the 50 ps reset pulses carry the correction, and from 100 mV low the common mode reaches 0.324 V after six cycles and 0.329 V after eleven, against 0.340 V when settled. It moves monotonically and does not ring. Feedback that also acts while the pump is idle, through its own switches, would make it faster at the cost of a differential leak from the mismatch of its two outputs.

The common mode also depends on the differential voltage. A tt run held at 0.2 V differential with aligned clocks settled at 0.321 V instead of 0.340 V, because the two sense pairs cancel only part of each other's rise.

## 4 Filter common mode under force

The filter short in cal_mux tied lfp to lfn only. While force is on the pump is off (en low), so its common-mode feedback is off as well, and its idle output switches leak more current into each filter node than out of it. benches/force_cm.sp at ss, started with the common mode 100 mV above vdd/2, gave a common mode 219 mV above the mid tap after 4 us and still rising at 5.3 mV/us. Nothing limits it in standby.

Both filter nodes are now also tied to the ladder's mid tap by 2-fin transmission gates in cal_mux, switched with force. The ladder's 35 kOhm at the mid tap (42 kOhm at ss) then sets the common mode, and the switch resistance of a few kOhm adds little to it. The offset is the leakage times that resistance, about 1 mV at ss. Off, the gates of the ties and of the short sit about 0.35 V beyond both of their ends, so they leak little into the filter in lock. The figures of benches/force_cm.sp are given below.

| Figure | tt | ss | Unit |
|---|---|---|---|
| cm_offset_mv | 0.0003 | 0.102 | mV |
| cm_drift_mv_us | 0.00003 | -0.0003 | mV/us |
| vd_force_mv | 0.000 | 0.000 | mV |
| mid_sag_mv | 0.002 | 1.51 | mV |
| leak_lfp_na | -0.143 | -0.655 | nA |
| leak_lfn_na | 0.034 | 0.685 | nA |

The leakage figures are taken with force and sel off and 0.2 V across the filter ports. The mux and the VIC gates behind it draw current out of the higher node and into the lower one, so at ss they remove about 0.67 nA of differential charge current. Against 71 uA of pump current at N = 19 this is a static phase offset of about 0.04 ps.

A bound of 10 mV on cm_offset_mv and 1 mV/us on cm_drift_mv_us is proposed. In lock the pump's common-mode feedback already leaves the filter 10 to 30 mV below vdd/2 depending on Vd, so the VIC input must accept that range, and a 10 mV offset under force adds no new condition at release. A drift of 1 mV/us moves the common mode by less than 7 mV over the 6.6 us from RESET to ACQUIRE, and a drift that small at the end of the run shows that the ties hold a settled state rather than a slow ramp.

## 5 Pump off fails the operating point at ff

At ff (-40 C) both benches/force_cm.sp and benches/charge_pump.sp stop at the operating point (gmin and source stepping fail, and ngspice names a kit inverter's node or early_in). benches/force_cm.sp converges at ff with en high, and without the pump, so the pump's off state is the cause. A 1 TOhm shunt on every node, pull-ups on the idle mirror gates pc, nc and vcm_ref, more iterations and node sets on the floating nodes did not help. The cause is not found, so force_cm has no ff figures and the pump bench has no ff figures.

## 6 Bench run time

benches/pfd.sp ran 30 ns at a 1 ps step to measure the sixth cycle. The detectors have their own supplies and settle after the first edge pair, so the bench now measures the second cycle and stops at 8 ns. The supply current is averaged over one cycle instead of two. The figures are unchanged to five digits at tt, ss and ff, and the CPU time at tt fell from 260 s to 79 s. A 5 ps or 10 ps maximum step stops the run with a time step too small at the first clock edges, and 2 ps moves reset_ps by 0.5%, so the 1 ps step is kept.

benches/charge_pump.sp is left as it was (45 ns at a 2 ps step, 398 s at tt). Its lock set settles from a start 100 mV low and is read at fixed cycles, so the run cannot be shortened without changing vcm_lock_move_mv. A 3 ps step cut the tt run to 291 s and held icp_ua, icp_dn_ua and vcm_lock_move_mv within 0.8%, but moved idd_off by 5%. A 4 ps step moved idd_off by 9%.
