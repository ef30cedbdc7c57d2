# Prescaler b keepers against the output stage

## 1. Failure

The prescaler bench (benches/prescaler.py) counts div8 rises against phb0 rises on the running ring, with phase_buf, isobuf, the spine and tspc_div8 wired as in ardsample_core, at five codes from band 31, fine 0, vi 0.15 V to band 0, fine 63, vi 0.55 V. At ff, 125 C (0.735 V, passives -15 %) with the cell of commit 9db0628, div8 made no edge at the fast end (phb0 at 6.37 GHz), while bands 8 to 31 (2.91 to 4.87 GHz) divided by exactly 8. The row gave div8_miscounts = 4 (signoff sim at ff, 125 C, commit 4a81ce4, schematic, 379.5 CPU s).

A scratch deck, not committed, drove the cell alone from a 10 ps pulse through two lvt inverters (2 and 4 fins, 8 fF on the clock) and counted div8 against the clock for 60 clock periods, with cfac set apart from the corner to shrink the wire load. With the old cell it gave the results below.

| Case | cfac | 3 GHz | 4.5 GHz | 6.6 GHz | 9 GHz |
|---|---|---|---|---|---|
| ff, 125 C, 0.735 V | 0.85 | divides by 8 | no edge | no edge | no edge |
| ff, 125 C, 0.735 V | 0.5 | no edge | no edge | no edge | no edge |
| ff, -40 C, 0.735 V | 0.7 | no edge | no edge | no edge | no edge |
| tt, 25 C, 0.70 V | 0.5 | divides by 8 | no edge | no edge | no edge |

So at every corner the cell divided only with the estimated wire load or more on its nodes, and at ff, 125 C it failed with that load.

## 2. Cause

After a rising clock edge with q high, a is low and b has no driver, since the precharge device and the evaluate path are both off. Nn_kb, gated by the old q, discharges b through the clocked foot while the output stage pulls q low through Nn_oclk and Nn_out. When b falls first, Np_out pulls q back up, and in the clock-low phase Np_kclk and Np_kq (a low) hold it there, so stage 3 sits with a3 near 0 V and q3 at mid-rail. The b keepers hold b at the inverse of q, which is the new level of b only once q has switched, so at every rising edge Nn_kb acts against an undriven b (q high) and Np_kb against the evaluate stack (q low). In stages 2 and 3, whose drivers are single lvt fins, the 42n keepers carried 0.68 to 0.75 (Nn_kb with the foot) and 0.72 to 0.98 (Np_kb) of the evaluate stack's current.

These ratios come from a scratch DC deck, not committed, that set every gate to its on level and every stack across the full supply, at tt 25 C, ss and ff at -40 and 125 C.

## 3. Fix

Each b keeper of stages 2 and 3 is now a pair of rvt devices of 84n in series. At 84n an rvt fin carries 0.44 of a 21n lvt fin at ff, 125 C and 0.40 at ss, against 0.65 and 0.61 at 42n (sizing/tables, gmid_ff_hot and gmid_ss). The same DC deck gives the ratios below for the keeper choices that were tried.

| b keeper | Nn_kb with foot | Np_kb | Scratch deck, ff at 125 and -40 C, cfac 0.2 |
|---|---|---|---|
| one rvt, 42n (old) | 0.68 to 0.75 | 0.72 to 0.98 | no edge |
| one rvt, 84n | 0.50 to 0.59 | 0.41 to 0.61 | no edge |
| two rvt, 84n in series | 0.29 to 0.36 | 0.21 to 0.31 | divides by 8 at 3 to 9 GHz |

The pair brings stages 2 and 3 to about a third of the evaluate stack, as in stage 1. The keepers still carry a few microamperes at ss, 125 C (0.21 of a 16.7 uA stack for Np_kb), against some 65 nA of leakage and leaker current on b, so the stopped-clock hold keeps its margin.

Each pair has a midpoint that floats between two off devices while the pair is off. With the pairs alone, the initial operating point of the divider bench's sweep deck, which has no shunt conductance, failed at tt, 25 C and ff, -40 C ("Transient op failed, timestep too small"). A 10 MOhm leaker on every midpoint, as on a, b and q, lets it converge.

## 4. Results

