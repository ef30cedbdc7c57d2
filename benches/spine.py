#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/spine.py : ring, phase buffers and spine spacing under mismatch
# ---------------------------------------------------------------------------
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring  # noqa: E402
from ardsample import measure, spice  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
SEEDS           = range(1, 21)
PHASES          = 8
TAPS            = 4
EDGES           = ("rise", "fall")
SIGMA_VT        = 0.030
L_REF           = 21e-9
WHOLE           = r"[1-9]\d*"
LOGIC_LOAD      = "2f"
TARGET          = 5.0e9

# code search, one ring with nominal loads
SEARCH_BANDS    = list(range(0, 32, 3)) + [31]
SEARCH_STEPS    = [3e-12, 2e-12, 1e-12]  # an ASAP7 deck can stall at one step and pass at a finer one
BAND_SETTLE     = 0.35e-9
BAND_WINDOW     = 0.6e-9        # a period of the slowest band at ss
FINE_SETTLE     = 1.3e-9       # a full-scale fine step settles slowly (ring bench)
FINE_MID        = 32
CODE_TOLERANCE  = 0.003        # a second settle run when the first lands further off

# settle run, state for the seeds
SETTLE_TIME     = 6e-9
STATE_WINDOW    = 1e-9

# seed run from the saved state
# The bench fails if any edge still moves by more than SETTLED between the measured periods.
SETTLE_PERIODS  = 4
MEASURE_PERIODS = 2.5
SETTLED         = 0.05e-12
STEPS_A_CYCLE   = 200

DRIVEN_NETS     = {"vdd", "vdd_ring", "vdd_pb", "vdd_sp", "vdd_div", "vss", "refsrc", "vp_p", "vp_n",
                   "vi", "track", "kick", "nsel2", "nsel1", "nsel0"}


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------
def mismatch_sigmas(cell_path):
    """Threshold sigma for every delvtrand parameter of a cell, from its own device sizes."""
    sigmas = {}
    for line in Path(cell_path).read_text().splitlines():
        if not re.match(r"^N\S+\s", line, re.I):
            continue

        # A size in the trailing comment must not stand in for a missing one.
        device = line.split("$", 1)[0]
        param = re.search(r"delvtrand=\{(\w+)\}", device)
        nfin = re.search(r"\bnfin=(\S+)", device)
        length = re.search(r"\bl=(\S+)", device)
        if not (param and nfin and length):
            raise spice.SimulationError(f"{cell_path}: device without delvtrand, nfin or l: {line.strip()}")
        copies = re.search(r"\bm=(\S+)", device)
        sizes = (nfin.group(1), copies.group(1) if copies else "1", length.group(1))
        if not (re.fullmatch(WHOLE, sizes[0]) and re.fullmatch(WHOLE, sizes[1])
                and re.fullmatch(WHOLE + "n", sizes[2])):
            raise spice.SimulationError(f"{cell_path}: nfin, m and l (in nm) must be whole and "
                                        f"positive: {line.strip()}")
        area = int(sizes[0]) * int(sizes[1]) * int(sizes[2][:-1]) * 1e-9
        if param.group(1) in sigmas:
            raise spice.SimulationError(f"{cell_path}: {param.group(1)} shared by two devices")
        sigmas[param.group(1)] = SIGMA_VT / np.sqrt(area / L_REF)
    if not sigmas:
        raise spice.SimulationError(f"{cell_path}: no devices with delvtrand found")
    return sigmas


def draw(rng, sigmas):
    return " ".join(f"{name}={rng.normal(0.0, sigma):.5f}" for name, sigma in sigmas.items())


