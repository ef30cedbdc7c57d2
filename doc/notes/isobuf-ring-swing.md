# isobuf at the ring's own swing

## 1. Failure

The first isobuf was a current-starved inverter whose input pair took ph4 (or ph0) straight on the gates of a pmos_lvt and an nmos_slvt switch. It was sized and benched with a ring-like source from 0 to 0.5 V, but the ring's phases only swing from vss to vr, about 0.30 to 0.36 V at tt. Driven at 0 to 0.34 V (tt, 25 C, schematic, benches/frontend.py with its source lowered, design review finding DR-14), the input PMOS kept about 0.36 V of vsg at the top of the swing and carried about 75 uA, so it never turned off. The output swing at 5.0 GHz fell from 573 to 191 mV, the detector gain from 0.572 to 0.139 V/rad, and the vsam common mode rose from 0.34 to 0.64 V, which pushes vp down and leaves the proportional pump without headroom. The NMOS bias diode also copied a switch with its gate at vdd, which the ring never supplies.

## 2. Design

No PMOS gate now sits on a ring node. Each side has an input stage and an output stage.

- An nmos_slvt of 16 fins, the ring's own device type, takes the phase on its gate and pulls x down against a 4-fin vbias copy (40 uA). At vr it sinks about three times that current, and at vss it is off, so x swings close to rail to rail at every corner. An inverter restores the phase at full swing on y.
- y drives the cascoded output stage of the first cell. Both switches now see 0.7 V of drive, so they are either off or in deep triode. The PMOS source is a 30-fin copy of vbias (300 uA at the bias interface's 10 uA/fin), so the slew current tracks the ring's unit current.
- The output is a slewing triangle and has no DC level of its own. Two 40 kOhm resistors take the mean of vbuf_p and vbuf_n onto the gates of the NMOS sources (nmos_slvt, 34 fins), so the common mode settles one vgs above the switch, where their on-current equals the PMOS copy. This replaces the old bias diode and its replica switch.

vbuf_p is still driven from ph4 and vbuf_n from ph0, through two inversions in the input stage and one in the output stage, so the loop's sign is unchanged. Reverse coupling from vbuf to a ring node passes the output cascode, the switch, the inverter and the input device. The ring sees 16 fins of nmos_slvt gate a node, against 17 pmos_lvt and 18 nmos_slvt fins before.

The cell's devices are listed in the following table (one side).

| Device   | Type       | Fins | l   | Role                                  |
|----------|------------|------|-----|---------------------------------------|
| Np_ld    | pmos_lvt   | 4    | 42n | input load, vbias copy, 40 uA         |
| Nn_pre   | nmos_slvt  | 16   | 21n | input device on the ring node         |
| Np_inv   | pmos_lvt   | 6    | 21n | restoring inverter                    |
| Nn_inv   | nmos_lvt   | 4    | 21n | restoring inverter                    |
| Np_sw    | pmos_lvt   | 17   | 21n | pull-up switch                        |
| Np_cs    | pmos_lvt   | 30   | 42n | pull-up source, vbias copy, 300 uA    |
| Nn_cs    | nmos_slvt  | 34   | 21n | pull-down source, gate on vcm         |
| Nn_sw    | nmos_lvt   | 18   | 21n | pull-down switch                      |
| Rcm      | resistor   |      |     | 40 kOhm x rfac, output mean to vcm    |
| Ccm      | capacitor  |      |     | 10 fF x cfac on vcm (shared)          |

## 3. Testbench

benches/frontend.py now drives isobuf from ring_vco with the bias block, eight phase_buf loads into 12 fF spine stand-ins and tspc_div8, as benches/ring.py does, at a coarse band near 5.0 GHz and one near 4.5 GHz (fine 32, vi 0.35 V, vp 50 mV below vdd). vbias is the ring header's vbp from the bias block. The fastest band at ss stops near 4.7 GHz (ring-vco.md), so that corner's ring run is below 5.0 GHz. For the figures at exactly 5.0 GHz and for the detector scan, the bench folds one period of ph0 and ph4 from the ring run at the same corner and temperature, and replays it through 100 Ohm, scaled to the target period and delayed for each scan point. The isolation deck holds the inputs at the ring's measured low, middle and high levels.

## 4. Results

The figures below are from `benches/frontend.py` on the schematic at each corner's own temperature, supply and passives. The swing is the smaller peak-to-peak of vbuf_p and vbuf_n over the last tracking phase, the common modes are means over tracking (vbuf) and over the held phase (vsam), and the detector gain is the slope of vsam_p - vsam_n against the ring's delay over plus and minus 10 ps at 4.5 GHz. The CPU time is that of all ngspice runs of one bench call, run one after the other.

| Figure | tt, 25 C | ss, 125 C | ff, -40 C | Target |
|---|---|---|---|---|
| ring band near 5.0 GHz, frequency (GHz) | 8, 5.030 | 0, 4.494 | 20, 5.155 | |
| ring band near 4.5 GHz, frequency (GHz) | 12, 4.557 | 2, 4.316 | 24, 4.741 | |
| ring low and high level (V) | 0.000, 0.337 | 0.000, 0.323 | -0.001, 0.347 | |
| swing on the ring, band near 5.0 GHz (mV pp) | 621 | 516 | 719 | |
| swing at 5.0 GHz, replayed ring (mV pp) | 622 | 490 | 724 | at least 450 |
| vbuf common mode at 5.0 GHz (V) | 0.334 | 0.307 | 0.351 | near 0.34 |
| vsam common mode, detector scan (V) | 0.332 | 0.302 | 0.346 | near 0.34 |
| vsam common mode on the ring, band near 4.5 GHz (V) | 0.354 | 0.290 | 0.383 | near 0.34 |
| detector gain at 4.5 GHz (V/rad) | 0.509 | 0.318 | 0.782 | |
| detector residual over plus and minus 10 ps (mV) | 2.7 | 1.4 | 6.9 | |
| reverse isolation, vbuf to ph4 (dB) | 100.1 | 103.2 | 96.3 | at least 30 |
| isobuf power at 5.0 GHz (mW) | 0.099 | 0.078 | 0.121 | at most 0.6 |
| CPU time of the bench (s) | 1223 | 1179 | 1152 | |

The swing at 5.0 GHz at ss is taken from the ring period measured on band 0 at 4.49 GHz and replayed 10 % faster, so its edges are about 10 % sharper than the ring's would be. On the ring itself at 4.49 GHz the swing is 516 mV. The isolation deck drives the inputs through 1 kOhm and 3 fF, far weaker than a real ring node, and its smallest figure over the three input levels is given. The input stage leaves almost no path back, because the inverter output y is a low-impedance node between the switches and the ring.

The tt process was also run at -40 C and 125 C with `--quick`, which leaves out the detector scan. The ring's high level there spans 0.30 to 0.35 V, the low end of the swing the cell must handle.

| Figure | tt, -40 C | tt, 125 C |
|---|---|---|
| ring band 8 frequency (GHz), high level (V) | 5.009, 0.350 | 5.019, 0.305 |
| swing at 5.0 GHz, replayed ring (mV pp) | 638 | 595 |
| swing on the ring, band 8 (mV pp) | 638 | 594 |
| vbuf common mode at 5.0 GHz (V) | 0.342 | 0.313 |
| reverse isolation (dB) | 99.7 | 100.1 |
| isobuf power at 5.0 GHz (mW) | 0.100 | 0.099 |
| CPU time of the bench (s) | 457 | 374 |

## 5. Open points

The detector gain spans 0.32 V/rad at ss to 0.78 V/rad at ff, because it is a slew current over the hold capacitance. The current is a copy of vbp, and the isobuf supply current on the ring moves by -18 % at ss and +16 % at ff from tt, while the hold capacitance follows cfac. Together they account for gain ratios of about 0.71 and 1.37 against the measured 0.62 and 1.54, and the remaining 12 % or so each way has not been separated. The spread must be taken out in the bias block, by a current from the switched-capacitor reference. The loop model's isobuf parameters and the frontend corner table (frontend-corner-runs.md) still hold figures of the first cell and must be rerun.

Not run with this cell: benches/ring.py, benches/drift.py, benches/loop.py, the crossings of supply and passives, and the operating point of the ring benches at -40 C, which failed with the self-biased phase buffer (spine-phase-buffer-swing.md). isobuf is DC-coupled and its only feedback is the common-mode loop.

## 5. Local bias

The whole loop bench at tt later showed vbp settling over about 30 ns after every start of the ring (doc/notes/loop-initial-state.md). The PMOS sources of this cell switch their sources between vdd and the output and coupled those edges straight into vbias, which is the ring header's vbp. They now take a local copy: a 2-fin vbias copy (20 uA) into an NMOS mirror and back into a 2-fin PMOS diode at the same density, vbl, held by 200 fF to vdd. vbias then sees one static drain. The figures of section 4 were measured before this change, which moves the sources' gate bias only by the copy's mismatch of density, and have not been rerun.
