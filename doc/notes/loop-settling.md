# Loop bench: settling and run length

The loop is closed at 20 ns, with vi preset to mid-range and the codes from the band search and the pre-runs. In the behavioural loop (benches/loop.py --stand-in all, tt, 400 steps a ring cycle) the pre-run left the ring free-running 0.047 % above 4.5 GHz at coarse 5, fine 38, and the first closed-loop sample fell 14.6 ps before the final lock point. The table below gives the figures of that run.

| Figure | Value |
|---|---|
| cycles after closure until the error stays under 1 ps | 29 |
| lock_error_ps (last 20 cycles) | 0.118 |
| edges of tap1_ph0 in the last 20 cycles | 360 (20 N) |
| spur_dbc (last 40 cycles) | -97.9 |
| f_out_ghz | 4.50001 |
| vi_final_v | 0.3438 |
| CPU time, all runs of the bench | 1385 s |

The frequency error at closure is beyond what the proportional path can hold (doc/notes/loop-pump-range.md), so the phase first keeps drifting and the integral path, moving vi by 6 mV, pulls the loop in. The error then settles without overshoot.

The bench runs 100 reference cycles (400 ns) by default, which leaves 40 cycles for the spur and power window after about 30 cycles of settling with margin. A shorter run can be chosen with --cycles, and the bench refuses one that leaves no spur window after closing. The initial error is set from the pre-run's zero crossings and the sampling gate's mid-level crossing. It came out at -14.6 ps instead of -25 ps against the final mean. The switch's effective sampling instant and the static offset of the lock point are not measured by the pre-run, which probably accounts for the difference, and it has not been corrected.
