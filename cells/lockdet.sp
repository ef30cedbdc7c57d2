* ---------------------------------------------------------------------------
* lockdet.sp : eighth-period phase error flag from two replica samplers
* ---------------------------------------------------------------------------
.subckt lockdet vq_p vq_n vr_p vr_n gate_p ph_err vdd vss

* ===========================================================================
* Samplers
* ===========================================================================
* Each replica isobuf must see the main sampler's load, so that both slew the
* same triangle and cross zero at the same delay after their inputs. Smaller
* switches with the rest of the load behind a resistor left the turns 5.5
* degrees late at ss, because the resistor does not follow the switch over
* corners (lockdet-replica-load.md). The switches therefore copy sspd, and only
* the feedthrough dummies are left out, since the injected charge is common
* mode and only the sign of the held difference is used.
Nn_sq_p   vq_p     gate_p   sq_p   vss  nmos_lvt  nfin=8  l=21n  $ as sspd Nn_sw_p, 700 Ohm at the boosted gate
Nn_sq_n   vq_n     gate_p   sq_n   vss  nmos_lvt  nfin=8  l=21n  $ matched to Nn_sq_p
Nn_sr_p   vr_p     gate_p   sr_p   vss  nmos_lvt  nfin=8  l=21n  $ matched to Nn_sq_p
Nn_sr_n   vr_n     gate_p   sr_n   vss  nmos_lvt  nfin=8  l=21n  $ matched to Nn_sq_p
Ch_q_p    sq_p     vss      {20.3f*cfac}                       $ sspd's 16 fF with the pump gates, dummy and wire
Ch_q_n    sq_n     vss      {20.3f*cfac}                       $ matched to Ch_q_p
Ch_r_p    sr_p     vss      {20.3f*cfac}                       $ matched to Ch_q_p
Ch_r_n    sr_n     vss      {20.3f*cfac}                       $ matched to Ch_q_p

* ===========================================================================
* Clock
* ===========================================================================
* The comparators take their clock from gate_p itself, so they fire only after
* the switches have opened. The held samples still move for about 5 ps after
* gate_p passes vdd/2, so two slow stages hold the clock back by about 30 ps.
* gate_p reaches vdd + 0.28 V, which leaves the first PMOS reverse biased by
* 0.28 V while the samplers track.
Np_ck1    ck1      gate_p   vdd    vdd  pmos_lvt  nfin=1  l=21n  $ minimum load on gate_p, about 0.1 fF
Nn_ck1    ck1      gate_p   vss    vss  nmos_lvt  nfin=1  l=21n  $ minimum load on gate_p
Np_ck2    ck2      ck1      vdd    vdd  pmos_lvt  nfin=1  l=42n  $ slow stage, about 13 kOhm into Cck2
Nn_ck2    ck2      ck1      vss    vss  nmos_lvt  nfin=1  l=42n  $ matched to Np_ck2
Np_ck3    ck3      ck2      vdd    vdd  pmos_lvt  nfin=1  l=42n  $ slow stage, about 13 kOhm into Cck3
Nn_ck3    ck3      ck2      vss    vss  nmos_lvt  nfin=1  l=42n  $ matched to Np_ck3
Cck2      ck2      vss      {1f*cfac}                          $ about 13 ps with Np_ck2 or Nn_ck2
Cck3      ck3      vss      {1f*cfac}                          $ about 13 ps with Np_ck3 or Nn_ck3
Np_ck4    ck4      ck3      vdd    vdd  pmos_lvt  nfin=2  l=21n  $ restores the edge, FO2 (inverter_tt 3.6 ps)
Nn_ck4    ck4      ck3      vss    vss  nmos_lvt  nfin=2  l=21n  $ matched to Np_ck4
Np_clk    clk      ck4      vdd    vdd  pmos_lvt  nfin=4  l=21n  $ 8 tail and 8 precharge fins, about 1 fF
Nn_clk    clk      ck4      vss    vss  nmos_lvt  nfin=4  l=21n  $ matched to Np_clk

