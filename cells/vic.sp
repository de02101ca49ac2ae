* =============================================================================
* vic.sp    linear differential V-I converter and ring tail bias
* =============================================================================

.subckt vic inp inn gain2 gain1 gain0 band3 band2 band1 band0 iref en rst vbn vdd vss

* -----------------------------------------------------------------------------
* Control inversion
* -----------------------------------------------------------------------------
* 16 fins: enb drives about 4400 fins of switch gate, an edge of about
* 0.3 ns at tt, which also softens the kick on pbias at a wake
N30 enb    en    vss    vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
N31 enb    en    vdd    vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
* band3b to band0b are NANDs with en, so standby also opens the band
* switches. 1 fin each: static codes into switch gates of 640 fins at most
N32 band3b band3 nand3  vss nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N62 nand3  en    vss    vss nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N33 band3b band3 vdd    vdd pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N63 band3b en    vdd    vdd pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N34 band2b band2 nand2  vss nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N64 nand2  en    vss    vss nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N35 band2b band2 vdd    vdd pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N65 band2b en    vdd    vdd pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N36 band1b band1 nand1  vss nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N66 nand1  en    vss    vss nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N37 band1b band1 vdd    vdd pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N67 band1b en    vdd    vdd pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N38 band0b band0 nand0  vss nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N68 nand0  en    vss    vss nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N39 band0b band0 vdd    vdd pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N69 band0b en    vdd    vdd pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
* 4 fins: rstb drives the 320-fin bypass gate
N40 rstb   rst   vss    vss nmos_lvt l=20n nfin=4  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N41 rstb   rst   vdd    vdd pmos_lvt l=20n nfin=4  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}

* -----------------------------------------------------------------------------
* Reference mirror
* -----------------------------------------------------------------------------
* The pair repeats bias_ref's output diode 80 times, source resistor
* included, so the two match by fins and the copy keeps 0.12 V a side: 800 uA
* into a 640-fin diode, 1.25 uA a fin for every PMOS copy. The gate line
* settles through this pair alone in RESET, so the level in and after RESET
* is set by the same devices. At 800 uA, pfilt ends the 256 ns of RESET
* 0.76 mV above its final level at ss (power-up deck run on to 500 ns).
* Each side is a keeper of 16 units (N1 and N2) and a main part of 64 (N3
* and N44), all at one density. Standby opens the main part's sources, so the
* keeper alone holds pbias, and with it pfilt, near its level at 160 uA, while
* the main part's gates and drains stay on their lines and need no charge on
* waking. The bypass closes for the wake cycles, so C20 returns to the whole
* pair's level before BAND.
* 1024 fins over 750 Ohm: 16 units of bias_ref's 64-fin diode over 12k. At
* 8 units the keeper's level lay up to 7.1 mV from the whole pair's over 64
* seeds.
N1  pbias iref srcn1  vss nmos_lvt l=40n nfin=1024 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1024),1)}
R20 srcn1 vss {750*rscale}
* 4096 fins over 12k/64 less the switch's 8 Ohm at tt
N3  pbias iref srcn3  vss nmos_lvt l=40n nfin=4096 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4096),1)}
R21 srcn3 swn3 {179.3*rscale}
* 128 fins over 80k/128
N2  pbias pbias srcref vdd pmos_lvt l=40n nfin=128 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(128),1)}
* Every PMOS on pbias and pfilt has a source resistor of 80k over its fin
* count (0.1 V at tt), so every copy keeps the diode's ratio. A copy's noise
* current then falls towards 4kT/R, well below that of the bare device in
* weak inversion, and leakage into pfilt moves the copies less.
R6  srcref vdd {625*rscale}
* 512 fins over 80k/512 less the switch's 11 Ohm at tt
N44 pbias pbias srcm2 vdd pmos_lvt l=40n nfin=512 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(512),1)}
R7  srcm2 swm2 {145.1*rscale}
* Source switches of the main part, with the full supply as drive. Each is
* a stack of two 1280-fin devices, the on-resistance of one 640-fin device
* (8 and 11 Ohm at tt), so it follows the corners as before.
N45 swn3  en  midn3 vss nmos_lvt l=20n nfin=1280 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1280),1)}
N47 midn3 en  vss   vss nmos_lvt l=20n nfin=1280 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1280),1)}
N46 swm2  enb midm2 vdd pmos_lvt l=20n nfin=1280 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1280),1)}
N48 midm2 enb vdd   vdd pmos_lvt l=20n nfin=1280 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1280),1)}
* Standby ties each stack's middle to the far rail, so the device next to
* the main part sees 0.3 V of reverse gate drive and its leakage no longer
* reaches the keeper's line. The outer device's leakage now flows from rail
* to rail (about 10 uA at ss and 125 C). Single 640-fin switches leaked 1.1
* and 2.9 uA through the main part there and moved the kept level by
* +2.3 mV. At the same on-resistance, devices of 60 nm leak about half as
* much, and plain stacks nearly as much.
* 4 fins: each tie holds its node within 15 mV of its rail against up to
* 8 uA of the outer device's leakage.
N49 midn3 en  vdd   vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N50 midm2 enb vss   vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
* 1M across each switch gives the main part's sources a defined level while
* it is off, for under 1 uA. Without them the vco deck at band 3 and ff found
* no operating point, with source stepping failing as well as gmin stepping.
R22 swn3 vss {1meg*rscale}
R23 swm2 vdd {1meg*rscale}

