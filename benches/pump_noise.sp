* pump_noise testbench: output current noise of the charge pump in lock
* =============================================================================
* pump_noise.sp    pump current noise with both switches on and off
* =============================================================================

* vd and vcm are the filter's differential and common-mode levels in lock.
* The pump's feedback settles the common mode about 10 mV below vdd/2.
.param pump=19 vd=0 vcm={vdd/2-0.01}
.param bit4={floor(pump/16)}
.param bit3={floor(pump/8)-2*floor(pump/16)}
.param bit2={floor(pump/4)-2*floor(pump/8)}
.param bit1={floor(pump/2)-2*floor(pump/4)}
.param bit0={pump-2*floor(pump/2)}
.csparam top={vdd}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd      vdd     0 {vdd}
Vcp      vdd_cp  0 {vdd}

* -----------------------------------------------------------------------------
* Static codes and switch levels
* -----------------------------------------------------------------------------
* Static levels straight onto the ports, since only the operating point and
* the small-signal noise matter here. up and dn are both on, as during the
* reset pulse in lock, and the second analysis turns both off.
Vcode4   pump4   0 {bit4*vdd}
Vcode3   pump3   0 {bit3*vdd}
Vcode2   pump2   0 {bit2*vdd}
Vcode1   pump1   0 {bit1*vdd}
Vcode0   pump0   0 {bit0*vdd}
Ven      en      0 {vdd}
Vup      up      0 {vdd}
Vupb     upb     0 0
Vdn      dn      0 {vdd}
Vdnb     dnb     0 0
Vrst     rst     0 0

* -----------------------------------------------------------------------------
* Pump and reference
* -----------------------------------------------------------------------------
X1 iref iref_cp rst vdd 0 bias_ref
X2 up upb dn dnb pump4 pump3 pump2 pump1 pump0 en iref_cp lfp lfn vdd_cp 0 charge_pump
* -----------------------------------------------------------------------------
* Filter held at the lock point
* -----------------------------------------------------------------------------
* The sources stand for the filter's capacitors, which hold lfp and lfn over
* a reference period. Hdiff gives the differential current, half the
* current into lfp less half the current into lfn, 1 V/A.
Vlfp     lfp     0 dc {vcm+vd/2} ac 1
Vlfn     lfn     0 {vcm-vd/2}
Hhalf_p  half_p  0      Vlfp  0.5
Hdiff    diff    half_p Vlfn -0.5

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* KLU gives wrong .noise results, so the sparse solver is used.
.options sparse

.control
op
let on_lfp_ua = i(Vlfp)*1e6
let on_lfn_ua = i(Vlfn)*1e6
print on_lfp_ua on_lfn_ua
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(diff) Vlfp dec 20 1k 1g 1
setplot previous
wrdata pump_on.data all

* both switches off, as between pulses
alter Vup dc = 0
alter Vdn dc = 0
alter Vupb dc = $&top
alter Vdnb dc = $&top
op
let off_lfp_ua = i(Vlfp)*1e6
print off_lfp_ua
noise v(diff) Vlfp dec 20 1k 1g 1
setplot previous
wrdata pump_off.data all
rusage
.endc

.end
