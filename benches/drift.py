#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/drift.py : ring drift at fixed codes, -40 to 125 C
# ---------------------------------------------------------------------------
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ring  # noqa: E402
from ardsample import measure, spice  # noqa: E402

TEMPS        = (-40, 125)
BAND_HOLD    = 1.1e-9
BAND_SETTLE  = 0.35e-9
SPAN_SETTLE  = 1.3e-9      # a full-scale fine step settles slowly
CHANGE_SETTLE= 0.7e-9      # a band change at a fixed fine code
WINDOW       = 0.45e-9
FLAT_WINDOW  = 0.7e-9
MARGIN_BANDS = 3           # second temperature's band pass, bands each side of the first's in use
CENTRE_GHZ   = 4.5


# ---------------------------------------------------------------------------
# Header at each temperature
# ---------------------------------------------------------------------------
def at_temperature(ctx, temp):
    """Copy of the corner's header with its .temp line changed, in a folder of its own."""
    text = ctx.header.read_text()
    if not re.search(r"^\.temp\s", text, re.M):
        raise ring.BenchError(f"{ctx.header} has no .temp line")
    folder = Path(ctx.folder) / f"temp_{temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(re.sub(r"^\.temp\s.*$", f".temp {temp}", text, flags=re.M))
    return spice.Context(header, ctx.netlist, folder, ctx.corner, temp, ctx.vdd)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def band_pass(ctx, bands=range(32)):
    """The given bands at fine 32 and vi mid, real bias block; the others are NaN."""
    bands = list(bands)
    coarse = [(0.0, bands[0])] + [(ring.START + index * BAND_HOLD, band) for index, band in enumerate(bands)
                                  if index]
    stop = ring.START + len(bands) * BAND_HOLD
    data = ring.simulate(ctx, "bands", coarse=coarse, fine=[(0.0, 32)], track=[(0.0, 0)],
                         vi=[(0.0, ring.VI_MID)], stop=stop)
    level = ring.level_of(data)
    windows = [(ring.START - 0.6e-9, ring.START)]
    windows += [(ring.START + index * BAND_HOLD + BAND_SETTLE, ring.START + (index + 1) * BAND_HOLD)
                for index in range(1, len(bands))]
    centres = np.full(32, np.nan)
    centres[bands] = [ring.window_frequency(data, start, stop, level) for start, stop in windows]
    return centres


def span_plan(bands):
    """(band, code, change, start) of each span window. Bands alternate direction, so a
    band change keeps the fine code and settles faster than a full-scale step. The first
    window waits as long as a full-scale step, since the ring has just started."""
    plan, time = [], ring.START
    for index, band in enumerate(bands):
        codes = (0, 63) if index % 2 == 0 else (63, 0)
        for position, code in enumerate(codes):
            settle = SPAN_SETTLE if position or not index else CHANGE_SETTLE
            plan.append((band, code, time, time + settle))
            time += settle + WINDOW
    return plan, time


def span_pass(ctx, bands, flat_band):
    """Fine 0 and 63 of each band, then the flat-bias point is run separately."""
    plan, stop = span_plan(bands)
    coarse = [(0.0, plan[0][0])] + [(change, band) for band, _, change, _ in plan[1:]]
    fine = [(0.0, plan[0][1])] + [(change, code) for _, code, change, _ in plan[1:]]
    data = ring.simulate(ctx, "spans", largest=ring.NEAR_STEP, coarse=coarse, fine=fine, track=[(0.0, 0)],
                         vi=[(0.0, ring.VI_MID)], stop=stop)
    level = ring.level_of(data)
    values = {(band, code): ring.window_frequency(data, start, start + WINDOW, level)
              for band, code, _, start in plan}
    spans = {band: (values[band, 0], values[band, 63]) for band in bands}

    stop = ring.START + FLAT_WINDOW
    flat = ring.simulate(ctx, "flat", largest=ring.NEAR_STEP, coarse=[(0.0, flat_band)], fine=[(0.0, 32)],
                         track=[(0.0, 0)], vi=[(0.0, ring.VI_MID)], stop=stop, flat_bias=True)
    f_flat = ring.window_frequency(flat, ring.START, stop, ring.level_of(flat))
    return spans, f_flat


def in_use(centres):
    """Band nearest each output frequency. Bands left out of a partial pass are NaN, and a
    choice on the edge of the measured bands fails, since a band beyond it may be nearer."""
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size == 0:
        raise ring.BenchError(f"band centres must be a list of frequencies, got {centres!r}")
    measured = np.flatnonzero(np.isfinite(centres))
    if measured.size == 0 or np.any(np.diff(measured) != 1):
        raise ring.BenchError("band centres must be finite over one run of neighbouring bands")
    first, last = measured[0], measured[-1]
    targets = [n * 0.25e9 for n in range(16, 21)]
    chosen = {int(first + np.argmin(np.abs(centres[first:last + 1] - target))) for target in targets}
    for band in chosen:
        if (band == first and first > 0) or (band == last and last < centres.size - 1):
            raise ring.BenchError(f"band {band} in use lies on the edge of the measured bands "
                                  f"{first} to {last}")
    return chosen


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else ring.CORNER
    workers = int(sys.argv[2]) if len(sys.argv) > 2 else 2
    ctx = spice.context("drift", corner)
    contexts = [at_temperature(ctx, temp) for temp in TEMPS]

    cpu_start = cpu_seconds()

    # Every band at the first temperature. The second only needs the bands near the
    # first's in use, because the drift stays under two band steps; in_use fails otherwise.
    first = band_pass(contexts[0])
    used = in_use(first)
    nearby = range(max(0, min(used) - MARGIN_BANDS), min(32, max(used) + MARGIN_BANDS + 1))
    centres = [first, band_pass(contexts[1], nearby)]
    for values in centres:
        measured = values[np.isfinite(values)]
        if np.any(np.diff(measured) >= 0):
            raise ring.BenchError("coarse bands are not monotonic at fine 32")
    bands = sorted(used | in_use(centres[1]))
    centre = int(np.nanargmin(np.abs(0.5 * (centres[0] + centres[1]) - CENTRE_GHZ * 1e9)))

    # two temperatures side by side, one ngspice each unless told otherwise
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda c: span_pass(c, bands, centre), contexts))

    # drift and margin per band in use
    drift = {band: 100 * abs(centres[1][band] / centres[0][band] - 1) for band in bands}
    margin = {}
    for band in bands:
        ranges = [100 * (spans[band][1] / spans[band][0] - 1) for spans, _ in results]
        margin[band] = min(ranges) - drift[band]
        print(f"# band {band:2d}: {centres[0][band] / 1e9:.4f} GHz at {TEMPS[0]} C, "
              f"{centres[1][band] / 1e9:.4f} GHz at {TEMPS[1]} C, drift {drift[band]:.2f} %, "
              f"fine range {min(ranges):.2f} %")
    flat_drift = 100 * (results[1][1] / results[0][1] - 1)
    compensated = 100 * (centres[1][centre] / centres[0][centre] - 1)
    print(f"# band {centre}: {compensated:+.2f} % with the bias block, {flat_drift:+.2f} % with a flat I_unit")
    print(f"drift_pct = {max(drift.values()):.3f}")
    print(f"fine_margin_pct = {min(margin.values()):.3f}")
    print(f"drift_uncompensated_pct = {abs(flat_drift):.3f}")
    print(f"sim_cpu_s = {cpu_seconds() - cpu_start:.1f}")


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, measure.MeasureError, ring.BenchError))
