* ---------------------------------------------------------------------------
* behavioural.sp : behavioural stand-ins for the leaf blocks
* ---------------------------------------------------------------------------
* Logic levels are read against half of v(vdd,vss) with a 20 mV soft edge.
* Ideal switches are B-source conductances g * v(a,b) between the two nodes.

* ===========================================================================
* refbuf_beh
* ===========================================================================
.subckt refbuf_beh ref_in ref vdd vss
Cin   ref_in vss 1f
Bdrv  drv    vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(ref_in,vss) - 0.5 * v(vdd,vss)) / 0.02))
Rout  drv    ref 100
Cdrv  drv    vss {cwire*cfac}
Cref  ref    vss {cwire*cfac}
.ends refbuf_beh

* ===========================================================================
* timing_gen_beh
* ===========================================================================
* Delayed copies of ref come from matched ideal lines, so the pulses keep
* their width at every reference period.
.subckt timing_gen_beh ref loop_en rst pul hold vdd vss
Cref  ref    vss 1f
Cen   loop_en vss 0.5f
Bsq   sq     vss V = 0.5 * (1 + tanh((v(ref,vss) - 0.5 * v(vdd,vss)) / 0.02))

* delay lines
Td30  sq vss d30  vss Z0=100 TD=30p
Rd30  d30  vss 100
Td50  sq vss d50  vss Z0=100 TD=50p
Rd50  d50  vss 100
Td450 sq vss d450 vss Z0=100 TD=450p
Rd450 d450 vss 100
Td550 sq vss d550 vss Z0=100 TD=550p
Rd550 d550 vss 100
Td1050 sq vss d1050 vss Z0=100 TD=1050p
Rd1050 d1050 vss 100

* phases
Ben   en     vss V = 0.5 * (1 + tanh((v(loop_en,vss) - 0.5 * v(vdd,vss)) / 0.02))
Bhold hold_d vss V = v(vdd,vss) * v(d50) * (1 - v(d450))
Brst  rst_d  vss V = v(vdd,vss) * v(d550) * (1 - v(d1050))
Bpul  pul_d  vss V = v(vdd,vss) * v(en) * (1 - v(sq)) * (1 - v(d30))
Rhold hold_d hold 100
Rrst  rst_d  rst  100
Rpul  pul_d  pul  100

* wire load
Chold hold   vss {cwire*cfac}
Crst  rst    vss {cwire*cfac}
Cpul  pul    vss {cwire*cfac}
.ends timing_gen_beh

* ===========================================================================
* hbinv_beh
* ===========================================================================
* gate_p drives the sampling switches and is high while ref is high. gate_n
* drives the dummies and is its complement. Both swing to the boosted level,
* vdd + 0.25 V clamped to 1.05 V.
.subckt hbinv_beh ref gate_p gate_n vdd vss
Cref  ref    vss 1f
Bsq   sq     vss V = 0.5 * (1 + tanh((v(ref,vss) - 0.5 * v(vdd,vss)) / 0.02))
Bp    gp_d   vss V = min(v(vdd,vss) + 0.25, 1.05) * v(sq)
Bn    gn_d   vss V = min(v(vdd,vss) + 0.25, 1.05) * (1 - v(sq))
Rn    gn_d   gate_n 100
Rp    gp_d   gate_p 100
Cgn   gate_n vss {cwire*cfac}
Cgp   gate_p vss {cwire*cfac}
.ends hbinv_beh

* ===========================================================================
* isobuf_beh
* ===========================================================================
* Two 6 GHz poles round the ring's edges into a near sine of 0.45 V
* differential amplitude at 4.5 GHz, whose slope at the crossing is that of
* the sine (within 2 %), so the detector gain is A per radian.
.subckt isobuf_beh ph0 ph4 vbuf_p vbuf_n vbias vdd vss params: amp=0.766 gain=2
Cph0  ph0    vss 1.5f
Cph4  ph4    vss 1.5f
Cvb   vbias  vdd 1f
Bin   d0     vss V = amp * tanh(gain * v(ph0,ph4))
Rf1   d0     d1  1k
Cf1   d1     vss 26.5f
Rf2   d1     d2  1k
Cf2   d2     vss 26.5f
Bp    bp_d   vss V = 0.5 * v(vdd,vss) + 0.5 * v(d2,vss)
Bn    bn_d   vss V = 0.5 * v(vdd,vss) - 0.5 * v(d2,vss)
Rp    bp_d   vbuf_p 100
Rn    bn_d   vbuf_n 100
Cbp   vbuf_p vss {cwire*cfac}
Cbn   vbuf_n vss {cwire*cfac}
.ends isobuf_beh

