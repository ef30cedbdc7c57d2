# Loop bench: the ring drifts after the codes change

With the bench started from a saved state (doc/notes/loop-initial-state.md), the whole transistor loop at tt did not lock. The band search set coarse 12, fine 37 at 4.4978 GHz, but after closure the ring ran at 4.56 to 4.60 GHz, and the last 20 reference cycles held 367 output edges instead of 360 (loop bench, tt, schematic, 50 steps a ring cycle, 1263 CPU s with one stalled attempt). The proportional voltages swung between their limits every cycle and vi stayed within 5 mV of its preset, so the loop was beating, not pulling in.

An open-loop run of the whole deck at coarse 11, fine 24, 60 ns long from the state with kick held (tt, schematic), shows the cause. The ring's frequency rises from 4.515 GHz in the first 4 ns to 4.614 GHz after about 30 ns, a 2.2 % rise with a time constant near 8 ns, while vbp falls from 0.2072 to 0.2019 V with the same time constant. Nothing else that was probed moved (vr within 2.6 mV, the fine DAC gate, the proportional path's load gate, the bias loop nodes and vi). The time constant is that of Cvbp (2 pF) on the 40 uA interface diode. vbp therefore settles to a level that depends on the ring's own activity, and it takes about 30 ns to do so after the ring starts or its codes change. A likely mechanism is the ring supply's ripple coupled into vbp through the header's gate-drain capacitance and rectified by the diode, but this has not been shown.

The band search measures each code pair 0.8 to 2.5 ns after the codes change, so its frequencies are 1.5 to 2 % low. That is four times the proportional path's linear range (0.45 % at tt) and far beyond the loop's lock-in range, so the loop beats. Letting the ring run 24 ns before the search (the held state) removed most of the offset at the held codes, but the search moves the codes by four bands, and the drift came back.

Two fixes are open and neither is made yet. In the bench, the frequency at the chosen codes can be measured after a settled run at those codes, which costs about 100 CPU s and leaves the closed loop no room in its 15 CPU minutes at about 3.7 CPU s a simulated nanosecond. In the circuit, the mechanism that moves vbp with the ring's activity must be found and removed, so that the search measures what the closed loop will see.
