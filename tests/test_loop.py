# ---------------------------------------------------------------------------
# tests/test_loop.py : known-answer tests of the loop bench figures
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ardsample import measure, spice
from ardsample.measure import MeasureError
from benchload import NS, PS, VDD, bench

loop = bench("loop")

PERIOD = 4 * NS
F_OUT = loop.N / PERIOD
CLOSE = 6 * NS
STEP = 2 * PS
SUPPLY_A = 2e-3


# ---------------------------------------------------------------------------
# Synthetic closed-loop record
# ---------------------------------------------------------------------------
def record(time_error, cycles=60, ratio=1.0, stop_ring=None, spur_ps=0.0):
    """Reference and output waves for a time error profile (seconds, of t).

    The output runs at ratio * N * f_ref and is late by time_error(t); stop_ring holds it
    from that time on. spur_ps adds a time modulation at the reference rate."""
    t = np.arange(0.0, CLOSE + cycles * PERIOD + PERIOD / 2, STEP)
    edge = loop.EDGE_PS * PS
    corners = [(0.0, 0.0)]
    for start in np.arange(1 * NS - edge / 2, t[-1], PERIOD):
        corners += [(start, 0.0), (start + edge, VDD), (start + PERIOD / 2, VDD),
                    (start + PERIOD / 2 + edge, 0.0)]
    reference = np.interp(t, *zip(*corners))
    late = time_error(t) + spur_ps * PS * np.sin(2 * np.pi * t / PERIOD)
    phase = ratio * F_OUT * (t - late)
    output = 0.5 * VDD * (1 + np.sin(2 * np.pi * phase))
    if stop_ring is not None:
        output = np.where(t < stop_ring, output, output[np.searchsorted(t, stop_ring)])
    return {"time": t, "ref_in": reference, "tap1_ph0": output,
            "isupply": np.full(t.size, -SUPPLY_A), "vp_p": np.zeros(t.size), "vp_n": np.zeros(t.size),
            "vi": np.full(t.size, 0.35)}


def decaying(initial_ps, tau=8 * NS, wander_ps=0.0, wander_cycles=10):
    def profile(t):
        settle = initial_ps * PS * np.exp(-np.clip(t - CLOSE, 0.0, None) / tau)
        return settle + wander_ps * PS * np.sin(2 * np.pi * t / (wander_cycles * PERIOD))
    return profile


def reference_edges(t):
    return 1 * NS + np.arange(0, int((t[-1] - 1 * NS) / PERIOD) + 1) * PERIOD


def expected_lock_error(profile, wave):
    edges = reference_edges(wave["time"])
    edges = edges[edges > CLOSE][-(loop.LOCK_CYCLES + 1):]
    values = profile(edges)
    return float(np.max(np.abs(values - values.mean()))) / PS


# ---------------------------------------------------------------------------
# Lock, settling, spur and power
# ---------------------------------------------------------------------------
def test_locked_record_gives_its_wander_spur_and_power():
    profile = decaying(25.0, wander_ps=0.8)
    wave = record(profile, spur_ps=0.1)
    values, locked, error = loop.figures(wave, VDD, CLOSE)
    assert locked
    assert values["lock_count"] == loop.LOCK_CYCLES * loop.N
    assert values["lock_error_ps"] == pytest.approx(expected_lock_error(profile, wave), abs=0.05)
    assert values["power_mw"] == pytest.approx(VDD * SUPPLY_A * 1e3, rel=1e-3)
    assert values["f_out_ghz"] == pytest.approx(F_OUT / 1e9, rel=1e-4)

    # a time modulation of 0.1 ps at f_ref gives sidebands of theta / 2
    theta = 2 * np.pi * F_OUT * 0.1 * PS
    assert values["spur_dbc"] == pytest.approx(20 * math.log10(theta / 2), abs=1.0)


@pytest.mark.parametrize("initial", [25.0, -25.0])
def test_initial_error_keeps_its_sign(initial):
    wave = record(decaying(initial))
    values, locked, _ = loop.figures(wave, VDD, CLOSE)
    assert locked
    assert values["init_error_ps"] == pytest.approx(initial * math.exp(-3 * NS / (8 * NS)), rel=0.05)


