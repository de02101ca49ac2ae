nitclk comparison run: behavioural oscillator, divider and detector, transistor pump and filter
* =============================================================================
* loop_compare.sp    behavioural loop on the transistor check's timeline
* =============================================================================

.include benches/behavioural/oscillator.sp
.include benches/behavioural/divider.sp
.include benches/behavioural/pfd.sp

.param nval=19 pump=nval
.param f0=4.65e9 kvco=2.0e9 pole_hz=100e6 cin=0 latency=60p vd0=0.05
.param delay=21p reset_width=50p
.param f_ref=250meg t_first=0.25n t_step=100p t_switch=15n t_pump=2.2n t_stop=62n

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Vip feeds the transistor blocks; Vbench feeds the code inverters.
Vip    vdd   0 {vdd}
Vbench vbch  0 {vdd}

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
* 250 MHz with 30 ps edges through 200 Ohm, as in loop.sp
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

* The pump is off until t_pump; a t_pump past t_stop gives the free run.
Xbr bias_rst vbch 0 code_bit level=0
Bpe pe_src 0 v = vdd/2*(1-tanh((time-t_pump-15e-12)/14e-12))
X2 0 vbch pe_src pump_en INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Transistor blocks
* -----------------------------------------------------------------------------
Xref  ref ref_sq vdd 0 ref_buffer
Xcp   up upb dn dnb pump4 pump3 pump2 pump1 pump0 pump_en iref_cp lfp lfn vdd 0 charge_pump
Xlf   lfp lfn vdd 0 loop_filter
Xbias iref iref_cp bias_rst vdd 0 bias_ref
Xmux  lfp lfn inp inn force sel cal1 cal0 vdd 0 cal_mux

* -----------------------------------------------------------------------------
* Behavioural blocks
* -----------------------------------------------------------------------------
* Each is fitted at this corner: the oscillator to the preset band's curve,
* the free run and the pole bench, the divider to the free run's latency and
* the detector to the pfd bench's delay and reset pulse.
Xvco  inp inn outp outn vdd 0 oscillator_behavioural
+ f0={f0} kvco={kvco} pole_hz={pole_hz} cin={cin} vhigh={vdd} ndiv={nval}
Xdiv  outp outn n4 n3 n2 n1 n0 div vdd 0 divider_behavioural latency={latency}
Xpfd  ref_sq div up upb dn dnb vdd 0 pfd_behavioural delay={delay} reset_width={reset_width}

.ic v(lfp)={vdd/2+vd0/2} v(lfn)={vdd/2-vd0/2} v(xlf.zero)={vdd/2+vd0/2}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The 2 ps windows of loop_settle.sp guard the pump's switching. Inside
* them a finer window at every rising reference edge, wide enough for the
* divided edge after the step, holds the detector's input bridges within
* win_fine of each crossing, because they switch on time points.
.param step_scale=1
.param win_h=2p win_lead=150p win_lead_f=30p win_trail=400p win_trail_f=200p
.param win_fine=0.5p win_fine_lead=130p win_fine_trail=40p
.model step_window_model step_window f_ref={f_ref} t_first={t_first} t_step={t_step}
+ t_switch={t_switch} t_event1={t_pump} hwin={win_h*step_scale}
+ lead={win_lead} lead_f={win_lead_f} trail={win_trail} trail_f={win_trail_f}
Nwin ref_src 0 step_window_model
.model fine_window_model step_window f_ref={f_ref} t_first={t_first} t_step={t_step}
+ t_switch={t_switch} hwin={win_fine} lead={win_fine_lead} lead_f=0 trail={win_fine_trail} trail_f=0
Nfine ref_src 0 fine_window_model

.options rshunt=1e9
.tran 4p {t_stop} 0 {4p*step_scale}

.control
set wr_singlescale
set wr_vecnames
save v(ref_sq) v(div) v(outp) v(outn) v(lfp) v(lfn) v(xlf.zero) v(up) v(dn)
run
wrdata compare.data v(ref_sq) v(div) v(outp) v(outn) v(lfp) v(lfn) v(xlf.zero) v(up) v(dn)
rusage
.endc

.end
