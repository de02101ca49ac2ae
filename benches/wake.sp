* wake testbench: the whole IP from standby back to a running ring
* =============================================================================
* wake.sp    whole IP through 10 us of standby and a wake
* =============================================================================

.include cells/ring.sp
.include cells/nitclk.sp

* Codes held from lock at N = 12 (band 3, gain 4). The IP starts from its
* standby operating point and stays there for tstandby. At t_wake en,
* ring_rst and bias_rst rise together, and the 16 wake cycles (t_hold)
* later ring_rst, bias_rst and div_rst fall and sel rises, as on a wake into
* BAND. The run ends t_run after the release.
.param nval=12 band=3 gain=4 pump=12
.param tstandby=10u t_hold=64n t_run=24n
.param t_wake={tstandby} t_release={t_wake+t_hold} t_stop={t_release+t_run}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Vip feeds the IP alone; Vbench feeds the bench's code inverters.
Vip    vdd   0 {vdd}
Vbench vbch  0 {vdd}

* The reference is held low, so the detector and pump stay static and the
* run's steps go to the bias and the ring.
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
Xfo force vbch 0 code_bit level=1
Xc1 cal1 vbch 0 code_bit level=0
Xc0 cal0 vbch 0 code_bit level=0

* -----------------------------------------------------------------------------
* Wake sequence
* -----------------------------------------------------------------------------
* Each control is the inverse of 30 ps tanh edges through one kit inverter,
* so it has the edges of a logic output. settled=1 sets the levels of a
* running ring (en high, ring_rst low, div_rst high, sel low) for the
* operating point that gives the settled bias (Run and measure).
.param settled=0
Ben en_src 0 v = (1-settled)*vdd/2*(1-tanh((time-t_wake)/14e-12))
X1 0 vbch en_src en INVx1_ASAP7_75t_L
Brr rr_src 0 v = settled*vdd + (1-settled)*(vdd/2*(1-tanh((time-t_wake)/14e-12)) + vdd/2*(1+tanh((time-t_release)/14e-12)))
X2 0 vbch rr_src ring_rst INVx1_ASAP7_75t_L
* bias_rst follows ring_rst through the wake cycles, as the logic sets it
X8 0 vbch rr_src bias_rst INVx1_ASAP7_75t_L
Bdr dr_src 0 v = (1-settled)*vdd/2*(1+tanh((time-t_release)/14e-12))
X3 0 vbch dr_src div_rst INVx1_ASAP7_75t_L
Bse se_src 0 v = settled*vdd + (1-settled)*vdd/2*(1-tanh((time-t_release)/14e-12))
X4 0 vbch se_src sel INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Clock generator
* -----------------------------------------------------------------------------
* en_q is tied to en, as the logic drives it with the Q output enabled.
Xip ref clkp clkn clkqp clkqn div_out n4 n3 n2 n1 n0 pump4 pump3 pump2 pump1 pump0
+ band3 band2 band1 band0 gain2 gain1 gain0 en en pump_en ring_rst div_rst bias_rst
+ force sel cal1 cal0 vdd 0 nitclk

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
* Time steps
* -----------------------------------------------------------------------------
* Standby runs at up to 50 ns a step. A grid of time points whose spacing
* halves toward the wake edge brings the step down to 10 ps there. Window
* instruments (benches/step_window.va), each with one reference edge in the
* run, then hold it to step_edge around the wake and the release, where the
* enables, the start switch and the counter's reset all switch at once, to
* step_hold while the bias restarts on the held ring, and to step_ring once
* the ring runs. With 10 ps at the wake edge the tt run stopped there with a
* time step too small.
.param step_standby=50n step_edge=2p step_hold=5p step_ring={min(4p, 4p*cscale)}
.model wake_edge_window step_window f_ref=10k t_first={t_wake} hwin={step_edge}
+ lead=60p trail=400p lead_f=0 trail_f=0
.model hold_window step_window f_ref=10k t_first={t_wake} hwin={step_hold}
+ lead=0 trail={t_hold} lead_f=0 trail_f=0
.model release_edge_window step_window f_ref=10k t_first={t_release} hwin={step_edge}
+ lead=60p trail=400p lead_f=0 trail_f=0
.model ring_window step_window f_ref=10k t_first={t_release} hwin={step_ring}
+ lead=0 trail={t_run} lead_f=0 trail_f=0
Nwake    en_src 0 wake_edge_window
Nhold    en_src 0 hold_window
Nrelease rr_src 0 release_edge_window
Nring    rr_src 0 ring_window
Vgrid grid 0 pwl(0 0
+ {t_wake-40.96n} 0 {t_wake-20.48n} 1m {t_wake-10.24n} 0 {t_wake-5.12n} 1m {t_wake-2.56n} 0
+ {t_wake-1.28n} 1m {t_wake-0.64n} 0 {t_wake-0.32n} 1m {t_wake-0.16n} 0 {t_wake-0.08n} 1m
+ {t_wake-0.04n} 0 {t_wake-0.02n} 1m {t_wake-0.01n} 0 {t_wake} 1m {t_wake+0.01n} 0)
Rgrid grid 0 1k

