# ---------------------------------------------------------------------------
# tests/test_spine.py : known-answer tests of the spine bench measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from ardsample import spice
from ardsample.measure import MeasureError
from benchload import GHZ, NS, PS, VDD, bench, pulses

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


def test_first_edge_and_edge_near_find_the_one_edge():
    time = np.arange(0.0, 2 * NS, 1 * PS)
    v = pulses(time, [0.47 * NS, 0.67 * NS, 0.87 * NS], width=0.1 * NS)
    assert spine.first_edge(time, v, VDD / 2, 0.6 * NS, PERIOD, "tap1_ph0") == pytest.approx(0.67 * NS, abs=0.01 * PS)
    assert spine.first_edge(time, v, VDD / 2, 0.6 * NS, PERIOD, "tap1_ph0", "fall") == \
        pytest.approx(0.77 * NS, abs=0.01 * PS)
    assert spine.edge_near(time, v, VDD / 2, 0.85 * NS, PERIOD, "tap1_ph0") == pytest.approx(0.87 * NS, abs=0.01 * PS)
    assert spine.edge_near(time, v, VDD / 2, 0.60 * NS, PERIOD, "tap1_ph0", "fall") == \
        pytest.approx(0.57 * NS, abs=0.01 * PS)


def test_edge_near_rejects_none_or_two():
    time = np.arange(0.0, 2 * NS, 1 * PS)
    v = pulses(time, [0.47 * NS, 0.50 * NS, 0.87 * NS], width=0.01 * NS)
    with pytest.raises(MeasureError, match="tap1_ph0: 2 rising"):
        spine.edge_near(time, v, VDD / 2, 0.48 * NS, PERIOD, "tap1_ph0")
    with pytest.raises(MeasureError, match="0 falling"):
        spine.edge_near(time, v, VDD / 2, 0.70 * NS, PERIOD, "tap1_ph0", "fall")
    with pytest.raises(MeasureError, match="no rising edge"):
        spine.first_edge(time, v, VDD / 2, 1.0 * NS, PERIOD, "tap1_ph0")
    with pytest.raises(MeasureError):
        spine.edge_near(time, v, np.nan, 0.48 * NS, PERIOD, "tap1_ph0")


# ---------------------------------------------------------------------------
# spine: duty_cycle
# ---------------------------------------------------------------------------
def clock(time, first_rise, duty, periods=8):
    return pulses(time, [first_rise + n * PERIOD for n in range(periods)], width=duty * PERIOD)


def test_duty_cycle_of_a_known_clock():
    time = np.arange(0.0, 1.4 * NS, 0.1 * PS)
    duty = spine.duty_cycle(time, clock(time, 30 * PS, 0.40), VDD / 2, 630 * PS, PERIOD, "tap1_ph0")
    assert duty == pytest.approx(0.40, abs=1e-4)


def test_duty_cycle_of_the_complement():
    time = np.arange(0.0, 1.4 * NS, 0.1 * PS)
    inverted = VDD - clock(time, 30 * PS, 0.40)
    duty = spine.duty_cycle(time, inverted, VDD / 2, 710 * PS, PERIOD, "tap1_ph4")
    assert duty == pytest.approx(0.60, abs=1e-4)


def test_duty_cycle_rejects_a_missing_fall():
    time = np.arange(0.0, 1.4 * NS, 0.1 * PS)
    stuck = np.where(time < 0.7 * NS, 0.0, VDD)
    with pytest.raises(MeasureError, match="tap2_ph3: 0 falling"):
        spine.duty_cycle(time, stuck, VDD / 2, 0.7 * NS, PERIOD, "tap2_ph3")


# ---------------------------------------------------------------------------
# spine: reference_edges, seed_figures and spread_figures
# ---------------------------------------------------------------------------
START = 0.6 * NS
TAP_DELAY = 40 * PS


