# ---------------------------------------------------------------------------
# tests/test_ring.py : known-answer tests of the ring bench measurements
# ---------------------------------------------------------------------------
import re
from pathlib import Path
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from ardsample.measure import MeasureError
from benchload import GHZ, NS, PS, VDD, bench, pulses

ring = bench("ring")
drift = bench("drift")


# ---------------------------------------------------------------------------
# Synthetic eight-phase ring
# ---------------------------------------------------------------------------
def ring_data(profile, stop, vr=0.5, step=1 * PS):
    """Sine phases centred on vr / 2, ph(k) lagging ph0 by k / 8 cycle, and the reference.

    profile gives the frequency at each time point."""
    time = np.arange(0.0, stop + step / 2, step)
    cycles = np.concatenate(([0.0], np.cumsum(profile(time[:-1]) * step)))
    references = np.arange(0.0, stop, ring.REF_PERIOD) + ring.EDGE / 2
    data = {"time": time, "vr": np.full(time.size, vr), "vbp": np.full(time.size, 0.3),
            "iring": np.full(time.size, 1e-3), "iunit": np.full(time.size, -1e-6),
            "ihead": np.full(time.size, -0.98e-6),
            "ref": pulses(time, references, width=ring.REF_PERIOD / 2, edge=ring.EDGE)}
    for k, name in enumerate(ring.PHASES):
        data[name] = 0.5 * vr * (1 + np.sin(2 * np.pi * (cycles - k / 8)))
    return data


def steps_of(changes):
    """Piecewise-constant frequency from (time, frequency) pairs, the first at time 0."""
    times = np.array([time for time, _ in changes])
    values = np.array([value for _, value in changes])
    return lambda t: values[np.searchsorted(times, t, side="right") - 1]


# ---------------------------------------------------------------------------
# ring: level_of
# ---------------------------------------------------------------------------
def test_level_of_is_half_vr_after_the_kick():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 2 * NS, vr=0.46)
    data["vr"][data["time"] <= ring.KICK_END] = 0.0
    assert ring.level_of(data) == pytest.approx(0.23, abs=1e-9)


def test_level_of_rejects_a_record_that_ends_at_the_kick():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 0.2 * NS)
    with pytest.raises(ring.BenchError):
        ring.level_of(data)


def test_level_of_rejects_nan_vr():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 2 * NS)
    data["vr"][1500] = np.nan
    with pytest.raises(ring.BenchError):
        ring.level_of(data)


def test_level_of_rejects_missing_vr():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 2 * NS)
    del data["vr"]
    with pytest.raises(KeyError):
        ring.level_of(data)


# ---------------------------------------------------------------------------
# ring: window_frequency
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(4.5 * GHZ, 4.0 * GHZ), (4.0 * GHZ, 4.5 * GHZ)])
def test_window_frequency_either_side_of_a_step(first, second):
    data = ring_data(steps_of([(0.0, first), (3 * NS, second)]), 6 * NS)
    level = ring.level_of(data)

    assert ring.window_frequency(data, 2.4 * NS, 3.0 * NS, level) == pytest.approx(first, rel=1e-4)
    assert ring.window_frequency(data, 3.4 * NS, 4.0 * NS, level) == pytest.approx(second, rel=1e-4)


def test_window_frequency_sums_periods_over_the_phases():
    # 0.6 ns at 2.7 GHz leaves some phases one edge, which only the sum over phases copes with
    data = ring_data(steps_of([(0.0, 2.7 * GHZ)]), 3 * NS)
    value = ring.window_frequency(data, 1.0 * NS, 1.6 * NS, 0.25)
    assert value == pytest.approx(2.7 * GHZ, rel=1e-4)


def test_window_frequency_rejects_a_short_window():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 3 * NS)
    with pytest.raises(ring.BenchError):
        ring.window_frequency(data, 1.0 * NS, 1.1 * NS, 0.25)


def test_window_frequency_rejects_a_reversed_window():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 3 * NS)
    with pytest.raises(ring.BenchError):
        ring.window_frequency(data, 2.0 * NS, 1.0 * NS, 0.25)


def test_window_frequency_rejects_a_dead_phase():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 3 * NS)
    data["ph3"] = np.zeros(data["time"].size)
    with pytest.raises(ring.BenchError, match="ph3"):
        ring.window_frequency(data, 1.0 * NS, 2.0 * NS, 0.25)


def test_window_frequency_rejects_garbled_input():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 3 * NS)
    data["ph5"][2000] = np.nan
    with pytest.raises(MeasureError):
        ring.window_frequency(data, 1.0 * NS, 2.0 * NS, 0.25)
    with pytest.raises(MeasureError):
        ring.window_frequency(ring_data(steps_of([(0.0, 4.5 * GHZ)]), 3 * NS), 1.0 * NS, 2.0 * NS, np.nan)

    del data["ph5"]
    with pytest.raises(KeyError):
        ring.window_frequency(data, 1.0 * NS, 2.0 * NS, 0.25)


# ---------------------------------------------------------------------------
# ring: edge_frequency
# ---------------------------------------------------------------------------
def test_edge_frequency_follows_a_step():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ), (3 * NS, 4.0 * GHZ)]), 6 * NS)
    times, values = ring.edge_frequency(data, 0.25)

    assert np.all(np.diff(times) > 0)
    assert times[0] > ring.KICK_END
    early = times < 2.8 * NS
    late = times > 3.4 * NS
    assert np.count_nonzero(early) >= 8 and np.count_nonzero(late) >= 8
    np.testing.assert_allclose(values[early], 4.5 * GHZ, rtol=1e-4)
    np.testing.assert_allclose(values[late], 4.0 * GHZ, rtol=1e-4)


def test_edge_frequency_rejects_a_ring_that_never_starts():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 3 * NS)
    for name in ring.PHASES:
        data[name] = np.zeros(data["time"].size)
    with pytest.raises(ring.BenchError):
        ring.edge_frequency(data, 0.25)