@pytest.mark.parametrize("high, low", [(1.5, 0.5), (0.5, 1.5)])
def test_lock_error_takes_the_larger_side(high, low):
    last = reference_edges(record(lambda t: 0.0 * t)["time"])[-1]

    def profile(t):
        early = np.exp(-(((t - (last - 12 * PERIOD)) / NS) ** 2))
        late = np.exp(-(((t - (last - 5 * PERIOD)) / NS) ** 2))
        return (high * early - low * late) * PS

    wave = record(profile)
    values, locked, _ = loop.figures(wave, VDD, CLOSE)
    assert locked
    assert values["lock_error_ps"] == pytest.approx(expected_lock_error(profile, wave), abs=0.05)
    assert values["lock_error_ps"] == pytest.approx(max(high, low), abs=0.1)


def test_settling_counts_the_cycles_outside_a_picosecond():
    wave = record(decaying(25.0, tau=8 * NS))
    values, locked, _ = loop.figures(wave, VDD, CLOSE)
    # 25 ps exp(-4 k / 8) falls under 1 ps after k = 6.4 cycles, first counted edge at 8 ns
    assert locked
    assert values["settle_cycles"] == 6


def test_stopped_ring_is_not_locked():
    wave = record(decaying(25.0), stop_ring=CLOSE + 50 * PERIOD)
    values, locked, _ = loop.figures(wave, VDD, CLOSE)
    assert not locked
    assert values["lock_error_ps"] == 999.0
    assert "spur_dbc" not in values and "power_mw" not in values


def test_wrong_frequency_is_not_locked():
    wave = record(decaying(0.0), ratio=1.0 + 1.0 / (loop.N * 30))
    values, locked, trace = loop.figures(wave, VDD, CLOSE)
    assert not locked
    assert trace is not None and trace.size == values["closed_cycles"] + 1
    assert values["lock_error_ps"] == 999.0
    assert values["lock_count"] != loop.LOCK_CYCLES * loop.N


def test_late_settling_leaves_no_spur_window():
    # With equal lock and spur windows a locked record always leaves a whole spur window,
    # so the branch is driven with a spur window longer than the lock window.
    wave = record(decaying(25.0, tau=40 * NS), cycles=50)
    values, locked, _ = loop.figures(wave, VDD, CLOSE, spur_cycles=40)
    assert not locked
    assert values["lock_error_ps"] < 999.0
    assert values["settle_cycles"] > 50 - 40
    assert "spur_dbc" not in values


def test_too_few_closed_cycles_fail():
    wave = record(decaying(25.0), cycles=10)
    with pytest.raises(MeasureError, match="after closure"):
        loop.figures(wave, VDD, CLOSE)


def test_garbled_record_fails():
    wave = record(decaying(25.0))
    wave["time"] = wave["time"][::-1].copy()
    with pytest.raises(MeasureError):
        loop.figures(wave, VDD, CLOSE)
    with pytest.raises(KeyError):
        loop.figures({"time": wave["time"]}, VDD, CLOSE)


# ---------------------------------------------------------------------------
# Settled index
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("error, index", [([5.0, 2.0, 0.5, -0.4, 0.2], 2), ([0.1, 0.2], 0),
                                          ([0.1, -3.0, 0.2, 0.1], 2), ([0.1, 0.2, 1.01], 3), ([0.1, 1.0], 0)])
def test_settled_index(error, index):
    assert loop.settled_index(error) == index


def test_settled_index_rejects_empty():
    with pytest.raises(MeasureError):
        loop.settled_index([])


# ---------------------------------------------------------------------------
# Closure timing
# ---------------------------------------------------------------------------
def test_reference_delay_puts_the_sample_after_the_crossing():
    period, gate = 1 / F_OUT, 30 * PS
    delay = loop.reference_delay(1.0 * NS, period, gate)
    width = PERIOD / 2 - loop.EDGE_PS * PS
    fall = delay * NS + loop.EDGE_PS * PS + width + 0.5 * loop.EDGE_PS * PS
    while fall < loop.FIRST_FALL_NS[0] * NS:
        fall += PERIOD
    phase = ((fall + gate - 1.0 * NS) % period) / PS
    assert phase == pytest.approx(loop.INIT_ERROR_PS, abs=0.01)


