* =============================================================================
* charge_pump.sp    behavioural differential charge pump
* =============================================================================

.subckt charge_pump_behavioural up upb dn dnb pump4 pump3 pump2 pump1 pump0
+ en iref lfp lfn vdd vss unit=30u

* ---------------------------------------------------------------------------
* Pump current
* ---------------------------------------------------------------------------
* Icp is unit times the pump code over 8, gated by en. up and dn enter as
* fractions of the supply, so each pulse edge moves charge as a ramp.
Bcode code vss V = 16*u(v(pump4, vss) - v(vdd, vss)/2) + 8*u(v(pump3, vss) - v(vdd, vss)/2)
+ + 4*u(v(pump2, vss) - v(vdd, vss)/2) + 2*u(v(pump1, vss) - v(vdd, vss)/2)
+ + u(v(pump0, vss) - v(vdd, vss)/2)
Bdrive drive vss V = v(code, vss) / 8 * max(0, min(1, v(en, vss) / v(vdd, vss)))
+ * (max(0, min(1, v(up, vss) / v(vdd, vss))) - max(0, min(1, v(dn, vss) / v(vdd, vss))))
Bup vss lfp I = {unit} * v(drive, vss)
Bdn lfn vss I = {unit} * v(drive, vss)
Cw1 code  vss {cwire}
Cw2 drive vss {cwire}

* ---------------------------------------------------------------------------
* Common-mode hold
* ---------------------------------------------------------------------------
* The CMFB is replaced by 100 MOhm from each side to vdd/2. The floating filter
* has no path to ground of its own, and the leak moves the static phase by
* well under 0.1 ps at the widest Vd.
Bmid mid vss V = v(vdd, vss) / 2
Rcmp lfp mid {100Meg*rscale}
Rcmn lfn mid {100Meg*rscale}
Cw   mid vss {cwire}
.ends charge_pump_behavioural