def spine_record(seeds, tap_skews=None, duties=None, buf_skews=None, fall_skews=None):
    """Ideal eight phases at the buffers and every tap of each seed, with the given skews and
    duties, keyed by probe name. A fall skew moves only the falling edge."""
    tap_skews, duties = tap_skews or {}, duties or {}
    buf_skews, fall_skews = buf_skews or {}, fall_skews or {}
    time = np.arange(0.0, 1.6 * NS, 0.1 * PS)
    data = {"time": time}
    for seed in seeds:
        for k in range(8):
            name = f"v(phb{k}_s{seed})"
            rise = k * PERIOD / 8 + buf_skews.get(name, 0.0)
            data[name] = clock(time, rise, duties.get(name, 0.5) + fall_skews.get(name, 0.0) / PERIOD)
            for n in range(1, 5):
                name = f"v(tap{n}_ph{k}_s{seed})"
                rise = TAP_DELAY + k * PERIOD / 8 + tap_skews.get(name, 0.0)
                width = duties.get(name, 0.5) + (fall_skews.get(name, 0.0) - tap_skews.get(name, 0.0)) / PERIOD
                data[name] = clock(time, rise, width)
    return data


def figures_of(record, seed):
    references = spine.reference_edges(record, VDD / 2, START, PERIOD)
    return spine.seed_figures(record, seed, VDD / 2, references, PERIOD)


def test_reference_edges_lie_a_quarter_period_on():
    references = spine.reference_edges(spine_record([0]), VDD / 2, START, PERIOD)
    assert len(references) == 2 * 8 * 5
    for time in references.values():
        assert START + PERIOD / 4 - 0.01 * PS <= time <= START + 5 * PERIOD / 4
    assert references["phb3", "rise"] == pytest.approx(3 * PERIOD + 3 * PERIOD / 8, abs=0.01 * PS)
    assert references["tap2_ph1", "fall"] == pytest.approx(3 * PERIOD + TAP_DELAY + PERIOD / 8 + PERIOD / 2,
                                                           abs=0.01 * PS)


def test_seed_figures_of_ideal_phases():
    result = figures_of(spine_record([0, 3]), 3)
    assert max(result["tap"].values()) == pytest.approx(0.0, abs=1e-3 * PS)
    assert max(result["buf"].values()) == pytest.approx(0.0, abs=1e-3 * PS)
    assert result["drift"] == pytest.approx(0.0, abs=1e-3 * PS)
    assert len(result["swing"]) == 32 and sorted(result["duty"]) == [1, 2, 3, 4]
    np.testing.assert_allclose([d for n in result["duty"] for d in result["duty"][n]], 0.5, atol=1e-4)
    np.testing.assert_allclose(result["buf_duty"], 0.5, atol=1e-4)
    np.testing.assert_allclose(result["swing"], VDD, atol=1e-9)


def test_seed_figures_of_one_skewed_tap_and_buffer():
    record = spine_record([0, 3], tap_skews={"v(tap3_ph5_s3)": 2 * PS}, buf_skews={"v(phb1_s3)": -1 * PS},
                          duties={"v(tap4_ph2_s3)": 0.46, "v(tap1_ph7_s3)": 0.53, "v(phb6_s3)": 0.49})
    result = figures_of(record, 3)
    assert result["tap"][3, "rise"] == pytest.approx(2 * PS, abs=1e-3 * PS)
    assert result["tap"][3, "fall"] == pytest.approx(0.0, abs=1e-3 * PS)
    assert result["tap"][1, "rise"] == pytest.approx(0.0, abs=1e-3 * PS)
    assert result["buf"]["rise"] == pytest.approx(1 * PS, abs=1e-3 * PS)
    assert min(result["duty"][4]) == pytest.approx(0.46, abs=1e-4)
    assert max(result["duty"][1]) == pytest.approx(0.53, abs=1e-4)
    assert min(result["buf_duty"]) == pytest.approx(0.49, abs=1e-4)


def test_seed_figures_of_a_late_falling_edge():
    record = spine_record([0, 3], fall_skews={"v(tap2_ph6_s3)": 1.5 * PS})
    result = figures_of(record, 3)
    assert result["tap"][2, "fall"] == pytest.approx(1.5 * PS, abs=1e-3 * PS)
    assert result["tap"][2, "rise"] == pytest.approx(0.0, abs=1e-3 * PS)
    assert max(result["duty"][2]) == pytest.approx(0.5 + 1.5 * PS / PERIOD, abs=1e-4)


