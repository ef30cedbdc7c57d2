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
`cells/`, and the control logic is SystemVerilog under `rtl/`.

```
 ref_in ─ refbuf ─┬─ timing_gen ─ rst, pul, hold ────────────────┐
                  ├─ hbinv ─ boosted gates ─┐                     │
                  └─ bias ─ vbp, ibias_p, ibias_i (C f_ref)       │
 ring ph0/ph4 ─ isobuf ─ vbuf± ─ sspd ─ vsam± ─┬─ pscp ─ dtscf ─ vp± ─┐
                                               └─ iscp ─ ipath_rc ─ vi ┤
                               vp± ─ lockcomp ─ ph_err    vi ─ wincomp ─ vi_hi, vi_lo
 ring_vco: 4 ring_stage, 8 coarse_bank, fine_dac, ring_supply ◄────────┘
   ├─ ph k, ph k+4 ─ phase_buf (crossing point) ─ spine (32 spine_rep) ─ tap1..tap4 × ph0..ph7
   └─ phb0 ─ tspc_div8 (reset on kick) ─ div8 ─ ardsample_ctrl ─ coarse, fine, kick, track, loop_en, vi_preset
```

The proportional path (discharge-only pump and reset, pulse and hold filter)
sets the bandwidth, and the integral path (folded-input pump into an RC
filter) holds the frequency. Both act on the ring's PMOS header current, as
does the 6-bit fine bank, so their gains in percent of frequency are the same
in every coarse band. The bias block sets the ring's unit current from two
capacitors switched at the reference rate, one charged to a VGS and one to
n VT ln 8, so the current goes as C f_ref V and follows neither the resistors
nor, to first order, the process. Their mix (34 and 6 of 40 fingers) keeps the
ring's frequency at fixed codes within about 2 % from -40 to 125 C. The fine
DAC sums its fingers into a diode at vss and returns the sum into the ring's
supply through a PMOS copy, and tspc_div8 is held in reset while kick is high. Each phase
buffer slices ph k against ph k+4 at their crossing and restores it to full
swing. The control logic starts the ring, searches the band through the
counting helper, closes the loop, detects lock and tracks drift with the fine
bank (`doc/ctrl.rst`). lockdet, which is to replace lockcomp, is built and
benched on its own (`benches/lockdet.py`) but is not yet in the core.

## 2. Results

Each figure names the run that made it. "schematic" means the transistor
netlists of `cells/`, "model" the model bench's equations and behavioural loop
with gains measured on the schematic, "tt" is 25 C at 0.70 V with nominal
passives, "ss" is 0.665 V, 125 C and passives +15 %, "ff" is 0.735 V, -40 C
and passives -15 %. The sign-off run (`make check`) writes every row at every
corner to `build/signoff/ardsample/spec/table.md`.

