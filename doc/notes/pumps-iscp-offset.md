# iscp: offset current from output conductance

The offset run of benches/pumps.py (tt, 25 C, schematic, iscp with vsam_p = vsam_n = 0.35 V and iout held by a source) gave an average output current of 27 nA at iout = 0.35 V, 54 nA at 0.45 V and -0.2 nA at 0.25 V in the first version. The target for the integral pump is a few hundred pA.

The current follows iout, so it comes from the output devices, whose drain voltages differ from their diodes' by up to 0.3 V. It is a systematic offset, not mismatch.

In the degenerated version the PMOS copies are cascoded, with their gates on the 0.26 V ibias_i diode, and the NMOS sink pair is 210 nm long. The offset run (tt, 25 C, schematic, run folder build/dev/pumpfix_c_tt_25) gave 10.4 nA at iout = 0.35 V, -34 nA at 0.25 V and 49 nA at 0.45 V. A PMOS cascode with its gate at vss had given 40 nA at 0.35 V, because src_mid sat below iout and the cascode left saturation.

The slope of about 400 nS did not change when the NMOS sink was lengthened from 84 nm to 210 nm, so the NMOS sink is not what limits it. The likely remaining cause is charge that the output stage's internal nodes take from iout at each edge of pul, and this depends on vi. It was not resolved, and the offset is still well above a few nA.