def test_seed_figures_drift_of_a_moving_tap():
    record = spine_record([0, 3])
    time = record["time"]
    rises = [TAP_DELAY + 5 * PERIOD / 8 + n * PERIOD for n in range(8)]
    # the measured edge is in period 3 and the next one moves
    rises[4] += 0.3 * PS
    record["v(tap2_ph5_s3)"] = pulses(time, rises, width=PERIOD / 2)
    result = figures_of(record, 3)
    assert result["drift"] == pytest.approx(0.3 * PS, abs=1e-3 * PS)


def test_seed_figures_rejects_a_missing_or_dead_tap():
    record = spine_record([0, 3])
    del record["v(tap2_ph6_s3)"]
    with pytest.raises(MeasureError, match=r"seed 3: no record of v\(tap2_ph6_s3\)"):
        figures_of(record, 3)
    record = spine_record([0, 3])
    record["v(tap2_ph6_s3)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match=r"tap2_ph6_s3\): 0 rising"):
        figures_of(record, 3)
    record = spine_record([0, 3])
    del record["v(phb2_s0)"]
    with pytest.raises(MeasureError, match=r"seed 0: no record of v\(phb2_s0\)"):
        figures_of(record, 3)


def seed_result(taps, bufs, duties, swing=VDD, drift=0.0, buf_duty=0.5):
    """taps maps (tap, edge) to a spacing error, any pair left out being zero."""
    return {"tap": {(n, e): taps.get((n, e), 0.0) for n in range(1, 5) for e in ("rise", "fall")},
            "buf": {"rise": bufs[0], "fall": bufs[1]}, "drift": drift,
            "duty": {n: list(duties) for n in range(1, 5)}, "buf_duty": [buf_duty] * 8,
            "swing": [swing] * 32}


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_spread_figures_worst_in_both_orders(order):
    first = seed_result({(2, "rise"): 3 * PS, (4, "fall"): 1 * PS}, (0.5 * PS, 0.2 * PS), [0.47, 0.50],
                        swing=0.69, drift=0.01 * PS, buf_duty=0.48)
    second = seed_result({(1, "fall"): 2 * PS, (4, "rise"): 0.5 * PS}, (0.1 * PS, 1.5 * PS), [0.50, 0.54],
                         swing=0.70, drift=0.03 * PS, buf_duty=0.51)
    results = {0: seed_result({(3, "rise"): 0.1 * PS}, (0.1 * PS, 0.1 * PS), [0.49, 0.51])}
    results.update({order[0]: first, order[1]: second})
    figures = spine.spread_figures(results)
    assert figures["spacing_nominal_ps"] == pytest.approx(0.1)
    assert figures["spacing_error_ps"] == pytest.approx(3.0)
    assert figures["spacing_rise_ps"] == pytest.approx(3.0)
    assert figures["spacing_fall_ps"] == pytest.approx(2.0)
    assert figures["spacing_tap1_ps"] == pytest.approx(2.0)
    assert figures["spacing_tap2_ps"] == pytest.approx(3.0)
    assert figures["spacing_tap3_ps"] == pytest.approx(0.0)
    assert figures["spacing_tap4_ps"] == pytest.approx(1.0)
    assert figures["buffer_spacing_error_ps"] == pytest.approx(1.5)
    assert figures["duty_min_pct"] == pytest.approx(47.0)
    assert figures["duty_max_pct"] == pytest.approx(54.0)
    assert figures["duty_tap3_min_pct"] == pytest.approx(47.0)
    assert figures["buffer_duty_min_pct"] == pytest.approx(48.0)
    assert figures["buffer_duty_max_pct"] == pytest.approx(51.0)
    assert figures["tap_swing_min_v"] == pytest.approx(0.69)
    assert figures["settle_drift_ps"] == pytest.approx(0.03)


def test_spread_figures_rejects_an_unsettled_spine():
    results = {0: seed_result({}, (0.0, 0.0), [0.5]), 4: seed_result({}, (0.0, 0.0), [0.5], drift=0.2 * PS)}
    with pytest.raises(MeasureError, match="moved 0.200 ps"):
        spine.spread_figures(results)


