# Loop bench: stand-in ring latched, then spiked

The first stand-in ring (ring_stage_beh with keepers at 0.35 of the main inverters) settled into the common-mode state right after the kick, with ph0 = ph4 low and ph1 = ph5 high (behavioural search deck, tt). Each single-ended path round the ring has eight inversions, so without enough cross-coupling it is a latch. With the keepers at 0.6 of the main inverters the ring starts in its differential mode from the kick and runs from 1.7 to 4.7 GHz over the coarse codes.

In the whole deck the ring nodes then spiked to several volts and the run stopped with a time step too small at 70 ns. The first coarse_bank_beh modelled the switched capacitance as a B-source current C ddt(v), which rings under trap when the time step changes abruptly. coarse_bank_beh now uses fixed capacitors and voltage-controlled switches, and the spikes are gone.
