* ---------------------------------------------------------------------------
* spine_rep.sp : spine repeater inverter
* ---------------------------------------------------------------------------
.subckt spine_rep in out vdd vss dvn=0 dvp=0
Nn_rep out in vss vss nmos_lvt nfin=48 l=21n delvtrand={dvn}  $ 4.3 mV sigma, 0.13 ps a segment at 30 ps/V
Np_rep out in vdd vdd pmos_lvt nfin=60 l=21n delvtrand={dvp}  $ tplh above tphl at equal fins (inverter_tt), 1.25x keeps the tap duty within 0.4 %

* wire load
Cout   out vss {cwire*cfac}  $ wire estimate
.ends spine_rep
