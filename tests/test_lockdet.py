# ---------------------------------------------------------------------------
# tests/test_lockdet.py : lockdet bench turn finding and replay
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benchload import GHZ, NS, PS, VDD, bench

lockdet = bench("lockdet")
BenchError = lockdet.BenchError


# ===========================================================================
# Synthetic records
# ===========================================================================
def sweep(theta, lock=100.0, late_turn=47.0, early_turn=-43.0, gain=0.5):
    """Records of a detector whose main sample rises through zero at lock and whose
    late and early samples change sign at lock + late_turn and lock + early_turn."""
    theta = np.asarray(theta, dtype=float)
    phi = np.radians(theta - lock)
    late = gain * np.sin(phi - np.radians(late_turn))
    early = gain * np.sin(phi - np.radians(early_turn))
    pos = (late > 0).astype(int)
    neg = (early < 0).astype(int)
    return {"theta": theta % 360, "main": gain * np.sin(phi), "late": late, "early": early,
            "pos": pos, "neg": neg, "err": pos | neg}


def rising(lock=100.0, step=9.7, count=15):
    return lock - 68 + step * np.arange(count)


# ===========================================================================
# Turns
# ===========================================================================
def test_turns_known_answer():
    found = lockdet.turns(sweep(rising()))
    assert found["lock_deg"] == pytest.approx(100.0, abs=0.2)
    assert found["turn_pos_deg"] == pytest.approx(47.0, abs=0.2)
    assert found["turn_neg_deg"] == pytest.approx(-43.0, abs=0.2)


def test_turns_falling_sweep_gives_the_same_answer():
    found = lockdet.turns(sweep(rising()[::-1]))
    assert found["turn_pos_deg"] == pytest.approx(47.0, abs=0.2)
    assert found["turn_neg_deg"] == pytest.approx(-43.0, abs=0.2)


def test_turns_keep_their_sides():
    found = lockdet.turns(sweep(rising(), late_turn=38.0, early_turn=-52.0))
    assert found["turn_pos_deg"] == pytest.approx(38.0, abs=0.2)
    assert found["turn_neg_deg"] == pytest.approx(-52.0, abs=0.2)


def test_turns_across_the_wrap_of_the_ring_cycle():
    found = lockdet.turns(sweep(rising(lock=350.0), lock=350.0))
    assert found["lock_deg"] == pytest.approx(350.0, abs=0.2)
    assert found["turn_pos_deg"] == pytest.approx(47.0, abs=0.2)
    assert found["turn_neg_deg"] == pytest.approx(-43.0, abs=0.2)


def test_full_circle_in_scrambled_order():
    theta = (100.0 + 137.5 * np.arange(40)) % 360
    found = lockdet.turns(sweep(theta))
    assert found["turn_pos_deg"] == pytest.approx(47.0, abs=0.3)
    assert found["turn_neg_deg"] == pytest.approx(-43.0, abs=0.3)


def test_early_comparator_on_the_positive_side_fails():
    table = sweep(rising())
    table["pos"], table["neg"] = table["neg"], table["pos"]
    with pytest.raises(BenchError, match="comparator turns"):
        lockdet.turns(table)


def test_flag_that_disagrees_with_its_sample_fails():
    table = sweep(rising())
    table["pos"] = np.roll(table["pos"], -1)
    table["pos"][-1] = 1
    table["err"] = table["pos"] | table["neg"]
    with pytest.raises(BenchError, match="keeps its sign"):
        lockdet.turns(table)


def test_sweep_short_of_a_turn_fails():
    theta = rising()[:11]
    with pytest.raises(BenchError, match="never turns on the positive side"):
        lockdet.turns(sweep(theta))


def test_wide_gap_at_a_turn_fails():
    theta = np.concatenate([rising()[:10], rising()[12:]])
    with pytest.raises(BenchError, match="degrees apart"):
        lockdet.turns(sweep(theta))


def test_flag_set_at_the_lock_point_fails():
    table = sweep(rising())
    table["err"] = np.ones_like(table["err"])
    with pytest.raises(BenchError, match="every phase"):
        lockdet.turns(table)


# ===========================================================================
# Garbled records
# ===========================================================================
def test_missing_column_fails():
    table = sweep(rising())
    del table["early"]
    with pytest.raises(BenchError, match="lack early"):
        lockdet.turns(table)


@pytest.mark.parametrize("name, value", [("main", np.nan), ("pos", 0.5), ("theta", "x")])
def test_garbled_value_fails(name, value):
    table = sweep(rising())
    column = list(table[name])
    column[3] = value
    table[name] = column
    with pytest.raises(BenchError):
        lockdet.turns(table)


def test_columns_of_unequal_length_fail():
    table = sweep(rising())
    table["late"] = table["late"][:-1]
    with pytest.raises(BenchError, match="one length"):
        lockdet.turns(table)


def test_two_rising_zeros_of_the_main_sample_fail():
    table = sweep(rising())
    table["main"] = np.sin(np.radians(table["theta"]) * 8)
    with pytest.raises(BenchError, match="rising zeros"):
        lockdet.turns(table)


# ===========================================================================
# Worst turn
# ===========================================================================
def test_error_picks_the_worst_turn_in_either_order():
    first = {"turn_pos_deg": 46.0, "turn_neg_deg": -44.5}
    second = {"turn_pos_deg": 43.0, "turn_neg_deg": -45.5}
    assert lockdet.turn_error([first, second]) == pytest.approx(2.0)
    assert lockdet.turn_error([second, first]) == pytest.approx(2.0)


