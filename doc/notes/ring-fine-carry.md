# Fine DAC carry glitch from slow steering gates

The fingers are steered between the summing diode and a dump diode by two PMOS switches. The switch into the summing node is driven through an inverter between vdd and vr, the dump switch straight from the fine bit. With minimum inverters, the 31 to 32 step (track low) dipped the ring frequency by 1.8 % for about 0.4 ns (ring_vco with the bias block, tt, 25 C, band 12). The inverter for bit 5 needed about 250 ps to pull a 128-fin gate down to vr, so the MSB reached the summing node long after bits 0 to 4 had left it.

Each inverter is now sized with its switch gate (16 fins for bit 5, one fin for bits 0 and 1). The same step then dips by 0.13 % for one cycle and settles within 0.5 ns. With track high, only the summing diode's share of a step (one quarter) reaches the ring without the 0.5 us filter.

benches/ring.py (tt, 125 C, final cells, band 16) watches 6 ns after each of the 15 to 16, 31 to 32 and 47 to 48 steps with track high and prints a largest excursion of 0.066 % beyond the ramp. A testbench of fine_dac alone (vr held at 0.34 V, track high, 31 to 32, 2.5 us) shows a slower effect that the ring bench does not cover: the output current first jumps by 1.2 LSB, falls back to about 0.5 LSB over 300 ns and then rises to 1 LSB with the 0.5 us filter. The fingers run close to triode and see slightly different drain voltages on the summing and the dump side, so a carry changes their own currents as well as their routing, and vbp, coupled to the steered drains, moves by 0.24 mV at the step and relaxes over about 1 us. The overshoot is about 0.2 LSB, near 0.04 % of frequency.
