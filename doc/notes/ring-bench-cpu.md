# Ring and drift bench run time

## 1. Ring bench

benches/ring.py measures the ring at one corner and one temperature in four transients and one set of DC operating points. Every transient holds ring_vco with the bias block and its real loads, as before. The quick pass steps all 32 bands at fine 32 and then the two range ends. The step pass visits every band that calibration selects (the band nearest each N x 250 MHz) and every band of a neighbouring pair within 4.0 to 5.0 GHz, with track low. A band in use is held at codes 0, 1, 15, 16, 31, 32, 47, 48, 62 and 63, and any other band at 0 and 63. Bands alternate direction, so a band change keeps the fine code. Three carry runs in the band nearest 4.5 GHz then step 15 to 16, 31 to 32 and 47 to 48 with track high.

The table below gives the source of each printed figure.

| Figure | Obtained from |
|---|---|
| f_low_ghz, f_high_ghz | quick pass, band 31 at fine 0 and vi 0.15 V, band 0 at fine 63 and vi 0.55 V |
| overlap_min_pct | quick pass centres and step pass spans (fine 0 and 63) of each neighbouring pair |
| fine_step_max_pct, fine_step_min_pct | every code of every band in use, from the measured steps and the DAC currents (section 2) |
| carry_excursion_pct | carry runs, unchanged |
| exponent_min, exponent_max | (delta f / f) / (delta I / I) at the measured steps, I the ring_vco supply current |
| sim_cpu_s | CPU seconds of the bench's ngspice runs |

Each band in use also prints its measured range (fine 63 over fine 0) next to the range rebuilt from its 63 computed steps, which checks the method on every run.

## 2. Fine steps at every code

The five steps 0 to 1, 15 to 16, 31 to 32, 47 to 48 and 62 to 63 are measured in frequency. Each code of a band in use is read over one reference period from a reference edge, at least 1.1 ns after a one-code step and 3.7 ns after a jump or a band change (doc/notes/ring-fine-step-window.md). The span windows of the other bands last 0.45 ns. The first step window comes no earlier than 8 ns into the run, because the ring's frequency after the kick still relaxes by about 0.07 % with a time constant near 2.3 ns (tt, 125 C, band 12).

fine_dac is then run alone for all 64 codes of each band in use, with vr and vbp held at the levels measured in that band's windows and interpolated over the code. Its supply current is the current it delivers into vr. At each measured step the ring's percent of frequency per ampere is the measured step over the DAC current step. This gain is interpolated linearly over the code and multiplied by the current step of every code. The measured steps are therefore reproduced exactly, and the carries at codes 7, 23, 39 and 55 and every other code are scaled by their own current step.

The operating points need a reltol of 1e-6. At the default 1e-3 the summed current (about 150 to 450 uA) carried errors of up to 1.4 uA, a third of an LSB, and the first tt, 125 C run reported a false fine_step_max_pct of 0.2025 % at code 26 of band 15. At the tighter tolerance a few codes do not converge (3 of 320 at tt, -40 C), so only those are run again at the default tolerance and the bench prints how many were. A point that converges at neither fails the bench.

The table below compares the two ranges at tt, 125 C.

| Band | Measured range | Range from the steps |
|---|---|---|
| 8 | 8.91 % | 8.94 % |
| 10 | 9.22 % | 9.23 % |
| 13 | 9.65 % | 9.88 % |
| 15 | 9.87 % | 10.00 % |
| 18 | 10.11 % | 10.05 % |

The two agree within 0.25 % of frequency (about 2.5 % of the range) at tt at both temperatures and at ss, -40 C. At ss, 125 C the steps rebuild up to 0.43 % more than was measured (bands 3 and 5, 7.34 against 7.77 % and 7.77 against 8.15 %), so there the computed steps may be about 5 % high. fine_step_max_pct then errs on the safe side, and fine_step_min_pct is about 0.004 % high, far from its limit of 0. The cause (settling of the measured steps or the interpolated gain) has not been found.

## 3. Drift bench

benches/drift.py runs every band at -40 C. At 125 C it runs only the bands in use at -40 C and three more on each side, because the drift at fixed codes has stayed under two band steps (at most 4.1 % against steps near 2.5 %). A band chosen at 125 C on the edge of the measured bands fails the bench, since a nearer band may lie beyond it. The span pass alternates direction between bands and settles 0.7 ns after a band change and 1.3 ns after the full-scale fine step or the start, with 0.45 ns windows. The flat-bias run is measured from 1.2 to 1.9 ns.

## 4. CPU time

The "before" figures are the last recorded run of the ring bench and a run of the committed drift bench on the same day as the new runs. Cells changed by other work between the runs, so the figures printed by the two versions are not compared here. The ff runs used a copy of the tree with the committed cells/isobuf.sp, because the initial operating point of the bench deck does not converge at ff, -40 C with the isobuf under revision at the time (the same deck converges with the committed one).

