* =============================================================================
* cal_mux.sp    VIC input select, calibration ladder and filter force
* =============================================================================

.subckt cal_mux lfp lfn inp inn force sel cal1 cal0 vdd vss

* -----------------------------------------------------------------------------
* Decode
* -----------------------------------------------------------------------------
* cal1 cal0 = 01 gives +Vcal, 10 gives -Vcal, 00 and 11 give zero.
* 1 fin throughout: static codes, and the heaviest load is the 128 fins of
* gate on selb

* input inverters
N19  forceb force  vss    vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N20  forceb force  vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N21  selb   sel    vss    vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N22  selb   sel    vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N23  cal0b  cal0   vss    vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N24  cal0b  cal0   vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N25  cal1b  cal1   vss    vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N26  cal1b  cal1   vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* plus, sel and cal0 and not cal1
N27  plusb  sel    plus1  vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N28  plus1  cal0   plus2  vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N29  plus2  cal1b  vss    vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N30  plusb  sel    vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N31  plusb  cal0   vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N32  plusb  cal1b  vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N33  plus   plusb  vss    vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N34  plus   plusb  vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* minus, sel and cal1 and not cal0
N35  minusb sel    minus1 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N36  minus1 cal1   minus2 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N37  minus2 cal0b  vss    vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N38  minusb sel    vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N39  minusb cal1   vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N40  minusb cal0b  vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N41  minus  minusb vss    vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N42  minus  minusb vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* zero, sel and neither of the others
N43  zerob  sel    zero1  vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N44  zero1  plusb  zero2  vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N45  zero2  minusb vss    vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N46  zerob  sel    vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N47  zerob  plusb  vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N48  zerob  minusb vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N49  zero   zerob  vss    vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N50  zero   zerob  vdd    vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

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

* The pump's common-mode feedback is off while force is on, and its idle
* switches leak more current in than out. Both filter nodes are therefore
* tied to the mid tap as well, which holds the common mode at vdd/2.
* 2 fins a side: a few kOhm, small beside the ladder's 35 kOhm at the mid tap.
* Off, the gates sit 0.35 V beyond both ends, so the leak into the filter in
* lock is well under 1 nA at ss.
N51 lfp force mid vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N52 lfp forceb mid vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N53 lfn force mid vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N54 lfn forceb mid vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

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
C5  plus1  vss {cwire}
C6  plus2  vss {cwire}
C7  plusb  vss {cwire}
C8  plus   vss {cwire}
C9  minus1 vss {cwire}
C10 minus2 vss {cwire}
C11 minusb vss {cwire}
C12 minus  vss {cwire}
C13 zero1  vss {cwire}
C14 zero2  vss {cwire}
C15 zerob  vss {cwire}
C16 zero   vss {cwire}
C17 high   vss {cwire}
C18 mid    vss {cwire}
C19 low    vss {cwire}

.ends cal_mux
