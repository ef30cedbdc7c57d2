# Loop bench: pre-run measured the ring before the bias had settled

The first whole transistor loop at tt (benches/loop.py under signoff, schematic, closing at 60 ns) did not lock and printed lock_error_ps = 999. The band search had found coarse 13, fine 32 at 4.498 GHz, but the pre-run of the whole deck read a free-running ring of only 4.073 GHz, so the fine code was pushed to its end (63) and the closed loop then ran at 4.607 GHz, far outside the integral path's range. The run also gave spur_dbc = -64.2 and power_mw = 4.10 over its last 40 cycles, and took 4055 s of CPU.

The cause is the start from power-up. The startup bench at tt (signoff sim, schematic) shows vbp at 0.43 V at 40 ns, 0.27 V at 50 ns and 0.198 V only from about 80 ns, and the ring frequency climbs from 3.88 GHz (55 to 65 ns) to 4.11 GHz (80 to 100 ns) and is flat after about 100 ns. The pre-run measured the ring between 42 and 60 ns, while the bias was still settling.

The bench now closes the loop at 110 ns and measures the free-running ring over the 20 ns before closure, and runs 75 reference cycles in all (47 closed), because the first run at ff, -40 C ran past the one-hour limit of a single ngspice run; that limit is now 110 minutes. This fix has not been run yet on the whole transistor deck.

The same run shows vi falling from its 0.35 V preset to 0.174 V within the first closed cycle and then creeping up by about 6 mV over 250 ns while the phase slips (doc/plots/lock_tt.png). The first step is not explained yet; the creep is consistent with the integral pump's output offset of 10 to 50 nA (pumps bench).
