# ---------------------------------------------------------------------------
# ring_table.py : band table, fine step and drift for the model
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
import drift  # noqa: E402
import ring  # noqa: E402
from ardsample import spice  # noqa: E402

# ===========================================================================
# Settings
# ===========================================================================
BANDS        = (0, 8, 16, 24, 31)   # measured; the rest follow the bank's law
BAND_HOLD    = 1.1e-9
BAND_SETTLE  = 0.35e-9
SPAN_SETTLE  = 1.3e-9               # full-scale fine step
WINDOW       = 0.45e-9
CENTRE_HZ    = 4.5e9
FINE_TAU     = 0.5e-6               # fine mirror filter at nominal passives (Rfilt, Cfilt and gate)
TEMPS        = (-40.0, 125.0)
CODES        = 64


class TableError(RuntimeError):
    pass


# ===========================================================================
# Helpers
# ===========================================================================
def interpolate_bands(codes, frequencies, count=32):
    """Every band's frequency from a few measured ones.

    The coarse capacitors are binary and linear in the code, and the ring's
    period is linear in its node capacitance, so 1/f is interpolated linearly
    in the code between measured bands."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != frequencies.shape or codes.size < 2:
        raise TableError("need at least two measured bands with one frequency each")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise TableError("measured band frequencies must be positive and finite")
    if np.any(np.diff(codes) <= 0):
        raise TableError("measured band codes must rise")
    if codes[0] != 0 or codes[-1] != count - 1:
        raise TableError(f"measured bands must include 0 and {count - 1}, got {codes.tolist()}")
    if np.any(np.diff(frequencies) >= 0):
        raise TableError("band frequency must fall as the coarse code rises")
    periods = np.interp(np.arange(count), codes, 1 / frequencies)
    return 1 / periods


def fine_step_of(f_low, f_high, codes=CODES):
    """Mean relative step a code from fine 0 and fine 63 of one band."""
    if not (np.isfinite(f_low) and np.isfinite(f_high)) or f_low <= 0 or f_high <= f_low:
        raise TableError(f"fine 63 must run faster than fine 0, got {f_low!r} and {f_high!r}")
    return float((f_high / f_low) ** (1 / (codes - 1)) - 1)


def header_param(ctx, name):
    """A parameter's value from the header's .param lines, however they are grouped."""
    for line in Path(ctx.header).read_text().splitlines():
        if line.lower().startswith(".param"):
            match = re.search(rf"\b{name}\s*=\s*\{{?([-+0-9.eE]+)", line)
            if match:
                return float(match.group(1))
    raise TableError(f"{Path(ctx.header).name} has no {name} parameter")


def moved(ctx, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return spice.Context(ctx.header, ctx.netlist, folder, ctx.corner, ctx.temp, ctx.vdd)


# ===========================================================================
# Runs
# ===========================================================================
def levels(ctx):
    """vi preset of ipath_rc and the wincomp ladder taps, from one operating point."""
    deck = ctx.include() + f"""
Vdd     vdd 0 {ctx.vdd}
Vss     vss 0 0
Vpre    vi_preset 0 {ctx.vdd}
Vclk    clk 0 0
Xipath  iout vi_preset vi vdd vss ipath_rc
Xwin    vi clk vi_hi vi_lo vdd vss wincomp
.control
op
echo levels $&v(vi) $&v(xwin.th_hi) $&v(xwin.th_lo)
.endc
.end
"""
    log = spice.run(deck, ctx.folder, "levels")
    match = re.search(r"^levels (\S+) (\S+) (\S+)\s*$", log, re.M)
    if not match:
        raise TableError("the levels run printed no vi and thresholds")
    try:
        mid, high, low = (float(value) for value in match.groups())
    except ValueError:
        raise TableError(f"levels are not numbers: {match.group(0)!r}") from None
    if not low < mid < high:
        raise TableError(f"thresholds {low:.4f} and {high:.4f} V do not bracket the preset {mid:.4f} V")
    return mid, high, low


def band_plan():
    """Code changes and frequency windows of the measured bands at fine 32."""
    coarse, fine, windows = [(0.0, BANDS[0])], [(0.0, 32)], []
    time = ring.START
    for index, band in enumerate(BANDS):
        if index:
            coarse.append((time, band))
        windows.append((time + BAND_SETTLE, time + BAND_HOLD))
        time += BAND_HOLD
    return coarse, fine, windows, time


def corner_run(ctx, vi_mid):
    coarse, fine, windows, time = band_plan()
    data = ring.simulate(ctx, "bands", coarse=coarse, fine=fine, track=[(0.0, 0)],
                         vi=[(0.0, vi_mid)], stop=time)
    level = ring.level_of(data)
    return [ring.window_frequency(data, start, stop, level) for start, stop in windows]


def span_run(ctx, band, vi_mid):
    """Fine 0 then fine 63 of one band."""
    first = ring.START + SPAN_SETTLE
    change = first + WINDOW
    second = change + SPAN_SETTLE
    stop = second + WINDOW
    data = ring.simulate(ctx, f"span_band{band}", coarse=[(0.0, band)], fine=[(0.0, 0), (change, 63)],
                         track=[(0.0, 0)], vi=[(0.0, vi_mid)], stop=stop)
    level = ring.level_of(data)
    return (ring.window_frequency(data, first, change, level),
            ring.window_frequency(data, second, stop, level))


def point_run(ctx, band, vi_mid):
    """One band at fine 32."""
    stop = ring.START + BAND_HOLD
    data = ring.simulate(ctx, f"band{band}", coarse=[(0.0, band)], fine=[(0.0, 32)], track=[(0.0, 0)],
                         vi=[(0.0, vi_mid)], stop=stop)
    return ring.window_frequency(data, ring.START - 0.6e-9, stop, ring.level_of(data))


def measure(ctx, folder):
    """Ring table at the corner of ctx, from short ring_vco runs in folder."""
    local = moved(ctx, folder)
    vi_mid, vi_hi, vi_lo = levels(local)

    # bands at the corner's temperature
    measured = corner_run(local, vi_mid)
    bands = interpolate_bands(BANDS, measured)
    centre = int(np.argmin(np.abs(bands - CENTRE_HZ)))
    f_low, f_high = span_run(local, centre, vi_mid)

    # drift of the centre band at fixed codes; both ends run alike, so that the bias
    # block's settling after the ring starts is the same in each
    ends = {temp: point_run(drift.at_temperature(local, temp), centre, vi_mid) for temp in TEMPS}

    rfac, cfac = header_param(local, "rfac"), header_param(local, "cfac")
    return {
        "band_hz": [float(value) for value in bands],
        "fine_step": fine_step_of(f_low, f_high),
        "drift": float(ends[TEMPS[1]] / ends[TEMPS[0]] - 1),
        "vi_mid": vi_mid, "vi_hi": vi_hi, "vi_lo": vi_lo,
        "temp": float(local.temp),
        "fine_tau": FINE_TAU * rfac * cfac,
        "centre_band": centre,
        "measured_bands": list(BANDS),
    }
