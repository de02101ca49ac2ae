* edge_noise_divider testbench: timing noise of the divided edge
* =============================================================================
* edge_noise_divider.sp    divider edges, slew and noise at one N
* =============================================================================

* Stage 0 is the edge run at fin. Stages 1 to 7 each hold one stage of the
* path that retimes the rising div edge at its crossing. qb4, a dynamic node
* between clk and last, has no static crossing and is not held.
.param stage=0
.param fin=4.75g nval=19 vbias=0.4 vbp_level=0.21
.param bit4={floor(nval/16)}
.param bit3={floor(nval/8)-2*floor(nval/16)}
.param bit2={floor(nval/4)-2*floor(nval/8)}
.param bit1={floor(nval/2)-2*floor(nval/4)}
.param bit0={nval-2*floor(nval/2)}
.csparam stage={stage}
.csparam half={vdd/2}
.csparam top={vdd}
.csparam bottom={stage <= 2 ? vdd-0.3 : 0.1}
.csparam fin={fin}
.csparam nval={nval}

* -----------------------------------------------------------------------------
* Supplies, codes and bias
* -----------------------------------------------------------------------------
* vbn is held at the ring's level for the N in hand. The replica sets vbp in
* the edge run, which prints it, and the held stages take that level from a
* source, because the replica's start-up nodes left their operating point
* unsolved with the counter's clock at its crossing.
Vdd     vdd   0 {vdd}
Vlow    low   0 0
Vbn     vbn   0 {vbias}
Vn4     n4    0 {bit4*vdd}
Vn3     n3    0 {bit3*vdd}
Vn2     n2    0 {bit2*vdd}
Vn1     n1    0 {bit1*vdd}
Vn0     n0    0 {bit0*vdd}

* -----------------------------------------------------------------------------
* Edge run
* -----------------------------------------------------------------------------
* A ring stage driven from a sine through 160 Ohm gives the prescaler the
* ring's swing and edges, as on the divider bench. The counter is released
* after 1 ns.
.if (stage == 0)
Vckp    ck_srcp 0 sin({vdd-0.11} 0.11 {fin} 0 0 90)
Vckn    ck_srcn 0 sin({vdd-0.11} -0.11 {fin} 0 0 90)
Rckp    ck_srcp ck_inp {160*rscale}
Rckn    ck_srcn ck_inn {160*rscale}
X2 ck_inp ck_inn ckp ckn vbp vbn vdd 0 ring_stage
Vrst    rst_src 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)
X3 0 vdd rst_src rstb_edge INVx1_ASAP7_75t_L
X4 0 vdd rstb_edge rst INVx1_ASAP7_75t_L
X1 vbn vbp vref low vdd vdd 0 replica_bias
.endif

* -----------------------------------------------------------------------------
* One stage held at its crossing
* -----------------------------------------------------------------------------
* Vin holds the stage's input and Eout copies its output without load. The
* counter is held in reset, because its dynamic nodes leave the operating
* point unsolved while it counts. Its clock is held low, except where clk is
* the stage's output, and the master latch of the prescaler's first flip-flop is
* held, because it regenerates in the sweep.
.if (stage > 0)
Vin         in          0 dc 0 ac 1
Vrst        rst         0 {vdd}
Vbp         vbp         0 {vbp_level}
.endif

.if (stage == 1)
* prescaler slave, master outputs to outp and outn
Vclk        clk         0 0
Vclkp       ckp         0 {vdd}
Vclkn       ckn         0 {vdd-0.22}
Vmaster_p   x10.m1p     0 {vdd-0.135}
Vmaster_n   x10.m1n     in 0
Eout_d      out_d       0 pre_p pre_n 1
Vout_offset out         out_d {vdd/2}
.endif

.if (stage == 2)
* cml2cmos amplifier, pre_p against pre_n at the prescaler's crossing level
Vclk        clk         0 0
Vclkp       ckp         0 {vdd}
Vclkn       ckn         0 {vdd-0.22}
Vtie_p      pre_p       in 0
Vtie_n      pre_n       0 {vdd-0.135}
Eout        out         0 x11.amp 0 1
.endif

.if (stage == 3)
* cml2cmos, amp to mid
Vclk        clk         0 0
Vclkp       ckp         0 {vdd}
Vclkn       ckn         0 {vdd-0.22}
Vtie        x11.amp     in 0
Eout        out         0 x11.mid 0 1
.endif

