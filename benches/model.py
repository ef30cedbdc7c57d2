#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/model.py : loop model from the corner's block gains
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

# This script shares its name with the model package, so its own folder leaves the
# path before the package is imported.
HERE = Path(__file__).resolve().parent
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]
sys.path.insert(0, str(HERE.parent))
from ardsample import measure, spice  # noqa: E402
from model import gains as block_gains, loop_model, ring_table  # noqa: E402

# ===========================================================================
# Settings
# ===========================================================================
N_CENTRE = 18
N_GRID   = (16, 17, 18, 19, 20)
N_BANDS  = (16, 18, 20)       # ring gain in its own band at every temperature, kdet at the corner's
T_COLD   = -40.0
T_HOT    = 125.0
T_ROOM   = 25.0
F_REF    = 250e6
NUMERIC  = ("kdet", "gcp", "share", "kvco_p", "qi", "ri", "ci", "c2", "kvco_i", "delay", "t_pul")
SPAN     = ("bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_min_deg")


class BenchError(RuntimeError):
    pass


# ===========================================================================
# Gain grid over N and temperature
# ===========================================================================
def temperatures(corner_temp):
    """Temperatures measured at a corner, and the one interpolated if any.

    The corner's own temperature is measured at every N. At 25 C the two ends are
    measured too; at an end, the other end is measured and 25 C lies between them."""
    if corner_temp in (T_COLD, T_HOT):
        other = T_HOT if corner_temp == T_COLD else T_COLD
        return [corner_temp, other], T_ROOM
    return [corner_temp] + [temp for temp in (T_COLD, T_HOT) if temp != corner_temp], None


def band_plan(table, temp, ns=N_GRID, f_ref=F_REF):
    """Band nearest each N at temp, and the N that the ring can't reach there.

    The table's bands at fine 32 move with temperature along its drift line. The
    ring reaches from the slowest band at fine 0 to the fastest at fine 63, with
    vi at its preset."""
    bands = np.asarray(table["band_hz"], float)
    if bands.ndim != 1 or bands.size < 2 or not np.all(np.isfinite(bands)) or np.any(bands <= 0):
        raise BenchError("the ring table's bands are missing or garbled")
    step = float(table["fine_step"])
    scaled = bands * (1 + float(table["drift"]) / (T_HOT - T_COLD) * (temp - float(table["temp"])))
    top = float(scaled.max()) * (1 + step) ** 31
    bottom = float(scaled.min()) * (1 + step) ** -32
    nearest, unreachable = {}, {}
    for n in ns:
        target = n * f_ref
        if not bottom <= target <= top:
            unreachable[n] = (bottom, top)
            continue
        nearest[n] = int(np.argmin(np.abs(scaled - target)))
    return nearest, unreachable


def line_through(points, x):
    """Value at x on the straight line through the two points nearest to x, or the
    only point."""
    if not points:
        raise BenchError("nothing to interpolate from")
    ordered = sorted(points.items(), key=lambda item: (abs(item[0] - x), item[0]))
    if len(ordered) == 1:
        return float(ordered[0][1])
    (x0, y0), (x1, y1) = ordered[:2]
    if x0 == x1:
        raise BenchError("two points at the same place")
    return float(y0 + (y1 - y0) * (x - x0) / (x1 - x0))


def detector_at(found, corner, n):
    """kdet at N and how it was found. Between measured N it lies on a straight line;
    where only N = 18 was measured, the corner temperature's ratio to N = 18 is taken,
    since isobuf's slew sets kdet at every N alike."""
    if n in found["kdet"]:
        return found["kdet"][n], "detector simulated"
    if len(found["kdet"]) >= 2:
        return line_through(found["kdet"], n), "detector interpolated over N"
    if N_CENTRE not in found["kdet"] or corner["kdet"].get(N_CENTRE, 0) <= 0:
        raise BenchError("kdet at N = 18 is missing or not positive")
    ratio = line_through(corner["kdet"], n) / corner["kdet"][N_CENTRE]
    return found["kdet"][N_CENTRE] * ratio, "detector from N = 18 by the corner temperature's ratio"


def ring_at(found, n, band):
    """Ring gain (fraction a volt) at N and how it was found. Between measured bands it
    lies on a straight line over the coarse code."""
    if n in found["fraction_p"]:
        return found["fraction_p"][n], f"ring simulated in band {found['band_of'][n]}"
    by_band = {found["band_of"][m]: value for m, value in found["fraction_p"].items()}
    if band in by_band:
        return by_band[band], f"ring simulated in band {band}"
    return line_through(by_band, band), f"ring interpolated to band {band}"


