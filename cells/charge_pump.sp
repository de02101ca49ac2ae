* =============================================================================
* charge_pump.sp    differential charge pump with switched common-mode feedback
* =============================================================================

.subckt charge_pump up upb dn dnb pump4 pump3 pump2 pump1 pump0 en iref lfp lfn vdd vss

* -----------------------------------------------------------------------------
* Enable and code inverters
* -----------------------------------------------------------------------------
* minimum size, static levels
Nenb_p        enb       en        vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nenb_n        enb       en        vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Npump4b_p     pump4b    pump4     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Npump4b_n     pump4b    pump4     vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Npump3b_p     pump3b    pump3     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Npump3b_n     pump3b    pump3     vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Npump2b_p     pump2b    pump2     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Npump2b_n     pump2b    pump2     vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Npump1b_p     pump1b    pump1     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Npump1b_n     pump1b    pump1     vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Npump0b_p     pump0b    pump0     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Npump0b_n     pump0b    pump0     vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* -----------------------------------------------------------------------------
* Masters
* -----------------------------------------------------------------------------
* pass gate and pull-down at 1 fin, they carry no DC current
Niref_n       bn        en        iref      vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Niref_p       bn        enb       iref      vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nbn_off       bn        enb       vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* bias_ref's output diode 24 times over, its source resistor included:
* 240 uA from the 10 uA reference, 0.12 V a side
Nfeed_p       bp        bn        srcfeed   vss  nmos_lvt l=40n nfin=1536 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1536),1)}
R3 srcfeed vss {500*rscale}
* The units take no degeneration, which would cost their output compliance,
* so they match the master by fins and length alone. 1536 fins at l=80n for
* 240 uA, 24 fins a 3.75 uA unit: weak inversion, where a unit keeps its
* saturation within 0.2 V at ss and 125 C (4 fins at l=320n needed 0.37 V).
* A unit in weak inversion turns more of its threshold offset into current,
* and at 16 fins a unit the spread at code 12 was 7.3% over 64 seeds. 32
* fins gave 6.6%, but their larger unit nodes moved the balance at the low
* end of the reach to -2.08 ps. The master at 768 fins gave 2.9% of a 7.8%
* sigma at code 12 at ff and -40 C, so it and its feed were doubled.
Nmaster_p     bp        bp        vdd       vdd  pmos_lvt l=80n nfin=1536 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1536),1)}
* pull-up, 1 fin: holds every PMOS unit off while en is low
Nbp_off       bp        en        vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* 192 fins each at l=80n, the units' density: the NMOS master takes an
* eighth of the PMOS master's 240 uA, 30 uA
Nfeed_n       bnc       bp        vdd       vdd  pmos_lvt l=80n nfin=192 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(192),1)}
Nmaster_n     bnc       bnc       vss       vss  nmos_lvt l=80n nfin=192 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(192),1)}
Nbnc_off      bnc       enb       vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* -----------------------------------------------------------------------------
* Common-mode feedback
* -----------------------------------------------------------------------------
* The feedback moves the NMOS master, so it reaches the filter only through
* the output switches while a pulse is on and never while the pump is idle.

* vdd/2 reference, 1.75 uA, switch and foot at 2 fins with equal drops
* The foot stays on, so the divider rests at vss while the pump is off.
* Cut at both ends it floated on a few pA of leakage, and at ff and -40 C
* the operating point failed.
Ndiv_top      div_top   enb       vdd       vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
R1 div_top vcm_ref {200k*rscale}
R2 vcm_ref div_bot {200k*rscale}
Ndiv_bot      div_bot   vdd       vss       vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* The feedback senses the average of hp and hn, which the idle followers
* hold at lfp and lfn, so it sees the common mode alone at every Vd and puts
* no load on the filter. Each follower's offset grows with its load, and the
* unit nodes take that offset into every pulse: at 100k a side the ends of the
* reach gave -2.30 and +2.04 ps at tt, at 1M -2.16 and +1.91 ps.
R4 hp vavg {1meg*rscale}
R5 hn vavg {1meg*rscale}

