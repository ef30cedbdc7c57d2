* ---------------------------------------------------------------------------
* coarse_bank.sp : 5-bit switched capacitors on one ring node
* ---------------------------------------------------------------------------
.subckt coarse_bank node coarse4 coarse3 coarse2 coarse1 coarse0 vss

* fixed capacitor
Cfix node vss {60f*cfac}  $ with the stage and load capacitance, sets the fastest band near 6 GHz

* binary capacitors
C4 node bot4 {67.2f*cfac}  $ 16 units, MSB
C3 node bot3 {33.6f*cfac}  $ 8 units
C2 node bot2 {16.8f*cfac}  $ 4 units
C1 node bot1 {8.4f*cfac}   $ 2 units
C0 node bot0 {4.2f*cfac}   $ unit, range ratio near 1.8 at fine 32

* switches
* 13 slvt fins a unit keep R_on C under 2.5 ps at ss, 125 C (about 7 kOhm a fin), a
* tenth of a stage delay at 4.5 GHz, so the band does not change the ring's drift.
Nsw4 bot4 coarse4 vss vss nmos_slvt nfin=208 l=21n  $ 16 units
Nsw3 bot3 coarse3 vss vss nmos_slvt nfin=104 l=21n  $ 8 units
Nsw2 bot2 coarse2 vss vss nmos_slvt nfin=52  l=21n  $ 4 units
Nsw1 bot1 coarse1 vss vss nmos_slvt nfin=26  l=21n  $ 2 units
Nsw0 bot0 coarse0 vss vss nmos_slvt nfin=13  l=21n  $ unit

* wire load
Cbot4 bot4 vss {cwire*cfac}  $ wire estimate
Cbot3 bot3 vss {cwire*cfac}  $ wire estimate
Cbot2 bot2 vss {cwire*cfac}  $ wire estimate
Cbot1 bot1 vss {cwire*cfac}  $ wire estimate
Cbot0 bot0 vss {cwire*cfac}  $ wire estimate
.ends coarse_bank
