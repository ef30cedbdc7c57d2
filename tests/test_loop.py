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


@pytest.mark.parametrize("start_ps, end_ps", [(1.0, -3.0), (-3.0, 1.0)])
def test_output_edge_drifting_across_the_reference_edge_is_still_locked(start_ps, end_ps):
    # the output edge sits start_ps after each reference edge at the lock window's start and
    # end_ps after it at its end, so it crosses the reference edge within the window
    first = reference_edges(record(lambda t: 0.0 * t)["time"])[-(loop.LOCK_CYCLES + 1)]
    window = loop.LOCK_CYCLES * PERIOD

    def profile(t):
        drift = start_ps + (end_ps - start_ps) * np.clip((t - first) / window, 0.0, 1.0)
        return 0.5 / F_OUT - drift * PS

    wave = record(profile)
    values, locked, _ = loop.figures(wave, VDD, CLOSE)
    assert values["lock_count"] == loop.LOCK_CYCLES * loop.N
    assert locked
    assert values["lock_error_ps"] == pytest.approx(abs(end_ps - start_ps) / 2, abs=0.1)


@pytest.mark.parametrize("extra", [1, -1])
def test_a_slip_next_to_the_reference_edge_is_not_locked(extra):
    # one output cycle gained or lost in the lock window, with the edges next to the reference's
    first = reference_edges(record(lambda t: 0.0 * t)["time"])[-(loop.LOCK_CYCLES + 1)]
    middle = first + loop.LOCK_CYCLES * PERIOD / 2

    def profile(t):
        slip = -extra / F_OUT * np.clip((t - middle) / (2 * PERIOD), 0.0, 1.0)
        return 0.5 / F_OUT - 1.0 * PS + slip

    wave = record(profile)
    values, locked, _ = loop.figures(wave, VDD, CLOSE)
    assert values["lock_count"] == loop.LOCK_CYCLES * loop.N + extra
    assert not locked
    assert values["lock_error_ps"] == 999.0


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
@pytest.mark.parametrize("anchor_ns", [1.0, 1.17, 2.93])
def test_reference_delay_puts_the_sample_after_the_crossing(anchor_ns):
    period, gate = 1 / F_OUT, 30 * PS
    delay = loop.reference_delay(anchor_ns * NS, period, gate)
    width = PERIOD / 2 - loop.EDGE_PS * PS
    fall = delay * NS + loop.EDGE_PS * PS + width + 0.5 * loop.EDGE_PS * PS
    while fall < loop.FIRST_FALL_NS[0] * NS:
        fall += PERIOD
    phase = ((fall + gate - anchor_ns * NS) % period) / PS
    assert phase == pytest.approx(loop.INIT_ERROR_PS, abs=0.01)

    # the reference moves by at most half a ring period from the state runs' phase
    assert abs(delay - loop.REF_DELAY_NS) * NS <= period / 2 + 0.01 * PS


def test_reference_delay_needs_a_fall_in_the_window(monkeypatch):
    monkeypatch.setattr(loop, "FIRST_FALL_NS", (loop.CLOSE_NS + 2.2, loop.CLOSE_NS + 2.3))
    with pytest.raises(loop.BenchError):
        loop.reference_delay(1.0 * NS, 1 / F_OUT, 30 * PS)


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
# Band search
# ---------------------------------------------------------------------------
def reference_wave(t):
    wave = record(decaying(0.0), cycles=int(t[-1] / PERIOD) + 1)
    return np.interp(t, wave["time"], wave["ref_in"])


@pytest.mark.parametrize("depth", [0.0, 0.01])
def test_period_frequency_reads_whole_reference_periods(depth):
    # the ring is 1 % faster in the first half of each reference period and slower in the second,
    # which a window shorter than a period would read as an offset
    t = np.arange(0.0, 10 * NS, STEP / 4)
    f = 4.51 * 1e9
    phase = f * t + f * depth * PERIOD / (2 * np.pi) * (1 - np.cos(2 * np.pi * (t - 1 * NS) / PERIOD))
    ring = 0.5 * VDD * (1 + np.sin(2 * np.pi * phase))
    value = loop.period_frequency(t, ring, 0.5 * VDD, reference_wave(t), periods=2)
    assert value == pytest.approx(f, rel=2e-6)