* NMOS pair, vavg against vcm_ref on one tail switch, mirrored 1 to 1 into
* bnc. Threshold offsets of the pair and mirror set the common mode's spread,
* so each device has 32 fins (4.4 mV rms), at l=160n to hold the pair near
* 26 uA. With 100k averaging resistors, 16-fin pairs at l=40n gave a sigma
* of 8.1 mV over 24 seeds at tt, 32 fins 6.3 mV and 64 fins 5.2 mV, where the
* followers' own offsets begin to dominate.
Nsense_n      pc        vavg      n_tail    vss  nmos_lvt l=160n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nref_n        bnc       vcm_ref   n_tail    vss  nmos_lvt l=160n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nsense_nsw    n_tail    en        vss       vss  nmos_lvt l=20n  nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
Nmirror_pc    pc        pc        vdd       vdd  pmos_lvt l=160n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nmirror_po    bnc       pc        vdd       vdd  pmos_lvt l=160n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}

* PMOS pair, built the same way
Nsense_p      nc        vavg      p_tail    vdd  pmos_lvt l=160n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nref_p        bnc       vcm_ref   p_tail    vdd  pmos_lvt l=160n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nsense_psw    p_tail    enb       vdd       vdd  pmos_lvt l=20n  nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
Nmirror_nc    nc        nc        vss       vss  nmos_lvt l=160n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nmirror_no    bnc       nc        vss       vss  nmos_lvt l=160n nfin=32 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}

* -----------------------------------------------------------------------------
* Code selection
* -----------------------------------------------------------------------------
* gate lines switch between the master and the rail, no DC current
* one 2-fin pass device a line is enough because bp and bnc sit mid-rail
* bit 4
Ngp4          gp4       pump4b    bp        vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ngp4_off      gp4       pump4     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Ngn4          gn4       pump4     bnc       vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ngn4_off      gn4       pump4b    vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* bit 3
Ngp3          gp3       pump3b    bp        vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ngp3_off      gp3       pump3     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Ngn3          gn3       pump3     bnc       vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ngn3_off      gn3       pump3b    vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* bit 2
Ngp2          gp2       pump2b    bp        vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ngp2_off      gp2       pump2     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Ngn2          gn2       pump2     bnc       vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ngn2_off      gn2       pump2b    vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* bit 1
Ngp1          gp1       pump1b    bp        vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ngp1_off      gp1       pump1     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Ngn1          gn1       pump1     bnc       vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ngn1_off      gn1       pump1b    vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* bit 0
Ngp0          gp0       pump0b    bp        vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ngp0_off      gp0       pump0     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Ngn0          gn0       pump0     bnc       vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ngn0_off      gn0       pump0b    vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* -----------------------------------------------------------------------------
* Current units
* -----------------------------------------------------------------------------
* 24 fins at l=80n per 3.75 uA unit, the masters' density
* bit 4: 16 x 3.75 uA
Nsource_up4   src_up    gp4       vdd       vdd  pmos_lvt l=80n nfin=384 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(384),1)}
Nsource_dn4   src_dn    gp4       vdd       vdd  pmos_lvt l=80n nfin=384 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(384),1)}
Nsink_up4     snk_up    gn4       vss       vss  nmos_lvt l=80n nfin=384 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(384),1)}
Nsink_dn4     snk_dn    gn4       vss       vss  nmos_lvt l=80n nfin=384 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(384),1)}

* bit 3: 8 x 3.75 uA
Nsource_up3   src_up    gp3       vdd       vdd  pmos_lvt l=80n nfin=192 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(192),1)}
Nsource_dn3   src_dn    gp3       vdd       vdd  pmos_lvt l=80n nfin=192 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(192),1)}
Nsink_up3     snk_up    gn3       vss       vss  nmos_lvt l=80n nfin=192 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(192),1)}
Nsink_dn3     snk_dn    gn3       vss       vss  nmos_lvt l=80n nfin=192 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(192),1)}

* bit 2: 4 x 3.75 uA
Nsource_up2   src_up    gp2       vdd       vdd  pmos_lvt l=80n nfin=96  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}
Nsource_dn2   src_dn    gp2       vdd       vdd  pmos_lvt l=80n nfin=96  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}
Nsink_up2     snk_up    gn2       vss       vss  nmos_lvt l=80n nfin=96  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}
Nsink_dn2     snk_dn    gn2       vss       vss  nmos_lvt l=80n nfin=96  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}

