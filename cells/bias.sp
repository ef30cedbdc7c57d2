* ---------------------------------------------------------------------------
* bias.sp : switched-capacitor ring current reference
* ---------------------------------------------------------------------------
* nsel2 to nsel0 are kept on the pin list for the assemblies; nothing inside reads them.
.subckt bias ref nsel2 nsel1 nsel0 vbp ibias_p ibias_i vdd vss

* ===========================================================================
* Non-overlapping phases from ref
* ===========================================================================
Np_clk_i   refb     ref      vdd      vdd  pmos_lvt nfin=1  l=21n       $ small load on ref
Nn_clk_i   refb     ref      vss      vss  nmos_lvt nfin=1  l=21n       $ small load on ref
Np_nor1_a  nor1_m   refb     vdd      vdd  pmos_lvt nfin=3  l=21n       $ three stacked pull-ups, 3x for balance
Np_nor1_b  nor1_n   phase2d  nor1_m   vdd  pmos_lvt nfin=3  l=21n       $ three stacked pull-ups, 3x for balance
Np_nor1_c  phase1   idle     nor1_n   vdd  pmos_lvt nfin=3  l=21n       $ holds phase1 low until the reference has run
Nn_nor1_a  phase1   refb     vss      vss  nmos_lvt nfin=1  l=21n       $ minimum
Nn_nor1_b  phase1   phase2d  vss      vss  nmos_lvt nfin=1  l=21n       $ minimum
Nn_nor1_c  phase1   idle     vss      vss  nmos_lvt nfin=1  l=21n       $ minimum
Np_nor2_a  nor2_m   ref      vdd      vdd  pmos_lvt nfin=2  l=21n       $ stacked pull-up, 2x for balance
Np_nor2_b  phase2   phase1d  nor2_m   vdd  pmos_lvt nfin=2  l=21n       $ stacked pull-up, 2x for balance
Nn_nor2_a  phase2   ref      vss      vss  nmos_lvt nfin=1  l=21n       $ minimum
Nn_nor2_b  phase2   phase1d  vss      vss  nmos_lvt nfin=1  l=21n       $ minimum
Np_dly1_a  phase1m  phase1   vdd      vdd  pmos_lvt nfin=1  l=21n       $ two minimum inverters give a 21 ps gap
Nn_dly1_a  phase1m  phase1   vss      vss  nmos_lvt nfin=1  l=21n       $ two minimum inverters give a 21 ps gap
Np_dly1_b  phase1d  phase1m  vdd      vdd  pmos_lvt nfin=1  l=21n       $ two minimum inverters give a 21 ps gap
Nn_dly1_b  phase1d  phase1m  vss      vss  nmos_lvt nfin=1  l=21n       $ two minimum inverters give a 21 ps gap
Np_dly2_a  phase2m  phase2   vdd      vdd  pmos_lvt nfin=1  l=21n       $ two minimum inverters give a 21 ps gap
Nn_dly2_a  phase2m  phase2   vss      vss  nmos_lvt nfin=1  l=21n       $ two minimum inverters give a 21 ps gap
Np_dly2_b  phase2d  phase2m  vdd      vdd  pmos_lvt nfin=1  l=21n       $ two minimum inverters give a 21 ps gap
Nn_dly2_b  phase2d  phase2m  vss      vss  nmos_lvt nfin=1  l=21n       $ two minimum inverters give a 21 ps gap

* ===========================================================================
* Mirror cascode level
* ===========================================================================
* Both loops' PMOS mirrors work at a fixed drop under cascodes, so their
* ratio does not follow vdd. Without it the VGS loop's output side moved 1 %
* per 35 mV against its diode, and the mixing fingers copy that side. The drop
* is the VSG difference of a 32:1 density ratio, about 4.5 VT, so the mirrors
* stay clear of their weak-inversion knee hot and keep headroom cold.
Np_lv_d    lv_g     lv_g     vdd      vdd  pmos_lvt nfin=1  l=84n       $ 1 uA/fin, 32 times the cascodes' density
Nn_lv      lv_g     ctat_m   vss      vss  nmos_lvt nfin=2  l=42n       $ 1 uA from the VGS loop, filtered gate
Rlv_su     lv_g     vss      {2meg*rfac}                              $ holds the cascodes on while the loops are off, without it ss, -40 C never started; 200 kOhm made lv_g lag vdd, 8 %/V of slope at 125 C

