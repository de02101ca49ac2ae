* =============================================================================
* ref_buffer.sp    reference squaring buffer for the PFD
* =============================================================================

.subckt ref_buffer in out vdd vss

* -----------------------------------------------------------------------------
* Two kit inverters
* -----------------------------------------------------------------------------
* x1 keeps the input load light, x2 drives the PFD's edge latch.
X1 vss vdd in  mid INVx1_ASAP7_75t_L
X2 vss vdd mid out INVx2_ASAP7_75t_L

C1 mid vss {cwire}

.ends ref_buffer
