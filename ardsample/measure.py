# ---------------------------------------------------------------------------
# ardsample/measure.py : waveform measurements for the benches
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

# Blackman-Harris, four terms (sidelobes near -92 dB)
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS       = 5
SPUR_SEARCH     = 1
SPUR_MIN_CYCLES = 20
POINTS_PER_TURN = 8


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------
def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _increasing(array, name):
    if array.size > 1 and not np.all(np.diff(array) > 0):
        index = int(np.argmin(np.diff(array) > 0))
        raise MeasureError(f"{name} is not increasing at index {index + 1} "
                           f"({array[index]:.6g} then {array[index + 1]:.6g})")


def _waveform(t, v, minimum=2):
    t = _vector(t, "time")
    v = _vector(v, "signal")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points but signal has {v.size}")
    if t.size < minimum:
        raise MeasureError(f"waveform has {t.size} points, at least {minimum} needed")
    _increasing(t, "time")
    return t, v


def _window(t, start, stop):
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not stop > start:
        raise MeasureError(f"window [{start:.6g}, {stop:.6g}] is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window [{start:.6g}, {stop:.6g}] lies outside the data "
                           f"[{t[0]:.6g}, {t[-1]:.6g}]")
    return start, stop


# ---------------------------------------------------------------------------
# ngspice wrdata files
# ---------------------------------------------------------------------------
def read_wrdata(path, names):
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"wrdata file {path} does not exist")

    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric token in {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"wrdata file {path} is empty")

    # layout from the first row
    paired = 2 * len(names)
    single = 1 + len(names)
    width = len(rows[0])
    if width not in (paired, single):
        raise MeasureError(f"{path}:1: {width} columns, expected {paired} (time before every "
                           f"vector) or {single} (wr_singlescale) for {len(names)} vectors")
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise MeasureError(f"{path}: data row {number} has {len(row)} columns, expected {width}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value in the data")

    # split columns
    if width == paired:
        times = data[:, 0::2]
        values = data[:, 1::2]
        if not np.allclose(times, times[:, :1], rtol=1e-9, atol=0.0):
            raise MeasureError(f"{path}: the time columns of the vectors disagree")
    else:
        times = data[:, :1]
        values = data[:, 1:]
    time = times[:, 0].copy()
    _increasing(time, f"{path}: time")

    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = values[:, index].copy()
    return result


# ---------------------------------------------------------------------------
# Edges and frequency
# ---------------------------------------------------------------------------
def crossings(t, v, level, edge="rise"):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _waveform(t, v)
    level = _number(level, "level")

    # A sample on the level counts as above it, so a touch gives one rise and one fall.
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, start, stop):
    t, v = _waveform(t, v)
    start, stop = _window(t, start, stop)
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings of {level:.6g} in "
                           f"[{start:.6g}, {stop:.6g}], at least 3 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ---------------------------------------------------------------------------
# Sampled phase and lock
# ---------------------------------------------------------------------------
def _edges(edges, name):
    edges = _vector(edges, name)
    if edges.size == 0:
        raise MeasureError(f"{name} is empty")
    _increasing(edges, name)
    return edges


def _kept_references(ref_edges, out_edges):
    # trailing reference edges past the last output edge
    return ref_edges[ref_edges <= out_edges[-1]]


def sampled_phase(ref_edges, out_edges):
    ref_edges = _edges(ref_edges, "reference edges")
    out_edges = _edges(out_edges, "output edges")
    if out_edges.size < 2:
        raise MeasureError("output edges: at least 2 needed for an output period")
    ref_edges = _kept_references(ref_edges, out_edges)
    if ref_edges.size == 0:
        raise MeasureError("no reference edge has an output edge after it")

    following = np.searchsorted(out_edges, ref_edges, side="left")
    delay = out_edges[following] - ref_edges

    # local output period, taken before the output edge
    before = np.maximum(following, 1)
    period = out_edges[before] - out_edges[before - 1]

    step = np.diff(delay)
    step -= period[1:] * np.round(step / period[1:])
    return delay[0] + np.concatenate(([0.0], np.cumsum(step)))


def lock_error(ref_edges, out_edges, n, cycles=20):
    if not isinstance(n, (int, np.integer)) or n < 1:
        raise MeasureError(f"divide ratio n must be a positive integer, got {n!r}")
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError(f"cycles must be a positive integer, got {cycles!r}")
    ref_edges = _edges(ref_edges, "reference edges")
    out_edges = _edges(out_edges, "output edges")

    kept = _kept_references(ref_edges, out_edges)
    if kept.size < cycles + 1:
        raise MeasureError(f"{kept.size} reference edges with an output edge after them, "
                           f"{cycles + 1} needed for {cycles} cycles")
    span = kept[-(cycles + 1):]

    phase = sampled_phase(span, out_edges)
    peak = float(np.max(np.abs(phase - phase.mean())))
    count = int(np.count_nonzero((out_edges >= span[0]) & (out_edges < span[-1])))
    return peak, count


