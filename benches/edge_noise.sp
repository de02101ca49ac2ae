* edge_noise testbench: timing noise of the reference buffer and detector edges
* =============================================================================
* edge_noise.sp    reference buffer and detector edges, slew and noise
* =============================================================================

* Stage 0 is the edge run, and stages 1 to 10 each hold one stage at its
* crossing (1 and 2 buffer, 3 to 6 reference side, 7 to 10 divider side).
.param stage=0
.csparam stage={stage}
.csparam half={vdd/2}
.csparam top={vdd}

* -----------------------------------------------------------------------------
* Supplies and static levels
* -----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vlow   low    0 0
Vmid   mid    0 {vdd/2}
Vlfp   lfp    0 {vdd/2}
Vlfn   lfn    0 {vdd/2}

* -----------------------------------------------------------------------------
* Edge run
* -----------------------------------------------------------------------------
* Reference and divided clock aligned, 30 ps edges through 200 Ohm, into the
* buffers, the detector and the pump inputs. The pump stays off (en low), so
* its switch drivers load up and dn as in lock and no filter is needed.
.if (stage == 0)
Vref   ref_src 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Vdiv   div_src 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Rref   ref_src ref_in 200
Rdiv   div_src div_in 200
X1 ref_in ref_sq vdd 0 ref_buffer
X2 div_in div_sq vdd 0 ref_buffer
X3 ref_sq div_sq up upb dn dnb vdd 0 pfd
X4 up upb dn dnb low low low low low low mid lfp lfn vdd 0 charge_pump
.endif

* -----------------------------------------------------------------------------
* One stage held at its crossing
* -----------------------------------------------------------------------------
* Vin holds the stage's input and Eout copies its output without load. Both
* latches are held reset (q_ref and q_div at 0) wherever they are not part of
* the stage, because a free latch flips during the sweep and the DC solve
* fails there.
.if (stage > 0)
Vin         in          0 dc 0 ac 1
X11 pref pdiv up upb dn dnb vdd 0 pfd
X12 up upb dn dnb low low low low low low mid lfp lfn vdd 0 charge_pump
.endif

.if (stage == 1)
* buffer, in to mid
Vpref       pref        ref_sq 0
Vpdiv       pdiv        low 0
X10 in ref_sq vdd 0 ref_buffer
Vhold_q_ref x11.q_ref   0 0
Vhold_q_div x11.q_div   0 0
Eout        out         0 x10.mid 0 1
.endif

.if (stage == 2)
* buffer, mid to its output
Vpref       pref        ref_sq 0
Vpdiv       pdiv        low 0
X10 low ref_sq vdd 0 ref_buffer
Vtie        x10.mid     in 0
Vhold_q_ref x11.q_ref   0 0
Vhold_q_div x11.q_div   0 0
Eout        out         0 ref_sq 0 1
.endif

.if (stage == 3)
* detector, ref to qb_ref (set stack against the keeper)
Vpref       pref        in 0
Vpdiv       pdiv        low 0
Vhold_q_ref x11.q_ref   0 0
Vhold_q_div x11.q_div   0 0
Eout        out         0 x11.qb_ref 0 1
.endif

.if (stage == 4)
* detector, qb_ref to q_ref
Vpref       pref        low 0
Vpdiv       pdiv        low 0
Vtie        x11.qb_ref  in 0
Vhold_q_div x11.q_div   0 0
Eout        out         0 x11.q_ref 0 1
.endif

.if (stage == 5)
* detector, q_ref to ref_x
Vpref       pref        low 0
Vpdiv       pdiv        low 0
Vtie        x11.q_ref   in 0
Vhold_q_div x11.q_div   0 0
Eout        out         0 x11.ref_x 0 1
.endif

.if (stage == 6)
* detector, ref_x to up
Vpref       pref        low 0
Vpdiv       pdiv        low 0
Vtie        x11.ref_x   in 0
Vhold_q_ref x11.q_ref   0 0
Vhold_q_div x11.q_div   0 0
Eout        out         0 up 0 1
.endif

.if (stage == 7)
* detector, div to qb_div (set stack against the keeper)
Vpref       pref        low 0
Vpdiv       pdiv        in 0
Vhold_q_ref x11.q_ref   0 0
Vhold_q_div x11.q_div   0 0
Eout        out         0 x11.qb_div 0 1
.endif

.if (stage == 8)
* detector, qb_div to q_div
Vpref       pref        low 0
Vpdiv       pdiv        low 0
Vtie        x11.qb_div  in 0
Vhold_q_ref x11.q_ref   0 0
Eout        out         0 x11.q_div 0 1
.endif

.if (stage == 9)
* detector, q_div to div_x
Vpref       pref        low 0
Vpdiv       pdiv        low 0
Vtie        x11.q_div   in 0
Vhold_q_ref x11.q_ref   0 0
Eout        out         0 x11.div_x 0 1
.endif

.if (stage == 10)
* detector, div_x to dn
Vpref       pref        low 0
Vpdiv       pdiv        low 0
Vtie        x11.div_x   in 0
Vhold_q_ref x11.q_ref   0 0
Vhold_q_div x11.q_div   0 0
Eout        out         0 dn 0 1
.endif

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* KLU gives wrong .noise results, so the sparse solver is used.
.options sparse

.control
if stage = 0
  * slew at vdd/2 on the rising reference and divided edges
  tran 1p 1.4n 0 1p
  let rate_buffer_in = deriv(v(x1.mid))
  let rate_buffer_out = deriv(v(ref_sq))
  let rate_ref_set = deriv(v(x3.qb_ref))
  let rate_ref_latch = deriv(v(x3.q_ref))
  let rate_ref_drive = deriv(v(x3.ref_x))
  let rate_ref_out = deriv(v(up))
  let rate_div_set = deriv(v(x3.qb_div))
  let rate_div_latch = deriv(v(x3.q_div))
  let rate_div_drive = deriv(v(x3.div_x))
  let rate_div_out = deriv(v(dn))
  meas tran slew_buffer_in find rate_buffer_in when v(x1.mid)=$&half fall=1
  meas tran slew_buffer_out find rate_buffer_out when v(ref_sq)=$&half rise=1
  meas tran slew_ref_set find rate_ref_set when v(x3.qb_ref)=$&half fall=1
  meas tran slew_ref_latch find rate_ref_latch when v(x3.q_ref)=$&half rise=1
  meas tran slew_ref_drive find rate_ref_drive when v(x3.ref_x)=$&half fall=1
  meas tran slew_ref_out find rate_ref_out when v(up)=$&half rise=1
  meas tran slew_div_set find rate_div_set when v(x3.qb_div)=$&half fall=1
  meas tran slew_div_latch find rate_div_latch when v(x3.q_div)=$&half rise=1
  meas tran slew_div_drive find rate_div_drive when v(x3.div_x)=$&half fall=1
  meas tran slew_div_out find rate_div_out when v(dn)=$&half rise=1
else
  * input level at the crossing, coarse then fine
  dc Vin 0 $&top 0.005
  meas dc coarse when v(out)=$&half cross=1
  let low_end = coarse - 0.006
  let high_end = coarse + 0.006
  dc Vin $&low_end $&high_end 0.0002
  meas dc trip when v(out)=$&half cross=1
  alter Vin dc = $&trip
  op
  let level = v(out)
  print level
  * output noise at the crossing
  set sqrnoise
  noise v(out) Vin dec 10 1k 1t
  setplot previous
  set wr_singlescale
  set wr_vecnames
  wrdata edge_noise.data onoise_spectrum
end
rusage
.endc

.end
