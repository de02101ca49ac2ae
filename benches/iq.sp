* iq testbench: I and Q outputs of the ring at a fixed tail bias
* =============================================================================
* iq.sp    ring, prescaler and both output buffers at a fixed vbn
* =============================================================================

.include cells/ring.sp

.param vbn=0.40 t_stop=10n step_max=1p

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
* Vdd feeds the ring and its loads. Vlog feeds the bench's own inverters.
Vdd   vdd   0 {vdd}
Vlog  vlog  0 {vdd}
Vbn   vbn   0 {vbn}
Ven   en    0 {vdd}
Vlow  low   0 0

* -----------------------------------------------------------------------------
* Ring reset
* -----------------------------------------------------------------------------
* As on the vco bench: rst is low through the operating point, high from 0.05
* to 1 ns, then low, so the operating point is taken with the ring free.
Vrst  rstin 0 pulse(0 {vdd} 50p 20p 20p 0.93n 1)
X18 0 vlog rstin rstm  INVx1_ASAP7_75t_L
X19 0 vlog rstm  rst   INVx1_ASAP7_75t_L
Lrst  rstin rst   1

* -----------------------------------------------------------------------------
* Ring and loads
* -----------------------------------------------------------------------------
* As at the top level: the prescaler (dividing by 2) and the Q buffer hang on
* p1 n1, the I buffer and the prescaler's dummy on p3 n3.
X23 p0 n0 p1 n1 p2 n2 p3 n3 rst en vbn vbp vdd 0 ring
X30 p1 n1 low pre_p pre_n vbp vbn vdd 0 prescaler
X31 pre_p pre_n en pre_out vdd 0 cml2cmos
* the counter's clock inputs, 20 fins of each type, as on the vco bench
N1  vdd pre_out vdd vdd pmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
N2  0   pre_out 0   0   nmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
X32 p3 n3 en clkp  clkn  vdd 0 out_buffer
X35 n1 p1 en clkqp clkqn vdd 0 out_buffer
X36 p3 n3 vbp vbn vdd 0 clock_load

* Output loads: 10 fF and a kit BUFx4 on each side of I and Q
Cop  clkp  0 {10f*cscale}
Con  clkn  0 {10f*cscale}
Coqp clkqp 0 {10f*cscale}
Coqn clkqn 0 {10f*cscale}
X33 0 vlog clkp  clkp_load  BUFx4_ASAP7_75t_L
X34 0 vlog clkn  clkn_load  BUFx4_ASAP7_75t_L
X37 0 vlog clkqp clkqp_load BUFx4_ASAP7_75t_L
X38 0 vlog clkqn clkqn_load BUFx4_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Run and measure
* -----------------------------------------------------------------------------
.options rshunt=1e9
.tran 1p {t_stop} 0 {min(step_max, step_max*cscale)}
.meas tran tfirst when v(p2)=v(n2) rise=1  td=3n
.meas tran tlast  when v(p2)=v(n2) rise=11 td=3n
.meas tran freq   param='10/(tlast-tfirst)'

.control
set wr_singlescale
set wr_vecnames
run
wrdata iq.data v(clkp) v(clkn) v(clkqp) v(clkqn) v(p3) v(n3) v(p1) v(n1)
rusage
.endc

.end
