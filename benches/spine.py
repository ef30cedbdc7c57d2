#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/spine.py : phase buffers and spine spacing under mismatch
# ---------------------------------------------------------------------------
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ardsample import measure, spice  # noqa: E402

SEEDS           = range(1, 21)
PHASES          = 8
TAPS            = 4
SIGMA_VT        = 0.030
L_REF           = 21e-9
WHOLE           = r"[1-9]\d*"
SOURCE_R        = 200
RING_NODE_C     = "100f"
LOGIC_LOAD      = "2f"

# The DC-coupled buffer and spine settle within two periods, and the bench fails if any
# rising edge still moves by more than SETTLED between the two measured periods.
SETTLE_PERIODS  = 4
MEASURE_PERIODS = 2
SETTLED         = 0.05e-12
MAX_STEP        = 1e-12             # 200 steps a cycle at 5 GHz, as for jitter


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
# Deck
# ---------------------------------------------------------------------------
def tap_names(seed):
    return [f"tap{n}_ph{k}_s{seed}" for n in range(1, TAPS + 1) for k in range(PHASES)]


def probe_names(seeds):
    names = []
    for seed in seeds:
        names += [f"v(phb{k}_s{seed})" for k in range(PHASES)] + [f"v({name})" for name in tap_names(seed)]
    return names


