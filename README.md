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
present design. "Sign-off run" is the clean-clone `signoff run` of commit
726a77d (schematic, and model for the model bench's rows), in which every row
was judged and the run ended SIGNOFF FAIL only because the planted vbp
capacitor fault's startup run at ff passed its 6-minute time-out; the time-out
is now 12 minutes, and no cell or bench changed after that run. The clean-clone
run of 821a974, with that time-out, repeated every figure and ended SIGNOFF
OPEN with both planted faults caught.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| range_low | at most 4.0 GHz | 3.84 GHz (ff, 125 C), the highest | sign-off run | met |
| range_high | at least 5.0 GHz | 4.55 GHz (ss, -40 C), the lowest | sign-off run | not met at ss |
| band_overlap | at least 20 % | 100.6 % (ss, -40 C), the least | sign-off run | met |
| fine_step | at most 0.2 % | 0.1935 % (tt, 125 C), the largest | sign-off run | met |
| fine_monotonic | above 0 % | 0.050 % (ss, -40 C), the least | sign-off run | met |
| fine_covers_drift | above 0 % | 1.97 % (ss), the least | sign-off run | met |
| startup | at most 128 ns | 55.4 ns (ss), the longest | sign-off run | met |
| startup_quiet | 0 edges | 0 at tt, ss and ff | sign-off run | met |
| lock_tt | at most 2 ps | 1.17 ps, 360 edges in the last 20 cycles, settled after 10 cycles | sign-off run, tt | met |
| lock | at most 2 ps | 1.17 ps (tt); 359 of 360 edges at ss; ff stalls in its held run | sign-off run | not met at ss and ff |
| ref_spur | at most -35 dBc | -60.3 dBc (tt); no locked loop at ss and ff, so no figure | sign-off run | not judged at ss and ff |
| power | at most 20 mW | 5.08 mW (tt, locked, spine included) | sign-off run, tt | met |
| phase_spacing | at most 3 ps | 2.86 ps (ss), the largest, 20 seeds, ring-driven | sign-off run | met |
| loop_bandwidth | 15 to 25 MHz | 30.1 (tt), 5.9 (ss), 63.8 (ff) MHz | sign-off run, model | not met |
| phase_margin | at least 50 deg | 58.7 (tt), 63.5 (ss), 29.1 (ff) deg | sign-off run, model | not met at ff |
| loop_bandwidth_low, _high | 15 and 25 MHz | 15.7 to 36.7 (tt), 5.9 to 11.9 (ss), 43.9 to 64.4 (ff) MHz | sign-off run, model | not met |
| phase_margin_span | at least 50 deg | 28.2 deg (ff), the least | sign-off run, model | not met at ff |
| ramp_slips | 0 | 0 at tt, ss and ff | sign-off run, model | met |
| ramp_phase_error | at most 25 ps | 7.94 ps (ss), the largest | sign-off run, model | met |
| cold_start | at most 4 us | 3.50 us (tt, ff); no lock at ss | sign-off run, model | not met at ss |
| jitter | at most 4 ps | 17.8 ps (tt), an estimate; 17.6 ps of it from the bias block | sign-off run, model | not met |
| logic_bench, logic_cases | 0 failures, 6 cases | 0 failures in 16 cases | sign-off run | met |
| logic_reset | 0 unknown outputs | 0 | sign-off run | met |
| model_agreement, flow rows | | not built | | pending |

The loop's bandwidth follows from gains that were trimmed on the transistor
loop at tt alone. The model finds it 1.4 times the plan's at tt, and the
proportional and integral gains, the detector slope and the ring's gain move
with the passives and the temperature, so the crossover spans 8.6 times from
ss to ff (`doc/notes/model-bandwidth.md`). The switched-capacitor references
that would make these gains ratios are not built: two attempts are kept in the
history but not in the tree, with the reasons in
`doc/notes/ratio-references.md`. The jitter estimate uses BSIM-CMG's
default noise parameters, since the kit's cards leave the noise section empty,
and the header's gate filter that would remove most of the bias block's share
is not built. ngspice devices are silent in transient, so no random jitter is
quoted from a transistor run. Each span figure of the model prints how many of
its grid points were simulated, derived or dropped as out of the ring's reach
(`doc/notes/model-span-provenance.md`).

The whole transistor loop locks at tt (sign-off run, schematic). The bench
starts from a saved state instead of from power-up: the bias block settled
alone, then the whole deck with the ring running until vbp has settled for
five of its own time constants (36 ns at tt). It searches the band on the
whole deck, reading each fine code over a whole reference period from a
reference edge, so the open and closed loops agree to about 0.003 %
(`doc/notes/loop-band-search.md`). It closes the loop by raising loop_en and
dropping vi_preset together, with vp at dtscf's own precharge and the first
sample aimed 25 ps from the hold node's crossing, and then runs 30 reference
cycles, 10 for settling ahead of the 20-cycle window of lock, spur and power.
Track stays low at closure, unlike the logic, because raising it steps the
ring by +0.135 % through the fine DAC's filter bypass, four times what the
proportional path holds (`doc/notes/loop-closure.md`).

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
each job printed it (sim_cpu_s, ngspice's CPU time on one core) in the
clean-clone sign-off run of commit 726a77d on eight cores, with no other
simulation on the machine. That run took 46 minutes of wall time and about 254
CPU minutes over its bench jobs, the planted faults' runs not counted, against
the 200 of the budget. The machine ran slow that day: the startup bench, whose
cells and deck have not changed, took 150 CPU s at tt against 71 s in the run
of 0b3b4ea, so every figure below is about 1.4 to 2 times that run's.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 20.4 min (1225 s) | 21.1 min (1268 s), not locked | under 1 min, stalled in its held run |
| ring, -40 C | 17.7 min (1063 s) | 13.6 min (813 s) | 25.4 min (1523 s) |
| ring, 125 C | 16.7 min (1000 s) | 12.7 min (762 s) | 17.0 min (1020 s) |
| drift | 11.2 min (670 s) | 8.2 min (493 s) | 8.6 min (513 s) |
| startup | 2.5 min (151 s) | 2.7 min (163 s) | 2.5 min (149 s) |
| spine | 11.8 min (711 s) | 10.0 min (602 s) | 13.0 min (777 s) |
| model | 15.7 min (944 s) | 9.1 min (548 s) | 13.6 min (814 s) |
| logic, reset | 0.2 min (15 s), no corner | | |

The loop, ring and model jobs are over their 15 minutes at some corners, and
the whole run over its 200 CPU minutes; all are listed in `signoff/pending`.
The loop's closed-loop run is 124 ns at 50 steps a ring cycle over some 550
BSIM-CMG devices, and the ring decks at ff stall at 3 ps and rerun at 2 ps.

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
its reason. The loop locks at tt but not yet at ss, where it slews, or at ff,
where its held run stalls the time step at the kick's release. The loop,
model and ring jobs run over 15 CPU minutes at some corners. The model's
bandwidth, margin and jitter rows are not met, since the loop's gains still
follow the passives, the process and the temperature. The switched-capacitor
ring current, the fine DAC summed at vss, the 1.8 coarse bank and the triode
pump degeneration are not built (`doc/notes/ratio-references.md`).
lockdet is not yet in the core. The logic's OpenROAD flow and two of the four
planted faults are not built yet.
