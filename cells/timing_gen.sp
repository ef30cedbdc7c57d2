* ---------------------------------------------------------------------------
* timing_gen.sp : reset, pulse and hold phases from the reference
* ---------------------------------------------------------------------------
.subckt timing_gen ref loop_en rst pul hold vdd vss

* ===========================================================================
* Pulse phase
* ===========================================================================
* pul is ref's low half gated by loop_en, so its width is the reference's own.
Np_rb     refb     ref      vdd   vdd  pmos_lvt nfin=1  l=21n  $ minimum, FO2 (inverter_tt 3.6 ps)
Nn_rb     refb     ref      vss   vss  nmos_lvt nfin=1  l=21n  $ minimum
Np_pul_a  pul_n    refb     vdd   vdd  pmos_lvt nfin=1  l=21n  $ NAND pull-up, minimum
Np_pul_b  pul_n    loop_en  vdd   vdd  pmos_lvt nfin=1  l=21n  $ NAND pull-up, minimum
Nn_pul_a  pul_n    refb     pul_m vss  nmos_lvt nfin=2  l=21n  $ stacked pull-down, 2x to balance the NAND
Nn_pul_b  pul_m    loop_en  vss   vss  nmos_lvt nfin=2  l=21n  $ stacked pull-down, 2x to balance the NAND
Np_pul_o  pul      pul_n    vdd   vdd  pmos_lvt nfin=3  l=21n  $ drives the pump gating, about 3 fF
Nn_pul_o  pul      pul_n    vss   vss  nmos_lvt nfin=3  l=21n  $ matched to Np_pul_o

* ===========================================================================
* Gap after pul
* ===========================================================================
* RC gap of about 20 ps so that hold rises only after pul has fallen. Each RC
* node loads an ideal resistor with a MOS capacitor, so the delay follows
* rfac and the process but not cfac.
Np_ga     ga       ref      vdd   vdd  pmos_lvt nfin=1  l=21n  $ minimum
Nn_ga     ga       ref      vss   vss  nmos_lvt nfin=1  l=21n  $ minimum
Rgap_a    ga       ga_rc    {20k*rfac}                         $ 20k into 1.6 fF, 20 ps
Nc_ga     vss      ga_rc    vss   vss  nmos_lvt nfin=16 l=42n  $ MOS capacitor, 0.1 fF/fin on (gmid_tt cgg)
Np_gb     ref_d0   ga_rc    vdd   vdd  pmos_lvt nfin=1  l=21n  $ squares the RC edge
Nn_gb     ref_d0   ga_rc    vss   vss  nmos_lvt nfin=1  l=21n  $ squares the RC edge

* ===========================================================================
* Hold pulse
* ===========================================================================
Np_ha     ha       ref_d0   vdd   vdd  pmos_lvt nfin=1  l=21n  $ minimum
Nn_ha     ha       ref_d0   vss   vss  nmos_lvt nfin=1  l=21n  $ minimum
Rhold     ha       ha_rc    {150k*rfac}                        $ 150k into 2.5 fF, about 0.35 ns
Nc_ha     vss      ha_rc    vss   vss  nmos_lvt nfin=24 l=42n  $ MOS capacitor, 0.1 fF/fin on (gmid_tt cgg)
Np_hb     ref_d1   ha_rc    vdd   vdd  pmos_lvt nfin=1  l=21n  $ squares the RC edge
Nn_hb     ref_d1   ha_rc    vss   vss  nmos_lvt nfin=1  l=21n  $ squares the RC edge
Np_hc     ref_d1b  ref_d1   vdd   vdd  pmos_lvt nfin=1  l=21n  $ minimum
Nn_hc     ref_d1b  ref_d1   vss   vss  nmos_lvt nfin=1  l=21n  $ minimum
Np_hold_a hold_n   ref_d0   vdd   vdd  pmos_lvt nfin=1  l=21n  $ NAND pull-up, minimum
Np_hold_b hold_n   ref_d1b  vdd   vdd  pmos_lvt nfin=1  l=21n  $ NAND pull-up, minimum
Nn_hold_a hold_n   ref_d0   hold_m vss nmos_lvt nfin=2  l=21n  $ stacked pull-down, 2x to balance the NAND
Nn_hold_b hold_m   ref_d1b  vss   vss  nmos_lvt nfin=2  l=21n  $ stacked pull-down, 2x to balance the NAND
Np_hold_o hold     hold_n   vdd   vdd  pmos_lvt nfin=3  l=21n  $ drives the filter's hold switches, about 3 fF
Nn_hold_o hold     hold_n   vss   vss  nmos_lvt nfin=3  l=21n  $ matched to Np_hold_o