* ===========================================================================
* VGS C f_ref loop
* ===========================================================================
* The follower holds ctat_src at the VGS of Nn_ctat_a while Cctat_s takes
* VGS C_s from it each reference cycle, so the loop current is VGS C_s f_ref.
Nn_ctat_a  ctat_dn  ctat_gn  vss      vss  nmos_lvt nfin=4  l=42n       $ 0.5 uA/fin, same device as the mixing fingers
Nn_ctat_b  ctat_gp  ctat_dn  ctat_src vss  nmos_slvt nfin=384 l=42n     $ follower, deep weak inversion keeps ctat_dn under the cascode at ss, -40 C
Np_ctat_a  ctat_ad  ctat_gp  vdd      vdd  pmos_lvt nfin=16 l=280n      $ 0.125 uA/fin, weak inversion saturates near 0.1 V
Np_ctat_ac ctat_dn  lv_g     ctat_ad  vdd  pmos_lvt nfin=64 l=84n       $ output cascode
Np_ctat_b  ctat_bd  ctat_gp  vdd      vdd  pmos_lvt nfin=16 l=280n      $ matched to Np_ctat_a
Np_ctat_bc ctat_gp  lv_g     ctat_bd  vdd  pmos_lvt nfin=64 l=84n       $ diode-side cascode, the mirror gate taken below it
Cctat      ctat_dn  vss      {1p*cfac}                                $ dominant pole of the loop
Cctat_p    ctat_gp  vdd      {500f*cfac}                              $ averages the follower's refill current
Cctat_h    ctat_src vss      {400f*cfac}                              $ hold, dip under 10 % when Cctat_s connects
Cctat_s    ctat_cap vss      {36f*cfac}                               $ VGS C_s f_ref = 2 uA at tt, 25 C
Nn_ctat_s1 ctat_src phase1   ctat_cap vss  nmos_lvt nfin=2  l=21n       $ settles Cctat_s well within a 2 ns phase
Nn_ctat_s2 ctat_cap phase2   vss      vss  nmos_lvt nfin=2  l=21n       $ matched to Nn_ctat_s1
Rctat_f    ctat_src ctat_gn  {50k*rfac}                               $ 5 ns with Cctat_f, no DC current
Cctat_f    ctat_gn  vss      {100f*cfac}                              $ ripple filter for the mirror gates

* ===========================================================================
* n VT ln 8 C f_ref loop
* ===========================================================================
Nn_ptat_a  ptat_gn  ptat_gn  vss      vss  nmos_lvt nfin=4  l=42n       $ 0.5 uA/fin, the mixing fingers' device
Nn_ptat_b  ptat_bn  ptat_gn  ptat_src vss  nmos_lvt nfin=32 l=42n      $ 8x density ratio sets the PTAT drop
Nn_ptat_bc ptat_gp  cas_g    ptat_bn  vss  nmos_slvt nfin=32 l=42n      $ holds Nn_ptat_b's drain, whose DIBL moved the PTAT drop with vdd
Np_ptat_a  ptat_ad  ptat_gp  vdd      vdd  pmos_lvt nfin=16 l=280n      $ the VGS loop's mirror density, so lv_g serves both
Np_ptat_ac ptat_gn  lv_g     ptat_ad  vdd  pmos_lvt nfin=64 l=84n       $ output cascode
Np_ptat_b  ptat_bd  ptat_gp  vdd      vdd  pmos_lvt nfin=16 l=280n      $ matched to Np_ptat_a
Np_ptat_bc ptat_gp  lv_g     ptat_bd  vdd  pmos_lvt nfin=64 l=84n       $ diode-side cascode
Cptat_p    ptat_gp  vdd      {2p*cfac}                                $ dominant pole, the source node lags (bias-scgm-relaxation)
Cptat_h    ptat_src vss      {1.5p*cfac}                              $ hold, ripple near 8 %
Cptat_s    ptat_cap vss      {121f*cfac}                              $ n VT ln 8 C_s f_ref = 2 uA at tt, 25 C
Nn_ptat_s1 ptat_src phase1   ptat_cap vss  nmos_lvt nfin=4  l=21n       $ settles Cptat_s well within a 2 ns phase
Nn_ptat_s2 ptat_cap phase2   vss      vss  nmos_lvt nfin=4  l=21n       $ matched to Nn_ptat_s1

