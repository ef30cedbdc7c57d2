# Model: span figures from simulated and derived grid points

The span rows (loop_bandwidth_low, loop_bandwidth_high and phase_margin_span) take the worst of the loop figures over N = 16 to 20 and -40, 25 and 125 C, fifteen grid points at each corner. Before this change only nine points were used (N = 16, 18 and 20), and at every temperature but the corner's own the ring gain came from one band near 4.5 GHz, scaled to the other N as if its gain in percent a volt were the same in every band (DR-32).

## 1. How the grid is built

The ring table is measured first, at the corner's temperature. The band nearest each N at each temperature is taken from its bands at fine 32, moved along the table's drift line. The ring reaches from the slowest band at fine 0 to the fastest at fine 63 with vi at its preset, and a point outside that range is dropped and printed as dropped, with the range.

At each measured temperature one ring run steps vp and vi in the band of N = 18 (drift line through two base windows, as before), then visits the bands of N = 16 and 20 with vp stepped plus, minus, plus, so that a straight drift cancels. The integral path's gain in those bands takes N = 18's ratio of integral to proportional gain, since both paths act on the header current. The front end measures kdet at N = 16, 18 and 20 at the corner's temperature and at N = 18 at the other temperatures.

A point is simulated when its kdet and its ring gain were both measured at its own N and temperature. Every other point is derived, in one of the ways below, and each is printed with how it was found.

| Term | Measured at | Derived elsewhere by |
|---|---|---|
| ring gain, % per volt | the band nearest N = 16, 18 and 20, every measured temperature | a straight line over the coarse code between measured bands (N = 17 and 19) |
| kdet | N = 16, 18 and 20 at the corner's temperature, N = 18 elsewhere | a straight line over N, or the corner temperature's ratio to N = 18 |
| pumps, timing | N = 18, every measured temperature | pscp and iscp take no gain from nsel, so the same at every N |
| 25 C at ss and ff | not measured | a straight line between -40 and 125 C |

Each span figure is followed by a line that counts its grid points simulated, derived and dropped, and names the point that set it and how that point was found. At tt five points are simulated: N = 16, 18 and 20 at 25 C, and N = 18 at -40 and 125 C.

## 2. Results at tt

The ring gains measured in the bands nearest N = 16, 18 and 20 are listed below (model bench at tt, schematic). At 25 C they repeat the figures of DR-32 (4.74, 4.58 and 4.29 % a volt in bands 17, 12 and 7).

| Temperature | N = 16 | N = 18 | N = 20 |
|---|---|---|---|
| -40 C | band 17, 5.01 % | band 12, 4.89 % | band 7, 4.64 % |
| 25 C | band 17, 4.76 % | band 12, 4.58 % | band 8, 4.38 % |
| 125 C | band 17, 3.47 % | band 12, 3.28 % | band 8, 3.08 % |

The span at tt is 15.60 to 36.68 MHz with a least margin of 55.19 deg (was 16.75 to 35.92 MHz and 55.68 deg from nine points). The least bandwidth falls at N = 20, 125 C and the greatest and the least margin at N = 16, -40 C. All three points are derived, because the detector there takes the 25 C ratio to N = 18.

At ss the ring reaches 4.56 GHz at -40 C and 4.61 GHz at 125 C (fastest band at fine 63), so N = 19 and 20 are dropped at every temperature, six of the fifteen points. N = 18 runs in band 0 there, at 4.42 GHz at fine 32 when cold. Of the nine points left, three are simulated (N = 16 and 18 at 125 C, N = 18 at -40 C), and the span is 5.74 to 11.74 MHz with a least margin of 65.94 deg.

At ff the bands of N = 16, 18 and 20 are 31, 26 and 21, and the ring gain is flat over them (4.97 to 5.00 % a volt at -40 C, 3.36 to 3.39 % at 125 C). N = 16 at 125 C runs in the slowest band at 4.14 GHz at fine 32 and is reached only with the fine bank below its middle. The span is 43.93 to 64.41 MHz with a least margin of 28.20 deg, four points simulated and eleven derived.

A first run with holds of 1.0 ns in the extra bands read 2.88, 3.28 and 2.56 % a volt at 125 C, since the vp step had not settled (section 3). The extra bands now hold each level 1.6 ns and read it over the last 1.0 ns, as N = 18's band does.

## 3. The proportional step has not settled at 125 C

At 125 C the ring's frequency follows a vp step with a time constant of about 0.4 ns, against well under 0.25 ns at 25 and -40 C. N = 18's band reads 3.28 % a volt with the window 0.6 ns after each step, 3.54 % from 1.0 ns and 3.62 % from 1.2 ns, and is still rising (tt, 125 C, the run of section 2). At 25 and -40 C the same three readings agree within 0.3 %. The hot proportional gain, and with it the bandwidth at 125 C, is therefore read low by 10 % or more at every N. Longer holds would fix it at about 5 ns more ring run a temperature, which the CPU budget of the bench does not allow yet, so the 0.6 ns reading is kept and this note records it.