def test_edge_frequency_rejects_a_dead_phase():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 3 * NS)
    data["ph6"] = np.full(data["time"].size, 0.5)
    with pytest.raises(ring.BenchError):
        ring.edge_frequency(data, 0.25)


# ---------------------------------------------------------------------------
# ring: carry excursion
# ---------------------------------------------------------------------------
def carry(monkeypatch, changes, step_pct, stop=None):
    stop = ring.CARRY_BEFORE + ring.CARRY_AFTER if stop is None else stop
    data = ring_data(steps_of(changes), stop)
    monkeypatch.setattr(ring, "simulate", lambda ctx, name, **kwargs: data)
    return ring.carry_run(None, 12, 31, {31: step_pct})


def test_carry_clean_step_has_no_excursion(monkeypatch):
    before = ring.CARRY_BEFORE
    value = carry(monkeypatch, [(0.0, 4.5 * GHZ), (before, 4.509 * GHZ)], 0.2)
    assert value == pytest.approx(0.0, abs=1e-3)


def test_carry_beyond_the_new_code(monkeypatch):
    before = ring.CARRY_BEFORE
    value = carry(monkeypatch, [(0.0, 4.5 * GHZ), (before, 4.554 * GHZ)], 0.2)
    assert value == pytest.approx(100 * 0.045 / 4.5, abs=2e-3)


def test_carry_wobble_inside_the_step(monkeypatch):
    before = ring.CARRY_BEFORE
    changes = [(0.0, 4.5 * GHZ), (before, 4.6 * GHZ), (before + 2 * NS, 4.52 * GHZ), (before + 4 * NS, 4.6 * GHZ)]
    value = carry(monkeypatch, changes, 100 * (4.6 / 4.5 - 1))
    assert value == pytest.approx(100 * 0.08 / 4.5, abs=2e-3)


def test_carry_falling_step_with_undershoot(monkeypatch):
    before = ring.CARRY_BEFORE
    changes = [(0.0, 4.5 * GHZ), (before, 4.42 * GHZ), (before + 2 * NS, 4.45 * GHZ)]
    value = carry(monkeypatch, changes, 100 * (4.45 / 4.5 - 1))
    assert value == pytest.approx(100 * 0.03 / 4.5, abs=2e-3)


def test_carry_rejects_too_few_cycles_after_the_step(monkeypatch):
    before = ring.CARRY_BEFORE
    with pytest.raises(ring.BenchError):
        carry(monkeypatch, [(0.0, 4.5 * GHZ), (before, 4.509 * GHZ)], 0.2, stop=before + 0.6 * NS)


def test_carry_rejects_a_garbled_step(monkeypatch):
    before = ring.CARRY_BEFORE
    with pytest.raises(ring.BenchError):
        carry(monkeypatch, [(0.0, 4.5 * GHZ), (before, 4.509 * GHZ)], np.nan)


# ---------------------------------------------------------------------------
# ring: the whole bench on a ring model
# ---------------------------------------------------------------------------
# Bands 125 MHz apart with a wider 200 MHz gap between bands 18 and 19, so the
# least overlap falls inside the list. The fine step is 0.1 % but for the carries
# at 31 (0.16 %) and 47 (0.04 %), and for codes 7 (0.18 %) and 23 (0.03 %), which
# no frequency window measures, so only the DAC currents can find them.
FINE_STEPS = np.full(63, 0.1)
FINE_STEPS[[7, 23, 31, 47]] = [0.18, 0.03, 0.16, 0.04]
OVERSHOOT = {15: 10e6, 31: 30e6, 47: 20e6}


def band_centre(band):
    return (7.0 - 0.125 * band - 0.075 * (band >= 19)) * GHZ


def model(band, code, vi):
    ramp = np.concatenate(([1.0], np.cumprod(1 + FINE_STEPS / 100)))
    return band_centre(band) * ramp[code] / ramp[32] * (1 + 0.2 * (vi - ring.VI_MID))


def held(schedule, time):
    times = np.array([change for change, _ in schedule])
    values = np.array([value for _, value in schedule])
    return values[np.searchsorted(times, time, side="right") - 1]


def fake_simulate(ctx, name, coarse, fine, track, vi, stop, flat_bias=False, largest=None):
    def profile(time):
        value = model(held(coarse, time), held(fine, time), held(vi, time))
        if name.startswith("carry"):
            old = fine[0][1]
            after = (time > ring.CARRY_BEFORE) & (time < ring.CARRY_BEFORE + 2 * NS)
            value = value + OVERSHOOT[old] * after
        return value
    return ring_data(profile, stop)


def model_currents(ctx, levels):
    # one microampere a 0.1 % step, so the ring's percent per ampere is the same at every code
    currents = 100e-6 + 1e-6 * np.concatenate(([0.0], np.cumsum(FINE_STEPS / 0.1)))
    return {band: currents for band in levels}


def test_ring_bench_on_a_model(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["ring.py"])
    monkeypatch.setattr(ring.spice, "context", lambda *args, **kwargs: SimpleNamespace(vdd=VDD))
    monkeypatch.setattr(ring, "simulate", fake_simulate)
    monkeypatch.setattr(ring, "dac_currents", model_currents)
    ring.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)

    # bands 15 to 23 lie within 4.0 to 5.0 GHz with their slower neighbour, 19 is nearest 4.5 GHz
    overlaps = [100 * (model(band + 1, 63, ring.VI_MID) - model(band, 0, ring.VI_MID))
                / (band_centre(band) - band_centre(band + 1)) for band in range(15, 24)]
    assert float(printed["f_low_ghz"]) == pytest.approx(model(31, 0, ring.VI_LOW) / GHZ, abs=2e-4)
    assert float(printed["f_high_ghz"]) == pytest.approx(model(0, 63, ring.VI_HIGH) / GHZ, abs=2e-4)
    assert float(printed["overlap_min_pct"]) == pytest.approx(min(overlaps), abs=0.02)
    assert float(printed["fine_step_max_pct"]) == pytest.approx(0.18, abs=2e-3)
    assert float(printed["fine_step_min_pct"]) == pytest.approx(0.03, abs=2e-3)
    carry_pct = 100 * OVERSHOOT[31] / model(19, 31, ring.VI_MID)
    assert float(printed["carry_excursion_pct"]) == pytest.approx(carry_pct, abs=2e-3)

    # 0.1 % from 1 uA on 1 mA of ring current
    assert float(printed["exponent_min"]) == pytest.approx(1.0, abs=0.02)
    assert float(printed["exponent_max"]) == pytest.approx(1.0, abs=0.02)
    assert float(printed["sim_cpu_s"]) >= 0.0


