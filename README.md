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
bank (`doc/ctrl.rst`). The core still uses lockcomp, whose flag keeps its
previous decision instead of following vp, so on the transistor core the logic
never asserts lock at tt and ss and restarts the band search 256 cycles after
each closure (DR-46). lockdet, which is to replace lockcomp, is built and
benched on its own (`benches/lockdet.py`) but is not yet in the core.

## 2. Results

Each figure names the run that made it. "schematic" means the transistor
netlists of `cells/`, "model" the model bench's equations and behavioural loop
with gains measured on the schematic, "tt" is 25 C at 0.70 V with nominal
passives, "ss" is 0.665 V, 125 C and passives +15 %, "ff" is 0.735 V, -40 C
and passives -15 %. The sign-off run (`make check`) writes every row at every
corner to `build/signoff/ardsample/spec/table.md`.

The rows of the specification are listed below with the figures of the
present design, the switched-capacitor core, all on the schematic. "CI" is the
clean-clone sign-off run of commit 0ee5d0e (`.ci/run`, 8 cores, SIGNOFF OPEN,
56 minutes), whose cells and benches are those of this tree.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| range_low | at most 4.0 GHz | 2.93 GHz (ff, 125 C), the highest | CI | met |
| range_high | at least 5.0 GHz | 5.85 GHz (ss, 125 C), the lowest | CI | met |
| band_overlap | at least 20 % | 110.2 % (ss, 125 C), the least | CI | met |
| fine_step | at most 0.2 % | 0.1968 % (ff, -40 C), the largest | CI | met |
| fine_monotonic | above 0 % | 0.0855 % (ss, 125 C), the least | CI | met |
| fine_covers_drift | above 0 % | 7.41 % (tt), 5.93 % (ss), 8.40 % (ff) | CI | met |
| startup | at most 128 ns | 49.25 ns (ss), the longest | CI | met |
| startup_quiet | 0 edges | 0 at tt, ss and ff | CI | met |
| prescaler_ratio (own row) | 0 miscounted div8 periods | 0 at tt, ss and ff, each at -40 and 125 C, phb0 from 2.48 to 6.45 GHz | CI | met |
| lock_tt | at most 2 ps | 6.19 ps, 360 edges in the last 20 cycles | CI | not met |
| lock | at most 2 ps | 6.19 ps (tt); 17.2 ps (ss), 360 edges; ff stops on the bench's vbp hold rule | CI, doc/notes/loop-lock-tail.md, doc/notes/loop-ff-timestep.md | not met |
| ref_spur | at most -35 dBc | -59.9 dBc (tt), -69.9 dBc (ss); no figure at ff | CI | not judged at ff |
| power | at most 20 mW | 5.32 mW (tt, spine included) | CI | met |
| phase_spacing | at most 3 ps | 1.89 (tt), 2.64 (ss), 1.56 (ff) ps, 20 seeds, ring-driven, with offsets on phase_buf and spine_rep only; the ring stages carry none | CI | met |
| loop_bandwidth | 15 to 25 MHz | 26.6 (tt), 4.25 (ss), 63.4 (ff) MHz | model, CI | not met |
| phase_margin | at least 50 deg | 58.1 (tt), 59.1 (ss), 28.0 (ff) deg | as above | not met at ff |
| loop_bandwidth_low, _high | 15 and 25 MHz | 14.3 to 32.7 (tt), 4.25 to 7.18 (ss), 42.1 to 63.4 (ff) MHz | as above | not met |
| phase_margin_span | at least 50 deg | 28.0 deg (ff), the least | as above | not met at ff |
| ramp_slips | 0 | 0 at tt, ss and ff | as above | met |
| ramp_phase_error | at most 25 ps | 9.36 ps (ss), the largest | as above | met |
| cold_start | at most 4 us | 3.55 (tt), 3.53 (ff) us; no lock in 1750 cycles at ss; model, with an ideal ph_err; on the transistor core lock is never asserted (lockcomp) | as above | not met at ss; not reached on transistors |
| jitter | at most 4 ps | 33.2 ps (tt), an estimate, nearly all from the bias block | model, CI | not met |
| logic_bench, logic_cases | 0 failures, 6 cases | 0 failures in 16 cases | CI | met |
| logic_reset | 0 unknown outputs | 0 | CI | met |
| model_agreement | at most 20 % | 9.04 % (tt), 2.71 % (ss); no figure at ff | CI | not judged at ff |
| flow rows | | not built | | pending |

The prescaler_ratio row is the design's own. The counting helper, the
watchdog and lock detection all count div8, so the prescaler bench runs
tspc_div8 on phb0 of the running ring, wired as in the core, at five codes
from the slowest (band 31, fine 0, vi 0.15 V) to the fastest (band 0,
fine 63, vi 0.55 V), and counts phb0 rises in every div8 period.

