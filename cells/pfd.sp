* =============================================================================
* pfd.sp    delayed-reset phase-frequency detector
* =============================================================================

.subckt pfd ref div up upb dn dnb vdd vss

* -----------------------------------------------------------------------------
* Reference edge latch
* -----------------------------------------------------------------------------
* arm while the input is low, 1 fin against 2 so that reset wins
Nref_arm      arm_ref   ref       vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nref_clear    arm_ref   rst       vss       vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* set and release, 3 fins to overwrite the keeper
Nref_set      qb_ref    ref       set_ref   vss  nmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Nref_setarm   set_ref   arm_ref   vss       vss  nmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Nref_release  qb_ref    arm_ref   vdd       vdd  pmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}

* state latch, keeper at 1 fin and l=40n
Nref_qp       q_ref     qb_ref    vdd       vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Nref_qn       q_ref     qb_ref    vss       vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Nref_keepp    qb_ref    q_ref     vdd       vdd  pmos_lvt l=40n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nref_keepn    qb_ref    q_ref     vss       vss  nmos_lvt l=40n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* outputs, 3 fins for the pump's switch drivers
Nref_xp       ref_x     q_ref     vdd       vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Nref_xn       ref_x     q_ref     vss       vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Nref_outp     up        ref_x     vdd       vdd  pmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Nref_outn     up        ref_x     vss       vss  nmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
* the pass gate stands in for one inverter so that both outputs switch together
Nref_passn    ref_t     vdd       q_ref     vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Nref_passp    ref_t     vss       q_ref     vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Nref_outbp    upb       ref_t     vdd       vdd  pmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Nref_outbn    upb       ref_t     vss       vss  nmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}

* -----------------------------------------------------------------------------
* Divider edge latch
* -----------------------------------------------------------------------------
* arm while the input is low, 1 fin against 2 so that reset wins
Ndiv_arm      arm_div   div       vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Ndiv_clear    arm_div   rst       vss       vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* set and release, 3 fins to overwrite the keeper
Ndiv_set      qb_div    div       set_div   vss  nmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Ndiv_setarm   set_div   arm_div   vss       vss  nmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Ndiv_release  qb_div    arm_div   vdd       vdd  pmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}

* state latch, keeper at 1 fin and l=40n
Ndiv_qp       q_div     qb_div    vdd       vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ndiv_qn       q_div     qb_div    vss       vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ndiv_keepp    qb_div    q_div     vdd       vdd  pmos_lvt l=40n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Ndiv_keepn    qb_div    q_div     vss       vss  nmos_lvt l=40n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* outputs, 3 fins for the pump's switch drivers
Ndiv_xp       div_x     q_div     vdd       vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ndiv_xn       div_x     q_div     vss       vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ndiv_outp     dn        div_x     vdd       vdd  pmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Ndiv_outn     dn        div_x     vss       vss  nmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
* the pass gate stands in for one inverter so that both outputs switch together
Ndiv_passn    div_t     vdd       q_div     vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ndiv_passp    div_t     vss       q_div     vdd  pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Ndiv_outbp    dnb       div_t     vdd       vdd  pmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}
Ndiv_outbn    dnb       div_t     vss       vss  nmos_lvt l=20n nfin=3  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(3),1)}

* -----------------------------------------------------------------------------
* Reset
* -----------------------------------------------------------------------------
* both latches set, minimum size
Nboth_pref    both_b    q_ref     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nboth_pdiv    both_b    q_div     vdd       vdd  pmos_lvt l=20n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Nboth_nref    both_b    q_ref     both_mid  vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}
Nboth_ndiv    both_mid  q_div     vss       vss  nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(2),1)}

* three 1-fin inverters at l=40n give a 50 ps reset pulse
Ndelay1p      delay1    both_b    vdd       vdd  pmos_lvt l=40n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Ndelay1n      delay1    both_b    vss       vss  nmos_lvt l=40n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Ndelay2p      delay2    delay1    vdd       vdd  pmos_lvt l=40n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Ndelay2n      delay2    delay1    vss       vss  nmos_lvt l=40n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Ndelay3p      rst       delay2    vdd       vdd  pmos_lvt l=40n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}
Ndelay3n      rst       delay2    vss       vss  nmos_lvt l=40n nfin=1  delvtrand={mismatch*agauss(0,vt_mismatch/sqrt(1),1)}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
C1    arm_ref  vss {cwire}
C2    qb_ref   vss {cwire}
C3    set_ref  vss {cwire}
C4    q_ref    vss {cwire}
C5    ref_x    vss {cwire}
C6    ref_t    vss {cwire}
C7    arm_div  vss {cwire}
C8    qb_div   vss {cwire}
C9    set_div  vss {cwire}
C10   q_div    vss {cwire}
C11   div_x    vss {cwire}
C12   div_t    vss {cwire}
C13   both_b   vss {cwire}
C14   both_mid vss {cwire}
C15   delay1   vss {cwire}
C16   delay2   vss {cwire}
C17   rst      vss {cwire}

.ends pfd
