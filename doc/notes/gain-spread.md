# Loop gains: spread over corners and temperatures

## 1. Measurement

`python3 benches/pumps.py --spread` measures three gain terms at tt, ss and ff, each at -40 and 125 C, with the corner's supply and passives (schematic). Two runs go at a time.

| Term | Run | Figure |
|---|---|---|
| Gp | the model's pump deck (model/gains.py, pump_run): bias, refbuf and timing_gen driving pscp, dtscf, iscp and ipath_rc, N = 18, vsam held at 0.35 V and stepped 10 mV each way | settled vp_p - vp_n per volt of vsam_p - vsam_n |
| G_I | the same run | vi per reference cycle per volt of vsam_p - vsam_n |
| Gm | bias and ring_supply, vr held at the ring's centre level of its corner (0.335, 0.320 and 0.346 V), vi at vdd / 2, vp_p - vp_n stepped 50 mV each way about vdd - 0.05 V | current into vr per volt of vp_p - vp_n, the 6:1 output copy included |

## 2. Resistor-defined gains

The table below gives the figures with resistor degeneration in pscp, iscp and ring_supply (commit of the spread mode, CPU seconds of both ngspice runs of a point).

| Corner | Temp | Gp | G_I (V/V a cycle) | Gm | CPU |
|---|---|---|---|---|---|
| tt | -40 C | 0.1633 | 2.977e-3 | 151.1 uS | 215 s |
| tt | 125 C | 0.1581 | 1.947e-3 | 118.2 uS | 268 s |
| ss | -40 C | 0.1237 | 1.936e-3 | 117.4 uS | 183 s |
| ss | 125 C | 0.1194 | 1.110e-3 | 96.1 uS | 187 s |
| ff | -40 C | 0.2261 | 4.428e-3 | 191.4 uS | 276 s |
| ff | 125 C | 0.2191 | 3.019e-3 | 145.8 uS | 261 s |

Against the mean of the two tt points, Gp runs from 0.743 to 1.407 (a ratio of 1.89), G_I from 0.451 to 1.799 (3.99) and Gm from 0.714 to 1.422 (1.99). Gp follows 1 / (rfac cfac) through Rdeg Cs and moves only 3 % with temperature. G_I carries the same passive term through Rdeg and C_I and falls a further 35 % from -40 to 125 C at every corner. Gm follows 1 / rfac and falls about 22 % from -40 to 125 C.
