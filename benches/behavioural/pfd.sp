* =============================================================================
* pfd.sp    behavioural delayed-reset PFD, XSPICE
* =============================================================================

.subckt pfd_behavioural ref div up upb dn dnb vdd vss
+ delay=21p reset_width=50p edge=20p

* ---------------------------------------------------------------------------
* Input bridges
* ---------------------------------------------------------------------------
* The bridge switches at the first time point past vdd/2, so an input edge
* comes up to one step late. Decks that compare edge times hold a fine step
* at the reference edges.
Ain [ref div] [ref_d div_d] pfd_in
.model pfd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* ---------------------------------------------------------------------------
* Flip-flops and reset
* ---------------------------------------------------------------------------
Aone one pfd_one
.model pfd_one d_pullup(load=0)

* delay runs from an input at vdd/2 to its output at vdd/2: the input
* bridge, clk_delay plus rise_delay of the flop, and half the output edge
Aup one ref_d null reset up_d upb_d pfd_flop
Adn one div_d null reset dn_d dnb_d pfd_flop
.model pfd_flop d_dff(clk_delay={delay - 2e-12 - edge/2} set_delay=9p reset_delay=9p ic=0
+ data_load=0 clk_load=0 set_load=0 reset_load=0 rise_delay=1p fall_delay=1p)

* XSPICE adds fall_delay to the reset delay, so the flops clear 10 ps after
* reset. The AND makes up the rest of the reset width, the time up and dn
* overlap, which keeps the pump out of its dead zone near lock.
Areset [up_d dn_d] reset pfd_and
.model pfd_and d_and(rise_delay={reset_width - 10e-12} fall_delay=10p input_load=0)

* ---------------------------------------------------------------------------
* Output bridges
* ---------------------------------------------------------------------------
Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_out
.model pfd_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=0 t_rise={edge} t_fall={edge})
.ends pfd_behavioural