def test_source_conditions_start_vdd_and_codes_at_their_levels():
    lines = loop.source_conditions(VDD, {"coarse0": 1, "fine5": 0})
    assert ".ic v(vdd)=0.7" in lines
    assert ".ic v(coarse0)=0.7" in lines and ".ic v(coarse0_src)=0.7" in lines
    assert ".ic v(fine5)=0" in lines


# ---------------------------------------------------------------------------
# Saved state
# ---------------------------------------------------------------------------
RAW = """Title: * state
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xcore.vbp)\tvoltage
\t2\tv(n.xcore.xbias.nn_a#t)\tvoltage
\t3\ti(vsupply)\tcurrent
Values:
 0\t1.0e-9
\t0.25
\t0.0
\t-1e-3

 1\t2.0e-9
\t0.21
\t0.0
\t-2e-3

"""


def test_read_last_point(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    state = spice.read_last_point(path)
    assert state["time"] == 2e-9
    assert state["xcore.vbp"] == 0.21
    assert "vsupply" not in state and "i(vsupply)" not in state
    lines = spice.initial_conditions(state, "xcore.")
    assert lines == [".ic v(xcore.vbp)=0.21"]


@pytest.mark.parametrize("old, new", [("No. Points: 2", "No. Points: 3"), ("\t0.21", "\tabc"),
                                      ("Values:", "Valuez:")])
def test_read_last_point_rejects_garbled(tmp_path, old, new):
    path = tmp_path / "state.raw"
    path.write_text(RAW.replace(old, new))
    with pytest.raises(spice.SimulationError):
        spice.read_last_point(path)


def test_read_last_point_rejects_missing(tmp_path):
    with pytest.raises(spice.SimulationError, match="does not exist"):
        spice.read_last_point(tmp_path / "none.raw")


def test_initial_conditions_need_a_node():
    with pytest.raises(spice.SimulationError):
        spice.initial_conditions({"time": 0.0, "vdd": 0.7}, "xcore.")


# ---------------------------------------------------------------------------
# Closure run
# ---------------------------------------------------------------------------

def test_closure_kick_read_after_the_first_pulse():
    wave = record(decaying(0.0), cycles=3)
    t = wave["time"]
    # vi steps by +4 mV during the first low half of the reference after closure
    first_fall = measure.crossings(t, wave["ref_in"], 0.5 * VDD, "fall")
    first_fall = first_fall[first_fall > CLOSE][0]
    pulse = t > first_fall + 0.5 * NS
    wave["vi"] = 0.35 + np.where(pulse, 0.004, 0.0)
    wave["vcp_p"] = 0.70 - np.where(pulse, 0.030, 0.0)
    wave["vcp_n"] = 0.70 - np.where(pulse, 0.020, 0.0)
    kick, pumped = loop.closure_kick(wave, VDD, CLOSE, 0.35)
    assert kick == pytest.approx(0.004, abs=1e-9)
    assert pumped == pytest.approx(0.675, abs=1e-9)
    wave["vi"] = 0.35 - np.where(pulse, 0.002, 0.0)
    assert loop.closure_kick(wave, VDD, CLOSE, 0.35)[0] == pytest.approx(-0.002, abs=1e-9)


def test_closure_kick_needs_a_whole_pulse():
    wave = record(decaying(0.0), cycles=3)
    t = wave["time"]
    first_fall = measure.crossings(t, wave["ref_in"], 0.5 * VDD, "fall")
    first_fall = first_fall[first_fall > CLOSE][0]
    wave["vcp_p"] = wave["vcp_n"] = np.full(t.size, 0.7)
    short = {name: values[t < first_fall + 1 * NS] for name, values in wave.items()}
    with pytest.raises(loop.BenchError, match="ends before"):
        loop.closure_kick(short, VDD, CLOSE, 0.35)
    early = {name: values[t < CLOSE] for name, values in wave.items()}
    with pytest.raises(loop.BenchError, match="no reference fall"):
        loop.closure_kick(early, VDD, CLOSE, 0.35)
