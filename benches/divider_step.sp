divider step testbench: n from 15 to 16 with skewed code bits
* =============================================================================
* divider_step.sp    code step of the divider between reloads
* =============================================================================

.param fin=4g
.param fref=250meg
.param nold=15
.param nnew=16
* 16/192 of itail is close to what the 16-fin diode takes as a copy of a
* 384-fin ring tail (2.6 mA at 4.75 GHz at tt)
.param itail={1.4m*fin/4.75g}
* falling reference edge that changes the code, 2 ns after the reload at tt
.param t_step=10.03n
* delay from one code bit to the next, n0 first
.param skew=25p

.param old4={floor(nold/16)}
.param old3={floor(nold/8)-2*floor(nold/16)}
.param old2={floor(nold/4)-2*floor(nold/8)}
.param old1={floor(nold/2)-2*floor(nold/4)}
.param old0={nold-2*floor(nold/2)}
.param new4={floor(nnew/16)}
.param new3={floor(nnew/8)-2*floor(nnew/16)}
.param new2={floor(nnew/4)-2*floor(nnew/8)}
.param new1={floor(nnew/2)-2*floor(nnew/4)}
.param new0={nnew-2*floor(nnew/2)}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd     vdd     0 {vdd}
Vdiv    vdd_div 0 {vdd}

* -----------------------------------------------------------------------------
* Ring bias
* -----------------------------------------------------------------------------
* The 16-fin diode takes a ring tail's current density, so vbn and the
* replica's vbp sit where the loop holds them at fin. With vbias set, the
* runner gives vbn itself, as the vco bench measured it at fin, through the
* diode's own resistance. From the tail copy alone the operating point at ss
* found no solution with the retimed counter (doc/notes/divider.md, section
* 21).
.param vbias=0
Ibias   vdd vbn {(vbias>0 ? 0 : itail*16/192)}
Nbias   vbn vbn 0 0 nmos_lvt l=40n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
Vset    vbn_set 0 {vbias}
Rset    vbn_set vbn {(vbias>0 ? 1k : 1e12)}
X1 vbn vbp vref 0 vdd vdd 0 replica_bias

* -----------------------------------------------------------------------------
* Clock
* -----------------------------------------------------------------------------
* A ring stage driven from a sine through 160 Ohm gives the prescaler the
* ring's swing, edges and source impedance. The sines start at their peaks
* because a balanced clock at t = 0 leaves the operating point unsolved.
Vckp    ck_srcp 0 sin({vdd-0.11} 0.11 {fin} 0 0 90)
Vckn    ck_srcn 0 sin({vdd-0.11} -0.11 {fin} 0 0 90)
Rckp    ck_srcp ck_inp {160*rscale}
Rckn    ck_srcn ck_inn {160*rscale}
X2 ck_inp ck_inn ckp ckn vbp vbn vdd 0 ring_stage

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
* 20 ps edges, with a falling edge at t_step. The first edge comes after the
* reset, because an edge into the detector in the first 0.1 ns ended the run
* at ff with a time step too small.
.param t_ref0={t_step-2n-floor((t_step-3.5n)*fref)/fref}
Vref    ref_src 0 pulse(0 {vdd} {t_ref0} 20p 20p {0.5/fref-40p} {1/fref})
X13 0 vdd ref_src ref_low INVx1_ASAP7_75t_L
X14 0 vdd ref_low ref INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Code step and reset
* -----------------------------------------------------------------------------
* Every bit moves from 15 to 16, one skew apart, so the code passes through
* 14, 12, 8 and 0 on its way.
Vcode0  code0 0 pwl(0 {(1-old0)*vdd} {t_step}        {(1-old0)*vdd} {t_step+20p}        {(1-new0)*vdd})
Vcode1  code1 0 pwl(0 {(1-old1)*vdd} {t_step+skew}   {(1-old1)*vdd} {t_step+skew+20p}   {(1-new1)*vdd})
Vcode2  code2 0 pwl(0 {(1-old2)*vdd} {t_step+2*skew} {(1-old2)*vdd} {t_step+2*skew+20p} {(1-new2)*vdd})
Vcode3  code3 0 pwl(0 {(1-old3)*vdd} {t_step+3*skew} {(1-old3)*vdd} {t_step+3*skew+20p} {(1-new3)*vdd})
Vcode4  code4 0 pwl(0 {(1-old4)*vdd} {t_step+4*skew} {(1-old4)*vdd} {t_step+4*skew+20p} {(1-new4)*vdd})
X3 0 vdd code4 n4 INVx1_ASAP7_75t_L
X4 0 vdd code3 n3 INVx1_ASAP7_75t_L
X5 0 vdd code2 n2 INVx1_ASAP7_75t_L
X6 0 vdd code1 n1 INVx1_ASAP7_75t_L
X7 0 vdd code0 n0 INVx1_ASAP7_75t_L

