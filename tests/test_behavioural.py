# ---------------------------------------------------------------------------
# tests/test_behavioural.py : behavioural loop measurements and smoke run
# ---------------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import behavioural, ring_table

CASES = Path(__file__).resolve().parent / "cases"

# Made-up gains near the plan's design centre (crossover about 11 MHz, integral
# zero near a sixth of it); they only have to give a stable, locking loop.
GAINS = {"f_ref": 250e6, "n": 18, "kdet": 1.27e10, "gcp": 0.46, "share": 0.9, "kvco_p": 5.4e7,
         "qi": 3e-14, "ri": 20e3, "ci": 6.9e-12, "c2": 138e-15, "kvco_i": 2.25e8, "delay": 2.1e-9}
CODES = np.arange(32)
RING = {"band_hz": list(1 / (1 / 5.6e9 + CODES * (1 / 3.1e9 - 1 / 5.6e9) / 31)), "fine_step": 0.0015,
        "drift": 0.025, "vi_mid": 0.35, "vi_hi": 0.48, "vi_lo": 0.22, "temp": 25.0}


# ---------------------------------------------------------------------------
# Slips and peak error
# ---------------------------------------------------------------------------
def settle(start, end, count=400):
    """A smooth move from start to end, in periods."""
    return start + (end - start) * 0.5 * (1 - np.cos(np.linspace(0, np.pi, count)))


@pytest.mark.parametrize("sign", [1, -1])
def test_one_slip_counted_once(sign):
    error = np.concatenate([np.zeros(50), settle(0, sign * 1.0), np.full(200, sign * 0.98)])
    assert behavioural.count_slips(error) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_two_slips_counted_twice(sign):
    error = np.concatenate([settle(0, sign * 1.0), settle(sign * 1.0, sign * 2.02)])
    assert behavioural.count_slips(error) == 2


def test_bounded_wander_is_no_slip():
    error = 0.6 * np.sin(np.linspace(0, 12 * np.pi, 2000))
    assert behavioural.count_slips(error) == 0


def test_slip_there_and_back_counts_two():
    error = np.concatenate([settle(0, 1.0), settle(1.0, 0.0)])
    assert behavioural.count_slips(error) == 2