* ===========================================================================
* sspd_beh
* ===========================================================================
.subckt sspd_beh vbuf_p vbuf_n gate_p gate_n vsam_p vsam_n vdd vss
Cgp   gate_p vss 1f
Cgn   gate_n vss 1f
Bon   on     vss V = 0.5 * (1 + tanh((v(gate_p,vss) - 0.5 * v(vdd,vss)) / 0.02))
Bsw_p vbuf_p vsam_p I = 2m * v(on) * v(vbuf_p,vsam_p)
Bsw_n vbuf_n vsam_n I = 2m * v(on) * v(vbuf_n,vsam_n)
Chold_p vsam_p vss {16f*cfac}
Chold_n vsam_n vss {16f*cfac}
.ends sspd_beh

* ===========================================================================
* pscp_beh
* ===========================================================================
* Diode of 8 fins at 0.5 uA/fin and gm/ID 28. The pair has gm/ID 32 on each
* side, so gm follows the bias current and Gp = gm Tpul / Cs = 0.46.
.subckt pscp_beh vsam_p vsam_n pul vcp_p vcp_n ibias_p vdd vss params: cs=280f
Cvp   vsam_p vss 1f
Cvn   vsam_n vss 1f
Cpul  pul    vss 0.5f
Bdiode ibias_p vss I = 4u * exp(min((v(ibias_p,vss) - 0.26) * 28, 5))
Cbias ibias_p vss 20f
Bon   on     vss V = 0.5 * (1 + tanh((v(pul,vss) - 0.5 * v(vdd,vss)) / 0.02))
Btail tail   vss V = 4u * exp(min((v(ibias_p,vss) - 0.26) * 28, 5))
Bdis_p vcp_p vss I = v(on) * 0.5 * v(tail) * (1 + tanh(16 * v(vsam_p,vsam_n))) * tanh(v(vcp_p,vss) / 0.05)
Bdis_n vcp_n vss I = v(on) * 0.5 * v(tail) * (1 - tanh(16 * v(vsam_p,vsam_n))) * tanh(v(vcp_n,vss) / 0.05)
Cs_p  vcp_p  vss {cs*cfac}
Cs_n  vcp_n  vss {cs*cfac}
.ends pscp_beh

* ===========================================================================
* dtscf_beh
* ===========================================================================
.subckt dtscf_beh vcp_p vcp_n rst hold vp_p vp_n vdd vss
Crst  rst    vss 1f
Chld  hold   vss 1f
Brst  r_on   vss V = 0.5 * (1 + tanh((v(rst,vss) - 0.5 * v(vdd,vss)) / 0.02))
Bhld  h_on   vss V = 0.5 * (1 + tanh((v(hold,vss) - 0.5 * v(vdd,vss)) / 0.02))
Bpre_p vdd   vcp_p I = 2m * v(r_on) * v(vdd,vcp_p)
Bpre_n vdd   vcp_n I = 2m * v(r_on) * v(vdd,vcp_n)
Bsh_p vcp_p  vp_p  I = 1m * v(h_on) * v(vcp_p,vp_p)
Bsh_n vcp_n  vp_n  I = 1m * v(h_on) * v(vcp_n,vp_n)
Ch_p  vp_p   vss {24f*cfac}
Ch_n  vp_n   vss {24f*cfac}
.ends dtscf_beh

* ===========================================================================
* iscp_beh
* ===========================================================================
* Output current -gm_i * (vsam_p - vsam_n) while pul is high. The pair has
* gm/ID 32 on each side, gm_i 32 uS at 2 uA, so that G_I = gm_i Tpul / C_I is
* 5e-3 with the 12 pF of ipath_rc.
.subckt iscp_beh vsam_p vsam_n pul iout ibias_i vdd vss
Cvp   vsam_p vss 1f
Cvn   vsam_n vss 1f
Cpul  pul    vss 0.5f
Bdiode ibias_i vss I = 2u * exp(min((v(ibias_i,vss) - 0.26) * 28, 5))
Cbias ibias_i vss 10f
Bon   on     vss V = 0.5 * (1 + tanh((v(pul,vss) - 0.5 * v(vdd,vss)) / 0.02))
Btail tail   vss V = 2u * exp(min((v(ibias_i,vss) - 0.26) * 28, 5))
Bout  iout   vss I = v(on) * v(tail) * tanh(16 * v(vsam_p,vsam_n)) * tanh(v(vdd,iout) / 0.05) * tanh(v(iout,vss) / 0.05)
.ends iscp_beh