The rows of the specification are listed below with the best figure of the
present design, the switched-capacitor core. No clean-clone sign-off run of
this core has finished yet: a run of commit ff99a1d was stopped when the 40-fin
kick made three decks' operating points fail (doc/notes/loop-kick-size.md,
section 7). The figures come from single bench jobs (`signoff sim`, one bench
at one corner) named in the table: "check" is a run of commit be71b1a, the
tree of this table, and the others are runs of the blocks' own commits before
they were merged, with the differences said in their notes.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| range_low | at most 4.0 GHz | 2.93 GHz (ff, 125 C), the highest | check (tt, ff); 446140d (ss), doc/notes/ring-fine-step-window.md | met |
| range_high | at least 5.0 GHz | 5.89 GHz (ss, 125 C), the lowest | check (tt, ff); 446140d (ss), doc/notes/ring-fine-step-window.md | met |
| band_overlap | at least 20 % | 119.0 % (ss, 125 C), the least | check (tt, ff); 446140d (ss), doc/notes/ring-fine-step-window.md | met |
| fine_step | at most 0.2 % | 0.1968 % (ff, -40 C), the largest | check (tt, ff); 446140d (ss), doc/notes/ring-fine-step-window.md | met |
| fine_monotonic | above 0 % | 0.089 % (ss, 125 C, with an 80-fin DAC mirror against 76 now), the least | check (tt, ff); 446140d (ss), doc/notes/ring-fine-step-window.md | met |
| fine_covers_drift | above 0 % | 7.41 % (tt), 6.65 % (ss), 7.35 % (ff) | check (tt); 845b72b (ss, ff), doc/notes/bias-switched-capacitor-reference.md | met |
| startup | at most 128 ns | 46.5 (tt), 49.3 (ss), 44.8 (ff) ns | check | met |
| startup_quiet | 0 edges | 0 at tt, ss and ff | check | met |
| lock_tt | at most 2 ps | 361 edges in the last 20 cycles, so no lock figure; 2.55 to 5.41 ps with 360 edges in earlier trees of this core | check; f41de4f and 411a2c3 | not met |
| lock | at most 2 ps | no lock at tt (361 edges); 3.49 ps at ss, 360 edges; ff stops on the bench's vbp hold rule | check (tt); 504dd2c (ss), doc/notes/loop-switched-capacitor-start.md; doc/notes/loop-ff-timestep.md (ff) | not met |
| ref_spur | at most -35 dBc | no figure at tt or ff; -60.8 dBc (tt, f41de4f) and -74.4 dBc (ss, 504dd2c) in earlier trees | as lock | not judged at tt and ff |
| power | at most 20 mW | no figure at tt; 5.32 mW (tt, spine included) in an earlier tree | check; f41de4f | not judged |
| phase_spacing | at most 3 ps | 1.89 (tt), 2.62 (ss), 1.55 (ff) ps, 20 seeds, ring-driven | check (tt); fba6971 (ss, ff), doc/notes/spine-ring-driven-bench.md | met |
| loop_bandwidth | 15 to 25 MHz | 26.3 (tt), 4.26 (ss), 63.2 (ff) MHz | model; d370463 (tt, ff), check (ss) | not met |
| phase_margin | at least 50 deg | 58.3 (tt), 59.1 (ss), 28.3 (ff) deg | as above | not met at ff |
| loop_bandwidth_low, _high | 15 and 25 MHz | 14.0 to 32.2 (tt), 4.26 to 7.21 (ss), 41.6 to 63.2 (ff) MHz | as above | not met |
| phase_margin_span | at least 50 deg | 28.3 deg (ff), the least | as above | not met at ff |
| ramp_slips | 0 | 0 at tt, ss and ff | model; d370463 (tt, ff), check (ss) | met |
| ramp_phase_error | at most 25 ps | 10.7 ps (ss), the largest | as above | met |
| cold_start | at most 4 us | 3.51 (tt), 3.50 (ff) us; no lock in 1750 cycles at ss | as above | not met at ss |
| jitter | at most 4 ps | about 40.7 ps (tt), an estimate, nearly all from the bias block | model, 0ae5bfc with trimmed pumps | not met |
| logic_bench, logic_cases | 0 failures, 6 cases | 0 failures in 16 cases | clean-clone run of 821a974, logic unchanged since | met |
| logic_reset | 0 unknown outputs | 0 | as above | met |
| model_agreement, flow rows | | not built | | pending |

The switched-capacitor reference makes the ring's current go as C f_ref V,
so the fixed-code frequency spreads 1.12 over the corners where the resistor
bias spread 1.86, and the range rows are met at every corner with the fine DAC
summed at vss. The loop gains are still set by the pumps' and the ring
supply's resistors and by the ring's own gain, which falls 1.65 to 1.9 times
from -40 to 125 C, so their product spreads 14.6 times and the bandwidth rows
stay out of reach without the Rdeg servos (doc/notes/model-gain-centring.md).
The whole transistor loop keeps its 360 edges at tt and ss but its error in
the lock window stays above 2 ps, because the integral path takes over the
frequency left by the band search too slowly, and at ss the proportional
pump runs near its limit for the whole run
(doc/notes/loop-switched-capacitor-start.md). The jitter estimate uses
BSIM-CMG's default noise parameters, since the kit's cards leave the noise
section empty, and the header's gate filter that would remove most of the
bias block's share is not built. ngspice devices are silent in transient, so
no random jitter is quoted from a transistor run.

The plot below is the lock transient of the loop bench's check run at tt
(commit be71b1a, schematic), drawn by `benches/plot_lock.py` from the run's
lock trace. It counts 361 edges in its last 20 cycles.

![lock transient at tt](doc/plots/lock_tt.png)

The coarse bands and their fine spans at tt and ss, 125 C, are shown below
(ring run, schematic, an earlier design of the phase buffers).