# ---------------------------------------------------------------------------
# ring: time-step retries
# ---------------------------------------------------------------------------
def stalling_run(limit, tried):
    # a deck stalls at any step of limit or more
    def run(text, folder, name):
        step = float(re.search(r"^\.tran (\S+)", text, re.M).group(1))
        tried.append((name, step))
        if step >= limit:
            raise ring.spice.SimulationError("ngspice failed: Timestep too small; trouble with node ref")
        return ""
    return run


def test_simulate_retries_finer_and_later_decks_start_below_the_stall(monkeypatch, tmp_path):
    tried = []
    monkeypatch.setattr(ring, "RETRY_STEPS", [3.7e-12, 3e-12, 2e-12, 1e-12])
    monkeypatch.setattr(ring, "bias_start", lambda ctx: "")
    monkeypatch.setattr(ring.spice, "run", stalling_run(2.5e-12, tried))
    monkeypatch.setattr(ring.measure, "read_wrdata", lambda path, names: names)
    ctx = SimpleNamespace(vdd=VDD, folder=tmp_path, include=lambda *names: "")
    arguments = dict(coarse=[(0.0, 3)], fine=[(0.0, 32)], track=[(0.0, 0)], vi=[(0.0, ring.VI_MID)], stop=2 * NS)

    assert ring.simulate(ctx, "bands", **arguments) == ring.RECORD
    assert ring.simulate(ctx, "steps", largest=ring.NEAR_STEP, **arguments) == ring.RECORD
    assert tried == [("bands", 3e-12), ("bands", 2e-12), ("steps", 2e-12)]


def test_simulate_fails_when_the_finest_step_stalls(monkeypatch, tmp_path):
    tried = []
    monkeypatch.setattr(ring, "RETRY_STEPS", [3e-12, 2e-12])
    monkeypatch.setattr(ring, "bias_start", lambda ctx: "")
    monkeypatch.setattr(ring.spice, "run", stalling_run(1.5e-12, tried))
    ctx = SimpleNamespace(vdd=VDD, folder=tmp_path, include=lambda *names: "")
    with pytest.raises(ring.spice.SimulationError, match="Timestep too small"):
        ring.simulate(ctx, "bands", coarse=[(0.0, 3)], fine=[(0.0, 32)], track=[(0.0, 0)],
                      vi=[(0.0, ring.VI_MID)], stop=2 * NS)
    assert [step for _, step in tried] == [3e-12, 2e-12]


# ---------------------------------------------------------------------------
# ring: step_plan
# ---------------------------------------------------------------------------
PAIR_CODES = [0, 1, 31, 32, 62, 63]


def on_reference_edge(time):
    halves = (time - ring.EDGE / 2) / (ring.REF_PERIOD / 2)
    return abs(halves - round(halves)) < 1e-6


def test_step_plan_codes_and_directions():
    plan, stop = ring.step_plan([10, 11, 12, 13], {11, 12})
    codes = {}
    for band, code, _, _, _ in plan:
        codes.setdefault(band, []).append(code)

    assert codes == {10: [0, 63], 11: PAIR_CODES[::-1], 12: PAIR_CODES, 13: [63, 0]}
    assert stop == pytest.approx(plan[-1][4] + ring.HOLD_PAST)


def test_step_plan_reads_bands_in_use_over_whole_reference_periods():
    plan, _ = ring.step_plan([10, 11, 12], {11})
    for band, code, change, start, stop in plan:
        if band == 11:
            assert on_reference_edge(start), (band, code, start)
            assert stop - start == pytest.approx(ring.STEP_PERIODS * ring.REF_PERIOD)
        else:
            assert stop - start == pytest.approx(ring.WINDOW)


def test_step_plan_settles():
    plan, _ = ring.step_plan([10, 11, 12], {11})
    settles = {(band, code): start - change for band, code, change, start, _ in plan}

    # a span window settles exactly, a step window waits for the next reference edge
    assert settles[10, 63] == pytest.approx(ring.SPAN_SETTLE)
    assert settles[12, 0] == pytest.approx(ring.SPAN_SETTLE)
    assert settles[12, 63] == pytest.approx(ring.SPAN_SETTLE)
    for code, settle in ((63, ring.JUMP_SETTLE), (62, ring.STEP_SETTLE), (32, ring.JUMP_SETTLE),
                         (31, ring.STEP_SETTLE), (1, ring.JUMP_SETTLE), (0, ring.STEP_SETTLE)):
        assert settle - 1e-15 <= settles[11, code] < settle + ring.REF_PERIOD


def test_step_plan_holds_each_code_past_its_step_window():
    plan, _ = ring.step_plan([3, 4, 5, 6], {4, 6})
    for (band, _, _, _, stop), (_, _, change, _, _) in zip(plan, plan[1:]):
        held = ring.HOLD_PAST if band in (4, 6) else 0.0
        assert change == pytest.approx(stop + held)


@pytest.mark.parametrize("bands, in_use", [([12], {12}), ([11, 12], {12}), ([10, 11, 12], {10})])
def test_step_plan_keeps_windows_out_of_the_start_up_tail(bands, in_use):
    plan, _ = ring.step_plan(bands, in_use)
    assert min(start for _, _, _, start, _ in plan) >= ring.FIRST_STEP - 1e-15
    assert plan[0][2] == pytest.approx(ring.START)


