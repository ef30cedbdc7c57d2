# Ring drift target for the bias current

## 1. Result

The ring was run at a fixed coarse band with its header and fine DAC mirrored from a diode-connected pmos_lvt (l = 42n) fed by a testbench current I_unit, with no temperature coefficient. The frequency at each temperature is listed below (ring_vco with phase_buf, isobuf and tspc_div8 loads, band 12, fine 32, vi 0.35 V, vp balanced, tt, vdd 0.70 V, rfac = cfac = 1).

| Temperature | I_unit | Frequency | vr |
|---|---|---|---|
| -40 C | 10.0 uA | 4.411 GHz | 0.348 V |
| 25 C | 10.0 uA | 4.532 GHz | 0.337 V |
| 125 C | 10.0 uA | 4.734 GHz | 0.308 V |
| -40 C | 11.0 uA | 4.679 GHz | 0.348 V |
| 125 C | 9.0 uA | 4.457 GHz | 0.299 V |

At a fixed I_unit the ring speeds up by 7.3 % from -40 to 125 C. Its stages are slvt devices at about 0.34 V of supply, close to weak inversion, where the current at a given gate voltage rises with temperature although the kit's cards give the threshold no temperature coefficient. The frequency follows I_unit with an exponent of about 0.6.

## 2. Target

I_unit must fall by about 11 % from -40 to 125 C to hold the frequency of the 25 C point: 10.45 uA at -40 C, 10.0 uA at 25 C and 9.27 uA at 125 C (about -700 ppm/K, steeper above 25 C). With the exponent of 0.6, an error of 1 % in I_unit moves the frequency by 0.6 %, so the 2.5 % drift budget allows an I_unit error of about 4 % at either end.

An earlier version of this note asked for a rise of 12 %. It was measured on a first ring of lvt stages at 0.43 V, which slowed when hot. The stages were changed to slvt at a lower vr to give the fine DAC and the transconductors headroom, and the sign of the drift changed with them. With the bias block as it was at the time of this run (I_unit rising by about 13 %), band 12 moved from 4.27 GHz at -40 C to 4.93 GHz at 125 C.

## 3. Run

Scratch testbench built on benches/ring.py with its flat_bias option (Iunit into a one-fin pmos_lvt diode), frequency over the eight phases between 1.4 and 2.4 ns after a kick released at 0.25 ns. benches/drift.py prints the drift with the real bias block (drift_pct) and with a flat I_unit (drift_uncompensated_pct).
