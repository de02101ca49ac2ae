* =============================================================================
* ring_stage.sp    differential delay stage of the ring
* =============================================================================

.subckt ring_stage inp inn outp outn vbp vbn vdd vss

* -----------------------------------------------------------------------------
* Source-coupled pair
* -----------------------------------------------------------------------------
* 768 fins: near weak inversion, for a small-signal gain of about 2.1
N1 outn inp tail vss nmos_lvt l=20n nfin=768 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(768),1)}
N2 outp inn tail vss nmos_lvt l=20n nfin=768 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(768),1)}

* -----------------------------------------------------------------------------
* Triode loads
* -----------------------------------------------------------------------------
* 192 fins: 0.31 V drop at 2.8 mA with vbp near 0.2 V
N3 outp vbp vdd vdd pmos_lvt l=20n nfin=192 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(192),1)}
N4 outn vbp vdd vdd pmos_lvt l=20n nfin=192 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(192),1)}

* -----------------------------------------------------------------------------
* Tail
* -----------------------------------------------------------------------------
* 384 fins: 2.8 mA with vbn near 0.4 V, copying the VIC's 480-fin output
* diode 1 to 0.8. The stage runs twice the current that its speed needs,
* because its own thermal noise and the replica's set the jitter at N = 12.
N5 tail vbn vss vss nmos_lvt l=40n nfin=384 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(384),1)}

* -----------------------------------------------------------------------------
* Node load
* -----------------------------------------------------------------------------
* 1600 fins at l=100n, about 360 fF. Gate capacitance in inversion sets the
* delay, so the bands do not follow cscale.
N6 vss outp vss vss nmos_lvt l=100n nfin=1600 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1600),1)}
N7 vss outn vss vss nmos_lvt l=100n nfin=1600 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1600),1)}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C1 tail vss {cwire}

.ends ring_stage
