# ---------------------------------------------------------------------------
# tests/test_pumps.py : ring supply proportional path measurement
# ---------------------------------------------------------------------------
import re
from types import SimpleNamespace

import numpy as np
import pytest

from ardsample.spice import SimulationError
from benchload import GHZ, bench

pumps = bench("pumps")

LEVELS = np.round(np.arange(-0.15, 0.1501, 0.025), 4)
CENTRE = 4.5 * GHZ


def bent(gain, upper_bend=None, lower_bend=None, slope=0.5):
    """Frequencies on a line of gain %/V whose slope drops to slope x gain past each bend."""
    change = []
    for level in LEVELS:
        bend = upper_bend if level > 0 else lower_bend
        if bend is None or abs(level) <= bend:
            change.append(gain * level)
        else:
            change.append(gain * np.sign(level) * (bend + slope * (abs(level) - bend)))
    return CENTRE * (1 + np.array(change) / 100)


# ---------------------------------------------------------------------------
# Gain and linear range
# ---------------------------------------------------------------------------
def test_straight_line_gives_its_gain_and_the_whole_sweep():
    gain, linear, beyond = pumps.proportional_path(LEVELS, bent(4.0))
    assert gain == pytest.approx(4.0, rel=1e-9)
    assert linear == pytest.approx(0.6, rel=1e-9)
    assert beyond


def test_falling_line_keeps_its_sign():
    gain, linear, beyond = pumps.proportional_path(LEVELS, bent(-4.0))
    assert gain == pytest.approx(-4.0, rel=1e-9)
    assert linear == pytest.approx(0.6, rel=1e-9)
    assert beyond


def test_bend_ends_the_range_where_the_error_reaches_ten_percent():
    # half the slope past 0.08 V: the error is 0.5 (x - 0.08) / x, 10 % at 0.1 V
    gain, linear, beyond = pumps.proportional_path(LEVELS, bent(4.0, 0.08, 0.08))
    assert gain == pytest.approx(4.0, rel=1e-9)
    assert linear == pytest.approx(0.4, rel=1e-6)
    assert not beyond


def test_range_is_the_smaller_side_in_either_order():
    # a bend at 0.04 V reaches 10 % at 0.05 V, one at 0.08 V at 0.1 V
    _, upper_short, _ = pumps.proportional_path(LEVELS, bent(4.0, 0.04, 0.08))
    _, lower_short, _ = pumps.proportional_path(LEVELS, bent(4.0, 0.08, 0.04))
    assert upper_short == pytest.approx(0.2, rel=1e-6)
    assert lower_short == pytest.approx(0.2, rel=1e-6)


def test_range_interpolates_between_levels():
    # a slope of 0.76 past 0.05 V: errors 0.08 at 0.075 V and 0.12 at 0.1 V
    _, linear, _ = pumps.proportional_path(LEVELS, bent(4.0, 0.05, 0.05, slope=0.76))
    assert linear == pytest.approx(4.0 * (0.075 + 0.5 * 0.025), rel=1e-6)


def test_order_of_the_levels_does_not_matter():
    order = np.random.default_rng(7).permutation(LEVELS.size)
    frequencies = bent(4.0, 0.04, 0.08)
    assert pumps.proportional_path(LEVELS[order], frequencies[order]) == \
        pytest.approx(pumps.proportional_path(LEVELS, frequencies))


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("garble", ["nan", "length", "no_centre", "repeat", "flat", "negative", "one_side"])
def test_garbled_input_fails(garble):
    levels, frequencies = LEVELS.copy(), bent(4.0)
    if garble == "nan":
        frequencies[3] = np.nan
    elif garble == "length":
        frequencies = frequencies[:-1]
    elif garble == "no_centre":
        levels = levels + 0.01
    elif garble == "repeat":
        levels[-1] = levels[-2]
    elif garble == "flat":
        frequencies = np.full(levels.size, CENTRE)
    elif garble == "negative":
        frequencies[0] = -frequencies[0]
    elif garble == "one_side":
        levels, frequencies = levels[5:], frequencies[5:]
    with pytest.raises(SimulationError):
        pumps.proportional_path(levels, frequencies)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
CONTEXT = SimpleNamespace(vdd=0.7, include=lambda *names: "* includes\n")


def source_points(deck, name):
    line = re.search(rf"^{name}\s.*$", deck, re.M).group(0)
    numbers = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_deck_steps_vp_about_the_common_mode():
    levels = list(LEVELS)
    deck, stop = pumps.supply_deck(CONTEXT, 12, levels, 3e-12)
    assert len(re.findall(r"^Vvp_p\s", deck, re.M)) == 1
    assert len(re.findall(r"^Vvp_n\s", deck, re.M)) == 1
    time_p, value_p = source_points(deck, "Vvp_p")
    time_n, value_n = source_points(deck, "Vvp_n")
    for index, level in enumerate(levels):
        middle = pumps.SUPPLY_FIRST + (index + 0.5) * pumps.SUPPLY_HOLD
        high, low = np.interp(middle, time_p, value_p), np.interp(middle, time_n, value_n)
        assert high - low == pytest.approx(level, abs=1e-9)
        assert (high + low) / 2 == pytest.approx(pumps.SUPPLY_COMMON, abs=1e-9)
    assert stop == pytest.approx(pumps.SUPPLY_FIRST + len(levels) * pumps.SUPPLY_HOLD)


def test_deck_without_vp_sources_fails(monkeypatch):
    monkeypatch.setattr(pumps.ring, "deck", lambda *args, **kwargs: "* no vp sources\n.end\n")
    with pytest.raises(SimulationError):
        pumps.supply_deck(CONTEXT, 12, list(LEVELS), 3e-12)


# ---------------------------------------------------------------------------
# Model pump deck with the degeneration servo
# ---------------------------------------------------------------------------
PUMP_TEXT = """* blocks
Xbias ref nsel2 nsel1 nsel0 vbp ibias_p ibias_i vdd_bias 0 bias
Xpscp vsam_p vsam_n pul vcp_p vcp_n ibias_p vdd_pumps 0 pscp
Xiscp vsam_p vsam_n pul iout ibias_i vdd_pumps 0 iscp
"""


def fake_deck(text):
    calls = []

    def deck(ctx, common, nsel, output, plan=None, step=None):
        calls.append(plan)
        return text, {}, {}
    return deck, calls


def test_servo_deck_wires_vdeg_into_both_pumps_and_settles_first():
    deck, calls = fake_deck(PUMP_TEXT)
    text, _, _ = pumps.with_servo(deck)(None, 0.35, 2, "out.txt")
    assert "Xpscp vsam_p vsam_n pul vcp_p vcp_n ibias_p vdeg vdd_pumps 0 pscp" in text
    assert "Xiscp vsam_p vsam_n pul iout ibias_i vdeg vdd_pumps 0 iscp" in text
    assert text.count("gm_servo") == 1
    assert calls[0][0] == ("settle", 0.0, pumps.SERVO_SETTLE_CYCLES)
    assert [label for label, _, _ in calls[0][1:]] == ["zero", "plus", "minus"]


def test_servo_deck_without_a_pump_line_fails():
    deck, _ = fake_deck(PUMP_TEXT.replace("Xiscp", "* Xiscp"))
    with pytest.raises(SimulationError, match="1 of 2"):
        pumps.with_servo(deck)(None, 0.35, 2, "out.txt")
