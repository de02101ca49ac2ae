divider testbench: prescaler, cml2cmos and counter from a ring-stage clock
* =============================================================================
* divider.sp    division ratio, period and current of the divider
* =============================================================================

.param fin=4.75g
.param nval=19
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
* The diode carries 16/192 of a ring tail current that scales with fin
* (1.4 mA at 4.75 GHz), so vbn sits where the loop would hold it.
Rbias   vdd vbn {2.7k*4.75g/fin*rscale}
Nbias   vbn vbn 0 0 nmos_lvt l=40n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
X1 vbn vbp vref vdd 0 replica_bias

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
* Static codes and reset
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

* released after 1 ns
Vrst    rst_src 0 pwl(0 0 1n 0 1.03n {vdd})
X8 0 vdd rst_src rst INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Divider
* -----------------------------------------------------------------------------
X10 ckp ckn mc outp outn vbp vbn vdd_div 0 prescaler
X11 outp outn clk vdd_div 0 cml2cmos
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
* Second to sixth rising edge of div: four periods after start-up. The
* current is averaged over the last four periods.
.options method=trap
* Stack nodes of static gates float at DC at -40 C, where leakage is too small
* to pin them, and the operating point fails without a shunt on every node.
.options rshunt=1e9
.tran 1p {1.5n+7*nval/fin} 0 {min(2p,1/(60*fin))}

.meas tran div_start when v(div)={vdd/2} rise=2
.meas tran div_end   when v(div)={vdd/2} rise=6
.meas tran div_period param='(div_end-div_start)/4'
.meas tran ratio      param='div_period*fin'
.meas tran idd_avg avg i(Vdiv) from={1.5n+3*nval/fin} to={1.5n+7*nval/fin}
.meas tran idd        param='-idd_avg'
.end
