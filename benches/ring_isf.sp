* ring_isf testbench: impulse sensitivity of the ring from charge kicks
* =============================================================================
* ring_isf.sp    charge kicks into stage 1 of the free ring
* =============================================================================

.include cells/ring.sp

.param vbn=0.347 period=333p settle=2.5n
.param node=1 q=0 kicks=24 spacing=3 phase_step=0.381966

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Vdd feeds the ring alone. Vlog feeds the bench's own inverters.
Vdd   vdd   0 {vdd}
Vlog  vlog  0 {vdd}

* -----------------------------------------------------------------------------
* Tail bias
* -----------------------------------------------------------------------------
* A plain source on vbn. The bias chain's noise is a line of its own.
Vbn   vbn   0 {vbn}

* -----------------------------------------------------------------------------
* Ring reset
* -----------------------------------------------------------------------------
* As on the vco bench, so the operating point is taken with the ring free
Vrst  rstin 0 pulse(0 {vdd} 50p 20p 20p 0.93n 1)
X1    0 vlog rstin rstm INVx1_ASAP7_75t_L
X2    0 vlog rstm  rst  INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Ring
* -----------------------------------------------------------------------------
Xring p0 n0 p1 n1 p2 n2 p3 n3 rst vdd vbn vbp vdd 0 ring

* -----------------------------------------------------------------------------
* Next-stage loads
* -----------------------------------------------------------------------------
* Gate fins in place of the prescaler's clock pair and the Q buffer (28 on
* p1 n1) and of the I buffer and the prescaler's dummy (28 on p3 n3), so all
* four stages carry the gate load of the top level
Npre_p 0 p1 0 0 nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
Npre_n 0 n1 0 0 nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
Nout_p 0 p3 0 0 nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
Nout_n 0 n3 0 0 nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}

* -----------------------------------------------------------------------------
* Charge kicks
* -----------------------------------------------------------------------------
* Trapezoids 3 ps wide (q/3 ps high, centred 2 ps after their start), one
* every spacing + phase_step cycles, so successive kicks walk through the
* cycle. A phase step of the golden section keeps the kicks' phases close to
* even for any count, and for a ring a little off the given period. node 1 kicks stage 1's outp (p1), node 2 its tail, an internal node
* of the stage reached by its flattened name. Both sources stay in the
* reference run (q = 0), so every run has the same breakpoints.
Ioutp 0 p1            pulse(0 {node == 1 ? q/3e-12 : 0} {settle+2*period} 1p 1p 2p {(spacing+phase_step)*period})
Itail 0 xring.x1.tail pulse(0 {node == 2 ? q/3e-12 : 0} {settle+2*period} 1p 1p 2p {(spacing+phase_step)*period})

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* 200 steps a cycle. The run ends a full kick interval after the last kick.
* Idle sources carry the kick schedule into the control block. rshunt as on
* the vco bench, for the kit inverters' stack nodes.
Vfirst  first_at 0 {settle+2*period}
Vevery  every_at 0 {(spacing+phase_step)*period}
.options rshunt=1e9
.tran 1p {settle+2*period+kicks*(spacing+phase_step)*period} 0 {period/200}

.control
run
let kick_first = v(first_at)[0]
let kick_every = v(every_at)[0]
print kick_first kick_every
let stage1 = v(p1)-v(n1)
set wr_singlescale
set wr_vecnames
wrdata ring_isf_wave.data stage1
wrdata ring_isf_bias.data v(p1) v(n1) v(xring.x1.tail) v(p0) v(n0) v(vbp) v(vbn)
rusage
.endc

.end
