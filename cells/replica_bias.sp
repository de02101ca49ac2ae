* =============================================================================
* replica_bias.sp    replica stage and load bias amplifier
* =============================================================================

.subckt replica_bias vbn vbp vref rst vdd vss

* -----------------------------------------------------------------------------
* Low level of the swing
* -----------------------------------------------------------------------------
* vref is 0.56 of vdd, a 0.31 V full swing at tt, filtered at 0.6 MHz. The ring
* runs near sine and reaches about 0.2 V of it. vref is made here and brought
* out on the port for measurement only.
R1 vdd vref {44k*rscale}
R2 vref vss {56k*rscale}
C1 vref vss {10p*cscale}

* -----------------------------------------------------------------------------
* Filter bypass in reset
* -----------------------------------------------------------------------------
* While rst is high a divider of the same ratio and a fiftieth the resistance
* drives vref through a transmission gate. vref then follows a vdd ramp and
* has settled long before the ring is released, where the filter alone takes
* 246 ns.
* 2 fins: drives 224 fins of switch gate
N11 rstb rst  vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N12 rstb rst  vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
* 1 fin: rstd lags rstb, so the foot opens last
N18 rstd rstb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N19 rstd rstb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* 120 and 68 fins: about 60 and 80 Ohm on at tt, close to the ratio of R4 to
* R5 at every corner, so the switches move the divided level by about 1 mV
N13 top  rstb vdd vdd pmos_lvt l=20n nfin=120 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(120),1)}
N14 foot rstd vss vss nmos_lvt l=20n nfin=68  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(68),1)}
R4  top  tap  {880*rscale}
R5  tap  foot {1.12k*rscale}

* The gate must open before the divider does. With the foot opened first,
* tap rose toward vdd while the gate was still on and left 1.2 mV on vref.
* 96 fins each: vref is within 0.2 mV of the divided level at the release
* at ss
N15 tap rst  vref vss nmos_lvt l=20n nfin=96 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}
N16 tap rstb vref vdd pmos_lvt l=20n nfin=96 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}

* Out of reset, tap is held at low, which the loop keeps within a few mV of
* vref. The open gate then leaks nearly nothing into vref, while the leakage
* of N13 and N14 goes into the replica. Left to float, tap put 6.5 mV on vref
* at ss and 125 C.
* 8 fins: carries that leakage with under 1 mV of drop
N17 tap rstb low vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(8),1)}

* -----------------------------------------------------------------------------
* Replica half stage
* -----------------------------------------------------------------------------
* Same devices as one side of ring_stage with its input held high, so low is
* the stage's fully switched low level. The off side only sets the tail node.
N1 low   vdd tail vss nmos_lvt l=20n nfin=384 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(384),1)}
N2 vdd   vss tail vss nmos_lvt l=20n nfin=384 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(384),1)}
N3 low   vbp vdd  vdd pmos_lvt l=20n nfin=96  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}
N4 tail  vbn vss  vss nmos_lvt l=40n nfin=192 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(192),1)}

* -----------------------------------------------------------------------------
* Amplifier, first stage
* -----------------------------------------------------------------------------
* 16 fins: 50 uA a side keeps the pair's source near 0.08 V
N5 mirror vref ampsrc vss nmos_lvt l=40n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
N6 first  low  ampsrc vss nmos_lvt l=40n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}
N7 mirror mirror vdd vdd pmos_lvt l=40n nfin=8 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(8),1)}
N8 first  mirror vdd vdd pmos_lvt l=40n nfin=8 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(8),1)}
* 16 fins on vbn: 0.1 mA, so the amplifier follows the ring current
N9 ampsrc vbn vss vss nmos_lvt l=40n nfin=16 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(16),1)}

* -----------------------------------------------------------------------------
* Amplifier, output stage
* -----------------------------------------------------------------------------
* A common-source PMOS into 500 Ohm reaches vbp down to 0.1 V, which a
* single-stage amplifier with NMOS inputs at 0.48 V cannot. The low output
* impedance keeps the pole of the large vbp net above 1 GHz.
N10 vbp first vdd vdd pmos_lvt l=40n nfin=96 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(96),1)}
R3  vbp vss {500*rscale}

* -----------------------------------------------------------------------------
* Compensation
* -----------------------------------------------------------------------------
* The first stage output is the dominant pole, giving about 300 MHz of loop
* bandwidth with the vbp and replica poles above 2 GHz.
C2 first vdd {1p*cscale}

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

.ends replica_bias
