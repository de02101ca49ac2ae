* =============================================================================
* out_buffer.sp    differential CML to CMOS clock output
* =============================================================================

.subckt out_buffer inp inn en clkp clkn vdd vss

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
* 1 fin: static
N8  enb     en      vdd     vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N9  enb     en      vss     vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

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
* same sizes as the clkp amplifier, inputs crossed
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
* The amplifier holds ampp and ampn high while disabled, so a plain inverter
* keeps each gate node low there without enb.
* 2 fins up, 1 fin down: a weaker pull-up shortens the high time of the outputs
N20 gatep   ampp    vdd     vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N21 gatep   ampp    vss     vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
* 6 and 18 fins: kit INVx2 into INVx6, a fanout near 4 up to the 10 fF and
* BUFx4 input on each output
N22 drivep  gatep   vdd     vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
N23 drivep  gatep   vss     vss nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
N24 clkp    drivep  vdd     vdd pmos_lvt l=20n nfin=18 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(18),1)}
N25 clkp    drivep  vss     vss nmos_lvt l=20n nfin=18 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(18),1)}
* clkn side, same sizes
N30 gaten   ampn    vdd     vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N31 gaten   ampn    vss     vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N32 driven  gaten   vdd     vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
N33 driven  gaten   vss     vss nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
N34 clkn    driven  vdd     vdd pmos_lvt l=20n nfin=18 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(18),1)}
N35 clkn    driven  vss     vss nmos_lvt l=20n nfin=18 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(18),1)}

* -----------------------------------------------------------------------------
* Duty correction
* -----------------------------------------------------------------------------
* The mirror pull-up of each amplifier is slower than its pull-down, which
* stretches the high time of both outputs. Weak cross-coupled gates pull gatep
* and gaten to complements and centre the edges. Their pull-ups pass through
* enb, so they agree with the forced low state while disabled and draw no
* current. A pull-down on enb is not needed because the inverters above hold
* both nodes low then.
* 2 fins in the stack, 1 fin below: the kit NOR2xp33
N40 crossn  enb     vdd     vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N41 gaten   gatep   crossn  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N42 gaten   gatep   vss     vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N43 crossp  enb     vdd     vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N44 gatep   gaten   crossp  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N45 gatep   gaten   vss     vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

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
C12 crossp  vss {cwire}
C13 crossn  vss {cwire}

.ends out_buffer