* ===========================================================================
* Ring unit current
* ===========================================================================
* Forty unit fingers of 1 uA at 25 C. The PTAT share sets the temperature
* coefficient and the sum stays 40 uA at 25 C. vbp follows vdd, so the finger
* drains sit under a cascode, held about 4.5 VT up by a 16:1 density ratio
* between Nn_cas_b and Nn_mix_cas.
Nn_mix_p   mix_d    ptat_m   vss      vss  nmos_lvt nfin=2  l=42n m=6   $ PTAT share, 6 of 40 fingers, from the drift bench at tt, ss and ff
Nn_mix_c   mix_d    ctat_m   vss      vss  nmos_lvt nfin=2  l=42n m=34  $ VGS share, 34 of 40 fingers
Rmix_c     ctat_gn  ctat_m   {200k*rfac}                              $ 40 ns with Cmix_c, no DC current; 10 ns left 0.3 % of reference ripple on the unit current
Cmix_c     ctat_m   vss      {200f*cfac}                              $ with Rctat_f and Cvbp, the reference ripple on vbp falls under 0.05 %
Rmix_p     ptat_gn  ptat_m   {200k*rfac}                              $ matched to Rmix_c
Nn_mixby_c ctat_gn  idle     ctat_m   vss  nmos_lvt nfin=2  l=21n       $ shorts Rmix_c until the reference runs, so vbp falls before kick ends
Nn_mixby_p ptat_gn  idle     ptat_m   vss  nmos_lvt nfin=2  l=21n       $ shorts Rmix_p likewise
Cmix_p     ptat_m   vss      {200f*cfac}                              $ matched to Cmix_c
Nn_mix_cas vbp      cas_g    mix_d    vss  nmos_lvt nfin=320 l=42n      $ a quarter of the fingers' density
Np_vbp     vbp      vbp      vdd      vdd  pmos_lvt nfin=40 l=42n       $ 1 uA/fin, the header stays saturated at ss, -40 C
Cvbp       vbp      vdd      {1p*cfac}                                $ with the diode's 1.2 mS, a 190 MHz pole; 2 pF slewed vbp 40 ns late at start-up

* cascode gate
Rcas_f     ctat_gp  cas_gp   {100k*rfac}                              $ 20 ns with Ccas_f; the follower's refill pulses on ctat_gp rippled the finger drains
Ccas_f     cas_gp   vdd      {200f*cfac}                              $ no DC current through Rcas_f
Np_casby   ctat_gp  run      cas_gp   vdd  pmos_lvt nfin=2  l=21n       $ shorts Rcas_f until run rises
Np_cas     cas_pd   cas_gp   vdd      vdd  pmos_lvt nfin=16 l=280n      $ 2 uA, a copy of the VGS loop; less left the cascode gate 30 ns late
Np_cas_c   cas_g    lv_g     cas_pd   vdd  pmos_lvt nfin=64 l=84n       $ cascoded like the loop mirrors
Nn_cas_b   cas_g    cas_g    vss      vss  nmos_lvt nfin=1  l=42n       $ four times the fingers' density, 16 times the cascode's

* ===========================================================================
* Pump bias currents
* ===========================================================================
* Plain copies of the ring unit current, so the pumps and the ring follow one V mix.
Np_out_p   ibias_p  vbp      vdd      vdd  pmos_lvt nfin=4  l=42n       $ 4 uA at tt, 25 C
Np_out_i   ibias_i  vbp      vdd      vdd  pmos_lvt nfin=2  l=42n       $ 2 uA at tt, 25 C

* ===========================================================================
* Resistor start-up paths
* ===========================================================================
* Until the reference has run for about eight cycles, idle holds phase1 low and
* each loop runs on a resistor of its switched capacitor's average value, so the
* loops start, and an operating point finds them, at about their running
* current; a bench shorter than that sees a steady resistor-defined current.
* Then the switched capacitors take over and the resistors drop out together.
* run is pumped up by a small capacitor at the reference rate and leaks away
* when the reference stops.
Np_run_c   runc     refb     vdd      vdd  pmos_lvt nfin=1  l=21n       $ charges Crun_c to vdd while ref is high
Np_run_t   run      ref      runc     vdd  pmos_lvt nfin=1  l=21n       $ shares it onto run while ref is low
Crun_c     runc     vss      {20f*cfac}                               $ a tenth of Crun, run crosses mid-supply in about 8 cycles
Crun       run      vss      {200f*cfac}                              $ holds run between cycles
Rrun       run      vss      {2meg*rfac}                              $ run leaks to vss within a microsecond of a stopped reference
Np_idle    idle     run      vdd      vdd  pmos_lvt nfin=1  l=21n       $ minimum
Nn_idle    idle     run      vss      vss  nmos_lvt nfin=1  l=21n       $ minimum
Rst_ctat   ctat_src st_c     {111k*rfac}                              $ 1 / (Cctat_s f_ref)
Nn_st_ctat st_c     idle     vss      vss  nmos_lvt nfin=2  l=42n       $ off once the reference runs; long for low leakage
Rst_ptat   ptat_src st_p     {33k*rfac}                               $ 1 / (Cptat_s f_ref)
Nn_st_ptat st_p     idle     vss      vss  nmos_lvt nfin=4  l=42n       $ off once the reference runs

