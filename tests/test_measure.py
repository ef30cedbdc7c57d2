# ---------------------------------------------------------------------------
# tests/test_measure.py : known-answer tests of the waveform measurements
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ardsample import measure
from ardsample.measure import MeasureError

PS = 1e-12
NS = 1e-9

F_REF   = 250e6
T_REF   = 1.0 / F_REF
N       = 18
T_OUT   = T_REF / N
SKEW    = 50 * PS


# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------
def pll_edges(displacement, cycles=100, n=N, period=None):
    """Reference edges at m * T_REF, output edges displaced in time from a
    grid that starts SKEW after the first reference edge."""
    period = T_REF / n if period is None else period
    references = np.arange(cycles + 1) * T_REF
    nominal = np.arange(int(round((cycles + 0.25) * T_REF / period))) * period
    return references, nominal + SKEW + displacement(nominal)


def wander(time):
    return 1.5 * PS * np.sin(2 * np.pi * (F_REF / 20) * time)


def square(times, lows, highs, edge=1 * PS):
    """Piecewise-linear pulse train: low before each rise time, high after,
    with ramps of the given width centred on the listed times."""
    points = [(0.0, lows)]
    for rise, fall in times:
        points += [(rise - edge / 2, lows), (rise + edge / 2, highs),
                   (fall - edge / 2, highs), (fall + edge / 2, lows)]
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


# ---------------------------------------------------------------------------
# crossings
# ---------------------------------------------------------------------------
def test_crossings_of_sine_rise_and_fall():
    period = 1 * NS
    t = np.arange(0, 5 * period, 0.5 * PS) + 0.1 * PS
    v = 0.35 + 0.35 * np.sin(2 * np.pi * t / period)

    rises = measure.crossings(t, v, 0.525, "rise")
    falls = measure.crossings(t, v, 0.525, "fall")

    cycles = np.arange(5) * period
    np.testing.assert_allclose(rises, cycles + period / 12, rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(falls, cycles + 5 * period / 12, rtol=0, atol=0.01 * PS)


def test_crossings_of_square_wave():
    t, v = square([(100 * PS, 180 * PS), (400 * PS, 430 * PS)], 0.0, 0.7, edge=20 * PS)
    t = np.append(t, 600 * PS)
    v = np.append(v, 0.0)

    np.testing.assert_allclose(measure.crossings(t, v, 0.35, "rise"), [100 * PS, 400 * PS],
                               rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(measure.crossings(t, v, 0.35, "fall"), [180 * PS, 430 * PS],
                               rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(measure.crossings(t, v, 0.175), [95 * PS, 395 * PS],
                               rtol=0, atol=1e-6 * PS)


def test_crossings_sample_on_level_and_none():
    assert list(measure.crossings([0, 1, 2], [0.0, 0.35, 0.7], 0.35)) == [1.0]
    assert measure.crossings([0, 1, 2], [0.0, 0.35, 0.7], 0.35, "fall").size == 0
    assert measure.crossings([0, 1, 2], [0.0, 0.1, 0.2], 0.35).size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1, 0], "both"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0], [0], "rise"),
    ([0, 1, 2], [0, float("nan"), 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
])
def test_crossings_bad_input(t, v, edge):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5, edge)


# ---------------------------------------------------------------------------
# frequency
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("f", [4.5e9, 9.0e9])
def test_frequency_of_sine(f):
    t = np.arange(0, 20 * NS, 0.5 * PS)
    v = 0.35 * np.sin(2 * np.pi * f * t + 0.3)
    measured = measure.frequency(t, v, 0.0, 1 * NS, 19 * NS)
    assert abs(measured / f - 1) < 1e-6


def test_frequency_needs_three_edges():
    t = np.arange(0, 2 * NS, 1 * PS)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.5, 0.0, 1.9 * NS)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0, 0.0, 3 * NS)


# ---------------------------------------------------------------------------
# sampled_phase and lock_error
# ---------------------------------------------------------------------------
def test_sampled_phase_unwraps_a_ramp():
    slope = 5 * PS / T_REF
    references, outputs = pll_edges(lambda time: slope * time)
    phase = measure.sampled_phase(references, outputs)

    expected = SKEW + slope * references
    assert phase.size == references.size
    assert np.ptp(phase - expected) < 1e-3 * PS
    assert np.ptp(expected) > 2 * T_OUT