* ===========================================================================
* ipath_rc_beh
* ===========================================================================
* C_I of 12 pF, ripple pole of 66 MHz, preset to half of vdd.
.subckt ipath_rc_beh iout vi_preset vi vdd vss
Cpre  vi_preset vss 0.5f
Bon   on     vss V = 0.5 * (1 + tanh((v(vi_preset,vss) - 0.5 * v(vdd,vss)) / 0.02))
Bmid  mid    vss V = 0.5 * v(vdd,vss)
Bpre_i mid   iout I = 1m * v(on) * v(mid,iout)
Bpre_v mid   vi   I = 1m * v(on) * v(mid,vi)
Ci    iout   vss {12p*cfac}
Rrip  iout   vi  {20k*rfac}
Crip  vi     vss {120f*cfac}
.ends ipath_rc_beh

* ===========================================================================
* ring_stage_beh
* ===========================================================================
* Each side is an inverter supplied from vr, with a cross-coupled keeper of
* keep times its strength. The on current grows with vr like a starved
* inverter, and every pull-up draws its current from vr.
.subckt ring_stage_beh in_p in_n out_p out_n vr vss params: ion=1.2m vt=0.22 keep=0.6 slope=0.04
Cin_p in_p   vss 6f
Cin_n in_n   vss 6f
Cout_p out_p vss 3f
Cout_n out_n vss 3f
Bion  i_on   vss V = ion * pow(0.02 * ln(1 + exp((v(vr,vss) - vt) / 0.02)) / 0.25, 2)

* low-going drive of each input, 0 to 1
Blo_p lo_p   vss V = 0.5 * (1 - tanh((v(in_p,vss) - 0.5 * v(vr,vss)) / slope))
Blo_n lo_n   vss V = 0.5 * (1 - tanh((v(in_n,vss) - 0.5 * v(vr,vss)) / slope))
Bko_p ko_p   vss V = 0.5 * (1 - tanh((v(out_p,vss) - 0.5 * v(vr,vss)) / slope))
Bko_n ko_n   vss V = 0.5 * (1 - tanh((v(out_n,vss) - 0.5 * v(vr,vss)) / slope))

* main inverter and keeper on each output
Bup_p vr     out_p I = v(i_on) * (v(lo_n) + keep * v(ko_n)) * tanh(v(vr,out_p) / 0.08)
Bdn_p out_p  vss   I = v(i_on) * (1 + keep - v(lo_n) - keep * v(ko_n)) * tanh(v(out_p,vss) / 0.08)
Bup_n vr     out_n I = v(i_on) * (v(lo_p) + keep * v(ko_p)) * tanh(v(vr,out_n) / 0.08)
Bdn_n out_n  vss   I = v(i_on) * (1 + keep - v(lo_p) - keep * v(ko_p)) * tanh(v(out_n,vss) / 0.08)
.ends ring_stage_beh

* ===========================================================================
* coarse_bank_beh
* ===========================================================================
* 60 fF fixed plus binary capacitors of 4 fF units, each grounded through a
* 100 Ohm switch while its bit is high.
.subckt coarse_bank_beh node coarse4 coarse3 coarse2 coarse1 coarse0 vss
Cfix  node   vss {60f*cfac}
Cc4   coarse4 vss 0.5f
Cc3   coarse3 vss 0.5f
Cc2   coarse2 vss 0.5f
Cc1   coarse1 vss 0.5f
Cc0   coarse0 vss 0.5f
C4    node   bot4 {64f*cfac}
C3    node   bot3 {32f*cfac}
C2    node   bot2 {16f*cfac}
C1    node   bot1 {8f*cfac}
C0    node   bot0 {4f*cfac}
Ssw4  bot4   vss coarse4 vss code_switch
Ssw3  bot3   vss coarse3 vss code_switch
Ssw2  bot2   vss coarse2 vss code_switch
Ssw1  bot1   vss coarse1 vss code_switch
Ssw0  bot0   vss coarse0 vss code_switch
.model code_switch sw(vt=0.35 vh=0 ron=100 roff=1g)
.ends coarse_bank_beh

