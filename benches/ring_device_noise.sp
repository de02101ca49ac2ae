* ring_device_noise testbench: drain current noise of the ring's devices
* =============================================================================
* ring_device_noise.sp    pair, load and tail noise at a bias point
* =============================================================================

* Terminal levels of one phase of the cycle, for the devices of stage 1:
* N2 (pair, outp side), N3 (load on outp) and N5 (tail)
.param pair_d=0.55 pair_g=0.55 pair_s=0.38
.param load_d=0.55 load_g=0.20
.param tail_d=0.38 tail_g=0.347

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd     vdd     0 {vdd}

* -----------------------------------------------------------------------------
* Pair device
* -----------------------------------------------------------------------------
* Each device sits on ideal sources, so no device sees another's noise.
* Vpair_probe and Hpair give its drain current as a voltage, 1 V/A.
Npair   pair_di pair_g pair_s 0 nmos_lvt l=20n nfin=768 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(768),1)}
Vpair_probe pair_dh pair_di 0
Vpair_d pair_dh 0 {pair_d}
Vpair_g pair_g  0 dc {pair_g} ac 1
Vpair_s pair_s  0 {pair_s}
Hpair   pair_i  0 Vpair_probe 1

* -----------------------------------------------------------------------------
* Load device
* -----------------------------------------------------------------------------
Nload   load_di load_g vdd vdd pmos_lvt l=20n nfin=192 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(192),1)}
Vload_probe load_dh load_di 0
Vload_d load_dh 0 {load_d}
Vload_g load_g  0 dc {load_g} ac 1
Hload   load_i  0 Vload_probe 1

* -----------------------------------------------------------------------------
* Tail device
* -----------------------------------------------------------------------------
Ntail   tail_di tail_g 0 0 nmos_lvt l=40n nfin=384 delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(384),1)}
Vtail_probe tail_dh tail_di 0
Vtail_d tail_dh 0 {tail_d}
Vtail_g tail_g  0 dc {tail_g} ac 1
Htail   tail_i  0 Vtail_probe 1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* KLU gives wrong .noise results, so the sparse solver is used.
.options sparse

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
op
print i(Vpair_probe) i(Vload_probe) i(Vtail_probe)
noise v(pair_i) Vpair_g dec 10 1k 1g
setplot noise1
wrdata ring_noise_pair.data onoise_spectrum
destroy all
noise v(load_i) Vload_g dec 10 1k 1g
setplot noise1
wrdata ring_noise_load.data onoise_spectrum
destroy all
noise v(tail_i) Vtail_g dec 10 1k 1g
setplot noise1
wrdata ring_noise_tail.data onoise_spectrum
destroy all
rusage
.endc

.end
