* =============================================================================
* bias_ref.sp    reference current, vdd over a resistor
* =============================================================================

.subckt bias_ref iref iref_cp rst vdd vss

* -----------------------------------------------------------------------------
* Ratio of vdd
* -----------------------------------------------------------------------------
* 4/7 of vdd puts 0.40 V on the reference resistor at tt. 0.1p keeps vset
* within 9 ns of a vdd ramp. With 1p it lagged by 86 ns, and the amplifier
* stayed nearly off for the first 200 ns. The output filter below does the
* noise filtering.
R1 vdd vset {150k*rscale}
R2 vset vss {200k*rscale}
C1 vset vss {0.1p*cscale}

* -----------------------------------------------------------------------------
* Amplifier bias
* -----------------------------------------------------------------------------
R3 vdd tailbias {75k*rscale}
N1 tailbias tailbias vss vss nmos_lvt l=40n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}

* -----------------------------------------------------------------------------
* Amplifier
* -----------------------------------------------------------------------------
* The pair's and load's offsets reach R4 one to one, so both are wide. The
* long load adds less of its own offset, because its gm per ampere is lower.
* 4 fins: tail at 0.1 V with the inputs near 0.4 V
N2 tail tailbias vss vss nmos_lvt l=40n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
* 64 fins: 3 mV rms a side
N3 mirror sense tail vss nmos_lvt l=40n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
N4 gate vset tail vss nmos_lvt l=40n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
* 64 fins at l=400n
N5 mirror mirror vdd vdd pmos_lvt l=400n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
N6 gate mirror vdd vdd pmos_lvt l=400n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
* dominant pole of the loop
C2 gate vdd {0.5p*cscale}

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* With no current, gate sits near vdd and sense at 0 V, so N14 conducts
* strongly and pulls gate down. Once sense rises above gate its Vsg is
* negative and only a few nA of leakage flow. An NMOS from gate to sense,
* tried first, fed its own current into R4 and stalled near 4 uA.
* 32 fins: it stops conducting about 0.1 V before the loop settles, where
* 8 fins stopped 0.2 V short and left the amplifier to slew the rest.
N14 vss sense gate vdd pmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}

* -----------------------------------------------------------------------------
* Reference resistor
* -----------------------------------------------------------------------------
* N7 and N10 are one ratio of the output current and take no degeneration,
* which would leave too little under N10 at ss and -40 C. 128 fins at l=2u:
* 2.2 mV rms a device. At 256 fins the pair alone still gave 3.6% of spread
* to the reference current over 64 seeds, and stopped the power-up run at tt
* with a time step too small; at 128 the whole reference spreads by 4.2%.
N7 sense gate vdd vdd pmos_lvt l=2u nfin=128 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(128),1)}
R4 sense vss {40k*rscale}

* -----------------------------------------------------------------------------
* Noise filter and bypass
* -----------------------------------------------------------------------------
* 100k and 4p give a 400 kHz corner at tt. The gate is shorted past the
* resistor while rst is high, so the reference settles within the reset.
* The copies' gate leakage (N10 and N15) flows through R5 after the reset
* and not in it: at 200k and 2p, with N15 added, the VIC's centre current
* stepped -0.95% across RESET at tt, and -1.02% at the worst of 64 seeds
* (CI run of f6527eb, doc/notes/matching.md, section 4).
R5 gate gatefilt {100k*rscale}
C3 gatefilt vdd {4p*cscale}
* 1 fin: static drive of the 16-fin bypass gate
N12 rstb rst vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N13 rstb rst vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
* 16 fins: both halves run with only 0.35 V of drive at the gate level, and
* 2 fins left C3 settling over about 200 ns.
N8 gate rst gatefilt vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
N9 gate rstb gatefilt vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}

* -----------------------------------------------------------------------------
* Output mirror
* -----------------------------------------------------------------------------
* same size as the sense device, 1 to 1
N10 iref gatefilt vdd vdd pmos_lvt l=2u nfin=128 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(128),1)}
* 64 fins over 12k (0.12 V): the diode that every first copy repeats at its
* own fin count, with 12k over the count's ratio under its source
N11 iref iref srcout vss nmos_lvt l=40n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
R6 srcout vss {12k*rscale}

* The pump's own leg, N10 and N11 again. The pump's pass gate joins its
* 1536-fin feed device, held at vss in standby, to this diode when pump_en
* rises, and its feed's drain follows every pulse. On the VIC's iref, the
* pass gate's charge pulled iref 67 mV down at ff, and the ring ran 1.3 MHz
* slow for the next three cycles at least: 1.1 ps a cycle of drift in a loop
* started in lock (doc/notes/loop.md, section 19). 10 uA more.
N15 iref_cp gatefilt vdd vdd pmos_lvt l=2u nfin=128 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(128),1)}
N16 iref_cp iref_cp srcout_cp vss nmos_lvt l=40n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
R7 srcout_cp vss {12k*rscale}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C4  vset     vss {cwire}
C5  tailbias vss {cwire}
C6  tail     vss {cwire}
C7  mirror   vss {cwire}
C8  gate     vss {cwire}
C9  sense    vss {cwire}
C10 gatefilt vss {cwire}
C11 rstb     vss {cwire}
C12 srcout   vss {cwire}
C13 srcout_cp vss {cwire}

.ends bias_ref
