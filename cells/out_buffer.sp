* =============================================================================
* out_buffer.sp    differential CML to CMOS clock output
* =============================================================================

.subckt out_buffer inp inn en clkp clkn vdd vss

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
X1 vss vdd en enb INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Amplifier for clkp
* -----------------------------------------------------------------------------
* 4 fins: inputs at the CML common mode near 0.58 V leave 0.18 V on the tail
N1  mirrorp inn  tailp   vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N2  ampp    inp  tailp   vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
* 4 fins: mirror load, output swings near both rails
N3  mirrorp mirrorp vdd  vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N4  ampp    mirrorp vdd  vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
* 3 fins at l=40n switched by en: about 70 uA when on
N5  tailp   en   vss     vss nmos_lvt l=40n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
* 1 fin: holds both nodes high while disabled, so none of them floats
N6  mirrorp en   vdd     vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N7  ampp    en   vdd     vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* -----------------------------------------------------------------------------
* Amplifier for clkn
* -----------------------------------------------------------------------------
N11 mirrorn inp  tailn   vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N12 ampn    inn  tailn   vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N13 mirrorn mirrorn vdd  vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N14 ampn    mirrorn vdd  vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N15 tailn   en   vss     vss nmos_lvt l=40n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N16 mirrorn en   vdd     vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N17 ampn    en   vdd     vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* -----------------------------------------------------------------------------
* Drivers
* -----------------------------------------------------------------------------
* enb forces both outputs low while disabled. INVx2 into INVx6 keeps a fanout
* near 4 up to the 10 fF and BUFx4 input on each output.
X2 vss vdd ampp enb gatep   NOR2xp33_ASAP7_75t_L
X3 vss vdd gatep    drivep  INVx2_ASAP7_75t_L
X4 vss vdd drivep   clkp    INVx6_ASAP7_75t_L
X5 vss vdd ampn enb gaten   NOR2xp33_ASAP7_75t_L
X6 vss vdd gaten    driven  INVx2_ASAP7_75t_L
X7 vss vdd driven   clkn    INVx6_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Duty correction
* -----------------------------------------------------------------------------
* The mirror pull-up of each amplifier is slower than its pull-down, which
* stretches the high time of both outputs. Weak cross-coupled gates pull gatep
* and gaten to complements and centre the edges. They are NOR gates on enb so
* that they agree with the forced low state while disabled and draw no current.
X8 vss vdd gatep enb gaten      NOR2xp33_ASAP7_75t_L
X9 vss vdd gaten enb gatep      NOR2xp33_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C1  enb     vss {cwire}
C2  mirrorp vss {cwire}
C3  ampp    vss {cwire}
C4  tailp   vss {cwire}
C5  mirrorn vss {cwire}
C6  ampn    vss {cwire}
C7  tailn   vss {cwire}
C8  gatep   vss {cwire}
C9  drivep  vss {cwire}
C10 gaten   vss {cwire}
C11 driven  vss {cwire}

.ends out_buffer
