# ipath_rc: preset settling

The preset of the first version was a 10 kOhm / 10 kOhm divider (5 kOhm Thevenin) with lvt rail switches, joined to Ci through a transmission gate. In benches/ipath.py (tt, 25 C, schematic, iscp on iout with equal inputs at 0.34 V and pul low, vi_preset from 1 kOhm with a 20 ps edge, 800 ns record) vi took 476 ns to come within 1 mV of its final value from 0.15 V and 490 ns from 0.55 V, against the 100 ns allowed. The time constant was about 90 ns, because the transmission gate added 2 to 3 kOhm at vdd/2 to the 5 kOhm divider.

The divider is now 1.2 kOhm / 1.2 kOhm tied straight to iout, with no transmission gate. Each arm has two rvt switches in series (about 30 Ohm each). While vi_preset is low the node between them is clamped to the opposite rail, so the switch next to iout is held off with its gate 0.15 to 0.55 V beyond its source. This keeps the idle leakage into Ci below 1 nA even at ss and 125 C, although the switches are about 25 times wider than before. Ci and the ripple filter are unchanged.

The results of benches/ipath.py (schematic, 300 ns record) are given below. The preset current flows only while vi_preset is high. The idle supply is the leakage of one ipath_rc with vi_preset low, and the idle leakage is the worst current out of iout held at 0.25, 0.35 and 0.45 V.

| Corner | Settling from 0.15 V | Settling from 0.55 V | Preset level | Preset current | Idle leakage at iout | Idle supply |
|---|---|---|---|---|---|---|
| tt, 25 C | 43.7 ns | 43.6 ns | 349.8 mV | 282 uA | -0.30 nA | 9.4 nA |
| ss, 125 C | 57.6 ns | 59.4 ns | 331.3 mV (vdd/2 - 1.2 mV) | 230 uA | -0.75 nA | 347 nA |
| ff, -40 C | 31.8 ns | 30.7 ns | 368.0 mV | 350 uA | -0.41 nA | 4.2 nA |

The level sits 1.2 mV below vdd/2 at ss because the PMOS arm's on-resistance grows more than the NMOS arm's there. The preset was not run with mismatch, in the closed loop, or on an extracted netlist.