The switched-capacitor reference makes the ring's current go as C f_ref V,
so the fixed-code frequency spreads 1.12 over the corners where the resistor
bias spread 1.86, and the range rows are met at every corner with the fine DAC
summed at vss. The loop gains are still set by the pumps' and the ring
supply's resistors and by the ring's own gain, which falls 1.65 to 1.9 times
from -40 to 125 C, so their product spreads 14.6 times and the bandwidth rows
stay out of reach without the Rdeg servos (doc/notes/model-gain-centring.md).
The whole transistor loop keeps its 360 edges at tt and ss but its error in
the lock window stays above 2 ps (6.19 ps at tt, 17.2 ps at ss), because the integral path takes over the
frequency left by the band search too slowly, and at ss the proportional
pump runs near its limit for the whole run
(doc/notes/loop-switched-capacitor-start.md). The model's phase step is run by the loop bench itself: it measures the
block gains at its own corner, band and temperature with the model bench's
runs, and the loop model answers the transistor loop's start, its first
error and the ring's free-running frequency error at closure. Both responses
are taken against the mean of their last 21 samples, and the figure is their
rms difference in percent of the first error. The jitter estimate uses
BSIM-CMG's default noise parameters, since the kit's cards leave the noise
section empty, and the header's gate filter that would remove most of the
bias block's share is not built. ngspice devices are silent in transient, so
no random jitter is quoted from a transistor run.

The plot below is the lock transient of the loop bench's run at tt (commit
b4b8477, schematic, the same figures as the CI run), drawn by `benches/plot_lock.py` from the run's lock
trace. The phase error is shown against the mean of the last 20 cycles, and
it is still moving about 0.5 ps a cycle at the record's end.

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
`make ring`, `make drift`, `make startup`, `make spine` and `make prescaler`, the logic's benches
with `make logic`, and the fully behavioural stand-in loop with
`make behavioural`. The model bench runs alone with
`python3 benches/model.py --corner tt`. The sizing tables are remade by
`make tables`.

The CPU time of each bench job (one bench at one corner) is given below, as
each job printed it (sim_cpu_s, ngspice's CPU time on one core). The figures
come from the clean-clone sign-off run of commit 0ee5d0e on 8 cores, a loaded
machine where the same job's CPU time varies by some 10 to 20 %.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 26.4 min (1586 s) | 24.4 min (1463 s) | stopped on the hold rule |
| ring, -40 C | 26.4 min (1586 s) | 19.5 min (1171 s) | 33.5 min (2009 s) |
| ring, 125 C | 17.7 min (1060 s) | 18.0 min (1079 s) | 18.3 min (1100 s) |
| drift | 7.0 min (423 s) | 7.0 min (421 s) | 13.1 min (787 s) |
| startup | 1.8 min (109 s) | 2.0 min (122 s) | 2.2 min (133 s) |
| prescaler, -40 C | 6.6 min (399 s) | 6.9 min (412 s) | 8.4 min (506 s) |
| prescaler, 125 C | 5.8 min (347 s) | 5.9 min (354 s) | 5.5 min (331 s) |
| spine | 12.9 min (773 s) | 11.3 min (675 s) | 13.5 min (807 s) |
| model | 20.5 min (1228 s) | 14.3 min (861 s) | 18.8 min (1127 s) |
| logic, reset | 0.3 min (18 s), no corner | | |

The loop, ring and model jobs are over their 15 minutes at most corners. The
bench jobs of the clean-clone run that finished took 348 CPU minutes against
the 200 of the budget, and the run took 56 minutes on 8 cores; all are listed
in `signoff/pending`. The ring bench reads each fine step over a whole
reference period and settles 3.7 ns after each band change, and its decks at
ff run at 2 ps. The loop's closed-loop run is 120 ns at about 50 steps a ring
cycle over some 550 BSIM-CMG devices.

## 4. Repository

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks, the assemblies `ring_vco`, `spine` and `ardsample_core`, and the wire load |
| `rtl/` | the control logic `ardsample_ctrl` and its co-simulation wrapper |
| `tb/` | the logic's Verilator bench with its plant model, and the Icarus reset test |
| `benches/` | sign-off benches (`loop`, `ring`, `drift`, `startup`, `prescaler`, `spine`, `logic`, `reset`), the model bench, the lockdet bench and development benches |
| `ardsample/` | ngspice runs and the waveform measurements |
| `model/` | block gains, the sampled loop equations, the noise budget, the behavioural loop with its Verilog-A oscillator, and the behavioural stand-ins of every leaf |
| `sizing/` | the gm/ID and inverter delay sweep and its tables (generated) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements and the benches, their inputs, and the planted faults |
| `doc/` | control logic datasheet, design review table, design notes and plots |

## 5. Open items

Everything that is not met or not built yet stands in `signoff/pending` with
its reason. The whole transistor loop keeps its cycle count at tt and ss but
misses the 2 ps lock limit, and at ff its bench stops after the band search,
where vbp still moves 10 mV a period in the held run.
The model's bandwidth, margin, cold-start and jitter rows are not met, since
the pumps' and the ring supply's gains still follow their resistors and the
ring's gain falls with temperature; the Rdeg servos are not built
(`doc/notes/ratio-references.md`). The bias block's supply slope misses the
plan's 3 % per volt. lockdet is not yet in the core. lockcomp in the core
never lets the logic assert lock (DR-46). The loop, model and ring
jobs run over 15 CPU minutes. The logic's OpenROAD flow and two of the four
planted faults are not built yet.
