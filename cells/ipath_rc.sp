* ---------------------------------------------------------------------------
* ipath_rc.sp : integral path RC filter with preset
* ---------------------------------------------------------------------------
.subckt ipath_rc iout vi_preset vi vdd vss

* ===========================================================================
* Integrator and ripple pole
* ===========================================================================
Ci        iout     vss      {6p*cfac}                              $ G_I = gm Tpul / C_I near 4.5e-3 with iscp's 13 uS, zero near a fifth of the crossover
Rripple   iout     vi       {20k*rfac}                             $ with Cripple, a pole at 66 MHz
Cripple   vi       vss      {120f*cfac}                            $ much larger than the vi gate loads

* ===========================================================================
* Preset control
* ===========================================================================
Np_presetb presetb vi_preset vdd     vdd  pmos_lvt  nfin=32 l=21n  $ 34 fF of switch gates in about 20 ps (inverter_tt, 1 ps a fanout)
Nn_presetb presetb vi_preset vss     vss  nmos_lvt  nfin=32 l=21n  $ matched to Np_presetb
* The two arms must open together at release: an arm still on while the other is off
* pulls Ci toward its rail through 1.2 kOhm, about 26 uV a picosecond at tt. The NMOS
* gates therefore sit behind Rgate_n, which delays them by about presetb's own lag.
Rgate_n   vi_preset preset_n {1k*rfac}                             $ with the 20 fF of NMOS arm gates, about 20 ps, presetb's lag at tt

* ===========================================================================
* Preset divider
* ===========================================================================
* Each arm is two switches in series. While vi_preset is low the node between
* them is clamped to the opposite rail, so the switch next to iout is held off
* with its gate 0.15 to 0.55 V beyond its source. Its leakage into Ci then
* stays far below that of one switch of the same width.
Np_top_rail div_x  presetb  vdd      vdd  pmos_rvt  nfin=12 l=21n m=23 $ 8.2 kOhm a fin in triode (tt), 30 Ohm
Np_top_pass div_top presetb div_x    vdd  pmos_rvt  nfin=12 l=21n m=23 $ as Np_top_rail, rvt for 1/5 of lvt's leakage at 125 C
Nn_clamp_x div_x   presetb  vss      vss  nmos_lvt  nfin=2  l=21n   $ takes Np_top_rail's leakage
Rtop      div_top  iout     {1.2k*rfac}                            $ 0.6 kOhm Thevenin, about 5 ns on 6.9 pF at ss
Rbottom   iout     div_bot  {1.2k*rfac}                            $ equal to Rtop, so the preset is vdd / 2
Nn_bot_pass div_bot preset_n  div_y  vss  nmos_rvt  nfin=12 l=21n m=17 $ 6.0 kOhm a fin in triode (tt), 30 Ohm
Nn_bot_rail div_y  preset_n  vss     vss  nmos_rvt  nfin=12 l=21n m=17 $ as Nn_bot_pass, matched in drop to the PMOS pair
Np_clamp_y div_y   preset_n  vdd     vdd  pmos_lvt  nfin=2  l=21n   $ takes Nn_bot_rail's leakage

* ===========================================================================
* Wire load
* ===========================================================================
Cw_vi      vi      vss {cwire*cfac}
Cw_presetb presetb vss {cwire*cfac}
Cw_preset_n preset_n vss {cwire*cfac}
Cw_div_x   div_x   vss {cwire*cfac}
Cw_div_top div_top vss {cwire*cfac}
Cw_div_bot div_bot vss {cwire*cfac}
Cw_div_y   div_y   vss {cwire*cfac}

.ends ipath_rc
