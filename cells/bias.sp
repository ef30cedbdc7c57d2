* ---------------------------------------------------------------------------
* bias.sp : ring current reference and switched-capacitor pump bias
* ---------------------------------------------------------------------------
.subckt bias ref nsel2 nsel1 nsel0 vbp ibias_p ibias_i vdd vss

* ===========================================================================
* PTAT loop
* ===========================================================================
* sub-threshold beta multiplier, I = n VT ln(8) / Rptat
Nn_ptat_a  ptat_gn  ptat_gn  vss      vss  nmos_lvt nfin=4  l=42n       $ 0.5 uA/fin, gm/ID 28 (gmid_tt), near weak inversion
Nn_ptat_b  ptat_gp  ptat_gn  ptat_src vss  nmos_lvt nfin=32 l=42n       $ 8x density ratio sets the PTAT drop
Np_ptat_a  ptat_gn  ptat_gp  vdd      vdd  pmos_lvt nfin=4  l=42n       $ 0.5 uA/fin, vsg 0.26 V leaves headroom at 0.665 V
Np_ptat_b  ptat_gp  ptat_gp  vdd      vdd  pmos_lvt nfin=4  l=42n       $ matched to Np_ptat_a
Rptat      ptat_src vss      {33k*rfac}                               $ 2 uA a branch at 25 C

* ===========================================================================
* VGS/R loop
* ===========================================================================
Nn_ctat_a  ctat_dn  ctat_gn  vss      vss  nmos_lvt nfin=4  l=42n       $ same density as Nn_ptat_a, so the fingers match
Nn_ctat_b  ctat_gp  ctat_dn  ctat_gn  vss  nmos_lvt nfin=4  l=42n       $ follower drives Rctat
Np_ctat_a  ctat_dn  ctat_gp  vdd      vdd  pmos_lvt nfin=4  l=42n       $ 0.5 uA/fin, vsg 0.26 V
Np_ctat_b  ctat_gp  ctat_gp  vdd      vdd  pmos_lvt nfin=4  l=42n       $ matched to Np_ctat_a
Rctat      ctat_gn  vss      {112k*rfac}                              $ VGS of Nn_ctat_a over 2 uA
Cctat      ctat_dn  vss      {50f*cfac}                               $ compensates the follower loop

* ===========================================================================
* Ring unit current
* ===========================================================================
* Forty unit fingers of 1 uA at 25 C. The PTAT share sets the temperature
* coefficient and the sum stays 40 uA at 25 C.
Nn_mix_p   vbp      ptat_gn  vss      vss  nmos_lvt nfin=2  l=42n m=1   $ PTAT share, 1 of 40 fingers, from the drift bench
Nn_mix_c   vbp      ctat_gn  vss      vss  nmos_lvt nfin=2  l=42n m=39  $ VGS/R share, 39 of 40 fingers
Np_vbp     vbp      vbp      vdd      vdd  pmos_lvt nfin=4  l=42n       $ 10 uA/fin interface diode, 40 uA
Cvbp       vbp      vdd      {2p*cfac}                                $ with the diode's 0.24 mS, a pole under 20 MHz on the fingers' noise

* ===========================================================================
* Switched-capacitor constant-gm loop
* ===========================================================================
Nn_scgm_a  scgm_gn  scgm_gn  vss      vss  nmos_lvt nfin=8  l=42n       $ 0.5 uA/fin, gm/ID 28 (gmid_tt), the pumps' bias density
Nn_scgm_b  scgm_gp  scgm_gn  scgm_src vss  nmos_lvt nfin=32 l=42n       $ 4x density ratio
Np_scgm_a  scgm_gn  scgm_gp  vdd      vdd  pmos_lvt nfin=8  l=42n       $ 0.5 uA/fin, vsg 0.26 V
Np_scgm_b  scgm_gp  scgm_gp  vdd      vdd  pmos_lvt nfin=8  l=42n       $ matched to Np_scgm_a
Cscgm_f    scgm_src vss      {4p*cfac}                                $ holds the source between transfers, ripple under 10 %
Cscgm_p    scgm_gp  vdd      {2p*cfac}                                $ dominant pole, keeps the loop stable while the source node lags
Cscgm_s    scgm_cap vss      {331f*cfac}                              $ 1/(C Fref) = 12.1 kOhm, 4 uA at 250 MHz
Nn_scgm_s1 scgm_src phase1   scgm_cap vss  nmos_lvt nfin=8  l=21n       $ settles Cscgm_s well within a 2 ns phase
Nn_scgm_s2 scgm_cap phase2   vss      vss  nmos_lvt nfin=8  l=21n       $ matched to Nn_scgm_s1

