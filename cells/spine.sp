* ---------------------------------------------------------------------------
* spine.sp : eight-phase clock spine to four lane taps
* ---------------------------------------------------------------------------
.subckt spine phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7 tap1_ph0 tap1_ph1 tap1_ph2 tap1_ph3 tap1_ph4
+ tap1_ph5 tap1_ph6 tap1_ph7 tap2_ph0 tap2_ph1 tap2_ph2 tap2_ph3 tap2_ph4 tap2_ph5 tap2_ph6 tap2_ph7
+ tap3_ph0 tap3_ph1 tap3_ph2 tap3_ph3 tap3_ph4 tap3_ph5 tap3_ph6 tap3_ph7 tap4_ph0 tap4_ph1 tap4_ph2
+ tap4_ph3 tap4_ph4 tap4_ph5 tap4_ph6 tap4_ph7 vdd vss

* Every repeater inverts, so the odd segments carry the complement. The tap
* after an odd segment of chain k is therefore lane phase k+4 (mod 8).
* Segment wire is a pi of 100 Ohm and 20 fF, and every tap carries 2 fF of
* lane input.

* ===========================================================================
* Segment 1
* ===========================================================================
Xrep1_0   phb0      drive1_0  vdd vss spine_rep
Xrep1_1   phb1      drive1_1  vdd vss spine_rep
Xrep1_2   phb2      drive1_2  vdd vss spine_rep
Xrep1_3   phb3      drive1_3  vdd vss spine_rep
Xrep1_4   phb4      drive1_4  vdd vss spine_rep
Xrep1_5   phb5      drive1_5  vdd vss spine_rep
Xrep1_6   phb6      drive1_6  vdd vss spine_rep
Xrep1_7   phb7      drive1_7  vdd vss spine_rep
Rw1_0     drive1_0  tap1_ph4  {100*rfac}     $ 100 um segment
Cwn1_0    drive1_0  vss       {10f*cfac}     $ near half of the pi
Cwf1_0    tap1_ph4  vss       {10f*cfac}     $ far half of the pi
Ctap1_0   tap1_ph4  vss       {2f*cfac}      $ lane tap input
Cd1_0     drive1_0  vss       {cwire*cfac}   $ wire estimate
Ct1_0     tap1_ph4  vss       {cwire*cfac}   $ wire estimate
Rw1_1     drive1_1  tap1_ph5  {100*rfac}     $ 100 um segment
Cwn1_1    drive1_1  vss       {10f*cfac}     $ near half of the pi
Cwf1_1    tap1_ph5  vss       {10f*cfac}     $ far half of the pi
Ctap1_1   tap1_ph5  vss       {2f*cfac}      $ lane tap input
Cd1_1     drive1_1  vss       {cwire*cfac}   $ wire estimate
Ct1_1     tap1_ph5  vss       {cwire*cfac}   $ wire estimate
Rw1_2     drive1_2  tap1_ph6  {100*rfac}     $ 100 um segment
Cwn1_2    drive1_2  vss       {10f*cfac}     $ near half of the pi
Cwf1_2    tap1_ph6  vss       {10f*cfac}     $ far half of the pi
Ctap1_2   tap1_ph6  vss       {2f*cfac}      $ lane tap input
Cd1_2     drive1_2  vss       {cwire*cfac}   $ wire estimate
Ct1_2     tap1_ph6  vss       {cwire*cfac}   $ wire estimate
Rw1_3     drive1_3  tap1_ph7  {100*rfac}     $ 100 um segment
Cwn1_3    drive1_3  vss       {10f*cfac}     $ near half of the pi
Cwf1_3    tap1_ph7  vss       {10f*cfac}     $ far half of the pi
Ctap1_3   tap1_ph7  vss       {2f*cfac}      $ lane tap input
Cd1_3     drive1_3  vss       {cwire*cfac}   $ wire estimate
Ct1_3     tap1_ph7  vss       {cwire*cfac}   $ wire estimate
Rw1_4     drive1_4  tap1_ph0  {100*rfac}     $ 100 um segment
Cwn1_4    drive1_4  vss       {10f*cfac}     $ near half of the pi
Cwf1_4    tap1_ph0  vss       {10f*cfac}     $ far half of the pi
Ctap1_4   tap1_ph0  vss       {2f*cfac}      $ lane tap input
Cd1_4     drive1_4  vss       {cwire*cfac}   $ wire estimate
Ct1_4     tap1_ph0  vss       {cwire*cfac}   $ wire estimate
Rw1_5     drive1_5  tap1_ph1  {100*rfac}     $ 100 um segment
Cwn1_5    drive1_5  vss       {10f*cfac}     $ near half of the pi
Cwf1_5    tap1_ph1  vss       {10f*cfac}     $ far half of the pi
Ctap1_5   tap1_ph1  vss       {2f*cfac}      $ lane tap input
Cd1_5     drive1_5  vss       {cwire*cfac}   $ wire estimate
Ct1_5     tap1_ph1  vss       {cwire*cfac}   $ wire estimate
Rw1_6     drive1_6  tap1_ph2  {100*rfac}     $ 100 um segment
Cwn1_6    drive1_6  vss       {10f*cfac}     $ near half of the pi
Cwf1_6    tap1_ph2  vss       {10f*cfac}     $ far half of the pi
Ctap1_6   tap1_ph2  vss       {2f*cfac}      $ lane tap input
Cd1_6     drive1_6  vss       {cwire*cfac}   $ wire estimate
Ct1_6     tap1_ph2  vss       {cwire*cfac}   $ wire estimate
Rw1_7     drive1_7  tap1_ph3  {100*rfac}     $ 100 um segment
Cwn1_7    drive1_7  vss       {10f*cfac}     $ near half of the pi
Cwf1_7    tap1_ph3  vss       {10f*cfac}     $ far half of the pi
Ctap1_7   tap1_ph3  vss       {2f*cfac}      $ lane tap input
Cd1_7     drive1_7  vss       {cwire*cfac}   $ wire estimate
Ct1_7     tap1_ph3  vss       {cwire*cfac}   $ wire estimate

