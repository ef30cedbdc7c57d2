# lockdet and the load on its replica isobufs

## 1. Design

lockdet flags a phase error beyond one eighth of a ring period. Two isobuf replicas, the isobuf cell itself at the same vbp current, buffer ph1 - ph5 (the late pair, vq) and ph7 - ph3 (the early pair, vr). lockdet samples both on gate_p with switches and hold capacitors that copy sspd. The late sample is negative and the early one positive while the main sampler holds zero. The late sample turns positive when the error passes plus 45 degrees, and the early one turns negative at minus 45 degrees. Each held pair feeds a StrongARM comparator, buffered into a NAND latch that keeps the decision while the samplers track again. ph_err is the OR of the two latches. Only the sign of each sample is used, so the turn does not depend on the swing, the detector gain or the corner.

The comparators are clocked from gate_p through five inverters, two of them long-channel stages loaded with 1 fF, so they fire about 30 ps after the switches have opened and precharge while the samplers track. ph_err changes about 140 ps after gate_p falls (tt) and then holds for the rest of the reference period, so it is valid at the next ref rise with about 1.8 ns to spare. The ring's other two phases, ph2 and ph6, carry a third isobuf as an input dummy, so every ring node has one isobuf input on it.

The ports are listed in the table below.

| Port | Direction | Description |
|---|---|---|
| vq_p, vq_n | input | outputs of the isobuf replica on ph1 and ph5 (its ph0 and ph4 inputs) |
| vr_p, vr_n | input | outputs of the isobuf replica on ph7 and ph3 (its ph0 and ph4 inputs) |
| gate_p | input | boosted sampling gate from hbinv, also the comparator clock |
| ph_err | output | high when the last sample was more than 45 degrees from the lock point, full swing, read on the next ref rise |
| vdd, vss | supply | |

## 2. Failure

The first cell used 2-fin switches into quarter-size hold capacitors and put the rest of the main sampler's load on each replica output as a plain capacitor. With 15.5 fF the turns came out about 24 degrees late (+68 and -20 degrees at N = 20). The main isobuf sees its 16 fF hold capacitor through the 700 Ohm switch, which hides part of it at the ring frequency. With 7 fF the turns were right at N = 20 (+42.5 and -47.4 degrees) but 7 degrees early at N = 16 (+37.9 and -52.2), because a bare capacitor does not follow the main load's change with frequency. These runs were benches/lockdet.py at tt, 25 C, on the schematic.

The load was then placed behind 933 Ohm x rfac, four thirds of the main switch, so that it had the main branch's time constant. tt gave +46.3 and -43.7 degrees at N = 16 and +46.2 and -43.8 at N = 20, but ss at 125 C gave +50.5 and -39.5, a 5.6 degree error against the 5 degree limit. The resistor follows rfac while the switch follows the transistor corner and the temperature, so the two branches part at ss.

## 3. Fix

The replica switches now copy sspd (8 fins, gate_p) into 20.3 fF x cfac, which holds sspd's 16 fF, the pump gates, its dummy and the wire. Each replica isobuf then drives the main sampler's own load at every N, corner and temperature. Only the feedthrough dummies on gate_n are left out. The cost is gate_p load: 32 switch fins and the 1-fin clock inverter join sspd's 16 fins, three times the load that hbinv was sized for. At tt the boosted level before the sample was 0.981 to 0.991 V in the lockdet bench, the gate_p fall from 90 to 10 % took 10.4 ps, and ref to gate_p took 13.9 ps. hbinv's own bench has not been rerun with this load.

## 4. Results

The figures below are from `python3 benches/lockdet.py --corner X` on the schematic, each corner at its own supply, temperature and passives. The turns are in degrees of the ring period from the main sampler's lock point, positive for a sample taken later in the ring's cycle. The power is that of the capture run at N = 20 with the real ring and bias block.

| Figure | tt, 25 C | ss, 125 C | ff, -40 C | Limit |
|---|---|---|---|---|
| turn_pos_deg_n16 | 45.25 | 45.69 | 43.79 | 45 plus or minus 5 |
| turn_neg_deg_n16 | -44.82 | -44.40 | -46.13 | -45 plus or minus 5 |
| turn_pos_deg_n20 | 45.40 | 45.44 | 43.81 | 45 plus or minus 5 |
| turn_neg_deg_n20 | -44.64 | -44.54 | -46.16 | -45 plus or minus 5 |
| error_deg | 0.40 | 0.69 | 1.21 | at most 5 |
| ring at the N = 20 codes (GHz) | 4.987 | 4.620 | 5.020 | |
| power, main isobuf (uW) | 119 | 87 | 152 | |
| power, both replicas (uW) | 238 | 174 | 303 | |
| power, input dummy (uW) | 85 | 64 | 110 | |
| power, lockdet (uW) | 1.1 | 1.5 | 1.3 | |
| CPU time of the bench (s) | 164 | 172 | 265 | 300 |

The replicas and the dummy draw 0.32 mW at tt against the plan's 1.2 mW for them. The turns agree between N = 16 and 20 within 0.2 degrees at every corner. The remaining offsets (up to 1.2 degrees early at ff) were not traced.

## 5. Open points

No mismatch was run. ASAP7 has no mismatch models, and the bench sets no delvtrand. The held samples move about 7 mV a degree near their zeros (tt, N = 20), so a comparator offset of 10 mV shifts a turn by about 1.4 degrees. The bench's sweep covers 132 degrees about the lock point. A full circle on the ring itself at tt, N = 20 (lockdet-bench-replay.md) kept ph_err set at every sample outside the window, and was not run at the other corners. The crossings of supply and passives were not run. The loop bench and the logic bench do not yet include lockdet, and the loss-of-lock count (8 of 64 cycles) has not been run against it.