def test_step_plan_spacing_of_the_windows_in_use():
    # after a window, a one-code step settles by the opposite reference edge and a jump by the next alike
    plan, _ = ring.step_plan([12, 13], {12, 13})
    spacing = np.diff([start for _, _, _, start, _ in plan]) / ring.REF_PERIOD
    np.testing.assert_allclose(spacing, [1.5, 2, 1.5, 2, 1.5, 2, 1.5, 2, 1.5, 2, 1.5], rtol=1e-9)


def test_next_edge_known_answers():
    offset = ring.EDGE / 2
    assert ring.next_edge(0.0) == pytest.approx(offset)
    assert ring.next_edge(offset) == pytest.approx(offset)
    assert ring.next_edge(offset + 1 * PS) == pytest.approx(ring.REF_PERIOD / 2 + offset)
    assert ring.next_edge(9.3 * NS) == pytest.approx(2.5 * ring.REF_PERIOD + offset)


# ---------------------------------------------------------------------------
# ring: frequency over whole reference periods
# ---------------------------------------------------------------------------
RIPPLE = 0.003             # 0.6 % peak to peak at f_ref, about what the unit current carried


def rippled(mean, phase=0.0):
    return lambda t: mean * (1 + RIPPLE * np.sin(2 * np.pi * t / ring.REF_PERIOD + phase))


def edge(k):
    return k * ring.REF_PERIOD + ring.EDGE / 2


def test_period_frequency_averages_the_reference_ripple():
    data = ring_data(rippled(4.5 * GHZ, phase=1.0), 14 * NS)
    level = ring.level_of(data)
    references = ring.reference_edges(data, VDD)

    # rising and falling edges alike
    for start in (edge(1), edge(1.5), edge(2)):
        value = ring.period_frequency(data, references, start, level)
        assert value == pytest.approx(4.5 * GHZ, rel=2e-6)

    # a 0.45 ns window from the same edge sees the ripple near its peak
    short = ring.window_frequency(data, edge(1), edge(1) + ring.WINDOW, level)
    assert abs(short / (4.5 * GHZ) - 1) > 1e-3


@pytest.mark.parametrize("first, second", [(4.5 * GHZ, 4.5 * GHZ * 1.0015), (4.5 * GHZ * 1.0015, 4.5 * GHZ)])
def test_period_frequency_reads_a_fine_step_through_the_ripple(first, second):
    # the step lands between two whole periods, each short window sits at another ripple phase
    change = edge(2) + 0.3 * NS
    mean = steps_of([(0.0, first), (change, second)])
    data = ring_data(lambda t: mean(t) * (1 + RIPPLE * np.sin(2 * np.pi * t / ring.REF_PERIOD)), 18 * NS)
    level = ring.level_of(data)
    references = ring.reference_edges(data, VDD)

    step = 100 * (ring.period_frequency(data, references, edge(3), level)
                  / ring.period_frequency(data, references, edge(1), level) - 1)
    assert step == pytest.approx(100 * (second / first - 1), abs=2e-4)

    short = 100 * (ring.window_frequency(data, edge(3) + 1.2 * NS, edge(3) + 1.65 * NS, level)
                   / ring.window_frequency(data, edge(1), edge(1) + ring.WINDOW, level) - 1)
    assert abs(short - step) > 0.05


def test_period_frequency_counts_the_periods_asked_for():
    # 4.0 GHz until 0.3 ns past the edge at 8 ns, 4.4 GHz after it
    data = ring_data(steps_of([(0.0, 4.0 * GHZ), (edge(2) + 0.3 * NS, 4.4 * GHZ)]), 18 * NS)
    level = ring.level_of(data)
    references = ring.reference_edges(data, VDD)

    assert ring.period_frequency(data, references, edge(1), level) == pytest.approx(4.0 * GHZ, rel=1e-5)
    two = (4.0 * 4.3 + 4.4 * 3.7) / 8 * GHZ
    assert ring.period_frequency(data, references, edge(1), level, periods=2) == pytest.approx(two, rel=1e-5)
    assert ring.period_frequency(data, references, edge(3), level) == pytest.approx(4.4 * GHZ, rel=1e-5)


def test_period_frequency_rejects_a_missing_reference_edge():
    # one reference pulse dropped: the next edge lies two periods on, which would halve the reading
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 14 * NS)
    data["ref"][(data["time"] > edge(2) - 0.1 * NS) & (data["time"] < edge(2) + 2.1 * NS)] = 0.0
    references = ring.reference_edges(data, VDD)
    with pytest.raises(ring.BenchError, match="periods apart"):
        ring.period_frequency(data, references, edge(1), ring.level_of(data))


@pytest.mark.parametrize("offset", [0.5 * NS, -0.3 * NS, 1 * NS])
def test_period_frequency_rejects_a_window_off_the_reference_edge(offset):
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 14 * NS)
    references = ring.reference_edges(data, VDD)
    with pytest.raises(ring.BenchError, match="reference edge"):
        ring.period_frequency(data, references, edge(1) + offset, ring.level_of(data))


@pytest.mark.parametrize("start, periods", [(2, 1), (1.5, 1), (1, 2), (0, 3)])
def test_period_frequency_rejects_a_window_past_the_record(start, periods):
    # the record ends at 10 ns, just before the falling edge at 10.01 ns
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 10 * NS)
    references = ring.reference_edges(data, VDD)
    with pytest.raises(ring.BenchError, match="past the record"):
        ring.period_frequency(data, references, edge(start), ring.level_of(data), periods=periods)


def test_period_frequency_rejects_a_ring_that_stops_before_the_last_edge():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 14 * NS)
    level = ring.level_of(data)
    data["ph2"][data["time"] > edge(2) - 0.4 * NS] = 0.0
    with pytest.raises(ring.BenchError, match="ph2"):
        ring.period_frequency(data, ring.reference_edges(data, VDD), edge(1), level)