# ---------------------------------------------------------------------------
# Reference spur
# ---------------------------------------------------------------------------
def _blackman_harris(size):
    phase = 2.0 * np.pi * np.arange(size) / size
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def _lobe(power, centre):
    # Summing the whole main lobe takes out the scalloping loss of an off-bin tone.
    bins = np.arange(max(centre - LOBE_BINS, 1), centre + LOBE_BINS + 1)
    total = float(np.sum(power[bins]))
    return total, float(np.sum(bins * power[bins]) / total) if total > 0 else float(centre)


def spur_dbc(t, v, f_ref, start, stop):
    t, v = _waveform(t, v, minimum=3)
    f_ref = _number(f_ref, "f_ref")
    if f_ref <= 0:
        raise MeasureError(f"f_ref must be positive, got {f_ref:.6g}")
    start, stop = _window(t, start, stop)
    duration = stop - start
    if duration * f_ref < SPUR_MIN_CYCLES - 1e-6:
        raise MeasureError(f"window holds {duration * f_ref:.2f} reference periods, "
                           f"at least {SPUR_MIN_CYCLES} are needed to part the sidebands from the carrier")

    # Resample no coarser than the data itself, to avoid folding the harmonics of a
    # square clock and their sidebands back onto the carrier's sidebands.
    inside = (t >= start) & (t <= stop)
    if np.ptp(np.concatenate((np.interp([start, stop], t, v), v[inside]))) == 0:
        raise MeasureError("signal is flat in the window, there is no carrier")
    points = np.count_nonzero(inside)
    edges = crossings(t, v, 0.5 * (v.max() + v.min()))
    turns = np.count_nonzero((edges >= start) & (edges <= stop))
    size = max(points, POINTS_PER_TURN * (turns + 1), 4 * SPUR_MIN_CYCLES * LOBE_BINS)
    grid = start + duration * np.arange(size) / size
    sample = np.interp(grid, t, v)
    sample -= sample.mean()

    spectrum = np.fft.rfft(sample * _blackman_harris(size))
    power = np.abs(spectrum) ** 2
    bin_width = 1.0 / duration
    offset = int(round(f_ref / bin_width))

    # carrier
    lowest = offset + SPUR_SEARCH + LOBE_BINS + 1
    highest = power.size - offset - SPUR_SEARCH - LOBE_BINS - 1
    if highest <= lowest:
        raise MeasureError("spectrum too short to hold a carrier and its reference sidebands")
    carrier = lowest + int(np.argmax(power[lowest:highest]))
    if power[carrier] < np.max(power[1:]) * 0.5:
        raise MeasureError("largest tone lies too close to DC or to Nyquist for the "
                           f"sidebands at {f_ref:.6g} Hz")
    carrier_power, carrier_bin = _lobe(power, carrier)

    # sidebands
    sidebands = []
    for centre in (carrier - offset, carrier + offset):
        search = np.arange(centre - SPUR_SEARCH, centre + SPUR_SEARCH + 1)
        peak = int(search[np.argmax(power[search])])
        sidebands.append(_lobe(power, peak)[0])
    spur = max(sidebands)
    if spur <= 0.0:
        return -math.inf, carrier_bin * bin_width
    return 10.0 * math.log10(spur / carrier_power), carrier_bin * bin_width


# ---------------------------------------------------------------------------
# Supply power
# ---------------------------------------------------------------------------
def average_power(t, current, vdd, start, stop):
    t, current = _waveform(t, current)
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd:.6g}")
    start, stop = _window(t, start, stop)

    # window edges interpolated
    inside = (t > start) & (t < stop)
    time = np.concatenate(([start], t[inside], [stop]))
    delivered = -np.concatenate(([np.interp(start, t, current)], current[inside],
                                 [np.interp(stop, t, current)]))

    # Energy returned to the supply at edges is subtracted, so the signed current is used.
    charge = float(np.sum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(time)))
    if charge <= 0.0:
        raise MeasureError("supply current flows into the source on average; ngspice gives "
                           "a delivering source a negative current (probe swapped?)")
    return vdd * charge / (stop - start)


# ---------------------------------------------------------------------------
# Worst case
# ---------------------------------------------------------------------------
def worst(values, key="max"):
    if key not in ("max", "min"):
        raise MeasureError(f"key must be 'max' or 'min', got {key!r}")
    array = _vector(values, "values")
    if array.size == 0:
        raise MeasureError("no values to pick a worst case from")
    index = int(np.argmax(array) if key == "max" else np.argmin(array))
    return float(array[index]), index
