# ardsample

ardsample is a 4.0 to 5.0 GHz eight-phase clock generator for the receive side
of a four-lane serial link. It is a hybrid dual-path sub-sampling PLL in ASAP7
FinFETs at 0.7 V. A 250 MHz reference samples a four-stage pseudo-differential
ring oscillator directly, so the locked loop has no divider. The output runs at
N times the reference (N = 16 to 20), and eight phases 45 degrees apart go
through a spine of inverter repeaters to four lane taps. This is a pre-layout
design on the kit's predictive models: every figure below comes from the
schematic or from the behavioural stand-ins, never from an extracted layout.

## 1. Block diagram

The loop is shown below. Each block is one hand-written SPICE subcircuit under
`cells/`.

```
 ref_in ─ refbuf ─┬─ timing_gen ─ rst, pul, hold ────────────────┐
                  ├─ hbinv ─ boosted gates ─┐                     │
                  └─ bias ─ vbp, ibias_p, ibias_i (18/N)          │
 ring ph0/ph4 ─ isobuf ─ vbuf± ─ sspd ─ vsam± ─┬─ pscp ─ dtscf ─ vp± ─┐
                                               └─ iscp ─ ipath_rc ─ vi ┤
                               vp± ─ lockcomp ─ ph_err    vi ─ wincomp ─ vi_hi, vi_lo
 ring_vco: 4 ring_stage, 8 coarse_bank, fine_dac, ring_supply ◄────────┘
   ├─ ph0..ph7 ─ phase_buf ─ spine (32 spine_rep) ─ tap1..tap4 × ph0..ph7
   └─ phb0 ─ tspc_div8 ─ div8 (to the control logic)
```

The proportional path (discharge-only pump and reset, pulse and hold filter)
sets the bandwidth, and the integral path (folded-input pump into an RC
filter) holds the frequency. Both act on the ring's PMOS header current, as
does the 6-bit fine bank, so their gains in percent of frequency are the same
in every coarse band. The bias block mixes a PTAT and a flat current so that
the ring's frequency at fixed codes barely moves from -40 to 125 C.

## 2. Results

Each figure names the run that made it. "schematic" means the transistor
netlists of `cells/`, "tt" is 25 C at 0.70 V with nominal passives. The
sign-off run (`make check`) writes every row at every corner to
`build/signoff/ardsample/spec/table.md`.

The rows of the specification are listed below with the best figure of the
present schematic. "ring run" is `benches/ring.py`, "drift run" is
`benches/drift.py`, "startup run" is `benches/startup.py`, "loop run" is
`benches/loop.py` and "spine run" is `benches/spine.py`, each on the
schematic at the corner named, through `signoff sim` or the first whole
`signoff run`. The startup figures at tt and ss come from that whole run,
which still had a self-biased phase buffer that was later taken back
(`doc/notes/spine-phase-buffer-swing.md`), and the loop figures from the
loop bench before its pre-run window was corrected.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| range_low | at most 4.0 GHz | 3.81 GHz (ff, -40 C), the highest of the six points | ring run | met |
| range_high | at least 5.0 GHz | 6.09 GHz (tt, 125 C), 4.56 GHz (ss, -40 C), 4.59 GHz (ss, 125 C) | ring run | not met at ss |
| band_overlap | at least 20 % | 102 % (ss, -40 C), the least | ring run | met |
| fine_step | at most 0.2 % | 0.186 % (tt, 125 C), 0.205 % (ff, 125 C) | ring run | not met at ff, 125 C |
| fine_monotonic | above 0 % | 0.047 % (ss, 125 C), the least | ring run | met |
| fine_covers_drift | above 0 % | 6.91 % (tt), 3.08 % (ss) | drift run | met |
| startup | at most 128 ns | 49.5 ns (tt), 55.9 ns (ss), 47.2 ns (ff) | startup run | met |
| lock_tt | at most 2 ps | 999 (not locked, fine code at its end) | loop run, tt | not met |
| lock | at most 2 ps | 999 at tt and ss (first run), no figure at ff (run past its hour) | loop run | not met |
| ref_spur | at most -35 dBc | -64.2 dBc (tt), -62.2 dBc (ss), loop not locked, no figure at ff | loop run | not judged at ff |
| power | at most 20 mW | 4.10 mW (tt, loop not locked) | loop run, tt | met |
| phase_spacing | at most 3 ps | 5.49 ps (tt, 20 seeds) | spine run | not met |
| model, logic and flow rows | | not built | | pending |