* ===========================================================================
* Comparator on the late pair
* ===========================================================================
* pos_q is set when sq_p is above sq_n, which the ph1 - ph5 sample reaches
* once the phase error passes plus one eighth of a period.
Nn_pos_tail   pos_tail  clk      vss       vss  nmos_lvt  nfin=4 l=21n  $ fires the pair within 20 ps of clk rising
Nn_pos_in_a   pos_xa    sq_p     pos_tail  vss  nmos_slvt nfin=2 l=42n  $ gm/ID near 12 at 0.3 V common mode (gmid_tt), 0.12 fF gate
Nn_pos_in_b   pos_xb    sq_n     pos_tail  vss  nmos_slvt nfin=2 l=42n  $ matched to Nn_pos_in_a
Nn_pos_lat_a  pos_oa    pos_ob   pos_xa    vss  nmos_lvt  nfin=2 l=21n  $ regeneration, twice the precharge strength
Nn_pos_lat_b  pos_ob    pos_oa   pos_xb    vss  nmos_lvt  nfin=2 l=21n  $ matched to Nn_pos_lat_a
Np_pos_lat_a  pos_oa    pos_ob   vdd       vdd  pmos_lvt  nfin=2 l=21n  $ restores the losing side to vdd
Np_pos_lat_b  pos_ob    pos_oa   vdd       vdd  pmos_lvt  nfin=2 l=21n  $ matched to Np_pos_lat_a
Np_pos_pre_a  pos_oa    clk      vdd       vdd  pmos_lvt  nfin=1 l=21n  $ precharge while the samplers track
Np_pos_pre_b  pos_ob    clk      vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_pos_pre_a
Np_pos_pre_xa pos_xa    clk      vdd       vdd  pmos_lvt  nfin=1 l=21n  $ clears the pair drains to avoid memory
Np_pos_pre_xb pos_xb    clk      vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_pos_pre_xa

* The NAND latch loads oa and ob differently with the state it holds, which
* gave the comparator a hysteresis above 6 mV at ff (lockdet-latch-hysteresis.md).
* The inverters put one load on both outputs whatever the state.
Np_pos_ia    pos_ia    pos_oa   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ same load on both outputs in every latch state
Nn_pos_ia    pos_ia    pos_oa   vss       vss  nmos_lvt  nfin=1 l=21n  $ minimum
Np_pos_ib    pos_ib    pos_ob   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_pos_ia
Nn_pos_ib    pos_ib    pos_ob   vss       vss  nmos_lvt  nfin=1 l=21n  $ matched to Nn_pos_ia
Np_pos_ba    pos_ba    pos_ia   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ restores the polarity for the NAND latch
Nn_pos_ba    pos_ba    pos_ia   vss       vss  nmos_lvt  nfin=1 l=21n  $ minimum
Np_pos_bb    pos_bb    pos_ib   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_pos_ba
Nn_pos_bb    pos_bb    pos_ib   vss       vss  nmos_lvt  nfin=1 l=21n  $ matched to Nn_pos_ba

Np_pos_sr_a1  pos_q     pos_ba   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ NAND latch, holds the decision through precharge
Np_pos_sr_a2  pos_q     pos_qb   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ minimum
Nn_pos_sr_a1  pos_q     pos_ba   pos_sa    vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Nn_pos_sr_a2  pos_sa    pos_qb   vss       vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Np_pos_sr_b1  pos_qb    pos_bb   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ minimum
Np_pos_sr_b2  pos_qb    pos_q    vdd       vdd  pmos_lvt  nfin=1 l=21n  $ minimum
Nn_pos_sr_b1  pos_qb    pos_bb   pos_sb    vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Nn_pos_sr_b2  pos_sb    pos_q    vss       vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width

* ===========================================================================
* Comparator on the early pair
* ===========================================================================
* neg_q is set when sr_n is above sr_p, which the ph7 - ph3 sample reaches
* once the phase error passes minus one eighth of a period.
Nn_neg_tail   neg_tail  clk      vss       vss  nmos_lvt  nfin=4 l=21n  $ as in the late comparator
Nn_neg_in_a   neg_xa    sr_n     neg_tail  vss  nmos_slvt nfin=2 l=42n  $ as in the late comparator
Nn_neg_in_b   neg_xb    sr_p     neg_tail  vss  nmos_slvt nfin=2 l=42n  $ matched to Nn_neg_in_a
Nn_neg_lat_a  neg_oa    neg_ob   neg_xa    vss  nmos_lvt  nfin=2 l=21n  $ as in the late comparator
Nn_neg_lat_b  neg_ob    neg_oa   neg_xb    vss  nmos_lvt  nfin=2 l=21n  $ matched to Nn_neg_lat_a
Np_neg_lat_a  neg_oa    neg_ob   vdd       vdd  pmos_lvt  nfin=2 l=21n  $ as in the late comparator
Np_neg_lat_b  neg_ob    neg_oa   vdd       vdd  pmos_lvt  nfin=2 l=21n  $ matched to Np_neg_lat_a
Np_neg_pre_a  neg_oa    clk      vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the late comparator
Np_neg_pre_b  neg_ob    clk      vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_neg_pre_a
Np_neg_pre_xa neg_xa    clk      vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the late comparator
Np_neg_pre_xb neg_xb    clk      vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_neg_pre_xa

