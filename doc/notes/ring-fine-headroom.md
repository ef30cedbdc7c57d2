# Fine DAC starved of headroom

fine_dac and ring_supply have no vss pin, so every current they make returns into vr and every mirror sits between vr and vdd. With the first ring (vr near 0.43 V) the fine DAC's divider chain (one I_unit into an nmos_lvt diode on vr, copied down 9:1 into a PMOS diode for the fingers) gave a step three times below design: the nmos_lvt diode needed 0.27 V, which left the vbp-gated PMOS feeding it 0.06 V of drain-source voltage. The step also moved by 17 % over temperature because every mirror in the chain was in weak inversion at a different drain voltage.

The fix was in three parts. The ring inverters were widened (slvt, 256/176 fins) so that vr fell to about 0.34 V at 1.7 mA. The divider chain was removed: the fingers are now pmos_lvt gated by vbp itself, made longer (l = 280n) to carry about I_unit / 7 per fin, so they stay in the same moderate inversion as the header and track it over temperature. The summing and output mirrors are wide nmos_slvt in weak inversion (0.15 to 0.2 V of vgs), and a PMOS diode in the output drain brings its drain voltage near the summing diode's, because drain-induced barrier lowering in weak inversion otherwise bent the mirror ratio by 9 % over temperature.

Measured with a testbench of fine_dac alone (vr held at 0.34 V, I_unit 10 uA into a pmos_lvt diode, tt, track low), the step is monotonic over all 64 codes. It falls by about 27 % from code 0 to code 63, because the summing node rises and the long fingers approach triode. The ring adds its own compression (a larger current gives a smaller percent step), so the fine step in the ring is largest at the low codes.
