* ---------------------------------------------------------------------------
* refbuf.sp : reference input buffer
* ---------------------------------------------------------------------------
.subckt refbuf ref_in ref vdd vss

* ===========================================================================
* Input stage
* ===========================================================================
* Kept small so the 200 Ohm source sees well under 1 fF.
Np_in   mid   ref_in  vdd  vdd  pmos_lvt nfin=4  l=21n  $ 0.25 fF input, FO3.5 into Np_out (inverter_tt)
Nn_in   mid   ref_in  vss  vss  nmos_lvt nfin=4  l=21n  $ matched to Np_in, trip point near vdd/2

* ===========================================================================
* Output stage
* ===========================================================================
Np_out  ref   mid     vdd  vdd  pmos_lvt nfin=14 l=21n  $ about 4 fF of clock load, edge under 12 ps at ss
Nn_out  ref   mid     vss  vss  nmos_lvt nfin=14 l=21n  $ matched to Np_out for equal edges

* ===========================================================================
* Wire load
* ===========================================================================
Cw_mid  mid   vss {cwire*cfac}
Cw_ref  ref   vss {cwire*cfac}

.ends refbuf
