# ---------------------------------------------------------------------------
# tests/test_model.py : loop model, gain measurements and model bench
# ---------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from benchload import BENCHES
from model import gains as block_gains, loop_model

# The bench shares its name with the model package, so it is loaded under another.
_spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)
CASES = Path(__file__).resolve().parent / "cases"
F_REF = 250e6
PERIOD = 1 / F_REF


def proportional(k, share=1.0, delay=0.0, **changes):
    """A sampled loop that moves the output by k of the error a cycle, no integral path."""
    n, kdet, gcp = 18, 1e10, 0.2
    kvco_p = k * n * F_REF / (kdet * gcp * PERIOD)
    gains = {"f_ref": F_REF, "n": n, "kdet": kdet, "gcp": gcp, "share": share, "kvco_p": kvco_p,
             "qi": 0.0, "ri": 20e3, "ci": 6e-12, "c2": 120e-15, "kvco_i": 0.0, "delay": delay}
    gains.update(changes)
    return gains


def bandwidth_by_hand(k):
    """-3 dB point of k / (z - 1 + k)."""
    a = 1 - k
    return math.acos((1 + a * a - 2 * k * k) / (2 * a)) / (2 * math.pi * PERIOD)


# ===========================================================================
# Loop model
# ===========================================================================
def test_proportional_loop_bandwidth_by_hand():
    assert loop_model.bandwidth(proportional(0.2)) == pytest.approx(bandwidth_by_hand(0.2), rel=2e-3)
    assert bandwidth_by_hand(0.2) == pytest.approx(8.911e6, rel=1e-3)


def test_doubled_gain_follows_by_hand():
    assert loop_model.bandwidth(proportional(0.4)) == pytest.approx(bandwidth_by_hand(0.4), rel=2e-3)
    assert loop_model.bandwidth(proportional(0.4)) > 2 * loop_model.bandwidth(proportional(0.2))


def test_proportional_margin_by_hand():
    crossing = 2 * math.asin(0.1)
    assert loop_model.crossover(proportional(0.2)) == pytest.approx(crossing / (2 * math.pi * PERIOD), rel=2e-3)
    assert loop_model.phase_margin(proportional(0.2)) == pytest.approx(90 - math.degrees(crossing) / 2, abs=0.1)


def test_delay_of_one_period_lowers_margin_by_hand():
    crossing = 2 * math.asin(0.1)
    delayed = loop_model.phase_margin(proportional(0.2, delay=PERIOD))
    assert delayed == pytest.approx(90 - 1.5 * math.degrees(crossing), abs=0.1)
    assert loop_model.phase_margin(proportional(0.2, delay=0.5 * PERIOD)) > delayed


def test_share_is_a_discrete_pole():
    k, share = 0.3, 0.6
    frequencies = np.array([1e6, 10e6, 40e6])
    z = np.exp(2j * math.pi * frequencies * PERIOD)
    expected = k * share * z / ((z - 1) * (z - (1 - share)))
    found = loop_model.open_loop(proportional(k, share=share), frequencies)
    assert np.allclose(found, expected, rtol=1e-6)


def test_phase_step_of_proportional_loop():
    errors = loop_model.phase_step(proportional(0.4), 10e-12, 6)
    assert errors == pytest.approx(10e-12 * 0.6 ** np.arange(6), rel=1e-6)


@pytest.mark.parametrize("residue", [1e-4, -1e-4])
def test_frequency_residue_of_proportional_loop(residue):
    # e[n+1] = (1 - k) e[n] - residue T: a fast ring leaves the output early, by residue T / k
    k, cycles = 0.4, 8
    errors = loop_model.phase_response(proportional(k), 0.0, residue, cycles)
    expected = -residue * PERIOD * (1 - (1 - k) ** np.arange(cycles)) / k
    assert errors == pytest.approx(expected, rel=1e-6, abs=1e-18)
    assert np.sign(errors[-1]) == -np.sign(residue)


def test_phase_response_adds_step_and_residue():
    gains = proportional(0.3, qi=1.5e-14, kvco_i=4e8)
    both = loop_model.phase_response(gains, 10e-12, 2e-4, 40)
    step = loop_model.phase_step(gains, 10e-12, 40)
    residue = loop_model.phase_response(gains, 0.0, 2e-4, 40)
    assert both == pytest.approx(step + residue, rel=1e-9, abs=1e-20)
    # the integral path takes the frequency error over, so the error returns to zero
    assert abs(loop_model.phase_response(gains, 0.0, 2e-4, 600)[-1]) < 1e-15