def interpolate(low, high, temp):
    """Gains at temp on the straight line between two measured temperatures."""
    t_low, t_high = float(low["temp"]), float(high["temp"])
    if not (min(t_low, t_high) < temp < max(t_low, t_high)):
        raise BenchError(f"{temp:g} C does not lie between {t_low:g} and {t_high:g} C")
    if low["n"] != high["n"]:
        raise BenchError("interpolation between gains of different N")
    weight = (temp - t_low) / (t_high - t_low)
    result = dict(low)
    for name in NUMERIC:
        result[name] = low[name] + weight * (high[name] - low[name])
    result["temp"] = temp
    return result


def gain_grid(sets, corner_temp, interpolated, plans):
    """Gains at every reachable (n, temp), how each was found, and the points dropped.

    A point is simulated when its kdet and its ring gain were both measured at its own
    N and temperature; every other point is derived."""
    if corner_temp not in sets:
        raise BenchError("no gains at the corner temperature")
    corner = sets[corner_temp]
    grid, how, dropped = {}, {}, {}
    for temp, found in sets.items():
        nearest, unreachable = plans[temp]
        for n in N_GRID:
            if n in unreachable:
                dropped[(n, temp)] = unreachable[n]
                continue
            kdet, kdet_how = detector_at(found, corner, n)
            fraction, ring_how = ring_at(found, n, nearest[n])
            grid[(n, temp)] = block_gains.gains_at(found["common"], n, kdet, fraction)
            simulated = kdet_how.endswith("simulated") and ring_how.startswith("ring simulated")
            how[(n, temp)] = ("simulated" if simulated else "derived", f"{ring_how}, {kdet_how}")
    if interpolated is not None:
        ends = sorted(sets)
        if len(ends) < 2:
            raise BenchError("one temperature measured, nothing to interpolate between")
        nearest, unreachable = plans[interpolated]
        for n in N_GRID:
            if n in unreachable:
                dropped[(n, interpolated)] = unreachable[n]
            elif (n, ends[0]) in grid and (n, ends[-1]) in grid:
                grid[(n, interpolated)] = interpolate(grid[(n, ends[0])], grid[(n, ends[-1])], interpolated)
                how[(n, interpolated)] = ("derived", f"interpolated between {ends[0]:g} and {ends[-1]:g} C")
            else:
                dropped[(n, interpolated)] = None
    return grid, how, dropped


def span_figures(results):
    """Least and greatest bandwidth and least margin over the grid, with where they fell."""
    if not results:
        raise BenchError("no loop figures to take the worst of")
    low = min(results, key=lambda key: results[key]["bandwidth_mhz"])
    high = max(results, key=lambda key: results[key]["bandwidth_mhz"])
    margin = min(results, key=lambda key: results[key]["phase_margin_deg"])
    return {"bandwidth_min_mhz": results[low]["bandwidth_mhz"],
            "bandwidth_max_mhz": results[high]["bandwidth_mhz"],
            "phase_margin_min_deg": results[margin]["phase_margin_deg"]}, (low, high, margin)


def provenance(how, dropped, where):
    """One line for each span figure: its grid points simulated, derived and dropped,
    and how its own point was found."""
    simulated = sum(1 for kind, _ in how.values() if kind == "simulated")
    derived = sum(1 for kind, _ in how.values() if kind == "derived")
    lines = {}
    for name, key in zip(SPAN, where):
        lines[name] = (f"# {name}: {simulated} grid points simulated, {derived} derived, {len(dropped)} dropped; "
                       f"taken at N {key[0]}, {key[1]:g} C, {how[key][0]}")
    return lines


