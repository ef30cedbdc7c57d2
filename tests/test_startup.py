# ---------------------------------------------------------------------------
# tests/test_startup.py : known-answer tests of the startup bench measurements
# ---------------------------------------------------------------------------
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from ardsample.measure import MeasureError
from benchload import NS, PS, VDD, bench, pulses

startup = bench("startup")


# ---------------------------------------------------------------------------
# startup
# ---------------------------------------------------------------------------
T90 = 19 * NS
CLOCK_START = 60 * NS


def startup_data(div8_rises, clock=True, supply=VDD, stop=startup.STOP):
    time = np.arange(0.0, stop + 2.5 * PS, 5 * PS)
    ramp_end = startup.RAMP_START + startup.RAMP
    data = {"time": time, "vdd": np.interp(time, [startup.RAMP_START, ramp_end], [0.0, supply])}
    clocks = CLOCK_START + 0.2 * NS * np.arange(400) if clock else []
    data["phb0"] = pulses(time, clocks)

    # an idle div8 drifts to mid-supply during the ramp and settles low again
    idle = np.interp(time, [startup.RAMP_START, ramp_end, 24 * NS, 26 * NS], [0.0, 0.55 * VDD, 0.55 * VDD, 0.0])
    data["div8"] = np.maximum(idle, pulses(time, div8_rises, width=0.8 * NS))
    data["ph0"] = data["phb0"]
    data["vbp"] = np.full(time.size, 0.3)
    data["kick"] = np.zeros(time.size)
    return data


FALSE_EDGES = [30 * NS, 45 * NS]
DIV8_EDGES = [62.0 * NS, 63.6 * NS, 65.2 * NS, 66.8 * NS, 68.4 * NS]


def test_clean_rises_skips_slow_crossings():
    time = np.arange(0.0, 40 * NS, 5 * PS)
    slow = np.interp(time, [20 * NS, 25 * NS, 30 * NS, 31 * NS], [0.0, VDD, VDD, 0.0])
    v = np.maximum(slow, pulses(time, [5 * NS, 12 * NS], width=1 * NS))
    np.testing.assert_allclose(startup.clean_rises(time, v, VDD), [5 * NS, 12 * NS], rtol=0, atol=0.5 * PS)


def test_clean_rises_counts_a_bounced_edge_once():
    time = np.arange(0.0, 10 * NS, 5 * PS)
    v = np.interp(time, [1 * NS, 1.05 * NS, 1.1 * NS, 1.2 * NS, 1.25 * NS],
                  [0.0, 0.3 * VDD, 0.1 * VDD, 0.1 * VDD, VDD])
    edges = startup.clean_rises(time, v, VDD)
    assert edges.size == 1
    assert edges[0] == pytest.approx((1.2 + 0.05 * 0.4 / 0.9) * NS, abs=0.01 * PS)


def test_clean_rises_rejects_a_garbled_supply():
    time = np.arange(0.0, 10 * NS, 5 * PS)
    v = pulses(time, [5 * NS])
    for vdd in (0.0, -VDD, np.nan):
        with pytest.raises(MeasureError):
            startup.clean_rises(time, v, vdd)


def test_start_time_counts_from_the_first_clock():
    elapsed, reason, free = startup.start_time(startup_data(FALSE_EDGES + DIV8_EDGES), VDD)
    assert reason is None
    assert elapsed == pytest.approx(66.8 * NS - T90, abs=1 * PS)
    assert free == 2


def test_start_time_without_a_fourth_edge():
    elapsed, reason, free = startup.start_time(startup_data(FALSE_EDGES + DIV8_EDGES[:3]), VDD)
    assert elapsed is None
    assert "3 rising div8 edges" in reason
    assert free == 2


def test_start_time_without_a_clock():
    elapsed, reason, free = startup.start_time(startup_data(FALSE_EDGES + DIV8_EDGES, clock=False), VDD)
    assert elapsed is None
    assert "no phb0 edge" in reason
    assert free == 7


def test_start_time_without_a_supply():
    elapsed, reason, _ = startup.start_time(startup_data(DIV8_EDGES, supply=0.5 * VDD), VDD)
    assert elapsed is None
    assert "supply" in reason


def test_start_time_rejects_missing_and_garbled_input():
    data = startup_data(DIV8_EDGES)
    del data["div8"]
    with pytest.raises(KeyError):
        startup.start_time(data, VDD)

    data = startup_data(DIV8_EDGES)
    data["phb0"] = data["phb0"][:-10]
    with pytest.raises(MeasureError):
        startup.start_time(data, VDD)

    # a zero vdd puts every threshold at 0 V, where no edge is ever found
    with pytest.raises(MeasureError):
        startup.start_time(startup_data(DIV8_EDGES), 0.0)


@pytest.mark.parametrize("rises, expected", [(FALSE_EDGES + DIV8_EDGES, "start_ns = 47.80"),
                                             (FALSE_EDGES + DIV8_EDGES[:3], "start_ns = 9999")])
def test_startup_bench_prints(monkeypatch, capsys, tmp_path, rises, expected):
    ctx = SimpleNamespace(vdd=VDD, temp=25.0, folder=tmp_path, include=lambda *names: "")
    data = startup_data(rises)
    monkeypatch.setattr(sys, "argv", ["startup.py"])
    monkeypatch.setattr(startup.spice, "context", lambda *args, **kwargs: ctx)
    monkeypatch.setattr(startup.spice, "run", lambda *args, **kwargs: "")
    monkeypatch.setattr(startup.measure, "read_wrdata", lambda path, names: data)
    startup.main()
    printed = capsys.readouterr().out.splitlines()
    assert expected in printed
    assert "div8_free_edges = 2" in printed


