* ---------------------------------------------------------------------------
* ring_supply.sp : ring header and loop transconductors
* ---------------------------------------------------------------------------
.subckt ring_supply vbp vp_p vp_n vi vr vdd

* header base
Np_head vr vbp vdd vdd pmos_lvt nfin=1700 l=42n  $ 1 uA/fin like the vbp diode, saturated at ss, -40 C; twice minimum length for flicker

* proportional path, tail bias
Np_tail_ref ntail vbp vdd vdd pmos_lvt nfin=10 l=42n  $ one I_unit of 10 uA
Nn_tail_ref ntail ntail vr vr nmos_slvt nfin=16 l=42n $ 4:1 divider, low vgs keeps Np_tail_ref saturated
Nn_tail ptail ntail vr vr nmos_slvt nfin=12 l=42n     $ 7.5 uA tail, three times the undegenerated pair's
Nn_shift pgate ntail vr vr nmos_slvt nfin=2 l=42n     $ 1.25 uA through Rshift

* proportional path, degenerated pair
* Rdeg sets the gain. Gm is about 1 / (2 Rdeg + 2 / gm), 4.7 %/V at tt with 12k,
* and the gain goes about as 1 / Rdeg, so a trim is a change of Rdeg alone.
Nn_in_p pload vp_p sp vr nmos_slvt nfin=32 l=42n      $ 0.12 uA a fin, gm/ID near 31 (gmid_tt), vgs near 0.15 V
Nn_in_n vdd vp_n sn vr nmos_slvt nfin=32 l=42n        $ matches Nn_in_p
Rdeg_p sp ptail {12k*rfac}                            $ gain-setting resistor, 2 Rdeg near three times 2 / gm
Rdeg_n sn ptail {12k*rfac}                            $ matches Rdeg_p

* proportional path, load and output
* The load's gate sits 0.1 V below its drain, so pload stays near vdd - 0.08 V and
* Nn_in_p stays out of triode up to a vp common mode of 0.70 V at tt.
Np_load pload pgate vdd vdd pmos_slvt nfin=32 l=42n   $ 0.15 uA a fin, vsg near 0.17 V, vsd near 0.07 V
Rshift pload pgate {80k*rfac}                          $ 0.1 V shift at 1.25 uA, I_unit R is flat over passives
Np_prop vr pgate vdd vdd pmos_slvt nfin=192 l=42n     $ 6:1 copy into vr, the output range is 6 x 7.5 uA

* integral path, pair referred to vr
Np_int_tail itail vbp vdd vdd pmos_lvt nfin=30 l=42n    $ three I_unit, output range a fixed share
Rint_deg itail ideg {20k*rfac}                          $ degenerates the vi side only, the vr side has no headroom
Np_int_in vr vi ideg vdd pmos_slvt nfin=32 l=42n        $ wider than the vr side, centres the pair below vr
Np_int_ref iy vr itail vdd pmos_slvt nfin=12 l=42n      $ takes the tail as vi rises

* integral path, output
Nn_int_sum iy iy vr vr nmos_slvt nfin=64 l=42n          $ subthreshold, keeps the ref side drain low
Nn_int_out vdd iy vr vr nmos_slvt nfin=768 l=42n        $ 12:1 output, 1 % each way at the vi ends

* wire load, returned to vdd because the block has no vss pin
Cvr    vr    vdd {cwire*cfac}  $ wire estimate
Cntail ntail vdd {cwire*cfac}  $ wire estimate
Cptail ptail vdd {cwire*cfac}  $ wire estimate
Cpload pload vdd {cwire*cfac}  $ wire estimate
Cpgate pgate vdd {cwire*cfac}  $ wire estimate
Csp    sp    vdd {cwire*cfac}  $ wire estimate
Csn    sn    vdd {cwire*cfac}  $ wire estimate
Citail itail vdd {cwire*cfac}  $ wire estimate
Cideg  ideg  vdd {cwire*cfac}  $ wire estimate
Ciy    iy    vdd {cwire*cfac}  $ wire estimate
.ends ring_supply
