# Loop bench: first closed loop on transistors did not settle

The first closed loop on transistors ran every block as a transistor cell except spine_rep (doc/notes/loop-operating-point.md), at tt, for 60 reference cycles (benches/loop.py --stand-in spine_rep --preset 12,34 --cycles 60, codes from the transistor band search of the same bench). The run was cut to 60 cycles to fit the time left, against the 100 of the bench's default.

The edge count over the last 20 cycles was right (360), so the loop held the frequency, but the phase had not settled. It stayed 6 to 9 ps from its final value for 35 cycles with vp_p - vp_n near +6 mV, then moved by about 11 ps while vi rose from 0.349 V to 0.352 V, and it was still drifting at the end. The table below gives the figures of that run.

| Figure | Value |
|---|---|
| lock_error_ps | 5.99 |
| spur_dbc | -48.1 |
| f_out_ghz (last 40 cycles) | 4.50037 |
| power_mw (spine repeaters left out) | 2.30 |
| CPU time | 1065 s |

The free-running frequency at closure was 0.041 % above 4.5 GHz, more than the proportional path can hold (doc/notes/loop-pump-range.md), so the integral path has to finish the lock, and it moved vi by only about 0.07 mV a cycle. The run needs the full 100 cycles or more, and the pump range must be widened before the lock row can be met in the bench's run length.
