# Fine step at ff, -40 C

## 1. Failure

The ring bench at ff, -40 C (commit 446140d, fine_dac with an 80-fin output mirror, schematic, 1976.7 CPU s) gave fine_step_max_pct = 0.2060 % against the 0.2 % limit. The largest step is the measured 0 to 1 step of band 7, the fastest band in use (5.03 GHz at fine 32, for N = 20). The same step reads 0.1689 to 0.1887 % in the other bands in use.

## 2. Cause

A fine step is the ring exponent times the relative current step. The DAC's current steps are the same in every band, but band 7 switches in the least capacitance, and its exponent at the 0 to 1 step was 0.804 against 0.662 to 0.738 in bands 9 to 17. The step is largest at code 0, where the ring current is smallest. In 1 ns slices of the record, code 0 stays within 0.01 % from 5 to 12 ns and code 1 within 0.02 % over its window, so the figure is not a settling error. The range rebuilt from the steps (11.88 against 10.68 % measured) shows that the gain in the middle codes of band 7 lies below the line through its three measured steps, but the largest step is itself a measured one.

## 3. Fix

The output mirror Nn_out of cells/fine_dac.sp was cut from 80 to 76 fins, so an LSB returns 4.75 uA into vr instead of 5 uA and every step shrinks by 5 %. The step found above then comes to about 0.196 %. The fine range shrinks by the same 5 %, which takes about 0.4 % off the fine range at every corner, and the smallest step at ss, 125 C (0.0888 % with 80 fins) to about 0.084 %. These two figures are estimates from the 80-fin runs and were not run.

## 4. Result

The table below gives the ring bench at ff, -40 C with the 76-fin mirror (schematic).

| Figure | Limit | 80 fins (446140d) | 76 fins (4030cc1) |
|---|---|---|---|
| fine_step_max_pct | at most 0.2 | 0.2060 | 0.1968 |
| fine_step_min_pct | at least 0 | 0.1373 | 0.1313 |
| f_low_ghz | at most 4.0 | 2.8400 | 2.8374 |
| f_high_ghz | at least 5.0 | 6.4904 | 6.4580 |
| overlap_min_pct | at least 20 | 272.89 | 256.72 |
| header_ratio | | 1.0266 | 1.0268 |
| sim_cpu_s | 900 | 1976.7 | 1981.7 |

The step of band 7 at 0 to 1 now reads 0.1968 %, 0.955 of its former value. The other corners were not run again with the 76-fin mirror except tt, -40 C (doc/notes/ring-fine-step-window.md, section 4).
