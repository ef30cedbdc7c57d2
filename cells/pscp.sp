* ---------------------------------------------------------------------------
* pscp.sp : discharge-only proportional sampling pump
* ---------------------------------------------------------------------------
.subckt pscp vsam_p vsam_n pul vcp_p vcp_n ibias_p vdd vss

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
* Each side is a source follower into its own resistor, so the pair needs no
* tail headroom and stays linear down to a vsam of 0.1 V. Gp is set by
* Tpul / (Rdeg Cs) and follows rfac x cfac. With 17k the whole loop at tt took
* about 0.8 of its error out in one reference cycle and rang, so Rdeg is 42k.
Nn_in_p   vcp_p    vsam_p   src_p    vss  nmos_slvt nfin=32 l=42n $ about 0.12 uA/fin at 4 uA, gm/ID near 30, 1/gm near 8 kOhm (gmid_tt)
Nn_in_n   vcp_n    vsam_n   src_n    vss  nmos_slvt nfin=32 l=42n $ matched to Nn_in_p
Rdeg_p    src_p    common   {42k*rfac}                             $ Gp near 0.15 with 270 fF Cs and 2 ns pul, crossover near 11 MHz
Rdeg_n    src_n    common   {42k*rfac}                             $ matched to Rdeg_p
Nn_switch common   pul      vss      vss  nmos_lvt  nfin=16 l=21n $ common to both sides, so its resistance adds no differential error

* ===========================================================================
* Sampling capacitors
* ===========================================================================
Cs_p      vcp_p    vss      {270f*cfac}                            $ with Rdeg sets Gp, CH / (Cs + CH) in dtscf near 0.1
Cs_n      vcp_n    vss      {270f*cfac}                            $ matched to Cs_p

* ===========================================================================
* Wire load
* ===========================================================================
Cw_ibias_p ibias_p vss {cwire*cfac}
Cw_src_p   src_p   vss {cwire*cfac}
Cw_src_n   src_n   vss {cwire*cfac}
Cw_common  common  vss {cwire*cfac}
Cw_vcp_p   vcp_p   vss {cwire*cfac}
Cw_vcp_n   vcp_n   vss {cwire*cfac}

.ends pscp