| Bench | Corner | Temperature | Before | After |
|---|---|---|---|---|
| ring | tt | 125 C | 1167 s | 450 s |
| ring | tt | -40 C | not run | 537 s |
| ring | ss | 125 C | not run | 298 s |
| ring | ss | -40 C | not run | 320 s |
| ring | ff | 125 C | not run | 342 s |
| ring | ff | -40 C | not run | 567 s (quick pass stalled at 3 ps, every deck rerun at 2 ps) |
| drift | tt | -40 and 125 C | 446 s | 264 s |
| drift | ss | -40 and 125 C | not run | 236 s |
| drift | ff | -40 and 125 C | not run | 293 s (quick pass stalled at 3 ps, every deck rerun at 2 ps) |

CPU time grows by about 40 % when the machine is fully loaded (the same quick pass took 93 s and 129 s), so the ring bench at tt and ff, -40 C has less margin to its 600 s than the table suggests.

## 5. Open points

The quick pass keeps its 3 ps step, which gives about 41 points a cycle in the fastest bands at ff (8 GHz). Only f_high_ghz and the monotonic check use those bands.

The carry runs start 2 ns after the kick, inside the start-up tail of section 2, so part of carry_excursion_pct may be that tail rather than the carry.

A code rerun at the default tolerance can carry an error of up to a third of an LSB into its two steps. In the runs of section 4 (3 or 4 such codes at -40 C, none at 125 C) the largest and smallest steps of every band were measured ones, so no figure came from such a code.

## 6. The ff, -40 C job with the crossing-point phase buffers

In the sign-off run of commit 615ac7f the ring bench at ff, -40 C stalled at 3 ps in its band pass, reran it at 2 ps, and then ran out of its 20-minute time-out in the step pass at 2 ps, with eight other jobs and three other simulations on the machine. The stall at 3 ps was reported at the bias block's PTAT gate node (xbias.ptat_gn). With a shunt conductance of 1 nS on every node (`.option rshunt=1e9`, as the loop, spine and lockdet decks carry) the band pass ran through at 3 ps; the step pass still stalled at 3 ps at 35 ns and ran at 2 ps. That single run (ring run, ff, -40 C, schematic) took 816 CPU s and gave f_low_ghz = 3.8229, f_high_ghz = 8.4423, overlap_min_pct = 342.64 and fine steps of 0.1116 to 0.1831 %. The bench's time-out is 30 minutes so that the job survives a loaded machine; its CPU time stays under 15 minutes in that run.

## 7. Switched-capacitor bias and a cheaper step pass

The bias block's switched-capacitor loops ring for about 100 ns after a start from an operating point, and the reference ripple reached the unit current at 0.6 % before the mixing fingers got their own 20 ns filter. Every ring and drift deck now starts the bias block from the last point of a 300 ns run of the block alone (benches/bias.py, settled_state), which itself starts from the operating point of a copy with each switched capacitor as its average resistor. That run costs about 85 CPU s a corner and temperature. In a deck started this way the unit current drifts by 1 % over the first 7 ns and then stays within 0.05 % (tt, -40 C), so the first step window at 8 ns is kept.

To pay for it, the step pass measures three steps in frequency (0 to 1, 31 to 32 and 62 to 63) instead of five, and the carries at 7, 15, 23, 39, 47 and 55 come from the DAC currents alone. The step pass and the carry run use a 3.7 ps step (50 points a cycle at 5.4 GHz), since they only visit the bands near 4.0 to 5.0 GHz, and one carry run (31 to 32) is kept. The quick pass keeps 3 ps.

## 8. Whole-period step windows

Reading each code of a band in use over a whole reference period (doc/notes/ring-fine-step-window.md) made the step pass the largest part of the job. The pass holds 30 such windows (five bands, three pairs) and a span pair in each other band, about 236 ns of transient against about 80 ns with 0.45 ns windows. Nearly every time point of these decks is at the maximum step (96 % of the points of a band pass at tt, -40 C), so the CPU time follows the simulated time at about 16 to 18 ms a point over some 350 devices.

The CPU time of each deck of the runs in doc/notes/ring-fine-step-window.md (section 4) was read from the process table every 15 s, so each figure is good to about 15 s. The table below gives them for two runs on a machine with eight or more other simulations.

| Deck | tt, -40 C (e937d5f) | ss, -40 C (446140d) |
|---|---|---|
| bias block settled alone, 300 ns | 79 s | 79 s |
| quick pass, 40.8 ns at 3 ps | 247 s | 233 s |
| step pass | 138 s stalled at 3.7 ps, then 1196 s for 210 ns at 3 ps | 1030 s for 236 ns at 3.7 ps |
| DAC operating points | 39 s | 32 s |
| carry run, 8 ns | 40 s | 22 s |
| total printed (sim_cpu_s) | 1781.4 s | 1442.8 s |

The six jobs with the 3.7 ns jump settle took 1088.6 to 1981.7 CPU s, the most at ff, -40 C, where every deck after the quick pass runs at 2 ps. The job stays over its 900 s in every run. Only the step pass can give the difference, and its 30 windows of 4 ns alone hold 120 ns. Measuring two steps (0 to 1 and 62 to 63) instead of three would shorten it to about 165 ns, with the gain at the 31 to 32 carry interpolated from the ends, and would still leave the job near 1100 s at this cost a point. That cut was not made.
