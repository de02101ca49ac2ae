* =============================================================================
* ring_start.sp    reset switch and matching dummy for the ring
* =============================================================================

.subckt ring_start a b rst vdd vss

X1 vss vdd rst rstb INVx1_ASAP7_75t_L

* A pull-up is used because a pull-down on a also drags the shared tail, which
* lowers b as well and leaves the later stages balanced.
* 96 fins: holds a within 50 mV of vdd against the stage current. Off, it
* leaks 18 nA at tt and 0.6 uA at ss and 125 C, under 1% of 1.4 mA.
N1 a rstb vdd vdd pmos_lvt l=20n nfin=96 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}

* Dummy of the same size, held off, so both outputs carry equal load.
N2 b vdd vdd vdd pmos_lvt l=20n nfin=96 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}

C1 rstb vss {cwire}

.ends ring_start