@pytest.mark.parametrize("periods", [0, 1.5, -1, True])
def test_period_frequency_rejects_a_broken_period_count(periods):
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 14 * NS)
    with pytest.raises(ring.BenchError, match="whole number"):
        ring.period_frequency(data, ring.reference_edges(data, VDD), edge(1), 0.25, periods=periods)


def test_reference_edges_reject_a_dead_or_garbled_reference():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 14 * NS)
    good = data["ref"].copy()
    data["ref"] = np.zeros(good.size)
    with pytest.raises(ring.BenchError):
        ring.reference_edges(data, VDD)
    data["ref"] = good
    data["ref"][3000] = np.nan
    with pytest.raises(MeasureError):
        ring.reference_edges(data, VDD)
    del data["ref"]
    with pytest.raises(KeyError):
        ring.reference_edges(data, VDD)


# ---------------------------------------------------------------------------
# ring: window_mean and levels_of
# ---------------------------------------------------------------------------
def test_window_mean_of_a_ramp():
    time = np.linspace(0.0, 10 * NS, 1001)
    data = {"time": time, "vr": 0.3 + 1e7 * time}
    assert ring.window_mean(data, "vr", 2.05 * NS, 4.05 * NS) == pytest.approx(0.3 + 0.0305, rel=1e-9)


def test_window_mean_rejects_bad_windows_and_values():
    time = np.linspace(0.0, 10 * NS, 1001)
    data = {"time": time, "vr": np.full(time.size, 0.3)}
    with pytest.raises(ring.BenchError):
        ring.window_mean(data, "vr", 9 * NS, 11 * NS)
    with pytest.raises(ring.BenchError):
        ring.window_mean(data, "vr", 4 * NS, 3 * NS)
    data["vr"][300] = np.nan
    with pytest.raises(ring.BenchError):
        ring.window_mean(data, "vr", 2 * NS, 4 * NS)
    with pytest.raises(KeyError):
        ring.window_mean(data, "vbp", 2 * NS, 4 * NS)


def test_levels_of_interpolates_between_measured_codes():
    windows = {(12, 0): {"vr": 0.30, "vbp": 0.21}, (12, 63): {"vr": 0.363, "vbp": 0.21},
               (13, 0): {"vr": 0.5, "vbp": 0.5}}
    vr, vbp = ring.levels_of(windows, 12)
    assert vr[0] == pytest.approx(0.30) and vr[63] == pytest.approx(0.363)
    assert vr[21] == pytest.approx(0.321)
    np.testing.assert_allclose(vbp, 0.21)


def test_levels_of_rejects_a_band_without_two_codes():
    with pytest.raises(ring.BenchError):
        ring.levels_of({(12, 0): {"vr": 0.3, "vbp": 0.2}}, 12)


# ---------------------------------------------------------------------------
# ring: DAC operating points
# ---------------------------------------------------------------------------
def test_dac_deck_sets_the_bits_of_each_code():
    ctx = SimpleNamespace(vdd=VDD, include=lambda *names: "* include\n")
    text = ring.dac_deck(ctx, [(5, 37, 0.31, 0.21), (6, 2, 0.32, 0.22)], ring.TOLERANCES[0])
    blocks = text.split("op\n")
    first = blocks[0][blocks[0].index(".control"):]

    # 37 is 100101: bits 5, 2 and 0 high
    for bit, high in zip(range(6), (1, 0, 1, 0, 0, 1)):
        assert f"alter vfine{bit} = {VDD * high:.6g}" in first
    assert "alter vvr = 0.31" in first and "alter vvbp = 0.21" in first
    assert "alter vfine1 = 0.7" in blocks[1] and "alter vfine5 = 0" in blocks[1]
    assert "echo dacpoint 5 $&current" in blocks[1] and "echo dacpoint 6 $&current" in blocks[2]
    assert ring.TOLERANCES[0] in text


def test_parse_currents_by_point():
    log = "Circuit: dac\ndacpoint 3 0.00015\nError: op failed\ndacpoint 4 0\ndacpoint 5 0.000225\n"
    assert ring.parse_currents(log) == {3: pytest.approx(1.5e-4), 5: pytest.approx(2.25e-4)}


def test_parse_currents_rejects_a_garbled_value():
    with pytest.raises(ring.BenchError, match="4"):
        ring.parse_currents("dacpoint 3 0.00015\ndacpoint 4 1.5e-0x\n")


def fake_run(logs):
    # each deck answers with the currents of the points it holds, where logs allows
    def run(text, folder, name):
        lines = []
        for index in (int(found) for found in re.findall(r"echo dacpoint (\d+)", text)):
            if index in logs[name]:
                lines.append(f"dacpoint {index} {1e-4 + 1e-6 * index:.9g}")
        return "\n".join(lines)
    return run


def test_dac_currents_rerun_the_points_that_failed(monkeypatch, tmp_path, capsys):
    ctx = SimpleNamespace(vdd=VDD, include=lambda *names: "", folder=tmp_path)
    levels = {8: (np.full(64, 0.3), np.full(64, 0.21)), 12: (np.full(64, 0.31), np.full(64, 0.21))}
    logs = {"dac0": set(range(128)) - {5, 70}, "dac1": {5, 70}}
    monkeypatch.setattr(ring.spice, "run", fake_run(logs))
    currents = ring.dac_currents(ctx, levels)

    np.testing.assert_allclose(currents[8], 1e-4 + 1e-6 * np.arange(64))
    np.testing.assert_allclose(currents[12], 1e-4 + 1e-6 * np.arange(64, 128))
    assert "2 DAC operating points at the default tolerance" in capsys.readouterr().out