Np_neg_ia    neg_ia    neg_oa   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the late buffers
Nn_neg_ia    neg_ia    neg_oa   vss       vss  nmos_lvt  nfin=1 l=21n  $ as in the late buffers
Np_neg_ib    neg_ib    neg_ob   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_neg_ia
Nn_neg_ib    neg_ib    neg_ob   vss       vss  nmos_lvt  nfin=1 l=21n  $ matched to Nn_neg_ia
Np_neg_ba    neg_ba    neg_ia   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the late buffers
Nn_neg_ba    neg_ba    neg_ia   vss       vss  nmos_lvt  nfin=1 l=21n  $ as in the late buffers
Np_neg_bb    neg_bb    neg_ib   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ matched to Np_neg_ba
Nn_neg_bb    neg_bb    neg_ib   vss       vss  nmos_lvt  nfin=1 l=21n  $ matched to Nn_neg_ba

Np_neg_sr_a1  neg_q     neg_ba   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the late latch
Np_neg_sr_a2  neg_q     neg_qb   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the late latch
Nn_neg_sr_a1  neg_q     neg_ba   neg_sa    vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Nn_neg_sr_a2  neg_sa    neg_qb   vss       vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Np_neg_sr_b1  neg_qb    neg_bb   vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the late latch
Np_neg_sr_b2  neg_qb    neg_q    vdd       vdd  pmos_lvt  nfin=1 l=21n  $ as in the late latch
Nn_neg_sr_b1  neg_qb    neg_bb   neg_sb    vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width
Nn_neg_sr_b2  neg_sb    neg_q    vss       vss  nmos_lvt  nfin=2 l=21n  $ two in series, twice the width

* ===========================================================================
* Output
* ===========================================================================
Np_err_a  ph_err    pos_qb   vdd       vdd  pmos_lvt  nfin=2 l=21n  $ NAND of the inverted decisions is their OR
Np_err_b  ph_err    neg_qb   vdd       vdd  pmos_lvt  nfin=2 l=21n  $ drives a logic input and its route, a few fF
Nn_err_a  ph_err    pos_qb   err_s     vss  nmos_lvt  nfin=4 l=21n  $ two in series, twice the width
Nn_err_b  err_s     neg_qb   vss       vss  nmos_lvt  nfin=4 l=21n  $ two in series, twice the width

* ===========================================================================
* Wire load
* ===========================================================================
Cw_sq_p     sq_p      vss {cwire*cfac}
Cw_sq_n     sq_n      vss {cwire*cfac}
Cw_sr_p     sr_p      vss {cwire*cfac}
Cw_sr_n     sr_n      vss {cwire*cfac}
Cw_ck1      ck1       vss {cwire*cfac}
Cw_ck2      ck2       vss {cwire*cfac}
Cw_ck3      ck3       vss {cwire*cfac}
Cw_ck4      ck4       vss {cwire*cfac}
Cw_clk      clk       vss {cwire*cfac}
Cw_pos_tail pos_tail  vss {cwire*cfac}
Cw_pos_xa   pos_xa    vss {cwire*cfac}
Cw_pos_xb   pos_xb    vss {cwire*cfac}
Cw_pos_oa   pos_oa    vss {cwire*cfac}
Cw_pos_ob   pos_ob    vss {cwire*cfac}
Cw_pos_sa   pos_sa    vss {cwire*cfac}
Cw_pos_sb   pos_sb    vss {cwire*cfac}
Cw_pos_ia   pos_ia    vss {cwire*cfac}
Cw_pos_ib   pos_ib    vss {cwire*cfac}
Cw_pos_ba   pos_ba    vss {cwire*cfac}
Cw_pos_bb   pos_bb    vss {cwire*cfac}
Cw_pos_q    pos_q     vss {cwire*cfac}
Cw_pos_qb   pos_qb    vss {cwire*cfac}
Cw_neg_tail neg_tail  vss {cwire*cfac}
Cw_neg_xa   neg_xa    vss {cwire*cfac}
Cw_neg_xb   neg_xb    vss {cwire*cfac}
Cw_neg_oa   neg_oa    vss {cwire*cfac}
Cw_neg_ob   neg_ob    vss {cwire*cfac}
Cw_neg_sa   neg_sa    vss {cwire*cfac}
Cw_neg_sb   neg_sb    vss {cwire*cfac}
Cw_neg_ia   neg_ia    vss {cwire*cfac}
Cw_neg_ib   neg_ib    vss {cwire*cfac}
Cw_neg_ba   neg_ba    vss {cwire*cfac}
Cw_neg_bb   neg_bb    vss {cwire*cfac}
Cw_neg_q    neg_q     vss {cwire*cfac}
Cw_neg_qb   neg_qb    vss {cwire*cfac}
Cw_err_s    err_s     vss {cwire*cfac}
Cw_ph_err   ph_err    vss {cwire*cfac}

.ends lockdet