def deck(ctx, seeds, freq, ring_high, data_file):
    period = 1.0 / freq
    edge = period / 6.5
    root = spice.ROOT
    pb_sigmas = mismatch_sigmas(root / "cells/phase_buf.sp")
    rep_sigmas = mismatch_sigmas(root / "cells/spine_rep.sp")
    spine_text = (root / "cells/spine.sp").read_text()
    lines = [ctx.include(), ""]

    # supplies
    lines += [f"Vpb  vdd_pb  0 {ctx.vdd}", f"Vsp  vdd_sp  0 {ctx.vdd}", f"Vdiv vdd_div 0 {ctx.vdd}", ""]

    # ring-like eight-phase source
    # Trapezoids from vss to the ring's vr with slow edges, each through the
    # source resistance into a stand-in of the ring node's capacitance.
    for k in range(PHASES):
        delay = k * period / PHASES
        lines.append(f"Vring{k} ring{k} 0 pulse(0 {ring_high} {delay:.6e} {edge:.4e} {edge:.4e} "
                     f"{period / 2 - edge:.6e} {period:.6e})")
    lines.append("")

    # one buffered spine a seed, the prescaler on phase 0
    for seed in seeds:
        rng = np.random.default_rng(seed)
        for k in range(PHASES):
            params = draw(rng, pb_sigmas) if seed else " ".join(f"{name}=0" for name in pb_sigmas)
            lines += [f"Rsrc{k}_s{seed} ring{k} in{k}_s{seed} {SOURCE_R}",
                      f"Cnode{k}_s{seed} in{k}_s{seed} 0 {RING_NODE_C}",
                      f"Xpb{k}_s{seed} in{k}_s{seed} phb{k}_s{seed} vdd_pb 0 phase_buf {params}"]
        copy_sigmas = rep_sigmas if seed else {name: 0.0 for name in rep_sigmas}
        lines += [spine_copy(spine_text, seed, rng, copy_sigmas)]
        ports = [f"phb{k}_s{seed}" for k in range(PHASES)] + tap_names(seed)
        lines += [f"Xspine_s{seed} {' '.join(ports)} vdd_sp 0 spine_s{seed}",
                  f"Xdiv_s{seed} phb0_s{seed} div8_s{seed} vdd_div 0 tspc_div8",
                  f"Cdiv_s{seed} div8_s{seed} 0 {LOGIC_LOAD}", ""]

    # run
    # Only the measured periods are written, so the settling costs no output.
    start = SETTLE_PERIODS * period
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * period
    saved = ["i(Vpb)", "i(Vsp)"] + probe_names(seeds)
    lines += [".option method=trap",
              f".save {' '.join(saved)}",
              f".tran 0.25p {stop:.6e} {start:.6e} {MAX_STEP:.3e}",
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
def rising_in_window(t, v, level, start, period, name):
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[(edges >= start) & (edges < start + period)]
    if edges.size != 1:
        raise measure.MeasureError(f"{name}: {edges.size} rising edges in one period")
    return edges[0]


def duty_cycle(t, v, level, start, period, name):
    """High time over the period, from the rising edge in the window to the falling edge after it."""
    rise = rising_in_window(t, v, level, start, period, name)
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


def seed_figures(data, seed, level, start, period):
    """Spacing at the buffers and at the worst tap, duty and swing at every tap, and how far any
    rising edge moved from the first measured period to the second."""
    missing = [name for name in ["time"] + probe_names([seed]) if name not in data]
    if missing:
        raise measure.MeasureError(f"seed {seed}: no record of {' '.join(missing[:4])}")
    t = data["time"]

    def rising(name):
        first = rising_in_window(t, data[name], level, start, period, name)
        second = rising_in_window(t, data[name], level, start + period, period, name)
        result["drift"] = max(result["drift"], abs(second - first - period))
        return first

    result = {"buf_error": 0.0, "tap_error": 0.0, "drift": 0.0, "duty": [], "swing": []}
    buf_edges = [rising(f"v(phb{k}_s{seed})") for k in range(PHASES)]
    result["buf_error"] = float(np.max(np.abs(spacing_errors(buf_edges, period))))
    inside = t >= start
    for n in range(1, TAPS + 1):
        names = [f"v(tap{n}_ph{k}_s{seed})" for k in range(PHASES)]
        edges = [rising(name) for name in names]
        result["tap_error"] = max(result["tap_error"], float(np.max(np.abs(spacing_errors(edges, period)))))
        result["duty"] += [duty_cycle(t, data[name], level, start, period, name) for name in names]
        result["swing"] += [float(np.ptp(data[name][inside])) for name in names]
    return result


def spread_figures(results):
    """Worst cases over the seeds. Seed 0 is the nominal spine, the others carry mismatch."""
    figures = {}
    drift = measure.worst([r["drift"] for r in results.values()])[0]
    if drift > SETTLED:
        raise measure.MeasureError(f"a rising edge moved {drift * 1e12:.3f} ps between the measured "
                                   f"periods, so the spine has not settled after {SETTLE_PERIODS} periods")
    figures["settle_drift_ps"] = drift * 1e12

    if 0 in results:
        figures["spacing_nominal_ps"] = results[0]["tap_error"] * 1e12
    mismatch = [results[seed] for seed in sorted(results) if seed != 0]
    if mismatch:
        figures["spacing_error_ps"] = measure.worst([r["tap_error"] for r in mismatch])[0] * 1e12
        figures["buffer_spacing_error_ps"] = measure.worst([r["buf_error"] for r in mismatch])[0] * 1e12
    duty = [value for r in results.values() for value in r["duty"]]
    figures["duty_min_pct"] = measure.worst(duty, "min")[0] * 100
    figures["duty_max_pct"] = measure.worst(duty, "max")[0] * 100
    figures["tap_swing_min_v"] = measure.worst([value for r in results.values() for value in r["swing"]],
                                               "min")[0]
    return figures


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--freq-ghz", type=float, default=5.0)
    # vr of ring_vco at tt is near 0.34 V (cells/ring_stage.sp), and a lower ring swing gives
    # the buffers more skew, so the bench drives that level
    parser.add_argument("--ring-high", type=float, default=0.34, help="ring node high level vr (V)")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds only, while designing")
    args = parser.parse_args()

    ctx = spice.context("spine", corner=args.corner)
    freq = args.freq_ghz * 1e9
    period = 1.0 / freq
    seeds = [0] + list(SEEDS)[:args.seeds]
    data_file = "spine.dat"
    text, saved = deck(ctx, seeds, freq, args.ring_high, data_file)
    cpu_start = cpu_seconds()
    spice.run(text, ctx.folder, "spine")
    cpu = cpu_seconds() - cpu_start

    # spacing, duty and swing
    data = measure.read_wrdata(Path(ctx.folder) / data_file, saved)
    start = SETTLE_PERIODS * period
    results = {seed: seed_figures(data, seed, ctx.vdd / 2, start, period) for seed in seeds}
    figures = spread_figures(results)

    # power of one buffered spine
    t = data["time"]
    stop = min(start + MEASURE_PERIODS * period, t[-1])
    copies = len(seeds)
    figures["phase_buf_power_mw"] = measure.average_power(t, data["i(Vpb)"], ctx.vdd, start, stop) / copies * 1e3
    figures["spine_power_mw"] = measure.average_power(t, data["i(Vsp)"], ctx.vdd, start, stop) / copies * 1e3
    figures["sim_cpu_s"] = cpu

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, measure.MeasureError))