@pytest.mark.parametrize("residue", [float("nan"), 0.5])
def test_phase_response_refuses_a_garbled_residue(residue):
    with pytest.raises(loop_model.ModelError, match="residue"):
        loop_model.phase_response(proportional(0.2), 1e-12, residue, 4)


def test_integral_charge_lands_on_both_capacitors():
    gains = proportional(0.2, qi=3e-15, kvco_i=1e8, ri=100.0)
    a, b = loop_model.cycle_matrices(gains)
    state = b * 1e-12
    vi = state[loop_model.VI]
    expected = 3e-15 * gains["kdet"] * 1e-12 / (gains["ci"] + gains["c2"])
    assert vi == pytest.approx(expected, rel=1e-3)


def test_integral_path_holds_a_frequency_offset():
    """With the integral path the error after a phase step returns to zero and the
    integral voltage settles, where the proportional loop alone also ends at zero."""
    gains = proportional(0.3, qi=1.5e-14, kvco_i=4e8)
    errors = loop_model.phase_step(gains, 10e-12, 400)
    assert abs(errors[-1]) < 1e-15
    assert errors[1] < errors[0]


def test_unstable_loop_fails():
    with pytest.raises(loop_model.ModelError, match="unstable"):
        loop_model.figures(proportional(2.5))


@pytest.mark.parametrize("change, message", [
    ({"kdet": None}, "lack kdet"),
    ({"gcp": "abc"}, "not a number"),
    ({"kvco_p": float("nan")}, "not finite"),
    ({"share": 0.0}, "share"),
    ({"share": 1.5}, "share"),
    ({"kdet": -1.0}, "positive"),
    ({"delay": -1e-9}, "negative"),
])
def test_garbled_gains_fail(change, message):
    gains = proportional(0.2)
    for name, value in change.items():
        if value is None:
            del gains[name]
        else:
            gains[name] = value
    with pytest.raises(loop_model.ModelError, match=message):
        loop_model.figures(gains)


def test_gains_must_be_a_dict():
    with pytest.raises(loop_model.ModelError, match="dict"):
        loop_model.check([1, 2, 3])


def test_phase_step_needs_whole_cycles():
    with pytest.raises(loop_model.ModelError, match="cycles"):
        loop_model.phase_step(proportional(0.2), 1e-12, 0)
    with pytest.raises(loop_model.ModelError, match="cycles"):
        loop_model.phase_step(proportional(0.2), 1e-12, 2.5)


# ===========================================================================
# Gain measurements
# ===========================================================================
def test_ring_gains_against_drift_line():
    levels = block_gains.RING_LEVELS
    times = np.arange(len(levels)) * 1e-9
    drift = 4.5e9 + 1e15 * times
    kvco_p, kvco_i = 2e8, 4e8
    frequencies = drift + np.array([kvco_p * vp + kvco_i * vi for vp, vi in levels])
    p, i, base = block_gains.ring_gains(times, frequencies)
    assert p == pytest.approx(kvco_p, rel=1e-6)
    assert i == pytest.approx(kvco_i, rel=1e-6)
    assert base == pytest.approx(np.mean(drift[[0, len(levels) - 1]]), rel=1e-9)


def test_ring_gains_keep_their_sign():
    levels = block_gains.RING_LEVELS
    times = np.arange(len(levels)) * 1e-9
    frequencies = 4.5e9 - np.array([2e8 * vp - 3e8 * vi for vp, vi in levels])
    p, i, _ = block_gains.ring_gains(times, frequencies)
    assert p == pytest.approx(-2e8, rel=1e-6)
    assert i == pytest.approx(3e8, rel=1e-6)


def test_ring_gains_fail_on_missing_window():
    with pytest.raises(block_gains.GainError, match="differ"):
        block_gains.ring_gains([0, 1, 2], [4.5e9, 4.5e9, 4.5e9])
    levels = block_gains.RING_LEVELS
    frequencies = np.full(len(levels), 4.5e9)
    frequencies[2] = np.nan
    with pytest.raises(block_gains.GainError, match="missing"):
        block_gains.ring_gains(np.arange(len(levels)), frequencies)


