* =============================================================================
* vic.sp    linear differential V-I converter and ring tail bias
* =============================================================================

.subckt vic inp inn gain2 gain1 gain0 band3 band2 band1 band0 iref en vbn vdd vss

* -----------------------------------------------------------------------------
* Control inversion
* -----------------------------------------------------------------------------
* 1 fin each: static codes into switch gates of 16 fins at most
N30 enb    en    vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N31 enb    en    vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N32 band3b band3 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N33 band3b band3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N34 band2b band2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N35 band2b band2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N36 band1b band1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N37 band1b band1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N38 band0b band0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N39 band0b band0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* -----------------------------------------------------------------------------
* Reference mirror
* -----------------------------------------------------------------------------
* 2 fins on iref: 10 uA into an 8-fin diode, 1.25 uA a fin for every PMOS copy
N1  pbias iref vss  vss nmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N2  pbias pbias vdd vdd pmos_lvt l=40n nfin=8 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(8),1)}
* en low lifts pbias to vdd, which turns off every PMOS copy.
N3  pbias en    vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}

* -----------------------------------------------------------------------------
* Tail bias of the input pair
* -----------------------------------------------------------------------------
* 64 fins at 10 uA: weak inversion, so the tails hold their current down to
* about 0.1 V across them
N4  nbias pbias vdd vdd pmos_lvt l=40n nfin=8  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(8),1)}
N5  nbias nbias vss vss nmos_lvt l=40n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}

* -----------------------------------------------------------------------------
* Degenerated input pair
* -----------------------------------------------------------------------------
* 640 fins at 10 uA: Vgs near 0.13 V, so the sources stay near 0.1 V with
* the inputs at vdd/2 minus 0.125 V
N6  drna inp srca vss nmos_lvt l=20n nfin=640 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(640),1)}
N7  drnb inn srcb vss nmos_lvt l=20n nfin=640 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(640),1)}
* 64 fins: 10 uA tails, twice the worst signal current
N8  srca nbias vss vss nmos_lvt l=40n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
N9  srcb nbias vss vss nmos_lvt l=40n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}

* -----------------------------------------------------------------------------
* Gain array
* -----------------------------------------------------------------------------
* Conductance between the sources is 0.72 + 0.097 * code of nominal
* (9.9 uS), so codes 0 to 7 span 0.72 to 1.40 in steps of 7 to 13 percent.
* The pair's own source resistance narrows the span at the VCO to about 1.65.
R1  srca srcb   {140k*rscale}
R2  srca leg0   {1.03meg*rscale}
R3  srca leg1   {518k*rscale}
R4  srca leg2   {260k*rscale}
N10 leg0 gain0 srcb vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N11 leg1 gain1 srcb vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N12 leg2 gain2 srcb vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}

* -----------------------------------------------------------------------------
* Difference current
* -----------------------------------------------------------------------------
* 32-fin diodes keep the pair drains near 0.45 V, above the highest source,
* and the 64-fin copies double the difference current.
N13 drna drna vdd vdd pmos_lvt l=40n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
N14 drnb drnb vdd vdd pmos_lvt l=40n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
N15 vbn  drna vdd vdd pmos_lvt l=40n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
N16 flip drnb vdd vdd pmos_lvt l=40n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
N17 flip flip vss vss nmos_lvt l=40n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
N18 vbn  flip vss vss nmos_lvt l=40n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}

* -----------------------------------------------------------------------------
* Centre current
* -----------------------------------------------------------------------------
* 21 fins: 26 uA for band 0, then 6.25 uA a band code
N19 vbn   pbias vdd vdd pmos_lvt l=40n nfin=21 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(21),1)}
N20 cell0 pbias vdd vdd pmos_lvt l=40n nfin=5  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(5),1)}
N21 cell1 pbias vdd vdd pmos_lvt l=40n nfin=10 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(10),1)}
N22 cell2 pbias vdd vdd pmos_lvt l=40n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
N23 cell3 pbias vdd vdd pmos_lvt l=40n nfin=40 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(40),1)}
N24 vbn band0b cell0 vdd pmos_lvt l=20n nfin=4  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N25 vbn band1b cell1 vdd pmos_lvt l=20n nfin=4  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N26 vbn band2b cell2 vdd pmos_lvt l=20n nfin=8  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(8),1)}
N27 vbn band3b cell3 vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}

* -----------------------------------------------------------------------------
* Output diode
* -----------------------------------------------------------------------------
* 12 fins: the 192-fin ring tails copy it 16 times
N28 vbn vbn vss vss nmos_lvt l=40n nfin=12 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(12),1)}
* en low pulls vbn down and stops the ring.
N29 vbn enb vss vss nmos_lvt l=20n nfin=8  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(8),1)}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C1  enb    vss {cwire}
C2  band3b vss {cwire}
C3  band2b vss {cwire}
C4  band1b vss {cwire}
C5  band0b vss {cwire}
C6  pbias  vss {cwire}
C7  nbias  vss {cwire}
C8  drna   vss {cwire}
C9  drnb   vss {cwire}
C10 srca   vss {cwire}
C11 srcb   vss {cwire}
C12 leg0  vss {cwire}
C13 leg1  vss {cwire}
C14 leg2  vss {cwire}
C15 flip   vss {cwire}
C16 cell0  vss {cwire}
C17 cell1  vss {cwire}
C18 cell2  vss {cwire}
C19 cell3  vss {cwire}

.ends vic