* -----------------------------------------------------------------------------
* Gate line filter and bypass
* -----------------------------------------------------------------------------
* Every copy after pbias sits on pfilt. The devices ahead of it (bias_ref and
* the reference mirror) run near 10 uA and would otherwise set the ring's
* jitter. 50k and 100p give a 32 kHz corner at tt. Both were scaled with the
* copies' fins, so the copies' gate leakage moves pfilt no more than it did
* across 500k. The resistor's noise above the corner falls as fc/C (1M and
* 2p alone gave 3.3 ps at N = 12), and 2M stalled the operating point of the
* vco bench.
R5  pbias pfilt {50k*rscale}
C20 pfilt vdd   {100p*cscale}
* The bypass shorts the resistor while rst is high. 320 fins: both halves
* see only about 0.35 V of drive at the gate level, and C20 must follow
* pbias within a few ns.
N42 pbias rst  pfilt vss nmos_lvt l=20n nfin=320 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(320),1)}
N43 pbias rstb pfilt vdd pmos_lvt l=20n nfin=320 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(320),1)}

* -----------------------------------------------------------------------------
* Tail bias of the input pair
* -----------------------------------------------------------------------------
* 640 fins at 100 uA: weak inversion, so the tails hold their current down
* to about 0.1 V across them
N4  nbdrn pfilt srcnb vdd pmos_lvt l=40n nfin=80  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(80),1)}
R8  srcnb vdd  {1k*rscale}
N5  nbias nbias vss   vss nmos_lvt l=40n nfin=640 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(640),1)}

* -----------------------------------------------------------------------------
* Degenerated input pair
* -----------------------------------------------------------------------------
* 25600 fins at 400 uA: Vgs near 0.13 V, so the sources stay near 0.1 V with
* the inputs at vdd/2 minus 0.125 V
N6  drna inp srca vss nmos_lvt l=20n nfin=25600 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(25600),1)}
N7  drnb inn srcb vss nmos_lvt l=20n nfin=25600 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(25600),1)}
* 2560 fins: 400 uA tails, against 330 uA of signal at code 7 and 0.25 V.
* No headroom is left under the sources for degeneration, so the tails stay
* the largest source of the difference path.
N8  srca nbias vss vss nmos_lvt l=40n nfin=2560 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2560),1)}
N9  srcb nbias vss vss nmos_lvt l=40n nfin=2560 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2560),1)}

* -----------------------------------------------------------------------------
* Gain array
* -----------------------------------------------------------------------------
* Conductance between the sources is 0.72 + 0.097 * code of nominal
* (958 uS), so codes 0 to 7 span 0.72 to 1.40 in steps of 7 to 13 percent.
* The pair's own source resistance narrows the span at the VCO.
R1  srca srcb {1.45k*rscale}
R2  srca leg0 {10.7k*rscale}
R3  srca leg1 {5.38k*rscale}
R4  srca leg2 {2.7k*rscale}
* 320 fins: on-resistance near 2% of the smallest leg
N10 leg0 gain0 srcb vss nmos_lvt l=20n nfin=320 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(320),1)}
N11 leg1 gain1 srcb vss nmos_lvt l=20n nfin=320 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(320),1)}
N12 leg2 gain2 srcb vss nmos_lvt l=20n nfin=320 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(320),1)}

