# Ring oscillator (ring_vco)

## 1. Design

ring_vco is four pseudo-differential ring_stage cells supplied from an internal node vr, with one coarse_bank on each of the eight nodes. Stage k takes ph(k) and ph(k+4) and drives ph(k+1) and ph(k+5). Stage 3 drives ph4 and ph0, which closes the ring with the one inversion it needs, so ph(k+1) lags ph(k) by an eighth of a period. Every node swings between vss and vr.

The ring current is the sum of three sources into vr: the PMOS header in ring_supply (pmos_lvt, 1700 fins, l = 42n, gate vbp, 1 uA a fin like the vbp diode), the fine DAC, and the proportional and integral transconductors in ring_supply. All of them are mirrored from vbp, so the fine step and the loop gains are fixed shares of the header current in every band. The main inverters are slvt devices large enough that the header limits the speed, and vr settles near 0.34 V at tt. The fine DAC sums its fingers at vss and returns the sum into vr through a PMOS copy (doc/notes/ring-fine-dac-vss.md); ring_supply has no vss pin and returns all its current into vr.

Kick high holds ph0 at vss and pulls ph4 to vr through two nmos_slvt devices. Off dummies of the same size give every node the same device load.

## 2. Blocks

The sizes that set the behaviour are listed below.

| Block | Element | Size | Purpose |
|---|---|---|---|
| ring_stage | main inverters | pmos_slvt 256, nmos_slvt 176 fins, l = 21n | speed above the header limit at vr 0.34 V |
| ring_stage | keepers | pmos_slvt 88, nmos_slvt 64 fins | differential coupling, about a third of the main devices |
| coarse_bank | fixed, binary | 60 fF, 4.2 fF unit to 67.2 fF (16 units), nmos_slvt switches 13 fins a unit | 32 bands, higher code slower, switch R_on C under 2.5 ps |
| ring_supply | header | pmos_lvt 1700 fins, l = 42n | base ring current, saturated at ss, -40 C |
| ring_supply | proportional path | nmos_slvt pair on vp, 2.5 uA tail from vbp, 2.7:1 PMOS mirror into vr | 1.2 %/V at tt |
| ring_supply | integral path | PMOS pair (vi against vr), tail three I_unit, 20 kOhm degeneration, 12:1 copy into vr | 1 % each way over vi 0.15 to 0.55 V |
| fine_dac | fingers | pmos_lvt l = 42n from vbp, 1 to 32 fins, steered to a summing or a dump diode at vss | binary, 8 LSB always on, 1 uA a fin |
| fine_dac | summing mirror | nmos_slvt 16 fins diode, 80 fins output (5:1) into a 360-fin PMOS copy on vr, 5 MOhm and 100 fF filter, bypass NMOS on track | an LSB returns 5 uA into vr |
| ring_vco | kick | nmos_slvt 128 fins on ph0 (to vss) and ph4 (from vr), dummies on the other nodes | differential start, twice the 20 fins that break the latch at ss, 125 C |

## 3. Measured performance

The figures below were measured with the kick and its dummies at 128 fins, so every ring node then carried more device load than it does now. They are from benches/ring.py (schematic, ring_vco with the bias block, eight phase_buf loads into 12 fF spine stand-ins, isobuf with 5 fF sampler stand-ins, tspc_div8 on phb0), vp_p = vp_n = vdd - 0.05 V.

The table below gives the figures of the two runs. The 25 C run predates the last fine DAC change: its fingers were l = 252n (the final cells have l = 280n, which scales every fine step by about 0.9) and its filter resistor 5 MOhm (now 10 MOhm), and ring_supply still had its earlier output mirrors (5:1 proportional, 8:1 integral). The 125 C run used the final cells. Both used the bias block with 14 PTAT fingers. After these runs the span pass was given 1.3 ns to settle after each full-scale fine step (0.35 ns before), because the short settle made the spans, and so the printed ranges, about 1.3 % too small. The overlap figures below come from the short settle and are therefore low.

