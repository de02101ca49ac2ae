* tail_noise testbench: ring tail current noise over the bias chain
* =============================================================================
* tail_noise.sp    ring tail current noise from bias_ref to vbn
* =============================================================================

.include cells/ring.sp

* N = 19 at tt (4.75 GHz). N = 12 (3.0 GHz) is band=3 vd=-0.016 vtail=0.387.
* vtail is the ring's mean tail-node level on the vco bench at tt.
.param vd=0.075 band=9 gain=4 vtail=0.348

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Vvic feeds the VIC alone, for its power.
Vdd   vdd    0 {vdd}
Vvic  vddvic 0 {vdd}

* -----------------------------------------------------------------------------
* Codes
* -----------------------------------------------------------------------------
* Static levels straight onto the code ports, since only the operating point
* and the small-signal noise matter here.
Vb3   band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb2   band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1   band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0   band0 0 {vdd*(band-2*floor(band/2))}
Vg2   gain2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
Vg1   gain1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
Vg0   gain0 0 {vdd*(gain-2*floor(gain/2))}
Ven   en    0 {vdd}
Vlow  low   0 0

* -----------------------------------------------------------------------------
* Control voltage
* -----------------------------------------------------------------------------
* Filter nodes at vdd/2 plus and minus vd/2, each behind the filter's 4.7k.
* Vlfp is also the input source of the analysis.
Vlfp  lfpin 0 dc {vdd/2+vd/2} ac 1
Vlfn  lfnin 0 {vdd/2-vd/2}
Rlfp  lfpin lfp {4.7k*rscale}
Rlfn  lfnin lfn {4.7k*rscale}

* -----------------------------------------------------------------------------
* Bias chain
* -----------------------------------------------------------------------------
X20 iref iref_cp low vdd 0 bias_ref
X21 lfp lfn inp inn low low low low vdd 0 cal_mux
X22 inp inn gain2 gain1 gain0 band3 band2 band1 band0 iref en low vbn vddvic 0 vic

* -----------------------------------------------------------------------------
* Loads on vbn
* -----------------------------------------------------------------------------
* The ring, its replica and the prescaler carry every tail that hangs on vbn.
X23 p0 n0 p1 n1 p2 n2 p3 n3 low en vbn vbp vdd 0 ring
X30 p1 n1 low pre_p pre_n vbp vbn vdd 0 prescaler

* -----------------------------------------------------------------------------
* Probe tail
* -----------------------------------------------------------------------------
* A copy of one ring tail with its drain held at vtail. Hsense turns its
* drain current into a voltage, 1 V/A.
Nprobe ptail vbn 0 0 nmos_lvt l=40n nfin=384 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(384),1)}
Vprobe phold ptail 0
Vhold  phold 0 {vtail}
Hsense isense 0 Vprobe 1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* KLU gives wrong .noise results, so the sparse solver is used.
.options sparse
.control
op
let itail = i(Vprobe)
let vbn_v = v(vbn)
let vic_power_uw = -i(Vvic)*v(vddvic)*1e6
let pair_vds_a = v(x22.drna)-v(x22.srca)
let pair_vds_b = v(x22.drnb)-v(x22.srcb)
print itail vbn_v vic_power_uw pair_vds_a pair_vds_b
set sqrnoise
noise v(isense) Vlfp dec 20 1k 1g 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata tail_noise.data all
setplot noise2
let tail_noise_total = onoise_total
print tail_noise_total
rusage
.endc

.end
