divider release testbench: eight counter releases across one prescaler period
* =============================================================================
* divider_release.sp    whole first periods after each release
* =============================================================================

.param fin=4.75g
.param nval=19
* Release k comes at t_first + k seg and the next assert at hold after it.
* seg is 39 prescaler cycles and a quarter input cycle, so with the same
* count of swallows in every run the release steps through the prescaler
* period in eighths.
.param tin={1/fin} t_first=1n seg={78.25*tin} hold={67.5*tin}
.param vbias=0.4 step_scale=1
.param bit4={floor(nval/16)}
.param bit3={floor(nval/8)-2*floor(nval/16)}
.param bit2={floor(nval/4)-2*floor(nval/8)}
.param bit1={floor(nval/2)-2*floor(nval/4)}
.param bit0={nval-2*floor(nval/2)}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The divider blocks have their own source so that idd is theirs alone.
Vdd     vdd     0 {vdd}
Vdiv    vdd_div 0 {vdd}

* -----------------------------------------------------------------------------
* Ring bias
* -----------------------------------------------------------------------------
* The runner gives vbn as the vco bench measured it at fin, through about
* the 16-fin diode's own resistance (1/gm), so vbn and the replica's vbp sit
* where the loop holds them.
Nbias   vbn vbn 0 0 nmos_lvt l=40n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
Vset    vbn_set 0 {vbias}
Rset    vbn_set vbn 1k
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
* Static code and reset
* -----------------------------------------------------------------------------
Vcode4  code4 0 {(1-bit4)*vdd}
Vcode3  code3 0 {(1-bit3)*vdd}
Vcode2  code2 0 {(1-bit2)*vdd}
Vcode1  code1 0 {(1-bit1)*vdd}
Vcode0  code0 0 {(1-bit0)*vdd}
X3 0 vdd code4 n4 INVx1_ASAP7_75t_L
X4 0 vdd code3 n3 INVx1_ASAP7_75t_L
X5 0 vdd code2 n2 INVx1_ASAP7_75t_L
X6 0 vdd code1 n1 INVx1_ASAP7_75t_L
X7 0 vdd code0 n0 INVx1_ASAP7_75t_L

* eight releases, each held for hold
Vrst    rst_src 0 pwl(0 0
+ {t_first} 0 {t_first+30p} {vdd}
+ {t_first+hold} {vdd} {t_first+hold+30p} 0
+ {t_first+1*seg} 0 {t_first+1*seg+30p} {vdd}
+ {t_first+1*seg+hold} {vdd} {t_first+1*seg+hold+30p} 0
+ {t_first+2*seg} 0 {t_first+2*seg+30p} {vdd}
+ {t_first+2*seg+hold} {vdd} {t_first+2*seg+hold+30p} 0
+ {t_first+3*seg} 0 {t_first+3*seg+30p} {vdd}
+ {t_first+3*seg+hold} {vdd} {t_first+3*seg+hold+30p} 0
+ {t_first+4*seg} 0 {t_first+4*seg+30p} {vdd}
+ {t_first+4*seg+hold} {vdd} {t_first+4*seg+hold+30p} 0
+ {t_first+5*seg} 0 {t_first+5*seg+30p} {vdd}
+ {t_first+5*seg+hold} {vdd} {t_first+5*seg+hold+30p} 0
+ {t_first+6*seg} 0 {t_first+6*seg+30p} {vdd}
+ {t_first+6*seg+hold} {vdd} {t_first+6*seg+hold+30p} 0
+ {t_first+7*seg} 0 {t_first+7*seg+30p} {vdd})
X8 0 vdd rst_src rst INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Divider
* -----------------------------------------------------------------------------
X10 ckp ckn mc outp outn vbp vbn vdd_div 0 prescaler
X11 outp outn vdd_div clk vdd_div 0 cml2cmos
X12 clk n4 n3 n2 n1 n0 rst mc div vdd_div 0 counter