# ===========================================================================
# Parts
# ===========================================================================
def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def loop_part(ctx, table):
    """Gains at each temperature, loop figures over N and temperature."""
    measured, interpolated = temperatures(float(ctx.temp))
    corner_temp = measured[0]
    plans = {temp: band_plan(table, temp) for temp in measured + ([interpolated] if interpolated is not None else [])}
    sets = {}
    for temp in measured:
        nearest = plans[temp][0]
        if N_CENTRE not in nearest:
            raise BenchError(f"the ring can't reach N = 18 at {temp:g} C")
        bands = {n: nearest[n] for n in N_BANDS if n in nearest}
        detector_ns = sorted(bands) if temp == corner_temp else [N_CENTRE]
        sets[temp] = block_gains.measure_set(ctx, temp, bands, detector_ns)
    grid, how, dropped = gain_grid(sets, corner_temp, interpolated, plans)

    record = {f"{n} {temp:g}": {name: value for name, value in found.items() if isinstance(value, (int, float))}
              for (n, temp), found in sorted(grid.items())}
    (Path(ctx.folder) / "gains.json").write_text(json.dumps(record, indent=1) + "\n")

    results = {key: loop_model.figures(value) for key, value in grid.items()}
    centre = results[(N_CENTRE, corner_temp)]
    figures = {name: centre[name] for name in ("bandwidth_mhz", "phase_margin_deg", "crossover_mhz")}
    span, where = span_figures(results)
    figures.update(span)

    for key in sorted(set(results) | set(dropped)):
        n, temp = key
        if key in dropped:
            reach = dropped[key]
            reason = (f"the ring reaches {reach[0] / 1e9:.3f} to {reach[1] / 1e9:.3f} GHz" if reach
                      else "an end temperature was dropped")
            print(f"# N {n}, {temp:g} C: dropped, {reason}")
            continue
        found = results[key]
        print(f"# N {n}, {temp:g} C, {how[key][0]} ({how[key][1]}): bandwidth {found['bandwidth_mhz']:.2f} MHz, "
              f"crossover {found['crossover_mhz']:.2f} MHz, margin {found['phase_margin_deg']:.1f} deg")
    for temp, found in sorted(sets.items()):
        bands = ", ".join(f"N {n} band {found['band_of'][n]} {found['f_band'][n] / 1e9:.3f} GHz "
                          f"{100 * found['fraction_p'][n]:.2f} %/V" for n in sorted(found["band_of"]))
        print(f"# ring at {temp:g} C, fine 32: {bands}")
    for (n, temp), found in sorted(grid.items()):
        if n == N_CENTRE:
            print(f"# gains at N 18, {temp:g} C: " + ", ".join(f"{name} {found[name]:.4g}" for name in
                                                              ("kdet", "gcp", "share", "kvco_p", "qi", "kvco_i",
                                                               "delay")))
    return figures, grid[(N_CENTRE, corner_temp)], provenance(how, dropped, where)


def behavioural_part(centre, table, folder):
    """Cold start, ramps and relock on the ring table."""
    try:
        from model import behavioural
    except ImportError as error:
        raise BenchError(f"behavioural model missing: {error}") from None
    found = behavioural.run(centre, table, Path(folder) / "behavioural")
    names = ("cold_lock_us", "ramp_slips", "ramp_peak_error_ps", "relock_us")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"behavioural run gave no {' '.join(missing)}")
    return {name: found[name] for name in names}


def noise_part(ctx, centre, plot):
    from model import noise_budget
    return noise_budget.run(ctx, centre, Path(ctx.folder) / "noise", plot=plot)


def report(figures, notes=None):
    for name, value in figures.items():
        if not math.isfinite(float(value)):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {float(value):.6g}")
        if notes and name in notes:
            print(notes[name])


# ===========================================================================
# Main
# ===========================================================================
def main():
    parser = argparse.ArgumentParser(description="loop model bench")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--skip-behavioural", action="store_true", help="loop figures alone, for development")
    parser.add_argument("--skip-noise", action="store_true", help="no noise budget, for development")
    parser.add_argument("--plot", action="store_true", help="write doc/plots/phase_noise.png (tt)")
    args = parser.parse_args()
    if (args.skip_behavioural or args.skip_noise) and os.environ.get("SIGNOFF_HEADER"):
        raise BenchError("no part of the model bench is skipped under signoff")

    ctx = spice.context("model", corner=args.corner)
    start = cpu_seconds()
    failures = []
    table = ring_table.measure(ctx, Path(ctx.folder) / "ring_table")
    print(f"# model: ring table, {cpu_seconds() - start:.1f} CPU s", file=sys.stderr)
    part = cpu_seconds()
    figures, centre, notes = loop_part(ctx, table)
    report(figures, notes)
    print(f"# model: block gains, {cpu_seconds() - part:.1f} CPU s", file=sys.stderr)

    if not args.skip_behavioural:
        part = cpu_seconds()
        try:
            report(behavioural_part(centre, table, ctx.folder))
        except Exception as error:  # the other part's own errors vary; each is a failure here
            failures.append(f"behavioural part: {error}")
        print(f"# model: behavioural loop, {cpu_seconds() - part:.1f} CPU s", file=sys.stderr)

    if ctx.corner == "tt" and not args.skip_noise:
        part = cpu_seconds()
        try:
            report(noise_part(ctx, centre, args.plot))
        except Exception as error:
            failures.append(f"noise budget: {error}")
        print(f"# model: noise budget, {cpu_seconds() - part:.1f} CPU s", file=sys.stderr)

    print(f"sim_cpu_s = {cpu_seconds() - start:.1f}")
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, measure.MeasureError, block_gains.GainError,
                             block_gains.ring.BenchError, block_gains.frontend.BenchError,
                             loop_model.ModelError, ring_table.TableError, BenchError, OSError))
