# ---------------------------------------------------------------------------
# tests/test_ring.py : known-answer tests of the ring bench measurements
# ---------------------------------------------------------------------------
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from ardsample.measure import MeasureError
from benchload import GHZ, NS, PS, VDD, bench

ring = bench("ring")
drift = bench("drift")


# ---------------------------------------------------------------------------
# Synthetic eight-phase ring
# ---------------------------------------------------------------------------
def ring_data(profile, stop, vr=0.5, step=1 * PS):
    """Sine phases centred on vr / 2, ph(k) lagging ph0 by k / 8 cycle.

    profile gives the frequency at each time point."""
    time = np.arange(0.0, stop + step / 2, step)
    cycles = np.concatenate(([0.0], np.cumsum(profile(time[:-1]) * step)))
    data = {"time": time, "vr": np.full(time.size, vr), "vbp": np.full(time.size, 0.3),
            "iring": np.full(time.size, 1e-3)}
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
# at 31 (0.16 %) and 47 (0.04 %).
FINE_STEPS = np.where(np.arange(63) == 31, 0.16, np.where(np.arange(63) == 47, 0.04, 0.1))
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


def fake_simulate(ctx, name, coarse, fine, track, vi, stop, flat_bias=False):
    def profile(time):
        value = model(held(coarse, time), held(fine, time), held(vi, time))
        if name.startswith("carry"):
            old = fine[0][1]
            after = (time > ring.CARRY_BEFORE) & (time < ring.CARRY_BEFORE + 2 * NS)
            value = value + OVERSHOOT[old] * after
        return value
    return ring_data(profile, stop)


def test_ring_bench_on_a_model(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["ring.py"])
    monkeypatch.setattr(ring.spice, "context", lambda *args, **kwargs: SimpleNamespace(vdd=VDD))
    monkeypatch.setattr(ring, "simulate", fake_simulate)
    ring.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)

    # bands 15 to 23 lie within 4.0 to 5.0 GHz with their slower neighbour, 19 is nearest 4.5 GHz
    overlaps = [100 * (model(band + 1, 63, ring.VI_MID) - model(band, 0, ring.VI_MID))
                / (band_centre(band) - band_centre(band + 1)) for band in range(15, 24)]
    assert float(printed["f_low_ghz"]) == pytest.approx(model(31, 0, ring.VI_LOW) / GHZ, abs=2e-4)
    assert float(printed["f_high_ghz"]) == pytest.approx(model(0, 63, ring.VI_HIGH) / GHZ, abs=2e-4)
    assert float(printed["overlap_min_pct"]) == pytest.approx(min(overlaps), abs=0.02)
    assert float(printed["fine_step_max_pct"]) == pytest.approx(0.16, abs=2e-3)
    assert float(printed["fine_step_min_pct"]) == pytest.approx(0.04, abs=2e-3)
    carry_pct = 100 * OVERSHOOT[31] / model(19, 31, ring.VI_MID)
    assert float(printed["carry_excursion_pct"]) == pytest.approx(carry_pct, abs=2e-3)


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
    monkeypatch.setattr(drift, "band_pass", lambda temp: centres[temp])
    monkeypatch.setattr(drift, "span_pass", lambda temp, used, centre: (
        {band: spans[temp][band] for band in used}, flat[temp]))
    drift.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)

    assert float(printed["drift_pct"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["fine_margin_pct"]) == pytest.approx(6.0 - 0.5, abs=1e-3)
    assert float(printed["drift_uncompensated_pct"]) == pytest.approx(10.0, abs=1e-3)


