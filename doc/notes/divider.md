# Divider and output buffer design notes

## 1 Prescaler divided by 1 at 3 GHz

Cause. The first prescaler drove its latch clock switches straight from the ring's 0.22 V swing. The tail, the clock switches and the data pair are stacked in 0.7 V with the clock and the data at the same common mode, so the switches sit in triode with under 0.1 V across them and steer the tail current only softly. With a sinusoidal clock the master and the slave were both partly transparent for a large part of each cycle. The data raced through both latches and the output followed the input clock. The standalone prescaler deck (sine clock through 180 Ohm, fixed vbn and vbp) gave a ratio of 1 at 3 GHz with mc low and high, while it divided correctly at 6.6 GHz once the hold pair was made larger than the sample pair.

Fix. A clock buffer on vbn and vbp was placed ahead of the latches. Its loads have about 0.6 times the fins of a latch load for the same current, so the latch clocks swing about 0.33 V and the off switch is cut off below its source. The hold pair (32 fins) was kept larger than the sample pair (24 fins). The same deck then divided by 2 and 3 at 2, 3, 6.6 and 8 GHz.

## 2 No operating point with the counter

Cause. The divider bench at tt stopped before the first time step ("Transient op failed, timestep too small", trouble reported at node vbn). The TSPC flip-flops leave nodes with nothing but off devices on them at DC (qb while the clock is low, the stack nodes in other states), and the OSDI FinFET models add no conductance that would pin them. A balanced sine clock at t = 0 also put the prescaler and cml2cmos at their metastable point, with clk at mid-rail.

Fix. Each dynamic node of the counter carries 1 GOhm to vss, which droops a held node by under 1% in a cycle. The terminal-count flip-flop gets a 1-fin pull-up on rst, so div and mc are low during reset without a clock. The benches start the clock sines at their peaks.

## 3 Prescaler latches stuck at mid-swing on the real bias

Cause. With vbn and vbp taken from replica_bias (0.40 V and 0.21 V at tt), the divider bench at fin = 4.75 GHz showed every latch output parked near 0.66 V. The loads were sized at the ring's fin ratio of load to tail, but a latch tail has less voltage across it than the ring's tail, so at 0.19 mA the load was only about 400 Ohm. The latch loop gain was under 1 and the swing about 40 mV. The clock buffer's loads were sized for twice the ring swing, which its input pair cannot reach. Its output dropped to 0.36 V at the high level and starved the latch tails.

Fix. Latch and reference loads were cut to 14 fins (about 1.1 kOhm at 0.2 mA). The clock buffer was set to 28 tail fins, a 20-fin input pair and 12-fin loads, for a 0.33 V swing from vdd. The latch outputs then swing 0.27 V and the divider bench gives ratio = 19 at 4.75 GHz.