* -----------------------------------------------------------------------------
* Detector load
* -----------------------------------------------------------------------------
Vref    ref_src 0 0
X13 0 vdd ref_src ref_low INVx1_ASAP7_75t_L
X14 0 vdd ref_low ref INVx1_ASAP7_75t_L
X15 ref div up upb dn dnb vdd 0 pfd

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* After each release the first divided edge must come a whole count after
* the counter's first clock edge, with no runt on div or mc, and the two
* periods after it must each be N input cycles. The input clock is an exact
* sine, so a period times fin is its count of input cycles.
.options method=trap
* Stack nodes of static gates float at DC at -40 C, where leakage is too small
* to pin them, and the operating point fails without a shunt on every node.
.options rshunt=1e9
* The direct Newton solve of the operating point can end in NaN, from which
* gmin and source stepping never recover. It is skipped, and vbn is set near
* its value, so the solve starts with gmin stepping. With vbias given, the
* runner writes vbias itself as a number on this line: at ff and -40 C a
* start at 0.4 V, 40 mV off, left gmin and source stepping without a solution
* at N = 13 and 19, and a brace expression here did not solve at N = 13.
* Where that start fails too, the runner tries the direct solve and a start
* 2 mV higher, in turn (model/run.py, DIVIDER_STARTS).
.options noopiter
.nodeset v(vbn)=0.4
* With the replica's larger reset drivers the ff solve at N = 19 failed from
* every start at x1.rstd, and solved with the reset inverters set to their
* levels.
.nodeset v(x1.rstb)={vdd} v(x1.rstd)=0
* Steps of 5 ps ended the run at 3 GHz with a time step too small where many
* counter gates switch at once, so the step is held to 2.5 ps below 8 GHz.
.tran 1p {t_first+7*seg+(3*nval+8)*tin} 0 {min(2.5p,1/(50*fin))*step_scale}

* per release: its time, the next rising clk, and the first three divided
* edges and first fall from the assert before it, so an edge in reset counts
.meas tran trel0  when v(rst)={vdd/2} fall=1
.meas tran tclk0  when v(clk)={vdd/2} rise=1 td={t_first}
.meas tran rise1_0 when v(div)={vdd/2} rise=1 td={0.5n}
.meas tran rise2_0 when v(div)={vdd/2} rise=2 td={0.5n}
.meas tran rise3_0 when v(div)={vdd/2} rise=3 td={0.5n}
.meas tran fall1_0 when v(div)={vdd/2} fall=1 td={0.5n}
.meas tran phase0  param='1-(tclk0-trel0)*fin/2'
.meas tran first0  param='(rise1_0-trel0)*fin'
.meas tran width0  param='(fall1_0-rise1_0)*fin'
.meas tran count1_0 param='(rise2_0-rise1_0)*fin'
.meas tran count2_0 param='(rise3_0-rise2_0)*fin'

.meas tran trel1  when v(rst)={vdd/2} fall=2
.meas tran tclk1  when v(clk)={vdd/2} rise=1 td={t_first+1*seg}
.meas tran rise1_1 when v(div)={vdd/2} rise=1 td={t_first+hold}
.meas tran rise2_1 when v(div)={vdd/2} rise=2 td={t_first+hold}
.meas tran rise3_1 when v(div)={vdd/2} rise=3 td={t_first+hold}
.meas tran fall1_1 when v(div)={vdd/2} fall=1 td={t_first+hold}
.meas tran phase1  param='1-(tclk1-trel1)*fin/2'
.meas tran first1  param='(rise1_1-trel1)*fin'
.meas tran width1  param='(fall1_1-rise1_1)*fin'
.meas tran count1_1 param='(rise2_1-rise1_1)*fin'
.meas tran count2_1 param='(rise3_1-rise2_1)*fin'

.meas tran trel2  when v(rst)={vdd/2} fall=3
.meas tran tclk2  when v(clk)={vdd/2} rise=1 td={t_first+2*seg}
.meas tran rise1_2 when v(div)={vdd/2} rise=1 td={t_first+1*seg+hold}
.meas tran rise2_2 when v(div)={vdd/2} rise=2 td={t_first+1*seg+hold}
.meas tran rise3_2 when v(div)={vdd/2} rise=3 td={t_first+1*seg+hold}
.meas tran fall1_2 when v(div)={vdd/2} fall=1 td={t_first+1*seg+hold}
.meas tran phase2  param='1-(tclk2-trel2)*fin/2'
.meas tran first2  param='(rise1_2-trel2)*fin'
.meas tran width2  param='(fall1_2-rise1_2)*fin'
.meas tran count1_2 param='(rise2_2-rise1_2)*fin'
.meas tran count2_2 param='(rise3_2-rise2_2)*fin'

