pump_hold testbench: charge pump held with en low, and its common mode in lock
* =============================================================================
* pump_hold.sp    charge pump with en low and in lock, beside charge_pump.sp
* =============================================================================

.param pump=19
.param bit4={floor(pump/16)}
.param bit3={floor(pump/8)-2*floor(pump/16)}
.param bit2={floor(pump/4)-2*floor(pump/8)}
.param bit1={floor(pump/2)-2*floor(pump/4)}
.param bit0={pump-2*floor(pump/2)}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd      vdd     0 {vdd}
Vcp_off  vdd_off 0 {vdd}

* -----------------------------------------------------------------------------
* Clocks
* -----------------------------------------------------------------------------
* 250 MHz, 30 ps edges, 200 Ohm source
Vearly   early_src 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Rearly   early_src early_in 200

X1 early_in early vdd 0 ref_buffer

* -----------------------------------------------------------------------------
* Static codes
* -----------------------------------------------------------------------------
Vcode4   code4  0 {(1-bit4)*vdd}
Vcode3   code3  0 {(1-bit3)*vdd}
Vcode2   code2  0 {(1-bit2)*vdd}
Vcode1   code1  0 {(1-bit1)*vdd}
Vcode0   code0  0 {(1-bit0)*vdd}
Vcodeon  codeon 0 0
Vcodeoff codeoff 0 {vdd}
X3 0 vdd code4   pump4 INVx1_ASAP7_75t_L
X4 0 vdd code3   pump3 INVx1_ASAP7_75t_L
X5 0 vdd code2   pump2 INVx1_ASAP7_75t_L
X6 0 vdd code1   pump1 INVx1_ASAP7_75t_L
X7 0 vdd code0   pump0 INVx1_ASAP7_75t_L
X8 0 vdd codeon  en_on  INVx1_ASAP7_75t_L
X9 0 vdd codeoff en_off INVx1_ASAP7_75t_L

* reference bypass for the first 5 ns
Vrst     rst_src 0 pulse({vdd} 0 5n 30p 30p 1 2)
X10 0 vdd rst_src rstb INVx1_ASAP7_75t_L
X11 0 vdd rstb    rst  INVx1_ASAP7_75t_L
X12 iref iref_cp rst vdd 0 bias_ref

* -----------------------------------------------------------------------------
* Hold: en low, detector idle, filter ports 100 mV apart
* -----------------------------------------------------------------------------
* Every input of this copy is static, so its leakage and supply current are
* read at the operating point. Detector pulses reach no switch while en is
* low, and driving them changed idd_off by under 1%. The bias reference is
* still in its bypass at t = 0, and the same figures read at 44 ns differ by
* under 0.2%.
Vup3     up3   0 0
Vupb3    upb3  0 {vdd}
Vdn3     dn3   0 0
Vdnb3    dnb3  0 {vdd}
X20 up3 upb3 dn3 dnb3 pump4 pump3 pump2 pump1 pump0 en_off iref_cp lfp3 lfn3 vdd_off 0 charge_pump
Vhold_p  lfp3  0 {vdd/2+0.05}
Vhold_n  lfn3  0 {vdd/2-0.05}

* -----------------------------------------------------------------------------
* Lock: aligned clocks, common mode 100 mV low at the start
* -----------------------------------------------------------------------------
X22 early early up4 upb4 dn4 dnb4 vdd 0 pfd
X23 up4 upb4 dn4 dnb4 pump4 pump3 pump2 pump1 pump0 en_on iref_cp lfp4 lfn4 vdd 0 charge_pump
X24 lfp4 lfn4 vdd 0 loop_filter

.ic v(lfp4)={vdd/2-0.1} v(lfn4)={vdd/2-0.1} v(x24.zero)={vdd/2-0.1}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The lock copy moves only in the reset pulses. The step is win_h in windows
* around every clock edge (benches/step_window.va) and step_max between them.
* Without the windows after falling edges the run stopped with a time step
* too small at the reference buffer.
.param win_h=3p step_max=50p
.model step_window_model step_window f_ref=250meg t_first=1n hwin={win_h}
+ lead=150p lead_f=30p trail=200p trail_f=100p
Nwin early_src 0 step_window_model
.tran 1p 125n 0 {step_max}

* Common mode in lock. It starts 100 mV under vdd/2 and settles in about
* 20 ns at tt and 30 ns at ss, so the last 20 ns show the settled level, and
* a peak above that level would show a feedback that rings.
.meas tran vcm_lock_start avg par('(v(lfp4)+v(lfn4))/2') from=101n to=105n
.meas tran vcm_lock       avg par('(v(lfp4)+v(lfn4))/2') from=121n to=125n
.meas tran vcm_lock_peak  max par('(v(lfp4)+v(lfn4))/2') from=5n to=125n
.meas tran vcm_lock_move_mv     param='(vcm_lock-vcm_lock_start)*1e3'
.meas tran vcm_ref_lock   avg v(x23.vcm_ref) from=121n to=125n
.meas tran vcm_lock_error_mv    param='(vcm_lock-vcm_ref_lock)*1e3'
.meas tran vcm_lock_overshoot_mv param='(vcm_lock_peak-vcm_lock)*1e3'
.meas tran vd_lock_mv find par('(v(lfp4)-v(lfn4))*1e3') at=124.9n

* hold with en low, at the operating point
.meas tran leak_ua find par('(i(Vhold_p)-i(Vhold_n))/2*1e6') at=0
.meas tran idd_off find par('-i(Vcp_off)') at=0
.end
