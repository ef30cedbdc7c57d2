# ---------------------------------------------------------------------------
# tests/test_startup.py : known-answer tests of the startup bench measurements
# ---------------------------------------------------------------------------
import re
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from ardsample.measure import MeasureError
from benchload import NS, PS, VDD, bench, pulses

startup = bench("startup")


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
T90 = 19 * NS
RING_START = 62 * NS
RING_HALF = 0.1 * NS
FALSE_EDGES = [30 * NS, 45 * NS]
DIV8_EDGES = [62.5 * NS, 64.1 * NS, 65.7 * NS, 67.3 * NS, 68.9 * NS]


def record(div8_rises, clocks=None, supply=VDD, stop=startup.LIMIT):
    time = np.arange(0.0, stop + 2.5 * PS, 5 * PS)
    ramp_end = startup.RAMP_START + startup.RAMP
    data = {"time": time, "vdd": np.interp(time, [startup.RAMP_START, ramp_end], [0.0, supply])}
    if clocks is None:
        clocks = RING_START + 2 * RING_HALF * np.arange(400)
    data["phb0"] = pulses(time, clocks, width=RING_HALF)
    data["ph0"] = 0.5 * data["phb0"]

    # an idle div8 drifts to mid-supply during the ramp and settles low again
    idle = np.interp(time, [startup.RAMP_START, ramp_end, 24 * NS, 26 * NS], [0.0, 0.55 * VDD, 0.55 * VDD, 0.0])
    data["div8"] = np.maximum(idle, pulses(time, div8_rises, width=0.8 * NS))
    data["vbp"] = np.full(time.size, 0.3)
    data["kick"] = np.interp(time, [startup.RAMP_START, ramp_end, startup.KICK_OFF, startup.KICK_OFF + 20 * PS],
                             [0.0, VDD, VDD, 0.0])
    return data


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------
def test_clean_edges_skip_slow_crossings():
    time = np.arange(0.0, 40 * NS, 5 * PS)
    slow = np.interp(time, [20 * NS, 25 * NS, 30 * NS, 35 * NS], [0.0, VDD, VDD, 0.0])
    v = np.maximum(slow, pulses(time, [5 * NS, 12 * NS], width=1 * NS))
    np.testing.assert_allclose(startup.clean_edges(time, v, VDD, "rise"), [5 * NS, 12 * NS], rtol=0, atol=0.5 * PS)
    np.testing.assert_allclose(startup.clean_edges(time, v, VDD, "fall"), [6 * NS, 13 * NS], rtol=0, atol=0.5 * PS)


def test_clean_rises_count_a_bounced_edge_once():
    time = np.arange(0.0, 10 * NS, 5 * PS)
    v = np.interp(time, [1 * NS, 1.05 * NS, 1.1 * NS, 1.2 * NS, 1.25 * NS],
                  [0.0, 0.3 * VDD, 0.1 * VDD, 0.1 * VDD, VDD])
    edges = startup.clean_rises(time, v, VDD)
    assert edges.size == 1
    assert edges[0] == pytest.approx((1.2 + 0.05 * 0.4 / 0.9) * NS, abs=0.01 * PS)


def test_clean_edges_reject_a_garbled_supply():
    time = np.arange(0.0, 10 * NS, 5 * PS)
    v = pulses(time, [5 * NS])
    for vdd in (0.0, -VDD, np.nan):
        with pytest.raises(MeasureError):
            startup.clean_edges(time, v, vdd)


# ---------------------------------------------------------------------------
# Ring start and free div8 edges
# ---------------------------------------------------------------------------
def test_ring_start_is_the_first_phb0_edge_after_the_kick():
    assert startup.ring_start(record(DIV8_EDGES), VDD) == pytest.approx(RING_START, abs=0.5 * PS)


