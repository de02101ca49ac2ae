* =============================================================================
* divider.sp    behavioural divide-by-N counter, XSPICE
* =============================================================================

.subckt divider_behavioural clkp clkn n4 n3 n2 n1 n0 div vdd vss latency=60p

* ---------------------------------------------------------------------------
* Input bridges
* ---------------------------------------------------------------------------
Aclk [%vd(clkp clkn)] [clk] divider_clock
.model divider_clock adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

Acode [n4 n3 n2 n1 n0] [c4 c3 c2 c1 c0] divider_code
.model divider_code adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* ---------------------------------------------------------------------------
* Down counter
* ---------------------------------------------------------------------------
* The state counts N, N-1 .. 1 and reloads N after 1. It starts at 1, so the
* first rising clock edge gives the first div edge.
A0 m0 clk null null s0 null divider_flop_one
A1 m1 clk null null s1 null divider_flop
A2 m2 clk null null s2 null divider_flop
A3 m3 clk null null s3 null divider_flop
A4 m4 clk null null s4 null divider_flop
.model divider_flop d_dff(clk_delay=9p set_delay=9p reset_delay=9p ic=0
+ data_load=0 clk_load=0 set_load=0 reset_load=0 rise_delay=1p fall_delay=1p)
.model divider_flop_one d_dff(clk_delay=9p set_delay=9p reset_delay=9p ic=1
+ data_load=0 clk_load=0 set_load=0 reset_load=0 rise_delay=1p fall_delay=1p)

* state minus one
Ab2 [~s1 ~s0] b2 divider_and
Ab3 [~s2 b2] b3 divider_and
Ab4 [~s3 b3] b4 divider_and
Ad1 [s1 ~s0] d1 divider_xor
Ad2 [s2 b2] d2 divider_xor
Ad3 [s3 b3] d3 divider_xor
Ad4 [s4 b4] d4 divider_xor

* terminal count at 1
Aend [s0 ~s1 ~s2 ~s3 ~s4] last divider_and

* reload from the code at the terminal count
Al0 [last c0] l0 divider_and
Al1 [last c1] l1 divider_and
Al2 [last c2] l2 divider_and
Al3 [last c3] l3 divider_and
Al4 [last c4] l4 divider_and
Ak0 [~last ~s0] k0 divider_and
Ak1 [~last d1] k1 divider_and
Ak2 [~last d2] k2 divider_and
Ak3 [~last d3] k3 divider_and
Ak4 [~last d4] k4 divider_and
Am0 [l0 k0] m0 divider_or
Am1 [l1 k1] m1 divider_or
Am2 [l2 k2] m2 divider_or
Am3 [l3 k3] m3 divider_or
Am4 [l4 k4] m4 divider_or
.model divider_and d_and(rise_delay=1p fall_delay=1p input_load=0)
.model divider_xor d_xor(rise_delay=1p fall_delay=1p input_load=0)
.model divider_or  d_or(rise_delay=1p fall_delay=1p input_load=0)

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
* The output flop carries the latency from the clock crossing to div at vdd/2,
* less 12 ps for the bridges and the flop's own rise_delay.
Aout last clk null null div_d null divider_output
.model divider_output d_dff(clk_delay={latency - 12e-12} set_delay=9p reset_delay=9p ic=0
+ data_load=0 clk_load=0 set_load=0 reset_load=0 rise_delay=1p fall_delay=1p)

Abridge [div_d] [div] divider_out
.model divider_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=0 t_rise=20p t_fall=20p)
.ends divider_behavioural
