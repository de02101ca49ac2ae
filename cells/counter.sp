* =============================================================================
* counter.sp    TSPC program and swallow counter
* =============================================================================

.subckt counter clk n4 n3 n2 n1 n0 rst mc div vdd vss

* -----------------------------------------------------------------------------
* Count bit 0
* -----------------------------------------------------------------------------
* Each flip-flop is a positive-edge TSPC stage with an inverted output. Bits
* 0 to 3 take the complement of their next value, so q0 to q3 hold the count.
* 2 fins throughout: clk to div in about 30 ps and mc settled 35 ps after clk,
* far inside the 300 ps period at 6.6 GHz in. The other flip-flops copy these.
N01   x0   d0   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N02   a0   clk  x0   vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N03   a0   d0   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N04   b0   clk  vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N05   b0   a0   y0   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N06   y0   clk  vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N07   q0   b0   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N08   q0   clk  z0   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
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
N17   q1   b1   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N18   q1   clk  z1   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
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
N27   q2   b2   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N28   q2   clk  z2   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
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
N37   q3   b3   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N38   q3   clk  z3   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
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
* Swallow bit
* -----------------------------------------------------------------------------
* n0 is taken into its own flip-flop on the reload edge, with n1 to n4, so a
* code that changes between reloads never mixes two ratios. d5 is the true
* next value, so q5 holds its complement and swallow comes one inverter after
* the edge, as last does. mc then has no glitch when n0 falls.
N111  x5   d5   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N112  a5   clk  x5   vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N113  a5   d5   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N114  b5   clk  vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N115  b5   a5   y5   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N116  y5   clk  vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N117  q5   b5   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N118  q5   clk  z5   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N119  z5   b5   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* -----------------------------------------------------------------------------
* Reset retiming
* -----------------------------------------------------------------------------
* rst comes from the reference domain at any phase of clk. rst_int asserts
* with rst and is released on the next falling clk edge, half a prescaler
* cycle before the rising edge that counts, so load, loadb and the next-state
* lines have settled when that edge samples them. Released at once, an edge
* could load a mix of M and M - 1 (1111 or 0000 at N = 16) or catch loadb
* mid-swing.
* 2 fins: falling-edge dual of the count stages, q6 holds the complement of
* rst as sampled at the falling edge
N121  x6       rst      vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N122  a6       clk      x6       vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N123  a6       rst      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N124  b6       clk      vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N125  b6       a6       y6       vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N126  y6       clk      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N127  q6       b6       vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N128  q6       clk      z6       vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N129  z6       b6       vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
* 1 fin: rst_in_b only drives the NAND below
N130p rst_in_b rst      vdd      vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N130n rst_in_b rst      vss      vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
* rst_int = rst or the sampled rst; 2 fins drive the three reset gates
N131p rst_int  rst_in_b vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N132p rst_int  q6       vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N131n rst_int  rst_in_b rint_s   vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N132n rint_s   q6       vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* -----------------------------------------------------------------------------
* Count state
* -----------------------------------------------------------------------------
* The dynamic q nodes each drive one inverter only.
* 2 fins: light load on the dynamic q nodes
N50p  cb0      q0       vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N50n  cb0      q0       vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N51p  cb1      q1       vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N51n  cb1      q1       vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N52p  cb2      q2       vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N52n  cb2      q2       vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N53p  cb3      q3       vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N53n  cb3      q3       vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* -----------------------------------------------------------------------------
* Terminal count and load
* -----------------------------------------------------------------------------
* The count runs from M down to 1 and is reloaded with M on the edge after 1.
* rst_int loads M on every edge and clears the terminal-count flip-flop.
* 3 fins in stacks, 2 in parallel: tc settles well before the load mux
N60p  upper    cb1      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N61p  upper    cb2      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N62p  upper    cb3      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N60n  upper    cb1      tc_s1    vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N61n  tc_s1    cb2      tc_s2    vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N62n  tc_s2    cb3      vss      vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N63p  tc_s3    cb0      vdd      vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N64p  tc       upper    tc_s3    vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N63n  tc       cb0      vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N64n  tc       upper    vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* kit NOR2xp33 fins on d4, 3 fins on load for the five muxes. loadb has 2-fin
* pull-downs: with 1 fin the runs stopped at tc's edge with a time step too
* small at any step above 6 ps.
N65p  load_s   rst_int  vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N66p  loadb    tc       load_s   vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N65n  loadb    rst_int  vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N66n  loadb    tc       vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N67p  load     loadb    vdd      vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N67n  load     loadb    vss      vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
* d4 = nor(rst_int, tcb). Taken from loadb it was high from rst's fall until
* loadb rose, and a clock edge in that window fired the terminal-count stage.
* tc is low through reset, so tcb is high and no gate output rises as rst_int
* falls.
* 2 fins: one extra gate load on tc, far off the 300 ps cycle
N133p tcb      tc       vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N133n tcb      tc       vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N68p  d4_s     rst_int  vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N69p  d4       tcb      d4_s     vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N68n  d4       rst_int  vss      vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N69n  d4       tcb      vss      vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
* 1 fin: rstb is static while the counter runs
N70p  rstb     rst_int  vdd      vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
N70n  rstb     rst_int  vss      vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* -----------------------------------------------------------------------------
* Decrement
* -----------------------------------------------------------------------------
* Worked on the complement cb: the next count bit is the XNOR of cb with
* the AND of the lower cb bits, built from NAND, NOR and AOI/OAI21 only.
* 2 fins throughout, off the timing path
* borrow2b = nand(cb0, cb1)
N71p  borrow2b cb0      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N72p  borrow2b cb1      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N71n  borrow2b cb0      b2_s     vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N72n  b2_s     cb1      vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
* next1 = oai21(cb0, cb1, borrow2b)
N73p  n1_s1    cb0      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N74p  next1    cb1      n1_s1    vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N75p  next1    borrow2b vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N73n  n1_s2    cb0      vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N74n  n1_s2    cb1      vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N75n  next1    borrow2b n1_s2    vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
* next2 = xor(cb2, borrow2b)
N76p  h2_s     cb2      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N77p  hold2    borrow2b h2_s     vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N76n  hold2    cb2      vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N77n  hold2    borrow2b vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N78p  n2_s1    cb2      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N79p  n2_s1    borrow2b vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N80p  next2    hold2    n2_s1    vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N78n  next2    cb2      n2_s2    vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N79n  n2_s2    borrow2b vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N80n  next2    hold2    vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
* borrow3b = nand(cb0, cb1, cb2)
N81p  borrow3b cb0      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N82p  borrow3b cb1      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N83p  borrow3b cb2      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N81n  borrow3b cb0      b3_s1    vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N82n  b3_s1    cb1      b3_s2    vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N83n  b3_s2    cb2      vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
* next3 = xor(cb3, borrow3b)
N84p  h3_s     cb3      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N85p  hold3    borrow3b h3_s     vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N84n  hold3    cb3      vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N85n  hold3    borrow3b vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N86p  n3_s1    cb3      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N87p  n3_s1    borrow3b vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N88p  next3    hold3    n3_s1    vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N86n  next3    cb3      n3_s2    vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N87n  n3_s2    borrow3b vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N88n  next3    hold3    vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* -----------------------------------------------------------------------------
* Next state
* -----------------------------------------------------------------------------
* aoi22(load, code, loadb, next) gives the complement that the flip-flops take.
* 2 fins: the kit AO22x1 core
N90a  m0_s1    load     vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N90b  m0_s1    n1       vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N90c  d0       loadb    m0_s1    vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N90d  d0       cb0      m0_s1    vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N90e  d0       load     m0_s2    vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N90f  m0_s2    n1       vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N90g  d0       loadb    m0_s3    vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N90h  m0_s3    cb0      vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N91a  m1_s1    load     vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N91b  m1_s1    n2       vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N91c  d1       loadb    m1_s1    vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N91d  d1       next1    m1_s1    vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N91e  d1       load     m1_s2    vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N91f  m1_s2    n2       vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N91g  d1       loadb    m1_s3    vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N91h  m1_s3    next1    vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N92a  m2_s1    load     vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N92b  m2_s1    n3       vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N92c  d2       loadb    m2_s1    vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N92d  d2       next2    m2_s1    vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N92e  d2       load     m2_s2    vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N92f  m2_s2    n3       vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N92g  d2       loadb    m2_s3    vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N92h  m2_s3    next2    vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N93a  m3_s1    load     vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N93b  m3_s1    n4       vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N93c  d3       loadb    m3_s1    vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N93d  d3       next3    m3_s1    vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N93e  d3       load     m3_s2    vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N93f  m3_s2    n4       vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N93g  d3       loadb    m3_s3    vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N93h  m3_s3    next3    vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
* the swallow mux keeps its value between reloads, inverted into d5
N94a  m5_s1    load     vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N94b  m5_s1    n0       vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N94c  d5b      loadb    m5_s1    vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N94d  d5b      swallow  m5_s1    vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N94e  d5b      load     m5_s2    vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N94f  m5_s2    n0       vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N94g  d5b      loadb    m5_s3    vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N94h  m5_s3    swallow  vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N95p  d5       d5b      vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N95n  d5       d5b      vss      vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
* mc is high for the one prescaler cycle after the terminal count when the
* swallow bit is set, which swallows one extra input cycle.
* kit fins: INVx1 on qb4 and q5, AND2x2 for mc into the 64-fin mode switch,
* INVx2 on div
N96p  last     qb4      vdd      vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N96n  last     qb4      vss      vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N102p swallow  q5       vdd      vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N102n swallow  q5       vss      vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N97p  mcb      swallow  vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N98p  mcb      last     vdd      vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
N97n  mcb      swallow  mc_s     vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N98n  mc_s     last     vss      vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N99p  mc       mcb      vdd      vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
N99n  mc       mcb      vss      vss nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
N100p divb     last     vdd      vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N100n divb     last     vss      vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
N101p div      divb     vdd      vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}
N101n div      divb     vss      vss nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(6),1)}

