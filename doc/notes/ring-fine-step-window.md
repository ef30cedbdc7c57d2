# Ring bench: fine steps over whole reference periods

## 1. Failure

With the switched-capacitor unit current the ring bench at tt gave fine_step_max_pct = 0.2256 % at -40 C and 0.2446 % at 125 C against the 0.2 % limit, while the DAC's own current steps stayed within 10 % of their mean (doc/notes/ring-fine-dac-vss.md, section 3). Each code of a step pair was read over 0.45 ns, 1.1 ns after a one-code change and 1.6 ns after a band change or a jump of 14 to 30 codes.

## 2. Causes

Two errors add to a measured step, and the record of the first whole-period run (tt, 125 C, commit e937d5f) separates them.

The reference ripple reaches the ring through the unit current. A 0.45 ns window sees about a ninth of a reference period, so two windows at different phases of the ripple differ by part of its swing. In windows that follow a one-code change, 0.5 ns slices of the ring frequency now vary by 0.005 to 0.014 % peak to peak, which bounds the ripple that the 20 and 40 ns filters of the bias block leave.

After a band change or a large code jump with track low, the ring relaxes for several nanoseconds. The deviations from the value 5 to 6 ns after the change are given below for the jumps of the five bands in use.

| Time after the change | Deviation |
|---|---|
| 1.6 ns | -0.19 to +0.17 %, typically 0.06 to 0.08 % |
| 4.0 ns | 0.004 to 0.016 % (0.051 % once, band 6 at the start of the run) |

The old windows at 1.6 ns therefore read the code after a jump up to half a step away from its settled value, and the next one-code step inherited that error. With the jump settle of 1.6 ns kept and whole-period windows, the window after a jump was still 0.013 to 0.030 % off, the measured steps were 10 to 17 % high, and the range rebuilt from the steps came out 9.4 to 10.4 % in bands whose measured range was 8.7 to 8.8 %.

## 3. Fix

The control logic counts each code over whole reference periods from a reference edge, and the step pass now reads the step pairs the same way. Both codes of every pair in STEP_CODES, in every band in use, are read over one reference period (4 ns) that opens on an edge of the bench's own reference, found in the record from v(ref) at half the supply. Each phase's cycles are interpolated between its rising crossings at both edges, so the window holds exactly one period. Windows may open on a rising or a falling edge and close on the next edge of the same kind.

The timing of the step pass is listed below.

| Item | Value |
|---|---|
| step window | 1 reference period, from an edge |
| code held past its window | 0.3 ns, so that a ring edge follows the closing reference edge |
| settle after a one-code change | at least 1.1 ns, 1.7 ns in practice (next opposite edge) |
| settle after a band change or a jump | at least 3.7 ns, 3.7 ns in practice (next edge of the same kind) |
| cost of a code in use | 6 ns after a one-code change, 8 ns after a jump |
| span windows of the other bands | 0.45 ns, 1.3 ns after their change, as before |

The measurement fails the bench if a step window does not open within 0.1 ns of a measured reference edge, if it runs past the record, if its two edges are not a whole number of periods apart (a missing edge), or if a phase does not rise on both sides of it.

## 4. Results

The figures below come from benches/ring.py run directly at each corner and temperature (schematic, one job each, two at a time on a machine shared with other simulations). Every run settles 3.7 ns after a jump. The tt, 125 C run was made on commit 2b640b8 and the ss and ff, 125 C runs on 446140d, which differ only in the time-step retry, all with fine_dac's 80-fin output mirror. The -40 C runs at tt and ff were made on 4030cc1 with the 76-fin mirror of doc/notes/ring-fine-step-ff-cold.md. The limits are those of signoff/ardsample.limits.toml, and the header share is held to within 3 % of its diode current at ss, -40 C.

| Figure | Limit | tt, -40 C | tt, 125 C | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---|---|---|---|---|---|---|
| f_low_ghz | at most 4.0 | 2.7381 | 2.8066 | 2.4879 | 2.5209 | 2.8374 | 2.9746 |
| f_high_ghz | at least 5.0 | 6.3917 | 6.3724 | 6.0073 | 5.8934 | 6.4580 | 6.4868 |
| overlap_min_pct | at least 20 | 187.58 | 178.30 | 155.74 | 118.97 | 256.72 | 253.06 |
| fine_step_max_pct | at most 0.2 | 1.0803 (note) | 0.1671 | 0.1736 | 0.1476 | 0.1968 | 0.1865 |
| fine_step_min_pct | at least 0 | -0.8300 (note) | 0.1103 | 0.1188 | 0.0888 | 0.1313 | 0.1081 |
| carry_excursion_pct | | 0.1830 | 0.2113 | 0.1066 | 0.0533 | 0.2929 | 0.2723 |
| header_ratio | 0.97 to 1.03 at ss, -40 C | 1.0024 | 1.0398 | 0.9760 | 0.9971 | 1.0268 | 1.0706 |
| exponent_min, exponent_max | | 0.622, 0.790 | 0.562, 0.740 | 0.617, 0.723 | 0.509, 0.637 | 0.659, 0.891 | 0.614, 0.760 |
| sim_cpu_s | 900 | 1603.2 | 1178.7 | 1442.8 | 1369.7 | 1981.7 | 1088.6 |

The tt, -40 C figures marked (note) come from one DAC operating point (band 8, code 49) that converged to a wrong current, 31.9 uA below its neighbours' line (doc/notes/ring-dac-operating-point.md). With that point replaced by the mean of its neighbours, outside the bench, the steps at tt, -40 C run from 0.1208 to 0.1690 %, and every measured step of the run lies between 0.1208 and 0.1690 %.

With the 1.6 ns settle (commit e937d5f) the tt runs gave fine_step_max_pct = 0.1856 % at -40 C and 0.1956 % at 125 C, and the 3.7 ns settle takes the 125 C figure to 0.1671 %.

With the 3.7 ns settle the range rebuilt from the steps agrees with the measured range within 0.22 % of frequency at ss, -40 C and within 0.32 % at ss, 125 C (band 5, 8.14 against 7.82 %), where the 1.6 ns settle at tt gave up to 1.6 %. At tt, 125 C it exceeds the measured range by 0.03 to 0.47 % in four bands and by 0.81 % in band 6, the first band of the run. Within every step window of the ss runs, the last 1.5 ns reads within 0.0044 % of the whole window.

At ff, 125 C the tail after a jump down (31 to 1, 62 to 32) lasts longer. It starts near 1.2 % and is still 0.01 to 0.03 % at 4 ns, so the step read after it is up to about 6 % high, and the rebuilt range exceeds the measured one by up to 0.68 % (band 12, 10.39 against 9.71 %). The error raises fine_step_max_pct, and the step after a band change reads low, which lowers fine_step_min_pct, so both figures err toward their limits. The control logic's search reads codes with track low in the same way, so the tail also bears on its fine search (about 0.02 % at 4 ns after a 30-code jump at ff, 125 C).

Every job is over its 900 CPU s (doc/notes/ring-bench-cpu.md, section 8).