* bit 1: 2 x 3.75 uA
Nsource_up1   src_up    gp1       vdd       vdd  pmos_lvt l=80n nfin=48  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}
Nsource_dn1   src_dn    gp1       vdd       vdd  pmos_lvt l=80n nfin=48  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}
Nsink_up1     snk_up    gn1       vss       vss  nmos_lvt l=80n nfin=48  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}
Nsink_dn1     snk_dn    gn1       vss       vss  nmos_lvt l=80n nfin=48  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}

* bit 0: 1 x 3.75 uA
Nsource_up0   src_up    gp0       vdd       vdd  pmos_lvt l=80n nfin=24  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
Nsource_dn0   src_dn    gp0       vdd       vdd  pmos_lvt l=80n nfin=24  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
Nsink_up0     snk_up    gn0       vss       vss  nmos_lvt l=80n nfin=24  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
Nsink_dn0     snk_dn    gn0       vss       vss  nmos_lvt l=80n nfin=24  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}

* -----------------------------------------------------------------------------
* Output switches
* -----------------------------------------------------------------------------
* 32 fins, so that a switch takes little of a unit's headroom at the held
* reach
Nswitch_upp   lfp       drv_upb   src_up    vdd  pmos_lvt l=20n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nswitch_upn   lfn       drv_up    snk_up    vss  nmos_lvt l=20n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nswitch_dnp   lfn       drv_dnb   src_dn    vdd  pmos_lvt l=20n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nswitch_dnn   lfp       drv_dn    snk_dn    vss  nmos_lvt l=20n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}

* Between pulses each unit's current is steered into hp or hn, which the
* followers below hold at lfp and lfn, so the unit nodes stay at the output
* voltage. Left to run into a rail, as before, each unit node took the charge
* of its devices' capacitance across the rail-to-output voltage and gave it
* up on the next pulse, about 1.2 fC a cycle at Vd = 0.228 V, a balance error
* of 17 ps at tt. Same width as the output switches, so the unit node sits
* at nearly the same voltage in both states.
Nidle_upp     hp        drv_idle_upb src_up    vdd  pmos_lvt l=20n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nidle_upn     hn        drv_idle_up snk_up    vss  nmos_lvt l=20n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nidle_dnp     hn        drv_idle_dnb src_dn    vdd  pmos_lvt l=20n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nidle_dnn     hp        drv_idle_dn snk_dn    vss  nmos_lvt l=20n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}

* -----------------------------------------------------------------------------
* Idle followers
* -----------------------------------------------------------------------------
* The up source and the down sink share hp, so only their difference, a few
* uA, flows in hp between pulses. Each follower is one stage with an NMOS
* and a PMOS input pair in parallel, because lfp and lfn span 0.21 to 0.45 V
* at the reach and neither pair alone covers it at 0.665 V. A common offset
* of hp and hn cancels in the differential charge, and only their difference
* counts.
* tail bias, 3.75 uA
Nbias_feed    bt        bp        vdd       vdd  pmos_lvt l=80n nfin=24  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
Nbias_t       bt        bt        vss       vss  nmos_lvt l=80n nfin=24  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}

* follower of lfp into hp: 75 uA a tail, which holds hp within about 10 mV
* of lfp at the reach, against 15 mV at half that current
Nfp_n1        fap       lfp       ftnp      vss  nmos_lvt l=40n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nfp_n2        hp        hp        ftnp      vss  nmos_lvt l=40n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nfp_tn        ftnp      bt        vss       vss  nmos_lvt l=80n nfin=480 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(480),1)}
Nfp_pa        fap       fap       vdd       vdd  pmos_lvt l=80n nfin=64  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
Nfp_pb        hp        fap       vdd       vdd  pmos_lvt l=80n nfin=64  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
Nfp_p1        fbp       lfp       ftpp      vdd  pmos_lvt l=40n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nfp_p2        hp        hp        ftpp      vdd  pmos_lvt l=40n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nfp_tp        ftpp      bp        vdd       vdd  pmos_lvt l=80n nfin=480 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(480),1)}
Nfp_na        fbp       fbp       vss       vss  nmos_lvt l=80n nfin=64  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
Nfp_nb        hp        fbp       vss       vss  nmos_lvt l=80n nfin=64  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
* holds hp while a single unit group is on, 75 uA for 20 ps is 3 mV
Chp_hold hp vss {0.5p*cscale}

