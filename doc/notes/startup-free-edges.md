# Startup bench: free div8 edges and the ring's first edge

## 1. Measurement

The startup bench counts div8 edges, rising and falling, that pass from 20 % to 80 % of vdd (or back) within 1 ns and lie before the ring's first edge. The ring's first edge is the first such phb0 edge after kick falls through vdd / 2 that an opposite phb0 edge follows within 1 ns. A ring that comes out of the kick in its common-mode latch can step phb0 once as ph0 drifts up, and a lone step of that kind is not taken for a start. phb0 is the prescaler's own clock, so every div8 edge before it is an edge the ring did not cause. The run ends at the fourth full div8 rise after the first phb0 rise (stop when in the control section), or at 50 reference cycles (200 ns), after which the bench exits 1.

## 2. Prescaler toggling at ss

At ss (125 C, 0.665 V) the run gives div8_free_edges = 297 (benches/startup.py, ss, schematic, 4 ps, 123 s of CPU). These are 149 rises and 148 falls from 17.0 ns to 65.6 ns, and 144 of the rises come after the supply reaches 90 %. The prescaler toggles with its clock held low, as DR-22 describes, so the startup_quiet row is not met at ss. The cause is in tspc_div8 and was not changed here. At tt and ff the count is 0.

## 3. Late first phb0 edge at ss

At ss the ring oscillates as soon as kick falls (61.0 ns), but ph0 swings only from 0 to 0.25 V while vbp is still settling (0.30 V at the release, 0.25 V at 66.5 ns). phb0 reaches a full swing at 66.16 ns, so the counted div8 edges start 5 ns after the release and start_ns is 58.98 against 49.36 at tt. 29 of the 297 free edges fall in this interval. They are counted as free because the prescaler is not yet clocked, and the row would still fail without them.

## 4. Prescaler with keepers

tspc_div8 now holds its state with its clock stopped (doc/notes/divider-stopped-clock.md). The startup bench then gives the figures below (schematic, one ngspice run each, CPU time of the bench process).

| Corner | Step | start_ns | div8_free_edges | CPU |
|---|---|---|---|---|
| tt, 25 C | 4 ps | 49.34 | 0 | 84 s |
| ss, 125 C | 4 ps | 58.82 | 0 | 105 s |
| ff, -40 C | 3.5 ps | 47.17 | 0 | 94 s |

The late first phb0 edge at ss (section 3) is unchanged, since it comes from the ring and vbp.