@pytest.mark.parametrize("sign", [1, -1])
def test_band_gain_cancels_a_straight_drift(sign):
    step = block_gains.VP_STEP
    times = np.array([0.0, 1.0, 2.0]) * 1e-9
    levels = np.array(block_gains.BAND_LEVELS)
    frequencies = 4.0e9 + sign * 3e15 * times + 1.9e8 * levels
    gain, base = block_gains.band_gain(frequencies)
    assert gain == pytest.approx(1.9e8, rel=1e-9)
    assert base == pytest.approx(4.0e9 + sign * 3e15 * 1e-9, rel=1e-12)
    assert block_gains.band_gain(4.0e9 - 1.9e8 * levels)[0] == pytest.approx(-1.9e8, rel=1e-9)
    assert step > 0


def test_band_gain_fails_on_missing_window():
    with pytest.raises(block_gains.GainError, match="three"):
        block_gains.band_gain([4e9, 4e9])
    with pytest.raises(block_gains.GainError, match="missing"):
        block_gains.band_gain([4e9, np.nan, 4e9])


def test_ring_schedule_windows_follow_each_band():
    coarse, vp, vi, windows, stop = block_gains.ring_schedule((17, 8))
    assert [band for _, band in coarse] == [17, 8]
    assert [band for _, _, band in windows] == [17, 17, 17, 8, 8, 8]
    starts = [start for start, _, _ in windows]
    assert np.allclose(np.diff(starts[:3]), block_gains.BAND_HOLD)
    assert windows[-1][1] == pytest.approx(stop)
    # every window sits at its own level, after the band's change
    for start, end, band in windows:
        change = max(when for when, code in coarse if code == band)
        assert start > change
        level = [value for when, value in vp if when <= start][-1]
        assert abs(level) == pytest.approx(block_gains.VP_STEP)
    assert block_gains.ring_schedule(())[3] == []


def test_gains_at_scales_the_ring_with_n():
    common = {"ratio_i": 2.0, "gcp": 0.16}
    gains = block_gains.gains_at(common, 20, 1.3e10, 0.046)
    assert gains["kvco_p"] == pytest.approx(0.046 * 20 * F_REF)
    assert gains["kvco_i"] == pytest.approx(2 * 0.046 * 20 * F_REF)
    assert gains["n"] == 20 and gains["kdet"] == 1.3e10 and "n" not in common


def test_ring_series_returns_each_harmonic():
    phase = np.arange(64) / 64
    values = 0.3 + 0.2 * np.sin(2 * math.pi * phase) - 0.05 * np.cos(6 * math.pi * phase)
    mean, terms = block_gains.ring_series(values)
    assert mean == pytest.approx(0.3)
    assert terms[0] == pytest.approx((0.0, 0.2), abs=1e-12)
    assert terms[2] == pytest.approx((-0.05, 0.0), abs=1e-12)
    assert len(terms) == 31


def test_ring_series_fails_on_garbled_profile():
    with pytest.raises(block_gains.GainError, match="garbled"):
        block_gains.ring_series([0.1, 0.2, float("nan")] * 4)


def test_turns_keep_the_phase_continuous():
    points = block_gains.turns([4.0e9, 5.0e9], [0.0, 4e-9], 9e-9)
    assert points == [(0.0, 0.0), (4e-9, pytest.approx(16.0)), (9e-9, pytest.approx(41.0))]
    with pytest.raises(block_gains.GainError, match="rise"):
        block_gains.turns([4.0e9, 5.0e9], [0.0, 0.0], 9e-9)


def tracked(frequency=4.5e9, amplitude=0.2, step=0.5e-12, stop=2e-9):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * math.pi * frequency * time)


def test_tracking_slope_of_a_sine():
    time, wave = tracked()
    slope = block_gains.tracking_slope(time, wave, 0.5e-9, 1.9e-9)
    assert slope == pytest.approx(2 * math.pi * 4.5e9 * 0.2, rel=2e-3)


def test_tracking_slope_reads_rising_crossings_only():
    time, wave = tracked()
    # a wave that falls faster than it rises: the rising slope must be the one read
    shaped = np.where(np.gradient(wave) > 0, wave, 3 * wave)
    slope = block_gains.tracking_slope(time, shaped, 0.5e-9, 1.9e-9)
    assert slope == pytest.approx(2 * math.pi * 4.5e9 * 0.2, rel=2e-2)


