* =============================================================================
* vic.sp    linear differential V-I converter and ring tail bias
* =============================================================================

.subckt vic inp inn gain2 gain1 gain0 band3 band2 band1 band0 iref en rst vbn vdd vss

* -----------------------------------------------------------------------------
* Control inversion
* -----------------------------------------------------------------------------
* 1 fin each: static codes into switch gates of 64 fins at most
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
* 1 fin: static drive of the bypass and boost gates
N40 rstb   rst   vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N41 rstb   rst   vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* -----------------------------------------------------------------------------
* Reference mirror
* -----------------------------------------------------------------------------
* 2 fins on iref: 10 uA into an 8-fin diode, 1.25 uA a fin for every PMOS copy
N1  pbias iref vss  vss nmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N2  pbias pbias srcref vdd pmos_lvt l=40n nfin=8 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(8),1)}
* Every PMOS on pbias and pfilt has a source resistor of 80k over its fin
* count (0.1 V at tt), so every copy keeps the diode's ratio. A copy's noise
* current then falls towards 4kT/R, well below that of the bare device in
* weak inversion, and leakage into pfilt moves the copies less.
R6  srcref vdd {10k*rscale}
* en low lifts pbias to vdd, which turns off every PMOS copy.
N3  pbias en    vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}

* -----------------------------------------------------------------------------
* Gate line filter and bypass
* -----------------------------------------------------------------------------
* Every copy after pbias sits on pfilt. The devices ahead of it (bias_ref and
* the reference mirror) run near 10 uA and would otherwise set the ring's
* jitter. 500k and 10p give a 32 kHz corner at tt. The resistor's own noise
* above the corner falls as fc/C (1M and 2p alone gave 3.3 ps at N = 12),
* and gate leakage across a larger resistor shifts the centre current and
* stalls the operating point of the vco bench.
R5  pbias pfilt {500k*rscale}
C20 pfilt vdd   {10p*cscale}
* The bypass shorts the resistor while rst is high. 32 fins: both halves
* see only about 0.35 V of drive at the gate level, and C20 must follow
* pbias within a few ns.
N42 pbias rst  pfilt vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
N43 pbias rstb pfilt vdd pmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
* en low must also stop the copies on the filtered line at once.
N44 pfilt en   vdd   vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}

* -----------------------------------------------------------------------------
* Reset boost
* -----------------------------------------------------------------------------
* At power-up C20 starts at vdd, and 10 uA alone would take about 300 ns to
* pull it to the gate level. While rst is high a copy of the reference at
* eight times the current and the same fin density joins pbias, so the level
* is unchanged and pfilt slews in about 40 ns.
N45 boostn iref vss    vss nmos_lvt l=40n nfin=14 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(14),1)}
N46 pbias  rst  boostn vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
N47 boostp pbias srcbst vdd pmos_lvt l=40n nfin=56 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(56),1)}
R7  srcbst vdd {1.43k*rscale}
N48 pbias  rstb boostp vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}

* -----------------------------------------------------------------------------
* Tail bias of the input pair
* -----------------------------------------------------------------------------
* 64 fins at 10 uA: weak inversion, so the tails hold their current down to
* about 0.1 V across them
N4  nbias pfilt srcnb vdd pmos_lvt l=40n nfin=8  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(8),1)}
R8  srcnb vdd {10k*rscale}
N5  nbias nbias vss vss nmos_lvt l=40n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}

* -----------------------------------------------------------------------------
* Degenerated input pair
* -----------------------------------------------------------------------------
* 2560 fins at 40 uA: Vgs near 0.13 V, so the sources stay near 0.1 V with
* the inputs at vdd/2 minus 0.125 V
N6  drna inp srca vss nmos_lvt l=20n nfin=2560 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2560),1)}
N7  drnb inn srcb vss nmos_lvt l=20n nfin=2560 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2560),1)}
* 256 fins: 40 uA tails, against 33 uA of signal at code 7 and 0.25 V.
* No headroom is left under the sources for degeneration, so the tails stay
* the largest source of the difference path.
N8  srca nbias vss vss nmos_lvt l=40n nfin=256 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(256),1)}
N9  srcb nbias vss vss nmos_lvt l=40n nfin=256 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(256),1)}

* -----------------------------------------------------------------------------
* Gain array
* -----------------------------------------------------------------------------
* Conductance between the sources is 0.72 + 0.097 * code of nominal
* (95.8 uS), so codes 0 to 7 span 0.72 to 1.40 in steps of 7 to 13 percent.
* The pair's own source resistance narrows the span at the VCO.
R1  srca srcb   {14.5k*rscale}
R2  srca leg0   {107k*rscale}
R3  srca leg1   {53.8k*rscale}
R4  srca leg2   {27k*rscale}
* 32 fins: on-resistance near 2% of the smallest leg
N10 leg0 gain0 srcb vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
N11 leg1 gain1 srcb vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
N12 leg2 gain2 srcb vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}

