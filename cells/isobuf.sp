* ---------------------------------------------------------------------------
* isobuf.sp : cascode isolation buffer, ring to sampler
* ---------------------------------------------------------------------------
.subckt isobuf ph0 ph4 vbuf_p vbuf_n vbias vdd vss

* ===========================================================================
* NMOS bias from vbias
* ===========================================================================
* Nn_ref_sw copies the on-state input switch under the diode, so the NMOS
* sources match the PMOS ones through the same series drop.
Np_ref    vbn      vbias    vdd    vdd  pmos_lvt  nfin=2  l=42n  $ 20 uA, the bias block's 10 uA/fin
Nn_ref    vbn      vbn      ref_s  vss  nmos_lvt  nfin=2  l=42n  $ 1/18 of Nn_cs_p
Nn_ref_sw ref_s    vdd      vss    vss  nmos_slvt nfin=1  l=21n  $ 1/18 of Nn_in_p

* ===========================================================================
* vbuf_p side, driven by ph4
* ===========================================================================
* The current sources sit next to the output and act as its cascodes, so the
* input gates see the output only through two stacked devices.
Np_in_p   top_p    ph4      vdd    vdd  pmos_lvt  nfin=17 l=21n  $ triode while ph4 is low, off at vr
Np_cs_p   vbuf_p   vbias    top_p  vdd  pmos_lvt  nfin=36 l=42n  $ 360 uA, 10 uA/fin (bias interface), 0.45 V pp at 5 GHz, ss
Nn_cs_p   vbuf_p   vbn      bot_p  vss  nmos_lvt  nfin=36 l=42n  $ 360 uA copy of Np_ref, equal edges
Nn_in_p   bot_p    ph4      vss    vss  nmos_slvt nfin=18 l=21n  $ on at 0.45 V of ring swing

* ===========================================================================
* vbuf_n side, driven by ph0
* ===========================================================================
Np_in_n   top_n    ph0      vdd    vdd  pmos_lvt  nfin=17 l=21n  $ matched to Np_in_p
Np_cs_n   vbuf_n   vbias    top_n  vdd  pmos_lvt  nfin=36 l=42n  $ matched to Np_cs_p
Nn_cs_n   vbuf_n   vbn      bot_n  vss  nmos_lvt  nfin=36 l=42n  $ matched to Nn_cs_p
Nn_in_n   bot_n    ph0      vss    vss  nmos_slvt nfin=18 l=21n  $ matched to Nn_in_p

* ===========================================================================
* Wire load
* ===========================================================================
Cw_vbn    vbn      vss {cwire*cfac}
Cw_ref_s  ref_s    vss {cwire*cfac}
Cw_top_p  top_p    vss {cwire*cfac}
Cw_bot_p  bot_p    vss {cwire*cfac}
Cw_top_n  top_n    vss {cwire*cfac}
Cw_bot_n  bot_n    vss {cwire*cfac}
Cw_vbuf_p vbuf_p   vss {cwire*cfac}
Cw_vbuf_n vbuf_n   vss {cwire*cfac}

.ends isobuf
