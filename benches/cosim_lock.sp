nitclk logic in d_cosim on the behavioural loop, cold start to lock, N = 19
* =============================================================================
* cosim_lock.sp    logic through d_cosim closing the behavioural loop
* =============================================================================
* tb/run_cosim.py runs this deck in its own folder. It writes cosim_setup.sp
* there with the table's loop parameters, the run length and the d_cosim
* model, and a .spiceinit that loads the compiled vco_table.

.include cosim_setup.sp
.include benches/behavioural/divider.sp
.include benches/behavioural/pfd.sp
.include benches/behavioural/charge_pump.sp

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------
.param rscale    = 1
.param cscale    = 1
.param cwire     = 0.15e-15
.param t_ref     = 4n
.param t_first   = 1n
.param t_release = {t_first + 4 * t_ref + 100p}
.param edge      = 20p

* -----------------------------------------------------------------------------
* Supply, reference and reset
* -----------------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vcm cm  0 {vdd / 2}

* rising edges cross vdd/2 at t_first + k t_ref
Vref ref_source 0 pulse(0 {vdd} {t_first - 15p} 30p 30p {t_ref / 2 - 30p} {t_ref})
Rref ref_source ref 50

Vrst rst_source 0 pwl(0 0 {t_release} 0 {t_release + 30p} {vdd})

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------
Ain [ref rst_source div] [q_clk q_rst_n q_div] logic_in
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)

* The register port is held idle, because the cold start writes no register.
Azero q_zero logic_zero
.model logic_zero d_pulldown(load=0)

* input vector, MSB first: clk rst_n div we addr[2:0] wdata[7:0]
* output vector, MSB first: n[4:0] pump[4:0] band[3:0] gain[2:0] en pump_en
* ring_rst div_rst bias_rst force_on sel cal1 cal0 lock state[2:0]
Alogic [q_clk q_rst_n q_div q_zero q_zero q_zero q_zero q_zero q_zero q_zero q_zero
+       q_zero q_zero q_zero q_zero]
+      [q_n4 q_n3 q_n2 q_n1 q_n0 q_p4 q_p3 q_p2 q_p1 q_p0 q_b3 q_b2 q_b1 q_b0 q_g2 q_g1 q_g0
+       q_en q_pump_en q_ring_rst q_div_rst q_bias_rst q_force q_sel q_cal1 q_cal0
+       q_lock q_s2 q_s1 q_s0] logic_model

* -----------------------------------------------------------------------------
* Divider reset and ring run
* -----------------------------------------------------------------------------
* The behavioural divider has no reset. While div_rst is high its code is 1,
* so the ring's own edges bring the count to its end, where it stays with div
* high. After the release the count reloads N at the first edge and div
* rises at the (N + 1)th, a whole count later, as the counter retimes it.
Ac4 [q_n4 ~q_div_rst] q_c4 gate_and
Ac3 [q_n3 ~q_div_rst] q_c3 gate_and
Ac2 [q_n2 ~q_div_rst] q_c2 gate_and
Ac1 [q_n1 ~q_div_rst] q_c1 gate_and
Ac0 [q_n0 q_div_rst]  q_c0 gate_or

* the ring runs while en is high and ring_rst low
Arun [q_en ~q_ring_rst] q_run gate_and

.model gate_and d_and(rise_delay=1p fall_delay=1p input_load=0)
.model gate_or  d_or(rise_delay=1p fall_delay=1p input_load=0)

* -----------------------------------------------------------------------------
* Levels for the analog side
* -----------------------------------------------------------------------------
Alevel [q_c4 q_c3 q_c2 q_c1 q_c0 q_p4 q_p3 q_p2 q_p1 q_p0 q_b3 q_b2 q_b1 q_b0 q_g2 q_g1 q_g0
+       q_run q_pump_en q_force q_sel q_cal1 q_cal0 q_div_rst q_lock q_s2 q_s1 q_s0]
+      [c4 c3 c2 c1 c0 p4 p3 p2 p1 p0 b3 b2 b1 b0 g2 g1 g0
+       run_level pump_en force sel cal1 cal0 div_rst lock s2 s1 s0] level_out
.model level_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2}
+ input_load=0 t_rise={edge} t_fall={edge})

* table row, 8 band + gain
Brow row 0 V = 64 * u(v(b3) - {vdd / 2}) + 32 * u(v(b2) - {vdd / 2}) + 16 * u(v(b1) - {vdd / 2})
+ + 8 * u(v(b0) - {vdd / 2}) + 4 * u(v(g2) - {vdd / 2}) + 2 * u(v(g1) - {vdd / 2}) + u(v(g0) - {vdd / 2})
Brun run 0 V = max(0, min(1, v(run_level) / {vdd}))

* ratio that the divider reloads, for the oscillator's step control
Bmod modulus 0 V = 16 * u(v(c4) - {vdd / 2}) + 8 * u(v(c3) - {vdd / 2}) + 4 * u(v(c2) - {vdd / 2})
+ + 2 * u(v(c1) - {vdd / 2}) + u(v(c0) - {vdd / 2})

* -----------------------------------------------------------------------------
* Calibration mux and force
* -----------------------------------------------------------------------------
* sel feeds the oscillator from 0, +vcal (cal1 cal0 = 01) or -vcal (10)
* instead of the filter.
Bmux vin 0 V = max(0, min(1, v(sel) / {vdd})) * {vcal}
+ * (max(0, min(1, v(cal0) / {vdd})) - max(0, min(1, v(cal1) / {vdd})))
+ + (1 - max(0, min(1, v(sel) / {vdd}))) * v(lfp, lfn)

Sforcep lfp cm force 0 force_switch
Sforcen lfn cm force 0 force_switch
.model force_switch sw(vt={vdd / 2} vh=0 ron=10 roff=1e13)

* -----------------------------------------------------------------------------
* Loop
* -----------------------------------------------------------------------------
Nvco vin row run div modulus clk 0 vco_model
.model vco_model vco_table pole_hz={pole_hz} latency={latency} vth={vdd / 2}
+ f_ref=250e6 t_ref={t_first}

Xdiv  clk 0 c4 c3 c2 c1 c0 div vdd 0 divider_behavioural latency={latency}
Xpfd  ref div up upb dn dnb vdd 0 pfd_behavioural reset_width={pfd_reset}
Xpump up upb dn dnb p4 p3 p2 p1 p0 pump_en 0 lfp lfn vdd 0 charge_pump_behavioural
+ unit={8 * icp_unit}

R1 lfp zero {r_filter}
C1 zero lfn {c1}
C2 lfp lfn  {c2}

.ic v(lfp)={vdd / 2} v(lfn)={vdd / 2} v(zero)={vdd / 2}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.options method=trap
.tran 10p {t_stop} 0 50p

.control
set num_threads=1
set filetype=binary
run
write cosim_lock.raw v(ref) v(div) v(rst_source) v(row) v(div_rst) v(pump_en) v(lock) v(s2) v(s1) v(s0) v(lfp) v(lfn)
echo cosim_run_end = 1
rusage
.endc

.end