* ===========================================================================
* Non-overlapping phases from ref
* ===========================================================================
Np_clk_i   refb     ref      vdd      vdd  pmos_lvt nfin=1  l=21n       $ small load on ref
Nn_clk_i   refb     ref      vss      vss  nmos_lvt nfin=1  l=21n       $ small load on ref
Np_nor1_a  nor1_m   refb     vdd      vdd  pmos_lvt nfin=2  l=21n       $ stacked pull-up, 2x for balance
Np_nor1_b  phase1   phase2d  nor1_m   vdd  pmos_lvt nfin=2  l=21n       $ stacked pull-up, 2x for balance
Nn_nor1_a  phase1   refb     vss      vss  nmos_lvt nfin=1  l=21n       $ minimum
Nn_nor1_b  phase1   phase2d  vss      vss  nmos_lvt nfin=1  l=21n       $ minimum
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
* 18/N pump scaling
* ===========================================================================
* The diode bank holds N = 16 + nsel fingers and each output a fixed count,
* so the output is 18/N of the copy current by finger counts alone.
Nn_copy    copy_mid scgm_gn  vss      vss  nmos_lvt nfin=8  l=42n       $ same density as Nn_scgm_a, 4 uA copy
Nn_copy_c  pump_gp  ctat_dn  copy_mid vss  nmos_lvt nfin=8  l=42n       $ cascode, holds copy_mid near scgm_gn for every N
Np_bank_t  bank_mid pump_gp  vdd      vdd  pmos_lvt nfin=1  l=42n m=16  $ fixed 16 fingers, 0.22 uA/fin, stacked to halve gds
Np_bank_b  pump_gp  pump_gp  bank_mid vdd  pmos_lvt nfin=1  l=42n m=16  $ lower half of the fixed stacks
Np_bank0_t bank0_m  pump_gp  vdd      vdd  pmos_lvt nfin=1  l=42n m=1   $ nsel0 weight
Np_bank0_b bank0    pump_gp  bank0_m  vdd  pmos_lvt nfin=1  l=42n m=1   $ nsel0 weight
Np_bank1_t bank1_m  pump_gp  vdd      vdd  pmos_lvt nfin=1  l=42n m=2   $ nsel1 weight
Np_bank1_b bank1    pump_gp  bank1_m  vdd  pmos_lvt nfin=1  l=42n m=2   $ nsel1 weight
Np_bank2_t bank2_m  pump_gp  vdd      vdd  pmos_lvt nfin=1  l=42n m=4   $ nsel2 weight
Np_bank2_b bank2    pump_gp  bank2_m  vdd  pmos_lvt nfin=1  l=42n m=4   $ nsel2 weight
Np_sw0     bank0    nselb0   pump_gp  vdd  pmos_lvt nfin=1  l=21n       $ a few mV at 0.22 uA, off fingers float to vdd
Np_sw1     bank1    nselb1   pump_gp  vdd  pmos_lvt nfin=2  l=21n       $ scaled with its weight
Np_sw2     bank2    nselb2   pump_gp  vdd  pmos_lvt nfin=4  l=21n       $ scaled with its weight
Np_out_p_t out_p_m  pump_gp  vdd      vdd  pmos_lvt nfin=1  l=42n m=18  $ 4 uA at N = 18, stacked like the bank
Np_out_p_b ibias_p  pump_gp  out_p_m  vdd  pmos_lvt nfin=1  l=42n m=18  $ 4 uA at N = 18, stacked like the bank
Np_out_i_t out_i_m  pump_gp  vdd      vdd  pmos_lvt nfin=1  l=42n m=9   $ 2 uA at N = 18, stacked like the bank
Np_out_i_b ibias_i  pump_gp  out_i_m  vdd  pmos_lvt nfin=1  l=42n m=9   $ 2 uA at N = 18, stacked like the bank
Cpump      pump_gp  vdd      {1p*cfac}                                $ filters the ref-rate ripple of the copy

* nsel decoder
Np_dec0    nselb0   nsel0    vdd      vdd  pmos_lvt nfin=1  l=21n       $ static, minimum
Nn_dec0    nselb0   nsel0    vss      vss  nmos_lvt nfin=1  l=21n       $ static, minimum
Np_dec1    nselb1   nsel1    vdd      vdd  pmos_lvt nfin=1  l=21n       $ static, minimum
Nn_dec1    nselb1   nsel1    vss      vss  nmos_lvt nfin=1  l=21n       $ static, minimum
Np_dec2    nselb2   nsel2    vdd      vdd  pmos_lvt nfin=1  l=21n       $ static, minimum
Nn_dec2    nselb2   nsel2    vss      vss  nmos_lvt nfin=1  l=21n       $ static, minimum

