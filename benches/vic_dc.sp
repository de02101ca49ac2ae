* vic_dc testbench: tail bias over band, gain and Vd
* =============================================================================
* vic_dc.sp    VIC output over every code and Vd, DC
* =============================================================================

.param band=0 gain=0

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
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

* DC hold of the codes, as on the vco bench
Lb3   b3in  band3 1
Lb2   b2in  band2 1
Lb1   b1in  band1 1
Lb0   b0in  band0 1
Lg2   g2in  gain2 1
Lg1   g1in  gain1 1
Lg0   g0in  gain0 1
Len   hiin  en    1
Llow  low   0     1

* -----------------------------------------------------------------------------
* Control voltage
* -----------------------------------------------------------------------------
* Vdiff is swept; the two sides sit at vdd/2 plus and minus half of it,
* each behind the filter's 4.7k.
Vdiff diff  0 0
Blfp  lfpin 0 v = vdd/2+v(diff)/2
Blfn  lfnin 0 v = vdd/2-v(diff)/2
Rlfp  lfpin lfp {4.7k*rscale}
Rlfn  lfnin lfn {4.7k*rscale}

* -----------------------------------------------------------------------------
* Bias, mux and converter
* -----------------------------------------------------------------------------
* Only gates hang on vbn, so its DC level is the converter's alone.
X20 iref iref_cp low vdd 0 bias_ref
X21 lfp lfn inp inn low low low low vdd 0 cal_mux
X22 inp inn gain2 gain1 gain0 band3 band2 band1 band0 iref en low vbn vdd 0 vic

.options rshunt=1e9

* The runner appends the sweep over every code.
.end
