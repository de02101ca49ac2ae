out_buffer testbench: duty cycle, levels and current at 4.75 GHz
* =============================================================================
* out_buffer.sp    duty cycle, levels and current of the output buffer
* =============================================================================

.param fin=4.75g

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Each buffer has its own source, and the loads sit on the bench supply.
Vdd     vdd     0 {vdd}
Von     vdd_on  0 {vdd}
Voff    vdd_off 0 {vdd}

* -----------------------------------------------------------------------------
* Ring bias
* -----------------------------------------------------------------------------
* The diode carries about 16/384 of a ring tail's current, scaled with fin
* (2.6 mA at 4.75 GHz at tt), so vbn sits near where the loop holds it.
Rbias   vdd vbn {2.7k*4.75g/fin*rscale}
Nbias   vbn vbn 0 0 nmos_lvt l=40n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
X1 vbn vbp vref 0 vdd vdd 0 replica_bias

* -----------------------------------------------------------------------------
* Clock
* -----------------------------------------------------------------------------
* A ring stage driven from a sine through 160 Ohm gives the buffer the ring's
* swing, edges and source impedance. The sines start at their peaks because a
* balanced clock at t = 0 leaves the operating point unsolved.
Vckp    ck_srcp 0 sin({vdd-0.11} 0.11 {fin} 0 0 90)
Vckn    ck_srcn 0 sin({vdd-0.11} -0.11 {fin} 0 0 90)
Rckp    ck_srcp ck_inp {160*rscale}
Rckn    ck_srcn ck_inn {160*rscale}
X2 ck_inp ck_inn ckp ckn vbp vbn vdd 0 ring_stage

* -----------------------------------------------------------------------------
* Enables
* -----------------------------------------------------------------------------
Ven_on  en_on_src  0 0
Ven_off en_off_src 0 {vdd}
X3 0 vdd en_on_src  en_on  INVx1_ASAP7_75t_L
X4 0 vdd en_off_src en_off INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Buffers and loads
* -----------------------------------------------------------------------------
* The second buffer is disabled and shares the same clock.
X5 ckp ckn en_on  clkp     clkn     vdd_on  0 out_buffer
X6 ckp ckn en_off clkp_off clkn_off vdd_off 0 out_buffer

C1 clkp     0 {10f*cscale}
C2 clkn     0 {10f*cscale}
C3 clkp_off 0 {10f*cscale}
C4 clkn_off 0 {10f*cscale}
X7  0 vdd clkp     loadp     BUFx4_ASAP7_75t_L
X8  0 vdd clkn     loadn     BUFx4_ASAP7_75t_L
X9  0 vdd clkp_off loadp_off BUFx4_ASAP7_75t_L
X10 0 vdd clkn_off loadn_off BUFx4_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Ten cycles from 2 ns, after the bias has settled.
.options method=trap
* Stack nodes of static gates float at DC at -40 C, where leakage is too small
* to pin them, and the operating point fails without a shunt on every node.
.options rshunt=1e9
.tran 1p {2.2n+12/fin} 0 1p

* The first fall after 2 ns may come before the first rise, so the high time
* is taken to the second fall and folded back into one period.
.meas tran period trig v(clkp) val={vdd/2} rise=1 td=2n targ v(clkp) val={vdd/2} rise=11 td=2n
.meas tran span_p trig v(clkp) val={vdd/2} rise=1 td=2n targ v(clkp) val={vdd/2} fall=2 td=2n
.meas tran span_n trig v(clkn) val={vdd/2} rise=1 td=2n targ v(clkn) val={vdd/2} fall=2 td=2n
.meas tran duty_p param='100*(span_p*10/period-floor(span_p*10/period))'
.meas tran duty_n param='100*(span_n*10/period-floor(span_n*10/period))'
.meas tran clkp_max max v(clkp) from=2n to={2n+10/fin}
.meas tran clkp_min min v(clkp) from=2n to={2n+10/fin}
.meas tran clkn_max max v(clkn) from=2n to={2n+10/fin}
.meas tran clkn_min min v(clkn) from=2n to={2n+10/fin}
.meas tran off_p_max max v(clkp_off) from=2n to={2n+10/fin}
.meas tran off_n_max max v(clkn_off) from=2n to={2n+10/fin}
.meas tran idd_avg avg i(Von) from=2n to={2n+10/fin}
.meas tran idd param='-idd_avg'
.meas tran idd_off_avg avg i(Voff) from=2n to={2n+10/fin}
.meas tran idd_off param='-idd_off_avg'
.end
