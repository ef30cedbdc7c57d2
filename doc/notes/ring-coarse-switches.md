# Coarse bank switches and range ratio

## 1. Cause

The coarse bank's switches were nmos_lvt of 1 to 16 fins. At about 7.5 kOhm a fin at ss, 125 C, the MSB switch's on-resistance times its 83 fF (72 fF x cfac) was about 39 ps, more than a stage delay (about 28 ps at 4.5 GHz). The bank capacitors were then only partly switched in, by an amount that follows the device corner and the temperature, so the drift at fixed codes depended on the band (DR-41, DR-60). With these switches the bias block's ring showed, at ss at fine 32, band 0 moving -2.7 % and band 31 +10.1 % from -40 to 125 C (benches/ring.py quick pass, working tree before commit 7af3bb8).

## 2. Fix

Each unit of the bank now has 13 nmos_slvt fins of switch (13 to 208 fins), which gives 0.53 kOhm against 4.8 fF at ss, 125 C, a time constant of 2.6 ps, about a tenth of a stage delay at 4.0 to 5.0 GHz. The unit capacitor was cut from 4.5 to 4.2 fF (MSB 67.2 fF) to bring the range ratio at fine 32 from about 1.9 toward 1.8, since the ring's frequency at fixed codes now spreads only about 1.12 over the corners.

## 3. Result

With the wide switches and 4 of 40 PTAT fingers, the drift bench's bands in use drift within 0.66 % of each other at tt (-1.84 to -2.50 %), 0.60 % at ss and 0.76 % at ff (doc/notes/bias-switched-capacitor-reference.md, section 6).

The range ratio went the other way from the aim. With the switches now fully on, the binary capacitors act at their whole value, and the ring bench's quick pass at tt (commit 54ba895, fine 32, vi mid) gives a ratio of 2.08 at -40 C (6.102 to 2.932 GHz) and 2.04 at 125 C (6.062 to 2.969 GHz), with a step of 3.27 % at code 0 and up to 3.01 % in the bands that serve 4.0 to 5.0 GHz (bands 6 to 15). The 2.5 % step of the plan is therefore missed. The range rows keep a wide margin (2.74 and 2.81 GHz against 4.0, 6.42 and 6.37 GHz against 5.0), so the bank can shrink. Scaling the ratio from 2.06 to 1.8 needs the switched capacitance cut by about a quarter, a unit near 3.2 fF with Cfix kept (computed from the quick pass, not run).
