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
netlists of `cells/`, "tt" is 25 C at 0.70 V with nominal passives, "ss" is
0.665 V, 125 C and passives +15 %, "ff" is 0.735 V, -40 C and passives -15 %.
The sign-off run (`make check`) writes every row at every corner to
`build/signoff/ardsample/spec/table.md`.

The rows of the specification are listed below with the best figure of the
present schematic. "ring run" is `benches/ring.py`, "drift run" is
`benches/drift.py`, "startup run" is `benches/startup.py`, "loop run" is
`benches/loop.py` and "spine run" is `benches/spine.py`, each run alone at the
corner named on the schematic of its day (ring and drift at ff with the
previous isobuf, whose revision is still open).

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| range_low | at most 4.0 GHz | 3.88 GHz (ff, 125 C), the highest of the six points | ring run | met |
| range_high | at least 5.0 GHz | 6.17 GHz (tt, 125 C), 4.59 GHz (ss, -40 C), 4.65 GHz (ss, 125 C) | ring run | not met at ss |
| band_overlap | at least 20 % | 99.1 % (ss, -40 C), the least | ring run | met |
| fine_step | at most 0.2 % | 0.186 % (tt, 125 C), 0.184 % (ff, 125 C) | ring run | met |
| fine_monotonic | above 0 % | 0.052 % (ss, -40 C), the least | ring run | met |
| fine_covers_drift | above 0 % | 5.69 % (tt), 2.38 % (ss), 9.64 % (ff) | drift run | met |
| startup | at most 128 ns | 49.4 ns (tt), 59.0 ns (ss), 47.1 ns (ff) | startup run | met |
| startup_quiet | 0 edges | 0 (tt, ff), 297 (ss) | startup run | not met at ss |
| lock_tt | at most 2 ps | 0.23 ps, 360 edges in the last 20 cycles, settled within 1 ps after 24 cycles | loop run, tt | met |
| lock | at most 2 ps | 0.23 ps at tt; ss and ff not locked yet | loop run | not met at ss and ff |
| ref_spur | at most -35 dBc | not yet measured from a locked run | loop run | pending |
| power | at most 20 mW | about 4.5 mW drawn by an earlier unlocked run at tt | loop run, tt | pending |
| phase_spacing | at most 3 ps | 5.49 ps (tt), 4.14 ps (ss), 7.28 ps (ff), 20 seeds | spine run | not met |
| model, logic and flow rows | | not built | | pending |

The ring's drift at fixed codes, the design's main risk, is measured by the
drift run. The largest drift of a band in use from -40 to 125 C is 3.24 % at
tt, 4.14 % at ss and 0.42 % at ff, against the plan's 2.5 %, and the fine bank
covers it with 5.69 %, 2.38 % and 9.64 % to spare.

The whole transistor loop locks at tt (loop run, tt, schematic, 56 cycles).
The bench starts from a saved state (the bias block settled alone, then the
whole deck with the ring running for 20 ns) instead of from power-up, searches
the band on the whole deck, and closes the loop at 1 ns with the first sample
12.9 ps ahead of the lock point. The proportional path takes out about 40 % of
the error a cycle, and the integral path removes the last 3.7 ps over some 25
cycles (`doc/notes/loop-gain-trim.md`). Spur and power are measured only once
the loop has settled, over at least 40 cycles, so they come from the sign-off
run. The plot below shows the sampled phase error and vi after closure in
that run.

![lock transient at tt](doc/plots/lock_tt.png)

Jitter, bandwidth, phase margin, the temperature ramp and cold start are rows
of the model, which is not built yet, so no figure is given for them. ngspice
devices are silent in transient, so no random jitter is quoted from a
transistor run.

The coarse bands and their fine spans at tt and ss, 125 C, are shown below
(ring run, schematic, before the ring bench measured steps at the ends and
carries only).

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
| `make loop` | the main job: band search, then the closed transistor loop at tt; prints its figures, writes `doc/plots/lock_tt.png` when the run gives a lock trace, and lists the rows met and missed |
| `make check` | the tests (`pytest`) and the whole sign-off run; this is what `.ci/run` calls |

Both install the Python packages first. Single benches at tt run with
`make ring`, `make drift`, `make startup` and `make spine`, and the fully
behavioural loop with `make behavioural`. The sizing tables are remade by
`make tables`.

The CPU time of each bench job (one bench at one corner) is given below, as
each job printed it (sim_cpu_s, ngspice's CPU time on one core). Ring, drift
and spine come from one whole `signoff run` on eight cores, startup from
single runs of the bench, and the loop from its single run at tt.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 19.7 min (1184 s, 56 cycles; about 25 min with the 70 cycles it now runs) | not run alone | not run alone |
| ring, -40 C | 7.6 min (454 s) | 5.4 min (323 s) | 10.3 min (616 s) |
| ring, 125 C | 6.7 min (400 s) | 5.3 min (316 s) | 6.8 min (407 s) |
| drift | 3.9 min (233 s) | 3.0 min (179 s) | 5.1 min (306 s) |
| startup | 1.5 min (87 s) | 2.1 min (123 s) | 2.5 min (148 s) |
| spine | 3.5 min (207 s) | 3.2 min (191 s) | 3.6 min (218 s) |

The loop bench is over its 15 minutes at tt. Its closed-loop run alone takes
about 4.8 CPU seconds a simulated nanosecond at 50 steps a ring cycle (about
4.6 Newton iterations a time point over some 550 BSIM-CMG devices), and it
needs the settling cycles and 40 spur cycles after closure.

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
its reason. The loop locks at tt but not yet at ss and ff, and the loop bench
takes about 25 CPU minutes at tt against 15 for a bench job. The control
logic, the behavioural model with its noise budget, the logic's flow and three
of the four planted faults are not built yet. The rules that the logic must
follow are in `doc/ctrl.rst`.