def spine_copy(spine_text, seed, rng, sigmas):
    """The spine assembly renamed for one seed, each repeater with its own draw."""
    found = re.search(r"^\.subckt spine\b.*?^\.ends\b[^\n]*", spine_text, re.M | re.S)
    if not found:
        raise spice.SimulationError("cells/spine.sp holds no spine subcircuit")
    lines = []
    repeaters = 0
    for line in found.group(0).splitlines():
        if line.startswith(".subckt spine"):
            line = line.replace(".subckt spine", f".subckt spine_s{seed}", 1)
        elif line.startswith(".ends"):
            line = f".ends spine_s{seed}"
        elif re.match(r"^X\S+.*\bspine_rep\s*$", line):
            line = f"{line.rstrip()} {draw(rng, sigmas)}"
            repeaters += 1
        lines.append(line)
    if repeaters != PHASES * TAPS:
        raise spice.SimulationError(f"cells/spine.sp has {repeaters} spine_rep instances, "
                                    f"expected {PHASES * TAPS}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Segment loads
# ---------------------------------------------------------------------------
SEGMENT_PARTS = {"segment_r_ohm": (r"Rw", 1.0), "segment_c_ff": (r"Cw[nf]", 1e15), "tap_c_ff": (r"Ctap", 1e15)}
VALUE = re.compile(r"^\{\s*([0-9.]+)\s*(f?)\s*\*\s*(rfac|cfac)\s*\}$")


def segment_loads(spine_text):
    """Wire resistance and capacitance of every segment and each tap's load, which must be
    equal over all 32, in Ohm and fF before the corner factors."""
    loads = {}
    for figure, (prefix, scale) in SEGMENT_PARTS.items():
        values = {}
        for name, value in re.findall(rf"^({prefix}\d+_\d+)\s+\S+\s+\S+\s+(\S+)", spine_text, re.M):
            found = VALUE.match(value)
            if not found:
                raise BenchError(f"cells/spine.sp: {name} value {value!r} is not a number times rfac or cfac")
            number = float(found.group(1)) * (1e-15 if found.group(2) else 1.0) * scale
            chain = name[len(re.match(r"[A-Za-z]+", name).group(0)):]
            values[chain] = values.get(chain, 0.0) + number
        if len(values) != PHASES * TAPS:
            raise BenchError(f"cells/spine.sp: {len(values)} segments carry {figure}, expected {PHASES * TAPS}")
        spread = set(round(v, 9) for v in values.values())
        if len(spread) != 1:
            raise BenchError(f"cells/spine.sp: unequal {figure} over the segments: {sorted(spread)}")
        loads[figure] = spread.pop()
    return loads


# ---------------------------------------------------------------------------
# Ring and its loads
# ---------------------------------------------------------------------------
def ring_nets(tag):
    return [f"ph{k}_{tag}" for k in range(PHASES)]


def ring_copy(tag):
    """ring_vco on the shared bias and codes, with the isobuf inputs stood in on its nodes."""
    phases = ring_nets(tag)
    lines = [f"Xvco_{tag} {' '.join(phases)} coarse4 coarse3 coarse2 coarse1 coarse0",
             "+ fine5 fine4 fine3 fine2 fine1 fine0 track kick vbp vp_p vp_n vi vdd_ring 0 ring_vco"]

    # The isobuf, its two lockdet replicas and its dummies give every node one input
    # device (nmos_slvt, 16 fins) whose drain swings near rail to rail against a
    # 40 uA load. The input device and a resistive load stand in for each.
    for k, node in enumerate(phases):
        lines += [f"Nn_iso{k}_{tag} xiso{k}_{tag} {node} 0 0 nmos_slvt nfin=16 l=21n",
                  f"Riso{k}_{tag} vdd xiso{k}_{tag} {{8k*rfac}}",
                  f"Ciso{k}_{tag} xiso{k}_{tag} 0 {{1f*cfac}}"]
    return lines


def buffer_lines(tag, params):
    """Eight phase buffers, ph k against ph k+4."""
    return [f"Xpb{k}_{tag} ph{k}_{tag} ph{(k + 4) % PHASES}_{tag} phb{k}_{tag} vdd_pb 0 phase_buf {params[k]}"
            for k in range(PHASES)]


def tap_names(seed):
    return [f"tap{n}_ph{k}_s{seed}" for n in range(1, TAPS + 1) for k in range(PHASES)]


def spine_lines(seed, spine_text, rng, sigmas):
    ports = [f"phb{k}_s{seed}" for k in range(PHASES)] + tap_names(seed)
    return [spine_copy(spine_text, seed, rng, sigmas),
            f"Xspine_s{seed} {' '.join(ports)} vdd_sp 0 spine_s{seed}",
            f"Xdiv_s{seed} phb0_s{seed} kick div8_s{seed} vdd_div 0 tspc_div8",
            f"Cdiv_s{seed} div8_s{seed} 0 {LOGIC_LOAD}"]


def supplies(vdd, ref_delay=0.0):
    period = 4e-9
    return [f"Vring vdd_ring 0 {vdd}", f"Vpb vdd_pb 0 {vdd}", f"Vsp vdd_sp 0 {vdd}",
            f"Vdiv vdd_div 0 {vdd}", f"Vdd vdd 0 {vdd}",
            f"Vref refsrc 0 pulse(0 {vdd} {ref_delay:.6e} {ring.EDGE} {ring.EDGE} "
            f"{period / 2 - ring.EDGE:.4e} {period:.4e})",
            "Rref refsrc ref 200",
            "Vnsel2 nsel2 0 0", f"Vnsel1 nsel1 0 {vdd}", "Vnsel0 nsel0 0 0",
            ring.BIAS.replace("vss", "0"),
            f"Vvp_p vp_p 0 {vdd - ring.VP_OFFSET}", f"Vvp_n vp_n 0 {vdd - ring.VP_OFFSET}",
            f"Vvi vi 0 {ring.VI_MID}", "Vtrack track 0 0"]


def nominal(sigmas):
    return " ".join(f"{name}=0" for name in sigmas)


# ---------------------------------------------------------------------------
# Code search and settle decks, one ring with nominal loads
# ---------------------------------------------------------------------------
def single_deck(ctx, coarse, fine, stop, output, step, start=0.0, state=None):
    """Seed 0 alone: coarse and fine are lists of (time, code), kick released at ring.KICK_END."""
    vdd = ctx.vdd
    pb = mismatch_sigmas(spice.ROOT / "cells/phase_buf.sp")
    rep = mismatch_sigmas(spice.ROOT / "cells/spine_rep.sp")
    spine_text = (spice.ROOT / "cells/spine.sp").read_text()
    probes = [f"v({net})" for net in ring_nets("s0")] + ["v(xvco_s0.vr)"]
    lines = [ctx.include("ring_vco"), ""] + supplies(vdd)

    # Start the bias block settled, as the ring bench does. From its operating point it runs
    # on its start-up resistors for the whole bench, which follow rfac where the switched
    # capacitors follow cfac, so the unit current would be about 24 % low at ss and 38 % high at ff.
    lines += [ring.bias_start(ctx)]
    lines += [f"Vkick kick 0 pwl(0 {vdd} {ring.KICK_END - ring.EDGE:.6e} {vdd} {ring.KICK_END:.6e} 0)",
              ring.bus_sources("coarse", 5, coarse, vdd), ring.bus_sources("fine", 6, fine, vdd), ""]
    lines += ring_copy("s0") + buffer_lines("s0", [nominal(pb)] * PHASES)
    lines += spine_lines(0, spine_text, np.random.default_rng(0), {name: 0.0 for name in rep})
    # A 1 GOhm shunt on every net lets the operating point converge at ff, -40 C.
    lines += ["", ".option method=trap rshunt=1e9"]
    if state:
        lines += [f".tran {step / 4:.3e} {stop:.6e} {start:.6e} {step:.3e}", ".control",
                  "run", f"wrdata {output} {' '.join(probes)}", "set filetype=ascii",
                  f"write {state}", ".endc", ".end", ""]
    else:
        lines += [f".save {' '.join(probes)}", f".tran {step / 4:.3e} {stop:.6e} 0 {step:.3e}",
                  ".control", "run", f"wrdata {output} {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_single(ctx, name, coarse, fine, stop, **kwargs):
    output = f"{name}.txt"
    spice.run(single_deck(ctx, coarse, fine, stop, output, **kwargs), ctx.folder, name)
    return measure.read_wrdata(Path(ctx.folder) / output, ring.PHASES + ["vr"])


def pooled_frequency(data, start, stop, level):
    """Frequency from the rising edges of the eight phases taken together, an eighth of a
    period apart, so that a window shorter than two periods of the slowest band serves."""
    edges = []
    for name in ring.PHASES:
        if name not in data:
            raise BenchError(f"no record of {name}")
        found = measure.crossings(data["time"], data[name], level, "rise")
        edges += found[(found >= start) & (found <= stop)].tolist()
    if len(edges) < PHASES + 1:
        raise BenchError(f"{len(edges)} rising ring edges in [{start:.4e}, {stop:.4e}], "
                         f"{PHASES + 1} needed")
    edges = np.sort(edges)
    return (edges.size - 1) / (PHASES * (edges[-1] - edges[0]))


def sweep(ctx, name, points, settle):
    """Frequency of the ring at each (coarse, fine), in one transient."""
    coarse, fine, windows = [(0.0, points[0][0])], [(0.0, points[0][1])], []
    time = ring.START
    for band, code in points:
        coarse.append((time, band))
        fine.append((time, code))
        windows.append((time + settle, time + settle + BAND_WINDOW))
        time += settle + BAND_WINDOW
    for step in list(SEARCH_STEPS):
        try:
            data = run_single(ctx, name, coarse, fine, time, step=step)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == SEARCH_STEPS[-1]:
                raise
            print(f"# {name}: time step too small at {step:.1e} s, run again finer", file=sys.stderr)

            # the same corner stalls again in the next sweep, so later sweeps start finer
            SEARCH_STEPS.remove(step)
    level = ring.level_of(data)
    return [pooled_frequency(data, start, stop, level) for start, stop in windows]


def nearest_band(bands, freqs, target):
    """Band whose frequency at fine 32 lies nearest the target, log-interpolated between the
    swept bands (a higher band is slower)."""
    bands = np.asarray(bands, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if bands.size < 2 or bands.size != freqs.size or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise BenchError(f"band sweep needs two or more positive frequencies, got {freqs.tolist()}")
    if np.any(np.diff(bands) <= 0) or np.any(np.diff(freqs) >= 0):
        raise BenchError("swept bands must rise and their frequencies fall")
    logs = np.log(freqs)
    every = np.arange(int(bands[0]), int(bands[-1]) + 1)
    estimate = np.interp(every, bands, logs)
    return int(every[np.argmin(np.abs(estimate - np.log(target)))])


def fine_code(f_low, f_mid, f_high, target):
    """Fine code for the target from the band's frequencies at fine 0, 32 and 63, clipped to
    the DAC's range."""
    values = np.array([f_low, f_mid, f_high], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or not (f_low < f_mid < f_high):
        raise BenchError(f"fine sweep must rise with the code, got {values.tolist()}")
    code = np.interp(np.log(target), np.log(values), [0, FINE_MID, ring.CODES - 1],
                     left=-1, right=ring.CODES)
    return int(np.clip(np.rint(code), 0, ring.CODES - 1))


def choose_codes(ctx):
    """Band and fine code nearest the target, and whether the target lies within reach."""
    coarse_freqs = sweep(ctx, "search_bands", [(band, FINE_MID) for band in SEARCH_BANDS], BAND_SETTLE)
    band = nearest_band(SEARCH_BANDS, coarse_freqs, TARGET)
    neighbours = [b for b in (band - 1, band, band + 1) if 0 <= b < 32]
    points = [(b, FINE_MID) for b in neighbours] + [(band, 0), (band, ring.CODES - 1)]
    freqs = sweep(ctx, "search_fine", points, FINE_SETTLE)
    mids = dict(zip(neighbours, freqs[:len(neighbours)]))
    band = min(mids, key=lambda b: abs(np.log(mids[b] / TARGET)))
    f_low, f_high = freqs[-2:]
    if band != points[-1][0]:
        # the fine span of the neighbour is taken in proportion
        scale = mids[band] / mids[points[-1][0]]
        f_low, f_high = f_low * scale, f_high * scale
    code = fine_code(f_low, mids[band], f_high, TARGET)
    reachable = band > 0 or f_high >= TARGET
    return band, code, reachable, (f_low, mids[band], f_high)


def settle_run(ctx, band, code, name):
    """Ring at fixed codes from its kick, the state of every net over the last window."""
    # The run starts at the codes of the band sweep and switches after the kick, because at
    # ff, -40 C the operating point failed at band 21, fine 34 and converged at band 0, fine 32.
    step = 1.0 / (STEPS_A_CYCLE * TARGET)
    coarse = [(0.0, SEARCH_BANDS[0]), (ring.START, band)]
    fine = [(0.0, FINE_MID), (ring.START, code)]
    data = run_single(ctx, name, coarse, fine, SETTLE_TIME, step=step,
                      start=SETTLE_TIME - STATE_WINDOW, state=f"{name}.raw")
    level = ring.level_of(data)
    freq = pooled_frequency(data, SETTLE_TIME - STATE_WINDOW, SETTLE_TIME, level)
    return freq, spice.read_last_point(Path(ctx.folder) / f"{name}.raw")


# ---------------------------------------------------------------------------
# Seed deck
# ---------------------------------------------------------------------------
TAG = re.compile(r"_s0(?=\.|$)")


def seed_conditions(state, seeds):
    """.ic lines that start every seed's ring, buffers and spine where seed 0 stood."""
    lines = []
    for name, value in sorted(state.items()):
        if name == "time" or "#" in name or name in DRIVEN_NETS:
            continue
        if TAG.search(name):
            lines += [f".ic v({TAG.sub(f'_s{seed}', name)})={value:.6g}" for seed in seeds]
        else:
            lines.append(f".ic v({name})={value:.6g}")
    if not any("xvco_s0" in name for name in state):
        raise BenchError("saved state holds no ring_vco net")
    return lines


def probe_names(seeds):
    names = []
    for seed in seeds:
        names += [f"v(phb{k}_s{seed})" for k in range(PHASES)] + [f"v({name})" for name in tap_names(seed)]
    return names


def seed_deck(ctx, seeds, band, code, freq, state, data_file):
    vdd = ctx.vdd
    period = 1.0 / freq
    pb_sigmas = mismatch_sigmas(spice.ROOT / "cells/phase_buf.sp")
    rep_sigmas = mismatch_sigmas(spice.ROOT / "cells/spine_rep.sp")
    spine_text = (spice.ROOT / "cells/spine.sp").read_text()

    # The reference continues where the settle run left it.
    ref_delay = -((SETTLE_TIME - 0.0) % 4e-9)
    lines = [ctx.include("ring_vco"), ""] + supplies(vdd, ref_delay + 4e-9)
    lines += ["Vkick kick 0 0", ring.bus_sources("coarse", 5, [(0.0, band)], vdd),
              ring.bus_sources("fine", 6, [(0.0, code)], vdd), ""]

    # one ring, buffered spine and prescaler a seed
    for seed in seeds:
        rng = np.random.default_rng(seed)
        tag = f"s{seed}"
        params = [draw(rng, pb_sigmas) if seed else nominal(pb_sigmas) for _ in range(PHASES)]
        lines += ring_copy(tag) + buffer_lines(tag, params)
        lines += spine_lines(seed, spine_text, rng, rep_sigmas if seed else {n: 0.0 for n in rep_sigmas})
        lines.append("")
    lines += seed_conditions(state, seeds)

    # run
    # Only the measured periods are written, so the settling costs no output.
    start = SETTLE_PERIODS * period
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * period
    step = period / STEPS_A_CYCLE
    written = start - 0.1 * period
    saved = ["i(Vpb)", "i(Vsp)"] + [f"v(ph{k}_s0)" for k in range(PHASES)] + probe_names(seeds)
    lines += ["", ".option method=trap rshunt=1e9",
              f".save {' '.join(saved)}",
              f".tran {step / 4:.3e} {stop:.6e} {written:.6e} {step:.3e}",
              ".control",
              "run",
              "set wr_singlescale",
              f"wrdata {data_file} {' '.join(saved)}",
              ".endc",
              ".end", ""]
    return "\n".join(lines), saved


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def edge_near(t, v, level, near, period, name, edge="rise"):
    """The one crossing within a quarter period of the given time."""
    edges = measure.crossings(t, v, level, edge)
    edges = edges[np.abs(edges - near) < period / 4]
    if edges.size != 1:
        raise measure.MeasureError(f"{name}: {edges.size} {'rising' if edge == 'rise' else 'falling'} "
                                   f"edges within a quarter period of {near:.6e} s")
    return edges[0]


def first_edge(t, v, level, start, period, name, edge="rise"):
    """The first crossing at or after start, which must come within one period."""
    edges = measure.crossings(t, v, level, edge)
    edges = edges[(edges >= start) & (edges < start + period)]
    if edges.size == 0:
        raise measure.MeasureError(f"{name}: no {'rising' if edge == 'rise' else 'falling'} edge "
                                   f"in the period from {start:.6e} s")
    return edges[0]


def duty_cycle(t, v, level, rise, period, name):
    """High time over the period, from the given rising edge to the falling edge after it."""
    falls = measure.crossings(t, v, level, "fall")
    falls = falls[(falls > rise) & (falls < rise + period)]
    if falls.size != 1:
        raise measure.MeasureError(f"{name}: {falls.size} falling edges in the period after its rising edge")
    return (falls[0] - rise) / period


def spacing_errors(edges, period):
    """Deviation of each adjacent pair (k+1 minus k) from an eighth of the period."""
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (PHASES,) or not np.all(np.isfinite(edges)):
        raise measure.MeasureError(f"spacing needs {PHASES} finite edge times, got {edges.tolist()}")
    if not (np.isfinite(period) and period > 0):
        raise measure.MeasureError(f"period must be positive, got {period!r}")

    errors = []
    for k in range(PHASES):
        step = edges[(k + 1) % PHASES] - edges[k]
        errors.append((step - period / PHASES + period / 2) % period - period / 2)
    return np.array(errors)


def ring_period(data, level, start, stop):
    """Mean period of the eight ring phases of seed 0 over the measured window."""
    periods, span = 0, 0.0
    for k in range(PHASES):
        name = f"v(ph{k}_s0)"
        if name not in data:
            raise measure.MeasureError(f"no record of {name}")
        edges = measure.crossings(data["time"], data[name], level, "rise")
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size >= 2:
            periods += edges.size - 1
            span += edges[-1] - edges[0]
    if periods < PHASES:
        raise measure.MeasureError(f"{periods} ring periods over the eight phases, {PHASES} needed")
    return span / periods


def signal_names(seed):
    """Buffer outputs and taps of one seed, keyed by their name without the seed."""
    names = {f"phb{k}": f"v(phb{k}_s{seed})" for k in range(PHASES)}
    names.update({f"tap{n}_ph{k}": f"v(tap{n}_ph{k}_s{seed})" for n in range(1, TAPS + 1)
                  for k in range(PHASES)})
    return names


def reference_edges(data, level, start, period):
    """Edge times of the nominal seed, the first of each kind a quarter period or more after
    start, so that every seed's edge is matched to its own nominal edge and none lies on the
    boundary of a window."""
    t = data["time"]
    references = {}
    for base, name in signal_names(0).items():
        if name not in data:
            raise measure.MeasureError(f"seed 0: no record of {name}")
        for edge in EDGES:
            references[base, edge] = first_edge(t, data[name], level, start + period / 4, period, name, edge)
    return references


def seed_figures(data, seed, level, references, period):
    """Spacing of both edges at the buffers and at each tap, duty and swing at every tap, and how
    far any edge moved from one period of the seed to the next."""
    names = signal_names(seed)
    missing = [name for name in ["time"] + list(names.values()) if name not in data]
    if missing:
        raise measure.MeasureError(f"seed {seed}: no record of {' '.join(missing[:4])}")
    t = data["time"]
    result = {"buf": {}, "tap": {}, "duty": {}, "swing": []}
    edges, steps = {}, {}
    for base, name in names.items():
        for edge in EDGES:
            first = edge_near(t, data[name], level, references[base, edge], period, name, edge)
            second = edge_near(t, data[name], level, first + period, period, name, edge)
            edges[base, edge] = first
            steps[base, edge] = second - first

    # Each seed has its own ring, whose loads and so its period differ a little from the
    # nominal one, so the spacing and the settling check use the seed's own period.
    period = float(np.median(list(steps.values())))
    result["period"] = period
    result["drift"] = max(abs(step - period) for step in steps.values())

    for edge in EDGES:
        result["buf"][edge] = float(np.max(np.abs(spacing_errors(
            [edges[f"phb{k}", edge] for k in range(PHASES)], period))))
        for n in range(1, TAPS + 1):
            result["tap"][n, edge] = float(np.max(np.abs(spacing_errors(
                [edges[f"tap{n}_ph{k}", edge] for k in range(PHASES)], period))))
    first = min(references.values()) - period / 4
    inside = t >= first
    result["buf_duty"] = [duty_cycle(t, data[names[f"phb{k}"]], level, edges[f"phb{k}", "rise"], period,
                                     names[f"phb{k}"]) for k in range(PHASES)]
    for n in range(1, TAPS + 1):
        bases = [f"tap{n}_ph{k}" for k in range(PHASES)]
        result["duty"][n] = [duty_cycle(t, data[names[b]], level, edges[b, "rise"], period, names[b])
                             for b in bases]
        result["swing"] += [float(np.ptp(data[names[b]][inside])) for b in bases]
    return result


def spread_figures(results):
    """Worst cases over the seeds. Seed 0 is the nominal spine, the others carry mismatch."""
    figures = {}
    drift = measure.worst([r["drift"] for r in results.values()])[0]
    if drift > SETTLED:
        raise measure.MeasureError(f"an edge moved {drift * 1e12:.3f} ps between the measured "
                                   f"periods, so the spine has not settled after {SETTLE_PERIODS} periods")
    mismatch = [results[seed] for seed in sorted(results) if seed != 0]
    if not mismatch:
        raise measure.MeasureError("no mismatch seed to take the spacing from")
    for r in results.values():
        if set(r["tap"]) != {(n, e) for n in range(1, TAPS + 1) for e in EDGES} or set(r["buf"]) != set(EDGES):
            raise measure.MeasureError("a seed lacks a tap or an edge")

    figures["spacing_error_ps"] = measure.worst([v for r in mismatch for v in r["tap"].values()])[0] * 1e12
    for edge in EDGES:
        figures[f"spacing_{edge}_ps"] = measure.worst([r["tap"][n, edge] for r in mismatch
                                                       for n in range(1, TAPS + 1)])[0] * 1e12
    for n in range(1, TAPS + 1):
        figures[f"spacing_tap{n}_ps"] = measure.worst([r["tap"][n, e] for r in mismatch for e in EDGES])[0] * 1e12
    figures["buffer_spacing_error_ps"] = measure.worst([v for r in mismatch for v in r["buf"].values()])[0] * 1e12
    if 0 in results:
        figures["spacing_nominal_ps"] = max(results[0]["tap"].values()) * 1e12

    duty = [value for r in results.values() for values in r["duty"].values() for value in values]
    figures["duty_min_pct"] = measure.worst(duty, "min")[0] * 100
    figures["duty_max_pct"] = measure.worst(duty, "max")[0] * 100
    buf_duty = [value for r in results.values() for value in r["buf_duty"]]
    figures["buffer_duty_min_pct"] = measure.worst(buf_duty, "min")[0] * 100
    figures["buffer_duty_max_pct"] = measure.worst(buf_duty, "max")[0] * 100
    for n in range(1, TAPS + 1):
        values = [value for r in results.values() for value in r["duty"][n]]
        figures[f"duty_tap{n}_min_pct"] = measure.worst(values, "min")[0] * 100
        figures[f"duty_tap{n}_max_pct"] = measure.worst(values, "max")[0] * 100
    figures["tap_swing_min_v"] = measure.worst([value for r in results.values() for value in r["swing"]],
                                               "min")[0]
    figures["settle_drift_ps"] = drift * 1e12
    return figures


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds only, while designing")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("COARSE", "FINE"),
                        help="skip the search and run at these codes, while designing")
    args = parser.parse_args()

    ctx = spice.context("spine", corner=args.corner)
    seeds = [0] + list(SEEDS)[:args.seeds]
    spine_text = (spice.ROOT / "cells/spine.sp").read_text()
    loads = segment_loads(spine_text)
    cpu_start = cpu_seconds()

    # codes nearest the target
    if args.codes:
        band, code = args.codes
        reachable = True
    else:
        band, code, reachable, span = choose_codes(ctx)
        print(f"# band {band}: {span[0] / 1e9:.4f}, {span[1] / 1e9:.4f}, {span[2] / 1e9:.4f} GHz "
              f"at fine 0, 32, 63; fine {code} chosen")
    freq, state = settle_run(ctx, band, code, "settle")
    if not args.codes and code not in (0, ring.CODES - 1) and abs(np.log(freq / TARGET)) > CODE_TOLERANCE:
        slope = np.log(span[2] / span[0]) / (ring.CODES - 1)
        code = int(np.clip(np.rint(code - np.log(freq / TARGET) / slope), 0, ring.CODES - 1))
        freq, state = settle_run(ctx, band, code, "settle_again")
    if not reachable:
        print(f"# the ring reaches {freq / 1e9:.4f} GHz at most at this corner, short of "
              f"{TARGET / 1e9:.1f} GHz; the figures are at its highest band")

    # seeds
    data_file = "spine.dat"
    text, saved = seed_deck(ctx, seeds, band, code, freq, state, data_file)
    spice.run(text, ctx.folder, "spine")
    cpu = cpu_seconds() - cpu_start

    # spacing, duty and swing at the ring's own period
    data = measure.read_wrdata(Path(ctx.folder) / data_file, saved)
    start = SETTLE_PERIODS / freq
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) / freq
    vr_level = 0.5 * state["xvco_s0.vr"]
    period = ring_period(data, vr_level, start, min(stop, data["time"][-1]))
    references = reference_edges(data, ctx.vdd / 2, start, period)
    results = {seed: seed_figures(data, seed, ctx.vdd / 2, references, period) for seed in seeds}
    figures = {"freq_ghz": 1e-9 / period, "coarse": band, "fine": code, "at_target": int(reachable)}
    figures.update(spread_figures(results))
    figures.update(loads)

    # power of one buffered spine
    t = data["time"]
    stop = min(stop, t[-1])
    copies = len(seeds)
    figures["phase_buf_power_mw"] = measure.average_power(t, data["i(Vpb)"], ctx.vdd, start, stop) / copies * 1e3
    figures["spine_power_mw"] = measure.average_power(t, data["i(Vsp)"], ctx.vdd, start, stop) / copies * 1e3
    figures["sim_cpu_s"] = cpu

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, measure.MeasureError, BenchError, ring.BenchError))
