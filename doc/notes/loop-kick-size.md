# Ring kick size

## 1. Failure

The loop bench's held run at ff stalled the time step 50 to 140 ps after the kick's release, with or without the sampler dummies, while a lone dummy ran clean (DR-52). The kick devices in ring_vco were 128 fins each, with 128-fin dummies on every other ring node, a size chosen when a PMOS kick from vr could not pull ph4 up (doc/notes/ring-common-mode-latch.md).

## 2. Kick bench

benches/loop_kick.py sizes the kick and its fourteen dummies together in a copy of ring_vco and runs it with its phase buffers, 12 fF spine loads and tspc_div8, at coarse 16 and fine 32, vi at 0.35 V and vp 50 mV below vdd as in the startup bench. vbp is the level that the bias block settles to at the same corner, temperature and supply, from a bias run of 38 reference cycles driven through refbuf. kick comes from a 1 kOhm source with 20 ps edges, trap at 2 ps. Two decks are run for each size:

- Latch: the ring starts in its common-mode state (ph k equal to ph k+4), kick rises at 1 ns and falls at 2 ns. The latch counts as broken when ph0 - ph4 makes at least three rising zero crossings with a swing of at least 0.3 vr in the second half of the 2 ns after the release.
- Hold: the ring starts running, kick rises at 1 ns. The ring counts as held when ph0 - ph4 makes no rising zero crossing in the 0.5 ns before the release. The core has no reset on tspc_div8 yet, so a ring that runs against the kick clocks the prescaler and fails startup_quiet.

## 3. Results

The smallest sizes found are listed below (benches/loop_kick.py, schematic). ss and ff are at their own corner temperatures and supplies, ss_cold is ss at -40 C, and ff_hot is ff at 125 C with 0.665 V. The latch was tried at 128, 64, 48, 32, 24, 16, 8, 4 and 2 fins at every case, and at 14, 12 and 10 fins at ss and ff, 125 C. The hold was tried at 128, 64, 48, 32 and 24 fins.

| Case | vbp | Smallest that breaks the latch | Largest that leaves it | Smallest that holds a running ring | Largest that does not |
|---|---|---|---|---|---|
| tt, 25 C, 0.70 V | 0.2020 V | 8 | 4 | 48 | 32 |
| ss, 125 C, 0.665 V | 0.1584 V | 12 | 10 | 48 | 32 |
| ff, -40 C, 0.735 V | 0.2500 V | 8 | 4 | 32 | 24 |
| ss, -40 C, 0.665 V | 0.1659 V | 8 | 4 | 32 | 24 |
| ff, 125 C, 0.665 V | 0.2034 V | 10 | 8 | 48 | 32 |

The three sweeps took 692, 131 and 965 CPU s. No run of the kick bench stalled the time step at 2 ps, with any size, at any case, so the bench gives no sign that a smaller kick removes the loop bench's stall at ff.

## 4. Startup with a smaller kick

Twice the smallest size that breaks the latch is 24 fins. The startup bench was run with the kick and its dummies set to smaller sizes in the working tree (signoff sim startup, schematic, each corner at its own temperature and supply), with the results below.

| Kick and dummies | Corner | start_ns | div8_free_edges | CPU s |
|---|---|---|---|---|
| 24 fins | tt | 48.75 | 5 | 100 |
| 64 fins | tt | 49.23 | 0 | 152 |
| 64 fins | ss | 54.89 | 1 | 150 |
| 64 fins | ff | 47.05 | 0 | 141 |
| 96 fins | ss | 54.96 | 1 | 136 |
| 128 fins | ss | 55.42 | 0 | 121 |

Every run met startup. At 24 fins the ring ran from about 48 ns while kick was still high and clocked the prescaler five times. At 64 and 96 fins the ring stayed stopped until the release, but div8 fell once at 26.7 ns at ss, while the header current came up through the bias start-up, which counts as a free edge. Only 128 fins kept startup_quiet at ss.

The kick therefore stays at 128 fins in this branch. In the present core the kick must hold the ring still through the bias start-up, because tspc_div8 has no reset, and that need sets the size, not the latch. Once the prescaler is held in reset while kick is high (DR-43, DR-58), a kick of 24 fins, twice the 12 that break the latch at ss, 125 C, is enough for the latch and should be run again through the startup bench at every corner and crossing.

## 5. Loop bench at ff

With the kick and its dummies at 24 fins in a scratch copy of the cells, the loop bench's held run at ff still stalled the time step three times, at 0.35 to 0.72 ns, as it does at 128 fins (doc/notes/loop-corners.md). A smaller kick therefore does not remove the stall of DR-52 by itself.

## 6. Prescaler reset and a 40-fin kick

tspc_div8 now has a reset input, which the core ties to kick. While rst is high the second clock inverter acts as a NOR (Np_rclk in series with Np_clki, Nn_rclk beside Nn_clki), so clki stays low whatever phb0 does, and Nn_rst1 to Nn_rst3 pull q1 to q3 low. With clki low every stage sits in its precharge phase with b high and both q drivers off, so the pull-downs meet only the weak keepers. div8 is high in reset and falls at the first rising clki edge after the release, which is the release itself when phb0 is high at that moment.