def test_period_frequency_needs_its_periods():
    t = np.arange(0.0, 4 * NS, STEP)
    ring = 0.5 * VDD * (1 + np.sin(2 * np.pi * 4.5e9 * t))
    with pytest.raises(MeasureError):
        loop.period_frequency(t, ring, 0.5 * VDD, reference_wave(t), periods=1)
    with pytest.raises(MeasureError):
        loop.period_frequency(t, np.full(t.size, 0.1), 0.5 * VDD, reference_wave(np.arange(0, 10 * NS, STEP)),
                              periods=1)


# ---------------------------------------------------------------------------
# vbp settling
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("rate", [2e-6, -5e-6])
def test_settling_move_reads_the_move_a_period(rate):
    # a steady ramp under the reference ripple moves every period mean by rate
    t = np.arange(0.0, 40 * NS, 10 * PS)
    vbp = 0.4 + rate * t / PERIOD + 2e-3 * np.sin(2 * np.pi * t / PERIOD)
    wave = {"time": t, "ref_in": reference_wave(t), "vbp": vbp}
    assert loop.settling_move(wave, VDD) == pytest.approx(abs(rate), rel=0.02)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_move_takes_the_largest_of_the_last_periods(sign):
    # the moves shrink by half a period, so the first of the last four is the largest
    t = np.arange(0.0, 40 * NS, 10 * PS)
    vbp = 0.4 + sign * 1e-3 * np.exp(-t / (PERIOD / math.log(2)))
    wave = {"time": t, "ref_in": reference_wave(t), "vbp": vbp}
    edges = reference_edges(t)[-5:]
    means = [1e-3 * (np.exp(-a / (PERIOD / math.log(2))) - np.exp(-b / (PERIOD / math.log(2))))
             * (PERIOD / math.log(2)) / PERIOD for a, b in zip(edges[:-1], edges[1:])]
    expected = abs(means[0] - means[1])
    assert loop.settling_move(wave, VDD) == pytest.approx(expected, rel=0.02)


def test_settling_move_needs_its_periods():
    t = np.arange(0.0, 12 * NS, 10 * PS)
    wave = {"time": t, "ref_in": reference_wave(t), "vbp": np.full(t.size, 0.4)}
    with pytest.raises(MeasureError, match="5 needed"):
        loop.settling_move(wave, VDD)
    t = np.arange(0.0, 40 * NS, 10 * PS)
    with pytest.raises(KeyError):
        loop.settling_move({"time": t, "ref_in": reference_wave(t)}, VDD)


def sampler_record(lag, opening, swing=0.3):
    """Open-loop sampler waves: the gate tracks while the reference is high, the hold node
    follows the ring lag late and keeps its value from opening before the gate's mid fall."""
    t = np.arange(0.0, loop.SEARCH_NS * NS, 0.25 * PS)
    reference = reference_wave(t)
    gate = 1.0 * reference / VDD
    period = 1 / F_OUT
    tracked = swing * np.sin(2 * np.pi * (t - lag) / period)
    fall = measure.crossings(t, gate, 0.5, "fall")
    fall = fall[fall > loop.SEARCH_FROM_NS * NS][0]
    held = np.interp(fall - opening, t, tracked)
    diff = np.where(t < fall - opening, tracked, held)
    return {"time": t, "ref_in": reference, "gate_p": gate, "vsam_p": 0.35 + diff / 2,
            "vsam_n": 0.35 - diff / 2}, period


@pytest.mark.parametrize("lag, opening", [(15 * PS, 6 * PS), (40 * PS, -4 * PS), (100 * PS, 12 * PS)])
def test_hold_timing_finds_the_crossing_and_the_opening(lag, opening):
    wave, period = sampler_record(lag, opening)
    anchor, found, offset, held = loop.hold_timing(wave, VDD)
    assert found == pytest.approx(period, rel=1e-4)
    assert ((anchor - lag + period / 2) % period - period / 2) == pytest.approx(0.0, abs=0.1 * PS)
    assert offset == pytest.approx(opening, abs=0.3 * PS)
    assert 0.0 <= held < 1.0