The ring's drift at fixed codes, the design's main risk, was measured on the
drift run. With a flat unit current the ring runs 7.3 % faster at 125 C than at
-40 C (band 12, tt). The bias block's mix of one PTAT finger and 39 VGS/R
fingers brings the largest drift of a band in use to 2.14 % at tt and 3.57 %
at ss, against the plan's 2.5 %, and the fine bank still covers it with 6.9 %
and 3.1 % to spare.

Jitter, bandwidth, phase margin, the temperature ramp and cold start are rows
of the model, which is not built yet, so no figure is given for them. ngspice
devices are silent in transient, so no random jitter is quoted from a
transistor run.

The whole transistor loop has not locked yet. Its first run at tt is shown
below (loop run, tt, schematic): the pre-run measured the free-running ring
before the bias had settled, so the fine code went to its end and the ring
ran 2.4 % fast, beyond the integral path's range. The bench was corrected
afterwards and has not been run since (`doc/notes/loop-prerun-frequency.md`).
The fully behavioural loop (`make behavioural`) locks at tt with a peak wander
of 0.12 ps over its last 20 cycles.

![first transistor loop run at tt](doc/plots/lock_tt.png)

The coarse bands and their fine spans at tt and ss, 125 C, are shown below
(ring run, schematic).

![tuning curves](doc/plots/tuning.png)

## 3. Tools and set-up

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`,
Python 3 with the packages of `requirements.txt`, and the sign-off command
`signoff`. `signoff run signoff/ardsample.toml` judges every row of the
specification at the typical, slow and fast corners. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed is listed in `signoff/pending`, which is printed at the end of
every check.

Two commands do all the set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | the main job: band search, then the closed transistor loop at tt; prints its figures and writes `doc/plots/lock_tt.png` |
| `make check` | the tests (`pytest`) and the whole sign-off run; this is what `.ci/run` calls |

Both install the Python packages first. Single benches at tt run with
`make ring`, `make drift`, `make startup` and `make spine`, and the fully
behavioural loop with `make behavioural`. The sizing tables are remade by
`make tables`.

The CPU time of each bench at tt on one core is given below.

| Bench | CPU minutes at tt | Source |
|---|---|---|
| loop | 68 (closing at 60 ns); more than 90 at ff, -40 C | sim_cpu_s of the loop run at tt; the ff run passed an hour of ngspice |
| ring | about 20 a temperature | ring run at 125 C, 1167 s |
| drift | about 7 | drift run, 437 s |
| startup | about 11 (wall time on a loaded machine, CPU not separated) | startup run |
| spine | about 15 (estimated from 5 minutes at a quarter of the present settling) | spine run |

The loop bench needs a 2 ps maximum step after the kick
(`doc/notes/loop-kick-timestep.md`), which is why it is the longest.

## 4. Repository

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks, the assemblies `ring_vco`, `spine` and `ardsample_core`, and the wire load |
| `benches/` | sign-off benches (`loop`, `ring`, `drift`, `startup`, `spine`) and development benches |
| `ardsample/` | ngspice runs and the waveform measurements |
| `model/` | behavioural stand-ins of every leaf, used to close the loop first |
| `sizing/` | the gm/ID and inverter delay sweep and its tables (generated) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements, and the planted faults |
| `doc/` | design review table, control logic rules, design notes and plots |

## 5. Open items

Everything that is not met or not built yet stands in `signoff/pending` with
its reason. The whole transistor loop has not locked yet, so lock_tt is on
that list too. The control logic, the behavioural model with its noise budget,
the logic's flow and three of the four planted faults are not built yet. The
rules that the logic must follow are in `doc/ctrl.rst`.
