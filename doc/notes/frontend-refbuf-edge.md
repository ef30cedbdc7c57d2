# refbuf output edge at the limit

The first refbuf (inverters of 2 and 6 fins) gave a 10 to 90 % edge of 14.96 ps on ref in benches/frontend.py at tt, 25 C (schematic), against the 15 ps limit. The output stage drove about 4 fF of clock load (timing_gen, hbinv and the stand-ins for bias, wincomp and lockcomp) at close to fanout 6, which left no margin. Widened to 3 and 10 fins it gave 9.8 ps at tt but 14.66 ps at ss (125 C, 0.665 V).

The stages are now 4 and 14 fins. The edge figures for this version are in the table of doc/notes/frontend-corner-runs.md.