@pytest.mark.parametrize("order", [1, -1])
def test_sampler_opening_takes_the_run_held_nearest_mid_swing(order):
    # a sample near the peak of the swing can match the other side of the cycle
    period = 1 / F_OUT
    fall = measure.crossings(*(lambda w: (w["time"], w["gate_p"]))(sampler_record(0.0, 0.0)[0]), 0.5, "fall")
    fall = fall[fall > loop.SEARCH_FROM_NS * NS][0]
    near_peak = sampler_record(fall - 30 * PS - period / 4, 30 * PS)[0]
    near_zero = sampler_record(fall - 30 * PS, 30 * PS)[0]
    waves = [near_peak, near_zero][::order]
    assert loop.sampler_opening(waves, VDD) == pytest.approx(30 * PS, abs=0.3 * PS)
    assert loop.hold_timing(near_zero, VDD)[3] < 0.05


def test_hold_timing_fails_on_a_stopped_ring():
    wave, _ = sampler_record(15 * PS, 6 * PS)
    wave["vsam_p"] = wave["vsam_n"] + 0.01
    with pytest.raises(loop.BenchError):
        loop.hold_timing(wave, VDD)
    wave["gate_p"] = np.zeros(wave["time"].size)
    with pytest.raises((loop.BenchError, MeasureError)):
        loop.hold_timing(wave, VDD)


# ---------------------------------------------------------------------------
# Closure
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("step", [0.0015, -0.0007])
def test_release_step_stops_at_the_first_pulse(step):
    wave = record(decaying(0.0), cycles=3)
    t = wave["time"]
    first_fall = measure.crossings(t, wave["ref_in"], 0.5 * VDD, "fall")
    first_fall = first_fall[first_fall > CLOSE][0]
    released = (t > CLOSE + 0.05 * NS).astype(float)
    pumped = np.clip((t - first_fall) / NS, 0.0, 1.0)
    wave["vi"] = 0.35 + step * released + 0.004 * pumped
    assert loop.release_step(wave, VDD, CLOSE) == pytest.approx(step, abs=1e-6)


def test_release_step_needs_the_closure_and_a_fall():
    wave = record(decaying(0.0), cycles=3)
    t = wave["time"]
    early = {name: values[t < CLOSE + 0.1 * NS] for name, values in wave.items()}
    first_fall = measure.crossings(t, wave["ref_in"], 0.5 * VDD, "fall")
    first_fall = first_fall[first_fall > CLOSE][0]
    early = {name: values[t < first_fall - 0.1 * NS] for name, values in wave.items()}
    with pytest.raises(loop.BenchError, match="no reference fall"):
        loop.release_step(early, VDD, CLOSE)
    late = {name: values[t > CLOSE + 0.1 * NS] for name, values in wave.items()}
    with pytest.raises(loop.BenchError, match="does not hold"):
        loop.release_step(late, VDD, CLOSE)


# ---------------------------------------------------------------------------
# Kick size
# ---------------------------------------------------------------------------
kick = bench("loop_kick")


def kick_record(swing, vr=0.3, stop=4 * NS):
    t = np.arange(0.0, stop, 2 * PS)
    diff = swing * vr * np.sin(2 * np.pi * 5.0e9 * t)
    return t, 0.5 * vr + diff / 2, 0.5 * vr - diff / 2, np.full(t.size, vr)


@pytest.mark.parametrize("swing, broken", [(0.9, True), (0.35, True), (0.2, False), (0.0, False)])
def test_latch_broken_needs_a_differential_swing(swing, broken):
    t, ph0, ph4, vr = kick_record(swing)
    assert kick.latch_broken(t, ph0, ph4, vr, 2 * NS)[0] is broken


def test_latch_broken_needs_cycles_after_release():
    t, ph0, ph4, vr = kick_record(0.9)
    stopped = t > 2.4 * NS
    ph0, ph4 = np.where(stopped, 0.3, ph0), np.where(stopped, 0.0, ph4)
    assert kick.latch_broken(t, ph0, ph4, vr, 2 * NS)[0] is False


def test_latch_broken_fails_on_a_short_or_dead_record():
    t, ph0, ph4, vr = kick_record(0.9)
    with pytest.raises(MeasureError):
        kick.latch_broken(t, ph0, ph4, vr, t[-1] - 5 * PS)
    with pytest.raises(MeasureError):
        kick.latch_broken(t, ph0, ph4, np.zeros(t.size), 2 * NS)


