# Loop bench at tt, ss and ff

## 1. Bench

benches/loop.py runs the whole transistor core from a settled bias, holds the running ring until vbp has settled for five of its time constants, searches the band over whole reference periods, and closes the loop as the logic does, with track, loop_en and vi_preset changing together (doc/notes/loop-band-search.md, doc/notes/loop-closure.md). It runs 30 reference cycles after closure, 10 for settling ahead of the 20-cycle window of lock, spur and power, and gives figures only from a loop locked over its last 20 cycles with 20 N output edges. A closed-loop run that stalls the time step at a reference edge is repeated with the whole reference moved by 0.5 ps, twice at most.

## 2. tt

Every tt run below is on the schematic at 25 C and 0.70 V, with the codes that the band search chose in each of them (coarse 12, fine 31, free-running 4.5006 GHz, 0.013 to 0.014 % above 18 times the reference). CPU time is that of all the bench's simulations.

| Run | Closure | Result | lock_error_ps | settle_cycles | First sample | vi_release_mv | CPU s |
|---|---|---|---|---|---|---|---|
| signoff sim, commit 5e06559 | as the logic | stalled at the reference edge of 104.8 ns; the repeat was stopped by hand, since the kick size was being changed in the working tree | none, error still moving 0.5 ps a cycle after 23 cycles | | -44 ps | -0.27 | not recorded |
| signoff sim, commit 932cb30 | as the logic | stalled at the reference edge of 104.8 ns in the first run and in the first repeat (trouble reported at ref_in, then at coarse0), and the second repeat was cut by the 30-minute time-out | none, error still moving 0.55 ps a cycle after 24 cycles | | -46 ps | -0.27 | 1354 |
| benches/loop.py, code of 932cb30 with track kept low (the present default) | track kept low | locked, 360 edges | 1.17 | 10 | -25.9 ps | -0.27 | 967 |

With track kept low the loop locks within the bench's 10 settling cycles, the first sample lands 25.9 ps from the final lock point where 25 ps is aimed, and spur_dbc is -60.3 with power_mw 5.08 and f_out_ghz 4.50012. That run was made with a development option; the bench now keeps track low by default, so its deck is the one that sign-off runs, but it is not a sign-off run.

Closed as the logic closes it, the loop does not settle in 30 cycles. Raising track moves the ring by +0.135 % at tt (doc/notes/loop-closure.md), four times the 0.034 % that the proportional path can hold (doc/notes/loop-pump-range.md), so the integral path must take it out. In the partial records the sampled error, taken against the last edge reached, falls from -46 ps at the first edge to -11 ps after 10 cycles and is still moving by 0.55 ps a cycle after 24, while vp_p - vp_n climbs from -53 mV to +33 mV and vi first falls by 6.5 mV and then rises. Both runs also stalled the time step at the reference edge of 104.8 ns, 26 cycles after closure, which no run with the loop settled has done. Moving the reference by 0.5 ps did not move the stall, and neither had a maximum step 5 % smaller in an earlier run (stall at 108.8 ns both times). lock_tt cannot be met at tt until the track step is brought under a quarter of a fine step in cells/fine_dac.sp.

## 3. ss and ff

The loop gain is far from its centre at these corners (the model bench puts the bandwidth at 5.9 MHz at ss and 63.7 MHz at ff), and the gains are being made ratios in other cells, so these runs record what fails without retuning the loop.

| Run | Result | Figures | CPU s |
|---|---|---|---|
| signoff sim ff, commit 932cb30 | failed: the held run stalled the time step at 0.64, 0.55 and 1.01 ns (trouble reported at ref_in), 0.3 to 0.7 ns after the kick's release, at the ring step and at 0.95 and 0.90 of it | none | 71 |
| benches/loop.py ff, code of 932cb30, kick and dummies at 24 fins in a scratch copy | failed: the held run stalled at 0.43, 0.72 and 0.35 ns | none | 65 |
| signoff sim ss, commit 932cb30 | failed: not locked, 359 output edges in the last 20 cycles instead of 360 | vbp_tau_ns 11.8, hold_ns 64, coarse 0, fine 43, f_free_error_pct -0.022, vi_release_mv -0.08, vp_diff_final_mv +40.5, vi_final_v 0.3439 | 819 |

At ff the loop never reaches its band search. The held run stalls the time step within 0.7 ns of the kick's release with the drawn 128-fin kick, and also with the kick and its dummies at 24 fins, twice the smallest that breaks the latch (doc/notes/loop-kick-size.md). The kick bench, ring_vco with its own loads alone, runs clean at ff with every size, so the stall needs the rest of the deck, and the kick's size is not its cause. It was not found further.

At ss the held run was extended to 64 ns, since vbp settles with 11.8 ns there, and the search ended at coarse 0, fine 43, at the slow end of the bank. After closure the ring ran 0.05 to 0.10 % slow for the whole run. vp_p - vp_n went to -23 mV, then climbed to +42 mV and stayed there, and vi rose by about 1.1 mV a cycle from the 9th cycle on, so both paths sat at their limits and the loop slewed instead of pulling in, as DR-50 describes. The loop lost one output edge over its last 20 cycles. The run did not stall, and at 819 CPU s it stayed within the job's 15 minutes with the longer hold.
