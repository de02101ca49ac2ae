* standby testbench: supply current of the whole IP in standby
* =============================================================================
* standby.sp    operating point of the whole IP in standby
* =============================================================================

.include cells/ring.sp
.include cells/nitclk.sp

* Codes held from lock at N = 19 (band 9, gain 4). Standby as the logic sets
* it: en, pump_en, ring_rst and bias_rst low, div_rst and force high.
.param nval=19 band=9 gain=4 pump=19

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Vip feeds the IP alone; Vbench feeds the bench's code inverters.
Vip    vdd   0 {vdd}
Vbench vbch  0 {vdd}

* The reference is held low. Its buffer's switching power at 250 MHz is not
* in this figure.
Vref   ref   0 0

* -----------------------------------------------------------------------------
* Static codes
* -----------------------------------------------------------------------------
* Each bit is a DC level, inverted, through one kit inverter.
.param n_4={floor(nval/16)-2*floor(nval/32)} n_3={floor(nval/8)-2*floor(nval/16)}
.param n_2={floor(nval/4)-2*floor(nval/8)}   n_1={floor(nval/2)-2*floor(nval/4)}
.param n_0={nval-2*floor(nval/2)}
.param p_4={floor(pump/16)-2*floor(pump/32)} p_3={floor(pump/8)-2*floor(pump/16)}
.param p_2={floor(pump/4)-2*floor(pump/8)}   p_1={floor(pump/2)-2*floor(pump/4)}
.param p_0={pump-2*floor(pump/2)}
.param b_3={floor(band/8)-2*floor(band/16)}  b_2={floor(band/4)-2*floor(band/8)}
.param b_1={floor(band/2)-2*floor(band/4)}   b_0={band-2*floor(band/2)}
.param g_2={floor(gain/4)-2*floor(gain/8)}   g_1={floor(gain/2)-2*floor(gain/4)}
.param g_0={gain-2*floor(gain/2)}

.subckt code_bit out vdd vss level=0
Vlevel in vss {(1-level)*vdd}
X1 vss vdd in out INVx1_ASAP7_75t_L
* DC hold of the bit, as on the vco bench
Vhold hold vss {level*vdd}
Lhold hold out 1
.ends code_bit

Xn4 n4 vbch 0 code_bit level={n_4}
Xn3 n3 vbch 0 code_bit level={n_3}
Xn2 n2 vbch 0 code_bit level={n_2}
Xn1 n1 vbch 0 code_bit level={n_1}
Xn0 n0 vbch 0 code_bit level={n_0}
Xp4 pump4 vbch 0 code_bit level={p_4}
Xp3 pump3 vbch 0 code_bit level={p_3}
Xp2 pump2 vbch 0 code_bit level={p_2}
Xp1 pump1 vbch 0 code_bit level={p_1}
Xp0 pump0 vbch 0 code_bit level={p_0}
Xb3 band3 vbch 0 code_bit level={b_3}
Xb2 band2 vbch 0 code_bit level={b_2}
Xb1 band1 vbch 0 code_bit level={b_1}
Xb0 band0 vbch 0 code_bit level={b_0}
Xg2 gain2 vbch 0 code_bit level={g_2}
Xg1 gain1 vbch 0 code_bit level={g_1}
Xg0 gain0 vbch 0 code_bit level={g_0}
Xpe pump_en vbch 0 code_bit level=0
Xbr bias_rst vbch 0 code_bit level=0
Xfo force vbch 0 code_bit level=1
Xc1 cal1 vbch 0 code_bit level=0
Xc0 cal0 vbch 0 code_bit level=0

Xen en vbch 0 code_bit level=0
Xrr ring_rst vbch 0 code_bit level=0
Xdr div_rst vbch 0 code_bit level=1
Xse sel vbch 0 code_bit level=0

* -----------------------------------------------------------------------------
* Clock generator
* -----------------------------------------------------------------------------
* en_q is tied to en, as the logic drives it with the Q output enabled.
Xip ref clkp clkn clkqp clkqn div_out n4 n3 n2 n1 n0 pump4 pump3 pump2 pump1 pump0
+ band3 band2 band1 band0 gain2 gain1 gain0 en en pump_en ring_rst div_rst bias_rst
+ force sel cal1 cal0 vdd 0 nitclk

* The detector's latches hold either state with ref and div low, and a solve
* can leave them at their balance point, which draws 44 uA more at tt. They
* are held clear, as after the last comparison, through 1 H, which carries
* under 1 nA there.
Lq_ref xip.xpfd.q_ref 0 1
Lq_div xip.xpfd.q_div 0 1

* Output loads: 10 fF and a kit BUFx4 on each side of I and Q
Cop clkp 0 {10f*cscale}
Con clkn 0 {10f*cscale}
X5 0 vbch clkp clkp_load BUFx4_ASAP7_75t_L
X6 0 vbch clkn clkn_load BUFx4_ASAP7_75t_L
Coqp clkqp 0 {10f*cscale}
Coqn clkqn 0 {10f*cscale}
Xqp 0 vbch clkqp clkqp_load BUFx4_ASAP7_75t_L
Xqn 0 vbch clkqn clkqn_load BUFx4_ASAP7_75t_L
X7 0 vbch div_out div_load INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Run and measure
* -----------------------------------------------------------------------------
* rshunt gives the stack nodes of static gates a path at DC, as on the loop
* bench.
.options rshunt=1e9
.control
set num_threads=1
op

* node listing
* An operating point in a control block prints no node table, so the deck
* lists every node between these two lines. The wake deck starts from it.
echo "operating point nodes:"
print all
echo "end of operating point nodes"

let idd = -i(Vip)
if idd <= 0
  echo "error: no supply current into the IP in standby"
end
let standby_mw = v(vdd)*idd*1e3
let standby_ua = idd*1e6

* the paths of the earlier standby, each of which must be off
let ring_start_ua = (abs(@n.xip.xring.x5.n3[ids]) + abs(@n.xip.xring.x5.n5[ids]))*1e6
let replica_out_ua = abs(@r.xip.xring.x4.r3[i])*1e6
let replica_amp_ua = abs(@r.xip.xring.x4.r6[i])*1e6
let c2c_tail_ua = abs(@n.xip.xc2c.n5[ids])*1e6
let vref_standby_v = v(xip.xring.vref)
print standby_mw standby_ua ring_start_ua replica_out_ua replica_amp_ua c2c_tail_ua vref_standby_v

* every device's current, for the runner's list of the largest
echo "device currents:"
show n : ids
show r : i
rusage
.endc

.end
