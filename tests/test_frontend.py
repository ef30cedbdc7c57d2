# ---------------------------------------------------------------------------
# tests/test_frontend.py : known-answer tests of the frontend bench figures
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest

from benchload import GHZ, NS, PS, VDD, bench

frontend = bench("frontend")


# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------
def ring_waves(freq=5 * GHZ, low=0.0, high=0.33, stop=6 * NS, step=1 * PS, delay=0.0):
    """ph0 as a clipped sine from low to high, ph4 its complement, ph0 rising at delay."""
    time = np.arange(0.0, stop, step)
    shape = np.clip(1.5 * np.sin(2 * math.pi * freq * (time - delay)), -1, 1)
    middle, half = (low + high) / 2, (high - low) / 2
    return {"time": time, "ph0": middle + half * shape, "ph4": middle - half * shape}


def tracking_waves(cycles, swing_p, swing_n, middle=0.34, freq=5 * GHZ):
    time = np.arange(0.0, (cycles * frontend.TREF + 1 * NS), 1 * PS)
    shape = np.sin(2 * math.pi * freq * time)
    return {"time": time, "vbuf_p": middle + swing_p / 2 * shape, "vbuf_n": middle - swing_n / 2 * shape}


# ---------------------------------------------------------------------------
# Ring waveform
# ---------------------------------------------------------------------------
def test_ring_profile_frequency_levels_and_order():
    profile = frontend.ring_profile(ring_waves(freq=4.8 * GHZ, low=0.01, high=0.31))
    assert profile["frequency"] == pytest.approx(4.8 * GHZ, rel=1e-4)
    assert profile["low"] == pytest.approx(0.01, abs=2e-3)
    assert profile["high"] == pytest.approx(0.31, abs=2e-3)

    # ph0 is high in the first half of a period that starts at its rise, ph4 in the second
    half = frontend.PROFILE_BINS // 2
    assert profile["ph0"][:half].mean() > 0.25 > profile["ph0"][half:].mean()
    assert profile["ph4"][half:].mean() > 0.25 > profile["ph4"][:half].mean()


def test_ring_profile_fills_every_bin_when_the_step_divides_the_period():
    # 40 points a 200 ps period land on the same 40 phases each cycle, fewer than the bins
    profile = frontend.ring_profile(ring_waves(freq=5 * GHZ, step=5 * PS, delay=1.3 * PS))
    assert profile["frequency"] == pytest.approx(5 * GHZ, rel=1e-4)
    assert np.all(np.isfinite(profile["ph0"])) and np.all(np.isfinite(profile["ph4"]))
    half = frontend.PROFILE_BINS // 2
    assert profile["ph0"][:half].mean() > 0.25 > profile["ph0"][half:].mean()
    assert profile["ph4"][half:].mean() > 0.25 > profile["ph4"][:half].mean()
    # the interpolated profile matches the one from a fine step within a few mV
    fine = frontend.ring_profile(ring_waves(freq=5 * GHZ, step=0.1 * PS, delay=1.3 * PS))
    assert np.max(np.abs(profile["ph0"] - fine["ph0"])) < 0.02


def test_ring_profile_refuses_too_few_samples_a_period():
    with pytest.raises(frontend.BenchError, match="too sparse"):
        frontend.ring_profile(ring_waves(freq=5 * GHZ, step=20 * PS, delay=1.3 * PS))


def test_ring_profile_rejects_a_ring_that_never_started():
    waves = ring_waves()
    waves["ph0"] = np.full(waves["time"].size, 0.02)
    waves["ph4"] = np.full(waves["time"].size, 0.30)
    with pytest.raises(frontend.BenchError, match="did not start"):
        frontend.ring_profile(waves)


def test_ring_profile_rejects_a_short_run():
    with pytest.raises(frontend.BenchError, match="crossings"):
        frontend.ring_profile(ring_waves(freq=0.3 * GHZ, stop=6 * NS))


def test_replay_repeats_the_profile_at_the_target_period():
    profile = frontend.ring_profile(ring_waves())
    text = frontend.replay_drive(profile, 4.5 * GHZ, 1.1 / (4.5 * GHZ))
    sources = re.findall(r"^Vph[04] .*pwl\((.*)\) r=0 td=(\S+)$", text, re.M)
    assert len(sources) == 2
    for points, delay in sources:
        values = [float(token) for token in points.split()]
        assert values[0] == 0.0
        assert values[-2] == pytest.approx(1 / (4.5 * GHZ), rel=1e-4)
        assert values[1] == pytest.approx(values[-1])
        assert float(delay) == pytest.approx(0.1 / (4.5 * GHZ), rel=1e-3)


def test_replay_rejects_a_garbled_profile():
    profile = frontend.ring_profile(ring_waves())
    profile["ph4"] = profile["ph4"].copy()
    profile["ph4"][3] = float("nan")
    with pytest.raises(frontend.BenchError, match="ph4"):
        frontend.replay_drive(profile, 5 * GHZ, 0.0)