| Figure | tt, 25 C (l = 252n fingers) | tt, 125 C (final) | Limit |
|---|---|---|---|
| f_low_ghz (band 31, fine 0, vi 0.15 V) | 2.748 | 3.025 | at most 4.0 |
| f_high_ghz (band 0, fine 63, vi 0.55 V) | 6.311 | 6.456 | at least 5.0 |
| band step in 4.0 to 5.0 GHz (fine 32) | 2.36 to 2.77 % | 2.07 to 2.54 % | at most 3 % |
| fine step, bands in use | 0.103 to 0.190 % (bands 8 to 17) | 0.101 to 0.190 % (bands 11 to 21) | at most 0.2 %, above 0 |
| fine range, bands in use (from the sweeps) | 9.27 to 10.24 % | 9.15 to 10.30 % | at least 9.45 % (plan) |
| overlap_min_pct | 227.5 % (recomputed from the run's files) | 215.5 % | at least 20 % |
| carry_excursion_pct (band 16, 15 to 16, 31 to 32, 47 to 48) | not measured (bench error, since fixed) | 0.066 % | none set |
| CPU time of the bench | 1223 s | 1167 s | about 600 s |

The fine step falls with the code: the summing node rises as the current grows, which pushes the long fingers toward triode, and the ring's own percent step falls as its total current rises. The largest steps are therefore at the low codes of the slowest band in use, and the smallest at the top codes of the fastest. Slower bands have larger steps because more of the node capacitance is switched capacitance, which the header current charges with less overhead.

The quick pass alone (band_pass of benches/ring.py, final cells) was also run at the slow and fast corners. The table below lists its figures.

| Corner | f_low_ghz | f_high_ghz | Band 0 / band 31 at fine 32 | Band step in 4.0 to 5.0 GHz | ring_vco power, band 12 |
|---|---|---|---|---|---|
| ss, 125 C | 2.165 | 4.807 (fails) | 4.660 / 2.313 GHz | at most 2.49 % | 1.19 mW |
| ff, -40 C | 3.597 | 8.158 | 7.795 / 3.895 GHz | at most 2.28 % | 1.88 mW |
| tt, 25 C | 2.732 | 6.257 | 6.025 / 2.932 GHz | at most 2.77 % | 1.47 mW |
| tt, 125 C | 3.025 | 6.456 | 6.223 / 3.243 GHz | at most 2.54 % | 1.61 mW |

The fastest band at ss and 125 C does not reach 5.0 GHz. The ring's frequency at a fixed code moves by a factor of 1.67 between ss at 125 C and ff at -40 C, because its stages run near threshold at vr of about 0.34 V. A coarse range wide enough for that spread (a ratio near 2.8) cannot keep the band step under 3 % with 32 bands, so the fix belongs in the bias (an I_unit that also tracks process) or in a wider coarse bank with more bands. An I_unit that falls with temperature, as the drift now needs, makes ss at 125 C slower still. At ff and -40 C the fastest band sets the prescaler's toggle rate near 9.8 GHz (1.2 times f_high).

## 4. Loop gains

The gains were measured at band 12, fine 32, with the bias block, in a scratch testbench built on benches/ring.py (vi stepped between 0.15, 0.30, 0.35, 0.40 and 0.55 V, vp_p moved 50 mV each way from vp_n).

| Corner | Temperature | Kp | Ki at vi 0.35 V | vi 0.15 V | vi 0.55 V |
|---|---|---|---|---|---|
| tt | -40 C | 1.32 %/V | 9.6 %/V | -2.03 % | +1.00 % |
| tt | 25 C | 1.22 %/V | 8.7 %/V | -1.67 % | +1.08 % |
| tt | 125 C | 1.03 %/V | 7.4 %/V | -1.16 % | +1.09 % |
| ss | 125 C (band 8) | 0.93 %/V | 6.6 %/V | -1.03 % | +0.95 % |

Kp follows the pair's gm/ID in weak inversion and falls by about 25 % from -40 to 125 C, more than the 4 % share of the loop's spread budget. Ki is above the plan's 5 %/V because the integral path has to reach 1 % at both ends of vi within 0.35 V of headroom (doc/notes/ring-integral-path.md).

## 5. Temperature drift

At a fixed I_unit the ring speeds up by 7.3 % from -40 to 125 C (band 12, tt), so the bias block must make I_unit fall by about 11 % over the range (doc/notes/ring-drift-target.md). benches/drift.py prints the drift of every band in use with the real bias block and with a flat I_unit.

The figures below are from `python3 benches/drift.py tt 1` (final cells, bias block with 14 PTAT fingers, the union of the bands calibration selects at either temperature).

| Figure | Value |
|---|---|
| drift_pct (band 21, 3.38 to 4.00 GHz) | 18.2 % |
| drift at the centre band (13) | +15.9 % |
| drift_uncompensated_pct (band 13, flat I_unit) | 7.7 % |
| fine range, least band in use (band 6 at -40 C, short span settle, about 1.3 % low) | 7.8 % |
| fine_margin_pct | -9.1 % |
| CPU time | 437 s, the two temperatures run one after the other |

The drift row fails because the bias block still makes I_unit rise with temperature, as the first target asked, while the ring now needs it to fall. With the present bias the drift also differs by 7 % between band 6 and band 21. Part of that spread comes from the bias term itself, since the slower bands follow the current more steeply, so the spread left by an I_unit that falls with temperature has still to be measured with the drift bench.

## 6. Start-up

With kick low and a common-mode start (each p node equal to its n node), the ring stays latched with no edge (doc/notes/ring-common-mode-latch.md). Every bench run starts with kick high for 0.25 ns, and a run that does not oscillate fails.