* ===========================================================================
* Segment 2
* ===========================================================================
Xrep2_0   tap1_ph4  drive2_0  vdd vss spine_rep
Xrep2_1   tap1_ph5  drive2_1  vdd vss spine_rep
Xrep2_2   tap1_ph6  drive2_2  vdd vss spine_rep
Xrep2_3   tap1_ph7  drive2_3  vdd vss spine_rep
Xrep2_4   tap1_ph0  drive2_4  vdd vss spine_rep
Xrep2_5   tap1_ph1  drive2_5  vdd vss spine_rep
Xrep2_6   tap1_ph2  drive2_6  vdd vss spine_rep
Xrep2_7   tap1_ph3  drive2_7  vdd vss spine_rep
Rw2_0     drive2_0  tap2_ph0  {100*rfac}     $ 100 um segment
Cwn2_0    drive2_0  vss       {10f*cfac}     $ near half of the pi
Cwf2_0    tap2_ph0  vss       {10f*cfac}     $ far half of the pi
Ctap2_0   tap2_ph0  vss       {2f*cfac}      $ lane tap input
Cd2_0     drive2_0  vss       {cwire*cfac}   $ wire estimate
Ct2_0     tap2_ph0  vss       {cwire*cfac}   $ wire estimate
Rw2_1     drive2_1  tap2_ph1  {100*rfac}     $ 100 um segment
Cwn2_1    drive2_1  vss       {10f*cfac}     $ near half of the pi
Cwf2_1    tap2_ph1  vss       {10f*cfac}     $ far half of the pi
Ctap2_1   tap2_ph1  vss       {2f*cfac}      $ lane tap input
Cd2_1     drive2_1  vss       {cwire*cfac}   $ wire estimate
Ct2_1     tap2_ph1  vss       {cwire*cfac}   $ wire estimate
Rw2_2     drive2_2  tap2_ph2  {100*rfac}     $ 100 um segment
Cwn2_2    drive2_2  vss       {10f*cfac}     $ near half of the pi
Cwf2_2    tap2_ph2  vss       {10f*cfac}     $ far half of the pi
Ctap2_2   tap2_ph2  vss       {2f*cfac}      $ lane tap input
Cd2_2     drive2_2  vss       {cwire*cfac}   $ wire estimate
Ct2_2     tap2_ph2  vss       {cwire*cfac}   $ wire estimate
Rw2_3     drive2_3  tap2_ph3  {100*rfac}     $ 100 um segment
Cwn2_3    drive2_3  vss       {10f*cfac}     $ near half of the pi
Cwf2_3    tap2_ph3  vss       {10f*cfac}     $ far half of the pi
Ctap2_3   tap2_ph3  vss       {2f*cfac}      $ lane tap input
Cd2_3     drive2_3  vss       {cwire*cfac}   $ wire estimate
Ct2_3     tap2_ph3  vss       {cwire*cfac}   $ wire estimate
Rw2_4     drive2_4  tap2_ph4  {100*rfac}     $ 100 um segment
Cwn2_4    drive2_4  vss       {10f*cfac}     $ near half of the pi
Cwf2_4    tap2_ph4  vss       {10f*cfac}     $ far half of the pi
Ctap2_4   tap2_ph4  vss       {2f*cfac}      $ lane tap input
Cd2_4     drive2_4  vss       {cwire*cfac}   $ wire estimate
Ct2_4     tap2_ph4  vss       {cwire*cfac}   $ wire estimate
Rw2_5     drive2_5  tap2_ph5  {100*rfac}     $ 100 um segment
Cwn2_5    drive2_5  vss       {10f*cfac}     $ near half of the pi
Cwf2_5    tap2_ph5  vss       {10f*cfac}     $ far half of the pi
Ctap2_5   tap2_ph5  vss       {2f*cfac}      $ lane tap input
Cd2_5     drive2_5  vss       {cwire*cfac}   $ wire estimate
Ct2_5     tap2_ph5  vss       {cwire*cfac}   $ wire estimate
Rw2_6     drive2_6  tap2_ph6  {100*rfac}     $ 100 um segment
Cwn2_6    drive2_6  vss       {10f*cfac}     $ near half of the pi
Cwf2_6    tap2_ph6  vss       {10f*cfac}     $ far half of the pi
Ctap2_6   tap2_ph6  vss       {2f*cfac}      $ lane tap input
Cd2_6     drive2_6  vss       {cwire*cfac}   $ wire estimate
Ct2_6     tap2_ph6  vss       {cwire*cfac}   $ wire estimate
Rw2_7     drive2_7  tap2_ph7  {100*rfac}     $ 100 um segment
Cwn2_7    drive2_7  vss       {10f*cfac}     $ near half of the pi
Cwf2_7    tap2_ph7  vss       {10f*cfac}     $ far half of the pi
Ctap2_7   tap2_ph7  vss       {2f*cfac}      $ lane tap input
Cd2_7     drive2_7  vss       {cwire*cfac}   $ wire estimate
Ct2_7     tap2_ph7  vss       {cwire*cfac}   $ wire estimate

