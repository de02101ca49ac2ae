* =============================================================================
* replica_bias.sp    replica stage and load bias amplifier
* =============================================================================

.subckt replica_bias vbn vbp vref rst en vdd vss

* -----------------------------------------------------------------------------
* Standby
* -----------------------------------------------------------------------------
* en low cuts the amplifier's bias at R6, grounds ampbias, so N9 stops the
* first stage, and lifts first to vdd, so N10 is off and R3 holds vbp at vss.
* R1, R2 and C1 stay on, so vref keeps its level for the wake.
* 4 fins: drives 200 fins of switch gate, which is static
N21 enb en vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N22 enb en vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}

* -----------------------------------------------------------------------------
* Low level of the swing
* -----------------------------------------------------------------------------
* vref is 0.56 of vdd, a 0.31 V full swing at tt, filtered at 0.32 MHz. The
* ring runs near sine and reaches about 0.2 V of it. vref is made here and
* brought out on the port for measurement only.
R1 vdd vref {44k*rscale}
R2 vref vss {56k*rscale}
* 20 pF: the divider's noise on vbp falls as C1 squared above the corner
C1 vref vss {20p*cscale}

* -----------------------------------------------------------------------------
* Filter bypass in reset
* -----------------------------------------------------------------------------
* While rst is high a divider of the same ratio and a hundredth the resistance
* drives vref through a transmission gate. vref then follows a vdd ramp and
* has settled long before the ring is released, where the filter alone takes
* 492 ns.
* 4 fins: drives 448 fins of switch gate
N11 rstb rst  vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
N12 rstb rst  vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
* 2 fins: rstd lags rstb, so the foot opens last
N18 rstd rstb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N19 rstd rstb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* 240 and 136 fins: about 30 and 40 Ohm on at tt, close to the ratio of R4 to
* R5 at every corner, so the switches move the divided level by about 1 mV
N13 top  rstb vdd vdd pmos_lvt l=20n nfin=240 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(240),1)}
N14 foot rstd vss vss nmos_lvt l=20n nfin=136 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(136),1)}
R4  top  tap  {440*rscale}
R5  tap  foot {560*rscale}

* The gate must open before the divider does. With the foot opened first,
* tap rose toward vdd while the gate was still on and left 1.2 mV on vref.
* 192 fins each: vref is within 1.3 mV of 0.56 vdd at the release at ss
N15 tap rst  vref vss nmos_lvt l=20n nfin=192 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(192),1)}
N16 tap rstb vref vdd pmos_lvt l=20n nfin=192 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(192),1)}

* Out of reset, tap is held at low, which the loop keeps within a few mV of
* vref. The open gate then leaks nearly nothing into vref, while the leakage
* of N13 and N14 goes into the replica. Left to float, tap put 6.5 mV on vref
* at ss and 125 C.
* 16 fins: carries that leakage with under 1 mV of drop
N17 tap rstb low vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}

* -----------------------------------------------------------------------------
* Replica half stage
* -----------------------------------------------------------------------------
* Twice one side of ring_stage with its input held high, so low is the
* stage's fully switched low level. The off side only sets the tail node.
* This stage's own noise reaches every ring load through vbp, and at the
* ring's size it gave 2.35 ps at N = 12; at twice the size 1.73 ps.
N1 low   vdd tail vss nmos_lvt l=20n nfin=1536 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1536),1)}
N2 vdd   vss tail vss nmos_lvt l=20n nfin=1536 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1536),1)}
N3 low   vbp vdd  vdd pmos_lvt l=20n nfin=384  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(384),1)}
N4 tail  vbn vss  vss nmos_lvt l=40n nfin=768 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(768),1)}

* -----------------------------------------------------------------------------
* Amplifier bias
* -----------------------------------------------------------------------------
* The first stage runs from a fixed reference, not from vbn, whose current
* halves at N = 12 and would raise the stage's noise on vbp.
* 6k: 56 uA at tt, 43 uA at ss and 76 uA at ff
R6  biastop ampbias {6k*rscale}
* 192 fins: about 40 Ohm on, under 1% of R6, so the bias moves by under 1%
N23 biastop enb vdd vdd pmos_lvt l=20n nfin=192 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(192),1)}
* 4 fins: holds ampbias at vss against leakage only
N24 ampbias enb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}
* 12 fins: N9 copies it 2.9 to 1, not 4, because N9's drain sits at 0.09 V
N20 ampbias ampbias vss vss nmos_lvt l=40n nfin=12 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(12),1)}

* -----------------------------------------------------------------------------
* Amplifier, first stage
* -----------------------------------------------------------------------------
* 48 fins: 80 uA a side at tt keeps the pair's source near 0.09 V
N5 mirror vref ampsrc vss nmos_lvt l=40n nfin=48 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}
N6 first  low  ampsrc vss nmos_lvt l=40n nfin=48 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}
* 24 fins: half the pair, which puts first near 0.30 V for N10
N7 mirror mirror vdd vdd pmos_lvt l=40n nfin=24 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
N8 first  mirror vdd vdd pmos_lvt l=40n nfin=24 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(24),1)}
* 48 fins: 0.16 mA at tt, 0.12 mA at ss and 0.23 mA at ff
N9 ampsrc ampbias vss vss nmos_lvt l=40n nfin=48 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(48),1)}

* -----------------------------------------------------------------------------
* Amplifier, output stage
* -----------------------------------------------------------------------------
* A common-source PMOS into 250 Ohm reaches vbp down to 0.1 V, which a
* single-stage amplifier with NMOS inputs at 0.48 V cannot. The low output
* impedance keeps the pole of the large vbp net above 1 GHz. 192 fins: the
* ring's loads put about twice the gate on vbp as at 96 fins into 500 Ohm,
* which left 30 deg of margin at ff.
N10 vbp first vdd vdd pmos_lvt l=40n nfin=192 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(192),1)}
R3  vbp vss {250*rscale}

* -----------------------------------------------------------------------------
* Compensation
* -----------------------------------------------------------------------------
* The first stage output is the dominant pole. At band 9, 2.5 pF puts the
* loop's crossover at 250 MHz, 1.0 GHz and 3.0 GHz at ss, tt and ff, with 86,
* 70 and 39 deg of margin. 2 pF left 31 deg at ff, and 2.7 pF slowed the
* replica pole at ss.
C2 first vdd {2.5p*cscale}

* 4 fins: first rises to vdd in standby, with C2 discharged
N25 first en vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(4),1)}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C3 low    vss {cwire}
C4 tail   vss {cwire}
C5 mirror vss {cwire}
C6 first  vss {cwire}
C7 ampsrc vss {cwire}
C8 rstb   vss {cwire}
C9 top    vss {cwire}
C10 foot  vss {cwire}
C11 tap   vss {cwire}
C12 rstd  vss {cwire}
C13 ampbias vss {cwire}
C14 enb     vss {cwire}
C15 biastop vss {cwire}

.ends replica_bias
