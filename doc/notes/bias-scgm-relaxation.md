# Bias: relaxation of the switched-capacitor loop

## 1. What was seen

The first version of the switched-capacitor constant-gm loop in cells/bias.sp never settled. In benches/bias.py at tt, 25 C, the pump current and the loop's NMOS gate swung in a relaxation cycle of about 45 ns, and the start-up detector fired again in every cycle. The 18/N ratios read from that run were meaningless (ibias_p from 3.2 to 6.2 uA in no order).

## 2. Cause

The source node of the 4x device carries a 4 pF hold capacitor, so the node is frozen over a few nanoseconds. With the source frozen, the loop's positive feedback has a gain of gm_b / gm_a, which is above one in moderate inversion (gm/ID 33 against 25 in gmid_tt). The start-up injector, placed between the PMOS gate and the NMOS diode, then drove the NMOS gate to 0.53 V, charged the hold capacitor to 0.1 V and switched the 4x device off. The current collapsed while the capacitor discharged through the switched capacitor, the detector fired again, and the cycle repeated.

## 3. Fix

A 2 pF capacitor on the PMOS mirror gate (Cscgm_p) makes that node the dominant pole, so the source node follows the loop and the loop gain stays below one. The injector now pulls the PMOS gate node to vss, so it no longer feeds the node that its own detector watches, and the detector device was cut to 4 fins so that it releases at about a third of the running current. The loop then settled about 250 ns after the start of the supply ramp, with one overshoot of about 20 % (the pump transient of benches/bias.py with its waveforms written out, tt, 25 C, cells/bias.sp with Cscgm_s at 300 fF and the unstacked outputs of that time). The bench therefore lets the loop settle for 500 ns before it reads the pump currents.
