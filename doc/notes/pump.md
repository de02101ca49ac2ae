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
