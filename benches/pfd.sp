pfd testbench: reset pulse and pulse widths into the charge pump
* =============================================================================
* pfd.sp    reset pulse, pulse widths and supply current
* =============================================================================

.param skew=20p
.param pump=19
.param bit4={floor(pump/16)}
.param bit3={floor(pump/8)-2*floor(pump/16)}
.param bit2={floor(pump/4)-2*floor(pump/8)}
.param bit1={floor(pump/2)-2*floor(pump/4)}
.param bit0={pump-2*floor(pump/2)}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The detectors and pumps have their own sources so that idd is theirs alone.
Vdd     vdd     0 {vdd}
Vpfd_a  vdd_pfda 0 {vdd}
Vpfd_b  vdd_pfdb 0 {vdd}
Vcp     vdd_cp  0 {vdd}

* -----------------------------------------------------------------------------
* Clocks
* -----------------------------------------------------------------------------
* 250 MHz, 30 ps edges, 200 Ohm source. Set a is aligned, set b has div late by skew.
Vref    ref_src  0 pulse(0 {vdd} 1n      30p 30p 1.97n 4n)
Vdiv_a  diva_src 0 pulse(0 {vdd} 1n      30p 30p 1.97n 4n)
Vdiv_b  divb_src 0 pulse(0 {vdd} {1n+skew} 30p 30p 1.97n 4n)
Rref    ref_src  ref_in  200
Rdiv_a  diva_src diva_in 200
Rdiv_b  divb_src divb_in 200

X1 ref_in  ref  vdd 0 ref_buffer
X2 diva_in diva vdd 0 ref_buffer
X3 divb_in divb vdd 0 ref_buffer

* -----------------------------------------------------------------------------
* Static codes
* -----------------------------------------------------------------------------
Vcode4  code4 0 {(1-bit4)*vdd}
Vcode3  code3 0 {(1-bit3)*vdd}
Vcode2  code2 0 {(1-bit2)*vdd}
Vcode1  code1 0 {(1-bit1)*vdd}
Vcode0  code0 0 {(1-bit0)*vdd}
Vcodeen codeen 0 0
X4 0 vdd code4  pump4 INVx1_ASAP7_75t_L
X5 0 vdd code3  pump3 INVx1_ASAP7_75t_L
X6 0 vdd code2  pump2 INVx1_ASAP7_75t_L
X7 0 vdd code1  pump1 INVx1_ASAP7_75t_L
X8 0 vdd code0  pump0 INVx1_ASAP7_75t_L
X9 0 vdd codeen en    INVx1_ASAP7_75t_L

* reference bypass for the first 5 ns
Vrst    rst_src 0 pulse({vdd} 0 5n 30p 30p 1 2)
X10 0 vdd rst_src rstb INVx1_ASAP7_75t_L
X11 0 vdd rstb    rst  INVx1_ASAP7_75t_L
X12 iref iref_cp rst vdd 0 bias_ref

* -----------------------------------------------------------------------------
* Detectors, pumps and filters
* -----------------------------------------------------------------------------
X13 ref diva up_aligned upb_aligned dn_aligned dnb_aligned vdd_pfda 0 pfd
X14 up_aligned upb_aligned dn_aligned dnb_aligned pump4 pump3 pump2 pump1 pump0 en iref_cp lfpa lfna vdd_cp 0 charge_pump
X15 lfpa lfna vdd 0 loop_filter

X16 ref divb up_skewed upb_skewed dn_skewed dnb_skewed vdd_pfdb 0 pfd
X17 up_skewed upb_skewed dn_skewed dnb_skewed pump4 pump3 pump2 pump1 pump0 en iref_cp lfpb lfnb vdd_cp 0 charge_pump
X18 lfpb lfnb vdd 0 loop_filter

.ic v(lfpa)={vdd/2} v(lfna)={vdd/2} v(lfpb)={vdd/2} v(lfnb)={vdd/2}
* Both detectors start with their latches clear, as in the loop decks. Left
* free, the operating point at ff with the pump's late switch enable put the
* skewed detector's latches at their balanced point (q_div 0.35 V, div_x 0.45
* V), and the run stopped at 69 ps with a time step too small as they fell
* apart; with these lines reset_ps at ff is 37.75 ps, as with the former pump
* (dev run of 2026-12-23, doc/notes/loop.md, section 20).
.ic v(x13.q_ref)=0 v(x13.q_div)=0 v(x13.qb_ref)={vdd} v(x13.qb_div)={vdd}
.ic v(x16.q_ref)=0 v(x16.q_div)=0 v(x16.qb_ref)={vdd} v(x16.qb_div)={vdd}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The detectors switch only at the clock edges, where a 5 ps step stopped the
* run with a time step too small and a 2 ps step moved reset_ps by 0.5%. The
* step is win_h in windows around every edge (benches/step_window.va) and
* step_max between them. With the pump's units at l=320n, a 50 ps step_max
* stopped the run at ss 0.17 ns ahead of the first edge, where the window
* takes the step down, with a time step too small. At 10 ps it runs,
* and reset_ps at ss is 68.48 ps, as with the earlier units at 50 ps.
.param win_h=1p step_max=10p
.model step_window_model step_window f_ref=250meg t_first=1n hwin={win_h}
+ lead=150p lead_f=30p trail=200p trail_f=100p
Nwin ref_src 0 step_window_model
.tran 1p 8n 0 {step_max}

* The detectors have their own supplies and settle after the first edge
* pair, so the second cycle gives the same figures as the sixth.

* aligned set, edges of the second cycle
.meas tran up_rise when v(up_aligned)={vdd/2} rise=1 td=4.5n
.meas tran up_fall when v(up_aligned)={vdd/2} fall=1 td=4.5n
.meas tran dn_rise when v(dn_aligned)={vdd/2} rise=1 td=4.5n
.meas tran dn_fall when v(dn_aligned)={vdd/2} fall=1 td=4.5n
.meas tran reset_ps param='(min(up_fall,dn_fall)-max(up_rise,dn_rise))*1e12'

* skewed set
.meas tran up_width trig v(up_skewed) val={vdd/2} rise=1 td=4.5n targ v(up_skewed) val={vdd/2} fall=1 td=4.5n
.meas tran dn_width trig v(dn_skewed) val={vdd/2} rise=1 td=4.5n targ v(dn_skewed) val={vdd/2} fall=1 td=4.5n
.meas tran up_ps param='up_width*1e12'
.meas tran dn_ps param='dn_width*1e12'

* aligned detector, one whole cycle
.meas tran idd_avg avg i(Vpfd_a) from=4n to=8n
.meas tran idd param='-idd_avg'
.end