* follower of lfn into hn: 75 uA a tail, which holds hn within about 10 mV
* of lfn at the reach, against 15 mV at half that current
Nfn_n1        fan       lfn       ftnn      vss  nmos_lvt l=40n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nfn_n2        hn        hn        ftnn      vss  nmos_lvt l=40n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nfn_tn        ftnn      bt        vss       vss  nmos_lvt l=80n nfin=480 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(480),1)}
Nfn_pa        fan       fan       vdd       vdd  pmos_lvt l=80n nfin=64  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
Nfn_pb        hn        fan       vdd       vdd  pmos_lvt l=80n nfin=64  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
Nfn_p1        fbn       lfn       ftpn      vdd  pmos_lvt l=40n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nfn_p2        hn        hn        ftpn      vdd  pmos_lvt l=40n nfin=32  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(32),1)}
Nfn_tp        ftpn      bp        vdd       vdd  pmos_lvt l=80n nfin=480 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(480),1)}
Nfn_na        fbn       fbn       vss       vss  nmos_lvt l=80n nfin=64  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
Nfn_nb        hn        fbn       vss       vss  nmos_lvt l=80n nfin=64  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(64),1)}
* holds hn while a single unit group is on, 75 uA for 20 ps is 3 mV
Chn_hold hn vss {0.5p*cscale}

* -----------------------------------------------------------------------------
* Late switch enable
* -----------------------------------------------------------------------------
* The output switches turn on some ns after en, when bp, the followers and
* the feedback have settled; en_sw falls with en at once. Woken together,
* the first detector pulse 2 ns after en met hp and hn still far from lfp
* and lfn, and unit nodes at their standby rails. en_rc falls through R6
* into C_del (5 ns at tt), and at ff the NOR turned as en_rc passed 0.30
* to 0.40 V: en_sw rose 2.6 ns after en, when hp and hn were within 30 mV
* of lfp and lfn (dev runs of 2026-12-23, doc/notes/loop.md, section 19).
R6 enb en_rc {200k*rscale}
C_del en_rc vss {25f*cscale}
* minimum NOR, enb and en_rc low: en_sw high
Nensw_p1      ensw_mid  en_rc     vdd       vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Nensw_p2      en_sw     enb       ensw_mid  vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Nensw_n1      en_sw     en_rc     vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nensw_n2      en_sw     enb       vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
* the NOR's stack node, to vdd while en is low
Nensw_off     ensw_mid  en        vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
* minimum inverter
Nenswb_p      enb_sw    en_sw     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nenswb_n      enb_sw    en_sw     vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* -----------------------------------------------------------------------------
* Switch drivers
* -----------------------------------------------------------------------------
* up and en_sw, upb or enb_sw, with 3-fin drivers for the switch gates
Nnand_upp1    nand_up   up        vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nnand_upp2    nand_up   en_sw     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nnand_upn1    nand_up   up        nand_up_mid vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Nnand_upn2    nand_up_mid en_sw     vss       vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ndrv_upp      drv_up    nand_up   vdd       vdd  pmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Ndrv_upn      drv_up    nand_up   vss       vss  nmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Nnor_upp1     nor_up_mid upb       vdd       vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Nnor_upp2     nor_up    enb_sw    nor_up_mid vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Nnor_upn1     nor_up    upb       vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nnor_upn2     nor_up    enb_sw    vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Ndrv_upbp     drv_upb   nor_up    vdd       vdd  pmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Ndrv_upbn     drv_upb   nor_up    vss       vss  nmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}

* dn and en_sw, dnb or enb_sw, with 3-fin drivers for the switch gates
Nnand_dnp1    nand_dn   dn        vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nnand_dnp2    nand_dn   en_sw     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nnand_dnn1    nand_dn   dn        nand_dn_mid vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Nnand_dnn2    nand_dn_mid en_sw     vss       vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ndrv_dnp      drv_dn    nand_dn   vdd       vdd  pmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Ndrv_dnn      drv_dn    nand_dn   vss       vss  nmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Nnor_dnp1     nor_dn_mid dnb       vdd       vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Nnor_dnp2     nor_dn    enb_sw    nor_dn_mid vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Nnor_dnn1     nor_dn    dnb       vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nnor_dnn2     nor_dn    enb_sw    vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Ndrv_dnbp     drv_dnb   nor_dn    vdd       vdd  pmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Ndrv_dnbn     drv_dnb   nor_dn    vss       vss  nmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}

