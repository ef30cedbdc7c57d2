# Ring common-mode latch and kick strength

The first kick was a pmos_lvt of 64 fins from vr to ph4 and an nmos_lvt of 64 fins from ph0 to vss. After the ring stages were widened to slvt devices of 256/176 fins, the kick PMOS could no longer pull ph4 up against stage 3, so the ring left reset with every p node equal to its n node and stayed there: no edge, full header current through the fighting keepers, vr at 0.32 V (scratch testbench, tt 25 C, code 0).

The cause is the one DR-5 describes: the common mode sees four inversions and is a stable state while the keepers are weaker than the main inverters. The keepers are kept at one third of the main devices, so the state stays stable, and the fix is in the kick. Both kick devices are now nmos_slvt of 128 fins. The one on ph4 has its drain at vr and its gate on kick, so it has 0.35 V of overdrive where a PMOS from vr would have had none. Off dummies of the same size sit on the other six nodes so that every phase carries the same device load.

A check with ring_vco, the bias block and the real loads (tt, 25 C, band 14, fine 32) started from a common-mode state (ph0 = ph4 = 0, ph1 = ph5 = vr, and so on) with kick low: the nodes settled at 0.03 and 0.27 V and never toggled. From a differential state it oscillated at once. Every run of benches/ring.py and benches/drift.py starts with kick high for the first 0.25 ns and fails if the ring does not start.