def test_tracking_slope_fails_without_crossings():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(block_gains.GainError, match="rising zero crossings"):
        block_gains.tracking_slope(time, np.full(time.size, 0.1), 0, 2e-9)
    with pytest.raises(block_gains.GainError, match="garbled"):
        block_gains.tracking_slope(time[:5], np.zeros(5), 0, 2e-9)


def pump_record(gcp=0.16, share=0.87, vi_step=2.3e-3, step=block_gains.PUMP_STEP, cycles=4):
    """cycle_value of a pump run that follows the share equation exactly."""
    table, vp, vi = {}, 0.0, 0.35
    plan = [("zero", 0.0), ("plus", step), ("minus", -step)]
    for label, difference in plan:
        for cycle in range(cycles):
            # the sample at VP_SAMPLE of cycle k follows k holds since the step
            if cycle > 0:
                vp = vp + share * (-gcp * difference - vp)
                vi = vi - vi_step * difference
            table[(label, cycle)] = (0.67 + vp / 2, 0.67 - vp / 2, vi)

    def cycle_value(label, cycle, phase):
        return np.array(table[(label, cycle)])

    return cycle_value, {label: cycles for label, _ in plan}


def test_pump_gains_by_hand():
    cycle_value, cycles = pump_record(cycles=8)
    found = block_gains.pump_gains(cycle_value, cycles)
    assert found["gcp"] == pytest.approx(0.16, rel=1e-3)
    assert found["share"] == pytest.approx(0.87, rel=1e-3)
    assert found["vi_per_cycle_per_v"] == pytest.approx(2.3e-3, rel=1e-6)
    assert found["vp_common"] == pytest.approx(0.67)


def test_pump_gains_of_a_slow_share():
    cycle_value, cycles = pump_record(share=0.3, cycles=6)
    found = block_gains.pump_gains(cycle_value, cycles)
    assert found["gcp"] == pytest.approx(0.16, rel=1e-6)
    assert found["share"] == pytest.approx(0.3, rel=1e-6)


def test_settled_level_needs_three_samples():
    with pytest.raises(block_gains.GainError, match="three"):
        block_gains.settled_level([0.0, 1.0])


def test_pump_gains_fail_when_vp_is_stuck():
    cycle_value, cycles = pump_record(gcp=0.0)
    with pytest.raises(block_gains.GainError, match="does not move"):
        block_gains.pump_gains(cycle_value, cycles)


def test_ipath_values_from_netlist_case():
    text = (CASES / "model_ipath.sp").read_text()
    ri, ci, c2 = block_gains.ipath_values(text, 1.15, 0.85)
    assert ri == pytest.approx(20e3 * 1.15)
    assert ci == pytest.approx(6e-12 * 0.85)
    assert c2 == pytest.approx(120e-15 * 0.85)


def test_ipath_values_fail_without_block_or_value():
    with pytest.raises(block_gains.GainError, match="no ipath_rc"):
        block_gains.ipath_values(".subckt other a b\n.ends\n", 1, 1)
    text = (CASES / "model_ipath.sp").read_text().replace("Ci ", "Cx ")
    with pytest.raises(block_gains.GainError, match="no Ci"):
        block_gains.ipath_values(text, 1, 1)


@pytest.mark.parametrize("text, value", [("6p", 6e-12), ("120f", 120e-15), ("20k", 2e4), ("1.2meg", 1.2e6),
                                         ("3e-9", 3e-9)])
def test_spice_number(text, value):
    assert block_gains.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(block_gains.GainError):
        block_gains.spice_number("six")