* idle gates: the output drivers' complements while en is high, off while it
* is low. Taken from the up drivers' own inner nodes, so that each idle
* switch turns off as its output switch turns on.
* 3 fins, as the output drivers, and 6 in each two-device stack, so each
* edge drives the 32-fin idle switch as a 3-fin inverter would
Nidle_upbp1   drv_idle_upb nand_up   vdd       vdd  pmos_lvt l=20n nfin=3   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Nidle_upbp2   drv_idle_upb en        vdd       vdd  pmos_lvt l=20n nfin=3   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Nidle_upbn1   drv_idle_upb nand_up   idle_upb_mid vss  nmos_lvt l=20n nfin=6   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
Nidle_upbn2   idle_upb_mid en        vss       vss  nmos_lvt l=20n nfin=6   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
Nidle_upp1    idle_up_mid nor_up    vdd       vdd  pmos_lvt l=20n nfin=6   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
Nidle_upp2    drv_idle_up enb       idle_up_mid vdd  pmos_lvt l=20n nfin=6   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
Nidle_upn1    drv_idle_up nor_up    vss       vss  nmos_lvt l=20n nfin=3   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Nidle_upn2    drv_idle_up enb       vss       vss  nmos_lvt l=20n nfin=3   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}

* idle gates: the output drivers' complements while en is high, off while it
* is low. Taken from the dn drivers' own inner nodes, so that each idle
* switch turns off as its output switch turns on.
* 3 fins, as the output drivers, and 6 in each two-device stack, so each
* edge drives the 32-fin idle switch as a 3-fin inverter would
Nidle_dnbp1   drv_idle_dnb nand_dn   vdd       vdd  pmos_lvt l=20n nfin=3   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Nidle_dnbp2   drv_idle_dnb en        vdd       vdd  pmos_lvt l=20n nfin=3   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Nidle_dnbn1   drv_idle_dnb nand_dn   idle_dnb_mid vss  nmos_lvt l=20n nfin=6   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
Nidle_dnbn2   idle_dnb_mid en        vss       vss  nmos_lvt l=20n nfin=6   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
Nidle_dnp1    idle_dn_mid nor_dn    vdd       vdd  pmos_lvt l=20n nfin=6   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
Nidle_dnp2    drv_idle_dn enb       idle_dn_mid vdd  pmos_lvt l=20n nfin=6   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
Nidle_dnn1    drv_idle_dn nor_dn    vss       vss  nmos_lvt l=20n nfin=3   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Nidle_dnn2    drv_idle_dn enb       vss       vss  nmos_lvt l=20n nfin=3   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}

