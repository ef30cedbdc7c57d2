* ---------------------------------------------------------------------------
* phase_buf.sp : ring node to full-swing level restorer
* ---------------------------------------------------------------------------
.subckt phase_buf in out vdd vss dvn=0 dvp=0 dvn2=0 dvp2=0

* low-threshold input inverter
* The input only reaches vr, so the switching point is pulled down to 0.27 V
* (tt) with a pull-down twice the pull-up and of the faster flavour. The
* pull-up leaks while the input sits at vr, which costs a few uW.
* The slow ring edge turns threshold offset into skew, about 75 ps/V on the
* pull-down, so this stage is large for matching, not for speed.
Nn_in  mid in  vss vss nmos_slvt nfin=16 l=21n m=4 delvtrand={dvn}   $ 64 fins, 3.8 mV sigma, 0.28 ps on a 12 mV/ps edge
Np_in  mid in  vdd vdd pmos_lvt  nfin=16 l=21n m=2 delvtrand={dvp}   $ half the pull-down, switching point 0.27 V (gmid_tt vth)

* output driver
Nn_out out mid vss vss nmos_lvt  nfin=16 l=21n     delvtrand={dvn2}  $ drives one spine_rep input (5.7 fF), 7.5 mV sigma
Np_out out mid vdd vdd pmos_lvt  nfin=16 l=21n     delvtrand={dvp2}  $ equal fins balance the edges (inverter_tt)

* wire load
Cmid   mid vss {cwire*cfac}  $ wire estimate
Cout   out vss {cwire*cfac}  $ wire estimate
.ends phase_buf
