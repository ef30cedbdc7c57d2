# pscp: output saturates well inside one eighth of a period

The budget's lockcomp threshold, A x Gp x sin 45 degrees = 0.15 V, assumes that pscp stays linear for a vsam difference of 0.32 V. In the pscp and dtscf transient at tt (testbench bias of 4 uA, vsam common mode 0.35 V, 410 fF Cs, complete reset) the settled vp difference was 3.0 mV for a 10 mV vsam step, 17.6 mV for 100 mV and 19.3 mV for 300 mV. The pair saturates once the vsam difference passes about 60 mV.

The limit follows from the input pair. Its full-scale output is I_tail Tpul / Cs and its gain is gm Tpul / Cs, so their ratio is 2 / (gm/ID), about 60 mV of input at gm/ID 32. A lower gm/ID needs a larger gate overdrive, which the 0.25 V lower end of the vsam common mode does not allow with NMOS inputs at 0.7 V. A resistor between the sources would widen the linear range, but Gp would then follow R x Cs and spread by about 30 % between the ss and ff passives, against the 4 % given to Gp. This version keeps the undegenerated pair, which keeps Gp set by the switched-capacitor bias.

Two things follow. The proportional path corrects only small phase errors, so the loop's lock-in range is smaller than the plan assumes. The lockcomp threshold can't be 0.15 V, because vp_p - vp_n never exceeds the pump's full scale (about 29 mV with the 270 fF Cs), so it must sit below that figure and will flag phase errors of a few degrees rather than 45 degrees. benches/pumps.py (tt, 25 C, schematic, 270 fF Cs) measured a full scale of 28.7 mV.

The pair was replaced by degenerated source followers, described in pumps-pscp-headroom.md. benches/pumps.py (tt, 25 C, schematic, testbench rst, pul and hold) then measured a vp full scale of 0.105 V at a 0.3 V vsam difference with 3.9 % gain compression, so the 0.145 V lockcomp threshold lies within reach of the proportional path again.
