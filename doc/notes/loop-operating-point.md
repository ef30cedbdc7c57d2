# Loop bench: operating point of the whole transistor deck

The pre-run of the whole transistor deck (benches/loop.py, tt, no stand-ins) stopped at the operating point: dynamic and true gmin stepping, source stepping and the transient operating point all failed, with singular-matrix warnings on the thermal nodes of the sspd dummies. The band search deck (bias, ring_vco, phase_buf, isobuf) converges at the same corner.

An rshunt of 1 GOhm, as in benches/frontend.py, was not enough. Swapping sspd, hbinv, timing_gen or tspc_div8 for its stand-in did not help, nor did swapping every core block except the ring, the bias and the buffers, nor nodesets on the ring nodes and phase_buf outputs in the kicked state. Swapping the 32 spine_rep instances alone for spine_rep_beh makes the operating point converge with every other block on transistors.

Starting from 0 V with uic and a 1 ns supply ramp does get past the operating point, but the bias block then needs far longer than the 20 ns before closure (vbp was still at 0.60 V after 12 ns), so that is no way round.

Nodesets taken from the operating point of the same deck with spine_rep as its stand-in did not help either, because that deck had stopped converging too once the bias and ring changed. The bench therefore starts every deck from power-up (uic, supply ramp of 1 ns) and holds kick for 40 ns, which the bias start-up needs (benches/startup.py), and closes the loop at 60 ns. The search deck does the same, so no deck of the loop bench depends on an operating point.
