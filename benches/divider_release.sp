divider release testbench: one counter release at a set phase of its clock
* =============================================================================
* divider_release.sp    first divided periods after a release
* =============================================================================

.param fin=4.75g
.param nval=19
* rst is held from the start and released at t_release. The runner places
* t_release at a phase of the prescaler's output from t_edge, a rising clk
* edge in reset that an earlier run of this deck measured.
.param t_release=1.5n
.param vbias=0.4 step_scale=1
.param bit4={floor(nval/16)}
.param bit3={floor(nval/8)-2*floor(nval/16)}
.param bit2={floor(nval/4)-2*floor(nval/8)}
.param bit1={floor(nval/2)-2*floor(nval/4)}
.param bit0={nval-2*floor(nval/2)}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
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
* A ring stage driven from a sine through 160 Ohm, as on the divider bench.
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

* a kit inverter gives rst the edge of the logic's reset driver
Vrst    rst_src 0 pwl(0 0 {t_release-15p} 0 {t_release+15p} {vdd})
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
.options method=trap
.options rshunt=1e9
* The runner writes the start from the solved divider deck over this line and
* sets vbn in it.
.options noopiter
.nodeset v(vbn)=0.4
* The run ends 2N + 6 input cycles after the release, so it holds exactly two
* divided edges. A third one is an extra edge or a runt.
.tran 1p {t_release+(2*nval+6)/fin} 0 {min(2.5p,1/(50*fin))*step_scale}

.meas tran t_edge  when v(clk)={vdd/2} rise=1 td={t_release-2.4/fin}
.meas tran t_fall  when v(clk)={vdd/2} fall=1 td={t_release-2.4/fin}
.meas tran t_rel   when v(rst)={vdd/2} fall=1
.meas tran rise1   when v(div)={vdd/2} rise=1 td=0.5n
.meas tran fall1   when v(div)={vdd/2} fall=1 td=0.5n
.meas tran rise2   when v(div)={vdd/2} rise=2 td=0.5n
.meas tran rise3   when v(div)={vdd/2} rise=3 td=0.5n
.meas tran mc_high when v(x12.mc)={vdd/2} rise=1 td=0.5n
.end
