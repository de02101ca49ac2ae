* =============================================================================
* cal_mux.sp    VIC input select, calibration ladder and filter short
* =============================================================================

.subckt cal_mux lfp lfn inp inn force sel cal1 cal0 vdd vss

* -----------------------------------------------------------------------------
* Decode
* -----------------------------------------------------------------------------
* cal1 cal0 = 01 gives +Vcal, 10 gives -Vcal, 00 and 11 give zero.
X1  vss vdd force forceb INVx1_ASAP7_75t_L
X2  vss vdd sel   selb   INVx1_ASAP7_75t_L
X3  vss vdd cal0  cal0b  INVx1_ASAP7_75t_L
X4  vss vdd cal1  cal1b  INVx1_ASAP7_75t_L
X5  vss vdd sel cal0 cal1b plus  AND3x1_ASAP7_75t_L
X6  vss vdd sel cal1 cal0b minus AND3x1_ASAP7_75t_L
X7  vss vdd cal0 cal1 same       XNOR2xp5_ASAP7_75t_L
X8  vss vdd same sel zero        AND2x2_ASAP7_75t_L
X9  vss vdd plus  plusb  INVx1_ASAP7_75t_L
X10 vss vdd minus minusb INVx1_ASAP7_75t_L
X11 vss vdd zero  zerob  INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Ladder
* -----------------------------------------------------------------------------
* Taps at 19/28, 14/28 and 9/28 of vdd, so Vcal is 0.357 vdd (0.25 V at tt).
* The VIC inputs are gates, so the taps carry no DC load.
R1 vdd  high {45k*rscale}
R2 high mid  {25k*rscale}
R3 mid  low  {25k*rscale}
R4 low  vss  {45k*rscale}

* -----------------------------------------------------------------------------
* Filter short
* -----------------------------------------------------------------------------
* 64 fins a side: about 125 Ohm at tt and 175 Ohm at ss with both ends at
* vdd/2, under R/20
N1 lfp force lfn vss nmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
N2 lfp forceb lfn vdd pmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}

* -----------------------------------------------------------------------------
* Filter to VIC
* -----------------------------------------------------------------------------
N3 lfp selb inp vss nmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
N4 lfp sel inp vdd pmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
N5 lfn selb inn vss nmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
N6 lfn sel inn vdd pmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}

* -----------------------------------------------------------------------------
* Ladder to VIC
* -----------------------------------------------------------------------------
* 4 fins: these switches only charge the VIC input gates
N7 high plus inp vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N8 high plusb inp vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N9 low plus inn vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N10 low plusb inn vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N11 low minus inp vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N12 low minusb inp vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N13 high minus inn vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N14 high minusb inn vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N15 mid zero inp vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N16 mid zerob inp vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N17 mid zero inn vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N18 mid zerob inn vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C1  forceb vss {cwire}
C2  selb   vss {cwire}
C3  cal0b  vss {cwire}
C4  cal1b  vss {cwire}
C5  plus   vss {cwire}
C6  minus  vss {cwire}
C7  same   vss {cwire}
C8  zero   vss {cwire}
C9  plusb  vss {cwire}
C10 minusb vss {cwire}
C11 zerob  vss {cwire}
C12 high   vss {cwire}
C13 mid    vss {cwire}
C14 low    vss {cwire}

.ends cal_mux
