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
present schematic. "sign-off run" is the whole `signoff run` of the commit
that added this table, on the schematic, with each bench at each corner; "ring
run" is `benches/ring.py`, "drift run" is `benches/drift.py`, "startup run" is
`benches/startup.py`, "loop run" is `benches/loop.py` and "spine run" is
`benches/spine.py`, each within that sign-off run.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| range_low | at most 4.0 GHz | 3.88 GHz (ff, 125 C), the highest of the six points | ring run | met |
| range_high | at least 5.0 GHz | 6.17 GHz (tt, 125 C), 4.58 GHz (ss, -40 C), 4.65 GHz (ss, 125 C) | ring run | not met at ss |
| band_overlap | at least 20 % | 99.4 % (ss, -40 C), the least | ring run | met |
| fine_step | at most 0.2 % | 0.187 % (tt, 125 C), the largest | ring run | met |
| fine_monotonic | above 0 % | 0.055 % (ss, -40 C), the least | ring run | met |
| fine_covers_drift | above 0 % | 2.35 % (ss), the least | drift run | met |
| startup | at most 128 ns | 59.5 ns (ss), the longest | startup run | met |
| startup_quiet | 0 edges | 0 (tt, ff), 297 (ss) | startup run | not met at ss |
| lock_tt | at most 2 ps | 0.097 ps, 360 edges in the last 20 cycles, settled within 1 ps after 26 cycles | loop run, tt | met |
| lock | at most 2 ps | 0.097 ps (tt); 1.84 ps at ss but settled only after 50 cycles, so the bench gave no figure; ff stalled | loop run | not met at ss and ff |
| ref_spur | at most -35 dBc | -62.5 dBc (tt); none at ss and ff | loop run | not judged at ss and ff |
| power | at most 20 mW | 4.48 mW (tt, locked, spine included) | loop run, tt | met |
| phase_spacing | at most 3 ps | 5.49 ps (tt), 4.14 ps (ss), 7.28 ps (ff), 20 seeds | spine run | not met |
| model, logic and flow rows | | not built | | pending |

The ring's drift at fixed codes, the design's main risk, is measured by the
drift run. The fine bank covers the largest drift of a band in use from -40
to 125 C with 2.35 % to spare at ss, the least margin of the three corners;
the drift itself exceeds the plan's 2.5 % at tt and ss (3.2 and 4.1 % in the
drift bench's single runs at those corners).

The whole transistor loop locks at tt (loop run, tt, schematic). The bench
starts from a saved state (the bias block settled alone, then the whole deck
with the ring running for 20 ns) instead of from power-up, searches the band
on the whole deck (coarse 12, fine 25, 4.4986 GHz free-running), and closes
the loop at 1 ns with the first sample 13.1 ps ahead of the lock point. The
proportional path takes out about 40 % of the error a cycle, and the integral
path removes the last 3.7 ps over some 25 cycles (`doc/notes/loop-gain-trim.md`).
Spur and power are measured over the 44 cycles after settling. The plot below
shows the sampled phase error and vi after closure in the single loop run at
tt that preceded the sign-off run (56 cycles, the same codes and figures to
within 0.2 ps).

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
each job printed it (sim_cpu_s, ngspice's CPU time on one core) in the
sign-off run on eight cores. That run took 39 minutes of wall time and about
140 CPU minutes, the planted fault's three startup runs included.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 25.1 min (1507 s) | 21.3 min (1276 s) | under 1 min, stalled in its state run |
| ring, -40 C | 9.4 min (563 s) | 6.4 min (382 s) | 12.0 min (721 s) |
| ring, 125 C | 8.0 min (478 s) | 6.0 min (358 s) | 7.9 min (475 s) |
| drift | 4.5 min (271 s) | 3.4 min (203 s) | 5.9 min (352 s) |
| startup | 1.2 min (72 s) | 2.1 min (126 s) | 2.2 min (130 s) |
| spine | 3.9 min (232 s) | 3.4 min (206 s) | 4.0 min (242 s) |

The loop bench is over its 15 minutes at tt and ss. Its closed-loop run alone
takes about 4.8 CPU seconds a simulated nanosecond at 50 steps a ring cycle
(about 4.6 Newton iterations a time point over some 550 BSIM-CMG devices), and
it needs 30 settling and 40 spur cycles after closure.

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