* ===========================================================================
* Segment 3
* ===========================================================================
Xrep3_0   tap2_ph0  drive3_0  vdd vss spine_rep
Xrep3_1   tap2_ph1  drive3_1  vdd vss spine_rep
Xrep3_2   tap2_ph2  drive3_2  vdd vss spine_rep
Xrep3_3   tap2_ph3  drive3_3  vdd vss spine_rep
Xrep3_4   tap2_ph4  drive3_4  vdd vss spine_rep
Xrep3_5   tap2_ph5  drive3_5  vdd vss spine_rep
Xrep3_6   tap2_ph6  drive3_6  vdd vss spine_rep
Xrep3_7   tap2_ph7  drive3_7  vdd vss spine_rep
Rw3_0     drive3_0  tap3_ph4  {100*rfac}     $ 100 um segment
Cwn3_0    drive3_0  vss       {10f*cfac}     $ near half of the pi
Cwf3_0    tap3_ph4  vss       {10f*cfac}     $ far half of the pi
Ctap3_0   tap3_ph4  vss       {2f*cfac}      $ lane tap input
Cd3_0     drive3_0  vss       {cwire*cfac}   $ wire estimate
Ct3_0     tap3_ph4  vss       {cwire*cfac}   $ wire estimate
Rw3_1     drive3_1  tap3_ph5  {100*rfac}     $ 100 um segment
Cwn3_1    drive3_1  vss       {10f*cfac}     $ near half of the pi
Cwf3_1    tap3_ph5  vss       {10f*cfac}     $ far half of the pi
Ctap3_1   tap3_ph5  vss       {2f*cfac}      $ lane tap input
Cd3_1     drive3_1  vss       {cwire*cfac}   $ wire estimate
Ct3_1     tap3_ph5  vss       {cwire*cfac}   $ wire estimate
Rw3_2     drive3_2  tap3_ph6  {100*rfac}     $ 100 um segment
Cwn3_2    drive3_2  vss       {10f*cfac}     $ near half of the pi
Cwf3_2    tap3_ph6  vss       {10f*cfac}     $ far half of the pi
Ctap3_2   tap3_ph6  vss       {2f*cfac}      $ lane tap input
Cd3_2     drive3_2  vss       {cwire*cfac}   $ wire estimate
Ct3_2     tap3_ph6  vss       {cwire*cfac}   $ wire estimate
Rw3_3     drive3_3  tap3_ph7  {100*rfac}     $ 100 um segment
Cwn3_3    drive3_3  vss       {10f*cfac}     $ near half of the pi
Cwf3_3    tap3_ph7  vss       {10f*cfac}     $ far half of the pi
Ctap3_3   tap3_ph7  vss       {2f*cfac}      $ lane tap input
Cd3_3     drive3_3  vss       {cwire*cfac}   $ wire estimate
Ct3_3     tap3_ph7  vss       {cwire*cfac}   $ wire estimate
Rw3_4     drive3_4  tap3_ph0  {100*rfac}     $ 100 um segment
Cwn3_4    drive3_4  vss       {10f*cfac}     $ near half of the pi
Cwf3_4    tap3_ph0  vss       {10f*cfac}     $ far half of the pi
Ctap3_4   tap3_ph0  vss       {2f*cfac}      $ lane tap input
Cd3_4     drive3_4  vss       {cwire*cfac}   $ wire estimate
Ct3_4     tap3_ph0  vss       {cwire*cfac}   $ wire estimate
Rw3_5     drive3_5  tap3_ph1  {100*rfac}     $ 100 um segment
Cwn3_5    drive3_5  vss       {10f*cfac}     $ near half of the pi
Cwf3_5    tap3_ph1  vss       {10f*cfac}     $ far half of the pi
Ctap3_5   tap3_ph1  vss       {2f*cfac}      $ lane tap input
Cd3_5     drive3_5  vss       {cwire*cfac}   $ wire estimate
Ct3_5     tap3_ph1  vss       {cwire*cfac}   $ wire estimate
Rw3_6     drive3_6  tap3_ph2  {100*rfac}     $ 100 um segment
Cwn3_6    drive3_6  vss       {10f*cfac}     $ near half of the pi
Cwf3_6    tap3_ph2  vss       {10f*cfac}     $ far half of the pi
Ctap3_6   tap3_ph2  vss       {2f*cfac}      $ lane tap input
Cd3_6     drive3_6  vss       {cwire*cfac}   $ wire estimate
Ct3_6     tap3_ph2  vss       {cwire*cfac}   $ wire estimate
Rw3_7     drive3_7  tap3_ph3  {100*rfac}     $ 100 um segment
Cwn3_7    drive3_7  vss       {10f*cfac}     $ near half of the pi
Cwf3_7    tap3_ph3  vss       {10f*cfac}     $ far half of the pi
Ctap3_7   tap3_ph3  vss       {2f*cfac}      $ lane tap input
Cd3_7     drive3_7  vss       {cwire*cfac}   $ wire estimate
Ct3_7     tap3_ph3  vss       {cwire*cfac}   $ wire estimate