def test_dac_currents_keep_a_run_that_printed_nothing_as_failed(monkeypatch, tmp_path):
    ctx = SimpleNamespace(vdd=VDD, include=lambda *names: "", folder=tmp_path)

    def run(text, folder, name):
        (tmp_path / f"{name}.log").write_text("Error: unknown subckt: fine_dac\n")
        raise ring.spice.SimulationError("ngspice failed")

    monkeypatch.setattr(ring.spice, "run", run)
    with pytest.raises(ring.spice.SimulationError):
        ring.dac_currents(ctx, {8: (np.full(64, 0.3), np.full(64, 0.21))})


def test_dac_currents_fail_on_a_point_that_never_converges(monkeypatch, tmp_path):
    ctx = SimpleNamespace(vdd=VDD, include=lambda *names: "", folder=tmp_path)
    levels = {8: (np.full(64, 0.3), np.full(64, 0.21))}
    logs = {"dac0": set(range(64)) - {5, 9}, "dac1": {9}}
    monkeypatch.setattr(ring.spice, "run", fake_run(logs))
    with pytest.raises(ring.BenchError, match="1 codes, first 5"):
        ring.dac_currents(ctx, levels)


# ---------------------------------------------------------------------------
# ring: fine steps from the measured steps and the currents
# ---------------------------------------------------------------------------
def currents_from(delta):
    return 100e-6 + np.concatenate(([0.0], np.cumsum(delta)))


def windows_from(band, frequencies):
    return {(band, code): {"f": value} for code, value in frequencies.items()}


def test_measured_steps_known_answer():
    windows = {}
    for code in ring.STEP_CODES:
        windows.update(windows_from(3, {code: 4.0 * GHZ, code + 1: 4.0 * GHZ * (1 + code / 1e4)}))
    steps = ring.measured_steps(windows, 3)
    assert steps[0] == pytest.approx(0.0, abs=1e-9)
    assert steps[31] == pytest.approx(0.31, rel=1e-9)
    assert steps[62] == pytest.approx(0.62, rel=1e-9)


def test_measured_steps_rejects_a_missing_code():
    windows = windows_from(3, {code: 4.0 * GHZ for code in (0, 1, 15, 16, 31, 32, 47, 48, 62)})
    with pytest.raises(ring.BenchError, match="62"):
        ring.measured_steps(windows, 3)


def test_fine_steps_scale_with_the_current_step():
    delta = np.full(63, 4e-6)
    delta[[7, 40]] = [6e-6, 2e-6]
    measured = {code: 0.1 for code in ring.STEP_CODES}
    steps = ring.fine_steps(measured, currents_from(delta))

    assert steps[7] == pytest.approx(0.15, rel=1e-9)
    assert steps[40] == pytest.approx(0.05, rel=1e-9)
    assert steps[20] == pytest.approx(0.1, rel=1e-9)
    for code in ring.STEP_CODES:
        assert steps[code] == pytest.approx(0.1, rel=1e-9)


def test_fine_steps_interpolate_the_gain_over_the_code():
    # 0.2 % at code 0 falling to 0.1 % at code 62 on equal current steps
    measured = {code: 0.2 - 0.1 * code / 62 for code in ring.STEP_CODES}
    steps = ring.fine_steps(measured, currents_from(np.full(63, 4e-6)))
    np.testing.assert_allclose(steps, 0.2 - 0.1 * np.arange(63) / 62, rtol=1e-9)


@pytest.mark.parametrize("large, small", [(3, 60), (60, 3)])
def test_fine_steps_worst_in_either_order(large, small):
    delta = np.full(63, 4e-6)
    delta[large], delta[small] = 8e-6, 1e-6
    steps = ring.fine_steps({code: 0.1 for code in ring.STEP_CODES}, currents_from(delta))
    assert int(np.argmax(steps)) == large and steps.max() == pytest.approx(0.2, rel=1e-9)
    assert int(np.argmin(steps)) == small and steps.min() == pytest.approx(0.025, rel=1e-9)


def test_fine_steps_keep_a_falling_current_negative():
    delta = np.full(63, 4e-6)
    delta[9] = -1e-6
    steps = ring.fine_steps({code: 0.1 for code in ring.STEP_CODES}, currents_from(delta))
    assert steps[9] == pytest.approx(-0.025, rel=1e-9)


def test_fine_steps_reject_garbled_input():
    good = {code: 0.1 for code in ring.STEP_CODES}
    currents = currents_from(np.full(63, 4e-6))
    with pytest.raises(ring.BenchError):
        ring.fine_steps(good, currents[:63])
    broken = currents.copy()
    broken[10] = np.nan
    with pytest.raises(ring.BenchError):
        ring.fine_steps(good, broken)
    with pytest.raises(ring.BenchError, match="31"):
        ring.fine_steps({code: 0.1 for code in (0, 62)}, currents)
    with pytest.raises(ring.BenchError):
        ring.fine_steps({**good, 31: np.nan}, currents)
    flat = currents.copy()
    flat[32:] = flat[31]
    with pytest.raises(ring.BenchError, match="31"):
        ring.fine_steps(good, flat)


def test_exponents_of_a_power_law_ring():
    # f goes as I^0.6 at 1 mA, so a 1 % current step gives 0.6 % of frequency
    currents = currents_from(np.full(63, 10e-6))
    measured = {code: 0.6 for code in ring.STEP_CODES}
    values = ring.exponents(measured, currents, {code: 1e-3 for code in ring.STEP_CODES})
    np.testing.assert_allclose(values, 0.6, rtol=1e-9)


# ---------------------------------------------------------------------------
# drift: in_use
# ---------------------------------------------------------------------------
def linear_centres(scale=1.0):
    # 6.0 GHz down in 125 MHz bands, 4.0 to 5.0 GHz falls on bands 8, 10, 12, 14 and 16
    return scale * (6.0 - 0.125 * np.arange(32)) * GHZ


def test_in_use_picks_the_band_nearest_each_target():
    assert drift.in_use(linear_centres()) == {8, 10, 12, 14, 16}
    assert drift.in_use(linear_centres(1.01)) == {8, 10, 12, 14, 16}
    assert drift.in_use(linear_centres(1.0 / 1.03)) == {7, 9, 11, 13, 15}


