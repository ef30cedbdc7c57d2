* ---------------------------------------------------------------------------
* wincomp.sp : clocked window comparator on vi
* ---------------------------------------------------------------------------
.subckt wincomp vi clk vi_hi vi_lo vdd vss

* ===========================================================================
* Threshold ladder
* ===========================================================================
* Taps at 0.22 and 0.48 V for vdd = 0.7 V, ratiometric to vdd.
Rladder_top vdd      th_hi    {220k*rfac}                 $ 1 uA ladder, 0.7 uW
Rladder_mid th_hi    th_lo    {260k*rfac}                 $ 0.26 V between the taps
Rladder_bot th_lo    vss      {220k*rfac}                 $ 0.22 V at the lower tap
Cth_hi      th_hi    vss      {100f*cfac}                 $ swallows the comparator kickback
Cth_lo      th_lo    vss      {100f*cfac}                 $ swallows the comparator kickback

* ===========================================================================
* Clock
* ===========================================================================
* Both comparators precharge while clk is high and decide at its falling edge.
Np_clkb    clkb     clk      vdd       vdd  pmos_lvt  nfin=2 l=21n  $ drives the tails in 10 ps
Nn_clkb    clkb     clk      vss       vss  nmos_lvt  nfin=2 l=21n  $ drives the tails in 10 ps

* ===========================================================================
* Upper comparator
* ===========================================================================
Nn_hi_tail   hi_tail  clkb     vss       vss  nmos_lvt  nfin=4 l=21n  $ fires the pair within 20 ps of clk falling
Nn_hi_in_a   hi_xa    vi       hi_tail  vss  nmos_slvt nfin=4 l=42n  $ slvt keeps gain at a 0.22 V input, 42n for offset
Nn_hi_in_b   hi_xb    th_hi    hi_tail  vss  nmos_slvt nfin=4 l=42n  $ matched to Nn_hi_in_a
Nn_hi_lat_a  hi_oa    hi_ob  hi_xa    vss  nmos_lvt  nfin=2 l=21n  $ regeneration, twice the precharge strength
Nn_hi_lat_b  hi_ob    hi_oa  hi_xb    vss  nmos_lvt  nfin=2 l=21n  $ matched to Nn_hi_lat_a
Np_hi_lat_a  hi_oa    hi_ob  vdd       vdd  pmos_lvt  nfin=2 l=21n  $ restores the losing side to vdd
Np_hi_lat_b  hi_ob    hi_oa  vdd       vdd  pmos_lvt  nfin=2 l=21n  $ matched to Np_hi_lat_a
Np_hi_pre_a  hi_oa    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ precharge in the 2 ns clk-high half
Np_hi_pre_b  hi_ob    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_hi_pre_a
Np_hi_pre_xa hi_xa    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ clears the pair drains to avoid memory
Np_hi_pre_xb hi_xb    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_hi_pre_xa

Np_hi_sr_a1   vi_hi      hi_oa  vdd       vdd  pmos_lvt  nfin=1 l=21n  $ minimum NAND, drives a few fF of logic
Np_hi_sr_a2   vi_hi      hi_qb    vdd       vdd  pmos_lvt  nfin=1 l=21n  $ minimum NAND, drives a few fF of logic
Nn_hi_sr_a1   vi_hi      hi_oa  hi_sa    vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Nn_hi_sr_a2   hi_sa    hi_qb    vss       vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Np_hi_sr_b1   hi_qb      hi_ob  vdd       vdd  pmos_lvt  nfin=1 l=21n  $ minimum NAND, drives a few fF of logic
Np_hi_sr_b2   hi_qb      vi_hi    vdd       vdd  pmos_lvt  nfin=1 l=21n  $ minimum NAND, drives a few fF of logic
Nn_hi_sr_b1   hi_qb      hi_ob  hi_sb    vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Nn_hi_sr_b2   hi_sb    vi_hi    vss       vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width

* ===========================================================================
* Lower comparator
* ===========================================================================
Nn_lo_tail   lo_tail  clkb     vss       vss  nmos_lvt  nfin=4 l=21n  $ as in the first comparator
Nn_lo_in_a   lo_xa    th_lo    lo_tail  vss  nmos_slvt nfin=4 l=42n  $ as in the first comparator
Nn_lo_in_b   lo_xb    vi       lo_tail  vss  nmos_slvt nfin=4 l=42n  $ matched to Nn_lo_in_a
Nn_lo_lat_a  lo_oa    lo_ob  lo_xa    vss  nmos_lvt  nfin=2 l=21n  $ as in the first comparator
Nn_lo_lat_b  lo_ob    lo_oa  lo_xb    vss  nmos_lvt  nfin=2 l=21n  $ matched to Nn_lo_lat_a
Np_lo_lat_a  lo_oa    lo_ob  vdd       vdd  pmos_lvt  nfin=2 l=21n  $ as in the first comparator
Np_lo_lat_b  lo_ob    lo_oa  vdd       vdd  pmos_lvt  nfin=2 l=21n  $ matched to Np_lo_lat_a
Np_lo_pre_a  lo_oa    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the first comparator
Np_lo_pre_b  lo_ob    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_lo_pre_a
Np_lo_pre_xa lo_xa    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the first comparator
Np_lo_pre_xb lo_xb    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_lo_pre_xa

Np_lo_sr_a1   vi_lo      lo_oa  vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the first latch
Np_lo_sr_a2   vi_lo      lo_qb    vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the first latch
Nn_lo_sr_a1   vi_lo      lo_oa  lo_sa    vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Nn_lo_sr_a2   lo_sa    lo_qb    vss       vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Np_lo_sr_b1   lo_qb      lo_ob  vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the first latch
Np_lo_sr_b2   lo_qb      vi_lo    vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the first latch
Nn_lo_sr_b1   lo_qb      lo_ob  lo_sb    vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Nn_lo_sr_b2   lo_sb    vi_lo    vss       vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width

* ===========================================================================
* Wire load
* ===========================================================================
Cw_th_hi      th_hi      vss {cwire*cfac}
Cw_th_lo      th_lo      vss {cwire*cfac}
Cw_clkb       clkb       vss {cwire*cfac}
Cw_hi_tail    hi_tail    vss {cwire*cfac}
Cw_hi_xa      hi_xa      vss {cwire*cfac}
Cw_hi_xb      hi_xb      vss {cwire*cfac}
Cw_hi_oa      hi_oa      vss {cwire*cfac}
Cw_hi_ob      hi_ob      vss {cwire*cfac}
Cw_hi_sa      hi_sa      vss {cwire*cfac}
Cw_hi_sb      hi_sb      vss {cwire*cfac}
Cw_lo_tail    lo_tail    vss {cwire*cfac}
Cw_lo_xa      lo_xa      vss {cwire*cfac}
Cw_lo_xb      lo_xb      vss {cwire*cfac}
Cw_lo_oa      lo_oa      vss {cwire*cfac}
Cw_lo_ob      lo_ob      vss {cwire*cfac}
Cw_lo_sa      lo_sa      vss {cwire*cfac}
Cw_lo_sb      lo_sb      vss {cwire*cfac}
Cw_hi_qb      hi_qb      vss {cwire*cfac}
Cw_lo_qb      lo_qb      vss {cwire*cfac}
Cw_vi_hi      vi_hi      vss {cwire*cfac}
Cw_vi_lo      vi_lo      vss {cwire*cfac}

.ends wincomp