* released after 1 ns
Vrst    rst_src 0 pwl(0 0 1n 0 1.03n {vdd})
X8 0 vdd rst_src rst INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Divider and detector
* -----------------------------------------------------------------------------
X10 ckp ckn mc outp outn vbp vbn vdd_div 0 prescaler
X11 outp outn vdd_div clk vdd_div 0 cml2cmos
X12 clk n4 n3 n2 n1 n0 rst mc div vdd_div 0 counter
X15 ref div up upb dn dnb vdd 0 pfd

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Edges 1 to 5 of div bound four periods. The code changes inside the second,
* so the first two count nold and the last two nnew. A period is expected to
* count nnew when it starts after t_step.
.options method=trap
.options rshunt=1e9
* The direct Newton solve of the operating point can end in NaN, from which
* gmin and source stepping never recover. It is skipped, and vbn is set near
* its value, so the solve starts with gmin stepping.
.options noopiter
.nodeset v(vbn)=0.4
* Steps of 2.5 ps at tt and 2 ps at ff ended the run with a time step too
* small at the first reference edge into the detector. The step is held to
* win_h in windows around every reference edge (benches/step_window.va) and
* to step_max between them. The div edges come 250 ps before or after a
* reference edge, so the windows reach 350 ps before and 400 ps after it. At ff
* a div edge 255 ps ahead, outside a 150 ps lead, stopped the run.
.param win_h=1p step_max=2.5p
.model step_window_model step_window f_ref={fref} t_first={t_ref0} hwin={win_h}
+ lead=350p lead_f=30p trail=400p trail_f=200p
Nwin ref_src 0 step_window_model
* The counter's release waits up to one prescaler cycle (3 input cycles) for
* the falling clock edge, so the run allows that much more.
.tran 1p {t_step+(2*nnew+0.5*nold+3)/fin+0.3n} 0 {step_max}

.meas tran step_edge1 when v(div)={vdd/2} rise=1
.meas tran step_edge2 when v(div)={vdd/2} rise=2
.meas tran step_edge3 when v(div)={vdd/2} rise=3
.meas tran step_edge4 when v(div)={vdd/2} rise=4
.meas tran step_edge5 when v(div)={vdd/2} rise=5

.meas tran step_cycles1 param='(step_edge2-step_edge1)*fin'
.meas tran step_cycles2 param='(step_edge3-step_edge2)*fin'
.meas tran step_cycles3 param='(step_edge4-step_edge3)*fin'
.meas tran step_cycles4 param='(step_edge5-step_edge4)*fin'
.meas tran step_expect1 param='step_edge1 < t_step ? nold : nnew'
.meas tran step_expect2 param='step_edge2 < t_step ? nold : nnew'
.meas tran step_expect3 param='step_edge3 < t_step ? nold : nnew'
.meas tran step_expect4 param='step_edge4 < t_step ? nold : nnew'
.meas tran step_periods param='4'
.meas tran step_miscounts param='(abs(step_cycles1-step_expect1) > 0.5)+(abs(step_cycles2-step_expect2) > 0.5)+(abs(step_cycles3-step_expect3) > 0.5)+(abs(step_cycles4-step_expect4) > 0.5)+(step_expect2 != nold)+(step_expect3 != nnew)'
* code settled to its last bit, and the margin to the next reload
.meas tran step_settle_ns param='(t_step+4*skew+20p)*1e9'
.meas tran step_margin_ns param='(step_edge3-t_step-4*skew-20p)*1e9'
.end
