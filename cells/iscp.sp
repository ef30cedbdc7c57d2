* ---------------------------------------------------------------------------
* iscp.sp : folded-input integral sampling pump
* ---------------------------------------------------------------------------
.subckt iscp vsam_p vsam_n pul iout ibias_i vdd vss

* ===========================================================================
* Bias load
* ===========================================================================
Nn_bias   ibias_i  ibias_i  vss      vss  nmos_lvt  nfin=4 l=42n  $ 0.5 uA/fin at 2 uA, vgs 0.26 V (gmid_tt)
Cbias     ibias_i  vss      {20f*cfac}                             $ filters the bias line
Nn_pcas   pcas_g   ibias_i  vss      vss  nmos_lvt  nfin=4 l=42n  $ 1:1 copy of ibias_i, 2 uA
Np_pcas   pcas_g   pcas_g   vdd      vdd  pmos_rvt  nfin=1 l=42n  $ 2 uA/fin, vsg 0.40 V at every corner (gmid tables)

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
* same copy error. The NMOS sink is a low-voltage cascode mirror, so both of
* its bottom devices sit at the same drain voltage whatever iout is. The NMOS
* cascode gates are on the bias diode at 0.26 V, and the PMOS cascode gates
* hang 0.4 V below vdd so that src_mid follows the supply.
Np_src    src_mid  fold_n   vdd      vdd  pmos_lvt  nfin=8 l=84n  $ 1:1 copy of the n-side current
Np_src_cas iout    pcas_g   src_mid  vdd  pmos_lvt  nfin=8 l=84n  $ cascode, src_mid near 0.57 V, saturated up to 0.45 V at tt and ff only
Np_copy   copy_mid fold_p   vdd      vdd  pmos_lvt  nfin=8 l=84n  $ 1:1 copy of the p-side current
Np_copy_cas sink_g pcas_g   copy_mid vdd  pmos_lvt  nfin=8 l=84n  $ matched to Np_src_cas
Nn_sink_dcas sink_g ibias_i sink_dm  vss  nmos_slvt nfin=24 l=42n $ 0.1 uA/fin, vgs 0.14 V and gm/gds 130 (gmid_tt), sink_dm near 0.12 V
Nn_sink_d sink_dm  sink_g   vss      vss  nmos_lvt  nfin=8 l=210n  $ long, 0.32 uA/fin, saturated with sink_dm at 0.12 V
Nn_sink_cas iout   ibias_i  sink_om  vss  nmos_slvt nfin=24 l=42n $ matched to Nn_sink_dcas, saturated for iout above 0.23 V
Nn_sink   sink_om  sink_g   vss      vss  nmos_lvt  nfin=8 l=210n  $ matched to Nn_sink_d

* ===========================================================================
* Wire load
* ===========================================================================
Cw_ibias_i  ibias_i  vss {cwire*cfac}
Cw_pcas_g   pcas_g   vss {cwire*cfac}
Cw_src_p    src_p    vss {cwire*cfac}
Cw_src_n    src_n    vss {cwire*cfac}
Cw_common   common   vss {cwire*cfac}
Cw_fold_p   fold_p   vss {cwire*cfac}
Cw_fold_n   fold_n   vss {cwire*cfac}
Cw_src_mid  src_mid  vss {cwire*cfac}
Cw_copy_mid copy_mid vss {cwire*cfac}
Cw_sink_g   sink_g   vss {cwire*cfac}
Cw_sink_dm  sink_dm  vss {cwire*cfac}
Cw_sink_om  sink_om  vss {cwire*cfac}
Cw_iout     iout     vss {cwire*cfac}

.ends iscp
