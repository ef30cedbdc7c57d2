# lockcomp: kickback onto the hold capacitors

In the first chain run of benches/pumps.py (tt, 25 C, schematic) vp_p and vp_n fell by about 15 mV at every falling edge of ref and recovered when ref rose. The four 4-fin input devices of lockcomp on each vp node couple the fall of the comparator's tail and drain nodes into the 24 fF hold capacitor when the comparator fires.

The input and reference devices of lockcomp were cut to one fin each, which reduces the coupled charge by four. The step is mostly common mode, but it lands on a floating node that also feeds the ring supply, so it is a reference-spur source and must be checked again in the loop run.
