* ---------------------------------------------------------------------------
* tspc_div8.sp : TSPC divide-by-8 prescaler with state keepers
* ---------------------------------------------------------------------------
.subckt tspc_div8 clk rst div8 vdd vss

* Three ripple divide-by-2 stages, each a nine-device TSPC flip-flop whose
* inverted output feeds its own data input. Every node is driven or
* precharged once a clock period.

* A stopped clock leaves q floating while the clock is low, and b (and in
* stage 1 also a) while it is high. Weak keepers hold each of them at the
* level that the stage itself drives in the other clock phase, so no keeper
* fights a driver in steady state. Without them, off-state leakage of the
* slvt devices at ss, 125 C lifts q1 to mid-rail and stage 2 runs as a ring.

* The b keepers follow q, so after each rising clock edge they pull b away
* from its new level until q has switched. They are kept near a third of the
* evaluate stack in every stage, which in stages 2 and 3 (single lvt fins)
* takes a pair of 84n devices. A stronger keeper discharges an undriven b
* before the output stage has pulled q low, and the stage then holds q at
* mid-rail with its clock running.

* reset
* rst (the ring's kick) turns the second clock inverter into a NOR, so clki
* stays low whatever phb0 does, and pulls every q low. With clki low each
* stage sits in its precharge phase, b is high and both q drivers are off,
* so the pull-downs meet only the weak keepers. div8 is high in reset and
* falls at the first rising clki edge, which comes at the release itself
* when phb0 is high then.

* clock input buffer
* phb0 also feeds the spine, so the divider shows it only one small gate to
* keep phase 0 loaded like the other seven phases.
Np_clkb    clkb   clk    vdd    vdd  pmos_lvt   nfin=1 l=21n  $ minimum load on phb0, about 0.1 fF
Nn_clkb    clkb   clk    vss    vss  nmos_lvt   nfin=1 l=21n  $ minimum load on phb0, about 0.1 fF
Np_rclk    rclk   rst    vdd    vdd  pmos_lvt   nfin=8 l=21n  $ four times Np_clki, the rising clki edge slows by about a quarter
Np_clki    clki   clkb   rclk   vdd  pmos_lvt   nfin=2 l=21n  $ drives the 10 clock fins of stage 1
Nn_clki    clki   clkb   vss    vss  nmos_lvt   nfin=2 l=21n  $ equal fins balance the edges (inverter_tt)
Nn_rclk    clki   rst    vss    vss  nmos_lvt   nfin=1 l=21n  $ holds clki low in reset, nothing fights it

* ===========================================================================
* Divide-by-2 stage 1
* ===========================================================================
Np_data1   mid1   q1     vdd    vdd  pmos_slvt  nfin=2 l=21n  $ stacked pull-up, matched to the clock device
Np_dclk1   a1     clki   mid1   vdd  pmos_slvt  nfin=2 l=21n  $ slvt and 2 fins for clk above 9.6 GHz at ss 125 C
Nn_data1   a1     q1     vss    vss  nmos_slvt  nfin=2 l=21n  $ data pull-down
Np_pre1    b1     clki   vdd    vdd  pmos_slvt  nfin=2 l=21n  $ precharge while the clock is low
Nn_eval1   b1     a1     foot1  vss  nmos_slvt  nfin=2 l=21n  $ evaluate on the rising clock edge
Nn_foot1   foot1  clki   vss    vss  nmos_slvt  nfin=2 l=21n  $ clock foot
Np_out1    q1     b1     vdd    vdd  pmos_slvt  nfin=2 l=21n  $ output pull-up
Nn_oclk1   q1     clki   tail1  vss  nmos_slvt  nfin=2 l=21n  $ clock gate of the output stage
Nn_out1    tail1  b1     vss    vss  nmos_slvt  nfin=2 l=21n  $ output pull-down

* keepers
Np_kclk1   kq1    clki   vdd    vdd  pmos_rvt   nfin=1 l=42n  $ q1 high while the clock is low, 12 uA at ss (gmid_ss)
Np_kq1     q1     a1     kq1    vdd  pmos_rvt   nfin=1 l=42n  $ two in series, about 1/8 of Np_out1 at ss
Nn_kq1     q1     a1     tail1  vss  nmos_rvt   nfin=1 l=42n  $ q1 low while the clock is low, through Nn_out1 (b1 high)
Np_kb1     b1     q1     vdd    vdd  pmos_rvt   nfin=1 l=42n  $ b1 high while q1 is low, about 1/3 of the evaluate stack at ss
Nn_kb1     b1     q1     foot1  vss  nmos_rvt   nfin=1 l=42n  $ b1 low while the clock and q1 are high
Nn_ka1     a1     b1     kfoot1 vss  nmos_rvt   nfin=1 l=42n  $ a1 low while the clock is high, 300x the Np_dclk1 leakage at ss
Nn_kfoot1  kfoot1 clki   vss    vss  nmos_rvt   nfin=1 l=42n  $ own foot, since foot1 would tie b1 to a1 while the clock is low

* operating-point leakers
* A static clock used to leave one or two nodes of each stage floating, and
* the Newton solve of a large deck then failed. These resistors still steer
* the operating point to a=0, b=1, q=0 (clock high) or a=1, b=1, q=0 (clock
* low), 100 times weaker than the keepers.
Rleak_a1   a1     vss    {10meg*rfac}  $ 500 times the on resistance of the drive
Rleak_b1   b1     vdd    {10meg*rfac}  $ 500 times the on resistance of the drive
Rleak_q1   q1     vss    {10meg*rfac}  $ 500 times the on resistance of the drive

* reset
Nn_rst1    q1     rst    vss    vss  nmos_lvt   nfin=1 l=21n  $ lvt at 21n against two rvt keepers of 42n in series

* ===========================================================================
* Divide-by-2 stage 2
* ===========================================================================
Np_data2   mid2   q2     vdd    vdd  pmos_lvt   nfin=1 l=21n  $ half-rate clock, minimum fins
Np_dclk2   a2     q1     mid2   vdd  pmos_lvt   nfin=1 l=21n  $ minimum, light load on q1
Nn_data2   a2     q2     vss    vss  nmos_lvt   nfin=1 l=21n  $ data pull-down
Np_pre2    b2     q1     vdd    vdd  pmos_lvt   nfin=1 l=21n  $ precharge while the clock is low
Nn_eval2   b2     a2     foot2  vss  nmos_lvt   nfin=1 l=21n  $ evaluate on the rising clock edge
Nn_foot2   foot2  q1     vss    vss  nmos_lvt   nfin=1 l=21n  $ clock foot
Np_out2    q2     b2     vdd    vdd  pmos_lvt   nfin=1 l=21n  $ output pull-up
Nn_oclk2   q2     q1     tail2  vss  nmos_lvt   nfin=1 l=21n  $ clock gate of the output stage
Nn_out2    tail2  b2     vss    vss  nmos_lvt   nfin=1 l=21n  $ output pull-down

* keepers
* a2 needs none, since the lvt leakage of Np_dclk2 (6 nA at ss) moves it
* under 0.1 V through Rleak_a2.
Np_kclk2   kq2    q1     vdd    vdd  pmos_rvt   nfin=1 l=42n  $ as in stage 1
Np_kq2     q2     a2     kq2    vdd  pmos_rvt   nfin=1 l=42n  $ as in stage 1
Nn_kq2     q2     a2     tail2  vss  nmos_rvt   nfin=1 l=42n  $ as in stage 1
Np_kb2     b2     q2     kbp2   vdd  pmos_rvt   nfin=1 l=84n  $ pair at 84n, 0.2 to 0.3 of the evaluate stack over corners
Np_kbs2    kbp2   q2     vdd    vdd  pmos_rvt   nfin=1 l=84n  $ second of the pair
Nn_kb2     b2     q2     kbn2   vss  nmos_rvt   nfin=1 l=84n  $ pair at 84n, 0.3 to 0.36 of it, so q2 falls before b2
Nn_kbs2    kbn2   q2     foot2  vss  nmos_rvt   nfin=1 l=84n  $ second of the pair
Rleak_a2   a2     vss    {10meg*rfac}  $ as in stage 1
Rleak_b2   b2     vdd    {10meg*rfac}  $ as in stage 1
Rleak_q2   q2     vss    {10meg*rfac}  $ as in stage 1
Rleak_kbp2 kbp2   vdd    {10meg*rfac}  $ keeper pair midpoint, between two off devices when the pair is off
Rleak_kbn2 kbn2   vss    {10meg*rfac}  $ keeper pair midpoint, between two off devices when the pair is off

* reset
Nn_rst2    q2     rst    vss    vss  nmos_lvt   nfin=1 l=21n  $ as Nn_rst1

* ===========================================================================
* Divide-by-2 stage 3
* ===========================================================================
Np_data3   mid3   q3     vdd    vdd  pmos_lvt   nfin=1 l=21n  $ quarter-rate clock, minimum fins
Np_dclk3   a3     q2     mid3   vdd  pmos_lvt   nfin=1 l=21n  $ minimum, light load on q2
Nn_data3   a3     q3     vss    vss  nmos_lvt   nfin=1 l=21n  $ data pull-down
Np_pre3    b3     q2     vdd    vdd  pmos_lvt   nfin=1 l=21n  $ precharge while the clock is low
Nn_eval3   b3     a3     foot3  vss  nmos_lvt   nfin=1 l=21n  $ evaluate on the rising clock edge
Nn_foot3   foot3  q2     vss    vss  nmos_lvt   nfin=1 l=21n  $ clock foot
Np_out3    q3     b3     vdd    vdd  pmos_lvt   nfin=1 l=21n  $ output pull-up
Nn_oclk3   q3     q2     tail3  vss  nmos_lvt   nfin=1 l=21n  $ clock gate of the output stage
Nn_out3    tail3  b3     vss    vss  nmos_lvt   nfin=1 l=21n  $ output pull-down

* keepers
Np_kclk3   kq3    q2     vdd    vdd  pmos_rvt   nfin=1 l=42n  $ as in stage 1
Np_kq3     q3     a3     kq3    vdd  pmos_rvt   nfin=1 l=42n  $ as in stage 1
Nn_kq3     q3     a3     tail3  vss  nmos_rvt   nfin=1 l=42n  $ as in stage 1
Np_kb3     b3     q3     kbp3   vdd  pmos_rvt   nfin=1 l=84n  $ as in stage 2
Np_kbs3    kbp3   q3     vdd    vdd  pmos_rvt   nfin=1 l=84n  $ as in stage 2
Nn_kb3     b3     q3     kbn3   vss  nmos_rvt   nfin=1 l=84n  $ as in stage 2
Nn_kbs3    kbn3   q3     foot3  vss  nmos_rvt   nfin=1 l=84n  $ as in stage 2
Rleak_a3   a3     vss    {10meg*rfac}  $ as in stage 1
Rleak_b3   b3     vdd    {10meg*rfac}  $ as in stage 1
Rleak_q3   q3     vss    {10meg*rfac}  $ as in stage 1
Rleak_kbp3 kbp3   vdd    {10meg*rfac}  $ as in stage 2
Rleak_kbn3 kbn3   vss    {10meg*rfac}  $ as in stage 2

* reset
Nn_rst3    q3     rst    vss    vss  nmos_lvt   nfin=1 l=21n  $ as Nn_rst1

* output buffer
Np_buf     div8   q3     vdd    vdd  pmos_lvt   nfin=2 l=21n  $ drives the counter input of the logic, about 2 fF
Nn_buf     div8   q3     vss    vss  nmos_lvt   nfin=2 l=21n  $ equal fins balance the edges (inverter_tt)

* wire load
Cclkb   clkb   vss {cwire*cfac}  $ wire estimate
Cclki   clki   vss {cwire*cfac}  $ wire estimate
Crclk   rclk   vss {cwire*cfac}  $ wire estimate
Cmid1   mid1   vss {cwire*cfac}  $ wire estimate
Ca1     a1     vss {cwire*cfac}  $ wire estimate
Cb1     b1     vss {cwire*cfac}  $ wire estimate
Cfoot1  foot1  vss {cwire*cfac}  $ wire estimate
Ctail1  tail1  vss {cwire*cfac}  $ wire estimate
Cq1     q1     vss {cwire*cfac}  $ wire estimate
Ckq1    kq1    vss {cwire*cfac}  $ wire estimate
Ckfoot1 kfoot1 vss {cwire*cfac}  $ wire estimate
Cmid2   mid2   vss {cwire*cfac}  $ wire estimate
Ca2     a2     vss {cwire*cfac}  $ wire estimate
Cb2     b2     vss {cwire*cfac}  $ wire estimate
Cfoot2  foot2  vss {cwire*cfac}  $ wire estimate
Ctail2  tail2  vss {cwire*cfac}  $ wire estimate
Cq2     q2     vss {cwire*cfac}  $ wire estimate
Ckq2    kq2    vss {cwire*cfac}  $ wire estimate
Ckbp2   kbp2   vss {cwire*cfac}  $ wire estimate
Ckbn2   kbn2   vss {cwire*cfac}  $ wire estimate
Cmid3   mid3   vss {cwire*cfac}  $ wire estimate
Ca3     a3     vss {cwire*cfac}  $ wire estimate
Cb3     b3     vss {cwire*cfac}  $ wire estimate
Cfoot3  foot3  vss {cwire*cfac}  $ wire estimate
Ctail3  tail3  vss {cwire*cfac}  $ wire estimate
Cq3     q3     vss {cwire*cfac}  $ wire estimate
Ckq3    kq3    vss {cwire*cfac}  $ wire estimate
Ckbp3   kbp3   vss {cwire*cfac}  $ wire estimate
Ckbn3   kbn3   vss {cwire*cfac}  $ wire estimate
Cdiv8   div8   vss {cwire*cfac}  $ wire estimate
.ends tspc_div8
