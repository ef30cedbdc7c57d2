* ---------------------------------------------------------------------------
* ipath_rc.sp : integral path RC filter with preset
* ---------------------------------------------------------------------------
.subckt ipath_rc iout vi_preset vi vdd vss

* ===========================================================================
* Integrator and ripple pole
* ===========================================================================
Ci        iout     vss      {12p*cfac}                             $ G_I = gm Tpul / C_I near 5e-3 with gm 32 uS
Rripple   iout     vi       {20k*rfac}                             $ with Cripple, a pole at 66 MHz
Cripple   vi       vss      {120f*cfac}                            $ much larger than the vi gate loads

* ===========================================================================
* Preset divider
* ===========================================================================
* The divider only draws current while vi_preset is high.
Np_presetb presetb vi_preset vdd     vdd  pmos_lvt  nfin=1 l=21n  $ static, minimum
Nn_presetb presetb vi_preset vss     vss  nmos_lvt  nfin=1 l=21n  $ static, minimum
Np_top    div_top  presetb  vdd      vdd  pmos_lvt  nfin=8 l=21n  $ 0.6 kOhm, matched in drop to Nn_bottom
Rtop      div_top  mid      {10k*rfac}                             $ 5 kOhm Thevenin presets Ci in 0.3 us
Rbottom   mid      div_bot  {10k*rfac}                             $ equal to Rtop, so mid is vdd / 2
Nn_bottom div_bot  vi_preset vss     vss  nmos_lvt  nfin=6 l=21n  $ 0.6 kOhm, matched in drop to Np_top
Nn_pass   mid      vi_preset iout    vss  nmos_lvt  nfin=4 l=21n  $ transmission gate to Ci
Np_pass   mid      presetb  iout     vdd  pmos_lvt  nfin=4 l=21n  $ transmission gate to Ci

* ===========================================================================
* Wire load
* ===========================================================================
Cw_vi      vi      vss {cwire*cfac}
Cw_presetb presetb vss {cwire*cfac}
Cw_div_top div_top vss {cwire*cfac}
Cw_mid     mid     vss {cwire*cfac}
Cw_div_bot div_bot vss {cwire*cfac}

.ends ipath_rc
