* =============================================================================
* cml2cmos.sp    CML to rail-to-rail converter for the counter
* =============================================================================

.subckt cml2cmos inp inn en out vdd vss

* -----------------------------------------------------------------------------
* Differential amplifier
* -----------------------------------------------------------------------------
* 4 fins: inputs at the CML common mode near 0.58 V leave 0.18 V on the tail
N1  mirror inp tail   vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N2  amp    inn tail   vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
* 4 fins: mirror load, output swings near both rails
N3  mirror mirror vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N4  amp    mirror vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
* 3 fins at l=40n with the gate on en, a logic level at vdd: about 70 uA
* without a bias line, none in standby
N5  tail   en     vss vss nmos_lvt l=40n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}

* 2 fins: with the tail off, amp is held at vdd, so the output rests high
* and the inverters draw no current
N10 amp    en     vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* -----------------------------------------------------------------------------
* Output inverters
* -----------------------------------------------------------------------------
* 3 fins: light load on the amplifier, fanout 2 into the driver
N6  mid    amp    vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N7  mid    amp    vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
* 6 fins: drives the 40 clock fins of the counter's five flip-flops
N8  out    mid    vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
N9  out    mid    vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C1 mirror vss {cwire}
C2 amp    vss {cwire}
C3 tail   vss {cwire}
C4 mid    vss {cwire}

.ends cml2cmos
