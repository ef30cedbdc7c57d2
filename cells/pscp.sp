* ---------------------------------------------------------------------------
* pscp.sp : discharge-only proportional sampling pump
* ---------------------------------------------------------------------------
.subckt pscp vsam_p vsam_n pul vcp_p vcp_n ibias_p vdeg vdd vss

* ===========================================================================
* Bias load
* ===========================================================================
* The degenerated pair takes no current from ibias_p. The diode stays as the
* load the bias block expects on its output.
Nn_bias   ibias_p  ibias_p  vss      vss  nmos_lvt  nfin=8 l=42n  $ 0.5 uA/fin at 4 uA, vgs 0.26 V (gmid_tt)
Cbias     ibias_p  vss      {20f*cfac}                             $ filters the bias line

* ===========================================================================
* Degenerated input pair
* ===========================================================================
* Each side is a source follower into its own triode device, so the pair needs
* no tail headroom. Each half is 8 units of gm_servo's replica, which holds
* vdeg so that the half has 1.92 (Csc_a + Csc_b) f_ref of transconductance,
* and Gp is a capacitor ratio.
Nn_in_p   vcp_p    vsam_p   src_p    vss  nmos_slvt nfin=32 l=42n  $ 8 units, about 0.15 uA/fin at 5 uA, gm/ID near 30 (gmid_tt)
Nn_in_n   vcp_n    vsam_n   src_n    vss  nmos_slvt nfin=32 l=42n  $ matched to Nn_in_p
Nn_deg_p  src_p    vdeg     common   vss  nmos_lvt  nfin=8 l=840n  $ 8 units, in triode at its 0.2 V source level
Nn_deg_n  src_n    vdeg     common   vss  nmos_lvt  nfin=8 l=840n  $ matched to Nn_deg_p
Nn_switch common   pul      vss      vss  nmos_lvt  nfin=16 l=21n  $ 8 units, common to both sides

* ===========================================================================
* Sampling capacitors
* ===========================================================================
Cs_p      vcp_p    vss      {270f*cfac}                            $ with the servo's Csc sets Gp, CH / (Cs + CH) in dtscf near 0.1
Cs_n      vcp_n    vss      {270f*cfac}                            $ matched to Cs_p

* ===========================================================================
* Wire load
* ===========================================================================
Cw_ibias_p ibias_p vss {cwire*cfac}
Cw_src_p   src_p   vss {cwire*cfac}
Cw_src_n   src_n   vss {cwire*cfac}
Cw_common  common  vss {cwire*cfac}
Cw_vdeg    vdeg    vss {cwire*cfac}
Cw_vcp_p   vcp_p   vss {cwire*cfac}
Cw_vcp_n   vcp_n   vss {cwire*cfac}

.ends pscp