def test_ring_drive_sets_the_band_bits():
    text = frontend.ring_drive(12, VDD)
    levels = {bit: float(value) for bit, value in re.findall(r"^Vcoarse(\d) \S+ vss (\S+)$", text, re.M)}
    assert levels == {"4": 0.0, "3": VDD, "2": VDD, "1": 0.0, "0": 0.0}
    with pytest.raises(frontend.BenchError, match="outside"):
        frontend.ring_drive(32, VDD)


class FakeContext:
    def include(self, *assemblies):
        return "".join(f".include {name}.sp\n" for name in assemblies)


def test_ring_deck_shares_vbp_between_ring_and_isobuf():
    deck = frontend.frontend_deck(FakeContext(), frontend.ring_drive(8, VDD), 4, ring=True)
    assert ".include ring_vco.sp" in deck
    ring = re.search(r"^\+ .* track kick (\S+) vp_p vp_n vi vdd_ring vss ring_vco$", deck, re.M)
    isobuf = re.search(r"^Xisobuf ph0 ph4 vbuf_p vbuf_n (\S+) vdd_isobuf vss isobuf$", deck, re.M)
    bias = re.search(r"^Xbias ref nsel2 nsel1 nsel0 (\S+) ", deck, re.M)
    assert ring and isobuf and bias
    assert ring.group(1) == isobuf.group(1) == bias.group(1) == "vbias"
    assert re.search(r"^Vnsel1 nsel1 vss \{vdd\}$", deck, re.M)
    assert re.search(r"^Vnsel0 nsel0 vss \{0\}$", deck, re.M)


# ---------------------------------------------------------------------------
# Swing and common mode
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("swing_p, swing_n", [(0.50, 0.46), (0.46, 0.50)])
def test_swing_is_the_smaller_side(swing_p, swing_n):
    waves = tracking_waves(4, swing_p, swing_n)
    assert frontend.swing_figure(waves, 4) == pytest.approx(460, abs=1)


def test_common_mode_of_the_outputs():
    waves = tracking_waves(4, 0.5, 0.5, middle=0.36)
    waves["vbuf_n"] = waves["vbuf_n"] - 0.04
    assert frontend.output_common_mode(waves, 4) == pytest.approx(0.34, abs=1e-3)


def test_swing_fails_on_a_run_cut_short():
    waves = tracking_waves(2, 0.5, 0.5)
    with pytest.raises(frontend.BenchError, match="tracking window"):
        frontend.swing_figure(waves, 4)


def test_held_values_in_the_pulse_phase():
    time = np.arange(0.0, 3 * frontend.TREF + 1 * NS, 1 * PS)
    waves = {"time": time, "vsam_p": np.full(time.size, 0.36), "vsam_n": np.full(time.size, 0.30)}
    assert frontend.sampled_difference(waves, 2) == pytest.approx(0.06)
    assert frontend.held_common_mode(waves, 2) == pytest.approx(0.33)


# ---------------------------------------------------------------------------
# Detector
# ---------------------------------------------------------------------------
def test_detector_gain_from_a_falling_slope():
    offsets = np.array(frontend.FINE_OFFSETS_PS) * PS
    freq = 4.5 * GHZ
    gain = 0.5
    values = 0.003 - gain * 2 * math.pi * freq * offsets
    found, intercept, residual = frontend.detector_slope(offsets, values, freq)
    assert found == pytest.approx(gain, rel=1e-6)
    assert intercept == pytest.approx(0.003)
    assert residual == pytest.approx(0, abs=1e-9)

    # a rising slope is a sign error and reads negative
    assert frontend.detector_slope(offsets, -values, freq)[0] == pytest.approx(-gain, rel=1e-6)


def test_detector_slope_rejects_a_garbled_scan():
    with pytest.raises(frontend.BenchError, match="garbled"):
        frontend.detector_slope([0, 1e-12, 2e-12], [0.1, float("nan"), 0.0], 4.5 * GHZ)


def test_lock_point_takes_the_falling_zero():
    offsets = [k * 10 * PS for k in range(8)]
    values = [-0.2, 0.1, 0.3, 0.1, -0.1, -0.3, -0.4, -0.3]
    assert frontend.lock_point(offsets, values) == pytest.approx(35 * PS)

    # reversed, the only falling zero sits between the first rise and its peak
    reversed_values = values[::-1]
    assert frontend.lock_point(offsets, reversed_values) == pytest.approx(60 * PS + 10 * PS * 0.2 / 0.5)


def test_lock_point_without_a_zero_fails():
    with pytest.raises(frontend.BenchError, match="no falling zero"):
        frontend.lock_point([k * 10 * PS for k in range(8)], [0.1] * 8)


# ---------------------------------------------------------------------------
# Device stress
# ---------------------------------------------------------------------------
CASES = Path(__file__).resolve().parent / "cases"
STRESS_NETS = {"ref": "ref", "gate_p": "gate_p", "vboost": "vboost", "vss": "vss"}


