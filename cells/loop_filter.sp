* =============================================================================
* loop_filter.sp    floating second-order differential loop filter
* =============================================================================

.subckt loop_filter lfp lfn vdd vss

* -----------------------------------------------------------------------------
* Differential filter
* -----------------------------------------------------------------------------
R1 lfp  zero {4.7k*rscale}
C1 zero lfn  {24p*cscale}
C2 lfp  lfn  {1.0p*cscale}

* -----------------------------------------------------------------------------
* Common-mode capacitance
* -----------------------------------------------------------------------------
* The floating filter has no capacitance to ground of its own, and the pump's
* common-mode feedback only acts while a pulse is on. These hold the common
* mode between pulses and add 0.1 pF to C2 differentially.
C3 lfp vss {0.2p*cscale}
C4 lfn vss {0.2p*cscale}

C5 zero vss {cwire}

.ends loop_filter
