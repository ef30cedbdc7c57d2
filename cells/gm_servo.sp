* ---------------------------------------------------------------------------
* gm_servo.sp : pump degeneration servo to a switched capacitor
* ---------------------------------------------------------------------------
.subckt gm_servo ref vbp vdeg vdd vss

* ===========================================================================
* Replica inputs
* ===========================================================================
* One string sets the replica gates 0.0857 vdd apart about vdd / 2 and the
* comparison level 7.67 times that, so Gm_rep = 7.67 (Csc_a + Csc_b) f_ref
* whatever vdd, and pscp's half of 8 units has 1.92 (Csc_a + Csc_b) f_ref.
Rdiv_top  vcmp     vdd      {240k*rfac}                              $ 1 uA string, 0.657 vdd at vcmp
Rdiv_cmp  vcas     vcmp     {75k*rfac}                               $ vcas at 0.55 vdd, the copy cascode gates
Rdiv_cas  vin_b    vcas     {5k*rfac}                                $ vin_b at 0.543 vdd
Rdiv_in   vin_a    vin_b    {60k*rfac}                               $ vin_b - vin_a is 60 mV at 0.7 V
Rdiv_bot  vss      vin_a    {320k*rfac}                              $ vin_a at 0.457 vdd
Cdiv_cmp  vcmp     vss      {50f*cfac}                               $ filters the string
Cdiv_b    vin_b    vss      {50f*cfac}                               $ filters the string
Cdiv_a    vin_a    vss      {50f*cfac}                               $ filters the string
Cdiv_cas  vcas     vss      {100f*cfac}                              $ holds the cascode gates against vsum's ripple

* ===========================================================================
* Replica pair, 4 times pscp
* ===========================================================================
* The cascodes hold both replica drains at the same level, since a drain
* difference of 25 mV moves the difference current by about 3 % through the
* inputs' output conductance.
Nn_rep_a  drn_a    vin_a    rsrc_a   vss  nmos_slvt nfin=128 l=42n  $ 32 units of 4 fins, pscp's half is 8 units
Nn_rep_b  drn_b    vin_b    rsrc_b   vss  nmos_slvt nfin=128 l=42n  $ matched to Nn_rep_a
Nn_cas_a  vsum     vcmp     drn_a    vss  nmos_slvt nfin=256 l=42n  $ 0.08 uA/fin, drn_a near vcmp - 0.12 V
Nn_cas_b  vmir     vcmp     drn_b    vss  nmos_slvt nfin=256 l=42n  $ matched to Nn_cas_a
Nn_deg_a  rsrc_a   vdeg     rcom     vss  nmos_lvt  nfin=32 l=840n  $ 32 units of 1 fin, long so it stays in triode at 0.2 V
Nn_deg_b  rsrc_b   vdeg     rcom     vss  nmos_lvt  nfin=32 l=840n  $ matched to Nn_deg_a
Nn_rep_sw rcom     vdd      vss      vss  nmos_lvt  nfin=64 l=21n   $ 32 units of 2 fins, always on

* ===========================================================================
* Difference current
* ===========================================================================
* vsum takes the b side's copy less the a side's current. The difference is
* about a quarter of either current, so the copy is cascoded: a drain error
* of 1 % in the copy would be 4 % in Gm.
Np_mir    mir_m    vmir     vdd      vdd  pmos_slvt nfin=32 l=42n   $ about 0.6 uA/fin, vsg near 0.24 V at tt
Np_mir_c  vmir     vcas     mir_m    vdd  pmos_slvt nfin=32 l=42n   $ holds mir_m near vdd - 0.12 V
Np_copy   copy_m   vmir     vdd      vdd  pmos_slvt nfin=32 l=42n   $ matched to Np_mir
Np_copy_c vsum     vcas     copy_m   vdd  pmos_slvt nfin=32 l=42n   $ matched to Np_mir_c, copy_m follows mir_m whatever vsum

* ===========================================================================
* Switched-capacitor load
* ===========================================================================
* Two capacitors in turn halve the ripple on vsum for the same time constant.
Csc_a     sc_a     vss      {20.3f*cfac}                             $ with Csc_b, pscp's Gp at tt as with its 42 kOhm
Csc_b     sc_b     vss      {20.3f*cfac}                             $ matched to Csc_a
Nn_sa_in  vsum     phase1   sc_a     vss  nmos_lvt  nfin=4 l=21n    $ a few kOhm, settles 20 fF well within a phase
Nn_sa_out sc_a     phase2   vss      vss  nmos_lvt  nfin=4 l=21n    $ matched to Nn_sa_in
Nn_sb_in  vsum     phase2   sc_b     vss  nmos_lvt  nfin=4 l=21n    $ matched to Nn_sa_in
Nn_sb_out sc_b     phase1   vss      vss  nmos_lvt  nfin=4 l=21n    $ matched to Nn_sa_in
Csum      vsum     vss      {110f*cfac}                              $ ripple near 17 %, pole near 100 Mrad/s

