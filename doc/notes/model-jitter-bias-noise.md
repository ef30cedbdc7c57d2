# Model: jitter estimate dominated by the bias block

The noise budget of the model bench at tt (benches/model.py --corner tt, schematic, N = 18, 25 C) gives 17.7 ps rms from 1 to 125 MHz against the specification's 4 ps. It is an estimate. The kit's model cards leave the noise section empty, so BSIM-CMG's default flicker and thermal parameters apply, and ngspice has no periodic noise analysis. The ring's sensitivity comes from 20 charge kicks of 1 fC on ph0 in one transient at 200 steps a cycle, and each source's noise from .noise at a bias point of the cycle.

The shares are listed below, each shaped by the loop transfer of the loop model (the ring side by 1 / (1 + L), the sampled side by L / (1 + L)).

| Source | Jitter |
|---|---|
| bias block, through vbp and the ring header | 17.5 ps |
| ring_supply and fine_dac current into vr | 2.5 ps |
| ring stages | 0.86 ps |
| isobuf and sspd, sampled | 0.026 ps |
| pscp, one pulse | 0.024 ps |

The noise at vbp is about 80 nV/rtHz from 1 to 10 MHz and falls only above the 2 pF pole on the bias diode, near 20 MHz. The header copies it with about 12 mS into vr, inside the loop bandwidth, where the loop suppresses little of it. This is the failing case of DR-20. The header, finger and tail gates were to sit behind an RC pole of 50 to 80 kHz, and that filter is not in the cells (bias.sp has only Cvbp on the diode). A pole at 65 kHz would lower this share by more than 20 dB at 1 MHz. The fix belongs to the bias and ring_supply cells.

The bias block's .noise is taken at its operating point with the reference stopped, because a switched-capacitor reference has no small-signal point of its own. Its mirror fingers and diode set most of the noise at vbp, and those carry their running currents there, but the figure for this source is the least certain of the budget. The reference path, hbinv and timing_gen are not in the budget.

## On the switched-capacitor core

With the switched-capacitor reference and the trimmed pumps (model bench at tt, commit 0ae5bfc, schematic, 88 CPU s for the noise budget) the estimate is 40.7 ps, of which the bias block gives 40.67 ps, ring_supply and fine_dac 1.446 ps, the ring stages 0.786 ps, isobuf and sspd 0.021 ps and pscp 0.023 ps. With pscp trimmed alone (commit 32674ab) it was 41.1 ps. The untrimmed core has no figure, since that run stopped at the noise budget's supply deck.

The bias block's .noise is still taken with the reference stopped, which on this core means on its start-up resistors (Rst_ctat, Rst_ptat) with the switched capacitors idle. The capacitors' own sampled noise is therefore not in the figure, and the resistors' thermal noise stands in for it. The gated vbp filter of DR-20 is still not in the cells.
