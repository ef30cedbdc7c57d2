# Loop bench: start from a saved state instead of power-up

The first loop bench started every deck from power-up and closed the loop at 110 ns, because the whole deck's operating point does not converge (doc/notes/loop-operating-point.md) and the bias block needs about 100 ns to settle. At 112 steps a ring cycle the closed-loop run alone took 42 CPU minutes at tt, against 15 for a whole bench job.

The bench now builds its initial state in two short runs and starts every later run from it with `uic` and `.ic` on every node of the core.

1. The bias block alone, driven by refbuf from the reference and loaded by the pumps' bias diodes, runs from power-up for 38 reference cycles. Its nodes, vbp and the pump bias lines are saved from the last print step of an ASCII raw file.
2. The whole deck runs for one reference period with kick held, starting from the saved bias, Ci and vi at the preset, the proportional filter precharged to vdd and the boosted rail near its clamp. Every node of the core is saved again.

The band search, the open-loop timing run and the closed loop then start from this held state, release kick at 0.3 ns, and close the loop at 6 ns. Each run ends one reference period after a rising reference edge, so every chained run starts in the same reference phase.

## Failures met

Under `uic` every node without an initial condition starts at 0 V, including vdd, which a source then forces to its level at the first step. Capacitors returned to vdd (Cvbp, Cscgm_p and Cpump in the bias block) therefore started charged to the wrong voltage and kicked their nodes up by a supply's worth. The held state had vbp at 0.81 V and the ring did not start (loop bench, tt). Every source-driven net, vdd and the control lines included, now gets an initial condition at its starting level.

The search runs stalled with "timestep too small" 44 ps after the kick release at 50 steps a ring cycle, with the node named ref_in (tt, coarse 11, fine 26). A 200 fF load on ref_in did not change it, while a kick falling over 200 ps instead of 20 ps ran through at 50 steps a cycle. Kick is a static control from the logic, and its edge rate has no part in the loop's figures, so the bench releases it over 200 ps. The bias run stalled at 20 ps steps and once at 10 ps, also at ref_in. Stalls at ref_in came and went with small changes of the deck or the step (bias run at 10 ps: passed, then failed with a 50 fF or 100 fF pad on ref_in; smooth tanh reference edges failed too). A charge tolerance of 1e-16 removed them but tripled the iterations of a ring run. A run that stalls is therefore repeated once with a changed maximum step, which that kind of run keeps from then on: half for the bias run, up to twice, and 0.85 for the ring runs, since a finer step costs the closed loop CPU time in proportion. The bench prints steps_a_cycle, so a ring run that needed the finer step shows it.