* ===========================================================================
* Error amplifier
* ===========================================================================
Np_bias   nbias    vbp      vdd      vdd  pmos_lvt  nfin=1 l=42n    $ one I_unit, 10 uA
Nn_bias   nbias    nbias    vss      vss  nmos_lvt  nfin=4 l=42n    $ 2.5 uA/fin
Nn_tail   tail     nbias    vss      vss  nmos_lvt  nfin=2 l=42n    $ 5 uA tail, slews Cint at about 12 mV/ns
Nn_in_cmp amp_d    vcmp     tail     vss  nmos_slvt nfin=8 l=126n   $ 0.3 uA/fin, long for gain, the offset is vdeg's excursion over it
Nn_in_sum vdeg     vsum     tail     vss  nmos_slvt nfin=8 l=126n   $ matched to Nn_in_cmp
Np_ld     amp_d    amp_d    vdd      vdd  pmos_lvt  nfin=4 l=126n   $ 0.6 uA/fin, long for gain
Np_lo     vdeg     amp_d    vdd      vdd  pmos_lvt  nfin=4 l=126n   $ matched to Np_ld
Cint      vdeg     vss      {0.8p*cfac}                              $ unity loop gain near half the vsum pole, about 2 V/V from vdeg to vsum

* ===========================================================================
* Start-up
* ===========================================================================
* The amplifier slews vdeg at only 2 mV/ns, so the injector lifts it from
* power-up while vsum is low. In balance vsum is within 0.25 V of vdd and the
* rvt device leaks far less than the amplifier's 5 uA.
Np_su     vdeg     vsum     vdd      vdd  pmos_rvt  nfin=2 l=42n    $ about 10 uA at vsum = 0

* ===========================================================================
* Non-overlapping phases from ref
* ===========================================================================
Np_clk_i  refb     ref      vdd      vdd  pmos_lvt  nfin=1 l=21n    $ small load on ref
Nn_clk_i  refb     ref      vss      vss  nmos_lvt  nfin=1 l=21n    $ small load on ref
Np_nor1_a nor1_m   refb     vdd      vdd  pmos_lvt  nfin=2 l=21n    $ stacked pull-up, 2x for balance
Np_nor1_b phase1   phase2d  nor1_m   vdd  pmos_lvt  nfin=2 l=21n    $ stacked pull-up, 2x for balance
Nn_nor1_a phase1   refb     vss      vss  nmos_lvt  nfin=1 l=21n    $ minimum
Nn_nor1_b phase1   phase2d  vss      vss  nmos_lvt  nfin=1 l=21n    $ minimum
Np_nor2_a nor2_m   ref      vdd      vdd  pmos_lvt  nfin=2 l=21n    $ stacked pull-up, 2x for balance
Np_nor2_b phase2   phase1d  nor2_m   vdd  pmos_lvt  nfin=2 l=21n    $ stacked pull-up, 2x for balance
Nn_nor2_a phase2   ref      vss      vss  nmos_lvt  nfin=1 l=21n    $ minimum
Nn_nor2_b phase2   phase1d  vss      vss  nmos_lvt  nfin=1 l=21n    $ minimum
Np_dly1_a phase1m  phase1   vdd      vdd  pmos_lvt  nfin=1 l=21n    $ two minimum inverters give the gap
Nn_dly1_a phase1m  phase1   vss      vss  nmos_lvt  nfin=1 l=21n    $ two minimum inverters give the gap
Np_dly1_b phase1d  phase1m  vdd      vdd  pmos_lvt  nfin=1 l=21n    $ two minimum inverters give the gap
Nn_dly1_b phase1d  phase1m  vss      vss  nmos_lvt  nfin=1 l=21n    $ two minimum inverters give the gap
Np_dly2_a phase2m  phase2   vdd      vdd  pmos_lvt  nfin=1 l=21n    $ two minimum inverters give the gap
Nn_dly2_a phase2m  phase2   vss      vss  nmos_lvt  nfin=1 l=21n    $ two minimum inverters give the gap
Np_dly2_b phase2d  phase2m  vdd      vdd  pmos_lvt  nfin=1 l=21n    $ two minimum inverters give the gap
Nn_dly2_b phase2d  phase2m  vss      vss  nmos_lvt  nfin=1 l=21n    $ two minimum inverters give the gap

* ===========================================================================
* Wire load
* ===========================================================================
Cw_vcmp    vcmp    vss {cwire*cfac}
Cw_vin_a   vin_a   vss {cwire*cfac}
Cw_vin_b   vin_b   vss {cwire*cfac}
Cw_drn_a   drn_a   vss {cwire*cfac}
Cw_drn_b   drn_b   vss {cwire*cfac}
Cw_rsrc_a  rsrc_a  vss {cwire*cfac}
Cw_rsrc_b  rsrc_b  vss {cwire*cfac}
Cw_rcom    rcom    vss {cwire*cfac}
Cw_vmir    vmir    vss {cwire*cfac}
Cw_mir_m   mir_m   vss {cwire*cfac}
Cw_copy_m  copy_m  vss {cwire*cfac}
Cw_vcas    vcas    vss {cwire*cfac}
Cw_vsum    vsum    vss {cwire*cfac}
Cw_sc_a    sc_a    vss {cwire*cfac}
Cw_sc_b    sc_b    vss {cwire*cfac}
Cw_nbias   nbias   vss {cwire*cfac}
Cw_tail    tail    vss {cwire*cfac}
Cw_amp_d   amp_d   vss {cwire*cfac}
Cw_vdeg    vdeg    vss {cwire*cfac}
Cw_refb    refb    vss {cwire*cfac}
Cw_nor1_m  nor1_m  vss {cwire*cfac}
Cw_nor2_m  nor2_m  vss {cwire*cfac}
Cw_phase1  phase1  vss {cwire*cfac}
Cw_phase2  phase2  vss {cwire*cfac}
Cw_phase1m phase1m vss {cwire*cfac}
Cw_phase2m phase2m vss {cwire*cfac}
Cw_phase1d phase1d vss {cwire*cfac}
Cw_phase2d phase2d vss {cwire*cfac}

.ends gm_servo
