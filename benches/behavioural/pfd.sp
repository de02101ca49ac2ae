* =============================================================================
* pfd.sp    behavioural delayed-reset PFD, XSPICE
* =============================================================================

.subckt pfd_behavioural ref div up upb dn dnb vdd vss reset_width=50p

* ---------------------------------------------------------------------------
* Input bridges
* ---------------------------------------------------------------------------
Ain [ref div] [ref_d div_d] pfd_in
.model pfd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* ---------------------------------------------------------------------------
* Flip-flops and reset
* ---------------------------------------------------------------------------
Aone one pfd_one
.model pfd_one d_pullup(load=0)

Aup one ref_d null reset up_d upb_d pfd_flop
Adn one div_d null reset dn_d dnb_d pfd_flop
.model pfd_flop d_dff(clk_delay=9p set_delay=9p reset_delay=9p ic=0
+ data_load=0 clk_load=0 set_load=0 reset_load=0 rise_delay=1p fall_delay=1p)

* XSPICE adds rise_delay to every flop delay, so each flop switches in 10 ps.
* The AND makes up the rest of the reset width, the time up and dn overlap,
* which keeps the pump out of its dead zone near lock.
Areset [up_d dn_d] reset pfd_and
.model pfd_and d_and(rise_delay={reset_width - 10e-12} fall_delay=10p input_load=0)

* ---------------------------------------------------------------------------
* Output bridges
* ---------------------------------------------------------------------------
Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_out
.model pfd_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=0 t_rise=20p t_fall=20p)
.ends pfd_behavioural
