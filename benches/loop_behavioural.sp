nitclk behavioural loop, N = 19, 100 ps reference step
* =============================================================================
* loop_behavioural.sp    closed loop on behavioural blocks
* =============================================================================

.include benches/behavioural/oscillator.sp
.include benches/behavioural/divider.sp
.include benches/behavioural/pfd.sp
.include benches/behavioural/charge_pump.sp
.include benches/behavioural/loop_filter.sp

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------
.param n_div   = 19
.param kvco    = 2.15e9
.param vd_lock = 0.05
.param f0      = {n_div * 250e6 - kvco * vd_lock}
.param pole_hz = 100e6
.param vd0     = 0.05
.param t_ref   = 4n
.param t_first = 233p
.param t_step  = 100p
.param t_on    = {t_first + 7.5 * t_ref}

* code bits, MSB first
.param b4 = {floor(n_div / 16) - 2 * floor(n_div / 32)}
.param b3 = {floor(n_div / 8)  - 2 * floor(n_div / 16)}
.param b2 = {floor(n_div / 4)  - 2 * floor(n_div / 8)}
.param b1 = {floor(n_div / 2)  - 2 * floor(n_div / 4)}
.param b0 = {n_div             - 2 * floor(n_div / 2)}

* -----------------------------------------------------------------------------
* Supply, codes and enable
* -----------------------------------------------------------------------------
Vdd vdd 0 {vdd}

* The behavioural blocks read their codes without load, so the levels need no
* inverter. The pump code equals N.
Vn4 n4 0 {vdd * b4}
Vn3 n3 0 {vdd * b3}
Vn2 n2 0 {vdd * b2}
Vn1 n1 0 {vdd * b1}
Vn0 n0 0 {vdd * b0}

Ven en_source 0 pwl(0 0 {t_on} 0 {t_on + 30p} {vdd})
Ren en_source en 1k

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
* Eight cycles from the first source, then the second source takes over with
* every edge t_step later. Edges cross vdd/2 at t_first + k * t_ref.
Vref1 ref_early 0 pulse(0 {vdd} {t_first - 15p} 30p 30p {t_ref/2 - 30p} {t_ref} 8)
Vref2 ref_source ref_early pulse(0 {vdd} {t_first - 15p + 8 * t_ref + t_step}
+ 30p 30p {t_ref/2 - 30p} {t_ref})
Rref ref_source ref 50

* -----------------------------------------------------------------------------
* Loop
* -----------------------------------------------------------------------------
Xvco  lfp lfn outp outn vdd 0 oscillator_behavioural
+ f0={f0} kvco={kvco} pole_hz={pole_hz} vhigh={vdd}
Xdiv  outp outn n4 n3 n2 n1 n0 div vdd 0 divider_behavioural
Xpfd  ref div up upb dn dnb vdd 0 pfd_behavioural
Xpump up upb dn dnb n4 n3 n2 n1 n0 en 0 lfp lfn vdd 0 charge_pump_behavioural
Xlf   lfp lfn vdd 0 loop_filter_behavioural

* The behavioural pump takes no reference current, so its iref port is on vss.

.ic v(lfp)={vdd/2 + vd0/2} v(lfn)={vdd/2 - vd0/2} v(xlf.zero)={vdd/2 + vd0/2}

* -----------------------------------------------------------------------------
* Run and measures
* -----------------------------------------------------------------------------
.options method=trap
.tran 2p 640n 0 1p

.control
run
let half   = v(vdd)[0] / 2
let cycles = 160
let error  = vector(cycles + 1)

* div edge minus ref edge at the PFD inputs, each reference cycle
let k = 1
while k <= cycles
  let phase = 1
  meas tran phase trig v(ref) val=$&half rise=$&k targ v(div) val=$&half rise=$&k > /dev/null
  let error[k] = phase
  let k = k + 1
end

* A failed measure leaves the sentinel of 1 s, which fails every limit below.
foreach k 1 4 8 9 10 12 16 20 24 32 40 48 64 80 96 120 160
  let value = error[$k] * 1e12
  echo phase_error_{$k}_ps = $&value
end
let last = abs(error[121,160])
let worst = vecmax(last) * 1e12
echo lock_error_ps = $&worst

set wr_singlescale
set wr_vecnames
linearize v(ref) v(div) v(lfp) v(lfn)
wrdata loop_behavioural.txt v(ref) v(div) v(lfp)-v(lfn)
rusage
.endc

.end
