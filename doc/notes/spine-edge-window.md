# Spine bench edges on a window boundary

The first 20-seed run of the ring-driven benches/spine.py (tt, 25 C, band 9, fine 40, schematic) failed with "v(phb1_s5): 0 rising edges in one period". Every edge was then taken as the one crossing inside a fixed window of one period. With the ring as the source, the phase of the edges is whatever the settle run left, and phb1 of the nominal seed rose within a picosecond of the window's start. Seed 5's buffer was slightly earlier and fell outside.

The bench now takes, for each probe and edge, the first crossing of the nominal seed a quarter period or more after the end of the settling, and matches every seed's edge to it within a quarter period. The next edge is matched a period later for the settling check. The run was lengthened from 2 to 2.5 measured periods so that the second edge is always inside the data.
