* wake testbench: ring tail current from standby back to its level
* =============================================================================
* wake.sp    bias chain and ring tails through 10 us of standby
* =============================================================================

* N = 12 at tt (3.0 GHz). vtail is the ring's mean tail-node level on the vco
* bench at tt. en is high for tsettle, low for tstandby (at least 100 ns, for
* the step grid), and high again for tafter.
.param vd=-0.016 band=3 gain=4 vtail=0.387
.param tsettle=1u tstandby=10u tafter=3u
.param t_sleep={tsettle} t_wake={tsettle+tstandby}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Vvic feeds the VIC alone, for its standby current. Vlog feeds the bench's
* own inverters.
Vdd   vdd    0 {vdd}
Vvic  vddvic 0 {vdd}
Vlog  vlog   0 {vdd}

* -----------------------------------------------------------------------------
* Codes
* -----------------------------------------------------------------------------
* Static codes straight onto the ports. en is squared up by a kit inverter
* pair, so it has the edges of a logic output.
Vb3   band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb2   band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1   band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0   band0 0 {vdd*(band-2*floor(band/2))}
Vg2   gain2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
Vg1   gain1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
Vg0   gain0 0 {vdd*(gain-2*floor(gain/2))}
Vlow  low   0 0

Ven   enin  0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep+100p} 0 {t_wake} 0 {t_wake+100p} {vdd})
X1 0 vlog enin enm INVx1_ASAP7_75t_L
X2 0 vlog enm  en  INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Control voltage
* -----------------------------------------------------------------------------
* Filter nodes at vdd/2 plus and minus vd/2, each behind the filter's 4.7k
Vlfp  lfpin 0 {vdd/2+vd/2}
Vlfn  lfnin 0 {vdd/2-vd/2}
Rlfp  lfpin lfp {4.7k*rscale}
Rlfn  lfnin lfn {4.7k*rscale}

* -----------------------------------------------------------------------------
* Bias chain
* -----------------------------------------------------------------------------
X20 iref low vdd 0 bias_ref
X21 lfp lfn inp inn low low low low vdd 0 cal_mux
X22 inp inn gain2 gain1 gain0 band3 band2 band1 band0 iref en low vbn vddvic 0 vic

* -----------------------------------------------------------------------------
* Loads on vbn
* -----------------------------------------------------------------------------
* No ring runs here. vbn carries the tails alone, every one that hangs on it
* at the top level, with their drains held at vtail: the four ring tails,
* the replica's tail, and the prescaler's six tails.
Nring  tails vbn 0 0 nmos_lvt l=40n nfin=1536 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1536),1)}
Nrepl  tails vbn 0 0 nmos_lvt l=40n nfin=768 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(768),1)}
Npre   tails vbn 0 0 nmos_lvt l=40n nfin=154 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(154),1)}
Vtails tails 0 {vtail}

* -----------------------------------------------------------------------------
* Probe tail
* -----------------------------------------------------------------------------
* A copy of one ring tail with its drain held at vtail
Nprobe ptail vbn 0 0 nmos_lvt l=40n nfin=384 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(384),1)}
Vprobe phold ptail 0
Vhold  phold 0 {vtail}

* -----------------------------------------------------------------------------
* Step grid
* -----------------------------------------------------------------------------
* Time points whose spacing doubles away from each edge of en, so the step
* is fine at the edges and grows to 20 ns between them. Without the grid the
* run stopped with a time step too small in the first kit inverter, because
* a 20 ns step ran straight into the edge.
Vgrid grid 0 pwl(0 0
+ {t_sleep-40.96n} 0 {t_sleep-20.48n} 1m {t_sleep-10.24n} 0 {t_sleep-5.12n} 1m {t_sleep-2.56n} 0
+ {t_sleep-1.28n} 1m {t_sleep-0.64n} 0 {t_sleep-0.32n} 1m {t_sleep-0.16n} 0 {t_sleep-0.08n} 1m
+ {t_sleep-0.04n} 0 {t_sleep-0.02n} 1m {t_sleep-0.01n} 0 {t_sleep} 1m {t_sleep+0.01n} 0
+ {t_sleep+0.02n} 1m {t_sleep+0.03n} 0 {t_sleep+0.04n} 1m {t_sleep+0.05n} 0 {t_sleep+0.06n} 1m
+ {t_sleep+0.07n} 0 {t_sleep+0.08n} 1m {t_sleep+0.09n} 0 {t_sleep+0.10n} 1m {t_sleep+0.11n} 0
+ {t_sleep+0.12n} 1m {t_sleep+0.13n} 0 {t_sleep+0.14n} 1m {t_sleep+0.15n} 0 {t_sleep+0.16n} 1m
+ {t_sleep+0.17n} 0 {t_sleep+0.18n} 1m {t_sleep+0.19n} 0 {t_sleep+0.20n} 1m {t_sleep+0.32n} 0
+ {t_sleep+0.48n} 1m {t_sleep+0.64n} 0 {t_sleep+0.96n} 1m {t_sleep+1.28n} 0 {t_sleep+1.92n} 1m
+ {t_sleep+2.56n} 0 {t_sleep+3.84n} 1m {t_sleep+5.12n} 0 {t_sleep+7.68n} 1m {t_sleep+10.24n} 0
+ {t_sleep+15.36n} 1m {t_sleep+20.48n} 0 {t_sleep+30.72n} 1m {t_sleep+40.96n} 0 {t_wake-40.96n} 0
+ {t_wake-20.48n} 1m {t_wake-10.24n} 0 {t_wake-5.12n} 1m {t_wake-2.56n} 0 {t_wake-1.28n} 1m
+ {t_wake-0.64n} 0 {t_wake-0.32n} 1m {t_wake-0.16n} 0 {t_wake-0.08n} 1m {t_wake-0.04n} 0
+ {t_wake-0.02n} 1m {t_wake-0.01n} 0 {t_wake} 1m {t_wake+0.01n} 0 {t_wake+0.02n} 1m
+ {t_wake+0.03n} 0 {t_wake+0.04n} 1m {t_wake+0.05n} 0 {t_wake+0.06n} 1m {t_wake+0.07n} 0
+ {t_wake+0.08n} 1m {t_wake+0.09n} 0 {t_wake+0.10n} 1m {t_wake+0.11n} 0 {t_wake+0.12n} 1m
+ {t_wake+0.13n} 0 {t_wake+0.14n} 1m {t_wake+0.15n} 0 {t_wake+0.16n} 1m {t_wake+0.17n} 0
+ {t_wake+0.18n} 1m {t_wake+0.19n} 0 {t_wake+0.20n} 1m {t_wake+0.32n} 0 {t_wake+0.48n} 1m
+ {t_wake+0.64n} 0 {t_wake+0.96n} 1m {t_wake+1.28n} 0 {t_wake+1.92n} 1m {t_wake+2.56n} 0
+ {t_wake+3.84n} 1m {t_wake+5.12n} 0 {t_wake+7.68n} 1m {t_wake+10.24n} 0 {t_wake+15.36n} 1m
+ {t_wake+20.48n} 0 {t_wake+30.72n} 1m {t_wake+40.96n} 0)
Rgrid grid 0 1k

