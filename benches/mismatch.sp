* mismatch testbench: operating points of the reference, the VIC and the pump
* =============================================================================
* mismatch.sp    reference, VIC and pump from one bias_ref
* =============================================================================
* model/mismatch.py appends the operating points, setting each state by
* altering the sources below. A change of a parameter would draw every
* threshold offset again, so no state is set through .param.

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}

* -----------------------------------------------------------------------------
* Codes and controls
* -----------------------------------------------------------------------------
* DC levels on the code nodes, as the logic's inverters hold them
Vband3 band3  0 0
Vband2 band2  0 0
Vband1 band1  0 0
Vband0 band0  0 0
Vgain2 gain2  0 0
Vgain1 gain1  0 0
Vgain0 gain0  0 0
Vpump4 pump4  0 0
Vpump3 pump3  0 0
Vpump2 pump2  0 0
Vpump1 pump1  0 0
Vpump0 pump0  0 0
Ven    en     0 {vdd}
Vrst   rst    0 0

* -----------------------------------------------------------------------------
* Control voltages
* -----------------------------------------------------------------------------
* The VIC's inputs sit at vdd/2 plus and minus half of Vd. The pump's outputs
* are held at vdd/2 plus and minus half of its own Vd, so the currents that
* the sources take are the pump's up currents. Rcm ties their common node to
* ground, and altered to 1T it leaves the pump's common mode free, at v(cm).
Vinp   inp    0 {vdd/2}
Vinn   inn    0 {vdd/2}
Vlfp   lfp    cm  {vdd/2}
Vlfn   lfn    cm  {vdd/2}
Rcm    cm     0   1
* common-mode current for the feedback's gain, 0 but in that run
Icm    0      cm  0

* -----------------------------------------------------------------------------
* Reference and copies
* -----------------------------------------------------------------------------
X1 iref iref_cp rst vdd 0 bias_ref
X2 inp inn gain2 gain1 gain0 band3 band2 band1 band0 iref en rst vbn vdd 0 vic

* up held on, down held off
Vup    up     0 {vdd}
Vupb   upb    0 0
Vdn    dn     0 0
Vdnb   dnb    0 {vdd}
X3 up upb dn dnb pump4 pump3 pump2 pump1 pump0 en iref_cp lfp lfn vdd 0 charge_pump
.options rshunt=1e9
* Direct Newton fails on every state of this deck and gmin stepping then
* finds each point in about 0.6 s. Source stepping from the start finds the
* same points, within 0.01 mV and 3 ppm of a current, in a third of the time.
.options noopiter gminsteps=0

.end
