# Loop bench: time-step stall at ff

## 1. Failure

With the switched-capacitor bias, the prescaler reset and the 40-fin kick (commit d9f7be9), the loop bench at ff gave no figure (signoff sim loop, ff, -40 C, schematic, 169 CPU s). The bias run stalled at 1.0375 ns at its 5 ps step and ran through at 2.5 ps on the bench's own retry. The held run then stalled at 0.840, 0.840 and 1.003 ns with its step at 4.44 ps and 0.95 and 0.90 of it, about 0.34 ns after the kick's release, and the bench failed. Every stall was reported as "trouble with node ref_in".

## 2. The named node

ref_in is the first node of the deck that no source fixes, and it is named because the whole solution is NaN. This was shown on a copy of the stalled held deck and of the bias deck.

| Change | Result |
|---|---|
| a node placed ahead of ref_in, tied by 1 MOhm to vbp (or by 10 MOhm to ref or vboost) with 1 fF to ground | that node is named instead, at the same time |
| 1 pF on ref_in | ref_in is still named, at the same time |
| `set ngdebug` | "non-convergence, node ref_in is nan" at every retry down to a step of 5e-24 s |

The node printed therefore says nothing about where the stall starts. The nodes named in earlier notes (kick, coarse0, vdd) may come from the same effect, which was not checked.

## 3. What switches

The held deck stalls at 0.839887 ns while stage 2 of tspc_div8, the spine's last two repeater rows and isobuf switch. With tspc_div8 replaced by its input load (0.1 or 0.2 fF, or a 1-fin inverter) the deck runs past 0.9 ns and stalls at 1.006 ns instead, 6 ps into the first reference edge. With any single device of the prescaler removed, with all its keepers, all its leakers or stages 2 and 3 removed, or with every slvt device of it changed to lvt, the stall stays at 0.839887 ns. Each of these runs took about 16 CPU s.

The bias deck holds refbuf, the bias block and a 0.3 fF load in place of hbinv, from power-up to 1.5 ns (2 CPU s a run). It stalls at 1.0375 ns, 17 ps after the reference edge ends, while the phase generator switches (phase2 falling, phase2m rising, phase2d falling). Removing any one of 16 devices of the phase generator and its switches (Nn_ctat_s2, Nn_ptat_s2, Np_idle among them) moves the stall out of the run. The same deck runs through on the TT cards at -40 C and on the FF cards at 25 and 125 C.

The changes below were tried on one or both decks.

| Change | Bias deck | Held deck |
|---|---|---|
| maximum step 2 ps | runs | runs the whole 36 ns (488 CPU s) |
| maximum step 3.5 ps | | stalls at 6.68 ns (76 CPU s) |
| trtol = 1 | runs | runs the whole 36 ns (640 CPU s) |
| gear | runs | stalls at 0.66 ns |
| xmu = 0.45 | | stalls at 0.65 ns |
| reltol = 1e-4 | runs | |
| KLU, itl4 = 100, abstol = 1e-10, vntol = 1e-5 | | stalls at 0.84 ns |
| gmin = 1e-9 | stalls | |
| rshunt removed | stalls | |
| rshunt = 1e6 | runs | |
| GIDL off in a copy of the FF card | stalls | stalls at 0.84 ns |
| Igc off in a copy of the FF card | stalls | stalls at 0.84 ns over the 36 ns run |
| supply through 2 Ohm with 100 pF | | stalls at 0.66 ns |
| 2 fF or more on ref_in | runs | |

Single devices of every flavour on the FF cards at -40 C give no NaN in a DC sweep of gate and drain from -30 to 30 V, nor in a transient with drain and source tied.

The stall therefore comes when one of the fast logic edges of the FF cards at -40 C falls inside a step of 4 to 5 ps, wherever in the deck that is, and a small change to the deck moves it to another edge. The device whose evaluation first gives the NaN was not found. Nothing unrealistic was found in the drive: the reference comes through 200 Ohm with 20 ps edges, the logic nets through 1 kOhm, and every net carries the specified 0.15 fF. rshunt = 1e6 and extra capacitance on ref_in were not kept, since both would change the circuit.

## 4. Bench setting

Every core deck of the loop bench at ff now runs at 2 ps at most, as the ring bench does at ff, -40 C (commit f4afc21). trtol = 1 also ran the held deck through but took a third more CPU. The bias run keeps its own 5 ps step and its retry at 2.5 ps.

