# Model: pump deck operating point and time step

The model bench measures gcp, the dtscf share and the integral charge with its own short deck: bias, refbuf and timing_gen drive pscp, dtscf, iscp and ipath_rc, and vsam is held through 1 kOhm and 20 fF at the common mode that the front-end run measured. The chain deck of benches/pumps.py, run with the same blocks at tt, 25 C, stopped before its first point with "Transient op failed, timestep too small" and "trouble with node vdd_bias". The same deck converged once every node had 1 GOhm to ground (rshunt=1e9), as the front-end bench already does, so the model's deck sets it. That run of the pumps bench's 42-cycle chain took 290 CPU s, and the model's deck of 15 cycles, without the comparators, takes about 30.

At tt, 125 C the model's deck stalled at the first falling reference edge (3.04 ns, node ref_in) with a 5 ps maximum step. It runs at 2 ps, so the deck is retried at 2 ps and then 1 ps after a time step stall, which costs about 40 CPU s more at that temperature.