def test_in_use_rejects_garbled_centres():
    centres = linear_centres()
    centres[3] = np.nan
    with pytest.raises(ring.BenchError):
        drift.in_use(centres)
    with pytest.raises(ring.BenchError):
        drift.in_use(np.array([]))


# ---------------------------------------------------------------------------
# drift: drift and margin of the bench
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("drifting, narrow", [(8, 16), (16, 8)])
def test_drift_and_margin(monkeypatch, capsys, drifting, narrow):
    cold = linear_centres()
    hot = cold * 1.005
    hot[drifting] = cold[drifting] * 0.99
    centres = {-40: cold, 125: hot}

    bands = (8, 10, 12, 14, 16)
    ranges = {-40: dict.fromkeys(bands, 8.0), 125: dict.fromkeys(bands, 8.0)}
    ranges[125][narrow] = 6.0
    spans = {temp: {band: (4.0 * GHZ, 4.0 * GHZ * (1 + r / 100)) for band, r in ranges[temp].items()}
             for temp in drift.TEMPS}
    flat = {-40: 4.5 * GHZ, 125: 4.05 * GHZ}

    monkeypatch.setattr(sys, "argv", ["drift.py", "tt", "1"])
    monkeypatch.setattr(drift.spice, "context", lambda *args, **kwargs: None)
    monkeypatch.setattr(drift, "at_temperature", lambda ctx, temp: temp)
    def band_pass(temp, bands=range(32)):
        # the second temperature measures only the bands asked for
        values = np.full(32, np.nan)
        values[list(bands)] = centres[temp][list(bands)]
        return values

    monkeypatch.setattr(drift, "band_pass", band_pass)
    monkeypatch.setattr(drift, "span_pass", lambda temp, used, centre: (
        {band: spans[temp][band] for band in used}, flat[temp]))
    drift.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)

    assert float(printed["drift_pct"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["fine_margin_pct"]) == pytest.approx(6.0 - 0.5, abs=1e-3)
    assert float(printed["drift_uncompensated_pct"]) == pytest.approx(10.0, abs=1e-3)
    assert float(printed["sim_cpu_s"]) >= 0.0


# ---------------------------------------------------------------------------
# drift: partial band pass and span plan
# ---------------------------------------------------------------------------
def partial(centres, first, last):
    values = np.full(centres.size, np.nan)
    values[first:last + 1] = centres[first:last + 1]
    return values


def test_in_use_on_a_partial_pass():
    assert drift.in_use(partial(linear_centres(), 5, 19)) == {8, 10, 12, 14, 16}


@pytest.mark.parametrize("first, last", [(8, 20), (4, 16)])
def test_in_use_rejects_a_choice_on_the_edge(first, last):
    with pytest.raises(ring.BenchError, match="edge"):
        drift.in_use(partial(linear_centres(), first, last))


def test_in_use_accepts_the_last_band_of_the_coarse_bank():
    # every band above 4.0 GHz: the slowest band is the last one, with none beyond it
    centres = (5.55 - 0.05 * np.arange(32)) * GHZ
    assert max(drift.in_use(partial(centres, 9, 31))) == 31


def test_span_plan_alternates_and_settles():
    plan, stop = drift.span_plan([7, 8, 9])
    assert [(band, code) for band, code, _, _ in plan] == [(7, 0), (7, 63), (8, 63), (8, 0), (9, 0), (9, 63)]
    settles = [start - change for _, _, change, start in plan]
    np.testing.assert_allclose(settles, [drift.SPAN_SETTLE] * 2 + [drift.CHANGE_SETTLE, drift.SPAN_SETTLE] * 2)
    assert plan[0][2] == pytest.approx(ring.START)
    assert stop == pytest.approx(plan[-1][3] + drift.WINDOW)




# ---------------------------------------------------------------------------
# ring: header_ratio
# ---------------------------------------------------------------------------
def test_header_ratio_is_the_head_fin_over_the_diode_fin():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 4 * NS)
    data["ihead"][data["time"] > 2 * NS] = -0.85e-6
    assert ring.header_ratio(data, 2.5 * NS, 4 * NS) == pytest.approx(0.85, rel=1e-9)
    assert ring.header_ratio(data, 0.5 * NS, 1.5 * NS) == pytest.approx(0.98, rel=1e-9)


def test_header_ratio_window_may_end_with_the_run():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 4 * NS)
    assert ring.header_ratio(data, 3 * NS, 4 * NS + 0.4 * PS) == pytest.approx(0.98, rel=1e-9)


def test_header_ratio_rejects_a_dead_diode_probe():
    data = ring_data(steps_of([(0.0, 4.5 * GHZ)]), 4 * NS)
    data["iunit"][:] = 0.0
    with pytest.raises(ring.BenchError):
        ring.header_ratio(data, 1 * NS, 3 * NS)

def op_failing_run(tried, rescued=True):
    # the operating point fails unless the deck steps gmin finely, and rescued allows that
    def run(text, folder, name):
        stepping = re.search(r"^\.option .*gminsteps=(\d+)", text, re.M)
        tried.append((name, int(stepping.group(1)) if stepping else None))
        if stepping is None or not rescued:
            (Path(folder) / f"{name}.log").write_text(
                "Error: Transient op failed, timestep too small\n"
                "Error: The operating point could not be simulated successfully.\n")
            raise ring.spice.SimulationError("ngspice failed: Transient op failed, timestep too small")
        return ""
    return run


