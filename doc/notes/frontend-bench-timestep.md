# frontend bench stopped on a time step too small

Two runs of benches/frontend.py at tt, 25 C (an offset run of the detector scan and then the centre run) stopped at 11 ns, on a sampling edge, with "Timestep too small" and "trouble with node vloop_en#branch". loop_en was driven by a bare voltage source whose only load was the gates of timing_gen, so its branch current was a gate leakage of a few pA that did not converge. Damping trap with xmu = 0.49 moved the failure from one run to another.

loop_en is now driven through 1 kOhm, as a logic output would drive it, and the failing centre deck runs through with plain trap.