* -----------------------------------------------------------------------------
* Run and measure
* -----------------------------------------------------------------------------
* rshunt gives the stack nodes of static gates a path at DC, as on the vco
* bench.
.options rshunt=1e9
.tran 1n {tsettle+tstandby+tafter} 0 20n
.control
run
let vhalf = v(vlog)[0]/2
let ip = i(Vprobe)
let failed = 0

* edges and levels
* A failed meas keeps its old value, so each one starts from a mark that no
* result can take.
let sleep_edge = -1
let wake_edge = -1
meas tran sleep_edge when v(en)=$&vhalf fall=1
meas tran wake_edge  when v(en)=$&vhalf rise=1
if sleep_edge < 0 or wake_edge < 0
  echo "error: no sleep or wake edge on en"
  let failed = 1
end

let window = sleep_edge - 100e-9
let ibefore = -1
meas tran ibefore avg i(Vprobe) from=$&window to=$&sleep_edge
let window = wake_edge - 1e-6
let istandby = -1
let isupply = 1
meas tran istandby avg i(Vprobe) from=$&window to=$&wake_edge
meas tran isupply  avg i(Vvic)   from=$&window to=$&wake_edge
let window = sleep_edge - 10e-9
let pfilt_before = -1
let pfilt_wake = -1
meas tran pfilt_before find v(x22.pfilt) at=$&window
meas tran pfilt_wake   find v(x22.pfilt) at=$&wake_edge
if ibefore <= 0 or istandby < -0.5 or isupply > 0.5 or pfilt_before < 0 or pfilt_wake < 0
  echo "error: a level before or in standby was not measured"
  let failed = 1
end
if istandby > 0.01*ibefore
  echo "error: the probe tail carries over 1% of its current in standby"
  let failed = 1
end

* return to within 1%
* The last time point outside the band is found on the vectors. The current
* stays inside after it, so the last crossing of that side's band edge is
* the entry, which meas interpolates.
let low_edge = 0.99*ibefore
let high_edge = 1.01*ibefore
let outside = ((ip lt low_edge) or (ip gt high_edge)) and (time gt wake_edge)
let last_out = vecmax(outside*time)
let tend = time[length(time)-1]
if last_out <= wake_edge
  echo "error: the probe current was within 1% at the wake edge"
  let failed = 1
end
if last_out >= tend
  echo "error: the probe current is not within 1% by the end of the run"
  let failed = 1
end
let iout = -1
meas tran iout find i(Vprobe) at=$&last_out
let band_edge = high_edge
if iout < ibefore
  let band_edge = low_edge
end
let entry = -1
meas tran entry when i(Vprobe)=$&band_edge cross=last
if entry < last_out
  echo "error: the entry into the 1% band was not found"
  let failed = 1
end

if failed eq 0
  let wake_us = (entry - wake_edge)*1e6
  let itail_before_ma = ibefore*1e3
  let itail_end_ma = ip[length(ip)-1]*1e3
  let itail_standby_ua = istandby*1e6
  let vic_standby_ua = -isupply*1e6
  let pfilt_move_mv = (pfilt_wake - pfilt_before)*1e3
  print wake_us itail_before_ma itail_end_ma itail_standby_ua vic_standby_ua pfilt_move_mv
end
rusage
.endc

.end