def test_peak_error_known_answer():
    error = 0.1 * np.sin(np.linspace(0, 4 * np.pi, 1001))
    assert behavioural.peak_error(error) == pytest.approx(0.1, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_error_takes_the_larger_side(order):
    error = np.array([0.0, 0.1, 0.02, -0.15, 0.0])[::order]
    assert behavioural.peak_error(error) == pytest.approx(0.15)


def test_peak_error_from_the_nearest_lock_point():
    assert behavioural.peak_error(np.array([1.0, 1.08, 0.95])) == pytest.approx(0.08)


@pytest.mark.parametrize("error", [np.array([]), np.array([0.0, np.nan]), np.zeros((2, 2))])
def test_garbled_error_fails(error):
    with pytest.raises(behavioural.ModelError):
        behavioural.count_slips(error)
    with pytest.raises(behavioural.ModelError):
        behavioural.peak_error(error)


# ---------------------------------------------------------------------------
# Phase error from the pair
# ---------------------------------------------------------------------------
def pair_for(ring_error, n=18, offset=3 / 8):
    """Pair states at the sampling edges for a ring error in periods about the lock point.
    An offset of whole eighths of a pair turn leaves the ring's phase unchanged."""
    k = np.arange(ring_error.size)
    ring = 2 * np.pi * (n * k + ring_error) - np.pi / 2
    angle = ring / 8 + 2 * np.pi * offset
    return np.cos(angle), np.sin(angle)


@pytest.mark.parametrize("value", [0.1, -0.1])
def test_phase_error_known_answer(value):
    x, y = pair_for(np.full(20, value))
    assert behavioural.phase_error(x, y, 18) == pytest.approx(np.full(20, value), abs=1e-9)


def test_phase_error_unwraps_a_slip():
    error = np.concatenate([np.zeros(10), np.linspace(0, 1.3, 30), np.full(10, 1.3)])
    x, y = pair_for(error)
    found = behavioural.phase_error(x, y, 18)
    assert found[-1] == pytest.approx(1.3, abs=1e-9)
    assert behavioural.count_slips(found) == 1


def test_phase_error_wrong_n_is_seen():
    x, y = pair_for(np.zeros(20), n=18)
    found = behavioural.phase_error(x, y, 17)
    assert abs(found[-1] - found[0]) > 1


def test_collapsed_pair_fails():
    x, y = pair_for(np.zeros(20))
    with pytest.raises(behavioural.ModelError, match="amplitude"):
        behavioural.phase_error(0.01 * x, 0.01 * y, 18)


@pytest.mark.parametrize("offset_hz", [2e6, -2e6])
def test_full_frame_of_an_offset_pair(offset_hz):
    # the pair turns at an eighth of the ring's offset, so the error grows by
    # offset / f_ref periods a cycle with the offset's sign
    f_ref, n = 250e6, 18
    time = np.arange(40) / f_ref
    angle = 2 * np.pi * offset_hz / 8 * time - np.pi / 16
    x, y = behavioural.full_frame(time, np.cos(angle), np.sin(angle), n * f_ref)
    error = behavioural.phase_error(x, y, n)
    assert np.diff(error) == pytest.approx(np.full(39, offset_hz / f_ref), rel=1e-6)
    assert error[0] == pytest.approx(0.0, abs=1e-9)


def test_full_frame_turns_the_pair_forward():
    x, y = behavioural.full_frame(np.array([0.0, 0.5e-9]), np.ones(2), np.zeros(2), 4e9)
    assert (x[1], y[1]) == pytest.approx((0.0, 1.0), abs=1e-9)


def test_full_frame_unequal_lengths_fail():
    with pytest.raises(behavioural.ModelError, match="one length"):
        behavioural.full_frame(np.zeros(3), np.zeros(3), np.zeros(2), 4.5e9)


def test_step_follows_the_fastest_band():
    loop = behavioural.magnitudes(GAINS)
    period, step = behavioural.timing(loop)
    assert step == pytest.approx(period / behavioural.REF_STEPS)
    fast = dict(behavioural.ring_terms(RING), band_hz=np.full(32, 8e9))
    assert behavioural.timing(loop, fast)[1] == pytest.approx(8 / (behavioural.DIV8_POINTS * 1.2 * 8e9))
    slow = dict(behavioural.ring_terms(RING), band_hz=np.full(32, 1e9))
    assert behavioural.timing(loop, slow)[1] == pytest.approx(period / behavioural.REF_STEPS)


# ---------------------------------------------------------------------------
# Lock time from a record
# ---------------------------------------------------------------------------
def test_lock_time_from_a_known_record():
    data = behavioural.read_record(CASES / "behavioural_lock.txt")
    assert behavioural.lock_time(data["time"], data["lock"], 16e-9) == pytest.approx(60e-9)
    assert behavioural.lock_time(data["time"], data["lock"], 70e-9) == pytest.approx(72e-9)


def test_lock_time_none_when_never_asserted():
    time = np.arange(10) * 4e-9
    assert behavioural.lock_time(time, np.zeros(10), 0.0) is None


@pytest.mark.parametrize("name", ["behavioural_garbled.txt", "behavioural_cut.txt", "behavioural_none.txt"])
def test_bad_record_fails(name):
    with pytest.raises(behavioural.ModelError):
        behavioural.read_record(CASES / name)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def test_missing_gain_fails():
    gains = dict(GAINS)
    del gains["qi"]
    with pytest.raises(behavioural.ModelError, match="qi"):
        behavioural.magnitudes(gains)


def test_gain_signs_are_dropped():
    gains = dict(GAINS, gcp=-0.46, qi=-3e-14)
    assert behavioural.magnitudes(gains)["gcp"] == pytest.approx(0.46)
    assert behavioural.magnitudes(gains)["qi"] == pytest.approx(3e-14)


def test_delay_outside_the_cycle_fails():
    with pytest.raises(behavioural.ModelError, match="delay"):
        behavioural.timing(behavioural.magnitudes(dict(GAINS, delay=3.9e-9)))


def test_short_band_table_fails():
    with pytest.raises(behavioural.ModelError, match="band_hz"):
        behavioural.ring_terms(dict(RING, band_hz=RING["band_hz"][:31]))


def test_band_interpolation_follows_the_capacitance_law():
    periods = 1 / 5.6e9 + CODES * 3e-12
    measured = ring_table.BANDS
    found = ring_table.interpolate_bands(measured, 1 / periods[list(measured)])
    assert found == pytest.approx(1 / periods, rel=1e-12)


@pytest.mark.parametrize("codes, values", [((0, 16, 31), (5e9, 5.1e9, 3e9)), ((0, 16), (5e9, 4e9)),
                                           ((0, 16, 31), (5e9, np.nan, 3e9))])
def test_bad_band_measurements_fail(codes, values):
    with pytest.raises(ring_table.TableError):
        ring_table.interpolate_bands(codes, values)


def test_fine_step_known_answer():
    assert ring_table.fine_step_of(4.0e9, 4.0e9 * 1.0015 ** 63) == pytest.approx(0.0015, rel=1e-9)
    with pytest.raises(ring_table.TableError):
        ring_table.fine_step_of(4.1e9, 4.0e9)


# ---------------------------------------------------------------------------
# Smoke run of the deck
# ---------------------------------------------------------------------------
def test_smoke_run_oscillator_follows_its_input(tmp_path):
    loop, table = behavioural.magnitudes(GAINS), behavioural.ring_terms(RING)
    files = {"osdi": behavioural.compile_oscillator(tmp_path),
             "logic": behavioural.compile_logic(tmp_path, loop["n"])}
    plan = {"cycles": 90, "relock": None, "temps": [(0, table["temp"])]}
    data = behavioural.simulate(loop, table, plan, files, tmp_path, "smoke")

    # reset holds the codes, so the input moves only with the bias settling
    first, last = 20, 88
    assert np.ptp(data["ccode"][first:last + 1]) < 1e-6
    x, y = behavioural.full_frame(data["time"], data["xb"], data["yb"], loop["n"] * loop["f_ref"])
    error = behavioural.phase_error(x, y, loop["n"], first)
    period = 1 / loop["f_ref"]
    found = loop["n"] * loop["f_ref"] + (error[last - first] - error[0]) / ((last - first) * period)
    wanted = 1e9 * np.trapezoid(data["fring"][first:last + 1], data["time"][first:last + 1]) / (
        data["time"][last] - data["time"][first])
    assert found == pytest.approx(wanted, rel=1e-3)

    # The held samples are the ring's cosine and sine at each sampling edge. The
    # reset codes leave the ring some 500 MHz off, so the hold's own lag of a few
    # tens of ps turns the held angle by up to 0.2 rad and shrinks it by 2 %.
    held = np.arctan2(data["hs"][first:], data["hc"][first:])
    turn = np.angle(np.exp(1j * (held - 8 * np.arctan2(y[first:], x[first:]))))
    assert np.hypot(data["hc"][first:], data["hs"][first:]) == pytest.approx(1, abs=0.05)
    assert np.max(np.abs(turn)) < 0.3
    assert np.all(np.abs(np.hypot(data["xb"], data["yb"]) - 1) < 0.02)


# ---------------------------------------------------------------------------
# Ring table header parameters
# ---------------------------------------------------------------------------
def test_header_parameters_read_however_grouped():
    ctx = SimpleNamespace(header=CASES / "behavioural_header.spice")
    assert ring_table.header_param(ctx, "rfac") == pytest.approx(1.15)
    assert ring_table.header_param(ctx, "cfac") == pytest.approx(1.15)
    with pytest.raises(ring_table.TableError, match="xfac"):
        ring_table.header_param(ctx, "xfac")
