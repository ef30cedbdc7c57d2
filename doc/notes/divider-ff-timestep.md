# Prescaler and the time step stall on the FF cards

The startup bench stopped with "Timestep too small" on the FF cards (ff, -40 C) at a 4 ps maximum step, about 1.6 ns after the kick was released, with trouble reported at node vdd. doc/notes/ring-kick-timestep.md traced it to tspc_div8, since the kick-release deck without the prescaler ran through, and the bench fell back to 2 ps on the FF cards.

The same bench with the keeper prescaler of doc/notes/divider-stopped-clock.md was run at ff, -40 C (schematic) with the old cell and with the new one, at a 4 ps step, and with the new one at 3.5 ps. The results are listed below (one ngspice run each, CPU time of the bench process).

| Prescaler | Step | Result | CPU |
|---|---|---|---|
| without keepers | 4 ps | stall at 61.12 ns, trouble with node vdd | 60 s |
| with keepers | 4 ps | runs, start_ns = 47.18, div8_free_edges = 0 | 90 s |
| with keepers | 3.5 ps | runs, start_ns = 47.17, div8_free_edges = 0 | 94 s |

The bench now uses 3.5 ps on the FF cards, which is 50 steps a cycle of the 5.7 GHz ring there. The node that stalled the solver in the old cell was not isolated. The likely cause is a node left floating behind its 10 MOhm leaker, which the keepers now hold. The whole-loop bench's state run at ff was not rerun with the new cell.
