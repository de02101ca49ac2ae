* power_up testbench: bias, VIC and ring started from a vdd ramp
* =============================================================================
* power_up.sp    start of bias_ref, vic and ring from vdd at 0 V
* =============================================================================

.include cells/ring.sp

* Codes as the logic presets them in RESET. RESET is taken to begin when vdd
* reaches 95% (9.5 ns). The logic releases ring_rst 16 reference cycles
* (64 ns) later and bias_rst at the end of RESET, 256 ns after its start,
* where BAND starts counting. The run goes on for t_after past that edge.
.param band=9 gain=4 tramp=10n
.param trelease={0.95*tramp+64n} t_band={0.95*tramp+256n} t_after=8n
.param tstop={t_band+t_after}

* settled=1 gives the released state for the operating point and the
* reference run: vdd and the codes at their levels, bias_rst low, and
* ring_rst low except for a kick from 50 ps to 1 ns.
.param settled=0 t_ref=10n

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd   vdd   0 pwl(0 {settled*vdd} {tramp} {vdd})

* -----------------------------------------------------------------------------
* Codes and controls
* -----------------------------------------------------------------------------
* Static codes ramp with vdd, as the logic's outputs would, straight onto the
* ports. A high bit follows the ramp and a low bit stays at 0 V.
.param b3={vdd*(floor(band/8)-2*floor(band/16))} b2={vdd*(floor(band/4)-2*floor(band/8))}
.param b1={vdd*(floor(band/2)-2*floor(band/4))}  b0={vdd*(band-2*floor(band/2))}
.param g2={vdd*(floor(gain/4)-2*floor(gain/8))}  g1={vdd*(floor(gain/2)-2*floor(gain/4))}
.param g0={vdd*(gain-2*floor(gain/2))}
Vb3   band3    0 pwl(0 {settled*b3} {tramp} {b3})
Vb2   band2    0 pwl(0 {settled*b2} {tramp} {b2})
Vb1   band1    0 pwl(0 {settled*b1} {tramp} {b1})
Vb0   band0    0 pwl(0 {settled*b0} {tramp} {b0})
Vg2   gain2    0 pwl(0 {settled*g2} {tramp} {g2})
Vg1   gain1    0 pwl(0 {settled*g1} {tramp} {g1})
Vg0   gain0    0 pwl(0 {settled*g0} {tramp} {g0})
Ven   en       0 pwl(0 {settled*vdd} {tramp} {vdd})
Vforc force    0 pwl(0 {settled*vdd} {tramp} {vdd})
Vlow  low      0 0

* bias_rst follows the ramp and falls at t_band with a 20 ps edge.
Vbrst bias_rst 0 pwl(0 0 {tramp} {(1-settled)*vdd} {t_band} {(1-settled)*vdd} {t_band+20p} 0)

* ring_rst follows the ramp and falls at trelease with a 20 ps edge. A kit
* inverter here stopped the ff run with a time step too small at its output.
* In the released state it is the kick alone.
Vrrst ring_rst rr_kick pwl(0 0 {tramp} {(1-settled)*vdd} {trelease} {(1-settled)*vdd} {trelease+20p} 0)
Vkick rr_kick  0       pwl(0 0 50p 0 70p {settled*vdd} 1n {settled*vdd} 1.02n 0)

* -----------------------------------------------------------------------------
* Bias chain and ring
* -----------------------------------------------------------------------------
* As in RESET: force on, sel low, the filter held at the ladder's mid tap.
X20 iref iref_cp bias_rst vdd 0 bias_ref
X21 lfp lfn inp inn force low low low vdd 0 cal_mux
X22 inp inn gain2 gain1 gain0 band3 band2 band1 band0 iref en bias_rst vbn vdd 0 vic
X23 p0 n0 p1 n1 p2 n2 p3 n3 ring_rst en vbn vbp vdd 0 ring
X24 lfp lfn vdd 0 loop_filter

* -----------------------------------------------------------------------------
* Next stages
* -----------------------------------------------------------------------------
* As at the top level, with the Q buffer enabled with en
X30 p1 n1 low pre_p pre_n vbp vbn vdd 0 prescaler
X32 p3 n3 en clkp clkn vdd 0 out_buffer
X33 n1 p1 en clkqp clkqn vdd 0 out_buffer
X34 p3 n3 vbp vbn vdd 0 clock_load
Cop  clkp  0 {10f*cscale}
Con  clkn  0 {10f*cscale}
Coqp clkqp 0 {10f*cscale}
Coqn clkqn 0 {10f*cscale}

* -----------------------------------------------------------------------------
* Time steps
* -----------------------------------------------------------------------------
* Only the bias moves between the ramp and the release, so the step is up to
* step_max there. Two window instruments (benches/step_window.va), each with
* one reference edge in the run, hold it to win_ramp over the ramp and to
* step_ring from the release to the end. A 200 ps step stopped the ff run
* with a time step too small in bias_ref, at 3.7 ns over the ramp and at
* 29.9 ns after it. Once the Q buffer hung on the ring, a 50 ps step stopped
* the tt run at 26.8 ns in bias_ref, and a 20 ps step the tt run with the
* VIC's gate-line capacitor doubled at 41 ns. The reference run takes
* step_ring as its largest step, so both frequencies carry the same step
* error.
.options rshunt=1e9
.param step_max=10p win_ramp=20p step_ring=5p
.model ramp_window step_window f_ref=1meg t_first=0 hwin={win_ramp}
+ lead=0 trail={tramp+1n}
.model release_window step_window f_ref=1meg t_first={trelease} hwin={step_ring}
+ lead=100p trail={tstop-trelease}
Nramp vdd 0 ramp_window
Nrelease ring_rst 0 release_window
.csparam t_ref={t_ref} step_ring={step_ring}
* The released operating point is the last point of a sweep of temperature
* from 27 C to the corner's, t_corner, in ten equal steps, as on the wake
* deck: at ff and -40 C a single operating point and the reference run's
* own found no solution once the Q buffer hung on the ring, and from the
* sweep's last point both solve. The runner passes t_corner; there is no
* default. Its second try sweeps from 1 C above the corner's temperature.
.param settle_from=27
.csparam settle_from={settle_from}
.csparam settle_to={t_corner}
.csparam settle_step={(t_corner-settle_from)/10}
.save v(vdd) v(ring_rst) v(bias_rst) v(vbn) v(vbp) v(p2) v(n2)
.tran 5p {tstop} 0 {step_max} uic

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------
* model/power_up.py takes the measures from the written waveforms.
.control
set wr_singlescale
set wr_vecnames

* released operating point
alterparam settled=1
reset
dc temp $&settle_from $&settle_to $&settle_step
let last = length(v(vbn)) - 1
let settled_temp = "temp-sweep"[last]
if last ne 10 or abs(settled_temp - settle_to) > 1e-6
  echo "error: the settled sweep did not end at the corner's temperature"
end
let vbn_sweep = v(vbn)
let vbp_sweep = v(vbp)
let vbn_final = vbn_sweep[last]
let vbp_final = vbp_sweep[last]
print vbn_final vbp_final

* reference run of the ring from that point
* The final frequency comes from 10 ns of the ring started from the released
* point, not from a long run, because the gate line's filter (50k and 100 pF,
* 5 us at tt) would need a run of tens of microseconds to settle.
tran 1p $&t_ref 0 $&step_ring
wrdata power_up_ref.data v(vdd) v(vbn) v(p2) v(n2)

* power-up run
alterparam settled=0
reset
run
wrdata power_up.data v(vdd) v(ring_rst) v(bias_rst) v(vbn) v(p2) v(n2)
rusage
.endc

.end
