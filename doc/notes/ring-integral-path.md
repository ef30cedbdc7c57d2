# Integral transconductor moved with temperature

ring_supply has no vss pin, so its transconductors must work between vdd and vr (about 0.34 V). The first integral path steered a reference current against a PMOS stack gated by vi (a diode-connected pmos_slvt, a 12 kOhm degeneration resistor and a pmos_slvt input, with the input's current copied and subtracted from two I_unit). At tt with vr held at 0.37 V it gave 8 %/V at vi 0.35 V and 1.1 % each way, but its active range followed the absolute current of the stack: centred near vi 0.25 V at -40 C and 0.5 V at 125 C, so that at 125 C the path gave almost no gain between vi 0.15 and 0.35 V (DC sweep of ring_supply alone, tt).

The path is now a PMOS pair whose reference side is gated by vr itself, with a tail of three I_unit from vbp and a 20 kOhm degeneration on the vi side only (the vr side has no headroom for one). The reference side's current goes into a wide nmos_slvt diode on vr and is copied 12:1 into vr. Because the tail is a fixed share of the header and the centre follows vr, the range stays centred near vi 0.35 V from -40 to 125 C.

The price is a steeper centre: to reach 1 % each way at the ends of vi, the gain at vi 0.35 V is 7 to 10 %/V rather than the plan's 5 %/V. Figures from ring_vco with the bias block, band 12, fine 32, tt: 8.7 %/V at 25 C (-1.67 % at vi 0.15 V, +1.08 % at 0.55 V), 9.6 %/V at -40 C (-2.03 %, +1.00 %), 7.4 %/V at 125 C (-1.16 %, +1.09 %).
