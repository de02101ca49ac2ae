* =============================================================================
* clock_load.sp    dummy of the prescaler's clock buffer
* =============================================================================

.subckt clock_load ckp ckn vbp vbn vdd vss

* -----------------------------------------------------------------------------
* Clock buffer copy
* -----------------------------------------------------------------------------
* It hangs on stage 3 beside the I buffer, so stage 3 carries the load that
* the prescaler puts on stage 1 beside the Q buffer. A biased pair is used
* in place of bare gate fins because the prescaler's input capacitance
* includes the Miller charge of its switching drains.
* 20, 10 and 28 fins as the prescaler's Nb1 to Nb5
N1  cbn  ckp  btail vss nmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
N2  cbp  ckn  btail vss nmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
N3  cbp  vbp  vdd   vdd pmos_lvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(10),1)}
N4  cbn  vbp  vdd   vdd pmos_lvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(10),1)}
N5  btail vbn vss   vss nmos_lvt l=40n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}

* -----------------------------------------------------------------------------
* Latch clock inputs
* -----------------------------------------------------------------------------
* 144 fins on each side: the gates of the four latches' clock switches
* (24 and 48 fins each), so cbp and cbn swing as in the prescaler
N6  vss  cbp  vss   vss nmos_lvt l=20n nfin=144 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(144),1)}
N7  vss  cbn  vss   vss nmos_lvt l=20n nfin=144 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(144),1)}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C1  cbp   vss {cwire}
C2  cbn   vss {cwire}
C3  btail vss {cwire}

.ends clock_load
