# hbinv boost rail and pump node peaks

A boost capacitor charged to vdd each cycle gives an on level of vdd (1 + k), with k the ratio of the boost capacitor to the total. With passives at +15 % and 0.735 V, or at -15 % and 0.665 V, no single k keeps the level between vdd + 0.25 V and 1.05 V, and a diode clamp on a floating bootstrapped node droops through the 2 ns tracking phase because its current is exponential. hbinv therefore uses a DC boost rail. A cross-coupled doubler at the reference rate charges a 300 fF reservoir, and an nmos_lvt diode to vdd takes the surplus. Near 0.3 V of gate voltage that device's current moves little between ss hot and ff cold, so the rail sits near vdd + 0.28 V. A level shifter on the rail drives gate_p and gate_n.

The first pump (40 fF flying capacitors, 2-fin drive inverters, 2-fin transfer switches, ck2 driven from ck1) put the flying nodes at 1.21 V for a moment after each edge (benches/frontend.py, tt, 25 C, schematic), above the 1.1 V that the devices should see. The flying node rose before the other node fell, so its transfer switch was still off. Both drive inverters now switch together from refd and refn, with 1 fin at l = 42n, and the transfer switches are 4 fins. The peak at ff (-40 C, 0.735 V) fell from 1.17 V to 1.09 V.

The first boost figures at the crossings were read 8 cycles after power-on, before the rail had settled (it was still rising by 35 mV a cycle at ff with passives +15 %). Settled, that crossing gave 1.056 V, over the 1.05 V limit. The bench now starts the rail near its level and prints its drift over the last cycle. The flying capacitors were cut to 18 fF and the clamp to 1 fin, which gave 1.041 V there and vdd + 0.275 V at ss with passives -15 %.
