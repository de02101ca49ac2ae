divider testbench: prescaler, cml2cmos and counter from a ring-stage clock
* =============================================================================
* divider.sp    cycle count of every divided period
* =============================================================================

.param fin=4.75g
.param nval=19
* 16/192 of itail is close to what the 16-fin diode takes as a copy of a
* 384-fin ring tail (2.6 mA at 4.75 GHz at tt); it is used only without vbias
.param itail={1.4m*fin/4.75g} vbias=0 step_scale=1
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
* The 16-fin diode takes a ring tail's current density, so vbn and the
* replica's vbp sit where the loop holds them at fin.
* With vbias set, the runner gives vbn itself, as the vco bench measured it
* at that frequency, through the diode's own resistance (about 1/gm).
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

* released after 1 ns
Vrst    rst_src 0 pwl(0 0 1n 0 1.03n {vdd})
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
* The first rising edge of div comes within N input cycles of the reset and
* closes the start-up, so edges 1 to 5 bound four whole periods. The input
* clock is an exact sine, so a period times fin is its count of input cycles.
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
* levels (rst is tied low here).
.nodeset v(x1.rstb)={vdd} v(x1.rstd)=0
* Steps of 5 ps ended the run at 3 GHz with a time step too small where many
* counter gates switch at once, so the step is held to 2.5 ps below 8 GHz.
.tran 1p {1.5n+5*nval/fin} 0 {min(2.5p,1/(50*fin))*step_scale}

.meas tran edge1 when v(div)={vdd/2} rise=1
.meas tran edge2 when v(div)={vdd/2} rise=2
.meas tran edge3 when v(div)={vdd/2} rise=3
.meas tran edge4 when v(div)={vdd/2} rise=4
.meas tran edge5 when v(div)={vdd/2} rise=5

.meas tran cycles1   param='(edge2-edge1)*fin'
.meas tran cycles2   param='(edge3-edge2)*fin'
.meas tran cycles3   param='(edge4-edge3)*fin'
.meas tran cycles4   param='(edge5-edge4)*fin'
.meas tran periods   param='4'
.meas tran miscounts param='min(1,floor(abs(cycles1-nval)+0.5))+min(1,floor(abs(cycles2-nval)+0.5))+min(1,floor(abs(cycles3-nval)+0.5))+min(1,floor(abs(cycles4-nval)+0.5))'
.meas tran ratio     param='(edge5-edge1)*fin/4'

* latency: from the last rising clock crossing before a div edge
.meas tran tclk       when v(ckp)=v(ckn) rise=1 td=1.5n
.meas tran latency_ps param='((edge2-tclk)*fin-floor((edge2-tclk)*fin))/fin*1e12'

.meas tran idd_avg avg i(Vdiv) from={1.5n+nval/fin} to={1.5n+5*nval/fin}
.meas tran idd     param='-idd_avg'
.end
