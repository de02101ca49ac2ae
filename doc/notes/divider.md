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

## 4 Output buffer duty cycle and disabled current

Cause. In the out_buffer bench at tt (4.75 GHz), both outputs were high for 53.5% of the cycle, because the mirror pull-up of each amplifier is slower than its pull-down. Weak cross-coupled inverters between the two gate nodes brought the duty cycle to 48.8%, but the disabled buffer in the same bench then drew 59 uA. Both gate nodes are forced low while disabled and the inverters fought that state.

Fix. The cross-coupled inverters were replaced by NOR gates on enb, which agree with the forced state. The bench then gave a duty cycle of 50.1% on both outputs and 10 nA in the disabled buffer.

## 5 Prescaler lost the swallow cycle at ss

Cause. The divider deck at ss with fin = 5.28 GHz and nval = 19 (run sstop) gave ratio = 18, while N = 12 at 3 GHz was right at ss. The prescaler never divided by 3. In the second flip-flop, q2p fell half an input cycle early, as the clocks crossed: the master had begun to sample while the slave still passed data, so the data raced through. The first flip-flop then saw q2p low when it sampled the NOR and skipped the extra cycle. At ss the clock buffer swings only 0.28 V and both latches stay partly transparent longer.

Fix. In every latch the sample switch was cut to 24 fins and the hold switch raised to 48, so the hold side takes most of the tail current where the clocks cross and the transparent windows no longer overlap. The q2p device was widened to 32 fins and the mode switch to 64, to keep that branch ahead of vref. A shortened copy of the divider deck then counted every div period right at ss (5.28 GHz, N = 19), tt (6.6 GHz, N = 19, and 3 GHz, N = 12) and ff (8.25 GHz, N = 19, and 3 GHz, N = 12).

## 6 No operating point at ff

Cause. The divider deck at ff (-40 C) stopped before the first time step with the same message as in note 2, although the counter's own dynamic nodes carry leaks. The internal stack nodes of the kit cells (AO22, NOR3, NOR4 and XOR2 in the counter) also float at DC in the reset state, and at -40 C their leakage is too small to pin them.

Fix. The divider and out_buffer benches set `.options rshunt=1e9`, which puts 1 GOhm from every node to ground. Any deck that holds the counter at ff needs the same option.

## 7 Output buffer duty cycle with own gates

Cause. With the kit NOR2 on each amplifier output replaced by a plain 1-fin inverter (enb is not needed there, because the amplifier holds ampp and ampn high while disabled), the out_buffer bench at tt (run outbuf in build/sim/gates2) gave a duty cycle of 48.5% on both outputs. A single 1-fin pull-up is weaker than the two 2-fin devices in series that it replaced, so gatep and gaten rose late and the high time of the outputs was cut.

Fix. The pull-up of each inverter was raised to 2 fins with the pull-down left at 1 fin. The same bench then gave 50.3% on both outputs, 0.23 mA when enabled and 42 nA disabled.
