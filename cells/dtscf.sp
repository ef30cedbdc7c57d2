* ---------------------------------------------------------------------------
* dtscf.sp : reset, pulse and hold switched-capacitor filter
* ---------------------------------------------------------------------------
.subckt dtscf vcp_p vcp_n rst hold vp_p vp_n vdd vss

* ===========================================================================
* Phase inverters
* ===========================================================================
Np_rstb   rstb     rst      vdd      vdd  pmos_lvt  nfin=6 l=21n  $ drives 96 fins of switch gate in about 15 ps
Nn_rstb   rstb     rst      vss      vss  nmos_lvt  nfin=6 l=21n  $ drives 96 fins of switch gate in about 15 ps
Np_holdb  holdb    hold     vdd      vdd  pmos_lvt  nfin=2 l=21n  $ drives two 2-fin switch gates
Nn_holdb  holdb    hold     vss      vss  nmos_lvt  nfin=2 l=21n  $ drives two 2-fin switch gates

* ===========================================================================
* Precharge
* ===========================================================================
Np_rst_p  vcp_p    rstb     vdd      vdd  pmos_lvt  nfin=16 l=21n m=3  $ 160 Ohm, 45 ps into Cs, ten time constants in the 0.5 ns rst
Np_rst_n  vcp_n    rstb     vdd      vdd  pmos_lvt  nfin=16 l=21n m=3  $ matched to Np_rst_p

* ===========================================================================
* Hold switches and capacitors
* ===========================================================================
* The switches are PMOS because vcp and vp sit within 0.1 V of vdd.
Np_hold_p vp_p     holdb    vcp_p    vdd  pmos_lvt  nfin=2 l=21n  $ shares onto CH in 40 ps, small charge injection
Np_hold_n vp_n     holdb    vcp_n    vdd  pmos_lvt  nfin=2 l=21n  $ matched to Np_hold_p
Ch_p      vp_p     vss      {25f*cfac}                             $ CH / (Cs + CH) near 0.097 with 4 fF of vp gate load
Ch_n      vp_n     vss      {25f*cfac}                             $ matched to Ch_p

* ===========================================================================
* Wire load
* ===========================================================================
Cw_rstb   rstb     vss {cwire*cfac}
Cw_holdb  holdb    vss {cwire*cfac}
Cw_vp_p   vp_p     vss {cwire*cfac}
Cw_vp_n   vp_n     vss {cwire*cfac}

.ends dtscf