* ===========================================================================
* Start-up
* ===========================================================================
* Each loop has a zero-current state. A detector node is pulled up by 1 MOhm
* and pulled down once the loop's NMOS gate carries current, so the injector
* turns off by itself. The PTAT loop also starts from a fast supply ramp alone,
* but keeps its injector for slow ramps.
Rsu_ptat   ptat_su  vdd      {1meg*rfac}                              $ 0.7 uA at most
Nn_sd_ptat ptat_su  ptat_gn  vss      vss  nmos_lvt nfin=8  l=42n       $ sinks several times the pull-up once running
Nn_su_ptat ptat_gp  ptat_su  ptat_gn  vss  nmos_lvt nfin=1  l=42n       $ injector, off once the detector node falls
Rsu_ctat   ctat_su  vdd      {1meg*rfac}                              $ 0.7 uA at most
Nn_sd_ctat ctat_su  ctat_gn  vss      vss  nmos_lvt nfin=8  l=42n       $ sinks several times the pull-up once running
Nn_su_ctat ctat_gp  ctat_su  ctat_gn  vss  nmos_lvt nfin=1  l=42n       $ injector, off once the detector node falls
Rsu_scgm   scgm_su  vdd      {1meg*rfac}                              $ 0.7 uA at most
Nn_sd_scgm scgm_su  scgm_gn  vss      vss  nmos_lvt nfin=4  l=42n       $ releases at a third of the running current
Nn_su_scgm scgm_gp  scgm_su  vss      vss  nmos_lvt nfin=2  l=42n       $ pulls the slow gate node down, 100 ns

* ===========================================================================
* Wire load
* ===========================================================================
Cw_ptat_gn  ptat_gn  vss {cwire*cfac}  $ wire load
Cw_ptat_gp  ptat_gp  vss {cwire*cfac}  $ wire load
Cw_ptat_src ptat_src vss {cwire*cfac}  $ wire load
Cw_ptat_su  ptat_su  vss {cwire*cfac}  $ wire load
Cw_ctat_gn  ctat_gn  vss {cwire*cfac}  $ wire load
Cw_ctat_dn  ctat_dn  vss {cwire*cfac}  $ wire load
Cw_ctat_gp  ctat_gp  vss {cwire*cfac}  $ wire load
Cw_ctat_su  ctat_su  vss {cwire*cfac}  $ wire load
Cw_vbp      vbp      vss {cwire*cfac}  $ wire load
Cw_scgm_gn  scgm_gn  vss {cwire*cfac}  $ wire load
Cw_scgm_gp  scgm_gp  vss {cwire*cfac}  $ wire load
Cw_scgm_src scgm_src vss {cwire*cfac}  $ wire load
Cw_scgm_cap scgm_cap vss {cwire*cfac}  $ wire load
Cw_scgm_su  scgm_su  vss {cwire*cfac}  $ wire load
Cw_refb     refb     vss {cwire*cfac}  $ wire load
Cw_nor1_m   nor1_m   vss {cwire*cfac}  $ wire load
Cw_nor2_m   nor2_m   vss {cwire*cfac}  $ wire load
Cw_phase1   phase1   vss {cwire*cfac}  $ wire load
Cw_phase2   phase2   vss {cwire*cfac}  $ wire load
Cw_phase1m  phase1m  vss {cwire*cfac}  $ wire load
Cw_phase2m  phase2m  vss {cwire*cfac}  $ wire load
Cw_phase1d  phase1d  vss {cwire*cfac}  $ wire load
Cw_phase2d  phase2d  vss {cwire*cfac}  $ wire load
Cw_pump_gp  pump_gp  vss {cwire*cfac}  $ wire load
Cw_copy_mid copy_mid vss {cwire*cfac}  $ wire load
Cw_bank_mid bank_mid vss {cwire*cfac}  $ wire load
Cw_bank0_m  bank0_m  vss {cwire*cfac}  $ wire load
Cw_bank1_m  bank1_m  vss {cwire*cfac}  $ wire load
Cw_bank2_m  bank2_m  vss {cwire*cfac}  $ wire load
Cw_out_p_m  out_p_m  vss {cwire*cfac}  $ wire load
Cw_out_i_m  out_i_m  vss {cwire*cfac}  $ wire load
Cw_bank0    bank0    vss {cwire*cfac}  $ wire load
Cw_bank1    bank1    vss {cwire*cfac}  $ wire load
Cw_bank2    bank2    vss {cwire*cfac}  $ wire load
Cw_nselb0   nselb0   vss {cwire*cfac}  $ wire load
Cw_nselb1   nselb1   vss {cwire*cfac}  $ wire load
Cw_nselb2   nselb2   vss {cwire*cfac}  $ wire load
Cw_ibias_p  ibias_p  vss {cwire*cfac}  $ wire load
Cw_ibias_i  ibias_i  vss {cwire*cfac}  $ wire load

.ends bias
