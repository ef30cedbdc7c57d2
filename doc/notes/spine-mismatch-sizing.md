# Spine spacing under mismatch: first sizing too small

The first phase_buf (input inverter nmos_slvt 16 fins, pmos_lvt 8 fins, output
inverter 8 and 8 fins) and spine_rep (24 and 24 fins) gave a worst spacing error
of 3.07 ps over seeds 1 and 2 in benches/spine.py (tt, 25 C, 5.0 GHz, ring-like
source at 0.5 V, schematic), with 1.6 ps already at the phase buffer outputs.

The cause is the slow ring edge at the phase_buf input. In a scratch
sensitivity run (tt, one buffer and three repeaters, 10 mV steps of delvtrand,
not kept in the repository) a threshold offset moved the crossing of the
12 mV/ps edge by about 76 ps/V for the input pull-down and 26 ps/V for the
pull-up, so 7.5 mV of sigma on the pull-down alone was worth 0.57 ps. Each
repeater added 50 ps/V on its own active device.

The input inverter was made four times larger (64 and 32 fins), the output
inverter 16 and 16 fins and the repeater 48 and 48 fins. Over seeds 1 to 20 the
same bench then gave 1.60 ps at the taps and 1.47 ps at the buffer outputs, for
0.44 mW in the eight buffers and 2.3 mW in the spine at 5.0 GHz. With the
prescaler added on phb0 the 20-seed figure is 1.59 ps, and 0.11 ps without
mismatch.
