* =============================================================================
* ring_start.sp    reset switch and matching dummy for the ring
* =============================================================================

.subckt ring_start a b rst vdd vss

* -----------------------------------------------------------------------------
* Reset inverter
* -----------------------------------------------------------------------------
* 1 fin: the switch turns off in about 90 ps at tt, under half a ring cycle
N1 rstb rst vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N2 rstb rst vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* -----------------------------------------------------------------------------
* Switch and dummy
* -----------------------------------------------------------------------------
* A pull-up is used because a pull-down on a also drags the shared tail, which
* lowers b as well and leaves the later stages balanced.
* 96 fins: holds a within 50 mV of vdd against the stage current. Off, it
* leaks 18 nA at tt and 0.6 uA at ss and 125 C, under 1% of 1.4 mA.
N3 a rstb vdd vdd pmos_lvt l=20n nfin=96 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}

* Dummy of the same size, held off, so both outputs carry equal load.
N4 b vdd vdd vdd pmos_lvt l=20n nfin=96 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}

C1 rstb vss {cwire}

.ends ring_start
