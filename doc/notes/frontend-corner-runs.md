# frontend figures over corners and crossings

The figures below come from benches/frontend.py on the schematic, with the bias block replaced by a 40 uA diode stand-in (10 uA/fin, no temperature coefficient). The tt, ss and ff columns are from the final cells. The two crossings were run before the isobuf sources went from 34 to 36 fins, so their isobuf figures are from the 34-fin version and their refbuf, timing_gen and hbinv figures are from the final cells.

| Figure | tt, 25 C | ss, 125 C | ff, -40 C | ff, -40 C, 0.735 V, passives +15 % | ss, 125 C, 0.665 V, passives -15 % |
|---|---|---|---|---|---|
| ref edge, 10 to 90 % (ps) | 7.8 | 11.4 | 5.7 | 5.8 | 11.2 |
| pul width (ns) | 2.000 | 1.999 | 2.000 | 2.000 | 1.999 |
| hold width (ns) | 0.353 | 0.341 | 0.381 | 0.496 | 0.258 |
| rst width (ns) | 0.525 | 0.496 | 0.575 | 0.730 | 0.381 |
| gap pul to hold (ps) | 27.6 | 20.5 | 34.4 | 47.9 | 12.2 |
| gap hold to rst (ps) | 26.3 | 18.6 | 33.5 | 45.7 | 11.5 |
| sample to end of hold (ns) | 2.43 | 2.43 | 2.45 | 2.58 | 2.34 |
| boost level at the sample (V) | 0.998 | 0.959 | 1.027 | 1.041 | 0.940 |
| boost above vdd (V) | 0.298 | 0.294 | 0.292 | 0.306 | 0.275 |
| boost rail peak (V) | 1.007 | 0.964 | 1.039 | 1.052 | 0.946 |
| pump node peak (V) | 1.059 | 1.013 | 1.098 | 1.109 | 0.997 |
| isobuf swing at 5.0 GHz (mV pp) | 573 | 459 | 667 | 604 | 494 |
| isobuf isolation (dB) | 39.8 | 41.5 | 37.7 | 38.2 | 42.0 |
| kT/C, differential (mV rms) | 0.64 | 0.70 | 0.60 | 0.53 | 0.78 |

The detector scan ran at tt only. With the final cells the gain is 0.572 V/rad at 4.5 GHz, linear within 4.8 mV over plus and minus 10 ps, and vsam holds a common mode of 0.337 V at the crossing. With 34 fins the gain was 0.549 V/rad at 4.5 GHz and 0.494 V/rad at 5.0 GHz, so the sampled slope in volts per picosecond is the same at both and the gain in volts per radian falls as 1/f. It also follows the isobuf current over the hold capacitance, so it moves with cfac and with the bias current. The front end draws 0.089 mW at tt, 0.081 mW of it in isobuf.

Three figures miss their targets. The detector gain is 27 % above the 0.45 V/rad of the loop budget, so Gp must be trimmed to about 0.37. The hold pulse is 0.26 ns at ss with passives -15 %, short of 0.3 ns. The differential kT/C noise is 0.78 mV at that crossing against 0.7 mV (0.55 mV a side). The boost rail peaks 2 mV over 1.05 V at ff with passives +15 % for a moment after each pump edge, while the level at the sample is 1.041 V.
