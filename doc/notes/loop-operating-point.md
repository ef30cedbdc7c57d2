# Loop bench: operating point of the whole transistor deck

The pre-run of the whole transistor deck (benches/loop.py, tt, no stand-ins) stopped at the operating point: dynamic and true gmin stepping, source stepping and the transient operating point all failed, with singular-matrix warnings on the thermal nodes of the sspd dummies. The band search deck (bias, ring_vco, phase_buf, isobuf) converges at the same corner.

An rshunt of 1 GOhm, as in benches/frontend.py, was not enough. Swapping sspd, hbinv, timing_gen or tspc_div8 for its stand-in did not help, nor did swapping every core block except the ring, the bias and the buffers, nor nodesets on the ring nodes and phase_buf outputs in the kicked state. Swapping the 32 spine_rep instances alone for spine_rep_beh makes the operating point converge with every other block on transistors.

Starting from 0 V with uic and a 1 ns supply ramp does get past the operating point, but the bias block then needs far longer than the 20 ns before closure (vbp was still at 0.60 V after 12 ns), so that is no way round.

The bench keeps rshunt = 1 GOhm. Until the spine converges at the operating point, the loop runs with spine_rep as a stand-in (--stand-in spine_rep), and its power figure then leaves out the repeaters' own supply current.
