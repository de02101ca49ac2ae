* =============================================================================
* nitclk.sp    top level of the clock generator
* =============================================================================

.subckt nitclk ref clkp clkn clkqp clkqn div_out n4 n3 n2 n1 n0 pump4 pump3 pump2 pump1 pump0
+ band3 band2 band1 band0 gain2 gain1 gain0 en en_q pump_en ring_rst div_rst bias_rst
+ force sel cal1 cal0 vdd vss

* -----------------------------------------------------------------------------
* Reference, detector and pump
* -----------------------------------------------------------------------------
Xref  ref ref_sq vdd vss ref_buffer
Xpfd  ref_sq div up upb dn dnb vdd vss pfd
Xcp   up upb dn dnb pump4 pump3 pump2 pump1 pump0 pump_en iref_cp lfp lfn vdd vss charge_pump
Xlf   lfp lfn vdd vss loop_filter
Xbias iref iref_cp bias_rst vdd vss bias_ref

* -----------------------------------------------------------------------------
* Oscillator
* -----------------------------------------------------------------------------
Xmux  lfp lfn inp inn force sel cal1 cal0 vdd vss cal_mux
Xvic  inp inn gain2 gain1 gain0 band3 band2 band1 band0 iref en bias_rst vbn vdd vss vic
Xring ring_p0 ring_n0 ring_p1 ring_n1 ring_p2 ring_n2 ring_p3 ring_n3 ring_rst en vbn vbp vdd vss ring

* -----------------------------------------------------------------------------
* Divider and output
* -----------------------------------------------------------------------------
Xpre  ring_p1 ring_n1 mc pre_p pre_n vbp vbn vdd vss prescaler
Xc2c  pre_p pre_n en div_clk vdd vss cml2cmos
Xcnt  div_clk n4 n3 n2 n1 n0 div_rst mc div vdd vss counter

* I and Q outputs
* I is taken from stage 3 and Q from stage 1 crossed, so Q lags I by two
* stages, 90 degrees. clock_load on stage 3 stands for the prescaler on
* stage 1; ring.sp loads stages 0 and 2 to match (see its dummy loads).
Xout  ring_p3 ring_n3 en   clkp  clkn  vdd vss out_buffer
Xoutq ring_n1 ring_p1 en_q clkqp clkqn vdd vss out_buffer
Xpld  ring_p3 ring_n3 vbp vbn vdd vss clock_load

* The logic's frequency counter takes div through its own buffer, so its
* routing and clock pins never load the detector's input.
Xdbuf vss vdd div div_out BUFx2_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C1  ref_sq  vss {cwire}
C2  div     vss {cwire}
C3  up      vss {cwire}
C4  upb     vss {cwire}
C5  dn      vss {cwire}
C6  dnb     vss {cwire}
C7  lfp     vss {cwire}
C8  lfn     vss {cwire}
C9  iref    vss {cwire}
C19 iref_cp vss {cwire}
C10 inp     vss {cwire}
C11 inn     vss {cwire}
C12 vbn     vss {cwire}
C13 vbp     vss {cwire}
C14 mc      vss {cwire}
C15 pre_p   vss {cwire}
C16 pre_n   vss {cwire}
C17 div_clk vss {cwire}
C18 div_out vss {cwire}

.ends nitclk
