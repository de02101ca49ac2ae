* ring_bias testbench: ring frequency against its tail bias
* =============================================================================
* ring_bias.sp    ring, replica and next stages on a set tail current
* =============================================================================

.include cells/ring.sp

.param itail=1.4m diode_fins=12 diode_ratio=16 t_stop=12.5n

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vlog  vlog  0 {vdd}

* -----------------------------------------------------------------------------
* Tail bias
* -----------------------------------------------------------------------------
* A copy of the VIC's output diode carries one tail's current over the copy
* ratio, so vbn sees the same source impedance as in the oscillator.
Ibias vdd vbn {itail/diode_ratio}
Ndiode vbn vbn 0 0 nmos_lvt l=40n nfin={diode_fins} delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(diode_fins),1)}
Cvbn  vbn 0 {cwire}

* -----------------------------------------------------------------------------
* Ring reset
* -----------------------------------------------------------------------------
* rst is low through the operating point, high from 0.05 to 1 ns, then low,
* as in the vco bench: the operating point is taken with the ring free.
Vrst  rstin 0 pulse(0 {vdd} 50p 20p 20p 0.93n 1)
X1 0 vlog rstin rstm INVx1_ASAP7_75t_L
X2 0 vlog rstm  rst  INVx1_ASAP7_75t_L
X3 0 vlog rstm  low  INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Ring and next stages
* -----------------------------------------------------------------------------
X10 p0 n0 p1 n1 p2 n2 p3 n3 rst vbn vbp vdd 0 ring
X11 p1 n1 low pre_p pre_n vbp vbn vdd 0 prescaler
X12 pre_p pre_n pre_out vdd 0 cml2cmos
* the counter's clock inputs
N1  vdd pre_out vdd vdd pmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
N2  0   pre_out 0   0   nmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
X13 p3 n3 vlog clkp clkn vdd 0 out_buffer
Cop clkp 0 {10f*cscale}
Con clkn 0 {10f*cscale}
X14 0 vlog clkp clkp_load BUFx4_ASAP7_75t_L
X15 0 vlog clkn clkn_load BUFx4_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Run and measure
* -----------------------------------------------------------------------------
* 10 whole cycles of stage 2 after 2.5 ns of start-up; the runner sets
* t_stop from the expected frequency.
.options rshunt=1e9
.tran 1p {t_stop} 0 2p
.meas tran tfirst  when v(p2)=v(n2) rise=1  td=2.5n
.meas tran tlast   when v(p2)=v(n2) rise=11 td=2.5n
.meas tran freq    param='10/(tlast-tfirst)'
.meas tran vbn_avg avg v(vbn) from=2.5n
.meas tran swing   pp v(p2) from=2.5n

.end
