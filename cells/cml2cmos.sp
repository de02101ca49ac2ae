* =============================================================================
* cml2cmos.sp    CML to rail-to-rail converter for the counter
* =============================================================================

.subckt cml2cmos inp inn out vdd vss

* -----------------------------------------------------------------------------
* Differential amplifier
* -----------------------------------------------------------------------------
* 4 fins: inputs at the CML common mode near 0.58 V leave 0.18 V on the tail
N1  mirror inp tail   vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N2  amp    inn tail   vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
* 4 fins: mirror load, output swings near both rails
N3  mirror mirror vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N4  amp    mirror vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
* 3 fins at l=40n with the gate on vdd: about 70 uA without a bias line
N5  tail   vdd    vss vss nmos_lvt l=40n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}

* -----------------------------------------------------------------------------
* Output inverters
* -----------------------------------------------------------------------------
* INVx2 drives the 40 clock fins of the counter's five flip-flops
X1 vss vdd amp  mid INVx1_ASAP7_75t_L
X2 vss vdd mid  out INVx2_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C1 mirror vss {cwire}
C2 amp    vss {cwire}
C3 tail   vss {cwire}
C4 mid    vss {cwire}

.ends cml2cmos