* rshunt gives the stack nodes of static gates a path at DC, as on the loop
* bench.
.options rshunt=1e9
* Start. The block bench runs the standby deck first at the same corner and
* writes a .nodeset of every node of its solution under xip here, so both
* operating points below start from the IP in standby. That start holds the
* pump's idle followers at vdd, where the clamps take them with pump_en low.
* The settled operating point at ss, which failed from the default start with
* the pump of the held reach, solves from it. The start printed for the
* record is the run's first time point.
* The settled operating point is the last point of a sweep of temperature
* from 27 C to the corner's, t_corner, in ten equal steps, each step started
* from the last. At ff and -40 C a single operating point found no solution
* from the standby's nodes nor from any start tried (doc/notes/wake.md,
* section 5.2); at 27 C the same deck solves. At tt and ss the sweep's last
* point equals the single operating point to 1e-6 of vbp and the tail current.
* The bench passes t_corner, the corner's temperature; there is no default.
* The runner's second try sweeps from 1 C above the corner's temperature.
.param settle_from=27 settle_points=10
.csparam settle_from={settle_from}
.csparam settle_points={settle_points}
.csparam settle_to={t_corner}
.csparam settle_step={(t_corner-settle_from)/settle_points}
.save v(vdd) v(en) v(ring_rst) v(xip.vbp) v(xip.vbn) v(xip.xring.vref) i(vip)
+ v(xip.ring_p1) v(xip.ring_n1) v(xip.ring_p2) v(xip.ring_n2) v(xip.ring_p3) v(xip.ring_n3)
+ @n.xip.xring.x4.n4[ids]
.tran 1n {t_stop} 0 {step_standby}

* -----------------------------------------------------------------------------
* Run and measure
* -----------------------------------------------------------------------------
.control
set num_threads=1

* settled bias
* An operating point with the ring free and en high gives the levels that
* vbp and the replica's tail, a copy of the ring tails on vbn, return to.
* The ring must be free there, because held it stands near balance and
* leaves the prescaler's latches at their trip points.
alterparam settled=1
reset
dc temp $&settle_from $&settle_to $&settle_step
let last = length(v(xip.vbp)) - 1
let settled_temp = "temp-sweep"[last]
if last ne settle_points or abs(settled_temp - settle_to) > 1e-6
  echo "error: the settled sweep did not end at the corner's temperature"
  * the run would measure nothing, and the runner's next try takes over
  quit
end
let vbp_settled = v(xip.vbp)[last]
let itail_sweep = @n.xip.xring.x4.n4[ids]
let itail_settled = itail_sweep[last]
let vref_settled = v(xip.xring.vref)[last]
let vdd_settled = v(vdd)[last]
alterparam settled=0
reset
run

let failed = 0
let vhalf = dc1.vdd_settled/2
let wake_edge = -1
let release_edge = -1
meas tran wake_edge    when v(en)=$&vhalf rise=1
meas tran release_edge when v(ring_rst)=$&vhalf fall=1
if wake_edge < 0 or release_edge <= wake_edge
  echo "error: no wake or release edge on en and ring_rst"
  let failed = 1
  let wake_edge = 0
  let release_edge = 1e-9
end

* standby levels
let window = wake_edge - 1e-6
let idd = -1
let vref_standby = -1
meas tran idd avg i(Vip) from=$&window to=$&wake_edge
let idd = -idd
let window = wake_edge - 1e-9
meas tran vref_standby find v(xip.xring.vref) at=$&window
if idd <= 0 or vref_standby <= 0
  echo "error: a standby level was not measured"
  let failed = 1
end