The cell with the pairs and the midpoint leakers (commit 1a418b2) gave the results below (schematic, one run each, CPU time of the bench process on a machine loaded with up to nine other runs).

| Bench | Corner | Figures | CPU |
|---|---|---|---|
| prescaler | tt, -40 C | div8_miscounts = 0, 18 periods, phb0 2.73 to 6.39 GHz | 365 s |
| prescaler | tt, 125 C | div8_miscounts = 0, 18 periods, phb0 2.77 to 6.30 GHz | 307 s |
| prescaler | ss, -40 C | div8_miscounts = 0, 17 periods, phb0 2.48 to 5.99 GHz | 397 s |
| prescaler | ss, 125 C | div8_miscounts = 0, 17 periods, phb0 2.50 to 5.85 GHz | 329 s |
| prescaler | ff, -40 C | div8_miscounts = 0, 18 periods, phb0 2.83 to 6.45 GHz | 469 s |
| prescaler | ff, 125 C | div8_miscounts = 0, 17 periods, phb0 2.91 to 6.37 GHz | 317 s |
| startup | tt, 25 C | start_ns = 46.47, div8_free_edges = 0 | 131 s |
| startup | ss, 125 C | start_ns = 49.25, div8_free_edges = 0 | 136 s |
| startup | ff, -40 C | start_ns = 44.8, div8_free_edges = 0 | 145 s |
| divider | tt, 25 C | div_fmax_ghz = 27.68, div_power_mw = 0.0092, div_starts = 1, div_hold_edges = 0 | 1236 s |
| divider | ss, 125 C | div_fmax_ghz = 20.08, div_power_mw = 0.0083, div_starts = 1, div_hold_edges = 0 | 1198 s |
| divider | ff, -40 C | div_fmax_ghz = 34.12, div_power_mw = 0.0110, div_starts = 1, div_hold_edges = 0 | 1233 s |
| divider | ff, 125 C | div_fmax_ghz = 29.68, div_power_mw = 0.0119, div_starts = 1, div_hold_edges = 0 | 1300 s |

The prescaler and startup rows are signoff sim runs, and the divider rows runs of benches/divider.py with --corner and --temp. The startup figures are the same as those of the old cell in runs of the same tree. div_starts = 1 means that all 16 start-up cases, four supply ramps and twelve random node states, divide by exactly 8 from 4 ns. div_hold_edges counts the div8 edges after 2 ns of twelve copies held for 30 ns from random node states, six with the clock stopped high and six low, and reset low. The top frequency rose from 17.47 to 20.08 GHz at ss, 125 C and from 22.14 to 34.12 GHz at ff, -40 C (doc/notes/divider-stopped-clock.md), since the keepers now take less of the evaluate current.

The scratch deck of section 1 divided by exactly 8 with the new cell at 3, 4.5, 6.6 and 8.5 GHz at ff, 125 C (cfac 0.2 and 0.85), ff, -40 C (cfac 0.2), tt, 25 C (cfac 0.5), and ss at -40 and 125 C (cfac 1.15), except that at ss, 8.5 GHz its clock inverters no longer swung past 80 % of the supply. There div8 rose every 8.0 clock periods by the clock's mid-supply crossings.

## 5. Figures the change moved

The clean-clone sign-off run of commit 0ee5d0e (schematic) gave every row the figures of the tree before the fix to the printed digits, except two model bench rows. The model bench measures its gains on the ring deck of benches/ring.py, which carries tspc_div8 on phb0. Runs of the model bench on commit 9db0628 (signoff sim at tt and ss) gave the figures below for comparison.

| Row | Corner | Before, 9db0628 | After, 0ee5d0e |
|---|---|---|---|
| ramp_phase_error | ss | 10.76 ps | 9.36 ps |
| ramp_phase_error | tt | 1.11 ps | 1.13 ps |
| cold_start | tt | 3.540 us | 3.552 us |

cold_start at ff was 3.50 us in the clean-clone run of commit 4f50e7a and is 3.53 us now. The bandwidth, margin and jitter figures of the same runs agree to four digits. The cause of the shift in the ramp was not traced further; the ramp's peak error depends on when each fine-bank step falls, so a small change in the measured gains can move it by more than the gains move.
