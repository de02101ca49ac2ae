* vco testbench: preset-band tuning point, Vd to frequency
* =============================================================================
* vco.sp    ring, VIC, mux and reference from Vd to frequency
* =============================================================================

.include cells/ring.sp

.param vd=0 band=8 gain=4 t_stop=13.5n q_on=1 step_max=3p

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Vdd feeds the IP alone. Vlog feeds the bench's own inverters.
Vdd   vdd   0 {vdd}
Vlog  vlog  0 {vdd}

* -----------------------------------------------------------------------------
* Codes
* -----------------------------------------------------------------------------
* Each bit is a DC level squared up by a kit inverter pair.
Vb3   b3in  0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb2   b2in  0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1   b1in  0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0   b0in  0 {vdd*(band-2*floor(band/2))}
Vg2   g2in  0 {vdd*(floor(gain/4)-2*floor(gain/8))}
Vg1   g1in  0 {vdd*(floor(gain/2)-2*floor(gain/4))}
Vg0   g0in  0 {vdd*(gain-2*floor(gain/2))}
Vlow  lowin 0 0
Vhigh hiin  0 {vdd}
Vq    qin   0 {vdd*q_on}

X1  0 vlog b3in  b3m   INVx1_ASAP7_75t_L
X2  0 vlog b3m   band3 INVx1_ASAP7_75t_L
X3  0 vlog b2in  b2m   INVx1_ASAP7_75t_L
X4  0 vlog b2m   band2 INVx1_ASAP7_75t_L
X5  0 vlog b1in  b1m   INVx1_ASAP7_75t_L
X6  0 vlog b1m   band1 INVx1_ASAP7_75t_L
X7  0 vlog b0in  b0m   INVx1_ASAP7_75t_L
X8  0 vlog b0m   band0 INVx1_ASAP7_75t_L
X9  0 vlog g2in  g2m   INVx1_ASAP7_75t_L
X10 0 vlog g2m   gain2 INVx1_ASAP7_75t_L
X11 0 vlog g1in  g1m   INVx1_ASAP7_75t_L
X12 0 vlog g1m   gain1 INVx1_ASAP7_75t_L
X13 0 vlog g0in  g0m   INVx1_ASAP7_75t_L
X14 0 vlog g0m   gain0 INVx1_ASAP7_75t_L
X15 0 vlog hiin  lowm  INVx1_ASAP7_75t_L
X16 0 vlog lowm  en    INVx1_ASAP7_75t_L
X17 0 vlog hiin  low   INVx1_ASAP7_75t_L
X24 0 vlog qin   qm    INVx1_ASAP7_75t_L
X25 0 vlog qm    en_q  INVx1_ASAP7_75t_L

* DC hold of the codes
* Each code also reaches its node from its level through 1 H, a short in the
* operating point and open to the run's edges. At ss and -40 C the kit
* inverters' outputs are soft, and with them alone the operating point of
* some bands ended in NaN (doc/notes/crossings.md, section 3). The inverters
* drive the codes through the run.
Lb3   b3in  band3 1
Lb2   b2in  band2 1
Lb1   b1in  band1 1
Lb0   b0in  band0 1
Lg2   g2in  gain2 1
Lg1   g1in  gain1 1
Lg0   g0in  gain0 1
Len   hiin  en    1
Lq    qin   en_q  1
Llow  lowin low   1

* -----------------------------------------------------------------------------
* Ring reset
* -----------------------------------------------------------------------------
* rst is low through the operating point, high from 0.05 to 1 ns, then low.
* The operating point must be taken with the ring free. Held by ring_start,
* the ring stands within a few mV of balance and leaves the prescaler and
* out_buffer latches near their trip points, where Newton fails at some
* corners and bands. The transient reaches the reset state on its own.
Vrst  rstin 0 pulse(0 {vdd} 50p 20p 20p 0.93n 1)
X18 0 vlog rstin rstm  INVx1_ASAP7_75t_L
X19 0 vlog rstm  rst   INVx1_ASAP7_75t_L
Lrst  rstin rst   1

* -----------------------------------------------------------------------------
* Control voltage
* -----------------------------------------------------------------------------
* Two levels at vdd/2 plus and minus vd/2, each behind the filter's 4.7k
Vlfp  lfpin 0 {vdd/2+vd/2}
Vlfn  lfnin 0 {vdd/2-vd/2}
Rlfp  lfpin lfp {4.7k*rscale}
Rlfn  lfnin lfn {4.7k*rscale}

* -----------------------------------------------------------------------------
* Oscillator
* -----------------------------------------------------------------------------
X20 iref iref_cp low vdd 0 bias_ref
X21 lfp lfn inp inn low low low low vdd 0 cal_mux
X22 inp inn gain2 gain1 gain0 band3 band2 band1 band0 iref en low vbn vdd 0 vic
X23 p0 n0 p1 n1 p2 n2 p3 n3 rst en vbn vbp vdd 0 ring

* -----------------------------------------------------------------------------
* Next stages
* -----------------------------------------------------------------------------
* As at the top level: the prescaler (dividing by 2) and the Q buffer hang on
* p1 n1, the I buffer and the prescaler's dummy on p3 n3. q_on=0 turns the Q
* buffer off.
X30 p1 n1 low pre_p pre_n vbp vbn vdd 0 prescaler
X31 pre_p pre_n en pre_out vdd 0 cml2cmos
* The counter's clock inputs, 20 fins of each type. Left bare, pre_out
* rises past vdd at ff and the run stops with a time step too small.
N1  vdd pre_out vdd vdd pmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
N2  0   pre_out 0   0   nmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
X32 p3 n3 en clkp clkn vdd 0 out_buffer
X35 n1 p1 en_q clkqp clkqn vdd 0 out_buffer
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
* 10 whole cycles of stage 2 after 3 ns, so band 0 at gain 0 and Vd = -0.3 V
* (1.33 GHz on this bench at ff) still fits the window of the default
* t_stop; runs near a known frequency set a shorter one.
* rshunt gives the stack nodes of static gates a path at DC, without which
* some bands have no operating point.
.options rshunt=1e9
* step_max 3 ps, with the corner's capacitance scale below that as in the loop deck:
* against 2 ps it moved band 0 by -0.01% and band 8 by -0.05% at tt, and
* band 8 took 65 s against 98 s (the 3 ps run beside two others, the 2 ps run
* alone, so the saving is if anything larger). 4 ps moved band 8 by -0.12%
* and band 15 by -0.21%. The I/Q runs set a finer step (model/run.py).
.tran 1p {t_stop} 0 {min(step_max, step_max*cscale)}
.meas tran tfirst when v(p2)=v(n2) rise=1  td=3n
.meas tran tlast  when v(p2)=v(n2) rise=11 td=3n
.meas tran freq   param='10/(tlast-tfirst)'
.meas tran swing  pp v(p2) from=3n
.meas tran vbn_avg avg v(vbn) from=3n
.meas tran vbp_avg avg v(vbp) from=3n
.meas tran isup   avg i(Vdd) from=3n
.meas tran idd    param='-isup'

.end