The kick no longer has to hold a running ring, so only the latch sets its size. benches/loop_kick.py was run again with `--latch-only` on the switched-capacitor bias block and the reset (commit d9f7be9, whose kick size the bench overrides). vbp comes from its bias run of 38 reference cycles at each case. The results are listed below.

| Case | vbp | Smallest that breaks the latch | Largest that leaves it | CPU s |
|---|---|---|---|---|
| tt, 25 C, 0.70 V | 0.4182 V | 6 | 4 | 173 |
| ss, 125 C, 0.665 V | 0.3738 V | 20 | 16 | 135, 111 and 68 |
| ff, -40 C, 0.735 V | 0.4285 V | 4 or fewer | not found, 4 was the smallest tried | 179 |
| ss, -40 C, 0.665 V | 0.3308 V | 8 | 6 | 155 |
| ff, 125 C, 0.665 V | 0.4477 V | 6 | 4 | 164 |

Sizes of 16, 12, 10, 8, 6 and 4 fins were tried at every case, with 128, 64, 32, 24 and 20 fins added at ss, 125 C. There a kick of 16 fins or less leaves every ring node near 0.04 V with vr at 0.33 V after the release. The kick and its dummies are now 40 fins, twice the 20 fins needed at ss, 125 C.

Smaller kick devices and dummies take load off every ring node. The latch decks of the kick bench, run to 8 ns with 128 and with 40 fins and read over the last 3 ns, give the ring frequencies below (coarse 16, fine 32, vbp from the bias runs above, schematic, 23 to 30 CPU s a deck at ss and ff, not timed at tt).

| Case | 128 fins | 40 fins | Change |
|---|---|---|---|
| tt, 25 C | 3.2316 GHz | 3.2684 GHz | +1.14 % |
| ss, 125 C | 3.7421 GHz | 3.7808 GHz | +1.03 % |
| ff, -40 C | 4.0637 GHz | 4.1168 GHz | +1.31 % |

The ring, drift and spine benches were not run again with the 40-fin kick, so their band and step figures predate it.

The startup bench with the reset and the 40-fin kick gives the figures below (signoff sim startup, schematic, commit d9f7be9, each corner at its own temperature and supply).

| Corner | start_ns | div8_free_edges | CPU s |
|---|---|---|---|
| tt, 25 C | 46.42 | 0 | 190 |
| ss, 125 C | 48.79 | 0 | 184 |
| ff, -40 C | 44.88 | 0 | 250 |

A 40-fin kick does not hold the ring still. At tt and ss phb0 toggles from about 40 ns on, while kick is still high, and div8 stays within 15 mV of vdd until the release, so the reset keeps the prescaler quiet. The startup bench runs at the three sign-off corners only, so the crossings were run with its deck and measurement from a scratch driver that writes the crossing's header (schematic, cells of commit d9f7be9).

| Crossing | start_ns | div8_free_edges | CPU s |
|---|---|---|---|
| ss, -40 C, 0.665 V | 72.03 | 1 | 181 |
| ff, 125 C, 0.665 V | 45.14 | 0 | 202 |

At ff, 125 C, the case of DR-43, the prescaler stays quiet. At ss, -40 C vbp is still at 0.573 V when kick falls at 61.0 ns, so the ring has too little current to run. phb0 makes a lone rise at 70.77 ns, which div8 follows at 70.93 ns, and the ring runs from 74.78 ns. The bench counts that div8 edge as free, so startup_quiet would fail at this crossing. The cause is the slow start of the bias block at ss, -40 C and not the prescaler, and it was not worked on here.

Holding the prescaler in reset hides a prescaler that runs by itself while kick is high (DR-58). The startup case that releases kick with the ring held stopped and counts div8 edges for 64 reference cycles is not built.

The planted fault tests/faults/bias_vbp_cap_unit.patch was applied to a copy of this tree and the startup bench run at tt (signoff sim startup, schematic, 432 CPU s). The row still fails: start_ns = 9999 and div8_free_edges = 1, with vbp at 0.685 V at the end of the 200 ns run. The one free edge is the release of the reset itself. The dead ring leaves phb0 high, so clki rises when rst falls and div8 falls once at 61.13 ns.

## 7. Back to 128 fins

A clean-clone sign-off run of the switched-capacitor core with the 40-fin kick (commit ff99a1d, stopped before its end) failed the initial operating point of three decks at tt: the ring bench's band pass at 125 C, the drift bench's flat-bias deck at 125 C and the spine bench's band search at 25 C ("Transient op failed, timestep too small"). The spine deck fails with every .ic line removed and with 50 gmin steps, and its operating point converges at once with the kick devices and their dummies at 128 fins and nothing else changed. With kick high at t = 0 a 40-fin kick leaves the ring's nodes near the balance point of its inverters, where Newton's method finds no footing.

The kick devices are therefore 128 fins again, with the prescaler reset of section 6 kept, so that div8 stays quiet however weakly the kick holds the ring. The latch sizes of section 6 still stand: twice the smallest size that breaks the latch is 40 fins, and the kick stays larger than that until the benches' operating points are made to converge with a smaller one, for example by starting them with the ring's nodes at their kicked levels.
