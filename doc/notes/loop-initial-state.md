# Loop bench: start from a saved state instead of power-up

The first loop bench started every deck from power-up and closed the loop at 110 ns, because the whole deck's operating point does not converge (doc/notes/loop-operating-point.md) and the bias block needs about 100 ns to settle. At 112 steps a ring cycle the closed-loop run alone took 42 CPU minutes at tt, against 15 for a whole bench job.

The bench now builds its initial state in two short runs and starts every later run from it.

1. The bias block alone, driven by refbuf from the reference and loaded by the pumps' bias diodes, with hbinv driving the sampler's gates, runs from power-up for 38 reference cycles. The sampler's inputs are held at vdd/2 by a source in this run, which only preconditions the bias and the boosted rail and measures no figure of any row. Its nodes, vbp, the pump bias lines and the boosted rail are saved from the last print step of an ASCII raw file, and the sampling gate's delay after ref_in's falling edge is measured over the last period.
2. The whole deck starts from the saved bias with `uic`, Ci and vi at the preset, the proportional filter precharged to vdd and the boosted rail near its clamp. Kick is released at 0.3 ns and the ring runs for 20 ns, five reference periods, at mid codes. Every node of the core is saved again.

The band search and the closed loop then start from this running state, with `.ic` on every node of the core and without `uic`, so that ngspice solves the devices' internal nodes against the saved voltages before the transient starts. The loop is closed at 1 ns. Each state run ends a whole number of reference periods after a rising reference edge, so every chained run starts in the same reference phase.

## Failures met

Under `uic` every node without an initial condition starts at 0 V, including vdd, which a source then forces to its level at the first step. Capacitors returned to vdd (Cvbp, Cscgm_p and Cpump in the bias block) therefore started charged to the wrong voltage and kicked their nodes up by a supply's worth. The held state had vbp at 0.81 V and the ring did not start (loop bench, tt). Every source-driven net, vdd and the control lines included, now gets an initial condition at its starting level.

The search runs stalled with "timestep too small" 44 ps after the kick release at 50 steps a ring cycle, with the node named ref_in (tt, coarse 11, fine 26). A 200 fF load on ref_in did not change it, while a kick falling over 200 ps instead of 20 ps ran through at 50 steps a cycle. Kick is a static control from the logic, and its edge rate has no part in the loop's figures, so the bench releases it over 200 ps. The bias run stalled at 20 ps steps and once at 10 ps, also at ref_in. Stalls at ref_in came and went with small changes of the deck or the step (bias run at 10 ps: passed, then failed with a 50 fF or 100 fF pad on ref_in; smooth tanh reference edges failed too). A search deck that stalled 27 ps after a reference edge (tt, coarse 8, fine 32) still stalled with rshunt removed, with gmin at 1e-15 and with ref_in driven straight from the source, so the 200 Ohm node is not the cause. It ran through with gear, with 40 ps reference edges, and with ngspice's default sparse solver in place of KLU, at the same number of iterations and about 4 % more CPU time. The loop bench therefore uses the default solver. A run that still stalls is repeated, up to twice, with a changed maximum step, which that kind of run keeps from then on: half for the bias run, and 0.95 for the ring runs, since a finer step costs the closed loop CPU time in proportion and a step a few percent off is enough to move the time points past a stall. The bench prints steps_a_cycle, so a ring run that needed it shows it.

vbp settles on an 8 ns pole (Cvbp, 2 pF, on the 40 uA interface diode), and any start transient that reaches it shows up as a slow frequency drift. With `uic` on the search and loop runs, every device's internal nodes started at 0 V, the resulting kick moved vbp by about 3.5 mV at each start and the ring drifted 1.5 % upward over the next 30 ns, so the search measured every code 1.5 % low and the closed loop beat (doc/notes/loop-search-drift.md). Started without `uic` from the saved state, the same run showed no new kick, only the rest of the state run's own start-up, 1.3 mV after 8 ns, decaying with the same pole (tt, coarse 12, fine 37). The state run therefore lasts 20 ns. The isobuf's switched current sources also hung directly on vbp and coupled their edges into it. They now take a local copy of vbias with its own capacitor.