* held swing
* The reference is the swing at the release, which must hold within 0.25%
* over the last 8 ns before it.
let swing1 = abs(v(xip.ring_p1)-v(xip.ring_n1))
let swing2 = abs(v(xip.ring_p2)-v(xip.ring_n2))
let swing3 = abs(v(xip.ring_p3)-v(xip.ring_n3))
let before = release_edge - 0.1e-9
let early = release_edge - 8.1e-9
let s1_end = -1
let s2_end = -1
let s3_end = -1
let s2_early = -1
meas tran s1_end   find swing1 at=$&before
meas tran s2_end   find swing2 at=$&before
meas tran s3_end   find swing3 at=$&before
meas tran s2_early find swing2 at=$&early
if s1_end < 0.05 or s2_end < 0.05 or s3_end < 0.05 or s2_early < 0
  echo "error: the held ring has no swing at the release"
  let failed = 1
end
if abs(s2_end - s2_early) > 0.0025*s2_end
  echo "error: the held swing still moves at the release"
  let failed = 1
end

* entry into 1% of each level, from the wake edge to the release
* The entry is taken as the last time point outside the band before the
* release, which is within one step of step_hold of the crossing.
let held = (time ge wake_edge) and (time lt before)
let sample = vecmax(held*time)
let vbp_out = held*(abs(v(xip.vbp)-dc1.vbp_settled) gt 0.01*abs(dc1.vbp_settled))
let itail_out = held*(abs(@n.xip.xring.x4.n4[ids]-dc1.itail_settled) gt 0.01*abs(dc1.itail_settled))
let swing1_out = abs(swing1-s1_end) gt 0.01*s1_end
let swing2_out = abs(swing2-s2_end) gt 0.01*s2_end
let swing3_out = abs(swing3-s3_end) gt 0.01*s3_end
let swing_out = held*(swing1_out or swing2_out or swing3_out)
let vbp_last = vecmax(vbp_out*time)
let itail_last = vecmax(itail_out*time)
let swing_last = vecmax(swing_out*time)
if vbp_last >= sample or itail_last >= sample or swing_last >= sample
  echo "error: vbp, the replica's tail current or the held swing is not within 1% at the release"
  let failed = 1
end
if vbp_last < wake_edge or itail_last < wake_edge or swing_last < wake_edge
  echo "error: vbp, the replica's tail current or the held swing was within 1% at the wake edge"
  let failed = 1
end

* the ring after the release
* ring_start_ns ends with the last 0.5 ns window after the release whose
* swing is below half the running swing over the last 4 ns.
let diff = v(xip.ring_p2)-v(xip.ring_n2)
let tend = time[length(time)-1]
let tsettle = tend - 4e-9
let swing_run = -1
meas tran swing_run pp diff from=$&tsettle to=$&tend
if swing_run < 0.05
  echo "error: running swing below 50 mV, the ring did not start"
  let failed = 1
end
let tstart = release_edge
let a = release_edge
while a < tsettle and failed eq 0
  let b = a + 0.5e-9
  let window_pp = 0
  meas tran window_pp pp diff from=$&a to=$&b
  if window_pp < swing_run/2
    let tstart = b
  end
  let a = b
end
let tfirst = -1
let tlast = -1
meas tran tfirst when diff=0 rise=1 from=$&tsettle
meas tran tlast  when diff=0 rise=5 from=$&tsettle
if tlast <= tfirst
  echo "error: fewer than five ring cycles in the last 4 ns"
  let failed = 1
end
let vbp_run = -1
meas tran vbp_run avg v(xip.vbp) from=$&tsettle to=$&tend

if failed eq 0
  let wake_vbp_ns = (vbp_last - wake_edge)*1e9
  let wake_itail_ns = (itail_last - wake_edge)*1e9
  let wake_swing_ns = (swing_last - wake_edge)*1e9
  let wake_us = max(max(wake_vbp_ns, wake_itail_ns), wake_swing_ns)*1e-3
  let release_ns = (release_edge - wake_edge)*1e9
  let ring_start_ns = (tstart - release_edge)*1e9
  let swing_held_mv = s2_end*1e3
  let swing_run_mv = swing_run*1e3
  let freq_end_ghz = 4/(tlast-tfirst)/1e9
  let vbp_settled_v = dc1.vbp_settled
  let vbp_run_move_mv = (vbp_run - dc1.vbp_settled)*1e3
  let itail_settled_ma = dc1.itail_settled*1e3
  let vref_standby_mv = (vref_standby - dc1.vref_settled)*1e3
  let idd_standby_ua = idd*1e6
  print wake_us wake_vbp_ns wake_itail_ns wake_swing_ns release_ns ring_start_ns
  print swing_held_mv swing_run_mv freq_end_ghz vbp_settled_v vbp_run_move_mv itail_settled_ma
  print vref_standby_mv idd_standby_ua
end
rusage
.endc

.end
