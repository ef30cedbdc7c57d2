* ---------------------------------------------------------------------------
* coarse_bank.sp : 5-bit switched capacitors on one ring node
* ---------------------------------------------------------------------------
.subckt coarse_bank node coarse4 coarse3 coarse2 coarse1 coarse0 vss

* fixed capacitor
Cfix node vss {60f*cfac}  $ with the stage and load capacitance, sets the fastest band near 6 GHz

* binary capacitors
C4 node bot4 {72f*cfac}  $ 16 units, MSB
C3 node bot3 {36f*cfac}  $ 8 units
C2 node bot2 {18f*cfac}  $ 4 units
C1 node bot1 {9f*cfac}   $ 2 units
C0 node bot0 {4.5f*cfac} $ unit, band step 1.9 to 2.8 % at tt

* switches
Nsw4 bot4 coarse4 vss vss nmos_lvt nfin=16 l=21n  $ scaled with its capacitor, equal RC for every bit
Nsw3 bot3 coarse3 vss vss nmos_lvt nfin=8  l=21n  $ scaled with its capacitor
Nsw2 bot2 coarse2 vss vss nmos_lvt nfin=4  l=21n  $ scaled with its capacitor
Nsw1 bot1 coarse1 vss vss nmos_lvt nfin=2  l=21n  $ scaled with its capacitor
Nsw0 bot0 coarse0 vss vss nmos_lvt nfin=1  l=21n  $ unit switch

* wire load
Cbot4 bot4 vss {cwire*cfac}  $ wire estimate
Cbot3 bot3 vss {cwire*cfac}  $ wire estimate
Cbot2 bot2 vss {cwire*cfac}  $ wire estimate
Cbot1 bot1 vss {cwire*cfac}  $ wire estimate
Cbot0 bot0 vss {cwire*cfac}  $ wire estimate
.ends coarse_bank
