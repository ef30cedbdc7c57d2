# isobuf swing under the sampler load

The first isobuf carried 200 uA a side. Unloaded it swung rail to rail, but while the sampler tracked, the hold capacitor behind the switch turned its output into a slewing triangle of 0.43 V peak to peak at 4.5 GHz (benches/frontend.py, tt, 25 C, schematic), below the 0.45 V needed at 5.0 GHz. The current sources set the slew, so the swing and the detector gain both scale with the current over the hold capacitance.

At 360 uA a side the swing at 5.0 GHz was 571 mV at tt, but the detector gain rose to 0.547 V/rad against the 0.45 V/rad the loop is designed for. At 300 uA the gain was 0.473 V/rad at tt, but the swing at ss (125 C, 0.665 V, passives +15 %) fell to 420 mV, and at 340 uA it was 446 mV. The sources are now 360 uA a side (36 fins on vbias), which gives 459 mV at ss. The swing sets the current, so the detector gain at tt stays above the loop's 0.45 V/rad.

Because the gain is a slew over a capacitance, it follows cfac and the bias current and falls as 1/f. See doc/notes/frontend-corner-runs.md.
