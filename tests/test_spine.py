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


# ---------------------------------------------------------------------------
# spine: duty_cycle
# ---------------------------------------------------------------------------
def clock(time, first_rise, duty, periods=6):
    return pulses(time, [first_rise + n * PERIOD for n in range(periods)], width=duty * PERIOD)


def test_duty_cycle_of_a_known_clock():
    time = np.arange(0.0, 1.4 * NS, 0.1 * PS)
    duty = spine.duty_cycle(time, clock(time, 30 * PS, 0.40), VDD / 2, 0.6 * NS, PERIOD, "tap1_ph0")
    assert duty == pytest.approx(0.40, abs=1e-4)


def test_duty_cycle_of_the_complement():
    time = np.arange(0.0, 1.4 * NS, 0.1 * PS)
    inverted = VDD - clock(time, 30 * PS, 0.40)
    duty = spine.duty_cycle(time, inverted, VDD / 2, 0.6 * NS, PERIOD, "tap1_ph4")
    assert duty == pytest.approx(0.60, abs=1e-4)


def test_duty_cycle_high_across_the_window_end():
    # rising edge late in the window, so its falling edge lies beyond it
    time = np.arange(0.0, 1.4 * NS, 0.1 * PS)
    duty = spine.duty_cycle(time, clock(time, 180 * PS, 0.55), VDD / 2, 0.6 * NS, PERIOD, "tap1_ph0")
    assert duty == pytest.approx(0.55, abs=1e-4)


def test_duty_cycle_rejects_a_missing_fall():
    time = np.arange(0.0, 1.4 * NS, 0.1 * PS)
    stuck = np.where(time < 0.7 * NS, 0.0, VDD)
    with pytest.raises(MeasureError, match="tap2_ph3: 0 falling"):
        spine.duty_cycle(time, stuck, VDD / 2, 0.6 * NS, PERIOD, "tap2_ph3")
    with pytest.raises(MeasureError, match="0 rising"):
        spine.duty_cycle(time, np.zeros_like(time), VDD / 2, 0.6 * NS, PERIOD, "tap2_ph3")


# ---------------------------------------------------------------------------
# spine: seed_figures and spread_figures
# ---------------------------------------------------------------------------
START = 0.6 * NS


def spine_record(seed, tap_skews=None, duties=None, buf_skews=None):
    """Ideal eight phases at the buffers and every tap, with the given skews and duties."""
    tap_skews, duties, buf_skews = tap_skews or {}, duties or {}, buf_skews or {}
    time = np.arange(0.0, 1.4 * NS, 0.1 * PS)
    data = {"time": time}
    for k in range(8):
        data[f"v(phb{k}_s{seed})"] = clock(time, k * PERIOD / 8 + buf_skews.get(k, 0.0), 0.5)
        for n in range(1, 5):
            name = f"v(tap{n}_ph{k}_s{seed})"
            rise = 40 * PS + k * PERIOD / 8 + tap_skews.get(name, 0.0)
            data[name] = clock(time, rise, duties.get(name, 0.5))
    return data


def figures_of(record, seed):
    return spine.seed_figures(record, seed, VDD / 2, START, PERIOD)


def test_seed_figures_of_ideal_phases():
    result = figures_of(spine_record(3), 3)
    assert result["tap_error"] == pytest.approx(0.0, abs=1e-3 * PS)
    assert result["buf_error"] == pytest.approx(0.0, abs=1e-3 * PS)
    assert result["drift"] == pytest.approx(0.0, abs=1e-3 * PS)
    assert len(result["duty"]) == 32 and len(result["swing"]) == 32
    np.testing.assert_allclose(result["duty"], 0.5, atol=1e-4)
    np.testing.assert_allclose(result["swing"], VDD, atol=1e-9)


def test_seed_figures_of_one_skewed_tap_and_buffer():
    record = spine_record(3, tap_skews={"v(tap3_ph5_s3)": 2 * PS}, buf_skews={1: -1 * PS},
                          duties={"v(tap4_ph2_s3)": 0.46, "v(tap1_ph7_s3)": 0.53})
    result = figures_of(record, 3)
    assert result["tap_error"] == pytest.approx(2 * PS, abs=1e-3 * PS)
    assert result["buf_error"] == pytest.approx(1 * PS, abs=1e-3 * PS)
    assert min(result["duty"]) == pytest.approx(0.46, abs=1e-4)
    assert max(result["duty"]) == pytest.approx(0.53, abs=1e-4)


def test_seed_figures_drift_of_a_moving_tap():
    record = spine_record(3)
    time = record["time"]
    rises = [40 * PS + 5 * PERIOD / 8 + n * PERIOD for n in range(6)]
    rises[4] += 0.3 * PS
    record["v(tap2_ph5_s3)"] = pulses(time, rises, width=PERIOD / 2)
    result = figures_of(record, 3)
    assert result["drift"] == pytest.approx(0.3 * PS, abs=1e-3 * PS)
    assert result["tap_error"] == pytest.approx(0.0, abs=1e-3 * PS)


def test_seed_figures_rejects_a_missing_tap():
    record = spine_record(3)
    del record["v(tap2_ph6_s3)"]
    with pytest.raises(MeasureError, match=r"seed 3: no record of v\(tap2_ph6_s3\)"):
        figures_of(record, 3)
    record = spine_record(3)
    record["v(tap2_ph6_s3)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match=r"tap2_ph6_s3\): 0 rising"):
        figures_of(record, 3)


def seed_result(tap_error, buf_error, duties, swing=VDD, drift=0.0):
    return {"tap_error": tap_error, "buf_error": buf_error, "drift": drift, "duty": list(duties),
            "swing": [swing] * len(duties)}


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_spread_figures_worst_in_both_orders(order):
    first = seed_result(3 * PS, 0.5 * PS, [0.47, 0.50], swing=0.69, drift=0.01 * PS)
    second = seed_result(1 * PS, 1.5 * PS, [0.50, 0.54], swing=0.70, drift=0.03 * PS)
    results = {0: seed_result(0.1 * PS, 0.1 * PS, [0.49, 0.51])}
    results.update({order[0]: first, order[1]: second})
    figures = spine.spread_figures(results)
    assert figures["spacing_nominal_ps"] == pytest.approx(0.1)
    assert figures["spacing_error_ps"] == pytest.approx(3.0)
    assert figures["buffer_spacing_error_ps"] == pytest.approx(1.5)
    assert figures["duty_min_pct"] == pytest.approx(47.0)
    assert figures["duty_max_pct"] == pytest.approx(54.0)
    assert figures["tap_swing_min_v"] == pytest.approx(0.69)
    assert figures["settle_drift_ps"] == pytest.approx(0.03)


def test_spread_figures_rejects_an_unsettled_spine():
    results = {0: seed_result(0.1 * PS, 0.1 * PS, [0.5]), 4: seed_result(1 * PS, 1 * PS, [0.5], drift=0.2 * PS)}
    with pytest.raises(MeasureError, match="moved 0.200 ps"):
        spine.spread_figures(results)


def test_spread_figures_rejects_no_taps():
    with pytest.raises(MeasureError):
        spine.spread_figures({0: seed_result(0.0, 0.0, [])})
    with pytest.raises(MeasureError):
        spine.spread_figures({1: seed_result(1 * PS, 1 * PS, [0.5, np.nan])})
