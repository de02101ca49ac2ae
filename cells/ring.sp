* =============================================================================
* ring.sp    four-stage replica-biased differential ring
* =============================================================================

.subckt ring p0 n0 p1 n1 p2 n2 p3 n3 rst en vbn vbp vdd vss

* -----------------------------------------------------------------------------
* Stages
* -----------------------------------------------------------------------------
* Stage 0 takes stage 3 crossed, the one inversion of the loop.
X0 n3 p3 p0 n0 vbp vbn vdd vss ring_stage
X1 p0 n0 p1 n1 vbp vbn vdd vss ring_stage
X2 p1 n1 p2 n2 vbp vbn vdd vss ring_stage
X3 p2 n2 p3 n3 vbp vbn vdd vss ring_stage

* -----------------------------------------------------------------------------
* Bias and start
* -----------------------------------------------------------------------------
X4 vbn vbp vref rst en vdd vss replica_bias
X5 p0 n0 rst vdd vss ring_start

* -----------------------------------------------------------------------------
* Dummy loads
* -----------------------------------------------------------------------------
* Stage 1 carries the prescaler's clock pair (20 fins) and the Q buffer (8),
* stage 3 the I buffer (8) and the prescaler's dummy, clock_load (20). The
* gate fins below give stages 0 and 2 the same 28 fins.
N1  vss p0 vss vss nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
N2  vss n0 vss vss nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
N3  vss p2 vss vss nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
N4  vss n2 vss vss nmos_lvt l=20n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}

* ring_start's drains on stage 0
* Its switch and dummy put 96 PMOS and 48 NMOS fins of off drain on p0 and
* n0. The same devices, held off, sit on stage 2, so stages 0 and 2 match,
* as do stages 1 and 3. The I to Q spacing spans stages 2 and 3 and the Q
* to I spacing stages 0 and 1, so the two are equal without the start
* switch's load on every stage.
N5  p2  vdd vdd vdd pmos_lvt l=20n nfin=96 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}
N6  n2  vdd vdd vdd pmos_lvt l=20n nfin=96 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}
N7  p2  vss vss vss nmos_lvt l=20n nfin=48 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}
N8  n2  vss vss vss nmos_lvt l=20n nfin=48 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C1 vref vss {cwire}
C2 p0   vss {cwire}
C3 n0   vss {cwire}
C4 p1   vss {cwire}
C5 n1   vss {cwire}
C6 p2   vss {cwire}
C7 n2   vss {cwire}
C8 p3   vss {cwire}
C9 n3   vss {cwire}

.ends ring
