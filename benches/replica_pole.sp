* replica_pole testbench: ring frequency response to a step of Vd
* =============================================================================
* replica_pole.sp    frequency step response through VIC and replica
* =============================================================================

.include cells/ring.sp

.param band=9 gain=4 vdstart=-0.05 vdstop=0.05 tstep=5.5n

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

* -----------------------------------------------------------------------------
* Control voltage
* -----------------------------------------------------------------------------
* Vd steps from vdstart to vdstop at tstep, each side behind the filter's 4.7k
Vlfp  lfpin 0 pwl(0 {vdd/2+vdstart/2} {tstep} {vdd/2+vdstart/2} {tstep+10p} {vdd/2+vdstop/2})
Vlfn  lfnin 0 pwl(0 {vdd/2-vdstart/2} {tstep} {vdd/2-vdstart/2} {tstep+10p} {vdd/2-vdstop/2})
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
* As at the top level: the prescaler (dividing by 2) hangs on p1 n1 and the I
* output buffer on p3 n3.
X30 p1 n1 low pre_p pre_n vbp vbn vdd 0 prescaler
X31 pre_p pre_n en pre_out vdd 0 cml2cmos
* The counter's clock inputs, 20 fins of each type. Left bare, pre_out
* rises past vdd at ff and the run stops with a time step too small.
N1  vdd pre_out vdd vdd pmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
N2  0   pre_out 0   0   nmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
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
* The time constant is the phase the ring loses against an instant step,
* divided by the frequency step: tau = (f1*t - cycles)/(f1 - f0), counted
* from a crossing before the step to one 6.5 ns after it. For several poles
* this is the sum of their time constants, so pole_mhz is a lower bound for
* the dominant one. The step time below must match tstep (plus half the edge).
.options rshunt=1e9
.tran 1p 16n 0 2p

.control
run
let tstep = 5.505e-9
let vdstep = 0.1

* frequency before the step
meas tran ta when v(p2)=v(n2) rise=1 td=2.5n
meas tran tb when v(p2)=v(n2) rise=7 td=2.5n
if tb ge tstep
  echo "error: the window before the step reaches the step"
end
let f0 = 6/(tb-ta)

* frequency after the step
let k1 = floor(f0*(tstep+6.5e-9-ta)) + 1
let k2 = k1 + 12
meas tran tk1 when v(p2)=v(n2) rise=$&k1 td=2.5n
meas tran tk2 when v(p2)=v(n2) rise=$&k2 td=2.5n
let f1 = 12/(tk2-tk1)

* phase lag and pole
let tau_ps   = 1e12*(f0*(tstep-ta) + f1*(tk1-tstep) - (k1-1))/(f1-f0)
let pole_mhz = 1e6/(2*pi*tau_ps)
let f0_ghz   = f0/1e9
let f1_ghz   = f1/1e9
let kvco_ghz = (f1-f0)/vdstep/1e9
print f0_ghz f1_ghz kvco_ghz tau_ps pole_mhz

* run.py looks for the end of the run in the log
rusage all
.endc

.end