def test_header_temperature_and_passives(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((CASES / "model_header.spice").read_text())
    ctx = block_gains.spice.Context(header, tmp_path / "cells.spice", tmp_path, "ss", 125.0, 0.665)
    local = block_gains.at_temperature(ctx, -40, "cold")
    assert ".temp -40" in Path(local.header).read_text()
    assert local.temp == -40
    assert block_gains.scaled_passives(local) == (1.15, 1.15)


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param rfac=1.0\n")
    ctx = block_gains.spice.Context(header, tmp_path / "cells.spice", tmp_path, "tt", 25.0, 0.7)
    with pytest.raises(block_gains.GainError, match=".temp"):
        block_gains.at_temperature(ctx, 125, "hot")
    with pytest.raises(block_gains.GainError, match="cfac"):
        block_gains.scaled_passives(ctx)


# ===========================================================================
# Model bench
# ===========================================================================
def measured(n, temp, kdet=1.3e10, kvco_p=2.1e8):
    gains = proportional(0.3, qi=1.5e-14, kvco_i=4e8)
    gains.update({"n": n, "temp": temp, "kdet": kdet, "kvco_p": kvco_p, "t_pul": 2e-9})
    return gains


def one_set(temp, kdet, fraction_p, band_of):
    common = proportional(0.3, qi=1.5e-14)
    common.update({"temp": temp, "t_pul": 2e-9, "ratio_i": 2.0})
    for name in ("n", "kdet", "kvco_p", "kvco_i"):
        common.pop(name)
    return {"common": common, "kdet": kdet, "fraction_p": fraction_p, "band_of": band_of,
            "f_band": {n: n * F_REF for n in band_of}}


TABLE = {"band_hz": list(np.linspace(6.0e9, 3.0e9, 32)), "fine_step": 0.002, "drift": 0.02, "temp": 25.0}


def test_temperatures_of_each_corner():
    assert model_bench.temperatures(25.0) == ([25.0, -40.0, 125.0], None)
    assert model_bench.temperatures(125.0) == ([125.0, -40.0], 25.0)
    assert model_bench.temperatures(-40.0) == ([-40.0, 125.0], 25.0)


def test_band_plan_picks_the_nearest_band():
    nearest, unreachable = model_bench.band_plan(TABLE, 25.0)
    bands = np.array(TABLE["band_hz"])
    for n, band in nearest.items():
        assert band == int(np.argmin(np.abs(bands - n * F_REF)))
    assert nearest[16] > nearest[18] > nearest[20] and not unreachable


def test_band_plan_follows_the_drift():
    table = dict(TABLE, band_hz=[4.6e9 - 0.1e9 * code for code in range(32)], drift=0.033)
    # band 1 runs at 4.5 GHz at 25 C, band 2 at 4.488 GHz at 125 C, band 0 at 4.54 GHz at -40 C
    assert model_bench.band_plan(table, 25.0, ns=(18,))[0][18] == 1
    assert model_bench.band_plan(table, 125.0, ns=(18,))[0][18] == 2
    assert model_bench.band_plan(table, -40.0, ns=(18,))[0][18] == 0


def test_band_plan_drops_what_the_ring_cannot_reach():
    slow = dict(TABLE, band_hz=list(np.linspace(4.4e9, 2.5e9, 32)), fine_step=0.002)
    nearest, unreachable = model_bench.band_plan(slow, 25.0)
    # band 0 reaches 4.4 GHz * 1.002 ** 31, about 4.68 GHz
    assert sorted(unreachable) == [19, 20] and sorted(nearest) == [16, 17, 18]
    assert unreachable[20][1] == pytest.approx(4.4e9 * 1.002 ** 31)


def test_band_plan_fails_on_garbled_table():
    with pytest.raises(model_bench.BenchError, match="garbled"):
        model_bench.band_plan(dict(TABLE, band_hz=[4.5e9, float("nan")]), 25.0)


def test_line_through_by_hand():
    assert model_bench.line_through({16: 1.0, 18: 2.0, 20: 4.0}, 17) == pytest.approx(1.5)
    assert model_bench.line_through({16: 1.0, 18: 2.0, 20: 4.0}, 19) == pytest.approx(3.0)
    assert model_bench.line_through({18: 2.0}, 19) == 2.0
    with pytest.raises(model_bench.BenchError):
        model_bench.line_through({}, 19)


def test_interpolation_by_hand():
    cold, hot = measured(18, -40.0, kdet=1.0e10), measured(18, 125.0, kdet=1.33e10)
    middle = model_bench.interpolate(cold, hot, 25.0)
    assert middle["kdet"] == pytest.approx(1.0e10 + 0.33e10 * 65 / 165)
    assert middle["temp"] == 25.0
    assert model_bench.interpolate(hot, cold, 25.0)["kdet"] == pytest.approx(middle["kdet"])


def test_interpolation_outside_fails():
    with pytest.raises(model_bench.BenchError, match="between"):
        model_bench.interpolate(measured(18, -40.0), measured(18, 25.0), 125.0)


def test_detector_takes_the_corner_ratio():
    corner = one_set(25.0, {16: 1.4e10, 18: 1.3e10, 20: 1.2e10}, {}, {})
    hot = one_set(125.0, {18: 2.6e10}, {}, {})
    assert model_bench.detector_at(hot, corner, 16)[0] == pytest.approx(2.8e10)
    assert model_bench.detector_at(hot, corner, 17)[0] == pytest.approx(2.7e10)
    assert "ratio" in model_bench.detector_at(hot, corner, 20)[1]
    assert model_bench.detector_at(corner, corner, 19) == (pytest.approx(1.25e10), "detector interpolated over N")
    assert model_bench.detector_at(corner, corner, 16) == (1.4e10, "detector simulated")


def test_ring_gain_between_bands():
    found = one_set(25.0, {}, {16: 0.0474, 18: 0.0458, 20: 0.0429}, {16: 17, 18: 12, 20: 7})
    value, how = model_bench.ring_at(found, 17, 14)
    assert value == pytest.approx(0.0458 + (0.0474 - 0.0458) * 2 / 5)
    assert "interpolated" in how
    assert model_bench.ring_at(found, 20, 7) == (0.0429, "ring simulated in band 7")


def grid_inputs(corner_temp, other, interpolated, unreachable=()):
    sets = {corner_temp: one_set(corner_temp, {16: 1.3e10, 18: 1.3e10, 20: 1.3e10},
                                 {16: 0.0474, 18: 0.0458, 20: 0.0429}, {16: 17, 18: 12, 20: 7}),
            other: one_set(other, {18: 1.2e10}, {16: 0.05, 18: 0.048, 20: 0.045}, {16: 17, 18: 12, 20: 7})}
    nearest = {16: 17, 17: 14, 18: 12, 19: 10, 20: 7}
    plan = ({n: band for n, band in nearest.items() if n not in unreachable},
            {n: (4.0e9, 4.6e9) for n in unreachable})
    temps = [corner_temp, other] + ([interpolated] if interpolated is not None else [])
    return sets, {temp: plan for temp in temps}


def test_gain_grid_covers_every_point_and_says_how():
    sets, plans = grid_inputs(125.0, -40.0, 25.0)
    grid, how, dropped = model_bench.gain_grid(sets, 125.0, 25.0, plans)
    assert sorted(grid) == sorted((n, temp) for n in range(16, 21) for temp in (-40.0, 25.0, 125.0))
    simulated = sorted(key for key, (kind, _) in how.items() if kind == "simulated")
    assert simulated == [(16, 125.0), (18, -40.0), (18, 125.0), (20, 125.0)]
    assert how[(18, 25.0)][0] == "derived" and not dropped
    assert grid[(20, 125.0)]["kvco_p"] == pytest.approx(0.0429 * 20 * F_REF)


def test_gain_grid_drops_unreachable_points():
    sets, plans = grid_inputs(125.0, -40.0, 25.0, unreachable=(19, 20))
    for found in sets.values():
        for table in (found["fraction_p"], found["band_of"], found["kdet"]):
            table.pop(20, None)
    grid, how, dropped = model_bench.gain_grid(sets, 125.0, 25.0, plans)
    assert sorted(dropped) == sorted((n, temp) for n in (19, 20) for temp in (-40.0, 25.0, 125.0))
    assert all(n <= 18 for n, _ in grid)


def test_gain_grid_needs_the_corner():
    sets, plans = grid_inputs(25.0, -40.0, None)
    with pytest.raises(model_bench.BenchError, match="corner"):
        model_bench.gain_grid({-40.0: sets[-40.0]}, 25.0, None, plans)


def test_provenance_counts_each_kind():
    how = {(16, 25.0): ("simulated", ""), (17, 25.0): ("derived", ""), (18, 25.0): ("simulated", "")}
    lines = model_bench.provenance(how, {(20, 25.0): None}, ((17, 25.0), (16, 25.0), (18, 25.0)))
    assert lines["bandwidth_min_mhz"].startswith("# bandwidth_min_mhz: 2 grid points simulated, 1 derived, 1 dropped")
    assert lines["bandwidth_min_mhz"].endswith("N 17, 25 C, derived")
    assert lines["phase_margin_min_deg"].endswith("N 18, 25 C, simulated")


@pytest.mark.parametrize("order", [1, -1])
def test_span_figures_pick_worst_in_both_orders(order):
    entries = [((16, 25.0), {"bandwidth_mhz": 17.0, "phase_margin_deg": 61.0}),
               ((18, 125.0), {"bandwidth_mhz": 24.0, "phase_margin_deg": 55.0}),
               ((20, -40.0), {"bandwidth_mhz": 20.0, "phase_margin_deg": 58.0})][::order]
    figures, where = model_bench.span_figures(dict(entries))
    assert figures == {"bandwidth_min_mhz": 17.0, "bandwidth_max_mhz": 24.0, "phase_margin_min_deg": 55.0}
    assert where == ((16, 25.0), (18, 125.0), (18, 125.0))


def test_span_figures_empty_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.span_figures({})


def test_report_rejects_nan(capsys):
    with pytest.raises(model_bench.BenchError, match="not finite"):
        model_bench.report({"bandwidth_mhz": float("nan")})


# ===========================================================================
# Noise budget
# ===========================================================================
from model import noise_budget  # noqa: E402


def kicked_edges(period=222e-12, shifts=(0.3e-12, -0.2e-12), spacing=3.05, first=3e-9):
    """Rising ph0 edges of a ring that moves by each shift at each kick."""
    kicks = [first + k * spacing * period for k in range(len(shifts))]
    edges, offset, time = [], 0.0, 0.0
    kick = 0
    while time < kicks[-1] + 5 * period:
        if kick < len(kicks) and time > kicks[kick]:
            offset += shifts[kick]
            kick += 1
        edges.append(time + offset)
        time += period
    return np.array(edges), kicks


def test_kick_shifts_by_hand():
    edges, kicks = kicked_edges()
    phases, shifts = noise_budget.kick_shifts(edges, kicks, 222e-12)
    assert shifts == pytest.approx([0.3e-12, -0.2e-12], abs=1e-16)
    expected = [((kicks[0] / 222e-12) % 1.0), (((kicks[1] - 0.3e-12) / 222e-12) % 1.0)]
    assert phases == pytest.approx(expected, abs=1e-6)


def test_kick_shifts_fail_without_edges():
    edges, kicks = kicked_edges()
    with pytest.raises(noise_budget.NoiseError, match="too few"):
        noise_budget.kick_shifts(edges[:5], kicks, 222e-12)
    with pytest.raises(noise_budget.NoiseError, match="period"):
        noise_budget.kick_shifts(edges, kicks, 150e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_sensitivity_is_periodic(order):
    phases = np.array([0.1, 0.4, 0.9])[::order]
    values = np.array([1.0, 4.0, 3.0])[::order]
    found = noise_budget.sensitivity_at(phases, values, [0.0, 0.25, 1.1])
    assert found == pytest.approx([2.0, 2.5, 1.0])


def test_fold_of_a_ramp():
    time = np.linspace(0, 10e-9, 10001)
    values = (time % 1e-9) / 1e-9
    rises = np.arange(0, 10e-9 + 1e-12, 1e-9)[:10]
    found = noise_budget.fold(time, values, rises, bins=4)
    assert found == pytest.approx([0.125, 0.375, 0.625, 0.875], abs=2e-3)


def test_white_and_flicker_split():
    frequency = np.geomspace(1e5, 1e11, 121)
    density = 1e-22 + 1e-16 / frequency
    floor, excess = noise_budget.white_and_flicker(frequency, density)
    assert floor == pytest.approx(1e-22, rel=1e-3)
    assert excess[0] == pytest.approx(1e-21, rel=1e-2)


def test_ring_rate_of_white_noise():
    frequency = np.geomspace(1e5, 1e11, 61)
    spectra = [(frequency, np.full(61, 4e-24)), (frequency, np.full(61, 4e-24))]
    found = noise_budget.ring_rate(spectra, [1e3, 3e3], nodes=8)[1]
    assert found == pytest.approx(np.full(61, 8 * 4e-24 * (1e6 + 9e6) / 2))


def test_timing_psd_falls_as_offset_squared():
    frequency = np.geomspace(1e5, 1e11, 61)
    psd = noise_budget.timing_psd(np.array([1e6, 2e6]), frequency, np.full(61, 1e-20))
    assert psd[0] / psd[1] == pytest.approx(4.0)
    assert psd[0] == pytest.approx(1e-20 / (2 * math.pi * 1e6) ** 2)


def test_budget_shapes_each_side():
    gains = proportional(0.3, qi=1.5e-14, kvco_i=4e8)
    offsets = np.geomspace(1e6, 125e6, 200)
    flat = np.full(offsets.size, 1e-30)
    shaped, jitter, total = noise_budget.budget({"ring": (flat, "ring"), "sampler": (flat, "reference")},
                                                gains, offsets)
    # the ring's noise is held down at low offsets, the reference's passed
    assert shaped["ring"][0] < 0.01 * flat[0]
    assert shaped["sampler"][0] == pytest.approx(flat[0], rel=0.05)
    assert total == pytest.approx(math.hypot(jitter["ring"], jitter["sampler"]))


def test_capacitor_of_case():
    text = (CASES / "model_ipath.sp").read_text()
    assert noise_budget.capacitor_of(text, "ipath_rc", "Ci") == pytest.approx(6e-12)
    with pytest.raises(noise_budget.NoiseError, match="no Cq"):
        noise_budget.capacitor_of(text, "ipath_rc", "Cq")
    with pytest.raises(noise_budget.NoiseError, match="no pscp"):
        noise_budget.capacitor_of(text, "pscp", "Cs_p")


def test_run_noise_fails_on_garbled_spectrum(tmp_path, monkeypatch):
    def fake_run(deck, folder, name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "spectrum.txt").write_text("frequency onoise inoise\n1 2\n")
        return "onoise_total = 1e-3\n"

    monkeypatch.setattr(noise_budget.spice, "run", fake_run)
    ctx = noise_budget.spice.Context(tmp_path / "h", tmp_path / "n", tmp_path, "tt", 25.0, 0.7)
    with pytest.raises(noise_budget.NoiseError, match="garbled"):
        noise_budget.run_noise(ctx, "case", [])


def test_run_noise_fails_without_total(tmp_path, monkeypatch):
    def fake_run(deck, folder, name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        rows = "\n".join(f"{10 ** (k / 4):g} 1e-9 1e-6" for k in range(20))
        (Path(folder) / "spectrum.txt").write_text("frequency onoise inoise\n" + rows + "\n")
        return "no total here\n"

    monkeypatch.setattr(noise_budget.spice, "run", fake_run)
    ctx = noise_budget.spice.Context(tmp_path / "h", tmp_path / "n", tmp_path, "tt", 25.0, 0.7)
    with pytest.raises(noise_budget.NoiseError, match="onoise_total"):
        noise_budget.run_noise(ctx, "case", [])


# ===========================================================================
# Settled bias state shared between decks
# ===========================================================================
def header_at(folder, name, temp_text):
    path = folder / name
    path.write_text(f".include models.pm\n.temp {temp_text}\n.param vdd=0.7\n")
    return path


def test_headers_of_one_temperature_share_a_settled_state(tmp_path):
    ring = block_gains.ring
    first = block_gains.spice.Context(header_at(tmp_path, "a.spice", "-40"), "cells.spice", tmp_path, "tt", -40, 0.7)
    second = block_gains.spice.Context(header_at(tmp_path, "b.spice", "-40.0"), "cells.spice", tmp_path, "tt", -40, 0.7)
    hot = block_gains.spice.Context(header_at(tmp_path, "c.spice", "125"), "cells.spice", tmp_path, "tt", 125, 0.7)
    low = block_gains.spice.Context(header_at(tmp_path, "d.spice", "-40"), "cells.spice", tmp_path, "tt", -40, 0.665)
    assert ring.state_key(first) == ring.state_key(second)
    assert ring.state_key(first) != ring.state_key(hot)
    assert ring.state_key(first) != ring.state_key(low)


def test_bias_state_renames_vbp_alone(monkeypatch):
    lines = ".ic v(xbias.ctat_gn)=0.27\n.ic v(xbias.vbp_mid)=0.1\n.ic v(vbp)=0.402"
    monkeypatch.setattr(block_gains.ring, "bias_start", lambda ctx: lines)
    text = block_gains.bias_state(None, "vbias")
    assert ".ic v(vbias)=0.402" in text
    assert ".ic v(xbias.vbp_mid)=0.1" in text and ".ic v(xbias.ctat_gn)=0.27" in text
    assert ".ic v(vbp)=" not in text
    assert ".ic v(vbp)=0.402" in block_gains.bias_state(None)


def test_bias_state_without_vbp_fails(monkeypatch):
    monkeypatch.setattr(block_gains.ring, "bias_start", lambda ctx: ".ic v(xbias.ctat_gn)=0.27")
    with pytest.raises(block_gains.GainError):
        block_gains.bias_state(None, "vbias")
