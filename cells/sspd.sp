* ---------------------------------------------------------------------------
* sspd.sp : boosted-gate sampling switches with feedthrough dummies
* ---------------------------------------------------------------------------
.subckt sspd vbuf_p vbuf_n gate_p gate_n vsam_p vsam_n vdd vss

* ===========================================================================
* Sampling switches
* ===========================================================================
* The dummies are half size with drain and source on the hold node, so they
* take back the half of the channel charge that the switch leaves there.
Nn_sw_p   vbuf_p   gate_p   vsam_p  vss  nmos_lvt nfin=8  l=21n  $ 700 Ohm at 0.65 V of vgs (op, tt), 15 ps into the hold node
Nn_sw_n   vbuf_n   gate_p   vsam_n  vss  nmos_lvt nfin=8  l=21n  $ matched to Nn_sw_p
Nn_dm_p   vsam_p   gate_n   vsam_p  vss  nmos_lvt nfin=4  l=21n  $ half of Nn_sw_p
Nn_dm_n   vsam_n   gate_n   vsam_n  vss  nmos_lvt nfin=4  l=21n  $ half of Nn_sw_n

* ===========================================================================
* Hold capacitors
* ===========================================================================
Ch_p      vsam_p   vss      {16f*cfac}                         $ with the pump gates, kT/C under 0.7 mV differential
Ch_n      vsam_n   vss      {16f*cfac}                         $ matched to Ch_p

* ===========================================================================
* Wire load
* ===========================================================================
Cw_vsam_p vsam_p   vss {cwire*cfac}
Cw_vsam_n vsam_n   vss {cwire*cfac}

.ends sspd