* ===========================================================================
* fine_dac_beh
* ===========================================================================
* Current into vr of code x LSB, with the LSB a fixed number of 10 uA/fin
* mirror fins read from vbp. track slews the code through a 0.5 us RC, else
* it settles in 1 ns.
.subckt fine_dac_beh fine5 fine4 fine3 fine2 fine1 fine0 track vbp vr vdd params: lsb=0.82
Cf5   fine5  vdd 0.5f
Cf4   fine4  vdd 0.5f
Cf3   fine3  vdd 0.5f
Cf2   fine2  vdd 0.5f
Cf1   fine1  vdd 0.5f
Cf0   fine0  vdd 0.5f
Ctr   track  vdd 0.5f
Cvbp  vbp    vdd 2f
Bcode code   vdd V = 32 * (v(vdd,fine5) < 0.35) + 16 * (v(vdd,fine4) < 0.35) + 8 * (v(vdd,fine3) < 0.35) + 4 * (v(vdd,fine2) < 0.35) + 2 * (v(vdd,fine1) < 0.35) + (v(vdd,fine0) < 0.35)
Bslew code   slew I = (v(vdd,track) < 0.35 ? 1e-16 / 0.5u : 1e-16 / 1n) * v(code,slew)
Cslew slew   vdd 1e-16
Bout  vdd    vr  I = lsb * 10u * pow(max(v(vdd,vbp) - 0.18, 0) / 0.33, 2) * v(slew,vdd) * tanh(v(vdd,vr) / 0.05)
.ends fine_dac_beh

* ===========================================================================
* ring_supply_beh
* ===========================================================================
* The base header is a mirror of base fins at 10 uA/fin read from vbp. The
* proportional and integral terms are fractions of the base current, scaled
* by the ring's frequency-to-current exponent, so that the frequency moves by
* kp per volt of (vp_p - vp_n) and ki per volt of vi about half of vdd.
* vi and vdd are read against ground, because the block has no vss pin.
.subckt ring_supply_beh vbp vp_p vp_n vi vr vdd params: base=300 kp=0.012 ki=0.05 alpha=0.65
Cvbp  vbp    vdd 20f
Cvp   vp_p   vdd 1f
Cvn   vp_n   vdd 1f
Cvi   vi     vdd 1f
Bhdr  vdd    vr  I = base * 10u * pow(max(v(vdd,vbp) - 0.18, 0) / 0.33, 2) * (1 + (kp * v(vp_p,vp_n) + ki * (v(vi) - 0.5 * v(vdd))) / alpha) * tanh(v(vdd,vr) / 0.05)
Cvr   vr     vdd {cwire*cfac}
.ends ring_supply_beh

* ===========================================================================
* phase_buf_beh
* ===========================================================================
.subckt phase_buf_beh in_p in_n out vdd vss
Cinp  in_p   vss 3f
Cinn  in_n   vss 3f
Bdrv  drv    vss V = v(vdd,vss) * 0.5 * (1 + tanh(v(in_p,in_n) / 0.03))
Rout  drv    out 150
Cout  out    vss {cwire*cfac}
.ends phase_buf_beh

* ===========================================================================
* spine_rep_beh
* ===========================================================================
.subckt spine_rep_beh in out vdd vss
Cin   in     vss 3f
Bdrv  drv    vss V = v(vdd,vss) * 0.5 * (1 - tanh((v(in,vss) - 0.5 * v(vdd,vss)) / 0.03))
Rout  drv    out 150
Cout  out    vss {cwire*cfac}
.ends spine_rep_beh

* ===========================================================================
* tspc_div8_beh
* ===========================================================================
* Ripple counter of toggle flops. The bridge levels are fixed at 0.7 V,
* because model parameters take no node voltage. rst sets every flop, so div8
* is high in reset and falls at the first clock edge after it, as in the cell.
.subckt tspc_div8_beh clk rst div8 vdd vss
Cclk  clk    vss 1f
Aadc  [clk rst] [clk_d rst_d] adc_clk
Ahigh one    pull_high
Atff1 one clk_d  rst_d null q1 q1b tff
Atff2 one q1b    rst_d null q2 q2b tff
Atff3 one q2b    rst_d null q3 q3b tff
Adac  [q3]   [div8] dac_out
.model adc_clk   adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model pull_high d_pullup(load=0)
.model tff       d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model dac_out   dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=20p t_fall=20p)
Cdiv  div8   vss {cwire*cfac}
.ends tspc_div8_beh

