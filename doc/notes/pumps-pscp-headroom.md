# pscp and iscp: no room for a strong-inversion pair

The saturation of the proportional pump called for an input pair at gm/ID 5 to 8. In sizing/tables/gmid_tt.csv an nmos_slvt device (l = 42n, threshold 0.23 V) reaches gm/ID 7 only at vgs = 0.40 V, above the 0.34 V vsam common mode, so the tail would need a source below vss. A PMOS pair fails the same way at the top rail. With a 0.3 V input difference each gate moves by 0.15 V, and the low side reaches 0.19 V at tt and 0.1 V at the lowest vsam common mode, which leaves no headroom for a tail current source either.

Both pumps now use two source followers in weak inversion, each with its own degeneration resistor, joined at a common node that the pul-gated NMOS switch pulls to vss. There is no tail current source, so the low side stays on down to a gate voltage near 0.1 V. The differential current is close to (vsam_p - vsam_n) / Rdeg, because the source resistor is about six times 1 / gm. At the end of pul the differential charge is set by Rdeg and Cs, and the common-mode current follows the vsam common mode.

The gain now follows rfac x cfac instead of the switched-capacitor bias. Over the corners of ardsample/spice.py that is -24 % at ss and +38 % at ff, beyond the 4 % allowed for Gp. ibias_p and ibias_i still end in their diodes but set no current in the pumps.

The table gives the figures of benches/pumps.py at tt (25 C, schematic, --timing-sources, run folder build/dev/pumpfix_a_tt_25, pscp with Rdeg 17 kOhm and Cs 270 fF, iscp with Rdeg 58 kOhm).

| Figure | Value |
|---|---|
| gp at 10 mV | 0.375 |
| gp at 0.05 / 0.15 / 0.3 V | 0.374 / 0.370 / 0.361 |
| gp compression at 0.3 V | 3.9 % |
| gp at vsam common mode 0.25 / 0.5 V | 0.337 / 0.395 |
| vp common mode | 0.631 V |
| vp full scale at 0.3 V | 0.105 V |
| g_i at 10 mV | 2.47e-3 |
| g_i compression at 0.3 V | 6.6 % |
| pump power | 14 uW |

The chain deck at ss (125 C, 0.665 V, schematic, run folder build/dev/pumpfix_ss_ss_125) gave gp = 0.276, a gp compression of 3.6 % at 0.3 V, g_i = 1.56e-3 with 8.7 % compression, a vp common mode of 0.606 V and a charge share of 0.19. The gain drop follows the rfac x cfac product of 1.32.
