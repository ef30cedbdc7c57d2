#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/drift.py : ring drift at fixed codes, -40 to 125 C
# ---------------------------------------------------------------------------
import re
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
SPAN_HOLD    = 2.0e-9      # a full-scale fine step settles slowly
SPAN_SETTLE  = 1.3e-9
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
def band_pass(ctx):
    """Every band at fine 32 and vi mid, real bias block."""
    coarse = [(0.0, 0)] + [(ring.START + band * BAND_HOLD, band) for band in range(1, 32)]
    stop = ring.START + 32 * BAND_HOLD
    data = ring.simulate(ctx, "bands", coarse=coarse, fine=[(0.0, 32)], track=[(0.0, 0)],
                         vi=[(0.0, ring.VI_MID)], stop=stop)
    level = ring.level_of(data)
    windows = [(ring.START - 0.6e-9, ring.START)]
    windows += [(ring.START + band * BAND_HOLD + BAND_SETTLE, ring.START + (band + 1) * BAND_HOLD)
                for band in range(1, 32)]
    return np.array([ring.window_frequency(data, start, stop, level) for start, stop in windows])


def span_pass(ctx, bands, flat_band):
    """Fine 0 and 63 of each band, then the flat-bias point is run separately."""
    coarse, fine, windows = [(0.0, bands[0])], [(0.0, 0)], []
    time = ring.START
    for band in bands:
        for code in (0, 63):
            coarse.append((time, band))
            fine.append((time, code))
            windows.append((time + SPAN_SETTLE, time + SPAN_HOLD))
            time += SPAN_HOLD
    data = ring.simulate(ctx, "spans", coarse=coarse, fine=fine, track=[(0.0, 0)],
                         vi=[(0.0, ring.VI_MID)], stop=time)
    level = ring.level_of(data)
    values = [ring.window_frequency(data, start, stop, level) for start, stop in windows]
    spans = {band: (values[2 * i], values[2 * i + 1]) for i, band in enumerate(bands)}

    flat = ring.simulate(ctx, "flat", coarse=[(0.0, flat_band)], fine=[(0.0, 32)], track=[(0.0, 0)],
                         vi=[(0.0, ring.VI_MID)], stop=ring.START + SPAN_HOLD, flat_bias=True)
    f_flat = ring.window_frequency(flat, ring.START + SPAN_SETTLE, ring.START + SPAN_HOLD,
                                   ring.level_of(flat))
    return spans, f_flat


def in_use(centres):
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size == 0 or not np.all(np.isfinite(centres)):
        raise ring.BenchError(f"band centres must be finite frequencies, got {centres!r}")
    targets = [n * 0.25e9 for n in range(16, 21)]
    return {int(np.argmin(np.abs(centres - target))) for target in targets}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else ring.CORNER
    workers = int(sys.argv[2]) if len(sys.argv) > 2 else 2
    ctx = spice.context("drift", corner)
    contexts = [at_temperature(ctx, temp) for temp in TEMPS]

    # two temperatures side by side, one ngspice each unless told otherwise
    with ThreadPoolExecutor(max_workers=workers) as pool:
        centres = list(pool.map(band_pass, contexts))
    for values in centres:
        if np.any(np.diff(values) >= 0):
            raise ring.BenchError("coarse bands are not monotonic at fine 32")
    bands = sorted(in_use(centres[0]) | in_use(centres[1]))
    centre = int(np.argmin(np.abs(0.5 * (centres[0] + centres[1]) - CENTRE_GHZ * 1e9)))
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


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, measure.MeasureError, ring.BenchError))