* -----------------------------------------------------------------------------
* Difference current
* -----------------------------------------------------------------------------
* The difference is copied 1 to 1 and the gain array sets the whole gain.
* A 1 to 2 copy would carry the noise of the tails and diodes to vbn at
* twice the current, so at four times the power.
* 512 fins at 78 nA a fin lower the diode drop by about 50 mV, and 625 Ohm
* take back only half of that, so the pair drains stay above the highest
* source by 0.1 V at Vd = +0.25 V at ss. The resistors halve the devices'
* noise, and a larger value adds about as much noise as it removes.
N13 drna drna srcda vdd pmos_lvt l=40n nfin=512 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(512),1)}
N14 drnb drnb srcdb vdd pmos_lvt l=40n nfin=512 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(512),1)}
N15 vbn  drna srcca vdd pmos_lvt l=40n nfin=512 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(512),1)}
N16 flip drnb srccb vdd pmos_lvt l=40n nfin=512 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(512),1)}
R16 srcda vdd {625*rscale}
R17 srcdb vdd {625*rscale}
R18 srcca vdd {625*rscale}
R19 srccb vdd {625*rscale}
* 1.25k: 0.05 V at rest and 0.09 V at full signal, so N18 keeps 0.17 V at
* the lowest vbn (band 0, Vd = -0.25 V, ss). Twice the value left it under
* 0.08 V there.
N17 flip flip srcfa vss nmos_lvt l=40n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
N18 vbn  flip srcfb vss nmos_lvt l=40n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
R14 srcfa vss {1.25k*rscale}
R15 srcfb vss {1.25k*rscale}

* -----------------------------------------------------------------------------
* Centre current
* -----------------------------------------------------------------------------
* 84 fins: 105 uA for band 0, then 25 uA a band code. The source resistors
* are 80k over the fin count, as on the reference diode.
N19 vbn   pfilt srcc  vdd pmos_lvt l=40n nfin=84  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(84),1)}
N20 cell0 pfilt srcc0 vdd pmos_lvt l=40n nfin=20  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
N21 cell1 pfilt srcc1 vdd pmos_lvt l=40n nfin=40  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(40),1)}
N22 cell2 pfilt srcc2 vdd pmos_lvt l=40n nfin=80  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(80),1)}
N23 cell3 pfilt srcc3 vdd pmos_lvt l=40n nfin=160 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(160),1)}
R9  srcc  vdd {952*rscale}
R10 srcc0 vdd {4k*rscale}
R11 srcc1 vdd {2k*rscale}
R12 srcc2 vdd {1k*rscale}
R13 srcc3 vdd {500*rscale}
N24 vbn band0b cell0 vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
N25 vbn band1b cell1 vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
N26 vbn band2b cell2 vdd pmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
N27 vbn band3b cell3 vdd pmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}

* -----------------------------------------------------------------------------
* Output diode
* -----------------------------------------------------------------------------
* 48 fins: the 192-fin ring tails copy it 4 times. A 1 to 16 copy left the
* diode near 80 uA, where its own shot-like noise alone gave about 2.7 ps.
N28 vbn vbn vss vss nmos_lvt l=40n nfin=48 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}
* en low pulls vbn down and stops the ring.
N29 vbn enb vss vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}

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
C12 leg0   vss {cwire}
C13 leg1   vss {cwire}
C14 leg2   vss {cwire}
C15 flip   vss {cwire}
C16 cell0  vss {cwire}
C17 cell1  vss {cwire}
C18 cell2  vss {cwire}
C19 cell3  vss {cwire}
C21 rstb   vss {cwire}
C22 pfilt  vss {cwire}
C23 boostn vss {cwire}
C24 boostp vss {cwire}
C25 srcref vss {cwire}
C26 srcbst vss {cwire}
C27 srcnb  vss {cwire}
C28 srcc   vss {cwire}
C29 srcc0  vss {cwire}
C30 srcc1  vss {cwire}
C31 srcc2  vss {cwire}
C32 srcc3  vss {cwire}
C33 srcfa  vss {cwire}
C34 srcfb  vss {cwire}
C35 srcda  vss {cwire}
C36 srcdb  vss {cwire}
C37 srcca  vss {cwire}
C38 srccb  vss {cwire}

.ends vic
