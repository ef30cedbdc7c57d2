# Fine DAC summed at vss

## 1. Design

fine_dac now has a vss pin. Its binary fingers (pmos_lvt, l = 42n, 1 to 32 fins, gate vbp) are the vbp diode's own device at its own density, so an LSB is one unit fin (1 uA at tt, 25 C) at every corner. Each finger is steered into a summing diode (Nn_sum, nmos_slvt, 16 fins, at vss) or into a matched dump diode. The summed current is copied 4.75:1 by Nn_out into a PMOS diode (Np_ret_d), and Np_ret returns it into vr beside the header at the header's density and drain voltage. An LSB then returns about 4.75 uA into vr, near 0.25 % of the ring current. The copy was 5:1 (80 fins) in the runs of sections 2 and 3 (doc/notes/ring-fine-step-ff-cold.md).

The fingers' drains sit one NMOS VGS above vss (0.15 to 0.3 V), so they stay far from their knee at ss, -40 C with vdd at 0.665 V, where the DAC summed at vr had 63 mV across its fingers (DR-18, DR-61). With vr held at 0.30 to 0.32 V and vbp at its bias-block level, a DC testbench of fine_dac alone gives steps of 0.958 to 1.069 LSB over all 64 codes at tt, -40 C (LSB 5.12 uA) and 0.954 to 1.088 LSB at ff, 125 C (LSB 4.31 uA).

The table below lists the elements that set the step.

| Element | Size | Reason |
|---|---|---|
| fingers | pmos_lvt 1 to 32 fins, l = 42n, 8 fins always on | same device and density as the vbp diode |
| steering switches | pmos_slvt, four times their finger | the gates fall only to vss and the sources sit 0.3 to 0.4 V up; at half their finger the 16 LSB bit lost 1.2 LSB at the 47 to 48 carry |
| summing and dump diodes | nmos_slvt 16 fins | few fins keep the output gate's leakage low (section 2) |
| filter | 5 MOhm, 100 fF and the Nn_out gate, 0.5 us | slews a step while tracking |
| bypass | nmos_lvt 16 fins, gate trackb, with a half-size dummy | full gate drive at the vss level; with 2 fins the bypassed gate lagged a code by about 1 ns and the ring bench's windows read unsettled steps |

## 2. Step when track rises

Raising track opens the bypass, after which the filtered gate is fed through Rfilt alone. The gate leakage of the output device then flows through Rfilt and moves the gate by its product. In a DC testbench with a 1 MOhm, 488 fF filter the step at code 31 was 0.02 LSB, against 0.17 LSB (tt, 125 C) and 0.24 LSB (ff, 125 C) with 10 MOhm, which identifies the cause: the output device's gate leakage times the filter resistor. The DAC summed at vr had the same mechanism, with a 768-fin output device behind 10 MOhm, which fits the +0.155 % (about 0.8 LSB) of DR-51.

The output device is now 80 fins (a quarter of the leakage) behind 5 MOhm. At code 31 with vr at 0.32 V the DC testbench gives a step of 0.02 uA at tt, 125 C and 0.06 uA at ff, 125 C, that is 0.005 and 0.014 LSB. The half-size dummy on the gate node takes back the bypass device's channel charge when track rises.

## 3. Fine steps in the ring bench

The ring bench at tt on commit 54ba895 (its bias block differs from 44a3829 only in start-up switches that are off in the ring bench) gives at 125 C a measured range of 8.65 to 8.69 % in the five bands in use, that is 0.138 % a code on average, and an LSB current step of 0.95 to 1.09 of the mean in the DAC runs. The three steps measured in frequency scatter from 0.079 to 0.245 %, so fine_step_max_pct = 0.2446 misses the 0.2 % limit although the DAC itself is within 10 % of its mean step. The scatter is larger than the DAC's and follows no code pattern: in bands 13 and 15 the 0 to 1 step reads 0.24 % and the 62 to 63 step 0.08 %, in bands 8 and 10 the reverse order appears.

Two causes were found and reduced. The bias block started from an operating point rang for about 100 ns and drifted the ring by 1 to 7 % within the first windows, which the settled start removed (doc/notes/ring-bench-cpu.md, section 7). The reference ripple on the unit current, 0.67 % peak to peak over a 0.45 ns window at 7af3bb8 (steps 0.028 to 0.286 %), was filtered to 0.07 % in a run of the block alone (doc/notes/bias-switched-capacitor-reference.md, section 4). What remained was still about half a step of window-to-window error, most of it from the ring's slow settling after a band change or a code jump. The step pass now reads both codes of each pair over a whole reference period and settles 3.7 ns after a jump (doc/notes/ring-fine-step-window.md).
