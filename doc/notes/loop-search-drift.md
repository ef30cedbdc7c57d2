# Loop bench: the ring drifted after every start

With the bench started from a saved state (doc/notes/loop-initial-state.md), the whole transistor loop at tt did not lock. The band search set coarse 12, fine 37 at 4.4978 GHz, but after closure the ring ran at 4.56 to 4.60 GHz, and the last 20 reference cycles held 367 output edges instead of 360 (loop bench, tt, schematic, 50 steps a ring cycle, 1263 CPU s with one stalled attempt). The proportional voltages swung between their limits every cycle and vi stayed within 5 mV of its preset, so the loop was beating, not pulling in.

An open-loop run of the whole deck at coarse 11, fine 24, 60 ns long from the state with kick held (tt, schematic), shows the cause. The ring's frequency rises from 4.515 GHz in the first 4 ns to 4.614 GHz after about 30 ns, a 2.2 % rise with a time constant near 8 ns, while vbp falls from 0.2072 to 0.2019 V with the same time constant. Nothing else that was probed moved (vr within 2.6 mV, the fine DAC gate, the proportional path's load gate, the bias loop nodes and vi). The time constant is that of Cvbp (2 pF) on the 40 uA interface diode. vbp therefore settles to a level that depends on the ring's own activity, and it takes about 30 ns to do so after the ring starts or its codes change. A likely mechanism is the ring supply's ripple coupled into vbp through the header's gate-drain capacitance and rectified by the diode, but this has not been shown.

The band search measured each code pair 0.8 to 2.5 ns after the codes changed, so its frequencies were 1.5 to 2 % low. That is four times the proportional path's linear range (0.45 % at tt) and far beyond the loop's lock-in range, so the loop beat.

The kick turned out to come from the bench, not from the ring's activity. Every search and loop run started with `uic`, so the devices' internal nodes started at 0 V while their terminals started at the saved voltages, and the resulting start transient moved vbp by about 3.5 mV each time. Started without `uic` from the saved state, the same deck showed no new kick (doc/notes/loop-initial-state.md), and the loop at tt then locked with 360 edges in its last 20 cycles. The isobuf's switched sources, which had hung on vbp directly, were moved onto a local copy at the same time.
