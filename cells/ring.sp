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
* The prescaler's clock pair puts 20 fins of gate on p1 n1 and the output
* buffer 8 fins on p3 n3. Stages 0 and 2 carry 20 fins and stage 3 another
* 12, so all four stages see the same gate load. Stage 0 alone also carries
* ring_start's switch and dummy drains, 96 PMOS and 48 NMOS fins on each
* output.
N1 vss p0 vss vss nmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
N2 vss n0 vss vss nmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
N3 vss p2 vss vss nmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
N4 vss n2 vss vss nmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
N5 vss p3 vss vss nmos_lvt l=20n nfin=12 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(12),1)}
N6 vss n3 vss vss nmos_lvt l=20n nfin=12 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(12),1)}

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