.meas tran trel3  when v(rst)={vdd/2} fall=4
.meas tran tclk3  when v(clk)={vdd/2} rise=1 td={t_first+3*seg}
.meas tran rise1_3 when v(div)={vdd/2} rise=1 td={t_first+2*seg+hold}
.meas tran rise2_3 when v(div)={vdd/2} rise=2 td={t_first+2*seg+hold}
.meas tran rise3_3 when v(div)={vdd/2} rise=3 td={t_first+2*seg+hold}
.meas tran fall1_3 when v(div)={vdd/2} fall=1 td={t_first+2*seg+hold}
.meas tran phase3  param='1-(tclk3-trel3)*fin/2'
.meas tran first3  param='(rise1_3-trel3)*fin'
.meas tran width3  param='(fall1_3-rise1_3)*fin'
.meas tran count1_3 param='(rise2_3-rise1_3)*fin'
.meas tran count2_3 param='(rise3_3-rise2_3)*fin'

.meas tran trel4  when v(rst)={vdd/2} fall=5
.meas tran tclk4  when v(clk)={vdd/2} rise=1 td={t_first+4*seg}
.meas tran rise1_4 when v(div)={vdd/2} rise=1 td={t_first+3*seg+hold}
.meas tran rise2_4 when v(div)={vdd/2} rise=2 td={t_first+3*seg+hold}
.meas tran rise3_4 when v(div)={vdd/2} rise=3 td={t_first+3*seg+hold}
.meas tran fall1_4 when v(div)={vdd/2} fall=1 td={t_first+3*seg+hold}
.meas tran phase4  param='1-(tclk4-trel4)*fin/2'
.meas tran first4  param='(rise1_4-trel4)*fin'
.meas tran width4  param='(fall1_4-rise1_4)*fin'
.meas tran count1_4 param='(rise2_4-rise1_4)*fin'
.meas tran count2_4 param='(rise3_4-rise2_4)*fin'

.meas tran trel5  when v(rst)={vdd/2} fall=6
.meas tran tclk5  when v(clk)={vdd/2} rise=1 td={t_first+5*seg}
.meas tran rise1_5 when v(div)={vdd/2} rise=1 td={t_first+4*seg+hold}
.meas tran rise2_5 when v(div)={vdd/2} rise=2 td={t_first+4*seg+hold}
.meas tran rise3_5 when v(div)={vdd/2} rise=3 td={t_first+4*seg+hold}
.meas tran fall1_5 when v(div)={vdd/2} fall=1 td={t_first+4*seg+hold}
.meas tran phase5  param='1-(tclk5-trel5)*fin/2'
.meas tran first5  param='(rise1_5-trel5)*fin'
.meas tran width5  param='(fall1_5-rise1_5)*fin'
.meas tran count1_5 param='(rise2_5-rise1_5)*fin'
.meas tran count2_5 param='(rise3_5-rise2_5)*fin'

.meas tran trel6  when v(rst)={vdd/2} fall=7
.meas tran tclk6  when v(clk)={vdd/2} rise=1 td={t_first+6*seg}
.meas tran rise1_6 when v(div)={vdd/2} rise=1 td={t_first+5*seg+hold}
.meas tran rise2_6 when v(div)={vdd/2} rise=2 td={t_first+5*seg+hold}
.meas tran rise3_6 when v(div)={vdd/2} rise=3 td={t_first+5*seg+hold}
.meas tran fall1_6 when v(div)={vdd/2} fall=1 td={t_first+5*seg+hold}
.meas tran phase6  param='1-(tclk6-trel6)*fin/2'
.meas tran first6  param='(rise1_6-trel6)*fin'
.meas tran width6  param='(fall1_6-rise1_6)*fin'
.meas tran count1_6 param='(rise2_6-rise1_6)*fin'
.meas tran count2_6 param='(rise3_6-rise2_6)*fin'

.meas tran trel7  when v(rst)={vdd/2} fall=8
.meas tran tclk7  when v(clk)={vdd/2} rise=1 td={t_first+7*seg}
.meas tran rise1_7 when v(div)={vdd/2} rise=1 td={t_first+6*seg+hold}
.meas tran rise2_7 when v(div)={vdd/2} rise=2 td={t_first+6*seg+hold}
.meas tran rise3_7 when v(div)={vdd/2} rise=3 td={t_first+6*seg+hold}
.meas tran fall1_7 when v(div)={vdd/2} fall=1 td={t_first+6*seg+hold}
.meas tran phase7  param='1-(tclk7-trel7)*fin/2'
.meas tran first7  param='(rise1_7-trel7)*fin'
.meas tran width7  param='(fall1_7-rise1_7)*fin'
.meas tran count1_7 param='(rise2_7-rise1_7)*fin'
.meas tran count2_7 param='(rise3_7-rise2_7)*fin'

.end
