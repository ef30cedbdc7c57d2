# ---------------------------------------------------------------------------
# tests/test_prescaler.py : known-answer tests of the div8 count
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benchload import GHZ, PS, VDD, bench, pulses

prescaler = bench("prescaler")

PERIOD = 1 / (4.5 * GHZ)
DELAY = 35 * PS
START = prescaler.COUNT_FROM


def clock_rises(count=60):
    return START + 0.3 * PERIOD + PERIOD * np.arange(count)


def divided_rises(clock, ratio=8, first=3):
    return clock[first::ratio] + DELAY


# ---------------------------------------------------------------------------
# Count of edge times
# ---------------------------------------------------------------------------
def test_exact_division_has_no_miscount():
    clock = clock_rises()
    bad, periods = prescaler.miscounts(clock, divided_rises(clock), START, clock[-1] + PERIOD / 2)
    assert (bad, periods) == (0, 7)


@pytest.mark.parametrize("ratio", [4, 16, 7, 9])
def test_wrong_ratio_is_counted(ratio):
    clock = clock_rises()
    divided = divided_rises(clock, ratio)
    bad, periods = prescaler.miscounts(clock, divided, START, clock[-1] + PERIOD / 2)
    assert periods == divided.size - 1
    assert bad >= periods


def test_one_long_and_one_short_period():
    clock = clock_rises()
    divided = divided_rises(clock)
    divided[3] += PERIOD
    bad, periods = prescaler.miscounts(clock, divided, START, clock[-1] + PERIOD / 2)
    assert (bad, periods) == (2, 7)


def test_stuck_divider_scores_the_window():
    clock = clock_rises(60)
    bad, periods = prescaler.miscounts(clock, [], START, clock[-1] + PERIOD / 2)
    assert (bad, periods) == (7, 0)


def test_divider_that_stops_scores_the_rest():
    clock = clock_rises(60)
    divided = divided_rises(clock)[:3]
    bad, periods = prescaler.miscounts(clock, divided, START, clock[-1] + PERIOD / 2)
    assert (bad, periods) == (5, 2)


def test_divider_that_starts_late_scores_the_lead():
    clock = clock_rises(60)
    divided = divided_rises(clock, first=27)
    bad, periods = prescaler.miscounts(clock, divided, START, clock[-1] + PERIOD / 2)
    assert (bad, periods) == (3, 4)


def test_edges_outside_the_window_are_left_out():
    clock = clock_rises(80)
    divided = divided_rises(clock)
    divided = np.concatenate([divided[:2], divided[2:3] + PERIOD, divided[3:]])
    stop = clock[-1] + PERIOD / 2
    assert prescaler.miscounts(clock, divided, START, stop)[0] == 2
    assert prescaler.miscounts(clock, divided, divided[2] + PERIOD, stop) == (0, 6)


def test_count_refuses_bad_input():
    clock = clock_rises()
    divided = divided_rises(clock)
    stop = clock[-1] + PERIOD
    with pytest.raises(prescaler.BenchError, match="not increasing"):
        prescaler.miscounts(clock[::-1], divided, START, stop)
    with pytest.raises(prescaler.BenchError, match="finite"):
        prescaler.miscounts(np.append(clock, np.nan), divided, START, stop)
    with pytest.raises(prescaler.BenchError, match="empty"):
        prescaler.miscounts(clock, divided, stop, START)
    with pytest.raises(prescaler.BenchError, match="clock rises"):
        prescaler.miscounts(clock[:20], divided, START, stop)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
def record(divided, clock, stop):
    time = np.arange(0.0, stop, 1 * PS)
    data = {"time": time, "phb0": pulses(time, clock, width=PERIOD / 2, edge=8 * PS),
            "kick": np.where(time < prescaler.KICK_END, VDD, 0.0)}
    data["div8"] = pulses(time, divided, width=4 * PERIOD, edge=15 * PS)
    return data


def test_record_of_a_working_divider():
    clock = clock_rises(40)
    data = record(divided_rises(clock), clock, clock[-1] + PERIOD / 3)
    bad, periods, frequency = prescaler.point_count(data, VDD)
    assert (bad, periods) == (0, 4)
    assert frequency == pytest.approx(4.5 * GHZ, rel=1e-3)


def test_record_counts_rising_div8_edges():
    # rises every eight clocks, falls alternately after three and five
    clock = clock_rises(40)
    rises = divided_rises(clock)
    time = np.arange(0.0, clock[-1] + PERIOD / 3, 1 * PS)
    data = record(rises, clock, time[-1] + PS)
    levels = np.zeros(time.size)
    for index, rise in enumerate(rises):
        width = (3 if index % 2 else 5) * PERIOD
        levels = np.maximum(levels, pulses(time, [rise], width=width, edge=15 * PS))
    data["div8"] = levels
    assert prescaler.point_count(data, VDD)[:2] == (0, 4)


def test_record_of_a_stuck_divider():
    clock = clock_rises(40)
    data = record([], clock, clock[-1] + PERIOD / 3)
    data["div8"] = np.full(data["time"].size, 0.55 * VDD)
    assert prescaler.point_count(data, VDD)[:2] == (5, 0)


def test_record_without_div8_fails():
    clock = clock_rises(40)
    data = record(divided_rises(clock), clock, clock[-1] + PERIOD / 3)
    del data["div8"]
    with pytest.raises(prescaler.BenchError, match="div8"):
        prescaler.point_count(data, VDD)


def test_spread_in_both_orders():
    assert prescaler.spread([2.9 * GHZ, 6.4 * GHZ]) == (2.9 * GHZ, 6.4 * GHZ)
    assert prescaler.spread([6.4 * GHZ, 2.9 * GHZ]) == (2.9 * GHZ, 6.4 * GHZ)
    with pytest.raises(prescaler.BenchError):
        prescaler.spread([])
    with pytest.raises(prescaler.BenchError):
        prescaler.spread([1.0, np.nan])


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def test_run_ends_a_counted_number_of_clocks_after_the_period_read():
    text = prescaler.stops(VDD)
    assert f"+ {prescaler.RUN_CLOCKS} * period" in text
    assert text.count("stop when v(phb0) >") == 2
    assert prescaler.RUN_CLOCKS >= (prescaler.PERIODS + 1) * prescaler.RATIO
    assert prescaler.LIMIT * prescaler.SLOWEST > prescaler.RUN_CLOCKS


def test_range_points_reach_both_ends():
    codes = [(coarse, fine) for _, coarse, fine, _ in prescaler.POINTS]
    assert (31, 0) in codes and (0, 63) in codes