def test_spread_figures_rejects_missing_seeds_taps_or_edges():
    with pytest.raises(MeasureError, match="no mismatch seed"):
        spine.spread_figures({0: seed_result({}, (0.0, 0.0), [0.5])})
    broken = seed_result({}, (0.0, 0.0), [0.5])
    del broken["tap"][3, "fall"]
    with pytest.raises(MeasureError, match="lacks a tap or an edge"):
        spine.spread_figures({0: seed_result({}, (0.0, 0.0), [0.5]), 1: broken})
    with pytest.raises(MeasureError):
        spine.spread_figures({1: seed_result({}, (1 * PS, 1 * PS), [0.5, np.nan])})


# ---------------------------------------------------------------------------
# spine: ring_period and pooled_frequency
# ---------------------------------------------------------------------------
def ring_record(freq, names, start=0.0, stop=3 * NS):
    time = np.arange(start, stop, 0.5 * PS)
    period = 1 / freq
    data = {"time": time}
    for k, name in enumerate(names):
        rises = np.arange(k * period / 8, stop + period, period)
        data[name] = pulses(time, rises, width=period / 2, high=0.34)
    return data


def test_ring_period_of_a_known_ring():
    data = ring_record(4.8 * GHZ, [f"v(ph{k}_s0)" for k in range(8)])
    period = spine.ring_period(data, 0.17, 1 * NS, 2 * NS)
    assert period == pytest.approx(1 / (4.8 * GHZ), rel=1e-5)


def test_ring_period_rejects_a_missing_or_stopped_phase():
    data = ring_record(4.8 * GHZ, [f"v(ph{k}_s0)" for k in range(8)])
    del data["v(ph5_s0)"]
    with pytest.raises(MeasureError, match=r"v\(ph5_s0\)"):
        spine.ring_period(data, 0.17, 1 * NS, 2 * NS)
    data = ring_record(4.8 * GHZ, [f"v(ph{k}_s0)" for k in range(8)])
    with pytest.raises(MeasureError, match="ring periods"):
        spine.ring_period(data, 0.17, 1 * NS, 1.1 * NS)


def test_pooled_frequency_in_a_short_window():
    data = ring_record(2.9 * GHZ, [f"ph{k}" for k in range(8)])
    # less than two periods of each phase in the window
    assert spine.pooled_frequency(data, 1 * NS, 1.5 * NS, 0.17) == pytest.approx(2.9 * GHZ, rel=2e-3)
    data = ring_record(5.2 * GHZ, [f"ph{k}" for k in range(8)])
    assert spine.pooled_frequency(data, 1 * NS, 1.45 * NS, 0.17) == pytest.approx(5.2 * GHZ, rel=2e-3)


def test_pooled_frequency_rejects_a_dead_ring_or_missing_phase():
    data = ring_record(5 * GHZ, [f"ph{k}" for k in range(8)])
    with pytest.raises(spine.BenchError, match="rising ring edges"):
        spine.pooled_frequency(data, 1 * NS, 1.05 * NS, 0.17)
    del data["ph3"]
    with pytest.raises(spine.BenchError, match="no record of ph3"):
        spine.pooled_frequency(data, 1 * NS, 1.5 * NS, 0.17)


# ---------------------------------------------------------------------------
# spine: code search
# ---------------------------------------------------------------------------
BANDS = [0, 3, 6, 9, 12]


def band_freqs(f0, step):
    return [f0 * (1 - step) ** band for band in BANDS]


def test_nearest_band_between_swept_bands():
    # 6.0 GHz at band 0 falling 2.4 % a band reaches 5.0 GHz near band 7.5
    freqs = band_freqs(6.0 * GHZ, 0.024)
    assert spine.nearest_band(BANDS, freqs, 5.0 * GHZ) == round(np.log(5 / 6) / np.log(1 - 0.024))
    assert spine.nearest_band(BANDS, freqs, 5.95 * GHZ) == 0


def test_nearest_band_beyond_the_range_gives_an_end():
    freqs = band_freqs(4.6 * GHZ, 0.024)
    assert spine.nearest_band(BANDS, freqs, 5.0 * GHZ) == 0
    assert spine.nearest_band(BANDS, freqs, 2.0 * GHZ) == 12


