# Loop bench: behavioural ring frequency depends on the time step

The first fully behavioural loop (benches/loop.py --stand-in all, tt) closed 0.8 % below its target. The band search had set 4.500 GHz, while the whole deck ran free at 4.464 GHz before closing, and the loop slipped cycles for the whole 400 ns.

The stand-in ring's edges are steep, and under trap integration its frequency depends on the time step. The search deck ran at its 4.44 ps maximum step, while the whole deck took steps near 1 ps between its many breakpoints. The table below gives the free-running frequency of the same search deck (coarse 5, fine 32, all stand-ins) against the maximum step.

| Maximum step | Frequency |
|---|---|
| 4.44 ps (50 a cycle) | 4.5054 GHz |
| 2.22 ps | 4.4737 GHz |
| 1.11 ps | 4.4671 GHz |
| 0.56 ps (400 a cycle) | 4.4655 GHz |

Two changes followed. The bench now measures the free-running frequency in the pre-run of the whole deck and moves the fine code by the search's fine slope before closing (up to three pre-runs). With that, the loop locked at 4.49998 GHz with the right edge count, but the phase wandered by 2.5 ps peak over the last 20 cycles and jumped by about 2 ps at single cycles, because the step pattern, and with it the frequency, changes as the edges of the ring move against the reference breakpoints (--stand-in all, tt, 50 steps a cycle). A frequency error of a few 0.01 % is as large as the proportional path's whole range (doc/notes/loop-pump-range.md). Runs with the stand-in ring therefore use 400 steps a ring cycle. At that step the same loop settled to a lock error of 0.118 ps (doc/notes/loop-settling.md).
