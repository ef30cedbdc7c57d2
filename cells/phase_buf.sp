* ---------------------------------------------------------------------------
* phase_buf.sp : crossing-point restorer, ring phase pair to full swing
* ---------------------------------------------------------------------------
.subckt phase_buf in_p in_n out vdd vss dva=0 dvb=0 dvt=0 dvd=0 dvm=0 dvfn=0 dvfp=0 dvn=0 dvp=0

* input pair
* The pair compares ph k with ph k+4, so the edge is set where the two ring
* phases cross (near vr/2, 23 mV/ps apart at 5 GHz) and not by a fixed
* threshold near the top of the 0 to vr swing. Each ring node carries one pair
* device of two buffers, in_p of one and in_n of the other. A PMOS pair is
* used because an NMOS pair at the 0.17 V crossing carries too little current.
Np_tail tail   vss   vdd    vdd  pmos_lvt  nfin=12 l=42n delvtrand={dvt}  $ 250 uA at 0.7 V of vsg (gmid_tt), saturated with the pair near 0.42 V
Np_a    diode  in_p  tail   vdd  pmos_lvt  nfin=64 l=21n delvtrand={dva}  $ 2 uA/fin at the crossing, gm/ID 17 (gmid_tt), 3.8 mV sigma
Np_b    mid    in_n  tail   vdd  pmos_lvt  nfin=64 l=21n delvtrand={dvb}  $ matched to Np_a

* mirror load
* The mirror sits in weak inversion to stay under the pair's source, so its
* current error scales the slew of mid. Larger devices slow its pole and give
* no net gain (64 fins were tried). The tail is sized for ss, where the
* slower slew left 3.7 ps of spacing error at the buffers with 8 tail fins.
Nn_d    diode  diode vss    vss  nmos_slvt nfin=32 l=42n delvtrand={dvd}  $ near 0.3 V at half the tail, below the pair's source
Nn_m    mid    diode vss    vss  nmos_slvt nfin=32 l=42n delvtrand={dvm}  $ matched to Nn_d

* slicer
* mid swings from vss to about 0.57 V, so the slicer switches near 0.27 V.
Np_f    x      mid   vdd    vdd  pmos_lvt  nfin=6  l=21n delvtrand={dvfp} $ against 16 slvt fins, sets the buffer duty near 50 %
Nn_f    x      mid   vss    vss  nmos_slvt nfin=16 l=21n delvtrand={dvfn} $ 7.5 mV sigma on a 80 mV/ps edge of mid

* output driver
Nn_out  out    x     vss    vss  nmos_lvt  nfin=16 l=21n delvtrand={dvn}  $ drives one spine_rep input (6.5 fF)
Np_out  out    x     vdd    vdd  pmos_lvt  nfin=20 l=21n delvtrand={dvp}  $ tplh above tphl at equal fins (inverter_tt), so 1.25x

* wire load
Cdiode  diode  vss {cwire*cfac}  $ wire estimate
Ctail   tail   vss {cwire*cfac}  $ wire estimate
Cmid    mid    vss {cwire*cfac}  $ wire estimate
Cx      x      vss {cwire*cfac}  $ wire estimate
Cout    out    vss {cwire*cfac}  $ wire estimate
.ends phase_buf
