# Prescaler operating point with a static clock

With a clock input inverter added to tspc_div8 (to keep the load on phb0 small),
benches/divider.py and benches/spine.py stopped at the operating point (tt,
25 C, schematic): "Transient op failed, timestep too small", trouble with node
xdiv.clkb. The first stage then sat with its clock high at t = 0.

A TSPC stage with a static clock has floating nodes. Clocked high, its input
node a is driven only by the data pull-down and b only by the evaluate path, and
the loop from q through a and b back to q has high gain around the floating
levels. Clocked low, q floats and becomes a mid-rail clock for the next stage.
The plain TSPC had converged in the small benches, where every clock started
low, but a 1 MOhm resistor on a alone was still not enough for the 21 dividers
of the spine deck, whose operating point failed in gmin and source stepping.

Each stage now has 10 MOhm from a to vss, from b to vdd and from q to vss, which
fixes the state for either clock level, and the clock buffer does not invert.
The bare divider then converges with its clock held at vss, at vdd or at mid
rail. At 10 MOhm a node held for the slowest half period moves under 0.1 V.
