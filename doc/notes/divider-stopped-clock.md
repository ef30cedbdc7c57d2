# Prescaler state with its clock stopped

## 1. Failure

While kick holds the ring, phb0 sits at a rail and tspc_div8 sees a stopped clock. Each TSPC stage then has floating nodes. q floats while its clock is low, and b (and a, when q is low) while it is high. The 10 MOhm operating-point leakers were the only thing holding them. At ss (125 C, 0.665 V) the off-state leakage of the 2-fin pmos_slvt devices of stage 1 is about 63 nA (gmid_ss), so a leaker moves its node by about 0.6 V. q1 then sits near mid-rail, stage 2 sees a mid-rail clock with all its clocked devices half on, and the three inverting nodes a2, b2 and q2 run as a ring oscillator.

The startup bench (benches/startup.py, ss, 125 C, schematic) counted 297 div8 edges before the ring's first edge. A scratch deck with twelve prescalers behind phase_buf, each held at one clock level from random node states for 30 ns at ss, showed the same thing with the clock held high. q1 stayed between 0.31 and 0.52 V and div8 made 89 to 169 transitions in every copy. With the clock held low, div8 made up to 15 transitions after 2 ns before it settled.

## 2. Fix

Every stage now has weak keepers (pmos_rvt and nmos_rvt, 1 fin, l = 42n) that hold each floating node at the level the stage drives in the other clock phase. The keepers are listed below.

| Node | Held while | Devices | Level held |
|---|---|---|---|
| q | clock low | Np_kclk, Np_kq (series, gated by the clock and a), Nn_kq (into tail, gated by a) | the inverse of a, which the first stage drives while the clock is low |
| b | clock high | Np_kb, Nn_kb (into foot, gated by q; a series pair of each in stages 2 and 3) | the inverse of q, which the output stage drives while the clock is high |
| a1 | clock high | Nn_ka1 with its own clocked foot Nn_kfoot1 (gated by b1) | low, the only level a1 takes while the clock is high |

No keeper fights a driver in steady state. The b keepers act against the new level of b for a few picoseconds after a rising clock edge, until q has switched. They are about a third of the evaluate stack in every stage: single 42n devices against the 2-fin slvt drivers of stage 1, and pairs of 84n devices against the 1-fin lvt drivers of stages 2 and 3 (doc/notes/divider-keeper-race.md). The a1 keeper has its own foot because sharing foot1 would connect b1 to a1 while the clock is low and q1 is high. Stages 2 and 3 have no a keeper, since their lvt clock devices leak about 6 nA at ss and the leaker holds a within 0.1 V. The leakers are kept to steer the operating point of large decks.

## 3. Results

The runs of this section were made with single 42n b keepers in stages 2 and 3. The pairs that replaced them hold the same stopped-clock deck, now part of benches/divider.py, with no div8 edge (doc/notes/divider-keeper-race.md, section 4).

The scratch deck above with the new cell held every copy at its state for 30 ns at ss with the clock held high and low (0 transitions of q1 and div8 after 2 ns, q1 at 0.000 or 0.662 V). The bench runs are listed below (schematic, one ngspice run each, CPU time of the bench process).

| Bench | Corner | Figures | CPU |
|---|---|---|---|
| startup | tt, 25 C, 4 ps | start_ns = 49.34, div8_free_edges = 0 | 84 s |
| startup | ss, 125 C, 4 ps | start_ns = 58.82, div8_free_edges = 0 | 105 s |
| startup | ff, -40 C, 3.5 ps | start_ns = 47.17, div8_free_edges = 0 | 94 s |
| divider | ss, 125 C | div_fmax_ghz = 17.47, div_power_mw = 0.0083, div_starts = 1 (all 16 cases) | 573 s |

The divider row at ss was run before the start-up deck took the rshunt option below. Its frequency sweep drives the prescaler from a full-swing clock with 12 ps edges through 200 Ohm, not through a phase_buf. A scratch deck of eight prescalers at ff (-40 C) on a 9.6 GHz full-swing clock with 12 ps edges through 200 Ohm, each with the spine's first repeater on its clock and 2 fF on div8, started from its operating point at four clock phases and divided by exactly 8 in every copy (251 s of CPU). With random node states set by .ic instead, the operating point of that deck failed at ff (singular matrix at the keeper stack nodes kq2 and kq3, then at mid2). The old cell converged from the same states. With 1 GOhm on every node (rshunt = 1e9, as in the frontend and loop benches) the same deck converged and every copy divided by 8 (about 250 s of CPU). The divider bench sets its random-state cases the same way, so its start-up deck now carries the same option. With it the bench gave div_fmax_ghz = 22.14, div_power_mw = 0.0113 and div_starts = 1 (all 16 cases) at ff, -40 C (about 580 s of wall time). It was not rerun at tt.