* -----------------------------------------------------------------------------
* Idle clamps
* -----------------------------------------------------------------------------
* With en low every node below sat between off devices and was set only by
* leakage, a few pA a fin at ff and -40 C, where the operating point failed.
* Each is held at a rail instead. 1 fin each: static, and off while en is high.
* Unit nodes go to the far rail. The off switches then see a reverse gate
* drive, and their leakage into the filter falls from nA to tens of pA at ss.
Nsrc_up_off   src_up      enb       vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nsrc_dn_off   src_dn      enb       vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nsnk_up_off   snk_up      en        vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nsnk_dn_off   snk_dn      en        vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* feedback mirrors and tails, each at the rail that stops its current
Npc_off       pc          en        vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nsn_off       n_tail      en        vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nnc_off       nc          enb       vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nsp_off       p_tail      enb       vss       vss  nmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* Followers: tail bias to vss, and every inner node to the rail at which
* none of its devices conducts. hp goes to vdd and hn to vss, so that
* R4 and R5 hold vavg at vdd/2 (0.35 uA from vdd to vss) and the feedback
* wakes near balance. With both at vdd, vavg woke at vdd and took 20 ns
* through the 1M resistors, and the feedback's first pulses pulled the
* filter's common mode 29 mV down at ff. The idle switches between hp or hn
* and the clamped unit nodes are off while en is low.
Nbt_off       bt        enb       vss       vss  nmos_lvt l=20n nfin=1   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nfap_off      fap       en        vdd       vdd  pmos_lvt l=20n nfin=1   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nftnp_off     ftnp      en        vdd       vdd  pmos_lvt l=20n nfin=1   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nfbp_off      fbp       enb       vss       vss  nmos_lvt l=20n nfin=1   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nftpp_off     ftpp      enb       vss       vss  nmos_lvt l=20n nfin=1   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nhp_off       hp        en        vdd       vdd  pmos_lvt l=20n nfin=1   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nfan_off      fan       en        vdd       vdd  pmos_lvt l=20n nfin=1   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nftnn_off     ftnn      en        vdd       vdd  pmos_lvt l=20n nfin=1   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nfbn_off      fbn       enb       vss       vss  nmos_lvt l=20n nfin=1   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nftpn_off     ftpn      enb       vss       vss  nmos_lvt l=20n nfin=1   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nhn_off       hn        enb       vss       vss  nmos_lvt l=20n nfin=1   delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* Driver stack nodes go to vdd while en_sw is low. A NAND stack node held
* at vss would draw current through the up or dn device on every pulse.
Nnand_up_off  nand_up_mid en_sw     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nnand_dn_off  nand_dn_mid en_sw     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nnor_up_off   nor_up_mid  en_sw     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nnor_dn_off   nor_dn_mid  en_sw     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C1    enb          vss {cwire}
C2    pump4b       vss {cwire}
C3    pump3b       vss {cwire}
C4    pump2b       vss {cwire}
C5    pump1b       vss {cwire}
C6    pump0b       vss {cwire}
C7    bn           vss {cwire}
C8    bp           vss {cwire}
C9    bnc          vss {cwire}
C10   div_top      vss {cwire}
C11   vcm_ref      vss {cwire}
C12   div_bot      vss {cwire}
C13   pc           vss {cwire}
C14   n_tail       vss {cwire}
C15   vavg         vss {cwire}
C16   nc           vss {cwire}
C17   p_tail       vss {cwire}
C19   gp4          vss {cwire}
C20   gn4          vss {cwire}
C21   gp3          vss {cwire}
C22   gn3          vss {cwire}
C23   gp2          vss {cwire}
C24   gn2          vss {cwire}
C25   gp1          vss {cwire}
C26   gn1          vss {cwire}
C27   gp0          vss {cwire}
C28   gn0          vss {cwire}
C29   src_up       vss {cwire}
C30   src_dn       vss {cwire}
C31   snk_up       vss {cwire}
C32   snk_dn       vss {cwire}
C33   nand_up      vss {cwire}
C34   nand_up_mid  vss {cwire}
C35   drv_up       vss {cwire}
C36   nor_up       vss {cwire}
C37   nor_up_mid   vss {cwire}
C38   drv_upb      vss {cwire}
C39   nand_dn      vss {cwire}
C40   nand_dn_mid  vss {cwire}
C41   drv_dn       vss {cwire}
C42   nor_dn       vss {cwire}
C43   nor_dn_mid   vss {cwire}
C44   drv_dnb      vss {cwire}
C45   srcfeed      vss {cwire}
C46   bt           vss {cwire}
C47   fap          vss {cwire}
C48   ftnp         vss {cwire}
C49   fbp          vss {cwire}
C50   ftpp         vss {cwire}
C51   hp           vss {cwire}
C52   fan          vss {cwire}
C53   ftnn         vss {cwire}
C54   fbn          vss {cwire}
C55   ftpn         vss {cwire}
C56   hn           vss {cwire}
C57   drv_idle_upb vss {cwire}
C58   idle_upb_mid vss {cwire}
C59   drv_idle_up  vss {cwire}
C60   idle_up_mid  vss {cwire}
C61   drv_idle_dnb vss {cwire}
C62   idle_dnb_mid vss {cwire}
C63   drv_idle_dn  vss {cwire}
C64   idle_dn_mid  vss {cwire}
C65   en_rc        vss {cwire}
C66   ensw_mid     vss {cwire}
C67   en_sw        vss {cwire}
C68   enb_sw       vss {cwire}

.ends charge_pump
