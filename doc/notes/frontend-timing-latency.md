# timing_gen hold width and loop latency

The first timing_gen made a hold pulse of 0.445 ns and a reset pulse of 0.595 ns (benches/frontend.py, tt, 25 C, schematic). Hold then ended 2.52 ns after the sampling edge, which with the half period of zero-order hold is well over the 4.1 ns of loop delay in the plan. The RC delays were cut from 200 kOhm to 150 kOhm for hold and 170 kOhm for reset. Hold became 0.353 ns and reset 0.525 ns, and hold now ends 2.43 ns after the sample and starts 2.08 ns after it.

The RC delays are ideal resistors into MOS capacitors, so they follow rfac and the process. Over the crossings the hold pulse runs from 0.26 ns (ss, passives -15 %) to 0.50 ns (ff, passives +15 %). The loop calculation should take the measured latency at each corner rather than the 4.1 ns estimate.
