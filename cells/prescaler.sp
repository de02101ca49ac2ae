* =============================================================================
* prescaler.sp    CML divide-by-2/3 prescaler
* =============================================================================

.subckt prescaler ckp ckn mc outp outn vbp vbn vdd vss

* -----------------------------------------------------------------------------
* Clock buffer
* -----------------------------------------------------------------------------
* The latches are clocked from about 0.33 V, half as much again as the ring's
* swing. With the ring's own 0.22 V on the clock switches, master and slave
* overlap long enough at 3 GHz for the data to race through, and the
* prescaler divides by 1.
* 20 fins: near the ring pair's density, so 0.22 V in steers it fully
Nb1  cbn  ckp  btail vss nmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
Nb2  cbp  ckn  btail vss nmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(20),1)}
* 10 fins: 0.32 V swing from vdd at ss, low level clear of the switch
* threshold. With 12 fins the swing was 0.27 V at ss and the second
* flip-flop raced at 6 GHz.
Nb3  cbp  vbp  vdd   vdd pmos_lvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(10),1)}
Nb4  cbn  vbp  vdd   vdd pmos_lvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(10),1)}
* 28 fins at l=40n on vbn: 0.2 mA at 4.75 GHz, following the ring current
Nb5  btail vbn vss   vss nmos_lvt l=40n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}

* -----------------------------------------------------------------------------
* Mid-swing reference
* -----------------------------------------------------------------------------
* Half a latch, so vref follows the swing. 14 fins of load on half a latch
* tail puts vref near 0.62 V at tt, inside the 0.43 to 0.70 V swing.
Nr1  vref vbp  vdd   vdd pmos_lvt l=20n nfin=14 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(14),1)}
Nr2  vref vdd  rdata vss nmos_lvt l=20n nfin=12 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(12),1)}
Nr3  rdata vdd rtail vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
Nr4  rtail vbn vss   vss nmos_lvt l=40n nfin=14 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(14),1)}

* -----------------------------------------------------------------------------
* First flip-flop, master with merged NOR
* -----------------------------------------------------------------------------
* m1p is low when outp or q2p (with mc high) is above vref. mc only counts in
* the cycle after outp falls, two input cycles after it rises, so the counter
* has that long to settle mc.
* 28 fins at l=40n on vbn: 0.19 mA at 4.75 GHz
N10  t1   vbn  vss   vss nmos_lvt l=40n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
* 24 fins to sample and 48 to hold: the hold side wins while the clocks
* cross, so master and slave are never transparent together.
N11  s1   cbn  t1    vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
N12  h1   cbp  t1    vss nmos_lvt l=20n nfin=48 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}
* 24 fins: low gate drive keeps the pair's source above the switches
N13  m1p  outp s1    vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
* 32 fins: makes up for the mode switch in series
N14  m1p  q2p  sel   vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
N15  m1n  vref s1    vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
* 64 fins: mode switch, wide so that q2p still beats vref at ss
N16  sel  mc   s1    vss nmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
* 32 fins: hold pair stronger than the sample pair, also against race-through
N17  m1p  m1n  h1    vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
N18  m1n  m1p  h1    vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
* 14 fins: about 1.1 kOhm on vbp, a 0.27 V swing and loop gain above 2
N19  m1p  vbp  vdd   vdd pmos_lvt l=20n nfin=14 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(14),1)}
N20  m1n  vbp  vdd   vdd pmos_lvt l=20n nfin=14 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(14),1)}

* -----------------------------------------------------------------------------
* First flip-flop, slave
* -----------------------------------------------------------------------------
* sizes as the first master, without its merged NOR
N30  t2   vbn  vss   vss nmos_lvt l=40n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
N31  s2   cbp  t2    vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
N32  h2   cbn  t2    vss nmos_lvt l=20n nfin=48 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}
N33  outn m1p  s2    vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
N34  outp m1n  s2    vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
N35  outp outn h2    vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
N36  outn outp h2    vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
N37  outp vbp  vdd   vdd pmos_lvt l=20n nfin=14 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(14),1)}
N38  outn vbp  vdd   vdd pmos_lvt l=20n nfin=14 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(14),1)}

* -----------------------------------------------------------------------------
* Second flip-flop, master
* -----------------------------------------------------------------------------
* sizes as the first master, without its merged NOR
N50  t3   vbn  vss   vss nmos_lvt l=40n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
N51  s3   cbn  t3    vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
N52  h3   cbp  t3    vss nmos_lvt l=20n nfin=48 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}
N53  m2n  outp s3    vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
N54  m2p  outn s3    vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
N55  m2p  m2n  h3    vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
N56  m2n  m2p  h3    vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
N57  m2p  vbp  vdd   vdd pmos_lvt l=20n nfin=14 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(14),1)}
N58  m2n  vbp  vdd   vdd pmos_lvt l=20n nfin=14 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(14),1)}

* -----------------------------------------------------------------------------
* Second flip-flop, slave
* -----------------------------------------------------------------------------
* sizes as the first master, without its merged NOR
N70  t4   vbn  vss   vss nmos_lvt l=40n nfin=28 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(28),1)}
N71  s4   cbp  t4    vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
N72  h4   cbn  t4    vss nmos_lvt l=20n nfin=48 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}
N73  q2n  m2p  s4    vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
N74  q2p  m2n  s4    vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
N75  q2p  q2n  h4    vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
N76  q2n  q2p  h4    vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
N77  q2p  vbp  vdd   vdd pmos_lvt l=20n nfin=14 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(14),1)}
N78  q2n  vbp  vdd   vdd pmos_lvt l=20n nfin=14 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(14),1)}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C1  cbp   vss {cwire}
C2  cbn   vss {cwire}
C3  btail vss {cwire}
C4  vref  vss {cwire}
C5  rdata vss {cwire}
C6  rtail vss {cwire}
C7  t1    vss {cwire}
C8  s1    vss {cwire}
C9  h1    vss {cwire}
C10 sel   vss {cwire}
C11 m1p   vss {cwire}
C12 m1n   vss {cwire}
C13 t2    vss {cwire}
C14 s2    vss {cwire}
C15 h2    vss {cwire}
C16 t3    vss {cwire}
C17 s3    vss {cwire}
C18 h3    vss {cwire}
C19 m2p   vss {cwire}
C20 m2n   vss {cwire}
C21 t4    vss {cwire}
C22 s4    vss {cwire}
C23 h4    vss {cwire}
C24 q2p   vss {cwire}
C25 q2n   vss {cwire}

.ends prescaler
