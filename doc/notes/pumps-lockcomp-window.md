# lockcomp: no threshold window

lockcomp compares vp_p - vp_n with the difference of two ladder taps (ref_hi - ref_lo = 19 mV) in two four-input StrongARM comparators, one for each sign. In the chain run of benches/pumps.py (tt, 25 C, schematic, testbench rst, pul and hold) ph_err stayed high in every cycle, also with vp_p = vp_n. In a lockcomp-only ramp at tt with ideal vp sources, neither comparator changed state for |vp_p - vp_n| up to 60 mV, and with a ramp of 0.2 V each way the positive comparator fired only above +0.12 V while the negative one held its state up to +0.08 V.

The comparators behave as if the reference pair dominated and the set-reset latch kept old states, which points to the StrongARM not regenerating with all four inputs near vdd. Cutting the input devices to one fin and the tail to one fin did not change the result. The cause was not found, and lockcomp does not work in this version.
