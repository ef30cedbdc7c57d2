# Bias: temperature mix of the ring unit current

## 1. Design

The ring unit current is the sum of 40 NMOS fingers (nmos_lvt, 2 fins, l = 42n) into the diode-connected pmos_lvt that sets vbp. Each finger carries about 1 uA at 25 C. A finger copies either the sub-threshold beta multiplier (PTAT) or the VGS/R loop, whose current falls slowly with temperature. Both loops are sized so that their fingers carry the same current at 25 C, so moving a finger from one loop to the other changes the temperature coefficient and leaves the 25 C value in place. The PTAT finger count (Nn_mix_p, m=) is the only setting, and Nn_mix_c takes the rest of the 40.

## 2. Target

The ring needs I_unit to rise by about 12 % from -40 to 125 C (9.5, 10.0 and 10.66 uA), as measured at a fixed coarse band with a testbench current in doc/notes/ring-drift-target.md. Since the frequency follows I_unit with an exponent of about 0.5, one finger (about 1.9 % of rise) moves the ring drift by about 1 %.

## 3. Characterisation

I_unit is read as the current of one pmos_lvt fin held at the diode's own bias. The table below was made by `python3 benches/bias.py --ptat-fingers M` at tt (0.70 V) with cells/bias.sp, each temperature from its own operating point.

| PTAT fingers | -40 C | 25 C | 125 C | Rise, -40 to 125 C |
|---|---|---|---|---|
| 10 | 9.785 uA | 10.06 uA | 10.33 uA | 5.6 % |
| 12 | 9.655 uA | 10.06 uA | 10.54 uA | 9.2 % |
| 14 | 9.524 uA | 10.06 uA | 10.76 uA | 13.0 % |
| 16 | 9.394 uA | 10.05 uA | 10.97 uA | 16.8 % |
| 18 | 9.263 uA | 10.05 uA | 11.18 uA | 20.7 % |

Fourteen PTAT fingers were used first. Against the target they leave I_unit 0.3 % low at -40 C and 0.9 % high at 125 C, which is about 0.5 % of ring frequency. The ring's target predates the fine DAC and the supply transconductors, so the count must be checked again against the drift bench (benches/drift.py) with the real bias block, and moved by whole fingers if the drift there exceeds the specification's 2.5 %.

## 4. Corners

The process corners move I_unit as a whole, mostly through rfac, and leave the rise close to the tt value. The figures below come from `python3 benches/bias.py --corner ss` and `--corner ff` with the same schematic and 14 PTAT fingers.

| Corner | -40 C | 25 C | 125 C | Rise, -40 to 125 C |
|---|---|---|---|---|
| ss, 0.665 V, rfac 1.15 | 7.679 uA | 8.336 uA | 8.947 uA | 16.5 % |
| tt, 0.70 V | 9.524 uA | 10.06 uA | 10.76 uA | 13.0 % |
| ff, 0.735 V, rfac 0.85 | 11.55 uA | 12.14 uA | 12.99 uA | 12.5 % |

## 5. Setting from the drift bench

The ring's own drift changed sign once the fine DAC and the supply transconductors were in place: with a flat I_unit the finished ring runs 7.3 % faster at 125 C than at -40 C (band 12, tt, `benches/drift.py`), so the fourteen PTAT fingers made the drift worse, 18.2 % with a fine margin of -9.1 %. The rise falls by about 1.9 % a finger, so the count was moved down. With two PTAT fingers `benches/drift.py` at tt gave a drift from 0.4 % (band 8) to 3.3 % (band 17), drift_pct = 3.29 and fine_margin_pct = 5.79. One finger takes about 1.5 % off every band, which centres the spread, so one PTAT finger and 39 VGS/R fingers are used.