def test_sized_ring_changes_every_kick_device(tmp_path):
    path = kick.sized_ring(tmp_path, 16)
    text = path.read_text()
    assert text.count("nfin=16 ") == 16 and "nfin=24 " not in text


# ---------------------------------------------------------------------------
# Held state
# ---------------------------------------------------------------------------
class HeldContext:
    vdd = VDD


class HeldCalls(list):
    """Periods of each held run, and the state each one started from."""

    def __init__(self):
        super().__init__()
        self.inputs = []
        self.codes = []


def fake_held_runs(monkeypatch, tau):
    """held_run replaced by records of vbp settling with tau from the kick on."""
    calls = HeldCalls()

    def held_run(ctx, stand_ins, state, periods, name, kick_ns=None, uic=False, codes=loop.CODES_HELD):
        t = np.arange(0.0, periods * PERIOD + 0.5 * PS, 20 * PS)
        reference = reference_wave(t)
        if name == "held_pre":
            # the uic start knocks every node it was given
            kicked = {key: value + 0.3 for key, value in state.items()}
            kicked["xcore.ph0"] = 0.1
            return kicked, {"time": t, "ref_in": reference, "vbp": np.full(t.size, 0.5)}
        calls.inputs.append(dict(state))
        calls.codes.append(codes)
        offset = sum(calls) * PERIOD
        calls.append(periods)
        vbp = 0.2 + 3e-3 * np.exp(-(t + offset) / tau) + 1e-3 * np.sin(2 * np.pi * t / PERIOD)
        return {"xcore.vbp": float(vbp[-1])}, {"time": t, "ref_in": reference, "vbp": vbp}

    monkeypatch.setattr(loop, "held_run", held_run)
    monkeypatch.setattr(loop, "defaults", lambda vdd: {})
    return calls


def test_held_state_puts_back_the_settled_bias(monkeypatch):
    calls = fake_held_runs(monkeypatch, 1 * NS)
    bias = {"xcore.vbp": 0.402, "xcore.xbias.ctat_m": 0.261}
    loop.ring_start(HeldContext(), set(), bias)
    assert calls.inputs[0] == {"xcore.vbp": 0.402, "xcore.xbias.ctat_m": 0.261, "xcore.ph0": 0.1}
    assert calls == [loop.START_PERIODS] and calls.codes == [loop.CODES_HELD]


def test_held_state_stops_once_vbp_is_settled(monkeypatch):
    # from the second period on, the means move by 5 uV and less
    calls = fake_held_runs(monkeypatch, 1 * NS)
    _, values = loop.held_state(HeldContext(), set(), {}, (12, 30))
    assert calls == [loop.HOLD_PERIODS] and calls.codes == [(12, 30)]
    assert values["vbp_move_uv"] < loop.VBP_FLOOR_V * 1e6
    assert values["hold_ns"] == pytest.approx(loop.HOLD_PERIODS * 4.0)


def test_held_state_extends_a_slow_settling(monkeypatch):
    calls = fake_held_runs(monkeypatch, 2 * NS)
    _, values = loop.held_state(HeldContext(), set(), {}, (12, 30))
    assert calls[0] == loop.HOLD_PERIODS and len(calls) >= 2 and all(part == 1 for part in calls[1:])
    assert values["vbp_move_uv"] < loop.VBP_FLOOR_V * 1e6
    assert values["hold_ns"] == pytest.approx(4.0 * sum(calls))


def test_held_state_fails_when_it_cannot_settle(monkeypatch):
    fake_held_runs(monkeypatch, 40 * NS)
    with pytest.raises(loop.BenchError, match="still moves"):
        loop.held_state(HeldContext(), set(), {}, (12, 30))


def test_ring_held_sees_a_ring_running_against_the_kick():
    t, ph0, ph4, _ = kick_record(0.9)
    assert kick.ring_held(t, ph0, ph4, 3 * NS) is False
    assert kick.ring_held(t, np.zeros(t.size), np.full(t.size, 0.3), 3 * NS) is True
    with pytest.raises(MeasureError):
        kick.ring_held(t, ph0, ph4, 0.0)


