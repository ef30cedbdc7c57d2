* ---------------------------------------------------------------------------
* ring_vco.sp : eight-phase ring oscillator with banks and supply
* ---------------------------------------------------------------------------
.subckt ring_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine5 fine4 fine3 fine2 fine1 fine0 track kick vbp vp_p vp_n vi vdd vss

* stages, crossed at the last one
Xstage0 ph0 ph4 ph1 ph5 vr vss ring_stage
Xstage1 ph1 ph5 ph2 ph6 vr vss ring_stage
Xstage2 ph2 ph6 ph3 ph7 vr vss ring_stage
Xstage3 ph3 ph7 ph4 ph0 vr vss ring_stage

* coarse banks
Xbank0 ph0 coarse4 coarse3 coarse2 coarse1 coarse0 vss coarse_bank
Xbank1 ph1 coarse4 coarse3 coarse2 coarse1 coarse0 vss coarse_bank
Xbank2 ph2 coarse4 coarse3 coarse2 coarse1 coarse0 vss coarse_bank
Xbank3 ph3 coarse4 coarse3 coarse2 coarse1 coarse0 vss coarse_bank
Xbank4 ph4 coarse4 coarse3 coarse2 coarse1 coarse0 vss coarse_bank
Xbank5 ph5 coarse4 coarse3 coarse2 coarse1 coarse0 vss coarse_bank
Xbank6 ph6 coarse4 coarse3 coarse2 coarse1 coarse0 vss coarse_bank
Xbank7 ph7 coarse4 coarse3 coarse2 coarse1 coarse0 vss coarse_bank

* ring current
Xsupply vbp vp_p vp_n vi vr vdd ring_supply
Xfine fine5 fine4 fine3 fine2 fine1 fine0 track vbp vr vdd vss fine_dac

* kick, with dummies so that every node sees the same device load
Nn_kick_low0   ph0 kick vss vss nmos_slvt nfin=128 l=21n  $ holds ph0 low; at 40 fins the benches' operating points fail with the ring near its balance point
Nn_dummy_high0 vr vss ph0 vss nmos_slvt nfin=128 l=21n  $ matches the kick load on ph4
Nn_dummy_low1  ph1 vss  vss vss nmos_slvt nfin=128 l=21n  $ matches the kick load on ph0
Nn_dummy_high1 vr vss ph1 vss nmos_slvt nfin=128 l=21n  $ matches the kick load on ph4
Nn_dummy_low2  ph2 vss  vss vss nmos_slvt nfin=128 l=21n  $ matches the kick load on ph0
Nn_dummy_high2 vr vss ph2 vss nmos_slvt nfin=128 l=21n  $ matches the kick load on ph4
Nn_dummy_low3  ph3 vss  vss vss nmos_slvt nfin=128 l=21n  $ matches the kick load on ph0
Nn_dummy_high3 vr vss ph3 vss nmos_slvt nfin=128 l=21n  $ matches the kick load on ph4
Nn_dummy_low4  ph4 vss  vss vss nmos_slvt nfin=128 l=21n  $ matches the kick load on ph0
Nn_kick_high4  vr kick ph4 vss nmos_slvt nfin=128 l=21n  $ pulls ph4 to vr, the gate overdrive at vr beats a pmos
Nn_dummy_low5  ph5 vss  vss vss nmos_slvt nfin=128 l=21n  $ matches the kick load on ph0
Nn_dummy_high5 vr vss ph5 vss nmos_slvt nfin=128 l=21n  $ matches the kick load on ph4
Nn_dummy_low6  ph6 vss  vss vss nmos_slvt nfin=128 l=21n  $ matches the kick load on ph0
Nn_dummy_high6 vr vss ph6 vss nmos_slvt nfin=128 l=21n  $ matches the kick load on ph4
Nn_dummy_low7  ph7 vss  vss vss nmos_slvt nfin=128 l=21n  $ matches the kick load on ph0
Nn_dummy_high7 vr vss ph7 vss nmos_slvt nfin=128 l=21n  $ matches the kick load on ph4

* wire load
Cph0  ph0  vss {cwire*cfac}  $ wire estimate
Cph1  ph1  vss {cwire*cfac}  $ wire estimate
Cph2  ph2  vss {cwire*cfac}  $ wire estimate
Cph3  ph3  vss {cwire*cfac}  $ wire estimate
Cph4  ph4  vss {cwire*cfac}  $ wire estimate
Cph5  ph5  vss {cwire*cfac}  $ wire estimate
Cph6  ph6  vss {cwire*cfac}  $ wire estimate
Cph7  ph7  vss {cwire*cfac}  $ wire estimate
Cvr   vr   vss {cwire*cfac}  $ wire estimate
.ends ring_vco
