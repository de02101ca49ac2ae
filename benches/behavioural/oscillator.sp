* =============================================================================
* oscillator.sp    behavioural VIC and ring, Verilog-A
* =============================================================================
* Needs vco.osdi loaded by the run's .spiceinit (openvaf model/vco.va).

.subckt oscillator_behavioural lfp lfn outp outn vdd vss
+ f0=4.6425e9 kvco=2.15e9 vd_min=-0.25 vd_max=0.25 pole_hz=100e6
+ vhigh=0.7 swing=0.25 ndiv=0 cin=0

.model vco_model vco f0={f0} kvco={kvco} vd_min={vd_min} vd_max={vd_max}
+ pole_hz={pole_hz} vhigh={vhigh} swing={swing} rout=100 ndiv={ndiv}

N1 lfp lfn outp outn vdd vss vco_model

* VIC input capacitance, differential
Cin lfp lfn {cin}
.ends oscillator_behavioural
