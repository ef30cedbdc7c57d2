# ---------------------------------------------------------------------------
# tests/test_spine.py : known-answer tests of the spine bench measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from ardsample import spice
from ardsample.measure import MeasureError
from benchload import NS, PS, VDD, bench, pulses

spine = bench("spine")


# ---------------------------------------------------------------------------
# spine: mismatch_sigmas
# ---------------------------------------------------------------------------
CELL = """* test cell
.subckt cell in out vdd vss dva=0 dvb=0 dvc=0 dvd=0
Na out in vss vss nmos_lvt nfin=1 l=21n delvtrand={dva}
Nb out in vdd vdd pmos_lvt nfin=4 l=21n delvtrand={dvb}  $ four fins
Nc mid in vss vss nmos_lvt nfin=2 l=42n m=4 delvtrand={dvc}
Nd mid in vdd vdd pmos_lvt nfin=9 l=21n delvtrand={dvd}
Cmid mid vss 1f
.ends cell
"""


def cell(tmp_path, text):
    path = tmp_path / "cell.sp"
    path.write_text(text)
    return path


def test_mismatch_sigmas_from_device_sizes(tmp_path):
    sigmas = spine.mismatch_sigmas(cell(tmp_path, CELL))
    assert set(sigmas) == {"dva", "dvb", "dvc", "dvd"}
    assert sigmas["dva"] == pytest.approx(0.030, rel=1e-9)
    assert sigmas["dvb"] == pytest.approx(0.015, rel=1e-9)
    assert sigmas["dvc"] == pytest.approx(0.0075, rel=1e-9)
    assert sigmas["dvd"] == pytest.approx(0.010, rel=1e-9)


@pytest.mark.parametrize("old, new", [
    ("nfin=4 l=21n delvtrand={dvb}", "nfin=4 delvtrand={dvb}"),
    ("nfin=4 l=21n delvtrand={dvb}", "l=21n delvtrand={dvb}"),
    ("nfin=4 l=21n delvtrand={dvb}", "nfin=4 l=21n"),
    ("nfin=4 l=21n delvtrand={dvb}", "nfin=4 l=21n delvtrand=0"),
    ("nfin=4 l=21n delvtrand={dvb}", "nfin=4 l=0.021u delvtrand={dvb}"),
    ("nfin=4 l=21n delvtrand={dvb}", "nfin=4.5 l=21n delvtrand={dvb}"),
    ("nfin=4 l=21n delvtrand={dvb}", "nfin=0 l=21n delvtrand={dvb}"),
    ("nfin=4 l=21n delvtrand={dvb}", "nfin=4 delvtrand={dvb}  $ l=21n"),
    ("l=42n m=4", "l=42n m=2.5"),
    ("delvtrand={dvd}", "delvtrand={dva}"),
])
def test_mismatch_sigmas_rejects_a_garbled_device(tmp_path, old, new):
    with pytest.raises(spice.SimulationError):
        spine.mismatch_sigmas(cell(tmp_path, CELL.replace(old, new)))


def test_mismatch_sigmas_reads_a_lowercase_device(tmp_path):
    sigmas = spine.mismatch_sigmas(cell(tmp_path, CELL.replace("Nd mid", "nd mid")))
    assert sigmas["dvd"] == pytest.approx(0.010, rel=1e-9)


def test_mismatch_sigmas_rejects_a_cell_without_devices(tmp_path):
    with pytest.raises(spice.SimulationError):
        spine.mismatch_sigmas(cell(tmp_path, "* empty\n.subckt cell a b\nR1 a b 1k\n.ends cell\n"))
    with pytest.raises(FileNotFoundError):
        spine.mismatch_sigmas(tmp_path / "missing.sp")


# ---------------------------------------------------------------------------
# spine: spacing_errors and rising_in_window
# ---------------------------------------------------------------------------
PERIOD = 200 * PS


def phase_edges(start, skews):
    return [start + k * PERIOD / 8 + skews.get(k, 0.0) for k in range(8)]


def test_spacing_errors_of_ideal_phases_across_the_wrap():
    # phase 0 late in the window, so the later phases wrap to its start
    edges = [(e % PERIOD) + 4 * PERIOD for e in phase_edges(150 * PS, {})]
    np.testing.assert_allclose(spine.spacing_errors(edges, PERIOD), 0.0, atol=1e-6 * PS)


def test_spacing_errors_of_one_late_phase():
    errors = spine.spacing_errors(phase_edges(1 * NS, {3: 2 * PS}), PERIOD)
    expected = np.zeros(8)
    expected[2], expected[3] = 2 * PS, -2 * PS
    np.testing.assert_allclose(errors, expected, atol=1e-6 * PS)


@pytest.mark.parametrize("skews, worst", [({2: 3 * PS, 6: -1 * PS}, 3 * PS),
                                          ({2: -1 * PS, 6: 3 * PS}, 3 * PS),
                                          ({0: -4 * PS, 5: 1 * PS}, 4 * PS),
                                          ({0: 1 * PS, 5: -4 * PS}, 4 * PS)])
def test_spacing_errors_worst_in_both_orders(skews, worst):
    errors = spine.spacing_errors(phase_edges(1 * NS, skews), PERIOD)
    assert np.max(np.abs(errors)) == pytest.approx(worst, abs=1e-6 * PS)


def test_spacing_errors_of_swapped_phases():
    edges = phase_edges(1 * NS, {})
    edges[3], edges[4] = edges[4], edges[3]
    errors = spine.spacing_errors(edges, PERIOD)
    assert errors[3] == pytest.approx(-2 * PERIOD / 8, abs=1e-6 * PS)


@pytest.mark.parametrize("edges, period", [
    (phase_edges(1 * NS, {})[:7], PERIOD),
    (phase_edges(1 * NS, {}) + [1 * NS + PERIOD], PERIOD),
    (phase_edges(1 * NS, {3: np.nan}), PERIOD),
    (phase_edges(1 * NS, {}), 0.0),
    (phase_edges(1 * NS, {}), np.nan),
])
def test_spacing_errors_rejects_garbled_input(edges, period):
    with pytest.raises(MeasureError):
        spine.spacing_errors(edges, period)


def test_rising_in_window_finds_the_one_edge():
    time = np.arange(0.0, 2 * NS, 1 * PS)
    v = pulses(time, [0.47 * NS, 0.67 * NS, 0.87 * NS], width=0.1 * NS)
    edge = spine.rising_in_window(time, v, VDD / 2, 0.6 * NS, PERIOD, "tap1_ph0")
    assert edge == pytest.approx(0.67 * NS, abs=0.01 * PS)


def test_rising_in_window_rejects_none_or_two():
    time = np.arange(0.0, 2 * NS, 1 * PS)
    v = pulses(time, [0.47 * NS, 0.56 * NS, 0.87 * NS], width=0.04 * NS)
    with pytest.raises(MeasureError, match="tap1_ph0: 2 rising"):
        spine.rising_in_window(time, v, VDD / 2, 0.4 * NS, PERIOD, "tap1_ph0")
    with pytest.raises(MeasureError, match="0 rising"):
        spine.rising_in_window(time, v, VDD / 2, 0.6 * NS, PERIOD, "tap1_ph0")
    with pytest.raises(MeasureError):
        spine.rising_in_window(time, v, np.nan, 0.4 * NS, PERIOD, "tap1_ph0")