def test_ring_start_takes_the_earlier_edge_in_both_orders():
    # phb0 falling first, then rising first, 30 ps apart
    data = record(DIV8_EDGES)
    data["phb0"] = VDD - pulses(data["time"], RING_START + 2 * RING_HALF * np.arange(400), width=RING_HALF)
    assert startup.ring_start(data, VDD) == pytest.approx(RING_START, abs=0.5 * PS)
    data = record(DIV8_EDGES, clocks=RING_START + 30 * PS + 2 * RING_HALF * np.arange(400))
    assert startup.ring_start(data, VDD) == pytest.approx(RING_START + 30 * PS, abs=0.5 * PS)


def test_ring_start_skips_a_lone_step_and_edges_under_the_kick():
    data = record(DIV8_EDGES)
    time = data["time"]
    step = np.interp(time, [61.5 * NS, 61.52 * NS, 70 * NS, 70.02 * NS], [0.0, VDD, VDD, 0.0])
    data["phb0"] = np.maximum(step, pulses(time, 75 * NS + 2 * RING_HALF * np.arange(100), width=RING_HALF))
    data["phb0"] += pulses(time, [40 * NS, 40.2 * NS], width=RING_HALF)
    assert startup.ring_start(data, VDD) == pytest.approx(75 * NS, abs=0.5 * PS)


def test_ring_start_without_a_ring_or_a_kick():
    assert startup.ring_start(record(DIV8_EDGES, clocks=[]), VDD) is None
    data = record(DIV8_EDGES)
    data["kick"] = np.zeros(data["time"].size)
    with pytest.raises(MeasureError, match="kick"):
        startup.ring_start(data, VDD)


def test_free_edges_of_a_quiet_record():
    data = record(DIV8_EDGES)
    assert startup.free_edges(data, VDD, startup.ring_start(data, VDD)) == 0


def test_free_edges_count_rises_and_falls():
    burst = list(40 * NS + 0.32 * NS * np.arange(10))
    data = record(FALSE_EDGES + DIV8_EDGES)
    data["div8"] = np.maximum(data["div8"], pulses(data["time"], burst, width=0.16 * NS))
    assert startup.free_edges(data, VDD, startup.ring_start(data, VDD)) == 24
    assert startup.free_edges(data, VDD, None) == 34


def test_free_edges_at_the_boundary():
    # an edge exactly on the ring's first edge is not free, one a picosecond before is
    before = record([RING_START - 1 * PS] + DIV8_EDGES[1:])
    assert startup.free_edges(before, VDD, startup.ring_start(before, VDD)) == 1
    on = record([RING_START] + DIV8_EDGES[1:])
    start = startup.ring_start(on, VDD)
    assert startup.clean_rises(on["time"], on["div8"], VDD)[0] == start
    assert startup.free_edges(on, VDD, start) == 0


# ---------------------------------------------------------------------------
# Start time
# ---------------------------------------------------------------------------
def test_start_time_counts_from_the_ring_start():
    elapsed, reason, free = startup.start_time(record(FALSE_EDGES + DIV8_EDGES), VDD)
    assert reason is None
    assert elapsed == pytest.approx(DIV8_EDGES[3] - T90, abs=1 * PS)
    assert free == 4


def test_start_time_without_a_fourth_edge():
    elapsed, reason, free = startup.start_time(record(FALSE_EDGES + DIV8_EDGES[:3]), VDD)
    assert elapsed is None
    assert "3 rising div8 edges" in reason
    assert free == 4


def test_start_time_without_a_ring():
    elapsed, reason, free = startup.start_time(record(FALSE_EDGES + DIV8_EDGES, clocks=[]), VDD)
    assert elapsed is None
    assert "no ring edge" in reason
    assert free == 14


def test_start_time_without_a_supply():
    elapsed, reason, _ = startup.start_time(record(DIV8_EDGES, supply=0.5 * VDD), VDD)
    assert elapsed is None
    assert "supply" in reason


@pytest.mark.parametrize("name", ["div8", "ph0", "phb0", "kick", "time"])
def test_start_time_rejects_a_missing_vector(name):
    data = record(DIV8_EDGES)
    del data[name]
    with pytest.raises(MeasureError, match=f"no {name} vector"):
        startup.start_time(data, VDD)


