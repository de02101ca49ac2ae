* ring_frequency testbench: ring frequency at a fixed tail bias
* =============================================================================
* ring_frequency.sp    ring frequency and tail level against vbn
* =============================================================================

.include cells/ring.sp

.param vbn=0.347 period=333p settle=2.5n cycles=10
.param i_outp=0 i_tail=0

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Vdd feeds the ring alone. Vlog feeds the bench's own inverters.
Vdd   vdd   0 {vdd}
Vlog  vlog  0 {vdd}

* -----------------------------------------------------------------------------
* Tail bias
* -----------------------------------------------------------------------------
* A plain source on vbn. The bias chain's noise is a line of its own, so here
* only the ring's devices may move the frequency.
Vbn   vbn   0 {vbn}

* -----------------------------------------------------------------------------
* Ring reset
* -----------------------------------------------------------------------------
* As on the vco bench: rst is low through the operating point, high from 0.05
* to 1 ns, then low, so the operating point is taken with the ring free.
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
* four stages carry the gate load of the top level.
Npre_p 0 p1 0 0 nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
Npre_n 0 n1 0 0 nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
Nout_p 0 p3 0 0 nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
Nout_n 0 n3 0 0 nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}

* -----------------------------------------------------------------------------
* Static currents
* -----------------------------------------------------------------------------
* Into stage 1's outp (p1) and tail, for the check of the ISF's mean. The
* tail is an internal node of the stage, reached by its flattened name.
Ioutp 0 p1            {i_outp}
Itail 0 xring.x1.tail {i_tail}

* -----------------------------------------------------------------------------
* Run and measure
* -----------------------------------------------------------------------------
* The control block cannot read parameters, so two idle sources carry the
* window into it.
Vsettle settle_at 0 {settle}
Vcycles cycle_count 0 {cycles}

* 50 steps a cycle of the expected period. The run is three cycles longer than
* the window, so a ring up to about 15% slower still fills it. rshunt as on
* the vco bench, for the kit inverters' stack nodes.
.options rshunt=1e9
.tran 1p {settle+(cycles+3)*period} 0 {period/50}

.control
run
let settle = v(settle_at)[0]
let count = v(cycle_count)[0] + 1
meas tran tfirst when v(p1)=v(n1) rise=1 td=$&settle
meas tran tlast  when v(p1)=v(n1) rise=$&count td=$&settle
let freq = (count-1)/(tlast-tfirst)
meas tran tail_level avg v(xring.x1.tail) from=$&tfirst to=$&tlast
print freq tail_level
rusage
.endc

.end
