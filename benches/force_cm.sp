force_cm testbench: filter common mode with force on and the pump off
* =============================================================================
* force_cm.sp    filter common mode under force, leakage with force off
* =============================================================================

.param pump=19
.param vd_start=0.2
.param vcm_start=0.1
.param vd_lock=0.2
.param bit4={floor(pump/16)}
.param bit3={floor(pump/8)-2*floor(pump/16)}
.param bit2={floor(pump/4)-2*floor(pump/8)}
.param bit1={floor(pump/2)-2*floor(pump/4)}
.param bit0={pump-2*floor(pump/2)}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd      vdd     0 {vdd}
Vlog     vlog    0 {vdd}

* -----------------------------------------------------------------------------
* Static codes
* -----------------------------------------------------------------------------
* Each level is squared up by a kit inverter, so the code inputs see real
* drivers. The pump is off, force and sel are on, cal1 cal0 = 00.
Vcode4   code4  0 {(1-bit4)*vdd}
Vcode3   code3  0 {(1-bit3)*vdd}
Vcode2   code2  0 {(1-bit2)*vdd}
Vcode1   code1  0 {(1-bit1)*vdd}
Vcode0   code0  0 {(1-bit0)*vdd}
Vhigh    hiin   0 {vdd}
Vlow     loin   0 0

X1  0 vlog code4 pump4 INVx1_ASAP7_75t_L
X2  0 vlog code3 pump3 INVx1_ASAP7_75t_L
X3  0 vlog code2 pump2 INVx1_ASAP7_75t_L
X4  0 vlog code1 pump1 INVx1_ASAP7_75t_L
X5  0 vlog code0 pump0 INVx1_ASAP7_75t_L
X6  0 vlog hiin  low   INVx1_ASAP7_75t_L
X7  0 vlog loin  high  INVx1_ASAP7_75t_L

* reference bypass for the first 5 ns
Vrst     rst_src 0 pulse({vdd} 0 5n 30p 30p 1 2)
X8  0 vlog rst_src rstb INVx1_ASAP7_75t_L
X9  0 vlog rstb    rst  INVx1_ASAP7_75t_L
X10 iref iref_cp rst vdd 0 bias_ref

* -----------------------------------------------------------------------------
* Forced filter
* -----------------------------------------------------------------------------
* The detector outputs sit idle (up and dn low). The filter starts at a stale
* lock state, vd_start across it and its common mode vcm_start above vdd/2.
* The VIC runs at the lowest band and the middle gain code.
X11 low high low high pump4 pump3 pump2 pump1 pump0 low iref_cp lfp lfn vdd 0 charge_pump
X12 lfp lfn vdd 0 loop_filter
X13 lfp lfn inp inn high high low low vdd 0 cal_mux
X14 inp inn high low low low low low low iref high rst vbn vdd 0 vic

.ic v(lfp)={vdd/2+vcm_start+vd_start/2} v(lfn)={vdd/2+vcm_start-vd_start/2}
.ic v(x12.zero)={vdd/2+vcm_start+vd_start/2}

* -----------------------------------------------------------------------------
* Released filter
* -----------------------------------------------------------------------------
* force and sel off, as in lock. The filter ports are held at vd_lock apart so
* that the sources read the leakage of the mux and the VIC gates behind it.
Vlock_p  lfp_lock 0 {vdd/2+vd_lock/2}
Vlock_n  lfn_lock 0 {vdd/2-vd_lock/2}
X15 lfp_lock lfn_lock inp_lock inn_lock low low low low vdd 0 cal_mux
X16 inp_lock inn_lock high low low low low low low iref_lock high rst vbn_lock vdd 0 vic
X17 iref_lock iref_cp_lock rst vdd 0 bias_ref

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Nothing switches after the bias reset, so a 1 ns step is enough there. The
* VIC's bypass and boost switch off as rst falls, and at ss a 1 ns step
* through that stopped the run with a time step too small 0.2 ns after the
* edge, so a window instrument (benches/step_window.va) holds the step to
* 10 ps for 30 ns from just before it.
.model release_window step_window f_ref=1meg t_first=5n hwin=10p lead=100p trail=30n
Nrelease rst 0 release_window
.tran 1n 4u 0 1n

.meas tran vcm_end    find par('(v(lfp)+v(lfn))/2') at=4u
.meas tran vcm_last   find par('(v(lfp)+v(lfn))/2') at=3u
.meas tran mid_end    find v(x13.mid) at=4u
.meas tran vdd_end    find v(vdd) at=4u
.meas tran cm_offset_mv   param='(vcm_end-mid_end)*1e3'
.meas tran cm_drift_mv_us param='(vcm_end-vcm_last)*1e3'
.meas tran vd_force_mv    find par('(v(lfp)-v(lfn))*1e3') at=4u
.meas tran mid_sag_mv     param='(mid_end-vdd_end/2)*1e3'

* current that the mux pushes into each released port, as the source takes it
.meas tran leak_lfp_na avg par('i(Vlock_p)*1e9') from=3u to=4u
.meas tran leak_lfn_na avg par('i(Vlock_n)*1e9') from=3u to=4u
.end
