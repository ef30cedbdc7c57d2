# iscp: offset current from output conductance

The offset run of benches/pumps.py (tt, 25 C, schematic, iscp with vsam_p = vsam_n = 0.35 V and iout held by a source) gave an average output current of 27 nA at iout = 0.35 V, 54 nA at 0.45 V and -0.2 nA at 0.25 V. The specification's target for the integral pump is a few hundred pA.

The current follows iout with about 270 nA/V. The source and sink mirrors at the output are single 42 nm devices whose drain voltages differ from their diodes' by up to 0.3 V, so their finite output resistance unbalances the two 1 uA currents during pul. It is a systematic offset, not mismatch.

Referred to the input it is about 9 uV of vi a cycle, or 1.8 mV of vsam difference (0.14 ps of static phase offset at 4.5 GHz for a 0.45 V detector swing). The fix is a cascode on both output devices or an output stage whose diodes are held at the vi voltage, and it was not made in this version.
