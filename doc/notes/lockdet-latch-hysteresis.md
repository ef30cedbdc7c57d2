# lockdet comparator hysteresis from its NAND latch

## 1. Failure

benches/lockdet.py at ff, -40 C (schematic, N = 16) stopped with "positive turn: the held sample keeps its sign (6.2 and 181.9 mV) where the flag turns". The late pair held +6.2 mV, yet its comparator left pos_q low, and only the next sample (+181.9 mV) set it. tt and ss had passed with the same cell.

A rerun of the sweep up to that sample with the comparator's internal nodes saved showed the input settled at +6.3 mV well before the clock, the pair drain on the a side (pos_xa) falling faster as it should, and yet pos_ob falling first and winning. Each StrongARM output drove one input of the NAND latch directly. The NAND whose other input was high (the state held from the last cycle) had its series device on, so its input device presented its full channel capacitance, while the other NAND's input device sat above an open series device. The output that had to fall to change the state carried more capacitance, so the comparator favoured the state it already held by more than 6 mV, about one degree of phase.

## 2. Fix

Each StrongARM output now drives one minimum inverter, and a second inverter drives the NAND latch. Both outputs see the same load whatever the latch holds. The comparator clock was also slowed by two long-channel stages with 1 fF each, so it rises about 30 ps after gate_p passes vdd/2, well after the held samples settle (about 5 ps). With both changes the ff run passed with turns of +43.8 and -46.1 degrees at N = 16 and +43.8 and -46.2 degrees at N = 20.

## 3. Not checked

A comparator offset from mismatch was not simulated. The bench's check that the held sample changes sign exactly where its flag turns catches a hysteresis or offset larger than the held sample at the nearest record, which is at least a few mV at the 12 degree sweep step.
