nitclk settling run: behavioural oscillator and divider, transistor detector, pump and filter
* =============================================================================
* loop_settle.sp    settling run of the two-run loop scheme
* =============================================================================

.include benches/behavioural/oscillator.sp
.include benches/behavioural/divider.sp

.param nval=19 pump=nval
.param f0=4.65e9 kvco=2.0e9 pole_hz=100e6 cin=0 latency=60p vd0=0.05
.param f_ref=250meg t_first=0.25n t_step=100p t_switch=32n t_pump=31n t_stop=640n

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Vip feeds the transistor blocks; Vbench feeds the code inverters.
Vip    vdd   0 {vdd}
Vbench vbch  0 {vdd}

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
* 250 MHz with 30 ps edges through 200 Ohm, as in loop.sp, first rising at
* t_first so that it meets the divider's first edge.
Bref ref_src 0 v = vdd/2*(1+tanh(46.6*sin(2*pi*f_ref*(time-t_first-t_step*u(time-t_switch)))))
Rref ref_src ref 200

* -----------------------------------------------------------------------------
* Static codes and sequence
* -----------------------------------------------------------------------------
.param n_4={floor(nval/16)-2*floor(nval/32)} n_3={floor(nval/8)-2*floor(nval/16)}
.param n_2={floor(nval/4)-2*floor(nval/8)}   n_1={floor(nval/2)-2*floor(nval/4)}
.param n_0={nval-2*floor(nval/2)}
.param p_4={floor(pump/16)-2*floor(pump/32)} p_3={floor(pump/8)-2*floor(pump/16)}
.param p_2={floor(pump/4)-2*floor(pump/8)}   p_1={floor(pump/2)-2*floor(pump/4)}
.param p_0={pump-2*floor(pump/2)}

.subckt code_bit out vdd vss level=0
Vlevel in vss {(1-level)*vdd}
X1 vss vdd in out INVx1_ASAP7_75t_L
.ends code_bit

Xp4 pump4 vbch 0 code_bit level={p_4}
Xp3 pump3 vbch 0 code_bit level={p_3}
Xp2 pump2 vbch 0 code_bit level={p_2}
Xp1 pump1 vbch 0 code_bit level={p_1}
Xp0 pump0 vbch 0 code_bit level={p_0}
Xfo force vbch 0 code_bit level=0
Xse sel vbch 0 code_bit level=0
Xc1 cal1 vbch 0 code_bit level=0
Xc0 cal0 vbch 0 code_bit level=0

* The behavioural divider reads its code without load.
Vn4 n4 0 {vdd*n_4}
Vn3 n3 0 {vdd*n_3}
Vn2 n2 0 {vdd*n_2}
Vn1 n1 0 {vdd*n_1}
Vn0 n0 0 {vdd*n_0}

* The pump is off until t_pump. The bias filters settle in the operating
* point, so their bypass stays off.
Xbr bias_rst vbch 0 code_bit level=0
Bpe pe_src 0 v = vdd/2*(1-tanh((time-t_pump-15e-12)/14e-12))
X2 0 vbch pe_src pump_en INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Transistor blocks
* -----------------------------------------------------------------------------
Xref  ref ref_sq vdd 0 ref_buffer
Xpfd  ref_sq div up upb dn dnb vdd 0 pfd
Xcp   up upb dn dnb pump4 pump3 pump2 pump1 pump0 pump_en iref_cp lfp lfn vdd 0 charge_pump
Xlf   lfp lfn vdd 0 loop_filter
Xbias iref iref_cp bias_rst vdd 0 bias_ref
Xmux  lfp lfn inp inn force sel cal1 cal0 vdd 0 cal_mux

* -----------------------------------------------------------------------------
* Behavioural oscillator and divider
* -----------------------------------------------------------------------------
* The oscillator stands for the VIC and the ring, fitted to the vco bench at
* this corner; the divider stands for prescaler, cml2cmos and counter.
Xvco  inp inn outp outn vdd 0 oscillator_behavioural
+ f0={f0} kvco={kvco} pole_hz={pole_hz} cin={cin} vhigh={vdd} ndiv={nval}
Xdiv  outp outn n4 n3 n2 n1 n0 div vdd 0 divider_behavioural latency={latency}

.ic v(lfp)={vdd/2+vd0/2} v(lfn)={vdd/2-vd0/2} v(xlf.zero)={vdd/2+vd0/2}
* Both latches of the detector start clear, as in benches/loop.sp, whose
* operating point failed at ff with the wire loads doubled where the
* detector's bistable latches and reset loop close over the reference input.
.ic v(xpfd.q_ref)=0 v(xpfd.q_div)=0 v(xpfd.qb_ref)={vdd} v(xpfd.qb_div)={vdd}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* 4 ps times step_scale, and win_h times step_scale in windows around every
* reference edge and after the pump's turn-on, where the detector's latches
* switch (benches/step_window.va; without them the run stopped with a time
* step too small at ff and once at tt, doc/notes/loop.md, sections 8 to 11).
* The runner's correction of f0 takes both steps and the windows' share of
* the time. A run that still stops is run again at 0.8 times the steps.
.param step_scale=1
.param win_h=2p win_lead=150p win_lead_f=30p win_trail=400p win_trail_f=200p
.model step_window_model step_window f_ref={f_ref} t_first={t_first} t_step={t_step}
+ t_switch={t_switch} t_event1={t_pump} hwin={win_h*step_scale}
+ lead={win_lead} lead_f={win_lead_f} trail={win_trail} trail_f={win_trail_f}
Nwin ref_src 0 step_window_model

.options rshunt=1e9
.tran 4p {t_stop} 0 {4p*step_scale}

.control
set wr_singlescale
set wr_vecnames
save v(ref_sq) v(div) v(outp) v(outn) v(lfp) v(lfn) i(vip)
run
wrdata settle.data v(ref_sq) v(div) v(outp) v(outn) v(lfp) v(lfn) i(vip)
rusage
.endc

.end
