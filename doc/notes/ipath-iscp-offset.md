# iscp: output offset from the sink mirror's drain voltage

With equal inputs and pul switching at 250 MHz from refbuf and timing_gen, the first version of iscp gave an average current into iout (held by a source) of +31 nA at 0.25 V, -11 nA at 0.35 V and -48 nA at 0.45 V (benches/ipath.py, tt, 25 C, schematic). At ss and 125 C the figures were +35, -15 and -79 nA. The limit is 5 nA.

A DC sweep of iout with pul held high shows that the offset is static and not charge from the edges of pul. Its slope of 0.8 uS during pul (0.4 uS on average) is the output conductance of the NMOS sink (Nn_sink), whose drain sits at iout while its diode sits at sink_g, about 0.33 V. The PMOS cascoded source changed by under 10 nA over the same sweep at tt. The offset therefore crosses zero near iout = sink_g.

The NMOS sink is now a low-voltage cascode mirror (slvt cascodes of 24 fins at 42 nm with their gates on ibias_i), so both bottom devices sit near 0.12 V whatever iout is. The PMOS cascode gates were moved from ibias_i to a node 0.4 V below vdd (an rvt diode fed by a copy of ibias_i), so src_mid follows the supply. The results of the same run are given below.

| Corner | Before, 0.25 / 0.35 / 0.45 V | After, 0.25 / 0.35 / 0.45 V | gm before | gm after |
|---|---|---|---|---|
| tt, 25 C | +31.3 / -10.9 / -47.5 nA | +1.2 / -2.7 / -8.0 nA | 13.86 uS | 13.03 uS |
| ss, 125 C | +35.1 / -14.8 / -79.3 nA | +1.5 / -8.9 / -37.0 nA | 11.69 uS | 11.01 uS |
| ff, -40 C | +32.8 / -11.9 / -48.8 nA | +1.2 / -1.5 / -4.1 nA | not measured | 15.70 uS |

The remaining offset at high iout comes from the PMOS source path. At ss the supply is 0.665 V and 4 kT/q is 0.14 V at 125 C, so the source device and its cascode cannot both stay saturated with iout above about 0.4 V. The offset is within 5 nA only at ff, and up to 0.35 V at tt.

The ff figure before the change comes from a run without the two gain copies. With them, the operating point of the old iscp at ff failed (timestep too small), so its gm was not measured.

The transconductance measured during pul fell by about 6 % at tt and ss. Returning the sink bottoms from 8 to 4 fins left it at 13.02 uS (tt), so the size of the sink is not the cause. The cause was not found. The gm of the bench is the average current difference for vsam_p - vsam_n of plus and minus 10 mV, divided by the pul duty of 0.5.