def test_simulate_rescues_a_failed_operating_point_at_the_same_step(monkeypatch, tmp_path):
    tried = []
    monkeypatch.setattr(ring, "RETRY_STEPS", [3e-12, 2e-12])
    monkeypatch.setattr(ring, "bias_start", lambda ctx: "")
    monkeypatch.setattr(ring.spice, "run", op_failing_run(tried))
    monkeypatch.setattr(ring.measure, "read_wrdata", lambda path, names: names)
    ctx = SimpleNamespace(vdd=VDD, folder=tmp_path, include=lambda *names: "")
    assert ring.simulate(ctx, "bands", coarse=[(0.0, 3)], fine=[(0.0, 32)], track=[(0.0, 0)],
                         vi=[(0.0, ring.VI_MID)], stop=2 * NS) == ring.RECORD
    assert tried == [("bands", None), ("bands", ring.OP_GMIN_STEPS)]


def test_simulate_fails_when_the_rescue_fails_too(monkeypatch, tmp_path):
    tried = []
    monkeypatch.setattr(ring, "RETRY_STEPS", [3e-12])
    monkeypatch.setattr(ring, "bias_start", lambda ctx: "")
    monkeypatch.setattr(ring.spice, "run", op_failing_run(tried, rescued=False))
    ctx = SimpleNamespace(vdd=VDD, folder=tmp_path, include=lambda *names: "")
    with pytest.raises(ring.spice.SimulationError, match="op failed"):
        ring.simulate(ctx, "bands", coarse=[(0.0, 3)], fine=[(0.0, 32)], track=[(0.0, 0)],
                      vi=[(0.0, ring.VI_MID)], stop=2 * NS)
    assert tried == [("bands", None), ("bands", ring.OP_GMIN_STEPS)]


def test_op_rescues_guess_vbp_only_on_the_flat_deck():
    start = ".ic v(vbp)=0.45"
    assert ring.op_rescues(start) == [(None, start), (ring.OP_GMIN_STEPS, start)]
    assert ring.op_rescues(start, flat=True)[-1] == (None, ".nodeset v(vbp)=0.45")


def test_simulate_flat_deck_falls_back_to_a_vbp_guess(monkeypatch, tmp_path):
    tried = []

    def run(text, folder, name):
        guessed = ".nodeset v(vbp)=" in text
        tried.append(guessed)
        if not guessed:
            (Path(folder) / f"{name}.log").write_text("The operating point could not be simulated\n")
            raise ring.spice.SimulationError("ngspice failed: Transient op failed, timestep too small")
        return ""

    monkeypatch.setattr(ring, "RETRY_STEPS", [3e-12])
    monkeypatch.setattr(ring, "bias_start", lambda ctx: ".ic v(xbias.lv_g)=0.38\n.ic v(vbp)=0.45")
    monkeypatch.setattr(ring.spice, "run", run)
    monkeypatch.setattr(ring.measure, "read_wrdata", lambda path, names: names)
    ctx = SimpleNamespace(vdd=VDD, folder=tmp_path, include=lambda *names: "")
    assert ring.simulate(ctx, "flat", flat_bias=True, coarse=[(0.0, 3)], fine=[(0.0, 32)], track=[(0.0, 0)],
                         vi=[(0.0, ring.VI_MID)], stop=2 * NS) == ring.RECORD
    assert tried == [False, False, True]


def test_operating_point_failed_reads_the_log(tmp_path):
    assert not ring.operating_point_failed(tmp_path, "missing")
    (tmp_path / "stall.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert not ring.operating_point_failed(tmp_path, "stall")
    (tmp_path / "op.log").write_text("Error: The operating point could not be simulated successfully.\n")
    assert ring.operating_point_failed(tmp_path, "op")


# ---------------------------------------------------------------------------
# ring: DAC points off their neighbours
# ---------------------------------------------------------------------------
def ramp(lsb=5e-6):
    return 100e-6 + lsb * np.arange(64)


def test_outliers_none_on_a_clean_ramp():
    assert ring.outliers(ramp()) == []


@pytest.mark.parametrize("offset", [-37e-6, +37e-6])
def test_outliers_find_one_point_either_way(offset):
    currents = ramp()
    currents[49] += offset
    assert ring.outliers(currents) == [49]


def test_outliers_leave_a_point_within_half_a_step():
    currents = ramp()
    currents[49] += 2e-6
    assert ring.outliers(currents) == []


@pytest.mark.parametrize("currents", [ramp()[:63], np.where(np.arange(64) == 7, np.nan, ramp()), ramp()[::-1]])
def test_outliers_reject_garbled_or_falling_currents(currents):
    with pytest.raises(ring.BenchError):
        ring.outliers(currents)


def test_settle_outlier_takes_a_recheck_in_line():
    currents = ramp()
    currents[49] -= 37e-6
    assert ring.settle_outlier(currents, 49, ramp()[49] + 0.3e-6) == pytest.approx(ramp()[49] + 0.3e-6)


def test_settle_outlier_keeps_a_reading_that_repeats():
    currents = ramp()
    currents[49] -= 37e-6
    assert ring.settle_outlier(currents, 49, currents[49] + 0.2e-6) == pytest.approx(currents[49])


def test_settle_outlier_fails_when_neither_reading_fits():
    currents = ramp()
    currents[49] -= 37e-6
    with pytest.raises(ring.BenchError, match="49"):
        ring.settle_outlier(currents, 49, ramp()[49] + 20e-6)


def test_dac_currents_recheck_a_false_point(monkeypatch, tmp_path, capsys):
    ctx = SimpleNamespace(vdd=VDD, include=lambda *names: "", folder=tmp_path)
    levels = {8: (np.full(64, 0.3), np.full(64, 0.21))}

    def run(text, folder, name):
        lines = []
        for index in (int(found) for found in re.findall(r"echo dacpoint (\d+)", text)):
            value = 1e-4 + 5e-6 * index
            if name == "dac0" and index == 49:
                value -= 37e-6
            lines.append(f"dacpoint {index} {value:.9g}")
        return "\n".join(lines)

    monkeypatch.setattr(ring.spice, "run", run)
    currents = ring.dac_currents(ctx, levels)
    np.testing.assert_allclose(currents[8], 1e-4 + 5e-6 * np.arange(64))
    assert "1 DAC operating points rechecked" in capsys.readouterr().out
