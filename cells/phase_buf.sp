* ---------------------------------------------------------------------------
* phase_buf.sp : ring node to full-swing level restorer
* ---------------------------------------------------------------------------
.subckt phase_buf in out vdd vss dvn=0 dvp=0 dvn2=0 dvp2=0

* self-biased input inverter
* The ring node is AC-coupled and Rfb holds the gate near this inverter's own
* switching point, so the edge is sliced mid-swing where it is steepest and
* the input pair's threshold offset is partly cancelled (64 ps/V left).
* The bias needs about 2 ns to settle after power-up or a jump in ring swing.
* Keep the pull-up weak. A balanced pair leaves the driver and the whole spine
* at mid-rail in the operating point, which failed to converge at ff.
Cc     in   gate {40f*cfac}                                        $ passes 89 % of the swing, 5.1 fF on the ring node
Rfb    mid  gate {20k*rfac}                                        $ 1 ns time constant, 5 periods at 5 GHz
Nn_in  mid  gate vss vss nmos_lvt nfin=32 l=21n delvtrand={dvn}    $ dominant offset left, 5.3 mV sigma
Np_in  mid  gate vdd vdd pmos_lvt nfin=8  l=21n delvtrand={dvp}    $ weak pull-up, DC point well below the driver's switching point

* output driver
Nn_out out  mid  vss vss nmos_lvt nfin=16 l=21n delvtrand={dvn2}   $ drives one spine_rep input (5.7 fF), 7.5 mV sigma
Np_out out  mid  vdd vdd pmos_lvt nfin=16 l=21n delvtrand={dvp2}   $ equal fins balance the edges (inverter_tt)

* wire load
Cgate  gate vss {cwire*cfac}  $ wire estimate
Cmid   mid  vss {cwire*cfac}  $ wire estimate
Cout   out  vss {cwire*cfac}  $ wire estimate
.ends phase_buf
