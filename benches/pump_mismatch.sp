pump_mismatch testbench: detector and pump charge per cycle at three phase offsets
* =============================================================================
* pump_mismatch.sp    detector and pump balance under mismatch
* =============================================================================
* The detector and pump of one sample are run through four reference cycles.
* The first settles the pump's common-mode feedback from the operating point at
* zero offset, and the next three put the divided edge at off1 to off3 after
* the reference edge. The
* differential charge into the filter in each cycle gives the charge against
* offset, whose zero is the static phase error of that sample. model/pump.py
* sets the seed ahead of the corner header and mismatch = 1 after it.

.param pump=19
.param bit4={floor(pump/16)}
.param bit3={floor(pump/8)-2*floor(pump/16)}
.param bit2={floor(pump/4)-2*floor(pump/8)}
.param bit1={floor(pump/2)-2*floor(pump/4)}
.param bit0={pump-2*floor(pump/2)}

* offsets of the divided edge after the reference edge, cycle by cycle
.param off0=0 off1=0 off2=-15p off3=15p
.param period=4n t0=1n edge=30p

* filter's differential voltage at the start, held over the run
.param vd_start=0

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd      vdd     0 {vdd}

* -----------------------------------------------------------------------------
* Clocks
* -----------------------------------------------------------------------------
* 250 MHz with 30 ps edges from 200 Ohm, into the detector directly: the
* reference buffer and the counter are outside this bench, so the offsets are
* those at the detector's inputs.
Vref     ref_src 0 pulse(0 {vdd} {t0} {edge} {edge} {period/2-edge} {period})
Vdiv     div_src 0 pwl(
+ 0 0
+ {t0+0*period+off0}          0 {t0+0*period+off0+edge}          {vdd}
+ {t0+0*period+off0+period/2} {vdd} {t0+0*period+off0+period/2+edge} 0
+ {t0+1*period+off1}          0 {t0+1*period+off1+edge}          {vdd}
+ {t0+1*period+off1+period/2} {vdd} {t0+1*period+off1+period/2+edge} 0
+ {t0+2*period+off2}          0 {t0+2*period+off2+edge}          {vdd}
+ {t0+2*period+off2+period/2} {vdd} {t0+2*period+off2+period/2+edge} 0
+ {t0+3*period+off3}          0 {t0+3*period+off3+edge}          {vdd}
+ {t0+3*period+off3+period/2} {vdd} {t0+3*period+off3+period/2+edge} 0)
Rref     ref_src ref 200
Rdiv     div_src div 200

* -----------------------------------------------------------------------------
* Static codes
* -----------------------------------------------------------------------------
Vcode4   code4  0 {(1-bit4)*vdd}
Vcode3   code3  0 {(1-bit3)*vdd}
Vcode2   code2  0 {(1-bit2)*vdd}
Vcode1   code1  0 {(1-bit1)*vdd}
Vcode0   code0  0 {(1-bit0)*vdd}
Vcodeon  codeon 0 0
X1 0 vdd code4  pump4 INVx1_ASAP7_75t_L
X2 0 vdd code3  pump3 INVx1_ASAP7_75t_L
X3 0 vdd code2  pump2 INVx1_ASAP7_75t_L
X4 0 vdd code1  pump1 INVx1_ASAP7_75t_L
X5 0 vdd code0  pump0 INVx1_ASAP7_75t_L
X6 0 vdd codeon en    INVx1_ASAP7_75t_L

* The reference settles in the operating point, so its bypass stays off.
Vrstin   rstin  0 {vdd}
X7 0 vdd rstin rst INVx1_ASAP7_75t_L
X8 iref iref_cp rst vdd 0 bias_ref

* -----------------------------------------------------------------------------
* Detector, pump and filter
* -----------------------------------------------------------------------------
* Zero-volt sources between pump and filter carry the pump's output currents.
X9  ref div up upb dn dnb vdd 0 pfd
X10 up upb dn dnb pump4 pump3 pump2 pump1 pump0 en iref_cp lfp_cp lfn_cp vdd 0 charge_pump
Vsense_p lfp_cp lfp 0
Vsense_n lfn_cp lfn 0
X11 lfp lfn vdd 0 loop_filter

* Both latches of the detector start clear. Left to the operating point, its
* bistable latches and reset loop fell on a point from which four of the
* sixteen samples stopped before the first edge with a time step too small.
.ic v(lfp)={vdd/2+vd_start/2} v(lfn)={vdd/2-vd_start/2}
.ic v(x9.q_ref)=0 v(x9.q_div)=0 v(x9.qb_ref)={vdd} v(x9.qb_div)={vdd}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* 1 ps in windows from 60 ps before to 200 ps after each reference edge, which
* hold the divided edge at every offset and the detector's reset pulse, and
* 100 ps between them, where the pump is off (benches/step_window.va).
.param win_h=1p step_max=100p
.model step_window_model step_window f_ref=250meg t_first={t0} hwin={win_h}
+ lead=60p lead_f=30p trail=200p trail_f=100p
Nwin ref_src 0 step_window_model
.tran 1p {t0+4*period-1n} 0 {step_max}

* Each cycle's charge is taken from 1 ns before its reference edge to 1 ns
* before the next, where the pump has long been off. Differential charge is
* half of what flows into lfp less what flows into lfn; common-mode charge is
* half of the sum.
.meas tran qp0 integ i(Vsense_p) from={t0+0*period-1n} to={t0+1*period-1n}
.meas tran qn0 integ i(Vsense_n) from={t0+0*period-1n} to={t0+1*period-1n}
.meas tran qp1 integ i(Vsense_p) from={t0+1*period-1n} to={t0+2*period-1n}
.meas tran qn1 integ i(Vsense_n) from={t0+1*period-1n} to={t0+2*period-1n}
.meas tran qp2 integ i(Vsense_p) from={t0+2*period-1n} to={t0+3*period-1n}
.meas tran qn2 integ i(Vsense_n) from={t0+2*period-1n} to={t0+3*period-1n}
.meas tran qp3 integ i(Vsense_p) from={t0+3*period-1n} to={t0+4*period-1n}
.meas tran qn3 integ i(Vsense_n) from={t0+3*period-1n} to={t0+4*period-1n}

.meas tran qd0 param='(qp0-qn0)/2'
.meas tran qd1 param='(qp1-qn1)/2'
.meas tran qd2 param='(qp2-qn2)/2'
.meas tran qd3 param='(qp3-qn3)/2'
.meas tran qc1 param='(qp1+qn1)/2'
.meas tran qc3 param='(qp3+qn3)/2'

* the offsets as run, for the script's check against its own
.meas tran off_1 param='off1'
.meas tran off_2 param='off2'
.meas tran off_3 param='off3'
.end