@pytest.mark.parametrize("bands, freqs", [
    ([0, 3], [5 * GHZ]),
    ([0, 3, 6], [5 * GHZ, 5.1 * GHZ, 4 * GHZ]),
    ([3, 0, 6], [5 * GHZ, 4.5 * GHZ, 4 * GHZ]),
    ([0, 3, 6], [5 * GHZ, np.nan, 4 * GHZ]),
    ([0, 3, 6], [5 * GHZ, -1.0, -2.0]),
])
def test_nearest_band_rejects_a_garbled_sweep(bands, freqs):
    with pytest.raises(spine.BenchError):
        spine.nearest_band(bands, freqs, 5 * GHZ)


def test_fine_code_of_a_known_span():
    # 0.14 % a code from 4.8 GHz
    freqs = [4.8 * GHZ * 1.0014 ** code for code in (0, 32, 63)]
    expected = round(np.log(5.0 / 4.8) / np.log(1.0014))
    assert spine.fine_code(*freqs, 5.0 * GHZ) == expected
    assert spine.fine_code(*freqs, 4.5 * GHZ) == 0
    assert spine.fine_code(*freqs, 5.5 * GHZ) == 63


@pytest.mark.parametrize("freqs", [(5.1 * GHZ, 5.0 * GHZ, 4.9 * GHZ), (4.9 * GHZ, 5.0 * GHZ, 5.0 * GHZ),
                                   (4.9 * GHZ, np.nan, 5.1 * GHZ), (0.0, 5.0 * GHZ, 5.1 * GHZ)])
def test_fine_code_rejects_a_garbled_span(freqs):
    with pytest.raises(spine.BenchError):
        spine.fine_code(*freqs, 5.0 * GHZ)


# ---------------------------------------------------------------------------
# spine: segment_loads and seed_conditions
# ---------------------------------------------------------------------------
def test_segment_loads_of_the_spine():
    loads = spine.segment_loads(spice.ROOT.joinpath("cells/spine.sp").read_text())
    assert loads == {"segment_r_ohm": pytest.approx(100.0), "segment_c_ff": pytest.approx(20.0),
                     "tap_c_ff": pytest.approx(2.0)}


def test_segment_loads_reject_an_unequal_or_garbled_segment():
    text = spice.ROOT.joinpath("cells/spine.sp").read_text()
    with pytest.raises(spine.BenchError, match="unequal segment_c_ff"):
        spine.segment_loads(text.replace("Cwf3_5    tap3_ph1  vss       {10f*cfac}",
                                         "Cwf3_5    tap3_ph1  vss       {12f*cfac}"))
    with pytest.raises(spine.BenchError, match="31 segments"):
        spine.segment_loads(text.replace("Ctap2_6 ", "* Ctap2_6 "))
    with pytest.raises(spine.BenchError, match="not a number"):
        spine.segment_loads(text.replace("Rw4_1     drive4_1  tap4_ph1  {100*rfac}",
                                         "Rw4_1     drive4_1  tap4_ph1  100"))


def test_seed_conditions_copy_the_nominal_state():
    state = {"time": 5e-9, "ph3_s0": 0.12, "xvco_s0.vr": 0.336, "xpb1_s0.mid": 0.4,
             "xspine_s0.drive2_3": 0.7, "vbp": 0.41, "vdd": 0.7, "n.xpb1_s0.np_a#t": 0.2}
    lines = spine.seed_conditions(state, [0, 7])
    assert ".ic v(ph3_s7)=0.12" in lines and ".ic v(ph3_s0)=0.12" in lines
    assert ".ic v(xvco_s7.vr)=0.336" in lines
    assert ".ic v(xpb1_s7.mid)=0.4" in lines
    assert ".ic v(xspine_s7.drive2_3)=0.7" in lines
    assert lines.count(".ic v(vbp)=0.41") == 1
    assert not any("vdd)" in line or "#" in line for line in lines)


def test_seed_conditions_reject_a_state_without_the_ring():
    with pytest.raises(spine.BenchError, match="no ring_vco net"):
        spine.seed_conditions({"time": 1e-9, "vbp": 0.4}, [0, 1])
