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
* Switches
* -----------------------------------------------------------------------------
* a is pulled up and b down, against the loop's own inversion, which would
* otherwise pull b up with a and hold the ring near balance in reset. The
* release then flips stage 0 with a full differential step.
* 96 fins: holds a within 50 mV of vdd against the stage current. Off, it
* leaks 18 nA at tt and 0.6 uA at ss and 125 C, under 0.1% of the 1.4 mA
* that a stage draws at 3.0 GHz, its least in use.
N3 a rstb vdd vdd pmos_lvt l=20n nfin=96 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}
* 48 fins: holds b at 0.14 V at tt and 0.36 V at ss against the load, well
* below a. Off, it leaks 0.11 uA at ss and 125 C.
N5 b rst vss vss nmos_lvt l=20n nfin=48 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}

* -----------------------------------------------------------------------------
* Dummies
* -----------------------------------------------------------------------------
* Held off, so both outputs carry the same load
N4 b vdd vdd vdd pmos_lvt l=20n nfin=96 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}
N6 a vss vss vss nmos_lvt l=20n nfin=48 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}

C1 rstb vss {cwire}

.ends ring_start
