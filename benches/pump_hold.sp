pump_hold testbench: charge pump held with en low, and its common mode in lock
* =============================================================================
* pump_hold.sp    charge pump with en low and in lock, beside charge_pump.sp
* =============================================================================

.param pump=19
.param offset=200p
.param bit4={floor(pump/16)}
.param bit3={floor(pump/8)-2*floor(pump/16)}
.param bit2={floor(pump/4)-2*floor(pump/8)}
.param bit1={floor(pump/2)-2*floor(pump/4)}
.param bit0={pump-2*floor(pump/2)}
* differential capacitance of the filter, C3 and C4 in series included
.param cdiff={(24p+1.0p+0.1p)*cscale}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd      vdd     0 {vdd}
Vcp_off  vdd_off 0 {vdd}

* -----------------------------------------------------------------------------
* Clocks
* -----------------------------------------------------------------------------
* 250 MHz, 30 ps edges, 200 Ohm source. The early clock leads by offset.
Vearly   early_src 0 pulse(0 {vdd} 1n        30p 30p 1.97n 4n)
Vlate    late_src  0 pulse(0 {vdd} {1n+offset} 30p 30p 1.97n 4n)
Rearly   early_src early_in 200
Rlate    late_src  late_in  200

X1 early_in early vdd 0 ref_buffer
X2 late_in  late  vdd 0 ref_buffer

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
X12 iref rst vdd 0 bias_ref

* -----------------------------------------------------------------------------
* Hold: ref leads, en low, filter charged to 100 mV
* -----------------------------------------------------------------------------
X19 early late up3 upb3 dn3 dnb3 vdd 0 pfd
X20 up3 upb3 dn3 dnb3 pump4 pump3 pump2 pump1 pump0 en_off iref lfp3 lfn3 vdd_off 0 charge_pump
X21 lfp3 lfn3 vdd 0 loop_filter

.ic v(lfp3)={vdd/2+0.05} v(lfn3)={vdd/2-0.05} v(x21.zero)={vdd/2+0.05}

* -----------------------------------------------------------------------------
* Lock: aligned clocks, common mode 100 mV low at the start
* -----------------------------------------------------------------------------
X22 early early up4 upb4 dn4 dnb4 vdd 0 pfd
X23 up4 upb4 dn4 dnb4 pump4 pump3 pump2 pump1 pump0 en_on iref lfp4 lfn4 vdd 0 charge_pump
X24 lfp4 lfn4 vdd 0 loop_filter

.ic v(lfp4)={vdd/2-0.1} v(lfn4)={vdd/2-0.1} v(x24.zero)={vdd/2-0.1}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The same clocks, codes, step and windows as charge_pump.sp, whose 3 ps step
* held vcm_lock_move_mv within 0.8% of a 2 ps run.
.tran 1p 45n 0 3p

* common mode in lock over five cycles
.meas tran vcm_lock_start avg par('(v(lfp4)+v(lfn4))/2') from=21n to=25n
.meas tran vcm_lock       avg par('(v(lfp4)+v(lfn4))/2') from=41n to=45n
.meas tran vcm_lock_move_mv param='(vcm_lock-vcm_lock_start)*1e3'
.meas tran vd_lock_mv find par('(v(lfp4)-v(lfn4))*1e3') at=44.9n

* hold with en low over 40 ns
.meas tran vd_off_start find par('v(lfp3)-v(lfn3)') at=4.9n
.meas tran vd_off_end   find par('v(lfp3)-v(lfn3)') at=44.9n
.meas tran drift_uv param='(vd_off_end-vd_off_start)*1e6'
.meas tran leak_ua  param='cdiff*(vd_off_end-vd_off_start)/40n*1e6'

* pump supply with en low, whole cycles
.meas tran idd_off_avg avg i(Vcp_off) from=25n to=45n
.meas tran idd_off param='-idd_off_avg'
.end
