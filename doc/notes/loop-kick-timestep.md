# Loop bench: time step stalls after the kick

The band search deck (bias, ring_vco, phase_buf and isobuf, all transistors, tt) stops with "Timestep too small" 40 to 200 ps after the kick is released, at a maximum step of 4.44 ps (50 steps a ring cycle). The node named varies with the deck (kick, ref_in, coarse0). The same stall came with kick held low from the start, with kick driven through 20 Ohm to 2 kOhm, with a 300 ps kick edge, with gear integration, with the usual tolerance options (reltol, abstol, chgtol, itl4, trtol, xmu, rshunt), with every control net driven through 1 kOhm and with refbuf placed in front of the bias block.

In a scratch copy of ring_vco, removing either of the two 128-fin slvt kick devices let the search deck run at 4.44 ps. The behavioural ring stages with the real ring_vco do not stall, and the pre-runs and the closed-loop run of the whole deck ran at 4.44 ps.

benches/loop.py therefore reruns a deck at 112 steps a ring cycle (2 ps at 4.5 GHz, with a 0.5 ps print step, as benches/pumps.py uses) when ngspice reports that the time step is too small, keeps that step for the runs that follow, and prints steps_a_cycle. The finer step roughly doubles the CPU time of the runs that need it.
