# ---------------------------------------------------------------------------
# tests/test_servo.py : degeneration servo bench measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benchload import NS, bench

servo = bench("servo")

CELL = """Csc_a     sc_a     vss      {22f*cfac}      $ first
Csc_b     sc_b     vss      {0.03p*cfac}    $ second
"""


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
def approach(tau, final=20e-6, stop=400 * NS):
    time = np.linspace(0, stop, 40001)
    return time, final * (1 - np.exp(-time / tau))


def test_exponential_settles_within_a_period_of_its_time_constant_times_ln_100():
    time, value = approach(30 * NS)
    settle, final = servo.settle_time(time, value, 0.01, 40 * NS)
    assert final == pytest.approx(20e-6 * (1 - np.exp(-380 / 30)), rel=1e-4)
    assert 30 * NS * np.log(100) - 4 * NS <= settle <= 30 * NS * np.log(100) + 4 * NS


def test_slower_approach_settles_later():
    fast, _ = servo.settle_time(*approach(20 * NS), 0.01, 40 * NS)
    slow, _ = servo.settle_time(*approach(40 * NS), 0.01, 40 * NS)
    assert slow == pytest.approx(2 * fast, abs=8 * NS)


def test_ripple_at_the_reference_rate_is_averaged_out():
    time, value = approach(20 * NS)
    rippled = value * (1 + 0.05 * np.sin(2 * np.pi * time / (4 * NS)))
    plain, _ = servo.settle_time(time, value, 0.01, 40 * NS)
    settle, _ = servo.settle_time(time, rippled, 0.01, 40 * NS)
    assert settle == pytest.approx(plain, abs=4 * NS)


def test_overshoot_counts_until_it_returns():
    time = np.linspace(0, 400 * NS, 40001)
    value = 1.0 + 0.05 * ((time > 90 * NS) & (time < 110 * NS))
    settle, _ = servo.settle_time(time, value, 0.01, 40 * NS)
    assert settle == pytest.approx(112 * NS, abs=0.5 * NS)


def test_record_still_moving_at_its_end_fails():
    time = np.linspace(0, 400 * NS, 4001)
    with pytest.raises(servo.BenchError, match="never settles"):
        servo.settle_time(time, time / NS + 1.0, 0.01, 40 * NS)


@pytest.mark.parametrize("time, value", [
    (np.linspace(0, 1, 5), np.ones(5)),
    (np.linspace(0, 1, 20), np.r_[np.ones(19), np.nan]),
    (np.r_[np.linspace(0, 1, 19), 0.5], np.ones(20)),
])
def test_short_or_garbled_record_fails(time, value):
    with pytest.raises(servo.BenchError):
        servo.settle_time(time, value, 0.01, 0.1)


# ---------------------------------------------------------------------------
# Design value
# ---------------------------------------------------------------------------
def test_switched_capacitance_reads_both_capacitors_with_units():
    assert servo.switched_capacitance(CELL) == pytest.approx(52e-15, rel=1e-12)


def test_missing_switched_capacitor_fails():
    with pytest.raises(servo.BenchError, match="Csc_b"):
        servo.switched_capacitance(CELL.splitlines()[0])


def test_unscaled_switched_capacitor_fails():
    with pytest.raises(servo.BenchError, match="Csc_a"):
        servo.switched_capacitance(CELL.replace("{22f*cfac}", "22f"))


def test_target_follows_capacitance_cfac_and_reference():
    base = servo.target_gm(44e-15, 1.0)
    assert base == pytest.approx(460 / 60 * 8 / 32 * 44e-15 * 250e6, rel=1e-12)
    assert servo.target_gm(44e-15, 1.15) == pytest.approx(1.15 * base, rel=1e-12)
    assert servo.target_gm(44e-15, 1.0, f_ref=125e6) == pytest.approx(base / 2, rel=1e-12)


def test_cfac_from_header_and_missing_cfac():
    assert servo.corner_cfac(".temp 125\n.param rfac=1.15\n.param cfac=0.85\n") == 0.85
    with pytest.raises(servo.BenchError, match="cfac"):
        servo.corner_cfac(".temp 125\n.param rfac=1.15\n")
