* ---------------------------------------------------------------------------
* ardsample_core.sp : sub-sampling PLL core, analog blocks wired
* ---------------------------------------------------------------------------
.subckt ardsample_core vdd vss ref_in coarse4 coarse3 coarse2 coarse1 coarse0 fine5 fine4 fine3
+ fine2 fine1 fine0 track nsel2 nsel1 nsel0 kick loop_en vi_preset div8 vi_hi vi_lo ph_err tap1_ph0
+ tap1_ph1 tap1_ph2 tap1_ph3 tap1_ph4 tap1_ph5 tap1_ph6 tap1_ph7 tap2_ph0 tap2_ph1 tap2_ph2 tap2_ph3
+ tap2_ph4 tap2_ph5 tap2_ph6 tap2_ph7 tap3_ph0 tap3_ph1 tap3_ph2 tap3_ph3 tap3_ph4 tap3_ph5 tap3_ph6
+ tap3_ph7 tap4_ph0 tap4_ph1 tap4_ph2 tap4_ph3 tap4_ph4 tap4_ph5 tap4_ph6 tap4_ph7

* ===========================================================================
* Reference and timing
* ===========================================================================
Xrefbuf     ref_in ref vdd vss refbuf
Xtiming     ref loop_en rst pul hold vdd vss timing_gen
Xhbinv      ref gate_p gate_n vdd vss hbinv

* ===========================================================================
* Sampling detector and pumps
* ===========================================================================
Xisobuf     ph0 ph4 vbuf_p vbuf_n vbp vdd vss isobuf
Xsspd       vbuf_p vbuf_n gate_p gate_n vsam_p vsam_n vdd vss sspd
Xpscp       vsam_p vsam_n pul vcp_p vcp_n ibias_p vdd vss pscp
Xdtscf      vcp_p vcp_n rst hold vp_p vp_n vdd vss dtscf
Xiscp       vsam_p vsam_n pul iout ibias_i vdd vss iscp
Xipath      iout vi_preset vi vdd vss ipath_rc

* ===========================================================================
* Oscillator and bias
* ===========================================================================
Xvco        ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 coarse4 coarse3 coarse2 coarse1 coarse0 fine5 fine4
+ fine3 fine2 fine1 fine0 track kick vbp vp_p vp_n vi vdd vss ring_vco
Xbias       ref nsel2 nsel1 nsel0 vbp ibias_p ibias_i vdd vss bias

* ===========================================================================
* Phase buffers, prescaler and spine
* ===========================================================================
Xphase_buf0 ph0 ph4 phb0 vdd vss phase_buf
Xphase_buf1 ph1 ph5 phb1 vdd vss phase_buf
Xphase_buf2 ph2 ph6 phb2 vdd vss phase_buf
Xphase_buf3 ph3 ph7 phb3 vdd vss phase_buf
Xphase_buf4 ph4 ph0 phb4 vdd vss phase_buf
Xphase_buf5 ph5 ph1 phb5 vdd vss phase_buf
Xphase_buf6 ph6 ph2 phb6 vdd vss phase_buf
Xphase_buf7 ph7 ph3 phb7 vdd vss phase_buf
Xdiv8       phb0 kick div8 vdd vss tspc_div8
Xspine      phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7 tap1_ph0 tap1_ph1 tap1_ph2 tap1_ph3 tap1_ph4
+ tap1_ph5 tap1_ph6 tap1_ph7 tap2_ph0 tap2_ph1 tap2_ph2 tap2_ph3 tap2_ph4 tap2_ph5 tap2_ph6 tap2_ph7
+ tap3_ph0 tap3_ph1 tap3_ph2 tap3_ph3 tap3_ph4 tap3_ph5 tap3_ph6 tap3_ph7 tap4_ph0 tap4_ph1 tap4_ph2
+ tap4_ph3 tap4_ph4 tap4_ph5 tap4_ph6 tap4_ph7 vdd vss spine

* ===========================================================================
* Window and lock comparators
* ===========================================================================
Xwincomp    vi ref vi_hi vi_lo vdd vss wincomp
Xlockcomp   vp_p vp_n ref ph_err vdd vss lockcomp