* ===========================================================================
* Start-up
* ===========================================================================
* Each loop has a zero-current state. A detector node is pulled up by 1 MOhm
* and pulled down once the loop's NMOS gate carries current, so the injector
* turns off by itself. Neither injector feeds the node that its own
* detector watches.
Rsu_ptat   ptat_su  vdd      {1meg*rfac}                              $ 0.7 uA at most
Nn_sd_ptat ptat_su  ptat_gn  vss      vss  nmos_lvt nfin=4  l=42n       $ releases at a third of the running current
Nn_su_ptat ptat_gp  ptat_su  vss      vss  nmos_lvt nfin=2  l=42n       $ pulls the slow gate node down
Rsu_ctat   ctat_su  vdd      {1meg*rfac}                              $ 0.7 uA at most
Nn_sd_ctat ctat_su  ctat_gn  vss      vss  nmos_lvt nfin=4  l=42n       $ releases at a third of the running current; with 2 fins ctat_su sat at 0.09 V at ff, 125 C and the injector leaked into ctat_dn
Nn_su_ctat vdd      ctat_su  ctat_dn  vss  nmos_lvt nfin=8  l=42n       $ charges Cctat directly, the loop's slow node

* ===========================================================================
* Wire load
* ===========================================================================
Cw_ptat_gn  ptat_gn  vss {cwire*cfac}  $ wire load
Cw_ptat_gp  ptat_gp  vss {cwire*cfac}  $ wire load
Cw_ptat_src ptat_src vss {cwire*cfac}  $ wire load
Cw_ptat_cap ptat_cap vss {cwire*cfac}  $ wire load
Cw_ptat_su  ptat_su  vss {cwire*cfac}  $ wire load
Cw_ctat_gn  ctat_gn  vss {cwire*cfac}  $ wire load
Cw_ctat_dn  ctat_dn  vss {cwire*cfac}  $ wire load
Cw_ctat_gp  ctat_gp  vss {cwire*cfac}  $ wire load
Cw_ctat_src ctat_src vss {cwire*cfac}  $ wire load
Cw_ctat_cap ctat_cap vss {cwire*cfac}  $ wire load
Cw_ctat_su  ctat_su  vss {cwire*cfac}  $ wire load
Cw_mix_d    mix_d    vss {cwire*cfac}  $ wire load
Cw_ctat_m   ctat_m   vss {cwire*cfac}  $ wire load
Cw_ptat_m   ptat_m   vss {cwire*cfac}  $ wire load
Cw_cas_pd   cas_pd   vss {cwire*cfac}  $ wire load
Cw_cas_gp   cas_gp   vss {cwire*cfac}  $ wire load
Cw_ptat_bn  ptat_bn  vss {cwire*cfac}  $ wire load
Cw_lv_g     lv_g     vss {cwire*cfac}  $ wire load
Cw_ctat_ad  ctat_ad  vss {cwire*cfac}  $ wire load
Cw_ctat_bd  ctat_bd  vss {cwire*cfac}  $ wire load
Cw_ptat_ad  ptat_ad  vss {cwire*cfac}  $ wire load
Cw_ptat_bd  ptat_bd  vss {cwire*cfac}  $ wire load
Cw_cas_g    cas_g    vss {cwire*cfac}  $ wire load
Cw_vbp      vbp      vss {cwire*cfac}  $ wire load
Cw_refb     refb     vss {cwire*cfac}  $ wire load
Cw_nor1_m   nor1_m   vss {cwire*cfac}  $ wire load
Cw_nor1_n   nor1_n   vss {cwire*cfac}  $ wire load
Cw_nor2_m   nor2_m   vss {cwire*cfac}  $ wire load
Cw_phase1   phase1   vss {cwire*cfac}  $ wire load
Cw_phase2   phase2   vss {cwire*cfac}  $ wire load
Cw_phase1m  phase1m  vss {cwire*cfac}  $ wire load
Cw_phase2m  phase2m  vss {cwire*cfac}  $ wire load
Cw_phase1d  phase1d  vss {cwire*cfac}  $ wire load
Cw_phase2d  phase2d  vss {cwire*cfac}  $ wire load
Cw_runc     runc     vss {cwire*cfac}  $ wire load
Cw_run      run      vss {cwire*cfac}  $ wire load
Cw_idle     idle     vss {cwire*cfac}  $ wire load
Cw_st_c     st_c     vss {cwire*cfac}  $ wire load
Cw_st_p     st_p     vss {cwire*cfac}  $ wire load
Cw_ibias_p  ibias_p  vss {cwire*cfac}  $ wire load
Cw_ibias_i  ibias_i  vss {cwire*cfac}  $ wire load

.ends bias
