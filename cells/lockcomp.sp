* ---------------------------------------------------------------------------
* lockcomp.sp : clocked window comparator on vp_p - vp_n
* ---------------------------------------------------------------------------
.subckt lockcomp vp_p vp_n clk ph_err vdd vss

* ===========================================================================
* Threshold ladder
* ===========================================================================
* The two taps sit near the vp common mode and differ by the threshold, so
* the vp pair and the reference pair share one operating point.
Rladder_top vdd      ref_hi   {10k*rfac}                  $ top tap 10 mV under vdd, near the vp common mode
Rladder_mid ref_hi   ref_lo   {19k*rfac}                  $ sets the threshold at 1 uA
Rladder_bot ref_lo   vss      {671k*rfac}                $ 1 uA ladder, 0.7 uW
Cref_hi     ref_hi   vss      {100f*cfac}                 $ swallows the comparator kickback
Cref_lo     ref_lo   vss      {100f*cfac}                 $ swallows the comparator kickback

* ===========================================================================
* Clock
* ===========================================================================
Np_clkb    clkb     clk      vdd       vdd  pmos_lvt  nfin=2 l=21n  $ drives the tails in 10 ps
Nn_clkb    clkb     clk      vss       vss  nmos_lvt  nfin=2 l=21n  $ drives the tails in 10 ps

* ===========================================================================
* Positive comparator
* ===========================================================================
* pos_q is high when vp_p - vp_n exceeds ref_hi - ref_lo.
Nn_pos_tail   pos_tail  clkb     vss       vss  nmos_lvt  nfin=4 l=21n  $ fires the pair within 20 ps of clk falling
Nn_pos_in_a   pos_xa    vp_p     pos_tail  vss  nmos_slvt nfin=1 l=42n  $ one fin keeps the kickback onto the 25 fF CH small
Nn_pos_in_b   pos_xb    vp_n     pos_tail  vss  nmos_slvt nfin=1 l=42n  $ matched to Nn_pos_in_a
Nn_pos_ref_a  pos_xa    ref_lo   pos_tail  vss  nmos_slvt nfin=1 l=42n  $ reference pair, same size and bias as the vp pair
Nn_pos_ref_b  pos_xb    ref_hi   pos_tail  vss  nmos_slvt nfin=1 l=42n  $ matched to Nn_pos_ref_a
Nn_pos_lat_a  pos_oa    pos_ob  pos_xa    vss  nmos_lvt  nfin=2 l=21n  $ regeneration, twice the precharge strength
Nn_pos_lat_b  pos_ob    pos_oa  pos_xb    vss  nmos_lvt  nfin=2 l=21n  $ matched to Nn_pos_lat_a
Np_pos_lat_a  pos_oa    pos_ob  vdd       vdd  pmos_lvt  nfin=2 l=21n  $ restores the losing side to vdd
Np_pos_lat_b  pos_ob    pos_oa  vdd       vdd  pmos_lvt  nfin=2 l=21n  $ matched to Np_pos_lat_a
Np_pos_pre_a  pos_oa    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ precharge in the 2 ns clk-high half
Np_pos_pre_b  pos_ob    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_pos_pre_a
Np_pos_pre_xa pos_xa    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ clears the pair drains to avoid memory
Np_pos_pre_xb pos_xb    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_pos_pre_xa

Np_pos_sr_a1   pos_q      pos_oa  vdd       vdd  pmos_lvt  nfin=1 l=21n  $ minimum NAND, drives a few fF of logic
Np_pos_sr_a2   pos_q      pos_qb   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ minimum NAND, drives a few fF of logic
Nn_pos_sr_a1   pos_q      pos_oa  pos_sa    vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Nn_pos_sr_a2   pos_sa    pos_qb   vss       vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Np_pos_sr_b1   pos_qb     pos_ob  vdd       vdd  pmos_lvt  nfin=1 l=21n  $ minimum NAND, drives a few fF of logic
Np_pos_sr_b2   pos_qb     pos_q    vdd       vdd  pmos_lvt  nfin=1 l=21n  $ minimum NAND, drives a few fF of logic
Nn_pos_sr_b1   pos_qb     pos_ob  pos_sb    vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Nn_pos_sr_b2   pos_sb    pos_q    vss       vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width