def test_start_time_rejects_garbled_input():
    data = record(DIV8_EDGES)
    data["phb0"] = data["phb0"][:-10]
    with pytest.raises(MeasureError):
        startup.start_time(data, VDD)

    data = record(DIV8_EDGES)
    data["div8"][100] = np.nan
    with pytest.raises(MeasureError):
        startup.start_time(data, VDD)

    with pytest.raises(MeasureError):
        startup.start_time(record(DIV8_EDGES), 0.0)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def test_deck_stops_at_the_fourth_div8_rise():
    text = startup.deck(SimpleNamespace(vdd=VDD, corner="tt", include=lambda *names: ""), "startup.txt")
    control = text[text.index(".control"):]
    conditions = re.findall(r"stop when (.+)", control)
    assert conditions[0] == f"time > {startup.KICK_OFF:.4e}"
    assert conditions[1:] == ["v(phb0) < 0.14", "v(phb0) > 0.56"] + ["v(div8) < 0.14", "v(div8) > 0.56"] * 4
    assert control.count("resume") == 10
    assert control.count("if now lt 1.999980e-07") == 10
    assert ".tran 4.000e-12 2.0000e-07 0 4.000e-12" in text
    assert control.index("wrdata") > control.rindex("resume")
    assert "method" not in text


@pytest.mark.parametrize("corner, step", [("tt", "4.000e-12"), ("ss", "4.000e-12"), ("ff", "3.500e-12")])
def test_deck_step_by_corner(corner, step):
    text = startup.deck(SimpleNamespace(vdd=VDD, corner=corner, include=lambda *names: ""), "startup.txt")
    assert f".tran {step} 2.0000e-07 0 {step}" in text


# ---------------------------------------------------------------------------
# Bench output
# ---------------------------------------------------------------------------
def run_main(monkeypatch, tmp_path, data):
    ctx = SimpleNamespace(vdd=VDD, corner="tt", temp=25.0, folder=tmp_path, include=lambda *names: "")
    monkeypatch.setattr(sys, "argv", ["startup.py"])
    monkeypatch.setattr(startup.spice, "context", lambda *args, **kwargs: ctx)
    monkeypatch.setattr(startup.spice, "run", lambda *args, **kwargs: "")
    if data is not None:
        monkeypatch.setattr(startup.measure, "read_wrdata", lambda path, names: data)
    startup.spice.bench_entry(startup.main, (startup.spice.SimulationError, MeasureError))


def test_bench_prints_its_figures(monkeypatch, capsys, tmp_path):
    data = record(FALSE_EDGES + DIV8_EDGES, stop=DIV8_EDGES[3] + 0.5 * NS)
    run_main(monkeypatch, tmp_path, data)
    printed = capsys.readouterr().out.splitlines()
    assert "start_ns = 48.30" in printed
    assert "div8_free_edges = 4" in printed


def test_bench_without_a_start_by_the_limit_prints_a_failing_figure(monkeypatch, capsys, tmp_path):
    run_main(monkeypatch, tmp_path, record(FALSE_EDGES + DIV8_EDGES[:3]))
    captured = capsys.readouterr()
    assert "start_ns = 9999" in captured.out.splitlines()
    assert "div8_free_edges = 4" in captured.out.splitlines()
    assert "no start within 50 reference cycles (200 ns)" in captured.err


def test_bench_fails_on_a_short_run(monkeypatch, capsys, tmp_path):
    with pytest.raises(SystemExit) as exit_status:
        run_main(monkeypatch, tmp_path, record(FALSE_EDGES + DIV8_EDGES[:3], stop=120 * NS))
    assert exit_status.value.code == 1
    assert "run ended at 120.000 ns" in capsys.readouterr().err


def test_bench_fails_on_a_garbled_record(monkeypatch, capsys, tmp_path):
    (tmp_path / "startup.txt").write_text("0 0.1 0 0 0 0 0 0 0 0 0 0\n1e-12 garbled\n")
    with pytest.raises(SystemExit) as exit_status:
        run_main(monkeypatch, tmp_path, None)
    assert exit_status.value.code == 1
    assert "non-numeric" in capsys.readouterr().err
