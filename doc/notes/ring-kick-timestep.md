# Ring kick and the time step stall at the FF corner

## 1. What was seen

The startup bench (benches/startup.py, ff, -40 C, schematic, trap, 4 ps maximum step) stopped with "Timestep too small" at 62.58 ns, 1.6 ns after the kick was released, with trouble reported at node vdd. The same bench at tt (25 C) and ss (125 C) ran through at 4 ps. At ff the ring runs at about 5.6 GHz, so 4 ps is 45 steps a cycle.

## 2. Cause

The kick devices were suspected first, because doc/notes/loop-kick-timestep.md found that removing one of them cured a stall in the loop's band search deck. A short kick-release deck was used to check this. It holds ring_vco with its eight phase_buf instances, the 12 fF spine stand-ins and tspc_div8, with vdd through 2 Ohm, coarse 16, fine 32, kick released at 0.3 ns through 100 Ohm, and vbp held at the level that the startup bench measures at the same corner (0.242 V at ff, -40 C). This deck is a scratch testbench and is not kept in the repository, because vbp comes from a fixed source there.

The results at ff, -40 C and a 4 ps maximum step are listed below.

| Variant | Result |
|---|---|
| kick and dummies as drawn (nmos_slvt, 128 fins) | stall at 0.42 ns |
| kick and dummies at 1 fin | stall at 0.35 ns |
| dummies removed | stall at 1.13 ns |
| tspc_div8 removed | runs to 4 ns, differential, 5.57 GHz |

With the first guess of vbp (0.22 V, ring at 6.2 GHz) the drawn kick also stalled at 3.2 and 3.5 ps, ran at 3 ps, and stalled with a 64-fin kick, with a 42 nm kick length, with gear, with tspc_div8 on a supply of its own and with the supply resistor at 10 mOhm. Without tspc_div8 it ran at 4 ps. The FF cards at 25 C stalled in the same way, and the FF cards at 125 C, tt at -40, 25 and 125 C and ss at -40 and 125 C did not. vbp was the startup bench's measured level at tt, 25 C (0.202 V) and ss, 125 C (0.194 V). At the other points it was an estimate between 0.19 and 0.22 V, so those runs show the trend only. The 8-fin and 32-fin kick runs of section 3 used the 0.22 V estimate.

The stall therefore comes with the prescaler on the FF cards at 25 C and below, and the kick size does not move it. Resizing the kick cannot remove it.

## 3. Kick size

The kick was left at 128 fins. An 8-fin kick left the ring in its common-mode latch at ff, -40 C (every node at 0.287 V, no edge), and a 32-fin kick made the operating point fail there. With the drawn kick, the kick-release deck oscillated differentially (ph0 - ph4 swinging to plus and minus vr) at tt (-40, 25 and 125 C), ss (-40 and 125 C) and ff (125 C, and -40 C without tspc_div8). In the three startup runs of section 4 the ring ran within 0.05 ns of the release at tt and ff and gave four counted div8 edges at every corner, which the common-mode latch never gives.

## 4. Bench setting

The startup bench now uses trap and 4 ps everywhere except on the FF cards, where it uses 2 ps (MAX_STEP_FF). Its runs are listed below (signoff corners, schematic, one ngspice run each, CPU time of the bench process).

| Corner | Step | start_ns | div8_free_edges | CPU |
|---|---|---|---|---|
| tt, 25 C | 4 ps | 49.36 | 0 | 87 s |
| ss, 125 C | 4 ps | 58.98 | 297 | 123 s |
| ff, -40 C | 2 ps | 47.12 | 0 | 148 s |

The prescaler stall at 4 ps on the FF cards is open. The loop bench's own stall at tt, which that deck showed with the kick present, was not rerun here.

## 5. With the prescaler keepers

tspc_div8 now holds its dynamic nodes with weak keepers (doc/notes/divider-stopped-clock.md), and the startup bench at ff, -40 C runs through at 4 ps where the old cell stalled at 61.12 ns (doc/notes/divider-ff-timestep.md). The bench steps ff at 3.5 ps, 50 steps a cycle. The loop bench's state run at ff still stalls the time step three times, at 0.55 to 1.1 ns with trouble reported at ref_in, and its log carries a singular-matrix warning at an internal node of a sampler dummy (Nn_dm_n in sspd, whose drain and source are one net). That stall is open.