![tuning curves](doc/plots/tuning.png)

## 3. Tools and set-up

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`,
OpenVAF, Verilator, Icarus Verilog and a C++ compiler, Python 3 with the
packages of `requirements.txt`, and the sign-off command `signoff`.
`signoff run signoff/ardsample.toml` judges every row of the specification at
the typical, slow and fast corners. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is
listed in `signoff/pending`, which is printed at the end of every check.

Two commands do all the set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | the main job: band search, then the closed transistor loop at tt; prints its figures, writes `doc/plots/lock_tt.png` when the run gives a lock trace, and lists the rows met and missed |
| `make check` | the tests (`pytest`) and the whole sign-off run; this is what `.ci/run` calls |

Both install the Python packages first. Single benches at tt run with
`make ring`, `make drift`, `make startup` and `make spine`, the logic's benches
with `make logic`, and the fully behavioural stand-in loop with
`make behavioural`. The model bench runs alone with
`python3 benches/model.py --corner tt`. The sizing tables are remade by
`make tables`.

The CPU time of each bench job (one bench at one corner) is given below, as
each job printed it (sim_cpu_s, ngspice's CPU time on one core), from the
single-job runs named in section 2, on a machine shared by eight to ten
simulations at a time, which inflates every figure. The run named for each
corner is the one its results come from.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 20.3 min (1218 s, check) | 18.7 min (1120 s, 504dd2c) | 15.7 min (944 s, stopped on the hold rule, bench run directly) |
| ring, -40 C | 25.6 min (1535 s, check) | 24.0 min (1443 s, 446140d) | 32.0 min (1919 s, check) |
| ring, 125 C | 19.2 min (1151 s, check) | 22.8 min (1370 s, 446140d) | 19.5 min (1170 s, check) |
| drift | 9.0 min (537 s, check) | 10.4 min (623 s, 845b72b) | 12.3 min (740 s, 845b72b) |
| startup | 2.2 min (133 s, check) | 2.3 min (139 s, check) | 2.5 min (147 s, check) |
| spine | 12.6 min (756 s, check) | 13.6 min (813 s, fba6971) | 15.0 min (898 s, fba6971) |
| model | 23.5 min (1407 s, d370463) | 12.2 min (731 s, check) | 19.5 min (1167 s, d370463) |
| logic, reset | 0.2 min (15 s), no corner | | |

The loop, ring and model jobs are over their 15 minutes at most corners, and
a whole sign-off run would take some 300 CPU minutes against the 200 of the
budget; all are listed in `signoff/pending`. The ring bench reads each fine
step over a whole reference period and settles 3.7 ns after each band change,
and its decks at ff run at 2 ps. The loop's closed-loop run is 125 ns at
about 50 steps a ring cycle over some 550 BSIM-CMG devices.

## 4. Repository

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks, the assemblies `ring_vco`, `spine` and `ardsample_core`, and the wire load |
| `rtl/` | the control logic `ardsample_ctrl` and its co-simulation wrapper |
| `tb/` | the logic's Verilator bench with its plant model, and the Icarus reset test |
| `benches/` | sign-off benches (`loop`, `ring`, `drift`, `startup`, `spine`, `logic`, `reset`), the model bench, the lockdet bench and development benches |
| `ardsample/` | ngspice runs and the waveform measurements |
| `model/` | block gains, the sampled loop equations, the noise budget, the behavioural loop with its Verilog-A oscillator, and the behavioural stand-ins of every leaf |
| `sizing/` | the gm/ID and inverter delay sweep and its tables (generated) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements and the benches, their inputs, and the planted faults |
| `doc/` | control logic datasheet, design review table, design notes and plots |

## 5. Open items

Everything that is not met or not built yet stands in `signoff/pending` with
its reason. The whole transistor loop keeps its cycle count at tt and ss but
misses the 2 ps lock limit, and at ff its bench stops before the band search.
The model's bandwidth, margin, cold-start and jitter rows are not met, since
the pumps' and the ring supply's gains still follow their resistors and the
ring's gain falls with temperature; the Rdeg servos are not built
(`doc/notes/ratio-references.md`). The bias block's supply slope misses the
plan's 3 % per volt. lockdet is not yet in the core. The loop, model and ring
jobs run over 15 CPU minutes. The logic's OpenROAD flow and two of the four
planted faults are not built yet.
