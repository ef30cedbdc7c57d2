* ---------------------------------------------------------------------------
* iscp.sp : folded-input integral sampling pump
* ---------------------------------------------------------------------------
.subckt iscp vsam_p vsam_n pul iout ibias_i vdd vss

* ===========================================================================
* Bias load
* ===========================================================================
Nn_bias   ibias_i  ibias_i  vss      vss  nmos_lvt  nfin=4 l=42n  $ 0.5 uA/fin at 2 uA, vgs 0.26 V (gmid_tt)
Cbias     ibias_i  vss      {20f*cfac}                             $ filters the bias line

* ===========================================================================
* Degenerated input pair
* ===========================================================================
Nn_in_p   fold_p   vsam_p   src_p    vss  nmos_slvt nfin=8 l=42n  $ 0.4 uA/fin at 3.3 uA, gm/ID 30 (gmid_tt)
Nn_in_n   fold_n   vsam_n   src_n    vss  nmos_slvt nfin=8 l=42n  $ matched to Nn_in_p
Rdeg_p    src_p    common   {58k*rfac}                             $ gm_i 14 uS, G_I 2.4e-3 with 12 pF C_I
Rdeg_n    src_n    common   {58k*rfac}                             $ matched to Rdeg_p
Nn_switch common   pul      vss      vss  nmos_lvt  nfin=4 l=21n  $ common to both sides, small beside Rdeg

* ===========================================================================
* Folding loads
* ===========================================================================
Np_fold_p fold_p   fold_p   vdd      vdd  pmos_lvt  nfin=8 l=84n  $ 0.4 uA/fin, low vsg keeps the input drains saturated
Np_fold_n fold_n   fold_n   vdd      vdd  pmos_lvt  nfin=8 l=84n  $ matched to Np_fold_p

* ===========================================================================
* Output mirrors
* ===========================================================================
* Both PMOS copies are cascoded alike, so the source and sink paths carry the
* same copy error. The cascode gates share the bias diode at 0.26 V.
Np_src    src_mid  fold_n   vdd      vdd  pmos_lvt  nfin=8 l=84n  $ 1:1 copy of the n-side current
Np_src_cas iout    ibias_i  src_mid  vdd  pmos_lvt  nfin=8 l=84n  $ cascode, gate on the 0.26 V bias diode, src_mid near 0.55 V
Np_copy   copy_mid fold_p   vdd      vdd  pmos_lvt  nfin=8 l=84n  $ 1:1 copy of the p-side current
Np_copy_cas sink_g ibias_i  copy_mid vdd  pmos_lvt  nfin=8 l=84n  $ matched to Np_src_cas
Nn_sink_d sink_g   sink_g   vss      vss  nmos_lvt  nfin=4 l=210n  $ long, for output resistance at iout
Nn_sink   iout     sink_g   vss      vss  nmos_lvt  nfin=4 l=210n  $ matched to Nn_sink_d

* ===========================================================================
* Wire load
* ===========================================================================
Cw_ibias_i  ibias_i  vss {cwire*cfac}
Cw_src_p    src_p    vss {cwire*cfac}
Cw_src_n    src_n    vss {cwire*cfac}
Cw_common   common   vss {cwire*cfac}
Cw_fold_p   fold_p   vss {cwire*cfac}
Cw_fold_n   fold_n   vss {cwire*cfac}
Cw_src_mid  src_mid  vss {cwire*cfac}
Cw_copy_mid copy_mid vss {cwire*cfac}
Cw_sink_g   sink_g   vss {cwire*cfac}
Cw_iout     iout     vss {cwire*cfac}

.ends iscp
