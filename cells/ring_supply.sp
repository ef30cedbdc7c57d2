* ---------------------------------------------------------------------------
* ring_supply.sp : ring header and loop transconductors
* ---------------------------------------------------------------------------
.subckt ring_supply vbp vp_p vp_n vi vr vdd

* header base
Np_head vr vbp vdd vdd pmos_lvt nfin=170 l=42n  $ about 1.5 mA at vr 0.34 V, twice minimum length for flicker

* proportional path, tail bias
Np_tail_ref ntail vbp vdd vdd pmos_lvt nfin=1 l=42n   $ one I_unit
Nn_tail_ref ntail ntail vr vr nmos_slvt nfin=16 l=42n $ 4:1 divider, low vgs keeps Np_tail_ref saturated
Nn_tail ptail ntail vr vr nmos_slvt nfin=4 l=42n      $ 2.5 uA tail, a fixed share of the header

* proportional path, pair and output
Nn_in_p pload vp_p ptail vr nmos_slvt nfin=4 l=42n    $ weak inversion, gm/ID near 28 at 0.3 uA a fin (gmid_tt)
Nn_in_n vdd vp_n ptail vr nmos_slvt nfin=4 l=42n      $ matches Nn_in_p
Np_load pload pload vdd vdd pmos_slvt nfin=16 l=42n   $ low vsg keeps the pair drain above its source
Np_prop vr pload vdd vdd pmos_slvt nfin=43 l=42n      $ 2.7:1 mirror sets 1.2 %/V at tt

* integral path, pair referred to vr
Np_int_tail itail vbp vdd vdd pmos_lvt nfin=3 l=42n     $ three I_unit, output range a fixed share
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
Citail itail vdd {cwire*cfac}  $ wire estimate
Cideg  ideg  vdd {cwire*cfac}  $ wire estimate
Ciy    iy    vdd {cwire*cfac}  $ wire estimate
.ends ring_supply
