* replica_noise testbench: noise of vbp from the replica bias
* =============================================================================
* replica_noise.sp    vbp noise of replica bias and vref
* =============================================================================

.include cells/ring.sp

* vbn is the ring tails' gate level. N = 19 (4.75 GHz) is vbn=0.3968 and
* N = 12 (3.0 GHz) vbn=0.3467 at tt, with the replica in the loop.
.param vbn=0.3968

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
* vbn comes from a plain source, because the bias chain's own noise is a line
* of its own (benches/tail_noise.sp). Vbn is also the input source of the
* analysis.
Vdd   vdd  0 {vdd}
Vbn   vbn  0 dc {vbn} ac 1
Vlow  low  0 0

* -----------------------------------------------------------------------------
* Ring and replica
* -----------------------------------------------------------------------------
* rst is held low, so the operating point is the ring's balanced state, each
* pair at half its tail current, which stands for the mean of the cycle. The
* replica sets vbp from its own half stage, so the ring state moves only the
* load on vbp and never its level.
X23 p0 n0 p1 n1 p2 n2 p3 n3 low vdd vbn vbp vdd 0 ring

* The prescaler's loads and mid-swing reference also hang on vbp.
X30 p1 n1 low pre_p pre_n vbp vbn vdd 0 prescaler

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* KLU gives wrong .noise results, so the sparse solver is used.
.options sparse
.control
op
let vref = v(x23.vref)
let replica_low = v(x23.x4.low)
let replica_itail = @n.x23.x4.n4[ids]
let amplifier_itail = @n.x23.x4.n9[ids]
print vbp vref replica_low replica_itail amplifier_itail
set sqrnoise
noise v(vbp) Vbn dec 20 1k 1g 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata replica_noise.data all
setplot noise2
let vbp_noise_total = onoise_total
print vbp_noise_total
rusage
.endc

.end