* ===========================================================================
* Gap after hold
* ===========================================================================
Np_gc     gc       ref_d1   vdd   vdd  pmos_lvt nfin=1  l=21n  $ minimum
Nn_gc     gc       ref_d1   vss   vss  nmos_lvt nfin=1  l=21n  $ minimum
Rgap_b    gc       gc_rc    {20k*rfac}                         $ 20k into 1.6 fF, 20 ps
Nc_gc     vss      gc_rc    vss   vss  nmos_lvt nfin=16 l=42n  $ MOS capacitor, same as Nc_ga
Np_gd     ref_d2   gc_rc    vdd   vdd  pmos_lvt nfin=1  l=21n  $ squares the RC edge
Nn_gd     ref_d2   gc_rc    vss   vss  nmos_lvt nfin=1  l=21n  $ squares the RC edge

* ===========================================================================
* Reset pulse
* ===========================================================================
Np_ra     ra       ref_d2   vdd   vdd  pmos_lvt nfin=1  l=21n  $ minimum
Nn_ra     ra       ref_d2   vss   vss  nmos_lvt nfin=1  l=21n  $ minimum
Rrst      ra       ra_rc    {170k*rfac}                        $ 170k into 3.6 fF, about 0.5 ns
Nc_ra     vss      ra_rc    vss   vss  nmos_lvt nfin=36 l=42n  $ MOS capacitor, 0.1 fF/fin on (gmid_tt cgg)
Np_rb2    ref_d3   ra_rc    vdd   vdd  pmos_lvt nfin=1  l=21n  $ squares the RC edge
Nn_rb2    ref_d3   ra_rc    vss   vss  nmos_lvt nfin=1  l=21n  $ squares the RC edge
Np_rc     ref_d3b  ref_d3   vdd   vdd  pmos_lvt nfin=1  l=21n  $ minimum
Nn_rc     ref_d3b  ref_d3   vss   vss  nmos_lvt nfin=1  l=21n  $ minimum
Np_rst_a  rst_n    ref_d2   vdd   vdd  pmos_lvt nfin=1  l=21n  $ NAND pull-up, minimum
Np_rst_b  rst_n    ref_d3b  vdd   vdd  pmos_lvt nfin=1  l=21n  $ NAND pull-up, minimum
Nn_rst_a  rst_n    ref_d2   rst_m vss  nmos_lvt nfin=2  l=21n  $ stacked pull-down, 2x to balance the NAND
Nn_rst_b  rst_m    ref_d3b  vss   vss  nmos_lvt nfin=2  l=21n  $ stacked pull-down, 2x to balance the NAND
Np_rst_o  rst      rst_n    vdd   vdd  pmos_lvt nfin=3  l=21n  $ drives the filter's precharge switches, about 3 fF
Nn_rst_o  rst      rst_n    vss   vss  nmos_lvt nfin=3  l=21n  $ matched to Np_rst_o

* ===========================================================================
* Wire load
* ===========================================================================
Cw_refb    refb    vss {cwire*cfac}
Cw_pul_n   pul_n   vss {cwire*cfac}
Cw_pul_m   pul_m   vss {cwire*cfac}
Cw_pul     pul     vss {cwire*cfac}
Cw_ga      ga      vss {cwire*cfac}
Cw_ga_rc   ga_rc   vss {cwire*cfac}
Cw_ref_d0  ref_d0  vss {cwire*cfac}
Cw_ha      ha      vss {cwire*cfac}
Cw_ha_rc   ha_rc   vss {cwire*cfac}
Cw_ref_d1  ref_d1  vss {cwire*cfac}
Cw_ref_d1b ref_d1b vss {cwire*cfac}
Cw_hold_n  hold_n  vss {cwire*cfac}
Cw_hold_m  hold_m  vss {cwire*cfac}
Cw_hold    hold    vss {cwire*cfac}
Cw_gc      gc      vss {cwire*cfac}
Cw_gc_rc   gc_rc   vss {cwire*cfac}
Cw_ref_d2  ref_d2  vss {cwire*cfac}
Cw_ra      ra      vss {cwire*cfac}
Cw_ra_rc   ra_rc   vss {cwire*cfac}
Cw_ref_d3  ref_d3  vss {cwire*cfac}
Cw_ref_d3b ref_d3b vss {cwire*cfac}
Cw_rst_n   rst_n   vss {cwire*cfac}
Cw_rst_m   rst_m   vss {cwire*cfac}
Cw_rst     rst     vss {cwire*cfac}

.ends timing_gen
