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

## 4. Reference ripple

Each switched capacitor draws its charge once a reference cycle, so the loops' nodes carry a 250 MHz ripple. The first ring bench runs of the branch (commit 7af3bb8, tt, -40 and 125 C) read fine steps from 0.028 to 0.286 % while the measured ranges were an even 9.6 and 8.7 %: the unit current carried 0.67 % peak to peak of ripple, averaged over the bench's 0.45 ns windows, so two windows at different reference phases differed by more than a step. In a run of the block alone with a 1700-fin header as its load (tt, -40 C), the ripple came mainly through the cascode gate (3 mV peak to peak on cas_g and mix_d), whose current was copied from ctat_gp where the follower's refill pulses land. Feeding Np_cas through a 20 ns filter cut it to 0.155 %, and 40 ns mixing-finger filters (Rmix_c, Rmix_p) to 0.073 %. The ring bench at tt on commit 54ba895 gives the steps with these filters (doc/notes/ring-fine-dac-vss.md).

## 5. Results

The figures below come from `python3 benches/bias.py --corner X` (schematic) on the cells of commit 845b72b, one run a corner with the process, passives and temperatures listed. The unit current and the pump currents are read at 0.665 V after a power-up, the slope from a step of vdd from 0.665 to 0.735 V, and the header figure in band 0 at fine 63 and vi 0.55 V with vdd at 0.665 V. The CPU time is that of the whole run with eight to ten other simulations on the machine.

| Figure | tt | ss | ff |
|---|---|---|---|
| unit current, -40 / 25 / 125 C | 40.86 / 40.17 / 38.86 uA | 50.26 / 50.06 / 48.94 uA | 32.55 / 31.65 / 30.67 uA |
| supply slope, -40 / 25 / 125 C | 5.37 / 5.14 / 10.00 %/V | 11.00 / 8.71 / 11.02 %/V | 3.88 / 4.26 / 10.77 %/V |
| ibias_p, ibias_i at 25 C | 4.134, 2.067 uA | 5.090, 2.545 uA | 3.299, 1.649 uA |
| header share of its diode current, -40 / 125 C | 0.994 / 1.030 | 0.976 / 0.997 | 1.009 / 1.054 |
| vr in the header run, -40 / 125 C | 0.363 / 0.336 V | 0.403 / 0.389 V | 0.329 / 0.287 V |
| CPU | 1098 s | 1080 s | 1127 s |

The unit current follows cfac (50.06 uA at ss against 40.17 uA at tt, a ratio of 1.246 for a cfac of 1.15 and the ss process) and falls by 4.9 % at tt from -40 to 125 C. The pump currents lie 1.7 to 4.2 % above a tenth and a twentieth of the unit current (4 and 2 fins against 40), as their drains sit lower than vbp. At ss, -40 C the block now starts from power-up, which it did not do before Rlv_su was added.

The slope of 3 % per volt is not met at any corner. At 125 C it is near 10 to 11 % per volt at all three corners, and at tt and ff the sign no longer changes between 25 and 125 C. Note that the figure at 125 C carries an error of about 2 % per volt, because the loops ring after power-up with a period near 290 ns (tt, 125 C: 27.2, 40.2 and 38.8 uA at the first extremes) and have not settled when the 80 ns window before the step closes at 600 ns. The three attempts are those of section 2 (longer mirrors: 42 % per volt; NMOS cascode compensation: -66 to -98 % per volt; full cascoding: 3.4 to 7.5 % per volt in the DC copy, 3.9 to 11.0 % per volt in transient).

The bench took 1080 to 1127 CPU s a corner, over the 900 s allowed for a bench job. Most of it goes to the three supply runs (900 ns each at a 5 ps step), which took about five minutes each.

The slope was traced afterwards and brought to 4.11 to 9.13 % per volt in transient by a 2 MOhm Rlv_su and a stronger VGS-loop start-up detector (doc/notes/bias-supply-slope.md).

## 6. Temperature mix

The drift bench (benches/drift.py, tt, ss and ff, working tree before 7af3bb8 with 4 of 40 PTAT fingers, spans and bands read from the run files because the flat-bias deck failed its operating point, since fixed) gave a drift of -1.84 to -2.50 % at tt (bands 6 to 16), -2.26 to -2.86 % at ss (bands 4 to 12) and -1.66 to -2.42 % at ff (bands 7 to 18), all slower when hot. One PTAT finger moves the ring by about 1.1 % over -40 to 125 C, so two fingers were moved, to 6 of 40. The drift now varies by under 0.8 % across the bands in use at each corner, against 5.6 % between bands 0 and 15 with the narrow coarse switches (DR-60), so the n VT ln 8 share was not made to follow the coarse code.

With 6 of 40 PTAT fingers the drift bench at tt (signoff sim, cells of commit 44a3829, 355.7 CPU s) gives a drift of +0.04 to +0.68 % in bands 6 to 15 (drift_pct = 0.675, fine_margin_pct = 7.81) against +2.36 % with a flat unit current in band 10. At ss (same cells, 480 CPU s) it gives drift_pct = 0.875 and fine_margin_pct = 6.653, against 3.235 % with a flat unit current.

The same bench was run again at all three corners on the cells of commit 845b72b (`signoff sim signoff/ardsample.toml drift --corner X`, schematic). The results are given in the following table, a positive drift being faster when hot.

| Corner | Bands in use | Drift over the bands | drift_pct | fine_margin_pct | Flat unit current | CPU |
|---|---|---|---|---|---|---|
| tt | 6 to 15 | +0.04 to +0.68 % | 0.675 | 7.81 | +2.36 % (band 10) | 623 s |
| ss | 4 to 11 | -0.32 to -0.88 % | 0.875 | 6.653 | +3.24 % (band 7) | 623 s |
| ff | 7 to 18 | +1.21 to +2.00 % | 1.997 | 7.352 | +1.42 % (band 12) | 740 s |

The fine_covers_drift row is met at every corner. At ff the ring at fixed codes drifts less than at tt and ss, so the six PTAT fingers overcompensate it, and the drift with the bias block exceeds the drift with a flat unit current. The ff run stalled its band pass at 3 ps and reran it at 2 ps.

The 4-finger runs give the ring's frequency at fine 32 in band 10 as 4.590, 4.219 and 4.733 GHz at -40 C (tt, ss, ff) and 4.491, 4.122 and 4.634 GHz at 125 C, a fixed-code spread of 1.12 over the three corners at each temperature.
