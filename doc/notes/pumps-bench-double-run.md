# Pump bench: decks simulated twice

The first version of benches/pumps.py (tt, 25 C, schematic) put .meas lines and a .control block with run in the same deck. In batch mode ngspice simulated such a deck once for the .meas lines and again for run, so the chain deck took twice its time and its second pass stopped at the operating point, which made the bench fail after good data had been written.

The offset deck now has no .control block and keeps its .meas lines. The chain deck keeps its .control block, saves the supply currents with the waveforms, and the bench averages them itself.
