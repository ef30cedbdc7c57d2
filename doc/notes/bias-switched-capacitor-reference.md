# Bias: switched-capacitor ring current reference

## 1. Design

The ring unit current is now set by two switched capacitors clocked by the reference, so it goes as C f_ref V and no longer follows the resistors' spread. Each capacitor is taken through its two non-overlapping phases (phase1 connects it to the loop's node, phase2 empties it to vss), so its average current is C V f_ref.

| Loop | V across the switched capacitor | Capacitor | Current at tt, 25 C |
|---|---|---|---|
| VGS | VGS of Nn_ctat_a (nmos_lvt, 0.5 uA/fin) | Cctat_s, 36 fF | 2 uA |
| PTAT | n VT ln 8 of the 8:1 pair Nn_ptat_a, Nn_ptat_b | Cptat_s, 121 fF | 2 uA |

In the VGS loop a source follower (Nn_ctat_b) holds ctat_src at the gate voltage of Nn_ctat_a and refills the capacitor within each phase. Its dip when the capacitor connects is held under 10 % by Cctat_h and filtered for the mirror gates by Rctat_f and Cctat_f, which carry no DC current. The PTAT loop is the earlier constant-gm loop with an 8:1 ratio and a switched capacitor in place of its resistor.

Forty unit fingers of 1 uA at 25 C copy the two loops into the vbp diode, four on the PTAT loop and thirty-six on the VGS loop at present (section 5). The diode is forty fins at 1 uA/fin, so the header and every vbp mirror work at that density (doc/notes/ring-header-saturation.md). The pump bias currents are plain copies of vbp (4 and 2 fins), so the pumps follow the same V mix as the ring and the 18/N scaling from nsel is gone. nsel2 to nsel0 stay on the pin list, unused, so no assembly changed.

## 2. Supply slope

Every path from vdd into the unit current was found and cut in turn with a DC copy of the block (each switched capacitor as its average resistor) swept from 0.665 to 0.735 V. The unit current moved 41 % per volt at tt, 25 C with plain PMOS mirrors in both loops, because the mixing fingers copy Nn_ctat_a, and Np_ctat_a's drain-source voltage followed vdd while its diode's did not. Longer mirrors (l = 84n, then 280n) left it at 42 % per volt: the ratio error comes from drain-induced barrier lowering that does not fall with length in these models. A cascode on Nn_ctat_a with its gate on ctat_gp, meant to cancel the PMOS error with the NMOS one, overshot to -66 to -98 % per volt and failed at ss, -40 C.

The block now holds every drain that matters at a fixed voltage:

| Path | Remedy |
|---|---|
| both loops' PMOS mirrors | low-voltage cascodes on both sides, gates at lv_g; the mirrors work at the VSG difference of a 32:1 density ratio (Np_lv_d against the cascodes), about 4.5 VT, which clears the weak-inversion knee hot and leaves headroom cold |
| Nn_ptat_b | NMOS cascode (Nn_ptat_bc), whose drain-induced barrier lowering moved the PTAT drop with vdd |
| mixing fingers | cascode Nn_mix_cas, gate cas_g one finger VGS plus the 16:1 density difference of Nn_cas_b and the cascode |
| cascode gate current | taken from the VGS loop's own cascoded PMOS side, not through an NMOS whose drain followed vdd |
| start-up detectors | nmos types matched to the loop devices, so that the injectors are fully off once running |

The DC copy then gives 3.4 to 4.2 % per volt at tt, ff and ss, 125 C, and 7.5 % per volt at ss, -40 C. benches/bias.py measures the same slope on the switched-capacitor block in transient (section 4).

## 3. Start-up

The switched capacitors carry no DC current, so an operating point alone would find both loops off. Each capacitor therefore has a resistor of its average value (Rst_ctat, Rst_ptat) beside it until the reference has run for about ten cycles: a small capacitor pumps the node run up at the reference rate, and idle, its inverse, switches the resistors out. An operating point of the block stands on the resistors and starts near its running current. At power-up the ring start row is met at tt (start_ns 44.98, see section 4).

The loops' current overshoots about twice while both paths conduct and settles within 150 to 200 ns of the supply ramp. Benches that do not test the start-up (ring, drift) begin from the operating point of a copy in which each switched capacitor is its average resistor and run is held at vdd, given as .ic lines (benches/bias.py, settled_state).

## 4. Results

The figures below are still to be filled from benches/bias.py at each corner.
