# Loop bench: closed-loop time-step stall with track raised at closure

## 1. What was seen

With the fine DAC's bypass dummy of doc/notes/loop-closure.md added to cells/fine_dac.sp in a working copy, and the loop closed with track raised, the closed-loop run at tt stopped with "Timestep too small, trouble with node ref_in" at 30.815 ns, 6.7 ps into a rising reference edge (signoff sim, loop, tt, schematic). The bench's two repeats, each with the whole reference moved by 0.5 ps, stopped at the same point of the same edge.

## 2. Runs

The stalled deck was run again to 33 ns with one change at a time (ngspice alone, tt, schematic).

| Change | Result | CPU s |
|---|---|---|
| KLU in place of the default sparse solver | stalled at 30.8152 ns | 187 |
| gear in place of trap | stalled at 6.85 ns | 55 |
| reference edges of 25 ps in place of 20 ps | stalled at 2.85 ns | 31 |
| trap with xmu = 0.45 | ran through to 33 ns | 194 |

The whole bench was then run with a repeat at xmu = 0.45 after a stall (signoff sim, loop, tt, same working copy). The damped repeat ran through, but the closed loop did not lock: lock_error_ps = 19.37 with the right count (360), the output at 4.49809 GHz, 0.042 % below 18 times the reference, vp_p - vp_n at +71 mV and vi still rising after 30 cycles, in 1440 CPU s. The free-running ring had been read 0.014 % fast without damping, so the damped repeat moved the ring by about -0.05 %, more than the proportional path holds. A damped closed loop can't follow an undamped search, so the repeat was not kept.

At ff the held run stalls within 0.5 ns of the kick's release (trouble reported at ref_in). A copy of that deck with reltol = 1e-4 or with a 1 ps maximum step ran through the first 2 ns (28 and 40 CPU s), where gear and KLU did not. With the kick's first period at reltol = 1e-4 the next part of the held run, without the kick, stalled 0.21 ns in, so the tighter tolerance would be needed for the whole held run and search at ff.

## 3. State

Not mended. The bench keeps track low at closure, with which no closed-loop stall has been seen at tt, the dummy is not in cells/fine_dac.sp, and the loop at ff still stops in its held run.
