# Pump bench: timestep failure on the reference net

The first runs of benches/pumps.py (tt, 25 C, schematic) stopped within the first nanosecond with "Timestep too small ... trouble with node ref", before any edge of the reference. The net was driven through the 200 Ohm source and carried only the clock inverters of wincomp and lockcomp, a few tenths of a femtofarad. The same stop was seen with timing_gen alone on that net and with refbuf's input in place of it.

The failure follows the integration settings rather than the circuit. Gear with a 20 ps maximum step failed every time, a tighter charge tolerance helped only in some decks, and adding 2 fF to the net helped in one deck only. Trap with a 0.5 ps print step and a 2 ps maximum step ran every deck of the bench, so the bench uses that setting. Each control net driven from a 200 Ohm source also carries 5 fF of source capacitance, which is well under the 20 ps edge.