.if (stage == 4)
* cml2cmos, mid to clk, loaded by the counter's clock fins
Vclkp       ckp         0 {vdd}
Vclkn       ckn         0 {vdd-0.22}
Vtie        x11.mid     in 0
Eout        out         0 clk 0 1
.endif

.if (stage == 5)
* counter, qb4 to last
Vclkp       ckp         0 {vdd}
Vclkn       ckn         0 {vdd-0.22}
Vtie        x12.qb4     in 0
Eout        out         0 x12.last 0 1
.endif

.if (stage == 6)
* counter, last to divb
Vclkp       ckp         0 {vdd}
Vclkn       ckn         0 {vdd-0.22}
Vtie        x12.last    in 0
Eout        out         0 x12.divb 0 1
.endif

.if (stage == 7)
* counter, divb to div, loaded by the detector
Vclkp       ckp         0 {vdd}
Vclkn       ckn         0 {vdd-0.22}
Vtie        x12.divb    in 0
Eout        out         0 div 0 1
.endif

* -----------------------------------------------------------------------------
* Divider and detector load
* -----------------------------------------------------------------------------
X10 ckp ckn mc pre_p pre_n vbp vbn vdd 0 prescaler
X11 pre_p pre_n vdd clk vdd 0 cml2cmos
* With clk held at its crossing the counter's own logic loops through
* half-open clocked stages and the sweep fails, so stage 4 takes the
* counter's 20 clock fins of each type in its place, as the replica pole
* bench does.
.if (stage == 4)
Nclk_p  vdd clk vdd vdd pmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
Nclk_n  0   clk 0   0   nmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
Vmc         mc          0 0
.else
X12 clk n4 n3 n2 n1 n0 rst mc div vdd 0 counter
.endif
X13 low div up upb dn dnb vdd 0 pfd
* detector latches held reset
Vhold_ref   x13.q_ref   0 0
Vhold_div   x13.q_div   0 0

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* KLU gives wrong .noise results, so the sparse solver is used. Stack nodes
* of static gates need the shunt for an operating point, as on the divider
* bench.
.options sparse
.options rshunt=1e9
* The direct Newton solve can end in NaN here, as on the divider bench, so the
* operating point starts with gmin stepping.
.options noopiter
* Start. The budget bench writes a .nodeset of the divider deck's solved
* nodes, from its own run at the same corner, for every node that the run
* holds and no source sets. Stage 0 prints its first time point, and a held
* stage lists its operating point at the crossing, for the runner's record.

.control
if stage = 0
  * slew at the crossing of each stage on the way to the first rising div edge
  let stop = 1.5e-9 + nval/fin
  tran 1p $&stop 0 1p
  let vbp_level = v(vbp)[0]
  print vbp_level
  let rate_prescaler = deriv(v(pre_p)-v(pre_n))
  let rate_c2c_amp = deriv(v(x11.amp))
  let rate_c2c_mid = deriv(v(x11.mid))
  let rate_c2c_out = deriv(v(clk))
  let rate_last = deriv(v(x12.last))
  let rate_divb = deriv(v(x12.divb))
  let rate_div = deriv(v(div))
  meas tran slew_prescaler find rate_prescaler when v(pre_p)=v(pre_n) rise=2
  meas tran slew_c2c_amp find rate_c2c_amp when v(x11.amp)=$&half rise=2
  meas tran slew_c2c_mid find rate_c2c_mid when v(x11.mid)=$&half fall=2
  meas tran slew_c2c_out find rate_c2c_out when v(clk)=$&half rise=2
  meas tran slew_last find rate_last when v(x12.last)=$&half rise=1
  meas tran slew_divb find rate_divb when v(x12.divb)=$&half fall=1
  meas tran slew_div find rate_div when v(div)=$&half rise=1
  * latency from the last rising clock crossing before the div edge
  meas tran edge when v(div)=$&half rise=1
  meas tran clock when v(ckp)=v(ckn) rise=1 td=1.5n
  let latency_ps = ((edge-clock)*fin - floor((edge-clock)*fin))/fin*1e12
  print latency_ps
else
  * input level at the crossing, coarse then fine
  dc Vin $&bottom $&top 0.005
  meas dc coarse when v(out)=$&half cross=1
  let low_end = coarse - 0.006
  let high_end = coarse + 0.006
  dc Vin $&low_end $&high_end 0.0002
  meas dc trip when v(out)=$&half cross=1
  alter Vin dc = $&trip
  op
  echo "operating point nodes:"
  print all
  echo "end of operating point nodes"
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
