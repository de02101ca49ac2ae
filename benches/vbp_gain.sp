* vbp_gain testbench: ring frequency at a set vbp and vbn
* =============================================================================
* vbp_gain.sp    ring frequency against its load gate level
* =============================================================================

* vbn=0.3968 vbp=0.2113 is N = 19 (4.75 GHz) at tt, with vbp where the
* replica puts it at that vbn (benches/replica_noise.sp).
.param vbn=0.3968 vbp=0.2113 t_stop=7n

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
* vbn and vbp come from plain sources, so that the run gives the ring's own
* frequency at each. Vlog feeds the bench's own inverters.
Vdd   vdd   0 {vdd}
Vlog  vlog  0 {vdd}
Vbn   vbn   0 {vbn}
Vbp   vbp   0 {vbp}

* -----------------------------------------------------------------------------
* Controls
* -----------------------------------------------------------------------------
Vlow  lowin 0 0
Vhigh hiin  0 {vdd}
X15 0 vlog hiin  lowm  INVx1_ASAP7_75t_L
X16 0 vlog lowm  en    INVx1_ASAP7_75t_L
X17 0 vlog hiin  low   INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Ring reset
* -----------------------------------------------------------------------------
* rst is low through the operating point, high from 0.05 to 1 ns, then low,
* as on the vco bench.
Vrst  rstin 0 pulse(0 {vdd} 50p 20p 20p 0.93n 1)
X18 0 vlog rstin rstm  INVx1_ASAP7_75t_L
X19 0 vlog rstm  rst   INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Ring
* -----------------------------------------------------------------------------
* The stages, start switch and dummy loads of cells/ring.sp, without the
* replica bias
X0 n3 p3 p0 n0 vbp vbn vdd 0 ring_stage
X1 p0 n0 p1 n1 vbp vbn vdd 0 ring_stage
X2 p1 n1 p2 n2 vbp vbn vdd 0 ring_stage
X3 p2 n2 p3 n3 vbp vbn vdd 0 ring_stage
X5 p0 n0 rst vdd 0 ring_start

N1  0  p0  0   0   nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
N2  0  n0  0   0   nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
N3  0  p2  0   0   nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
N4  0  n2  0   0   nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
N5  p2 vdd vdd vdd pmos_lvt l=20n nfin=96 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}
N6  n2 vdd vdd vdd pmos_lvt l=20n nfin=96 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}
N9  p2 0   0   0   nmos_lvt l=20n nfin=48 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}
N10 n2 0   0   0   nmos_lvt l=20n nfin=48 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}

C1 p0 0 {cwire}
C2 n0 0 {cwire}
C3 p1 0 {cwire}
C4 n1 0 {cwire}
C5 p2 0 {cwire}
C6 n2 0 {cwire}
C7 p3 0 {cwire}
C8 n3 0 {cwire}

* -----------------------------------------------------------------------------
* Next stages
* -----------------------------------------------------------------------------
* As on the vco bench, so that the frequency compares with it
X30 p1 n1 low pre_p pre_n vbp vbn vdd 0 prescaler
X31 pre_p pre_n en pre_out vdd 0 cml2cmos
N7  vdd pre_out vdd vdd pmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
N8  0   pre_out 0   0   nmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
X32 p3 n3 en clkp clkn vdd 0 out_buffer
Cop clkp 0 {10f*cscale}
Con clkn 0 {10f*cscale}
X33 0 vlog clkp clkp_load BUFx4_ASAP7_75t_L
X34 0 vlog clkn clkn_load BUFx4_ASAP7_75t_L
* The Q buffer on p1 n1, crossed, and the prescaler's dummy on p3 n3
X35 n1 p1 en clkqp clkqn vdd 0 out_buffer
X36 p3 n3 vbp vbn vdd 0 clock_load
Coqp clkqp 0 {10f*cscale}
Coqn clkqn 0 {10f*cscale}
X37 0 vlog clkqp clkqp_load BUFx4_ASAP7_75t_L
X38 0 vlog clkqn clkqn_load BUFx4_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Run and measure
* -----------------------------------------------------------------------------
* The step is fixed at 4 ps, 50 a cycle at 5 GHz, so two runs a few mV of vbp
* apart share their time grid errors. freq counts 8 cycles of stage 2 after
* 3 ns, and t_stop must leave room for them at the slowest vbn.
.options rshunt=1e9
.tran 1p {t_stop} 0 4p
.meas tran tfirst when v(p2)=v(n2) rise=1 td=3n
.meas tran tlast  when v(p2)=v(n2) rise=9 td=3n
.meas tran freq   param='8/(tlast-tfirst)'
.meas tran swing  pp v(p2) from=3n
.meas tran isup   avg i(Vdd) from=3n
.meas tran idd    param='-isup'

.end