* ===========================================================================
* Segment 4
* ===========================================================================
Xrep4_0   tap3_ph4  drive4_0  vdd vss spine_rep
Xrep4_1   tap3_ph5  drive4_1  vdd vss spine_rep
Xrep4_2   tap3_ph6  drive4_2  vdd vss spine_rep
Xrep4_3   tap3_ph7  drive4_3  vdd vss spine_rep
Xrep4_4   tap3_ph0  drive4_4  vdd vss spine_rep
Xrep4_5   tap3_ph1  drive4_5  vdd vss spine_rep
Xrep4_6   tap3_ph2  drive4_6  vdd vss spine_rep
Xrep4_7   tap3_ph3  drive4_7  vdd vss spine_rep
Rw4_0     drive4_0  tap4_ph0  {100*rfac}     $ 100 um segment
Cwn4_0    drive4_0  vss       {10f*cfac}     $ near half of the pi
Cwf4_0    tap4_ph0  vss       {10f*cfac}     $ far half of the pi
Ctap4_0   tap4_ph0  vss       {2f*cfac}      $ lane tap input
Cd4_0     drive4_0  vss       {cwire*cfac}   $ wire estimate
Ct4_0     tap4_ph0  vss       {cwire*cfac}   $ wire estimate
Rw4_1     drive4_1  tap4_ph1  {100*rfac}     $ 100 um segment
Cwn4_1    drive4_1  vss       {10f*cfac}     $ near half of the pi
Cwf4_1    tap4_ph1  vss       {10f*cfac}     $ far half of the pi
Ctap4_1   tap4_ph1  vss       {2f*cfac}      $ lane tap input
Cd4_1     drive4_1  vss       {cwire*cfac}   $ wire estimate
Ct4_1     tap4_ph1  vss       {cwire*cfac}   $ wire estimate
Rw4_2     drive4_2  tap4_ph2  {100*rfac}     $ 100 um segment
Cwn4_2    drive4_2  vss       {10f*cfac}     $ near half of the pi
Cwf4_2    tap4_ph2  vss       {10f*cfac}     $ far half of the pi
Ctap4_2   tap4_ph2  vss       {2f*cfac}      $ lane tap input
Cd4_2     drive4_2  vss       {cwire*cfac}   $ wire estimate
Ct4_2     tap4_ph2  vss       {cwire*cfac}   $ wire estimate
Rw4_3     drive4_3  tap4_ph3  {100*rfac}     $ 100 um segment
Cwn4_3    drive4_3  vss       {10f*cfac}     $ near half of the pi
Cwf4_3    tap4_ph3  vss       {10f*cfac}     $ far half of the pi
Ctap4_3   tap4_ph3  vss       {2f*cfac}      $ lane tap input
Cd4_3     drive4_3  vss       {cwire*cfac}   $ wire estimate
Ct4_3     tap4_ph3  vss       {cwire*cfac}   $ wire estimate
Rw4_4     drive4_4  tap4_ph4  {100*rfac}     $ 100 um segment
Cwn4_4    drive4_4  vss       {10f*cfac}     $ near half of the pi
Cwf4_4    tap4_ph4  vss       {10f*cfac}     $ far half of the pi
Ctap4_4   tap4_ph4  vss       {2f*cfac}      $ lane tap input
Cd4_4     drive4_4  vss       {cwire*cfac}   $ wire estimate
Ct4_4     tap4_ph4  vss       {cwire*cfac}   $ wire estimate
Rw4_5     drive4_5  tap4_ph5  {100*rfac}     $ 100 um segment
Cwn4_5    drive4_5  vss       {10f*cfac}     $ near half of the pi
Cwf4_5    tap4_ph5  vss       {10f*cfac}     $ far half of the pi
Ctap4_5   tap4_ph5  vss       {2f*cfac}      $ lane tap input
Cd4_5     drive4_5  vss       {cwire*cfac}   $ wire estimate
Ct4_5     tap4_ph5  vss       {cwire*cfac}   $ wire estimate
Rw4_6     drive4_6  tap4_ph6  {100*rfac}     $ 100 um segment
Cwn4_6    drive4_6  vss       {10f*cfac}     $ near half of the pi
Cwf4_6    tap4_ph6  vss       {10f*cfac}     $ far half of the pi
Ctap4_6   tap4_ph6  vss       {2f*cfac}      $ lane tap input
Cd4_6     drive4_6  vss       {cwire*cfac}   $ wire estimate
Ct4_6     tap4_ph6  vss       {cwire*cfac}   $ wire estimate
Rw4_7     drive4_7  tap4_ph7  {100*rfac}     $ 100 um segment
Cwn4_7    drive4_7  vss       {10f*cfac}     $ near half of the pi
Cwf4_7    tap4_ph7  vss       {10f*cfac}     $ far half of the pi
Ctap4_7   tap4_ph7  vss       {2f*cfac}      $ lane tap input
Cd4_7     drive4_7  vss       {cwire*cfac}   $ wire estimate
Ct4_7     tap4_ph7  vss       {cwire*cfac}   $ wire estimate

.ends spine
