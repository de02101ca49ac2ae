* power_up testbench: bias, VIC and ring started from a vdd ramp
* =============================================================================
* power_up.sp    start of bias_ref, vic and ring from vdd at 0 V
* =============================================================================

.include cells/ring.sp

* Codes as the logic presets them in RESET. RESET is taken to begin when vdd
* reaches 95% (9.5 ns), and the logic releases ring_rst 16 reference cycles
* (64 ns) later. The last 4 ns give the settled swing.
.param band=9 gain=4 tramp=10n trelease=73.5n tstop=90n

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd   vdd   0 pwl(0 0 {tramp} {vdd})

* -----------------------------------------------------------------------------
* Codes and controls
* -----------------------------------------------------------------------------
* Static codes ramp with vdd, as the logic's outputs would, straight onto the
* ports. A high bit follows the ramp and a low bit stays at 0 V.
Vb3   band3    0 pwl(0 0 {tramp} {vdd*(floor(band/8)-2*floor(band/16))})
Vb2   band2    0 pwl(0 0 {tramp} {vdd*(floor(band/4)-2*floor(band/8))})
Vb1   band1    0 pwl(0 0 {tramp} {vdd*(floor(band/2)-2*floor(band/4))})
Vb0   band0    0 pwl(0 0 {tramp} {vdd*(band-2*floor(band/2))})
Vg2   gain2    0 pwl(0 0 {tramp} {vdd*(floor(gain/4)-2*floor(gain/8))})
Vg1   gain1    0 pwl(0 0 {tramp} {vdd*(floor(gain/2)-2*floor(gain/4))})
Vg0   gain0    0 pwl(0 0 {tramp} {vdd*(gain-2*floor(gain/2))})
Ven   en       0 pwl(0 0 {tramp} {vdd})
Vbrst bias_rst 0 pwl(0 0 {tramp} {vdd})
Vforc force    0 pwl(0 0 {tramp} {vdd})
Vlow  low      0 0

* ring_rst follows the ramp and falls at trelease with a 20 ps edge. A kit
* inverter here stopped the ff run with a time step too small at its output.
Vrrst ring_rst 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease+20p} 0)

* -----------------------------------------------------------------------------
* Bias chain and ring
* -----------------------------------------------------------------------------
* As in RESET: force on, sel low, the filter held at the ladder's mid tap.
X20 iref bias_rst vdd 0 bias_ref
X21 lfp lfn inp inn force low low low vdd 0 cal_mux
X22 inp inn gain2 gain1 gain0 band3 band2 band1 band0 iref en bias_rst vbn vdd 0 vic
X23 p0 n0 p1 n1 p2 n2 p3 n3 ring_rst en vbn vbp vdd 0 ring
X24 lfp lfn vdd 0 loop_filter

* -----------------------------------------------------------------------------
* Next stages
* -----------------------------------------------------------------------------
X30 p1 n1 low pre_p pre_n vbp vbn vdd 0 prescaler
X32 p3 n3 en clkp clkn vdd 0 out_buffer
Cop clkp 0 {10f*cscale}
Con clkn 0 {10f*cscale}

* -----------------------------------------------------------------------------
* Run and measure
* -----------------------------------------------------------------------------
* powerup_ns ends with the last 1 ns window after the release whose swing is
* below half the settled one. A dead ring stops the run with an error line.
.options rshunt=1e9

* Only the bias moves between the ramp and the release, so the step is up to
* step_max there. Two window instruments (benches/step_window.va), each with
* one reference edge in the run, hold it to win_ramp over the ramp and to 5 ps
* from the release to the end. A 200 ps step stopped the ff run with a time
* step too small in bias_ref, at 3.7 ns over the ramp and at 29.9 ns after it.
.param step_max=50p win_ramp=20p
.model ramp_window step_window f_ref=1meg t_first=0 hwin={win_ramp}
+ lead=0 trail={tramp+1n}
.model release_window step_window f_ref=1meg t_first={trelease} hwin=5p
+ lead=100p trail={tstop-trelease}
Nramp vdd 0 ramp_window
Nrelease ring_rst 0 release_window
.tran 5p {tstop} 0 {step_max} uic
.control
run
let diff = v(p2)-v(n2)
let vfinal = v(vdd)[length(v(vdd))-1]
let v95 = 0.95*vfinal
meas tran t95 when v(vdd)=$&v95 rise=1
let vhalf = vfinal/2
meas tran trel when v(ring_rst)=$&vhalf fall=1
let tend = time[length(time)-1]
let tsettle = tend - 4e-9
meas tran swing pp diff from=$&tsettle to=$&tend
if swing < 0.05
  echo "error: settled swing below 50 mV, the ring did not start"
end
* The replica holds the differential swing near 0.37 V pp (vco bench, tt), so
* a larger one means the replica loop has not settled.
if swing > 0.6
  echo "error: settled swing above 600 mV, the replica bias is not regulating"
end

let tstart = trel
let a = trel
while a < tsettle
  let b = a + 1e-9
  meas tran window pp diff from=$&a to=$&b
  if window < swing/2
    let tstart = b
  end
  let a = b
end

meas tran tfirst when diff=0 rise=1 from=$&tsettle
meas tran tlast  when diff=0 rise=5 from=$&tsettle
let powerup_ns = (tstart-t95)*1e9
let swing_mv = swing*1e3
let freq_end_ghz = 4/(tlast-tfirst)/1e9
print powerup_ns swing_mv freq_end_ghz
rusage
.endc

.end
