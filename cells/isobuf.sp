* ---------------------------------------------------------------------------
* isobuf.sp : cascode isolation buffer, ring to sampler
* ---------------------------------------------------------------------------
.subckt isobuf ph0 ph4 vbuf_p vbuf_n vbias vdd vss

* ===========================================================================
* Local bias
* ===========================================================================
* The switched current sources below would couple their edges into vbias,
* which also sets the ring header, and move its level with the ring's activity.
* They hang off a local copy with its own capacitor, so vbias sees one static
* drain.
Np_copy   bn       vbias    vdd    vdd  pmos_lvt  nfin=20 l=42n  $ 20 uA at the bias interface's 1 uA/fin
Nn_copy   bn       bn       vss    vss  nmos_lvt  nfin=4  l=42n  $ diode, 5 uA/fin near weak inversion (gmid_tt)
Nn_back   vbl      bn       vss    vss  nmos_lvt  nfin=4  l=42n  $ 1:1 copy back up
Np_local  vbl      vbl      vdd    vdd  pmos_lvt  nfin=2  l=42n  $ 10 uA/fin like the bias block's diode, so vbl sits at vbias
Cbl       vbl      vdd      {200f*cfac}                         $ 0.5 ns with the diode's 0.4 mS, ripple of the edges under a few mV

* ===========================================================================
* Input stage, vbuf_p side
* ===========================================================================
* The ring swings only from vss to vr (about 0.3 V), so no PMOS gate sits on
* it. An nmos_slvt, the ring's own device type, pulls x_p down against a vbias
* copy and the inverter restores ph4 at full swing.
Np_ld_p   x_p      vbl      vdd    vdd  pmos_lvt  nfin=4  l=42n  $ 40 uA, 10 uA/fin (bias interface), into about 1 fF on x_p
Nn_pre_p  x_p      ph4      vss    vss  nmos_slvt nfin=16 l=21n  $ 8 uA/fin at vgs 0.32 (gmid_tt), 3x Np_ld_p at vr, off at vss
Np_inv_p  y_p      x_p      vdd    vdd  pmos_lvt  nfin=6  l=21n  $ drives the 35 switch fins, 6/4 against the weaker pmos fin
Nn_inv_p  y_p      x_p      vss    vss  nmos_lvt  nfin=4  l=21n  $ matched to Np_inv_p

* ===========================================================================
* Input stage, vbuf_n side
* ===========================================================================
Np_ld_n   x_n      vbl      vdd    vdd  pmos_lvt  nfin=4  l=42n  $ matched to Np_ld_p
Nn_pre_n  x_n      ph0      vss    vss  nmos_slvt nfin=16 l=21n  $ matched to Nn_pre_p
Np_inv_n  y_n      x_n      vdd    vdd  pmos_lvt  nfin=6  l=21n  $ matched to Np_inv_p
Nn_inv_n  y_n      x_n      vss    vss  nmos_lvt  nfin=4  l=21n  $ matched to Nn_inv_p

* ===========================================================================
* Output stage, vbuf_p side
* ===========================================================================
* The current sources sit next to the output and act as its cascodes, so the
* switch gates see the output only through two stacked devices.
Np_sw_p   top_p    y_p      vdd    vdd  pmos_lvt  nfin=17 l=21n  $ triode with 0.7 V of vsg
Np_cs_p   vbuf_p   vbl      top_p  vdd  pmos_lvt  nfin=30 l=42n  $ 300 uA, 10 uA/fin, 0.45 V pp at 5 GHz at ss
Nn_cs_p   vbuf_p   vcm      bot_p  vss  nmos_slvt nfin=34 l=21n  $ 9 uA/fin at vgs 0.32 (gmid_tt), sets the common mode near 0.34 V
Nn_sw_p   bot_p    y_p      vss    vss  nmos_lvt  nfin=18 l=21n  $ triode with 0.7 V of vgs

* ===========================================================================
* Output stage, vbuf_n side
* ===========================================================================
Np_sw_n   top_n    y_n      vdd    vdd  pmos_lvt  nfin=17 l=21n  $ matched to Np_sw_p
Np_cs_n   vbuf_n   vbl      top_n  vdd  pmos_lvt  nfin=30 l=42n  $ matched to Np_cs_p
Nn_cs_n   vbuf_n   vcm      bot_n  vss  nmos_slvt nfin=34 l=21n  $ matched to Nn_cs_p
Nn_sw_n   bot_n    y_n      vss    vss  nmos_lvt  nfin=18 l=21n  $ matched to Nn_sw_p

* ===========================================================================
* Common-mode feedback
* ===========================================================================
* The output is a slewing triangle, an integrator with no DC level of its own.
* The NMOS sources take their gate from the mean of the two outputs, so the
* common mode settles where their on-current equals the vbias copy, which is
* one vgs of Nn_cs above the switch.
Rcm_p     vbuf_p   vcm      {40k*rfac}                       $ 6 uA at 0.5 V pp, 2 % of the slew current
Rcm_n     vbuf_n   vcm      {40k*rfac}                       $ matched to Rcm_p
Ccm       vcm      vss      {10f*cfac}                       $ with 20 kOhm, a 0.3 ns pole against the edge kicks

* ===========================================================================
* Wire load
* ===========================================================================
Cw_bn     bn       vss {cwire*cfac}
Cw_vbl    vbl      vss {cwire*cfac}
Cw_x_p    x_p      vss {cwire*cfac}
Cw_y_p    y_p      vss {cwire*cfac}
Cw_top_p  top_p    vss {cwire*cfac}
Cw_bot_p  bot_p    vss {cwire*cfac}
Cw_x_n    x_n      vss {cwire*cfac}
Cw_y_n    y_n      vss {cwire*cfac}
Cw_top_n  top_n    vss {cwire*cfac}
Cw_bot_n  bot_n    vss {cwire*cfac}
Cw_vcm    vcm      vss {cwire*cfac}
Cw_vbuf_p vbuf_p   vss {cwire*cfac}
Cw_vbuf_n vbuf_n   vss {cwire*cfac}

.ends isobuf
