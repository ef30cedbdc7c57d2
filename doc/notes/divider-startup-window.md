# Prescaler start-up check: window too short

The first start-up run of benches/divider.py (tt, 25 C, schematic, 16 cases at
4.5 GHz behind a phase_buf) printed div_starts = 0. Every case was dividing by
exactly 8 by the end of the run, but seven of them had fewer than two div8 rising
edges between 5 ns and the 8 ns end of the transient, so the check could not see
a full period and counted them as failures.

The window was moved to 4 to 10 ns, which holds at least three div8 periods, and
the random-state copies now take one of four clock phases instead of a random
delay each, to keep the number of source breakpoints down. The circuit was not
changed for this.

The power run at ff (-40 C) failed in the same way: behind the phase buffer the
divider was dividing by 8, but the 4 ns transient held only one div8 edge after
the 1 ns settling time. The power transient was lengthened to 6 ns.
