nitclk closed loop on transistors, started in lock, with a phase step
* =============================================================================
* loop.sp    closed loop on transistors, started in lock
* =============================================================================

.include cells/ring.sp
.include cells/nitclk.sp

.param nval=19 band=9 gain=4 vd0=0.025
.param t_ring=1.2n t_release=5.37n t_pump=10n t_stop=48n
.param pump=nval
.param f_ref=250meg t_ref0=0 t_step=100p t_switch=20n

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Vip feeds the IP alone; Vbench feeds the bench's code inverters.
Vip    vdd   0 {vdd}
Vbench vbch  0 {vdd}

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
* 250 MHz with 30 ps edges (10 to 90%) through 200 Ohm, rising at a quarter
* period plus t_ref0, every edge after t_switch late by t_step. The edges are tanh
* shaped, because the corners of a PWL source at the input of the kit inverter
* stopped the run with a time step too small. The step is switched in the
* middle of a low phase, where the wave is flat.
Bref ref_src 0 v = vdd/2*(1+tanh(46.6*sin(2*pi*f_ref*(time-0.25/f_ref-t_ref0-t_step*u(time-t_switch)))))
Rref ref_src ref 200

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
Xen en vbch 0 code_bit level=1
Xfo force vbch 0 code_bit level=0
Xse sel vbch 0 code_bit level=0
Xc1 cal1 vbch 0 code_bit level=0
Xc0 cal0 vbch 0 code_bit level=0

* -----------------------------------------------------------------------------
* Sequence
* -----------------------------------------------------------------------------
* ring_rst is low through the operating point, which must be taken with the
* ring free (held, it stands near balance and leaves the prescaler and output
* latches at their trip points), high from 0.05 ns, and low again at t_ring.
* The counter is held until t_release and the pump is off until t_pump, each
* the inverse of a 30 ps tanh edge through one kit inverter. The bias filters
* settle in the operating point, so their bypass stays off: releasing it
* mid-run leaves a step that decays over the filter's microseconds.
Vrr rr_src 0 pulse({vdd} 0 50p 20p 20p {t_ring-80p} 1)
X1 0 vbch rr_src ring_rst INVx1_ASAP7_75t_L
Bdr dr_src 0 v = vdd/2*(1+tanh((time-t_release-15e-12)/14e-12))
X2 0 vbch dr_src div_rst INVx1_ASAP7_75t_L
Bpe pe_src 0 v = vdd/2*(1-tanh((time-t_pump-15e-12)/14e-12))
X3 0 vbch pe_src pump_en INVx1_ASAP7_75t_L
Xbr bias_rst vbch 0 code_bit level=0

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
X4 0 vbch clkp clkp_load BUFx4_ASAP7_75t_L
X5 0 vbch clkn clkn_load BUFx4_ASAP7_75t_L
Coqp clkqp 0 {10f*cscale}
Coqn clkqn 0 {10f*cscale}
Xqp 0 vbch clkqp clkqp_load BUFx4_ASAP7_75t_L
Xqn 0 vbch clkqn clkqn_load BUFx4_ASAP7_75t_L

* Divided clock to the logic: its clock buffer
X6 0 vbch div_out div_load INVx1_ASAP7_75t_L

* The filter starts at the preset Vd with its common mode at vdd/2.
.ic v(xip.lfp)={vdd/2+vd0/2} v(xip.lfn)={vdd/2-vd0/2} v(xip.xlf.zero)={vdd/2+vd0/2}
* Both latches of the detector start clear. At ff with the wire loads
* doubled, the operating point failed from every start at node ref, where
* the bistable latches and the reset loop close over the reference input.
.ic v(xip.xpfd.q_ref)=0 v(xip.xpfd.q_div)=0 v(xip.xpfd.qb_ref)={vdd} v(xip.xpfd.qb_div)={vdd}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The pump starts after the first divided edge, with the detector clear.
* 4 ps is 52 steps a cycle at 4.75 GHz. The step follows the corner's
* capacitance scale below that, so ff, whose edges are the fastest, runs at
* 3.2 ps: at 4 ps the ff run stopped with a time step too small at the
* counter's first edge after its release, where every TSPC stage switches at
* once (the free run passes at 3 and 3.2 ps). The ff check stopped at
* 3.2 ps near its end and ran at 2.56 ps: a run that stops so is run again
* by the runner at 0.8 times the step. rshunt gives the stack nodes of static
* gates a path at DC, without which ff has no operating point.
.param step_scale=1
.options rshunt=1e9

* In windows around every reference edge, after the pump's turn-on and after
* the counter's release the step is at most win_h times step_scale
* (benches/step_window.va, doc/notes/loop.md, section 11).
.param win_h=2p win_lead=150p win_lead_f=30p win_trail=400p win_trail_f=200p
.model step_window_model step_window f_ref={f_ref} t_first={0.25/f_ref+t_ref0} t_step={t_step}
+ t_switch={t_switch} t_event1={t_pump} t_event2={t_release} hwin={win_h*step_scale}
+ lead={win_lead} lead_f={win_lead_f} trail={win_trail} trail_f={win_trail_f}
Nwin ref_src 0 step_window_model

.tran 4p {t_stop} 0 {min(4p, 4p*cscale)*step_scale}

.control
set wr_singlescale
set wr_vecnames
save v(xip.ref_sq) v(xip.div) v(clkp) v(clkn) v(xip.lfp) v(xip.lfn) v(xip.xlf.zero) v(xip.ring_p1) v(xip.ring_n1) i(vip)
save v(xip.vbn) v(xip.div_clk) v(xip.xcnt.q0) v(xip.xcnt.q1) v(xip.xcnt.q2) v(xip.xcnt.q3)
save v(xip.xcnt.qb4) v(xip.xcnt.q6) v(xip.xcnt.rst_int)
run
wrdata loop.data v(xip.ref_sq) v(xip.div) v(clkp) v(clkn) v(xip.lfp) v(xip.lfn) v(xip.xlf.zero) v(xip.ring_p1) v(xip.ring_n1) i(vip)

* Start of the run
* Under .control the batch initial solution is not printed, so the first
* time point is printed as a node table for the runner. An op here would
* cost a second solve and would not apply the .ic lines.
let start_vbn    = v(xip.vbn)[0]
let start_clk    = v(xip.div_clk)[0]
let start_q0     = v(xip.xcnt.q0)[0]
let start_q1     = v(xip.xcnt.q1)[0]
let start_q2     = v(xip.xcnt.q2)[0]
let start_q3     = v(xip.xcnt.q3)[0]
let start_qb4    = v(xip.xcnt.qb4)[0]
let start_q6     = v(xip.xcnt.q6)[0]
let start_rstint = v(xip.xcnt.rst_int)[0]
let start_lfp    = v(xip.lfp)[0]
let start_lfn    = v(xip.lfn)[0]
echo Node Voltage
echo ---- -------
echo xip.vbn $&start_vbn
echo xip.div_clk $&start_clk
echo xip.xcnt.q0 $&start_q0
echo xip.xcnt.q1 $&start_q1
echo xip.xcnt.q2 $&start_q2
echo xip.xcnt.q3 $&start_q3
echo xip.xcnt.qb4 $&start_qb4
echo xip.xcnt.q6 $&start_q6
echo xip.xcnt.rst_int $&start_rstint
echo xip.lfp $&start_lfp
echo xip.lfn $&start_lfn
echo
rusage
.endc

.end
