#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/model.py : loop model from the corner's block gains
# ---------------------------------------------------------------------------
import argparse
import math
import os
import resource
import sys
from pathlib import Path

# This script shares its name with the model package, so its own folder leaves the
# path before the package is imported.
HERE = Path(__file__).resolve().parent
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]
sys.path.insert(0, str(HERE.parent))
from ardsample import measure, spice  # noqa: E402
from model import gains as block_gains, loop_model  # noqa: E402

# ===========================================================================
# Settings
# ===========================================================================
N_CENTRE = 18
N_RANGE  = (16, 18, 20)
T_COLD   = -40.0
T_HOT    = 125.0
T_ROOM   = 25.0
NUMERIC  = ("kdet", "gcp", "share", "kvco_p", "qi", "ri", "ci", "c2", "kvco_i", "delay", "t_pul")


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


def at_n(reference, centre, n):
    """Gains of N = n at another temperature from that temperature's N = 18 set.

    kdet takes the ratio between N = n and N = 18 found at the corner's own
    temperature, since isobuf's slew sets it at every N alike. The ring gains scale
    with f, being fixed in percent of frequency."""
    if reference[N_CENTRE]["kdet"] <= 0:
        raise BenchError("kdet at N = 18 is not positive")
    chosen = dict(centre)
    chosen["n"] = n
    chosen["kdet"] = centre["kdet"] * reference[n]["kdet"] / reference[N_CENTRE]["kdet"]
    for name in ("kvco_p", "kvco_i"):
        chosen[name] = centre[name] * n / centre["n"]
    return chosen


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


def gain_grid(corner_set, other_sets, corner_temp, interpolated):
    """Gains at every (n, temp) from the corner's full set and the other temperatures'
    N = 18 sets."""
    missing = [n for n in N_RANGE if n not in corner_set]
    if missing:
        raise BenchError(f"corner temperature lacks N = {missing}")
    grid = {(n, corner_temp): corner_set[n] for n in N_RANGE}
    for temp, centre in other_sets.items():
        for n in N_RANGE:
            grid[(n, temp)] = centre if n == N_CENTRE else at_n(corner_set, centre, n)
    if interpolated is not None:
        ends = sorted(temp for temp in {temp for _, temp in grid})
        if len(ends) < 2:
            raise BenchError("one temperature measured, nothing to interpolate between")
        for n in N_RANGE:
            grid[(n, interpolated)] = interpolate(grid[(n, ends[0])], grid[(n, ends[-1])], interpolated)
    return grid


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


# ===========================================================================
# Parts
# ===========================================================================
def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def loop_part(ctx):
    """Gains at the corner, loop figures over N and temperature."""
    measured, interpolated = temperatures(float(ctx.temp))
    corner_temp = measured[0]
    corner_set = block_gains.measure_set(ctx, corner_temp, ns=N_RANGE)
    others = {temp: block_gains.measure_set(ctx, temp, ns=(N_CENTRE,))[N_CENTRE] for temp in measured[1:]}
    grid = gain_grid(corner_set, others, corner_temp, interpolated)

    results = {key: loop_model.figures(value) for key, value in grid.items()}
    figures = {"bandwidth_mhz": results[(N_CENTRE, corner_temp)]["bandwidth_mhz"],
               "phase_margin_deg": results[(N_CENTRE, corner_temp)]["phase_margin_deg"],
               "crossover_mhz": results[(N_CENTRE, corner_temp)]["crossover_mhz"]}
    span, where = span_figures(results)
    figures.update(span)
    for (n, temp), found in sorted(results.items()):
        tag = " (interpolated)" if temp == interpolated else ""
        print(f"# N {n}, {temp:g} C{tag}: bandwidth {found['bandwidth_mhz']:.2f} MHz, crossover "
              f"{found['crossover_mhz']:.2f} MHz, margin {found['phase_margin_deg']:.1f} deg")
    print(f"# least bandwidth at N {where[0][0]}, {where[0][1]:g} C; greatest at N {where[1][0]}, "
          f"{where[1][1]:g} C; least margin at N {where[2][0]}, {where[2][1]:g} C")
    for (n, temp), found in sorted(grid.items()):
        if n == N_CENTRE:
            print(f"# gains at N 18, {temp:g} C: " + ", ".join(f"{name} {found[name]:.4g}" for name in
                                                              ("kdet", "gcp", "share", "kvco_p", "qi", "kvco_i",
                                                               "delay")))
    return figures, corner_set[N_CENTRE]


def behavioural_part(ctx, centre):
    """The other model runs: ring table, then cold start, ramps and relock."""
    try:
        from model import behavioural, ring_table
    except ImportError as error:
        raise BenchError(f"behavioural model missing: {error}") from None
    ring = ring_table.measure(ctx, Path(ctx.folder) / "ring_table")
    found = behavioural.run(centre, ring, Path(ctx.folder) / "behavioural")
    names = ("cold_lock_us", "ramp_slips", "ramp_peak_error_ps", "relock_us")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"behavioural run gave no {' '.join(missing)}")
    return {name: found[name] for name in names}


def noise_part(ctx, centre, plot):
    from model import noise_budget
    return noise_budget.run(ctx, centre, Path(ctx.folder) / "noise", plot=plot)


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(float(value)):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {float(value):.6g}")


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
    figures, centre = loop_part(ctx)
    report(figures)
    print(f"# model: block gains, {cpu_seconds() - start:.1f} CPU s", file=sys.stderr)

    if not args.skip_behavioural:
        part = cpu_seconds()
        try:
            report(behavioural_part(ctx, centre))
        except Exception as error:  # the other part's own errors vary; each is a failure here
            failures.append(f"behavioural part: {error}")
        print(f"# model: ring table and behavioural loop, {cpu_seconds() - part:.1f} CPU s", file=sys.stderr)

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
                             loop_model.ModelError, BenchError, OSError))
