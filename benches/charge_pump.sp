charge_pump testbench: pump charge per cycle into the filter, ref leading and div leading
* =============================================================================
* charge_pump.sp    pump current from the charge of one cycle
* =============================================================================
* The pump's hold with en low and its common mode in lock are in pump_hold.sp.
* The block bench takes the pump's supply current from here and the mismatch
* bench the current at a 200 ps offset; the loop's pump current is the slope
* near lock of pump_mismatch.sp (model/pump.py, loop_current).

.param pump=19
.param offset=200p
.param bit4={floor(pump/16)}
.param bit3={floor(pump/8)-2*floor(pump/16)}
.param bit2={floor(pump/4)-2*floor(pump/8)}
.param bit1={floor(pump/2)-2*floor(pump/4)}
.param bit0={pump-2*floor(pump/2)}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd      vdd     0 {vdd}
Vcp_up   vdd_up  0 {vdd}
Vcp_dn   vdd_dn  0 {vdd}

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
X3 0 vdd code4   pump4 INVx1_ASAP7_75t_L
X4 0 vdd code3   pump3 INVx1_ASAP7_75t_L
X5 0 vdd code2   pump2 INVx1_ASAP7_75t_L
X6 0 vdd code1   pump1 INVx1_ASAP7_75t_L
X7 0 vdd code0   pump0 INVx1_ASAP7_75t_L
X8 0 vdd codeon  en_on  INVx1_ASAP7_75t_L

* The reference settles in the operating point, so its bypass stays off.
Vrstin   rstin  0 {vdd}
X10 0 vdd rstin rst INVx1_ASAP7_75t_L
X12 iref iref_cp rst vdd 0 bias_ref

* -----------------------------------------------------------------------------
* Up: ref leads
* -----------------------------------------------------------------------------
X13 early late up1 upb1 dn1 dnb1 vdd 0 pfd
X14 up1 upb1 dn1 dnb1 pump4 pump3 pump2 pump1 pump0 en_on iref_cp lfp1 lfn1 vdd_up 0 charge_pump
X15 lfp1 lfn1 vdd 0 loop_filter

* -----------------------------------------------------------------------------
* Down: div leads
* -----------------------------------------------------------------------------
X16 late early up2 upb2 dn2 dnb2 vdd 0 pfd
X17 up2 upb2 dn2 dnb2 pump4 pump3 pump2 pump1 pump0 en_on iref_cp lfp2 lfn2 vdd_dn 0 charge_pump
X18 lfp2 lfn2 vdd 0 loop_filter

.ic v(lfp1)={vdd/2} v(lfn1)={vdd/2} v(lfp2)={vdd/2} v(lfn2)={vdd/2}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The filter's differential charge, C2 with C3 and C4 in series across Vd and
* C1 across its own plate voltage, is read at both ends of the second cycle.
* Charge sharing through R moves Vd but not this sum, so one settled cycle
* gives the current.
.param c1={24p*cscale} c2={(1.0p+0.1p)*cscale}
.tran 1p 8.5n 0 3p

.meas tran qp_start find par('c1*(v(x15.zero)-v(lfn1))+c2*(v(lfp1)-v(lfn1))') at=4.5n
.meas tran qp_end   find par('c1*(v(x15.zero)-v(lfn1))+c2*(v(lfp1)-v(lfn1))') at=8.5n
.meas tran qn_start find par('c1*(v(x18.zero)-v(lfn2))+c2*(v(lfp2)-v(lfn2))') at=4.5n
.meas tran qn_end   find par('c1*(v(x18.zero)-v(lfn2))+c2*(v(lfp2)-v(lfn2))') at=8.5n
.meas tran q_up     param='qp_end-qp_start'
.meas tran q_dn     param='qn_start-qn_end'
.meas tran icp_ua    param='q_up/offset*1e6'
.meas tran icp_dn_ua param='q_dn/offset*1e6'

* pump supply, one whole cycle
.meas tran idd_avg     avg i(Vcp_up)  from=4.5n to=8.5n
.meas tran idd     param='-idd_avg'
.end
