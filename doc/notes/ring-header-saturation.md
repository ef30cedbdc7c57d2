# Header saturation at ss, -40 C

## 1. Cause

The header (Np_head) and the vbp diode ran at 10 uA a fin. At ss, -40 C that density needs about 0.57 V of VSG, so vbp sat near 0.1 V and the header, with about 0.28 V across it, delivered 0.85 of its diode-condition current (DR-61). A DC testbench of one diode fin and one header fin at ss, -40 C and 0.632 V gives the ratios below for a header drain at 0.35 V.

| Density | l = 42n | l = 84n |
|---|---|---|
| 10 uA/fin | 0.878 | 0.838 |
| 2.5 uA/fin | 0.967 | 0.954 |
| 1.25 uA/fin | 0.983 | 0.976 |

A longer device is worse at the same density, because its higher VSG costs more headroom than it saves in output conductance.

## 2. Fix

The vbp diode and the header were widened ten times, to 40 and 1700 fins at 1 uA a fin, and every other vbp mirror was given ten times its fins, so that its current is unchanged:

| Mirror | Cell | Fins | Current |
|---|---|---|---|
| Np_vbp | bias | 40 | 40 uA, the diode |
| Np_head | ring_supply | 1700 | 1.7 mA at tt, 25 C |
| Np_tail_ref | ring_supply | 10 | one I_unit |
| Np_int_tail | ring_supply | 30 | three I_unit |
| Np_copy | isobuf | 20 | 20 uA |
| Np_out_p, Np_out_i | bias | 4, 2 | pump bias, 4 and 2 uA |
| fingers | fine_dac | 1 to 32 | one fin an LSB |

## 3. Result

benches/bias.py runs ring_vco in band 0 at fine 63 and vi 0.55 V (its largest current) at 0.665 V and compares a header fin whose drain follows vr with a fin at the diode condition. At ss, -40 C the header delivers 0.9785 of its diode-condition current with vr at 0.398 V (schematic, 67 s of CPU). The ring bench prints the same figure (header_ratio) in its highest-current window at its own corner supply.