With that cap the first part of the held run went through its 36 ns, and the second part, which continued from the saved state through an operating point (no uic), failed at its initial time point three times (signoff sim loop, ff, commit f4afc21, 655 CPU s). With `set ngdebug` that failure is the same NaN solution. A copy of the deck started from the same state with uic ran. At ff every run of the bench (held parts, band search, track step and closed loop) now continues from its saved state with uic, and the top-level source nodes get their own start values, as the first held part always had (commit 0d30068).

Both settings work around the simulator and do not mend a cause. The device evaluation that first gives the NaN is still open.

## 5. Hold at ff

With both settings the bench ran benches/loop.py at ff (commit 0d30068, schematic, 944 CPU s) through the bias run, the first held part (36 ns) and a second held part (40 ns) without a stall, and then stopped on its own hold rule: "vbp's time constant of 29.8 ns is not settled 5 times over in 19 held periods, and 20 are allowed". No band search and no closed loop were run, so there is no lock, spur or power figure at ff.

The period means of vbp over the two held parts are listed below, in mV against the first period.

| Held part | Periods | vbp |
|---|---|---|
| first, kick released at 0.5 ns | 1 to 8 | 0, -4.5, -5.9, -7.3, -8.7, -9.7, -10.5, -10.8 |
| second, continued with uic | 9 to 18 | -6.9, -7.6, -10.7, -11.1, -11.6, -12.1, -12.4, -12.5, -12.3, -11.9 |

vbp falls by about 12 mV over 60 ns and turns up again at the end, so it is not yet the single exponential that the hold rule fits. The bias run before it lasts 38 reference cycles from power-up, a length chosen for the resistor-referenced bias. The switched-capacitor bias rings for about 100 ns after a start and its mixing filters have 40 ns at tt (about 29 ns at ff), so it needs a longer start. The ring and drift benches start the block from benches/bias.py settled_state (300 ns from the averaged copy's operating point), and the loop bench does not yet.

A second run at ff started the bias block from 75 reference cycles (300 ns) instead of 38, through a scratch driver that set BIAS_CYCLES on the committed bench (schematic, 652 CPU s). It stopped after the first held part: "vbp's time constant of 19.8 ns is not settled 5 times over in 9 held periods", since 5 time constants would need 25 periods. vbp moved by -4.3, -1.2, -1.3, -1.3, -1.1, -0.8 and -0.4 mV a period, nearly the course of the first run, so the length of the bias start does not set it. The held run gives vbp the bias run's 0.4282 V as its start, but vbp already reads 0.4504 V at the first time point and then falls back over some 30 ns. The held run starts under uic with vr and every ring, buffer and spine node at 0 V, since its state holds only the bias block, hbinv and the slow loop nodes, so the first solution shares charge onto vbp from nodes that start far from their running levels. A copy of the held deck with vr started at 0.325 V gave the same vbp within 0.1 mV over its first 3 ns (two 3 ns runs, ngspice alone), so vr alone is not the path, and the node that carries the charge was not found. The bias block's 20 to 40 ns filters then set the recovery, so at tt and ss, where they are slower, the same start would need a still longer hold.

The continuation with uic stepped vbp up by 3.8 mV in its first period (period 9 above), against moves of 0.3 to 1.4 mV a period in the periods before it. A band-search read from such a state would take that step as a frequency error, so the uic continuation is not good enough yet. The cause of the step was not traced. The saved state holds only the xcore nodes, not the devices' internal nodes, which start at 0 V under uic.

## 6. Attempts on the lock row at ff

The lock row at ff is still not met, and the bench gives no figure for it. The attempts on this branch are listed below (schematic, ff, -40 C).

| Attempt | Run | Where it stopped | CPU s |
|---|---|---|---|
| 1. reset and 40-fin kick | signoff sim, commit d9f7be9 | held run, NaN stall 0.34 ns after the kick's release | 169 |
| 2. core decks at 2 ps at most | signoff sim, commit f4afc21 | second held part, NaN at its first time point | 655 |
| 3. runs continued with uic | benches/loop.py, commit 0d30068 | hold rule after 76 ns held, vbp time constant 29.8 ns | 944 |
| 4. as 3 with a 300 ns bias start | scratch driver on commit 0d30068 | hold rule after 36 ns held, vbp time constant 19.8 ns | 652 |

The next step is a held-run start that does not disturb vbp, for example a whole-core state saved once at each corner, before the hold rule is met at any corner with this bias block.