* -----------------------------------------------------------------------------
* Leaks
* -----------------------------------------------------------------------------
* The dynamic nodes float at DC and the operating point has no solution. A
* 1 GOhm leak on each gives it one and droops a held node by under 1% a cycle.
R1   x0       vss {1g*rscale}
R2   a0       vss {1g*rscale}
R3   b0       vss {1g*rscale}
R4   y0       vss {1g*rscale}
R5   z0       vss {1g*rscale}
R6   q0       vss {1g*rscale}
R7   x1       vss {1g*rscale}
R8   a1       vss {1g*rscale}
R9   b1       vss {1g*rscale}
R10  y1       vss {1g*rscale}
R11  z1       vss {1g*rscale}
R12  q1       vss {1g*rscale}
R13  x2       vss {1g*rscale}
R14  a2       vss {1g*rscale}
R15  b2       vss {1g*rscale}
R16  y2       vss {1g*rscale}
R17  z2       vss {1g*rscale}
R18  q2       vss {1g*rscale}
R19  x3       vss {1g*rscale}
R20  a3       vss {1g*rscale}
R21  b3       vss {1g*rscale}
R22  y3       vss {1g*rscale}
R23  z3       vss {1g*rscale}
R24  q3       vss {1g*rscale}
R25  x4       vss {1g*rscale}
R26  a4       vss {1g*rscale}
R27  b4       vss {1g*rscale}
R28  y4       vss {1g*rscale}
R29  z4       vss {1g*rscale}
R30  qb4      vss {1g*rscale}
R31  x5       vss {1g*rscale}
R32  a5       vss {1g*rscale}
R33  b5       vss {1g*rscale}
R34  y5       vss {1g*rscale}
R35  z5       vss {1g*rscale}
R36  q5       vss {1g*rscale}
R37  x6       vss {1g*rscale}
R38  a6       vss {1g*rscale}
R39  b6       vss {1g*rscale}
R40  y6       vss {1g*rscale}
R41  z6       vss {1g*rscale}
R42  q6       vss {1g*rscale}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C1   x0       vss {cwire}
C2   d0       vss {cwire}
C3   a0       vss {cwire}
C4   b0       vss {cwire}
C5   y0       vss {cwire}
C6   q0       vss {cwire}
C7   z0       vss {cwire}
C8   x1       vss {cwire}
C9   d1       vss {cwire}
C10  a1       vss {cwire}
C11  b1       vss {cwire}
C12  y1       vss {cwire}
C13  q1       vss {cwire}
C14  z1       vss {cwire}
C15  x2       vss {cwire}
C16  d2       vss {cwire}
C17  a2       vss {cwire}
C18  b2       vss {cwire}
C19  y2       vss {cwire}
C20  q2       vss {cwire}
C21  z2       vss {cwire}
C22  x3       vss {cwire}
C23  d3       vss {cwire}
C24  a3       vss {cwire}
C25  b3       vss {cwire}
C26  y3       vss {cwire}
C27  q3       vss {cwire}
C28  z3       vss {cwire}
C29  x4       vss {cwire}
C30  d4       vss {cwire}
C31  a4       vss {cwire}
C32  b4       vss {cwire}
C33  y4       vss {cwire}
C34  qb4      vss {cwire}
C35  z4       vss {cwire}
C36  rstb     vss {cwire}
C37  cb0      vss {cwire}
C38  cb1      vss {cwire}
C39  cb2      vss {cwire}
C40  cb3      vss {cwire}
C41  upper    vss {cwire}
C42  tc_s1    vss {cwire}
C43  tc_s2    vss {cwire}
C44  tc_s3    vss {cwire}
C45  tc       vss {cwire}
C46  load_s   vss {cwire}
C47  loadb    vss {cwire}
C48  load     vss {cwire}
C49  d4_s     vss {cwire}
C50  borrow2b vss {cwire}
C51  b2_s     vss {cwire}
C52  n1_s1    vss {cwire}
C53  next1    vss {cwire}
C54  n1_s2    vss {cwire}
C55  h2_s     vss {cwire}
C56  hold2    vss {cwire}
C57  n2_s1    vss {cwire}
C58  next2    vss {cwire}
C59  n2_s2    vss {cwire}
C60  borrow3b vss {cwire}
C61  b3_s1    vss {cwire}
C62  b3_s2    vss {cwire}
C63  h3_s     vss {cwire}
C64  hold3    vss {cwire}
C65  n3_s1    vss {cwire}
C66  next3    vss {cwire}
C67  n3_s2    vss {cwire}
C68  m0_s1    vss {cwire}
C69  m0_s2    vss {cwire}
C70  m0_s3    vss {cwire}
C71  m1_s1    vss {cwire}
C72  m1_s2    vss {cwire}
C73  m1_s3    vss {cwire}
C74  m2_s1    vss {cwire}
C75  m2_s2    vss {cwire}
C76  m2_s3    vss {cwire}
C77  m3_s1    vss {cwire}
C78  m3_s2    vss {cwire}
C79  m3_s3    vss {cwire}
C80  last     vss {cwire}
C81  mcb      vss {cwire}
C82  mc_s     vss {cwire}
C83  divb     vss {cwire}
C84  x5       vss {cwire}
C85  d5       vss {cwire}
C86  a5       vss {cwire}
C87  b5       vss {cwire}
C88  y5       vss {cwire}
C89  q5       vss {cwire}
C90  z5       vss {cwire}
C91  d5b      vss {cwire}
C92  m5_s1    vss {cwire}
C93  m5_s2    vss {cwire}
C94  m5_s3    vss {cwire}
C95  swallow  vss {cwire}
C96  x6       vss {cwire}
C97  a6       vss {cwire}
C98  b6       vss {cwire}
C99  y6       vss {cwire}
C100 z6       vss {cwire}
C101 q6       vss {cwire}
C102 rst_in_b vss {cwire}
C103 rst_int  vss {cwire}
C104 rint_s   vss {cwire}
C105 tcb      vss {cwire}

.ends counter
