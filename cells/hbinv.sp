* ---------------------------------------------------------------------------
* hbinv.sp : boosted gate drive for the sampling switches
* ---------------------------------------------------------------------------
.subckt hbinv ref gate_p gate_n vdd vss

* ===========================================================================
* Input inverters
* ===========================================================================
* refn sets the sampling edge. It is one inverter from ref and drives only
* Nn_lsp, Np_in_b and a small pump inverter.
Np_in_a   refn     ref      vdd    vdd    pmos_lvt  nfin=3  l=21n  $ FO3 into Nn_lsp and Np_in_b (inverter_tt 3.6 ps)
Nn_in_a   refn     ref      vss    vss    nmos_lvt  nfin=3  l=21n  $ matched to Np_in_a
Np_in_b   refd     refn     vdd    vdd    pmos_lvt  nfin=2  l=21n  $ drives Nn_lsn and the pump inverter
Nn_in_b   refd     refn     vss    vss    nmos_lvt  nfin=2  l=21n  $ matched to Np_in_b

* ===========================================================================
* Level shifter to the boosted rail
* ===========================================================================
* gate_p falls through Nn_lsp straight from refn. Nn_lsp must overpower Np_lsp,
* which sees 1 V of vsg until gate_n rises.
Nn_lsp    gate_p   refn     vss    vss    nmos_slvt nfin=8  l=21n  $ 4x Np_lsp at 0.7 V against 1 V, ref to gate_p 10 ps
Nn_lsn    gate_n   refd     vss    vss    nmos_slvt nfin=6  l=21n  $ 3x Np_lsn, dummy edge need not be sharp
Np_lsp    gate_p   gate_n   vboost vboost pmos_lvt  nfin=2  l=21n  $ charges the switch gates as tracking starts
Np_lsn    gate_n   gate_p   vboost vboost pmos_lvt  nfin=2  l=21n  $ charges the dummy gates after the sample

* gate_p is released by Nn_lsp one inverter delay before gate_n falls, and the
* falling dummy gates then pulled it 73 mV below vss (tt), which put 1.07 V
* across Np_lsp. Nn_hold keeps gate_p at vss until gate_n is low and forms an
* inverter with Np_lsp, so gate_p never floats.
Nn_hold   gate_p   gate_n   vss    vss    nmos_lvt  nfin=2  l=21n  $ matched to Np_lsp, off before Np_lsp takes gate_p up

* ===========================================================================
* Charge pump
* ===========================================================================
* Cross-coupled doubler at the reference rate. The drive inverters are weak on
* purpose and switch together, from refd and refn, so that each flying node
* ramps while its transfer switch is already on and never overshoots the rail
* by much.
Np_ck1    ck1      refd     vdd    vdd    pmos_lvt  nfin=1  l=42n  $ long channel, 0.6 ns ramp into Cfly1
Nn_ck1    ck1      refd     vss    vss    nmos_lvt  nfin=1  l=42n  $ matched to Np_ck1
Np_ck2    ck2      refn     vdd    vdd    pmos_lvt  nfin=1  l=42n  $ long channel, 0.6 ns ramp into Cfly2
Nn_ck2    ck2      refn     vss    vss    nmos_lvt  nfin=1  l=42n  $ matched to Np_ck2
Cfly1     ck1      fly1     {18f*cfac}                                $ surplus into the clamp sets the rail, sized for ff at +15 %
Cfly2     ck2      fly2     {18f*cfac}                                $ matched to Cfly1
Nn_pre1   vdd      fly2     fly1   vss    nmos_slvt nfin=2  l=21n  $ precharge, gate at the other node's boosted level
Nn_pre2   vdd      fly1     fly2   vss    nmos_slvt nfin=2  l=21n  $ matched to Nn_pre1
Np_tr1    vboost   fly2     fly1   vboost pmos_lvt  nfin=8  l=21n  $ transfer switch at vsg near 0.35 V, 5 uA/fin (gmid_ff), holds fly1 near the rail
Np_tr2    vboost   fly1     fly2   vboost pmos_lvt  nfin=8  l=21n  $ matched to Np_tr1
Cres      vboost   vss      {300f*cfac}                               $ 200x the gate load, pump ripple under 15 mV

* ===========================================================================
* Clamp and start-up
* ===========================================================================
* The clamp diode takes the pump's surplus, a few uA, at vgs near 0.3 V. At
* that density the nmos_lvt gate voltage moves under 15 mV from ss hot to ff
* cold (2.6 to 2.8 uA/fin at 0.3 V, gmid_tt, gmid_ss and gmid_ff), so the
* rail stays near vdd + 0.28 V whatever the pump current and the passives.
* The rail (at most 1.05 V) and the flying nodes (1.08 V settled at ff) are
* beyond the kit's 0.7 V nominal. No device may see 1.1 V between any two of
* its terminals, body included, and the frontend bench prints the largest.
Nn_clamp  vboost   vboost   vdd    vss    nmos_lvt  nfin=1  l=21n  $ 2.6 uA/fin at vgs 0.3 V (gmid_tt)
Nn_start  vdd      vdd      vboost vss    nmos_lvt  nfin=1  l=21n  $ lifts the rail to vdd - vth at power-on, off after

* ===========================================================================
* Wire load
* ===========================================================================
Cw_refn   refn     vss {cwire*cfac}
Cw_refd   refd     vss {cwire*cfac}
Cw_gate_p gate_p   vss {cwire*cfac}
Cw_gate_n gate_n   vss {cwire*cfac}
Cw_ck1    ck1      vss {cwire*cfac}
Cw_ck2    ck2      vss {cwire*cfac}
Cw_fly1   fly1     vss {cwire*cfac}
Cw_fly2   fly2     vss {cwire*cfac}
Cw_vboost vboost   vss {cwire*cfac}

.ends hbinv