* ===========================================================================
* Negative comparator
* ===========================================================================
Nn_neg_tail   neg_tail  clkb     vss       vss  nmos_lvt  nfin=4 l=21n  $ as in the first comparator
Nn_neg_in_a   neg_xa    vp_n     neg_tail  vss  nmos_slvt nfin=1 l=42n  $ as in the first comparator
Nn_neg_in_b   neg_xb    vp_p     neg_tail  vss  nmos_slvt nfin=1 l=42n  $ matched to Nn_neg_in_a
Nn_neg_ref_a  neg_xa    ref_lo   neg_tail  vss  nmos_slvt nfin=1 l=42n  $ as in the first comparator
Nn_neg_ref_b  neg_xb    ref_hi   neg_tail  vss  nmos_slvt nfin=1 l=42n  $ matched to Nn_neg_ref_a
Nn_neg_lat_a  neg_oa    neg_ob  neg_xa    vss  nmos_lvt  nfin=2 l=21n  $ as in the first comparator
Nn_neg_lat_b  neg_ob    neg_oa  neg_xb    vss  nmos_lvt  nfin=2 l=21n  $ matched to Nn_neg_lat_a
Np_neg_lat_a  neg_oa    neg_ob  vdd       vdd  pmos_lvt  nfin=2 l=21n  $ as in the first comparator
Np_neg_lat_b  neg_ob    neg_oa  vdd       vdd  pmos_lvt  nfin=2 l=21n  $ matched to Np_neg_lat_a
Np_neg_pre_a  neg_oa    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the first comparator
Np_neg_pre_b  neg_ob    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_neg_pre_a
Np_neg_pre_xa neg_xa    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the first comparator
Np_neg_pre_xb neg_xb    clkb     vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_neg_pre_xa

Np_neg_sr_a1   neg_q      neg_oa  vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the first latch
Np_neg_sr_a2   neg_q      neg_qb   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the first latch
Nn_neg_sr_a1   neg_q      neg_oa  neg_sa    vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Nn_neg_sr_a2   neg_sa    neg_qb   vss       vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Np_neg_sr_b1   neg_qb     neg_ob  vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the first latch
Np_neg_sr_b2   neg_qb     neg_q    vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the first latch
Nn_neg_sr_b1   neg_qb     neg_ob  neg_sb    vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Nn_neg_sr_b2   neg_sb    neg_q    vss       vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width

* ===========================================================================
* Output
* ===========================================================================
Np_err_a   ph_err   pos_qb   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ NAND of the inverted decisions is their OR
Np_err_b   ph_err   neg_qb   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ minimum
Nn_err_a   ph_err   pos_qb   err_s     vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Nn_err_b   err_s    neg_qb   vss       vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width

* ===========================================================================
* Wire load
* ===========================================================================
Cw_ref_hi     ref_hi     vss {cwire*cfac}
Cw_ref_lo     ref_lo     vss {cwire*cfac}
Cw_clkb       clkb       vss {cwire*cfac}
Cw_pos_tail   pos_tail   vss {cwire*cfac}
Cw_pos_xa     pos_xa     vss {cwire*cfac}
Cw_pos_xb     pos_xb     vss {cwire*cfac}
Cw_pos_oa     pos_oa     vss {cwire*cfac}
Cw_pos_ob     pos_ob     vss {cwire*cfac}
Cw_pos_sa     pos_sa     vss {cwire*cfac}
Cw_pos_sb     pos_sb     vss {cwire*cfac}
Cw_neg_tail   neg_tail   vss {cwire*cfac}
Cw_neg_xa     neg_xa     vss {cwire*cfac}
Cw_neg_xb     neg_xb     vss {cwire*cfac}
Cw_neg_oa     neg_oa     vss {cwire*cfac}
Cw_neg_ob     neg_ob     vss {cwire*cfac}
Cw_neg_sa     neg_sa     vss {cwire*cfac}
Cw_neg_sb     neg_sb     vss {cwire*cfac}
Cw_pos_q      pos_q      vss {cwire*cfac}
Cw_pos_qb     pos_qb     vss {cwire*cfac}
Cw_neg_q      neg_q      vss {cwire*cfac}
Cw_neg_qb     neg_qb     vss {cwire*cfac}
Cw_err_s      err_s      vss {cwire*cfac}
Cw_ph_err     ph_err     vss {cwire*cfac}

.ends lockcomp
