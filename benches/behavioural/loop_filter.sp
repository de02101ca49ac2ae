* =============================================================================
* loop_filter.sp    floating second-order loop filter
* =============================================================================

.subckt loop_filter_behavioural lfp lfn vdd vss
R1 lfp zero {4.7k*rscale}
C1 zero lfn {24p*cscale}
C2 lfp lfn  {1.0p*cscale}
Cw zero vss {cwire}
.ends loop_filter_behavioural
