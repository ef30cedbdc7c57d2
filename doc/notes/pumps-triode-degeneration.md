# pscp and iscp: triode degeneration on the servo

## 1. Design

pscp and iscp no longer have degeneration resistors. Each side's follower drives an lvt triode device of 840 nm whose gate is vdeg, set by gm_servo (doc/notes/gain-servo.md). Both pumps are built from the servo's unit half (a 4-fin slvt follower, a 1-fin triode device and 2 fins of the common switch): pscp's half is 8 units and iscp's is 4. gm_i is therefore half of pscp's Gm, and both are a capacitor ratio times f_ref. Both cells gain a vdeg port ahead of vdd, and ardsample_core places one gm_servo on ref and vbp for the two.

The ports that changed are given in the table below.

| Cell | Ports |
|---|---|
| pscp | vsam_p vsam_n pul vcp_p vcp_n ibias_p vdeg vdd vss |
| iscp | vsam_p vsam_n pul iout ibias_i vdeg vdd vss |
| gm_servo | ref vbp vdeg vdd vss |

## 2. Gains over corners

`python3 benches/pumps.py --spread --pumps-only` runs the model's pump deck (model/gains.py, pump_run) with gm_servo added on vdeg and 65 reference cycles ahead of its steps, so the servo settles from its operating point. Everything else is as in doc/notes/gain-spread.md. The run was made with iscp at 6 units and gm_servo's capacitors at 20.3 fF. The table below compares it with the resistor-defined pumps of that note (schematic, N = 18, vsam at 0.35 V).

| Corner | Temp | Gp, resistors | Gp, servo | G_I, resistors | G_I, servo (6 units) |
|---|---|---|---|---|---|
| tt | -40 C | 0.1633 | 0.1610 | 2.977e-3 | 3.642e-3 |
| tt | 125 C | 0.1581 | 0.1616 | 1.947e-3 | 3.741e-3 |
| ss | -40 C | 0.1237 | 0.1407 | 1.936e-3 | 3.556e-3 |
| ss | 125 C | 0.1194 | 0.1626 | 1.110e-3 | 4.056e-3 |
| ff | -40 C | 0.2261 | 0.1996 | 4.428e-3 | 3.837e-3 |
| ff | 125 C | 0.2191 | 0.1603 | 3.019e-3 | 3.287e-3 |

Against the mean of the two tt points, Gp now runs from 0.872 to 1.237 of tt, a ratio of 1.42 (from 0.743 to 1.407, a ratio of 1.89, with resistors), and G_I from 0.890 to 1.099, a ratio of 1.23 (from 0.451 to 1.799, a ratio of 3.99). Neither is within the 4 % asked of Gp. The run took 42 minutes of wall-clock time on two cores. The points at ss, -40 C and ff, 125 C each took over 30 CPU minutes, because their pump runs stalled at the 5 ps step and were repeated at a finer one; the spread mode's CPU column counts all child runs that ended while a point ran, so with two points at a time it does not give a single point's time. The tt Gp is within 1 % of the resistors'. G_I at 6 units read 1.50 times the resistors' tt mean, so iscp was cut to 4 units, which scales gm_i by 2/3 and puts G_I at tt back near 2.46e-3. The 4-unit iscp has not been run in the pump deck.

G_I follows the servo within its ratio error at every point, but Gp does not at -40 C: it reads 13 % low at ss and 24 % high at ff, where the servo bench put pscp's Gm within 0.6 % and 3.3 % of its target at the same points. The resistor-defined pumps followed 1 / (rfac cfac) exactly at those points, so the extra term comes in with the triode devices. It was not found. The pump deck holds vsam at 0.35 V, while the servo's replica sits at vdd / 2 (0.3325 V at ss and 0.3675 V at ff), which is one candidate.

## 3. Offset

The offset run of benches/ipath.py now carries the bias block and gm_servo and waits 50 reference cycles before its 8-cycle window. Its preset run holds vdeg at vss, since pul is low there. The table below gives the 4-unit iscp's offset (current pushed into iout, held at each level) and gm (schematic, commit b666d76) against the resistor-defined iscp of doc/notes/ipath-iscp-offset.md.

| Corner | iout 0.25 / 0.35 / 0.45 V, resistors | iout 0.25 / 0.35 / 0.45 V, servo | gm, servo | Offset run CPU |
|---|---|---|---|---|
| tt, 25 C | +1.2 / -2.7 / -8.0 nA | +5.9 / -4.1 / -17.2 nA | 10.78 uS | 603 s |
| ss, 125 C | +1.5 / -8.9 / -37.0 nA | +11.9 / -12.0 / -73.0 nA | 11.20 uS | 479 s |

The offset is outside 5 nA at 0.25 and 0.45 V at tt and at every level at ss. Its slope over iout (about 115 nS) is 2.5 times that of the resistor-defined iscp (46 nS). The cause was not analysed and no change to the output stage was tried. The run at ff, -40 C was stopped after 21 minutes of its offset deck without a result.
