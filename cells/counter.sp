* =============================================================================
* counter.sp    TSPC program and swallow counter
* =============================================================================

.subckt counter clk n4 n3 n2 n1 n0 rst mc div vdd vss

* -----------------------------------------------------------------------------
* Count bit 0
* -----------------------------------------------------------------------------
* Each flip-flop is a positive-edge TSPC stage with an inverted output (qb).
* 2 fins throughout: clk to div in about 30 ps and mc settled 35 ps after clk,
* far inside the 300 ps period at 6.6 GHz in. The other flip-flops copy these.
N01   x0   d0   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N02   a0   clk  x0   vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N03   a0   d0   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N04   b0   clk  vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N05   b0   a0   y0   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N06   y0   clk  vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N07   qb0  b0   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N08   qb0  clk  z0   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N09   z0   b0   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* -----------------------------------------------------------------------------
* Count bit 1
* -----------------------------------------------------------------------------
N11   x1   d1   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N12   a1   clk  x1   vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N13   a1   d1   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N14   b1   clk  vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N15   b1   a1   y1   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N16   y1   clk  vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N17   qb1  b1   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N18   qb1  clk  z1   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N19   z1   b1   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* -----------------------------------------------------------------------------
* Count bit 2
* -----------------------------------------------------------------------------
N21   x2   d2   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N22   a2   clk  x2   vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N23   a2   d2   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N24   b2   clk  vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N25   b2   a2   y2   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N26   y2   clk  vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N27   qb2  b2   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N28   qb2  clk  z2   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N29   z2   b2   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* -----------------------------------------------------------------------------
* Count bit 3
* -----------------------------------------------------------------------------
N31   x3   d3   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N32   a3   clk  x3   vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N33   a3   d3   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N34   b3   clk  vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N35   b3   a3   y3   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N36   y3   clk  vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N37   qb3  b3   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N38   qb3  clk  z3   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N39   z3   b3   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* -----------------------------------------------------------------------------
* Terminal count
* -----------------------------------------------------------------------------
N41   x4   d4   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N42   a4   clk  x4   vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N43   a4   d4   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N44   b4   clk  vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N45   b4   a4   y4   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N46   y4   clk  vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N47   qb4  b4   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N48   qb4  clk  z4   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N49   z4   b4   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
* 1 fin: holds qb4 high through rst without a clock, so div and mc stay low
N40   qb4  rstb vdd  vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* -----------------------------------------------------------------------------
* Count state
* -----------------------------------------------------------------------------
* The dynamic qb nodes each drive one inverter only.
X1  vss vdd qb0 c0  INVx1_ASAP7_75t_L
X2  vss vdd qb1 c1  INVx1_ASAP7_75t_L
X3  vss vdd qb2 c2  INVx1_ASAP7_75t_L
X4  vss vdd qb3 c3  INVx1_ASAP7_75t_L
X5  vss vdd c0  cb0 INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Terminal count and load
* -----------------------------------------------------------------------------
* The count runs from M down to 1 and is reloaded with M on the edge after 1.
* rst loads M on every edge and clears the terminal-count flip-flop.
X6  vss vdd c3  c2  c1  cb0 tc   NOR4xp25_ASAP7_75t_L
X7  vss vdd tc  rst loadb        NOR2xp33_ASAP7_75t_L
X8  vss vdd loadb load           INVx1_ASAP7_75t_L
X9  vss vdd tc  tcb              INVx1_ASAP7_75t_L
X10 vss vdd tcb rst d4           NOR2xp33_ASAP7_75t_L
X24 vss vdd rst rstb             INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Decrement
* -----------------------------------------------------------------------------
X11 vss vdd c1  c0  next1        XNOR2xp5_ASAP7_75t_L
X12 vss vdd c0  c1  borrow2      NOR2xp33_ASAP7_75t_L
X13 vss vdd c2  borrow2 next2    XOR2xp5_ASAP7_75t_L
X14 vss vdd c0  c1  c2  borrow3  NOR3xp33_ASAP7_75t_L
X15 vss vdd c3  borrow3 next3    XOR2xp5_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Next state
* -----------------------------------------------------------------------------
X16 vss vdd load n1 cb0   loadb d0 AO22x1_ASAP7_75t_L
X17 vss vdd load n2 next1 loadb d1 AO22x1_ASAP7_75t_L
X18 vss vdd load n3 next2 loadb d2 AO22x1_ASAP7_75t_L
X19 vss vdd load n4 next3 loadb d3 AO22x1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
* mc is high for the one prescaler cycle after the terminal count when n0 is
* set, which swallows one extra input cycle.
X20 vss vdd qb4 last             INVx1_ASAP7_75t_L
X21 vss vdd n0  last mc          AND2x2_ASAP7_75t_L
X22 vss vdd last divb            INVx1_ASAP7_75t_L
X23 vss vdd divb div             INVx2_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Leaks
* -----------------------------------------------------------------------------
* The dynamic nodes float at DC and the operating point has no solution. A
* 1 GOhm leak on each gives it one and droops a held node by under 1% a cycle.
R1   x0    vss {1g*rscale}
R2   a0    vss {1g*rscale}
R3   b0    vss {1g*rscale}
R4   y0    vss {1g*rscale}
R5   z0    vss {1g*rscale}
R6   qb0    vss {1g*rscale}
R7   x1    vss {1g*rscale}
R8   a1    vss {1g*rscale}
R9   b1    vss {1g*rscale}
R10  y1    vss {1g*rscale}
R11  z1    vss {1g*rscale}
R12  qb1    vss {1g*rscale}
R13  x2    vss {1g*rscale}
R14  a2    vss {1g*rscale}
R15  b2    vss {1g*rscale}
R16  y2    vss {1g*rscale}
R17  z2    vss {1g*rscale}
R18  qb2    vss {1g*rscale}
R19  x3    vss {1g*rscale}
R20  a3    vss {1g*rscale}
R21  b3    vss {1g*rscale}
R22  y3    vss {1g*rscale}
R23  z3    vss {1g*rscale}
R24  qb3    vss {1g*rscale}
R25  x4    vss {1g*rscale}
R26  a4    vss {1g*rscale}
R27  b4    vss {1g*rscale}
R28  y4    vss {1g*rscale}
R29  z4    vss {1g*rscale}
R30  qb4    vss {1g*rscale}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C1   x0      vss {cwire}
C2   a0      vss {cwire}
C3   b0      vss {cwire}
C4   y0      vss {cwire}
C5   z0      vss {cwire}
C6   qb0     vss {cwire}
C7   x1      vss {cwire}
C8   a1      vss {cwire}
C9   b1      vss {cwire}
C10  y1      vss {cwire}
C11  z1      vss {cwire}
C12  qb1     vss {cwire}
C13  x2      vss {cwire}
C14  a2      vss {cwire}
C15  b2      vss {cwire}
C16  y2      vss {cwire}
C17  z2      vss {cwire}
C18  qb2     vss {cwire}
C19  x3      vss {cwire}
C20  a3      vss {cwire}
C21  b3      vss {cwire}
C22  y3      vss {cwire}
C23  z3      vss {cwire}
C24  qb3     vss {cwire}
C25  x4      vss {cwire}
C26  a4      vss {cwire}
C27  b4      vss {cwire}
C28  y4      vss {cwire}
C29  z4      vss {cwire}
C30  qb4     vss {cwire}
C31  d0      vss {cwire}
C32  d1      vss {cwire}
C33  d2      vss {cwire}
C34  d3      vss {cwire}
C35  d4      vss {cwire}
C36  c0      vss {cwire}
C37  c1      vss {cwire}
C38  c2      vss {cwire}
C39  c3      vss {cwire}
C40  cb0     vss {cwire}
C41  tc      vss {cwire}
C42  loadb   vss {cwire}
C43  load    vss {cwire}
C44  tcb     vss {cwire}
C45  next1   vss {cwire}
C46  borrow2 vss {cwire}
C47  next2   vss {cwire}
C48  borrow3 vss {cwire}
C49  next3   vss {cwire}
C50  last    vss {cwire}
C51  divb    vss {cwire}

.ends counter