# ---------------------------------------------------------------------------
# Band and fine codes
# ---------------------------------------------------------------------------
def fake_ring(monkeypatch, step=0.0015, band_step=0.025, offset=0.0):
    """search_run replaced by a ring whose frequency rises by step a fine code and falls by
    band_step a coarse code, at target at coarse 12 and fine 32 less offset codes."""
    target = loop.N * loop.F_REF
    reads = []

    def search_run(ctx, stand_ins, state, coarse, fine, cache, whole=True):
        reads.append((coarse, fine, whole))
        value = target * (1 - band_step * (coarse - 12)) * (1 + step * (fine - 32 + offset))
        cache[(coarse, fine, whole)] = (value, {"fine": fine})
        return cache[(coarse, fine, whole)]

    monkeypatch.setattr(loop, "search_run", search_run)
    return reads


@pytest.mark.parametrize("offset", [0.0, 5.4, -4.2])
def test_band_code_finds_the_band_and_a_first_fine_code(monkeypatch, offset):
    reads = fake_ring(monkeypatch, step=loop.FINE_STEP, offset=offset)
    coarse, first = loop.band_code(None, set(), {}, {})
    assert coarse == 12
    assert first == round(32 - offset)
    assert all(not whole for _, _, whole in reads)


@pytest.mark.parametrize("offset", [3.0, -4.0])
def test_fine_code_lands_on_the_nearest_code(monkeypatch, offset):
    # the real step is 1.3 times the nominal one, so the secant must correct the first guess
    reads = fake_ring(monkeypatch, step=1.3 * loop.FINE_STEP, offset=offset)
    cache = {}
    fine, value, wave = loop.fine_code(None, set(), {}, 12, 32, cache)
    assert fine == 32 - offset
    assert value == pytest.approx(loop.N * loop.F_REF)
    assert wave == {"fine": fine}
    assert reads[0] == (12, 32, True) and all(whole for _, _, whole in reads)


def test_fine_code_refuses_a_falling_bank(monkeypatch):
    fake_ring(monkeypatch, step=-loop.FINE_STEP, offset=-3.0)
    with pytest.raises(loop.BenchError, match="does not raise"):
        loop.fine_code(None, set(), {}, 12, 32, {})


# ---------------------------------------------------------------------------
# Model agreement
# ---------------------------------------------------------------------------
def test_model_error_of_an_offset_and_a_doubled_response():
    transistor = np.array([-20.0, -10.0, -5.0, 0.0])
    assert loop.model_error(transistor, transistor) == 0.0
    assert loop.model_error(transistor + 2.0, transistor) == pytest.approx(10.0)
    # twice the transistor's response differs by the response itself
    expected = math.sqrt(np.mean(transistor ** 2)) / 20.0 * 100
    assert loop.model_error(2 * transistor, transistor) == pytest.approx(expected)
    assert loop.model_error(transistor, 2 * transistor) == pytest.approx(expected / 2)


@pytest.mark.parametrize("model, transistor, message", [
    ([1.0, 2.0], [1.0, 2.0, 3.0], "length"),
    ([1.0], [1.0], "length"),
    ([1.0, float("nan")], [1.0, 2.0], "finite"),
    ([1.0, 2.0], [0.0, 2.0], "no phase error"),
])
def test_model_error_refuses_garbled_responses(model, transistor, message):
    with pytest.raises(MeasureError, match=message):
        loop.model_error(model, transistor)


@pytest.mark.parametrize("scale", [-28.0, 12.0])
def test_matched_response_recovers_the_step_against_the_final_mean(scale):
    cycles = loop.LOCK_CYCLES + 10
    step = 0.9 ** np.arange(cycles)
    drift = -0.2 * (1 - 0.8 ** np.arange(cycles))

    def relative(values):
        return values - values[-(loop.LOCK_CYCLES + 1):].mean()

    transistor = relative(scale * step + drift)
    matched = loop.matched_response(step, drift, transistor[0])
    assert matched == pytest.approx(transistor, abs=1e-12)
    assert loop.model_error(matched, transistor) == pytest.approx(0.0, abs=1e-9)


def test_matched_response_refuses_short_or_flat_responses():
    with pytest.raises(MeasureError, match="samples"):
        loop.matched_response(np.ones(5), np.zeros(5), -10.0)
    with pytest.raises(MeasureError, match="does not move"):
        loop.matched_response(np.ones(30), np.zeros(30), -10.0)
