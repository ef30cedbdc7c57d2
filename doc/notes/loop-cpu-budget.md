# Loop bench: settling a phase error within the job's CPU budget

The loop bench took 25 CPU minutes at tt (1378 s in the sign-off run of the previous commit) against 15 for a bench job. The closed-loop run was 85 % of it: 70 reference cycles after closure at about 4.2 CPU s a simulated nanosecond, 30 of them allowed for settling and 40 for the spur window. The first closed-loop sample was 12 to 13 ps off the lock point, the proportional path took out about 40 % of it a cycle, and then the error sat on a plateau near -3.5 ps that the integral path took out over some 25 cycles.

## Cause of the plateau

Two artefacts of the bench's preset, not of the loop, set the plateau. Both were found with single loop runs at tt on the schematic.

- The bench released vi_preset at closure. The preset switches' gates then swing by a supply's worth and their charge moves vi by about +2 mV, and the integral pump's first pulse adds about +1.5 mV. The ring then runs 0.03 % fast until the integral path has taken vi back. With vi_preset released from the start and the switches' own nodes left to the operating point instead of held at their preset-on levels by `.ic`, the kick at the first pulse is -0.5 mV (closure_kick_mv).
- The proportional filter started precharged to vdd, while in lock the pumps hold vp_p and vp_n near 0.68 V. vp's common mode then slid down over some 20 cycles through the dtscf share. The bench now reads the pumped common mode of vcp_p and vcp_n at the end of the first pulse of a run of one and a half reference cycles, and starts vp_p and vp_n there.

Moving vi instead was tried first and is not used. An open-loop estimate of the vi that puts the free-running ring on target (two runs at vi and vi + 60 mV) put vi 7 mV above the level the closed loop settles to, 0.05 % of frequency. The closed loop then carried a -2.2 ps plateau (lock_error_ps = 1.21, 840 CPU s). The cause of that 0.05 % between the open and the closed loop was not found.

## Runs

Each run is `signoff sim signoff/ardsample.toml loop --corner tt` on the schematic, coarse 12 and fine 25 (4.4986 GHz free-running), with seven or more other simulations on the machine.

| Start of the closed loop | Cycles after closure | lock_error_ps | Settled within 1 ps after | CPU s |
|---|---|---|---|---|
| vi preset released at closure, vp at vdd (previous bench) | 70 | 0.097 | 26 cycles | 1378 |
| vi from the open-loop estimate, vp at vdd | 34 | 1.81 | not within the run | 772 |
| as above, less the measured kick | 34 | 1.34 | not within the run | 969 |
| vi from the open-loop estimate, vp at the pumped common mode | 34 | 1.21 | not within the run | 840 |
| vi at its preset released from the start, vp at the pumped common mode | 34 | 0.070 | 6 cycles | 851 |

The last row is the bench's present start. Since it settled after 6 cycles, the bench now runs 30 cycles after closure, 10 for settling ahead of a 20-cycle spur window. A spur window of 20 reference periods parts the sidebands at 250 MHz from the carrier by 20 bins, well clear of the window's main lobe (`tests/test_measure.py` checks known sidebands over 20 and 40 periods).

## ss

At ss the bench with the open-loop vi estimate gave the right count with lock_error_ps = 14.96 (coarse 0, fine 39, 866 CPU s). The proportional path took out under 10 % of the error a cycle, and vi fell by about 0.9 mV a cycle whatever the sign of the error, so the loop rang over some 100 ns with a growing swing. The gains at ss follow the passives and the ring's spread, which the switched-capacitor references are to remove, so the lock row at ss stays pending.

## With the crossing-point phase buffers

The crossing-point phase_buf loads the ring's nodes differently, and the band search then ended at coarse 12, fine 32 with the free-running ring 0.058 % above 18 times the reference. The closed loop at tt settled the first 10 ps of phase error in a few cycles but then carried a tail: vi had to fall by about 12 mV, which the integral path does with a time constant near 25 reference cycles, and lock_error_ps was 3.07 over cycles 10 to 30 (846 CPU s). A fit of the closed-loop ring frequency against vp and vi, cycle by cycle, shows the closed loop running 0.05 % (old buffers) to 0.07 to 0.09 % (new buffers) faster than the open-loop runs predict at the same vp and vi, from its first cycles on. The cause of that offset is not found. Until it is, the bench cannot place vi on the closed loop's own target, so it allows 40 settling cycles ahead of the 20-cycle window (60 cycles after closure), at an estimated 20 CPU minutes at tt. The overrun stands in the pending list as loop_cpu_budget.

## With the whole-period search and the logic's closure

The bench now holds the running ring for five of vbp's time constants (36 ns at tt), reads the fine codes over whole reference periods and closes the loop as the logic does (doc/notes/loop-band-search.md, doc/notes/loop-closure.md). It runs 30 reference cycles after closure, 10 for settling and 20 for the window. About 178 ns of the whole deck are simulated at tt instead of about 288 ns. The split of one run (signoff sim, tt, commit 932cb30, schematic, about nine simulations on the 8-core machine) is listed below, from the times of the run folder's files.

| Part | Simulated | Wall time, one core |
|---|---|---|
| bias from power-up | 152 ns, bias alone | 42 s |
| held state | 36 ns | 186 s |
| band reads, five | 1.8 ns each | 59 s |
| whole read, one | 5.3 ns | 28 s |
| closed loop | 124 ns | about 650 s |

The development run with track kept low (benches/loop.py with track kept low, now the default, tt, same code) took 967 CPU s, 16.1 minutes, on the same loaded machine, where the previous bench took 1133 s in the last sign-off run for 60 cycles after closure. At the closed loop's 5.3 CPU s a simulated nanosecond under that load, the job is over its 15 minutes by about a minute, and 12 minutes is out of reach without fewer closed cycles. A run that stalls at a reference edge costs up to a whole closed-loop run more. The loop bench's time-out is 30 minutes, the most allowed, which a stalled and repeated run at tt can exceed.