def stress_waves(peak_at=1 * NS, peak=1.12):
    """ref pulses 0 to VDD, vboost at 1.0 V with one bump to peak, gate_p the inverse of ref on the rail."""
    time = np.arange(0.0, 4 * NS, 1 * PS)
    ref = VDD * (np.sin(2 * math.pi * time / (2 * NS)) > 0)
    boost = 1.0 + (peak - 1.0) * np.exp(-((time - peak_at) / (20 * PS)) ** 2)
    return {"time": time, "ref": ref, "vboost": boost, "gate_p": np.where(ref > 0, 0.0, boost),
            "vss": np.zeros(time.size)}


def test_subckt_devices_joins_continuations_and_skips_other_cells():
    devices = frontend.subckt_devices((CASES / "frontend_stress.sp").read_text(), "hbinv")
    assert devices == [("Np_up", ["gate_p", "ref", "vboost", "vboost"]),
                       ("Nn_down", ["gate_p", "ref", "vss", "vss"])]


@pytest.mark.parametrize("name, message", [("nocell", "no subcircuit nocell"),
                                           ("empty", "no transistors"),
                                           ("open", "no .ends")])
def test_subckt_devices_rejects_a_missing_or_broken_cell(name, message):
    with pytest.raises(frontend.BenchError, match=message):
        frontend.subckt_devices((CASES / "frontend_stress.sp").read_text(), name)


def test_subckt_devices_rejects_a_short_device_line():
    with pytest.raises(frontend.BenchError, match="short device line"):
        frontend.subckt_devices(".subckt hbinv a b\nNn_cut a b a\n.ends\n", "hbinv")


def test_max_terminal_voltage_finds_the_peak_and_its_device():
    devices = [("Np_up", ["gate_p", "ref", "vboost", "vboost"]), ("Nn_down", ["gate_p", "ref", "vss", "vss"])]
    # the bump comes while ref is high, so gate_p is low and only Np_up spans it
    value, device, when = frontend.max_terminal_voltage(stress_waves(peak_at=0.5 * NS), devices, STRESS_NETS)
    assert value == pytest.approx(1.12, abs=1e-6)
    assert device == "Np_up"
    assert when == pytest.approx(0.5 * NS, abs=1 * PS)

    # Nn_down sees the settled rail on gate_p while ref is low, never the bump
    value, device, _ = frontend.max_terminal_voltage(stress_waves(peak_at=0.5 * NS), devices[1:], STRESS_NETS)
    assert value == pytest.approx(1.0, abs=1e-6)
    assert device == "Nn_down"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_max_terminal_voltage_takes_the_worst_device_in_either_order(order):
    waves = stress_waves(peak_at=0.5 * NS, peak=1.05)
    waves["gate_n"] = np.full(waves["time"].size, 1.16)
    nets = dict(STRESS_NETS, gate_n="gate_n")
    devices = [("Nn_low", ["gate_p", "ref", "vss", "vss"]), ("Nn_high", ["gate_n", "ref", "vss", "vss"])]
    value, device, _ = frontend.max_terminal_voltage(waves, [devices[k] for k in order], nets)
    assert value == pytest.approx(1.16)
    assert device == "Nn_high"


def test_max_terminal_voltage_rejects_missing_or_garbled_waveforms():
    devices = [("Np_up", ["gate_p", "ref", "vboost", "vboost"])]
    waves = stress_waves()
    del waves["vboost"]
    with pytest.raises(frontend.BenchError, match="no waveform of vboost"):
        frontend.max_terminal_voltage(waves, devices, STRESS_NETS)
    with pytest.raises(frontend.BenchError, match="no waveform of fly9"):
        frontend.max_terminal_voltage(stress_waves(), [("Np_x", ["fly9", "ref", "vss", "vss"])], STRESS_NETS)
    waves = stress_waves()
    waves["ref"] = waves["ref"].copy()
    waves["ref"][10] = float("nan")
    with pytest.raises(frontend.BenchError, match="garbled"):
        frontend.max_terminal_voltage(waves, devices, STRESS_NETS)


def test_every_hbinv_net_has_a_saved_waveform():
    cell = (Path(__file__).resolve().parent.parent / "cells" / "hbinv.sp").read_text()
    nets = {net for _, terminals in frontend.subckt_devices(cell, "hbinv") for net in terminals}
    assert nets <= set(frontend.HBINV_NETS)
    assert set(frontend.HBINV_NETS.values()) <= set(frontend.NAMES)
    assert len(frontend.NAMES) == len(frontend.MAIN_VECTORS)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(frontend.BenchError, match="no waveform file"):
        frontend.read_waves(tmp_path / "waves.txt", ["vbuf_p"])


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(vbuf_p)\n" + "\n".join(f"{k}e-12 0.3 0.1" for k in range(200)) + "\n")
    with pytest.raises(frontend.BenchError, match="garbled"):
        frontend.read_waves(path, ["vbuf_p"])
