# Loop bench: band search over whole reference periods

## 1. Failure

The closed loop at tt ran 0.05 to 0.09 % faster than the band search predicted, so vi started off its target and the bench needed 40 settling cycles ahead of its 20-cycle window (doc/notes/loop-cpu-budget.md). Two artefacts of the search caused it (DR-49). Each code was read over under half a reference period, while the sampler, the pumps and the bias block load the ring differently over the two halves of the period. The held state also ran for 20 ns only, about three of vbp's time constants, so vbp was still falling while the search read its codes.

## 2. Held state

The held run now saves vbp and ref_in on a 100 ps grid with every node, and the bench fits vbp's time constant from the moves of its means over whole reference periods, from the second period after the kick on. The held run lasts until it covers five of those time constants, in whole periods, and it is extended from its own saved state when the first part falls short. More than 20 held periods (a time constant above 16 ns) fail the bench. The table below gives the period means of the held run at tt (schematic, 25 C, codes 16 and 32).

| Period after the kick | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| vbp mean (mV) | 205.28 | 203.94 | 203.05 | 202.55 | 202.26 | 202.11 | 202.02 | 201.97 |
| move from the period before (uV) | | -1341 | -895 | -503 | -281 | -158 | -88 | -49 |

The fit gives 6.9 ns, so the held run lasts 36 ns (nine periods) at tt. Doubling the held run's time step to save CPU time stalled the time step at ref_in, both at the kick's release and in a continuation without the kick, so the held run keeps the ring step.

## 3. Search

The coarse code is chosen by binary search on band reads of 1 ns, from 0.8 ns after the codes are applied, which are off by up to 0.1 % but parted by a coarse step of about 2.5 %. The fine code is chosen by secant steps on whole reads, each over the reference period that starts at the run's first rising reference edge, with the ring's phase interpolated between its rising crossings at both ends. The search stops once a whole read lands within half a fine step of the target. Each run ends 0.3 ns after the period, so that a ring crossing follows the last edge.

## 4. Runs

The figures below come from benches/loop.py at tt, 25 C, on the schematic.

| Run | Codes | f_free_error_pct | Search runs | vbp_tau_ns | hold_ns |
|---|---|---|---|---|---|
| `--track-step`, commit 9bdbd5d | 12, 31 | +0.014 | 6 | 6.9 | 36 |
| code of commit 932cb30 with track kept low (the present default) | 12, 31 | +0.013 | 6 | 6.9 | 36 |

The second run then closed the loop with track kept low and settled within 1 ps after 10 cycles, with lock_error_ps = 1.17 (doc/notes/loop-corners.md). vi ended 1.8 mV above its preset (0.3510 V against 0.3492 V), about 0.016 % of frequency at 8.7 %/V (doc/notes/ring-integral-path.md), against the 0.013 % by which the search read the free-running ring above its target. The open and the closed loop therefore agree to about 0.003 %, where they differed by 0.05 to 0.09 % before. Closed as the logic does it, the loop carries the track step of doc/notes/loop-closure.md instead.