* ===========================================================================
* Wire load
* ===========================================================================
Cw_ref_in     ref_in     vss {cwire*cfac}  $ wire estimate
Cw_ref        ref        vss {cwire*cfac}  $ wire estimate
Cw_rst        rst        vss {cwire*cfac}  $ wire estimate
Cw_pul        pul        vss {cwire*cfac}  $ wire estimate
Cw_hold       hold       vss {cwire*cfac}  $ wire estimate
Cw_gate_p     gate_p     vss {cwire*cfac}  $ wire estimate
Cw_gate_n     gate_n     vss {cwire*cfac}  $ wire estimate
Cw_loop_en    loop_en    vss {cwire*cfac}  $ wire estimate
Cw_vbuf_p     vbuf_p     vss {cwire*cfac}  $ wire estimate
Cw_vbuf_n     vbuf_n     vss {cwire*cfac}  $ wire estimate
Cw_vsam_p     vsam_p     vss {cwire*cfac}  $ wire estimate
Cw_vsam_n     vsam_n     vss {cwire*cfac}  $ wire estimate
Cw_vcp_p      vcp_p      vss {cwire*cfac}  $ wire estimate
Cw_vcp_n      vcp_n      vss {cwire*cfac}  $ wire estimate
Cw_vp_p       vp_p       vss {cwire*cfac}  $ wire estimate
Cw_vp_n       vp_n       vss {cwire*cfac}  $ wire estimate
Cw_iout       iout       vss {cwire*cfac}  $ wire estimate
Cw_vi         vi         vss {cwire*cfac}  $ wire estimate
Cw_vi_preset  vi_preset  vss {cwire*cfac}  $ wire estimate
Cw_vbp        vbp        vss {cwire*cfac}  $ wire estimate
Cw_ibias_p    ibias_p    vss {cwire*cfac}  $ wire estimate
Cw_ibias_i    ibias_i    vss {cwire*cfac}  $ wire estimate
Cw_coarse4    coarse4    vss {cwire*cfac}  $ wire estimate
Cw_coarse3    coarse3    vss {cwire*cfac}  $ wire estimate
Cw_coarse2    coarse2    vss {cwire*cfac}  $ wire estimate
Cw_coarse1    coarse1    vss {cwire*cfac}  $ wire estimate
Cw_coarse0    coarse0    vss {cwire*cfac}  $ wire estimate
Cw_fine5      fine5      vss {cwire*cfac}  $ wire estimate
Cw_fine4      fine4      vss {cwire*cfac}  $ wire estimate
Cw_fine3      fine3      vss {cwire*cfac}  $ wire estimate
Cw_fine2      fine2      vss {cwire*cfac}  $ wire estimate
Cw_fine1      fine1      vss {cwire*cfac}  $ wire estimate
Cw_fine0      fine0      vss {cwire*cfac}  $ wire estimate
Cw_track      track      vss {cwire*cfac}  $ wire estimate
Cw_kick       kick       vss {cwire*cfac}  $ wire estimate
Cw_nsel2      nsel2      vss {cwire*cfac}  $ wire estimate
Cw_nsel1      nsel1      vss {cwire*cfac}  $ wire estimate
Cw_nsel0      nsel0      vss {cwire*cfac}  $ wire estimate
Cw_ph0        ph0        vss {cwire*cfac}  $ wire estimate
Cw_ph1        ph1        vss {cwire*cfac}  $ wire estimate
Cw_ph2        ph2        vss {cwire*cfac}  $ wire estimate
Cw_ph3        ph3        vss {cwire*cfac}  $ wire estimate
Cw_ph4        ph4        vss {cwire*cfac}  $ wire estimate
Cw_ph5        ph5        vss {cwire*cfac}  $ wire estimate
Cw_ph6        ph6        vss {cwire*cfac}  $ wire estimate
Cw_ph7        ph7        vss {cwire*cfac}  $ wire estimate
Cw_phb0       phb0       vss {cwire*cfac}  $ wire estimate
Cw_phb1       phb1       vss {cwire*cfac}  $ wire estimate
Cw_phb2       phb2       vss {cwire*cfac}  $ wire estimate
Cw_phb3       phb3       vss {cwire*cfac}  $ wire estimate
Cw_phb4       phb4       vss {cwire*cfac}  $ wire estimate
Cw_phb5       phb5       vss {cwire*cfac}  $ wire estimate
Cw_phb6       phb6       vss {cwire*cfac}  $ wire estimate
Cw_phb7       phb7       vss {cwire*cfac}  $ wire estimate
Cw_div8       div8       vss {cwire*cfac}  $ wire estimate
Cw_vi_hi      vi_hi      vss {cwire*cfac}  $ wire estimate
Cw_vi_lo      vi_lo      vss {cwire*cfac}  $ wire estimate
Cw_ph_err     ph_err     vss {cwire*cfac}  $ wire estimate
Cw_tap1_ph0   tap1_ph0   vss {cwire*cfac}  $ wire estimate
Cw_tap1_ph1   tap1_ph1   vss {cwire*cfac}  $ wire estimate
Cw_tap1_ph2   tap1_ph2   vss {cwire*cfac}  $ wire estimate
Cw_tap1_ph3   tap1_ph3   vss {cwire*cfac}  $ wire estimate
Cw_tap1_ph4   tap1_ph4   vss {cwire*cfac}  $ wire estimate
Cw_tap1_ph5   tap1_ph5   vss {cwire*cfac}  $ wire estimate
Cw_tap1_ph6   tap1_ph6   vss {cwire*cfac}  $ wire estimate
Cw_tap1_ph7   tap1_ph7   vss {cwire*cfac}  $ wire estimate
Cw_tap2_ph0   tap2_ph0   vss {cwire*cfac}  $ wire estimate
Cw_tap2_ph1   tap2_ph1   vss {cwire*cfac}  $ wire estimate
Cw_tap2_ph2   tap2_ph2   vss {cwire*cfac}  $ wire estimate
Cw_tap2_ph3   tap2_ph3   vss {cwire*cfac}  $ wire estimate
Cw_tap2_ph4   tap2_ph4   vss {cwire*cfac}  $ wire estimate
Cw_tap2_ph5   tap2_ph5   vss {cwire*cfac}  $ wire estimate
Cw_tap2_ph6   tap2_ph6   vss {cwire*cfac}  $ wire estimate
Cw_tap2_ph7   tap2_ph7   vss {cwire*cfac}  $ wire estimate
Cw_tap3_ph0   tap3_ph0   vss {cwire*cfac}  $ wire estimate
Cw_tap3_ph1   tap3_ph1   vss {cwire*cfac}  $ wire estimate
Cw_tap3_ph2   tap3_ph2   vss {cwire*cfac}  $ wire estimate
Cw_tap3_ph3   tap3_ph3   vss {cwire*cfac}  $ wire estimate
Cw_tap3_ph4   tap3_ph4   vss {cwire*cfac}  $ wire estimate
Cw_tap3_ph5   tap3_ph5   vss {cwire*cfac}  $ wire estimate
Cw_tap3_ph6   tap3_ph6   vss {cwire*cfac}  $ wire estimate
Cw_tap3_ph7   tap3_ph7   vss {cwire*cfac}  $ wire estimate
Cw_tap4_ph0   tap4_ph0   vss {cwire*cfac}  $ wire estimate
Cw_tap4_ph1   tap4_ph1   vss {cwire*cfac}  $ wire estimate
Cw_tap4_ph2   tap4_ph2   vss {cwire*cfac}  $ wire estimate
Cw_tap4_ph3   tap4_ph3   vss {cwire*cfac}  $ wire estimate
Cw_tap4_ph4   tap4_ph4   vss {cwire*cfac}  $ wire estimate
Cw_tap4_ph5   tap4_ph5   vss {cwire*cfac}  $ wire estimate
Cw_tap4_ph6   tap4_ph6   vss {cwire*cfac}  $ wire estimate
Cw_tap4_ph7   tap4_ph7   vss {cwire*cfac}  $ wire estimate

.ends ardsample_core
