* ---------------------------------------------------------------------------
* ring_stage.sp : pseudo-differential ring delay cell
* ---------------------------------------------------------------------------
.subckt ring_stage in_p in_n out_p out_n vr vss

* main inverters
Np_main_p out_p in_n vr  vr  pmos_slvt nfin=256 l=21n  $ vr near 0.34 V at 1.7 mA, ring limited by the header
Nn_main_p out_p in_n vss vss nmos_slvt nfin=176 l=21n  $ pull-down matched to the pmos edge
Np_main_n out_n in_p vr  vr  pmos_slvt nfin=256 l=21n  $ vr near 0.34 V at 1.7 mA, ring limited by the header
Nn_main_n out_n in_p vss vss nmos_slvt nfin=176 l=21n  $ pull-down matched to the pmos edge

* cross-coupled keepers
Np_keep_p out_p out_n vr  vr  pmos_slvt nfin=88 l=21n  $ about 1/3 of main, differential mode dominates
Nn_keep_p out_p out_n vss vss nmos_slvt nfin=64 l=21n  $ about 1/3 of main pull-down
Np_keep_n out_n out_p vr  vr  pmos_slvt nfin=88 l=21n  $ about 1/3 of main, differential mode dominates
Nn_keep_n out_n out_p vss vss nmos_slvt nfin=64 l=21n  $ about 1/3 of main pull-down

* wire load
Cout_p out_p vss {cwire*cfac}  $ wire estimate
Cout_n out_n vss {cwire*cfac}  $ wire estimate
.ends ring_stage
