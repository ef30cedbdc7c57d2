# ---------------------------------------------------------------------------
# tests/test_ipath.py : known-answer tests of the integral path bench
# ---------------------------------------------------------------------------
import math
from types import SimpleNamespace

import numpy as np
import pytest

from ardsample import spice
from ardsample.measure import MeasureError
from benchload import NS, PS, VDD, bench, pulses

ipath = bench("ipath")

TAU = 10 * NS
START = 2 * NS
FINAL = 0.35
TOLERANCE = 1e-3
WINDOW = 20 * NS


def exponential(begin, tau=TAU, stop=300 * NS, step=50 * PS):
    time = np.arange(0.0, stop + step / 2, step)
    elapsed = np.clip(time - START, 0.0, None)
    return time, FINAL + (begin - FINAL) * np.exp(-elapsed / tau)


# ---------------------------------------------------------------------------
# ipath: settle_time
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("begin", [0.15, 0.55])
def test_settle_time_of_an_exponential_from_either_side(begin):
    time, vi = exponential(begin)
    settle, final = ipath.settle_time(time, vi, START, TOLERANCE, WINDOW)
    assert settle == pytest.approx(TAU * math.log(0.2 / TOLERANCE), rel=2e-3)
    assert final == pytest.approx(FINAL, abs=1e-6)


def test_settle_time_follows_the_time_constant():
    time, vi = exponential(0.15, tau=2 * TAU, stop=600 * NS)
    settle, _ = ipath.settle_time(time, vi, START, TOLERANCE, WINDOW)
    assert settle == pytest.approx(2 * TAU * math.log(0.2 / TOLERANCE), rel=2e-3)


def test_settle_time_counts_a_late_excursion():
    time, vi = exponential(0.15)
    vi = vi + np.where((time > 150 * NS) & (time < 151 * NS), 5e-3, 0.0)
    settle, _ = ipath.settle_time(time, vi, START, TOLERANCE, WINDOW)
    assert settle == pytest.approx(151 * NS - START, abs=0.1 * NS)


def test_settle_time_is_zero_when_already_settled():
    time, vi = exponential(FINAL + 0.5e-3)
    settle, _ = ipath.settle_time(time, vi, START, TOLERANCE, WINDOW)
    assert settle == 0.0


@pytest.mark.parametrize("shape", ["ramp", "slow"])
def test_settle_time_rejects_a_record_that_never_settles(shape):
    if shape == "ramp":
        time = np.linspace(0.0, 300 * NS, 3001)
        vi = 0.15 + 1e6 * time
    else:
        time, vi = exponential(0.15, tau=100 * NS)
    with pytest.raises(MeasureError, match="never settles"):
        ipath.settle_time(time, vi, START, TOLERANCE, WINDOW)


@pytest.mark.parametrize("garble", ["nan", "length", "order", "text", "start", "tolerance", "window"])
def test_settle_time_rejects_garbled_input(garble):
    time, vi = exponential(0.15)
    start, tolerance, window = START, TOLERANCE, WINDOW
    if garble == "nan":
        vi[100] = np.nan
    elif garble == "length":
        vi = vi[:-1]
    elif garble == "order":
        time[200], time[201] = time[201], time[200]
    elif garble == "text":
        vi = ["0.35"] * (len(time) - 1) + ["volts"]
    elif garble == "start":
        start = 295 * NS
    elif garble == "tolerance":
        tolerance = -1e-3
    else:
        window = 400 * NS
    with pytest.raises(MeasureError):
        ipath.settle_time(time, vi, start, tolerance, window)


# ---------------------------------------------------------------------------
# ipath: edges, averages and worst cases
# ---------------------------------------------------------------------------
def test_rising_edge_finds_the_one_edge():
    time = np.linspace(0.0, 10 * NS, 10001)
    preset = pulses(time, [4 * NS], width=20 * NS)
    assert ipath.rising_edge(time, preset, VDD / 2) == pytest.approx(4 * NS, abs=1 * PS)


@pytest.mark.parametrize("rises", [[], [2 * NS, 6 * NS]])
def test_rising_edge_needs_exactly_one_edge(rises):
    time = np.linspace(0.0, 10 * NS, 10001)
    with pytest.raises(MeasureError):
        ipath.rising_edge(time, pulses(time, rises, width=1 * NS), VDD / 2)


def test_window_average_of_a_pulse_train():
    time = np.linspace(0.0, 40 * NS, 40001)
    current = pulses(time, np.arange(1, 10) * 4 * NS, width=2 * NS, edge=1 * PS, high=1e-6)
    assert ipath.window_average(time, current, 4 * NS - 0.5 * NS, 36 * NS - 0.5 * NS) == pytest.approx(0.5e-6, rel=1e-3)
    assert ipath.window_average(time, current + 3e-9, 4 * NS - 0.5 * NS, 36 * NS - 0.5 * NS) == pytest.approx(0.503e-6, rel=1e-4)


@pytest.mark.parametrize("window", [(-1 * NS, 10 * NS), (10 * NS, 50 * NS), (10 * NS, 10 * NS)])
def test_window_average_rejects_a_window_off_the_record(window):
    time = np.linspace(0.0, 40 * NS, 401)
    with pytest.raises(MeasureError):
        ipath.window_average(time, np.zeros_like(time), *window)


