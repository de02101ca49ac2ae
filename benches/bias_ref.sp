* bias_ref testbench: mirrored reference current
* =============================================================================
* bias_ref.sp    reference current through a 2-fin mirror
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vlog  vlog  0 {vdd}

* -----------------------------------------------------------------------------
* Reset, high for the first 100 ns
* -----------------------------------------------------------------------------
Vrst  rstin 0 pulse({vdd} 0 100n 20p 20p 1 2)
X1    0 vlog rstin rstb  INVx1_ASAP7_75t_L
X2    0 vlog rstb  rst   INVx1_ASAP7_75t_L

* -----------------------------------------------------------------------------
* Reference and mirror
* -----------------------------------------------------------------------------
X3    iref iref_cp rst vdd 0 bias_ref
N1    out iref 0 0 nmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* Load as seen by a pump, a PMOS diode, with the current read in series.
Vsense vdd load 0
N2    out out load load pmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.tran 1p 600n 0 20p
.meas tran imirror avg i(Vsense) from=400n to=600n
.meas tran iddavg  avg i(Vdd)    from=400n to=600n
.meas tran ireset  avg i(Vsense) from=60n to=100n
.meas tran iref_ua       param='imirror*1e6'
.meas tran iref_reset_ua param='ireset*1e6'
.meas tran bias_idd_ua   param='-iddavg*1e6'
.end