@pytest.mark.parametrize("step", [3 * PS, -3 * PS])
def test_sampled_phase_step_sign(step):
    references, outputs = pll_edges(lambda time: np.where(time >= 50.5 * T_REF, step, 0.0))
    phase = measure.sampled_phase(references, outputs)
    assert phase[60] - phase[40] == pytest.approx(step, abs=0.01 * PS)


def test_sampled_phase_drops_only_the_last_edges():
    references, outputs = pll_edges(lambda time: 0.0 * time, cycles=10)
    references = np.append(references, references[-1] + np.array([1, 2]) * T_REF)
    phase = measure.sampled_phase(references, outputs)
    assert phase.size == 11
    np.testing.assert_allclose(phase, SKEW, rtol=0, atol=1e-3 * PS)


def test_lock_error_peak_and_count():
    references, outputs = pll_edges(wander)
    peak, count = measure.lock_error(references, outputs, N, cycles=20)
    assert peak == pytest.approx(1.5 * PS, abs=0.05 * PS)
    assert count == 20 * N


def test_lock_error_of_a_ramp():
    slope = 2 * PS / T_REF
    references, outputs = pll_edges(lambda time: slope * time)
    # the window wraps once through an output period
    peak, _ = measure.lock_error(references, outputs, N, cycles=20)
    assert peak == pytest.approx(20 * PS, abs=0.05 * PS)


def test_lock_error_wrong_count():
    references, outputs = pll_edges(wander)
    missing = np.delete(outputs, outputs.size - 5 * N)
    assert measure.lock_error(references, missing, N)[1] == 20 * N - 1

    references, outputs = pll_edges(wander, n=17)
    assert measure.lock_error(references, outputs, N)[1] == 20 * 17


def test_lock_error_and_phase_bad_input():
    references, outputs = pll_edges(wander, cycles=10)
    with pytest.raises(MeasureError):
        measure.lock_error(references, outputs, N, cycles=20)
    with pytest.raises(MeasureError):
        measure.sampled_phase(references, [])
    with pytest.raises(MeasureError):
        measure.sampled_phase(references, outputs[::-1])


# ---------------------------------------------------------------------------
# spur_dbc
# ---------------------------------------------------------------------------
def sidebands(carrier, lower_dbc, upper_dbc, step=2 * PS, stop=170 * NS):
    t = np.arange(0, stop, step)
    amplitude = 0.35
    v = amplitude * np.cos(2 * np.pi * carrier * t)
    for offset, level in ((-F_REF, lower_dbc), (F_REF, upper_dbc)):
        v += amplitude * 10 ** (level / 20) * np.cos(2 * np.pi * (carrier + offset) * t + 0.7)
    return t, v


@pytest.mark.parametrize("carrier", [4.5e9, 4.5e9 + 3.125e6])
@pytest.mark.parametrize("level", [-40.0, -55.0])
@pytest.mark.parametrize("cycles", [20, 40])
def test_spur_of_known_sidebands(carrier, level, cycles):
    t, v = sidebands(carrier, level, level)
    spur, found = measure.spur_dbc(t, v, F_REF, 5 * NS, 5 * NS + cycles * T_REF)
    assert spur == pytest.approx(level, abs=0.1)
    assert found == pytest.approx(carrier, abs=0.1e6)


@pytest.mark.parametrize("lower, upper", [(-40.0, -55.0), (-55.0, -40.0)])
def test_spur_picks_the_larger_sideband(lower, upper):
    t, v = sidebands(4.5e9 + 3.125e6, lower, upper)
    spur, _ = measure.spur_dbc(t, v, F_REF, 5 * NS, 165 * NS)
    assert spur == pytest.approx(-40.0, abs=0.1)


def test_spur_of_a_modulated_clock():
    # Phase modulation of index 0.02 puts each sideband of the fundamental at -40 dBc.
    t = np.arange(0, 170 * NS, 1 * PS)
    phase = 2 * np.pi * 4.5e9 * t + 0.02 * np.sin(2 * np.pi * F_REF * t)
    v = 0.35 + 0.35 * np.tanh(4 * np.sin(phase))
    spur, _ = measure.spur_dbc(t, v, F_REF, 5 * NS, 165 * NS)
    assert spur == pytest.approx(20 * math.log10(0.01), abs=0.1)


def test_spur_bad_window():
    t, v = sidebands(4.5e9, -40.0, -40.0)
    with pytest.raises(MeasureError, match="at least 20"):
        measure.spur_dbc(t, v, F_REF, 5 * NS, 5 * NS + 19 * T_REF)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, F_REF, 5 * NS, 200 * NS)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, np.full_like(t, 0.35), F_REF, 5 * NS, 165 * NS)