def test_error_counts_the_negative_side():
    first = {"turn_pos_deg": 45.5, "turn_neg_deg": -48.0}
    second = {"turn_pos_deg": 44.0, "turn_neg_deg": -45.0}
    assert lockdet.turn_error([first, second]) == pytest.approx(3.0)
    assert lockdet.turn_error([second, first]) == pytest.approx(3.0)


def test_error_of_a_swapped_sign_is_large():
    swapped = {"turn_pos_deg": -45.0, "turn_neg_deg": 45.0}
    assert lockdet.turn_error([swapped]) == pytest.approx(90.0)


def test_error_without_turns_fails():
    with pytest.raises(BenchError):
        lockdet.turn_error([])


# ===========================================================================
# Waveform measurements
# ===========================================================================
def ring(time, freq, start=0.0):
    angle = 2 * np.pi * freq * (time - start)
    return 0.17 + 0.17 * np.sin(angle), 0.17 - 0.17 * np.sin(angle)


def test_ring_phase_known_answer():
    freq = 5 * GHZ
    time = np.arange(0, 2 * NS, 0.5 * PS)
    ph0, ph4 = ring(time, freq, start=13 * PS)
    instants = np.array([1 * NS + 13 * PS + 50 * PS, 1 * NS + 13 * PS + 150 * PS])
    phases, found = lockdet.ring_phase(time, ph0, ph4, instants)
    assert phases == pytest.approx([90.0, 270.0], abs=0.2)
    assert found == pytest.approx(freq, rel=1e-3)


def test_ring_phase_outside_the_ring_fails():
    time = np.arange(0, 1 * NS, 0.5 * PS)
    ph0, ph4 = ring(time, 5 * GHZ)
    with pytest.raises(BenchError, match="both sides"):
        lockdet.ring_phase(time, ph0, ph4, np.array([0.999 * NS]))


def test_harmonics_known_answer():
    bins = 96
    x = (np.arange(bins) + 0.5) / bins
    values = 0.17 + 0.2 * np.cos(2 * np.pi * x + 0.3) + 0.04 * np.cos(6 * np.pi * x - 1.1)
    mean, amplitudes, phases, residual = lockdet.harmonics(values, 5)
    assert mean == pytest.approx(0.17, abs=1e-6)
    assert amplitudes[0] == pytest.approx(0.2, abs=1e-6)
    assert phases[0] == pytest.approx(0.3, abs=1e-6)
    assert amplitudes[2] == pytest.approx(0.04, abs=1e-6)
    assert phases[2] == pytest.approx(-1.1, abs=1e-6)
    assert residual < 1e-9


def test_harmonics_of_a_short_profile_fail():
    with pytest.raises(BenchError, match="too few"):
        lockdet.harmonics(np.zeros(10), 9)


def test_logic_level():
    assert lockdet.logic_level(0.02, VDD, "ph_err") == 0
    assert lockdet.logic_level(0.69, VDD, "ph_err") == 1
    with pytest.raises(BenchError, match="not a logic level"):
        lockdet.logic_level(0.35, VDD, "ph_err")


def synthetic_run(freq=4 * GHZ + 10e6, flag_level=VDD):
    time = np.arange(0, 13 * NS, 1 * PS)
    ph0, ph4 = ring(time, freq)
    ref = np.where((time % (4 * NS)) < 2 * NS, VDD, 0.0)
    gate_p = np.where((time % (4 * NS)) < 2 * NS, 0.98, 0.0)
    steps = np.floor(time / (4 * NS))
    held = 0.1 * (steps - 1)
    zero = np.zeros_like(time)
    flag = np.where(steps >= 2, flag_level, 0.0)
    return {"time": time, "ph0": ph0, "ph4": ph4, "ref": ref, "gate_p": gate_p,
            "vsam_p": held, "vsam_n": zero, "xlockdet.sq_p": -held, "xlockdet.sq_n": zero,
            "xlockdet.sr_p": 2 * held, "xlockdet.sr_n": zero,
            "xlockdet.pos_q": flag, "xlockdet.neg_q": zero, "ph_err": flag, "vbp": zero}


def test_records_with_a_missing_probe_fail():
    data = synthetic_run()
    del data["xlockdet.sr_n"]
    with pytest.raises(BenchError, match="lacks xlockdet.sr_n"):
        lockdet.records(data, VDD, 1 * NS)


def test_records_with_a_flag_between_levels_fail():
    with pytest.raises(BenchError, match="not a logic level"):
        lockdet.records(synthetic_run(flag_level=VDD / 2), VDD, 1 * NS)


def test_records_read_phase_samples_and_flags():
    freq = 4 * GHZ + 10e6
    table = lockdet.records(synthetic_run(freq), VDD, 1 * NS)
    expected = [(360 * freq * sample) % 360 for sample in (2 * NS, 6 * NS, 10 * NS)]
    assert table["theta"] == pytest.approx(expected, abs=1.0)
    assert table["main"] == pytest.approx([-0.1, 0.0, 0.1], abs=1e-9)
    assert table["late"] == pytest.approx([0.1, 0.0, -0.1], abs=1e-9)
    assert table["early"] == pytest.approx([-0.2, 0.0, 0.2], abs=1e-9)
    assert list(table["err"]) == [0, 0, 1]
    assert list(table["pos"]) == [0, 0, 1]
    assert list(table["neg"]) == [0, 0, 0]
