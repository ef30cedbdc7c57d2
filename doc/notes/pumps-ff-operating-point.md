# Pump bench: no operating point at ff

At ff (-40 C, 0.735 V, schematic, testbench rst, pul and hold) both the chain deck and the offset deck of benches/pumps.py stopped at the start with "Transient op failed, timestep too small" after gmin and source stepping had failed. The offset deck holds only the refbuf, the clock sources and three iscp copies, and it failed the same way with the earlier iscp netlist, so the degenerated pumps are not the cause.

The same offset deck at ff and 25 C ran and gave 15.8 nA at iout = 0.35 V, -39 nA at 0.25 V and 63 nA at 0.45 V (run folder build/dev/pumpfix_ff25_ff_25). The cause at -40 C was not found, and no ff figure of the pumps at -40 C exists yet.