# ---------------------------------------------------------------------------
# average_power
# ---------------------------------------------------------------------------
def test_power_of_dc_current():
    t = np.linspace(0, 10 * NS, 101)
    current = np.full_like(t, -2e-3)
    assert measure.average_power(t, current, 0.7, 0.0, 10 * NS) == pytest.approx(1.4e-3, rel=1e-9)
    assert measure.average_power(t, current, 0.7, 0.55 * NS, 1.5 * NS) == pytest.approx(1.4e-3, rel=1e-9)


def test_power_of_square_current():
    # 25 % of each 4 ns period at 6 mA, the rest at 2 mA: 3 mA mean
    pulses = [(k * T_REF + 1 * NS, k * T_REF + 2 * NS) for k in range(5)]
    t, current = square(pulses, -2e-3, -6e-3)
    t = np.append(t, 5 * T_REF)
    current = np.append(current, -2e-3)
    power = measure.average_power(t, current, 0.7, 0.0, 5 * T_REF)
    assert power == pytest.approx(0.7 * 3e-3, rel=1e-9)


def test_power_bad_input():
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(MeasureError, match="swapped"):
        measure.average_power(t, np.full_like(t, 2e-3), 0.7, 0.0, 10 * NS)
    with pytest.raises(MeasureError):
        measure.average_power(t, np.full_like(t, -2e-3), 0.7, 0.0, 11 * NS)
    with pytest.raises(MeasureError):
        measure.average_power(t, np.full_like(t, -2e-3), 0.7, 5 * NS, 5 * NS)


# ---------------------------------------------------------------------------
# worst
# ---------------------------------------------------------------------------
def test_worst_in_both_orders():
    assert measure.worst([1.0, 5.0, 3.0]) == (5.0, 1)
    assert measure.worst([5.0, 1.0, 3.0]) == (5.0, 0)
    assert measure.worst([3.0, -2.0, 4.0], key="min") == (-2.0, 1)
    assert measure.worst([-2.0, 3.0, 4.0], key="min") == (-2.0, 0)


@pytest.mark.parametrize("values, key", [([], "max"), ([1.0, float("nan")], "max"),
                                         ([1.0, 2.0], "mean")])
def test_worst_bad_input(values, key):
    with pytest.raises(MeasureError):
        measure.worst(values, key)


# ---------------------------------------------------------------------------
# read_wrdata
# ---------------------------------------------------------------------------
TIME  = [0.0, 1e-12, 2e-12]
NODEA = [0.0, 0.35, 0.7]
NODEB = [0.7, 0.35, -0.01]


def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{x: .15e}" for x in row) + " \n" for row in rows))
    return path


@pytest.mark.parametrize("layout", ["paired", "single"])
def test_read_wrdata_layouts(tmp_path, layout):
    if layout == "paired":
        rows = [(t, a, t, b) for t, a, b in zip(TIME, NODEA, NODEB)]
    else:
        rows = [(t, a, b) for t, a, b in zip(TIME, NODEA, NODEB)]
    data = measure.read_wrdata(write_rows(tmp_path / "out.txt", rows), ["v(a)", "v(b)"])
    assert list(data) == ["time", "v(a)", "v(b)"]
    np.testing.assert_array_equal(data["time"], TIME)
    np.testing.assert_array_equal(data["v(a)"], NODEA)
    np.testing.assert_array_equal(data["v(b)"], NODEB)


def test_read_wrdata_bad_files(tmp_path):
    names = ["v(a)", "v(b)"]
    good = [(t, a, t, b) for t, a, b in zip(TIME, NODEA, NODEB)]

    truncated = write_rows(tmp_path / "truncated.txt", good)
    truncated.write_text(truncated.read_text() + "3e-12 0.7 3e-12\n")
    text = write_rows(tmp_path / "text.txt", good)
    text.write_text(text.read_text().replace("3.5", "x3.5", 1))
    backwards = write_rows(tmp_path / "backwards.txt", good[::-1])
    nan = write_rows(tmp_path / "nan.txt", good + [(3e-12, float("nan"), 3e-12, 0.0)])
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")

    for path in (truncated, text, backwards, nan, empty, tmp_path / "missing.txt"):
        with pytest.raises(MeasureError):
            measure.read_wrdata(path, names)
    with pytest.raises(MeasureError):
        measure.read_wrdata(write_rows(tmp_path / "four.txt", good), ["v(a)"])