@pytest.mark.parametrize("values, expected", [([2.0, -5.0, 3.0], -5.0), ([3.0, -5.0, 2.0], -5.0),
                                              ([-2.0, 6.0], 6.0), ([6.0, -2.0], 6.0)])
def test_worst_magnitude_keeps_the_sign(values, expected):
    assert ipath.worst_magnitude(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_magnitude_rejects_empty_or_garbled(values):
    with pytest.raises(MeasureError):
        ipath.worst_magnitude(values)


@pytest.mark.parametrize("order", [(0.15, 0.55), (0.55, 0.15)])
def test_preset_summary_takes_the_slower_start(order):
    data = {0.15: (40 * NS, 0.3490), 0.55: (60 * NS, 0.3515)}
    figures = ipath.preset_summary({start: data[start] for start in order}, VDD)
    assert figures["preset_settle_ns"] == pytest.approx(60.0)
    assert figures["preset_settle_ns_from_0p15"] == pytest.approx(40.0)
    assert figures["preset_level_error_mv"] == pytest.approx(1.5)


# ---------------------------------------------------------------------------
# ipath: figures from written records
# ---------------------------------------------------------------------------
def fake_context(tmp_path):
    return SimpleNamespace(folder=tmp_path, include=lambda *names: "* includes\n")


def write_columns(path, time, columns):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.12e} {column[index]:.12e}" for column in columns) + "\n")


def test_preset_figures_from_a_known_record(tmp_path, monkeypatch):
    stop = ipath.PRESET_RISE + 2 * ipath.SETTLE_BUDGET
    time = np.arange(0.0, stop + 25 * PS, 50 * PS)
    preset = pulses(time, [ipath.PRESET_RISE], width=1.0)
    elapsed = np.clip(time - ipath.PRESET_RISE, 0.0, None)
    low = FINAL + (0.15 - FINAL) * np.exp(-elapsed / TAU)
    high = FINAL + (0.55 - FINAL) * np.exp(-elapsed / (2 * TAU))
    supply = np.full_like(time, -0.5e-3)

    def run(deck, folder, name):
        assert ".ic v(iout_s0)=0.15 v(vi_s0)=0.15 v(iout_s1)=0.55 v(vi_s1)=0.55" in deck
        assert f"Rpreset_s0 preset_src_s0 vi_preset_s0 {ipath.LOGIC_OHM:g}" in deck
        write_columns(tmp_path / "ipath_preset.txt", time, [low, preset, high, preset, supply])
        return ""

    monkeypatch.setattr(ipath.spice, "run", run)
    figures = ipath.preset_figures(fake_context(tmp_path), VDD, 2)
    assert figures["preset_settle_ns_from_0p15"] == pytest.approx(TAU * math.log(200) / NS, rel=5e-3)
    assert figures["preset_settle_ns"] == pytest.approx(2 * TAU * math.log(200) / NS, rel=5e-3)
    assert figures["preset_level_v"] == pytest.approx(FINAL, abs=1e-5)
    assert figures["preset_current_ua"] == pytest.approx(250.0)


def test_preset_figures_fail_on_a_short_record(tmp_path, monkeypatch):
    time = np.arange(0.0, 100 * NS, 50 * PS)
    flat = np.full_like(time, FINAL)

    def run(deck, folder, name):
        write_columns(tmp_path / "ipath_preset.txt", time, [flat, flat, flat, flat, flat])
        return ""

    monkeypatch.setattr(ipath.spice, "run", run)
    with pytest.raises(spice.SimulationError, match="stopped early"):
        ipath.preset_figures(fake_context(tmp_path), VDD, 2)


def test_preset_figures_fail_without_a_record(tmp_path, monkeypatch):
    monkeypatch.setattr(ipath.spice, "run", lambda deck, folder, name: "")
    with pytest.raises(MeasureError):
        ipath.preset_figures(fake_context(tmp_path), VDD, 2)


def test_offset_figures_signs_and_gain(tmp_path, monkeypatch):
    stop = ipath.REF_DELAY + (ipath.SKIP_CYCLES + ipath.OFFSET_CYCLES) * ipath.PERIOD
    time = np.arange(0.0, stop + 1 * PS, 10 * PS)

    def constant(value):
        return np.full_like(time, value)

    # pump copies 4, -1 and -9 nA, idle copies 0.2, -0.1 and -2 nA
    columns = [constant(4e-9), constant(0.2e-9), constant(-1e-9), constant(-0.1e-9),
               constant(-9e-9), constant(-2e-9), constant(-70e-9), constant(70e-9), constant(-3e-9)]

    def run(deck, folder, name):
        assert "Xtiming ref vdd rst pul hold vdd 0 timing_gen" in deck
        write_columns(tmp_path / "ipath_offset.txt", time, columns)
        return ""

    monkeypatch.setattr(ipath.spice, "run", run)
    figures = ipath.offset_figures(fake_context(tmp_path), VDD)
    assert figures["iscp_offset_na_vi_0p25"] == pytest.approx(4.0)
    assert figures["iscp_offset_na"] == pytest.approx(-9.0)
    assert figures["ipath_leak_na"] == pytest.approx(-2.0)
    assert figures["iscp_gm_us"] == pytest.approx(14.0)
    assert figures["ipath_idle_supply_na"] == pytest.approx(1.0)