* -----------------------------------------------------------------------------
* Difference current
* -----------------------------------------------------------------------------
* The difference is copied 1 to 1 and the gain array sets the whole gain.
* A 1 to 2 copy would carry the noise of the tails and diodes to vbn at
* twice the current, so at four times the power.
* 5120 fins at 78 nA a fin lower the diode drop by about 50 mV, and 62.5 Ohm
* take back only half of that, so the pair drains stay above the highest
* source by 0.1 V at Vd = +0.25 V at ss. The resistors halve the devices'
* noise, and a larger value adds about as much noise as it removes.
N13 drna drna srcda vdd pmos_lvt l=40n nfin=5120 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(5120),1)}
N14 drnb drnb srcdb vdd pmos_lvt l=40n nfin=5120 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(5120),1)}
N15 vbn  drna srcca vdd pmos_lvt l=40n nfin=5120 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(5120),1)}
N16 flip drnb srccb vdd pmos_lvt l=40n nfin=5120 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(5120),1)}
R16 srcda vdd {62.5*rscale}
R17 srcdb vdd {62.5*rscale}
R18 srcca vdd {62.5*rscale}
R19 srccb vdd {62.5*rscale}
* 125 Ohm: 0.05 V at rest and 0.09 V at full signal, so N18 keeps 0.17 V at
* the lowest vbn (band 0, Vd = -0.25 V, ss). Twice the value left it under
* 0.08 V there.
N17 flip flip srcfa vss nmos_lvt l=40n nfin=320 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(320),1)}
N18 vbn  flip srcfb vss nmos_lvt l=40n nfin=320 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(320),1)}
R14 srcfa vss {125*rscale}
R15 srcfb vss {125*rscale}

* -----------------------------------------------------------------------------
* Centre current
* -----------------------------------------------------------------------------
* 840 fins: 1.05 mA for band 0, then 250 uA a band code. The source
* resistors are 80k over the fin count, as on the reference diode.
N19 cdrn  pfilt srcc  vdd pmos_lvt l=40n nfin=840  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(840),1)}
N20 cell0 pfilt srcc0 vdd pmos_lvt l=40n nfin=200  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(200),1)}
N21 cell1 pfilt srcc1 vdd pmos_lvt l=40n nfin=400  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(400),1)}
N22 cell2 pfilt srcc2 vdd pmos_lvt l=40n nfin=800  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(800),1)}
N23 cell3 pfilt srcc3 vdd pmos_lvt l=40n nfin=1600 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1600),1)}
R9  srcc  vdd  {95.2*rscale}
R10 srcc0 vdd {400*rscale}
R11 srcc1 vdd {200*rscale}
R12 srcc2 vdd {100*rscale}
R13 srcc3 vdd {50*rscale}
N24 vbn band0b cell0 vdd pmos_lvt l=20n nfin=160 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(160),1)}
N25 vbn band1b cell1 vdd pmos_lvt l=20n nfin=160 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(160),1)}
N26 vbn band2b cell2 vdd pmos_lvt l=20n nfin=320 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(320),1)}
N27 vbn band3b cell3 vdd pmos_lvt l=20n nfin=640 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(640),1)}

* -----------------------------------------------------------------------------
* Standby switches
* -----------------------------------------------------------------------------
* en low opens the drains of the copies on pfilt, the band cells through
* band0b to band3b. The pair's tails lose nbias, so the whole output current
* stops, while pbias, pfilt and C20 keep their level. Switches at the
* sources, driven by enb, left the operating point of the vco and vic_dc
* benches to source stepping. Twice the copy's fins: under 5 mV of the
* copy's drain headroom.
N52 nbias enb nbdrn vdd pmos_lvt l=20n nfin=160  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(160),1)}
N53 vbn   enb cdrn  vdd pmos_lvt l=20n nfin=1680 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1680),1)}

* -----------------------------------------------------------------------------
* Output diode
* -----------------------------------------------------------------------------
* 480 fins, one and a quarter ring tails: each 384-fin tail copies it 1 to
* 0.8. The whole output path was scaled ten times in fins and current from a
* 48-fin diode, against the 192-fin tails of that time. At eight times (384
* fins) the chain still gave 1.50 ps at N = 12.
N28 vbn vbn vss vss nmos_lvt l=40n nfin=480 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(480),1)}
* en low pulls vbn down and stops the ring.
N29 vbn enb vss vss nmos_lvt l=20n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}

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
C25 srcref vss {cwire}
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
C40 nbdrn  vss {cwire}
C41 cdrn   vss {cwire}
C42 nand3  vss {cwire}
C43 nand2  vss {cwire}
C44 nand1  vss {cwire}
C45 nand0  vss {cwire}
C46 srcn1  vss {cwire}
C23 srcn3  vss {cwire}
C24 srcm2  vss {cwire}
C26 swn3   vss {cwire}
C39 swm2   vss {cwire}
C47 midn3  vss {cwire}
C48 midm2  vss {cwire}

.ends vic