* ===========================================================================
* wincomp_beh
* ===========================================================================
* Master-slave sample of the decision: the master follows while clk is high,
* the slave copies it while clk is low, so the outputs change once a period.
.subckt wincomp_beh vi clk vi_hi vi_lo vdd vss
Cvi   vi     vss 1f
Cclk  clk    vss 1f
Bck   ck     vss V = 0.5 * (1 + tanh((v(clk,vss) - 0.5 * v(vdd,vss)) / 0.02))
Bhi   hi_d   vss V = 0.5 * (1 + tanh((v(vi,vss) - 0.48 / 0.7 * v(vdd,vss)) / 0.002))
Blo   lo_d   vss V = 0.5 * (1 + tanh((0.22 / 0.7 * v(vdd,vss) - v(vi,vss)) / 0.002))
Bmh   hi_d   mh  I = 1m * v(ck) * v(hi_d,mh)
Bml   lo_d   ml  I = 1m * v(ck) * v(lo_d,ml)
Cmh   mh     vss 10f
Cml   ml     vss 10f
Bsh   mh     sh  I = 1m * (1 - v(ck)) * v(mh,sh)
Bsl   ml     sl  I = 1m * (1 - v(ck)) * v(ml,sl)
Csh   sh     vss 10f
Csl   sl     vss 10f
Bohi  ohi    vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(sh,vss) - 0.5) / 0.02))
Bolo  olo    vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(sl,vss) - 0.5) / 0.02))
Rhi   ohi    vi_hi 200
Rlo   olo    vi_lo 200
Chi   vi_hi  vss {cwire*cfac}
Clo   vi_lo  vss {cwire*cfac}
.ends wincomp_beh

* ===========================================================================
* lockcomp_beh
* ===========================================================================
* Threshold of 0.146 V on |vp_p - vp_n|, which is A Gp sin(pi/4) for an
* eighth of a period of phase error.
.subckt lockcomp_beh vp_p vp_n clk ph_err vdd vss
Cvp   vp_p   vss 0.5f
Cvn   vp_n   vss 0.5f
Cclk  clk    vss 1f
Bck   ck     vss V = 0.5 * (1 + tanh((v(clk,vss) - 0.5 * v(vdd,vss)) / 0.02))
Berr  err_d  vss V = 0.5 * (1 + tanh((abs(v(vp_p,vp_n)) - 0.146) / 0.002))
Bm    err_d  m   I = 1m * v(ck) * v(err_d,m)
Cm    m      vss 10f
Bs    m      s   I = 1m * (1 - v(ck)) * v(m,s)
Cs    s      vss 10f
Bout  odrv   vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(s,vss) - 0.5) / 0.02))
Rout  odrv   ph_err 200
Cerr  ph_err vss {cwire*cfac}
.ends lockcomp_beh

* ===========================================================================
* bias_beh
* ===========================================================================
* vbp is the gate of a 4-fin diode-connected PMOS carrying 40 uA. The pump
* currents are 4 uA and 2 uA scaled by 18/N, N = 16 + nsel.
.subckt bias_beh ref nsel2 nsel1 nsel0 vbp ibias_p ibias_i vdd vss
Cref  ref    vss 1f
Cn2   nsel2  vss 0.5f
Cn1   nsel1  vss 0.5f
Cn0   nsel0  vss 0.5f
Bdiode vdd   vbp I = 4 * 10u * pow(max(v(vdd,vbp) - 0.18, 0) / 0.33, 2)
Bref  vbp    vss I = 40u
Cvbp  vbp    vdd {2p*cfac}
Bn    n      vss V = 16 + 4 * (v(nsel2,vss) > 0.5 * v(vdd,vss)) + 2 * (v(nsel1,vss) > 0.5 * v(vdd,vss)) + (v(nsel0,vss) > 0.5 * v(vdd,vss))
Bip   vdd    ibias_p I = 4u * 18 / v(n) * tanh(v(vdd,ibias_p) / 0.05)
Bii   vdd    ibias_i I = 2u * 18 / v(n) * tanh(v(vdd,ibias_i) / 0.05)
Cip   ibias_p vss {cwire*cfac}
Cii   ibias_i vss {cwire*cfac}
.ends bias_beh
