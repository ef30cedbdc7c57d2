#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/pumps.py : pumps, filters and clocked comparators
# ---------------------------------------------------------------------------
import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ring  # noqa: E402
from ardsample import measure as waveform, spice  # noqa: E402

PERIOD = 4e-9
REF_DELAY = 1e-9
SETTLE_CYCLES = 60
NSEL_SETTLE_CYCLES = 10
VSAM_STEP = 0.01
VSAM_LARGE = 0.3
VSAM_LEVELS = (0.05, 0.15, 0.3)
VSAM_SOURCE_OHM = 1e3
VSAM_HOLD_CAP = "20f"
VP_LOAD = "3f"
LOGIC_LOAD = "1f"
# A 200 Ohm source straight onto a few gates leaves a 0.1 ps node that stalls
# ngspice, so every driven control net gets the source's own 5 fF.
SOURCE_CAP = "5f"

# ===========================================================================
# Stimulus plan
# ===========================================================================
# Each step is (label, vsam common mode, vsam_p - vsam_n, nsel, cycles).
MAIN_STEPS = [
    ("zero", 0.35, 0.0, 2, 6),
    ("plus", 0.35, VSAM_STEP, 2, 5),
    ("minus", 0.35, -VSAM_STEP, 2, 5),
    ("plus_cm_low", 0.25, VSAM_STEP, 2, 4),
    ("minus_cm_low", 0.25, -VSAM_STEP, 2, 4),
    ("plus_cm_high", 0.5, VSAM_STEP, 2, 4),
    ("minus_cm_high", 0.5, -VSAM_STEP, 2, 4),
]
for level in VSAM_LEVELS:
    MAIN_STEPS += [(f"plus_{level:g}", 0.35, level, 2, 5), (f"minus_{level:g}", 0.35, -level, 2, 5)]
MAIN_STEPS += [("large_plus", 0.35, VSAM_LARGE, 2, 3), ("large_minus", 0.35, -VSAM_LARGE, 2, 3)]
NSEL_STEPS = [("zero", 0.35, 0.0, 2, 1)]
for nsel in (0, 1, 3, 4):
    NSEL_STEPS += [(f"settle_n{16 + nsel}", 0.35, 0.0, nsel, NSEL_SETTLE_CYCLES),
                   (f"plus_n{16 + nsel}", 0.35, VSAM_STEP, nsel, 3),
                   (f"minus_n{16 + nsel}", 0.35, -VSAM_STEP, nsel, 3)]

RAMP_CYCLES = 50
VI_RAMP = (0.12, 0.58)
VP_COMMON = 0.686
VP_RAMP = (-0.04, 0.04)
OFFSET_VI = (0.25, 0.35, 0.45)
OFFSET_CYCLES = 8


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def clock_sources(vdd, cycles, with_timing):
    """ref through 200 Ohm, and rst, pul, hold from timing_gen or from sources."""
    stop = REF_DELAY + cycles * PERIOD
    lines = [f"Vref ref_src 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)",
             "Rref ref_src ref_in 200",
             f"Vdd_timing vdd_timing 0 {vdd}",
             "Xrefbuf ref_in ref vdd_timing 0 refbuf",
             f"Vloop_en loop_en 0 {vdd}"]
    if with_timing:
        lines += ["Xtiming ref loop_en rst pul hold vdd_timing 0 timing_gen"]
    else:
        lines += [f"Vpul pul_src 0 pulse(0 {vdd} 3n 20p 20p 1.98n 4n)",
                  f"Vhold hold_src 0 pulse(0 {vdd} 1.1n 20p 20p 0.38n 4n)",
                  f"Vrst rst_src 0 pulse(0 {vdd} 1.8n 20p 20p 0.48n 4n)",
                  "Rpul pul_src pul 200", "Rhold hold_src hold 200", "Rrst rst_src rst 200"]
    driven = ["ref_in"] if with_timing else ["ref_in", "rst", "pul", "hold"]
    lines += [f"Csource_{net} {net} 0 {SOURCE_CAP}" for net in driven]
    lines += [f"Cw_{net} {net} 0 {{cwire*cfac}}" for net in ("ref_in", "ref", "rst", "pul", "hold")]
    return lines, stop


def step_windows(steps):
    """Start cycle of each step, with the settle window first."""
    starts, cycle = {}, SETTLE_CYCLES
    for label, _, _, _, cycles in steps:
        starts[label] = cycle
        cycle += cycles
    return starts, cycle


# ===========================================================================
# Chain deck
# ===========================================================================
def chain_deck(ctx, vdd, with_timing, steps, name):
    starts, cycles = step_windows(steps)
    clocks, stop = clock_sources(vdd, cycles, with_timing)

    # vsam changes while ref is high, as a tracking sampler does
    vsam_p, vsam_n = [(0, 0.35)], [(0, 0.35)]
    release = REF_DELAY + (SETTLE_CYCLES - 1) * PERIOD + 0.6e-9
    preset = [(0, vdd), (release, vdd), (release + 20e-12, 0)]
    nsel_bits = [[(0, vdd if (2 >> bit) & 1 else 0)] for bit in range(3)]
    previous = (0.35, 0.0, 2)
    for label, common, difference, nsel, _ in steps:
        edge = REF_DELAY + starts[label] * PERIOD + 0.6e-9
        vsam_p += [(edge, previous[0] + previous[1] / 2), (edge + 20e-12, common + difference / 2)]
        vsam_n += [(edge, previous[0] - previous[1] / 2), (edge + 20e-12, common - difference / 2)]
        for bit in range(3):
            old, new = vdd if (previous[2] >> bit) & 1 else 0, vdd if (nsel >> bit) & 1 else 0
            nsel_bits[bit] += [(edge, old), (edge + 20e-12, new)]
        previous = (common, difference, nsel)

    lines = [ctx.include(), "", "* supplies"]
    lines += [f"Vdd_pumps vdd_pumps 0 {vdd}", f"Vdd_bias vdd_bias 0 {vdd}", ""]
    lines += ["* clocks", *clocks, ""]
    lines += ["* vsam from a held source", f"Vsam_p vsam_p_src 0 {pwl(vsam_p)}", f"Vsam_n vsam_n_src 0 {pwl(vsam_n)}",
              "Cw_vsam_p vsam_p 0 {cwire*cfac}", "Cw_vsam_n vsam_n 0 {cwire*cfac}",
              f"Rsam_p vsam_p_src vsam_p {VSAM_SOURCE_OHM:g}", f"Rsam_n vsam_n_src vsam_n {VSAM_SOURCE_OHM:g}",
              f"Csam_p vsam_p 0 {VSAM_HOLD_CAP}", f"Csam_n vsam_n 0 {VSAM_HOLD_CAP}", ""]
    lines += ["* controls", f"Vpreset preset_src 0 {pwl(preset)}", "Rpreset preset_src vi_preset 200"]
    lines += [f"Vnsel{bit} nsel{bit}_src 0 {pwl(nsel_bits[bit])}" for bit in range(3)]
    lines += [f"Rnsel{bit} nsel{bit}_src nsel{bit} 200" for bit in range(3)]
    lines += [f"Csource_{net} {net} 0 {SOURCE_CAP}" for net in ("vi_preset", "nsel0", "nsel1", "nsel2")]
    lines += [f"Cw_{net} {net} 0 {{cwire*cfac}}" for net in ("vi_preset", "nsel0", "nsel1", "nsel2", "vbp",
                                                             "ibias_p", "ibias_i", "vcp_p", "vcp_n", "iout")]
    lines += ["", "* blocks",
              "Xbias ref nsel2 nsel1 nsel0 vbp ibias_p ibias_i vdd_bias 0 bias",
              "Xpscp vsam_p vsam_n pul vcp_p vcp_n ibias_p vdd_pumps 0 pscp",
              "Xdtscf vcp_p vcp_n rst hold vp_p vp_n vdd_pumps 0 dtscf",
              "Xiscp vsam_p vsam_n pul iout ibias_i vdd_pumps 0 iscp",
              "Xipath iout vi_preset vi vdd_pumps 0 ipath_rc",
              "Xwincomp vi ref vi_hi vi_lo vdd_pumps 0 wincomp",
              "Xlockcomp vp_p vp_n ref ph_err vdd_pumps 0 lockcomp", ""]
    lines += ["* next-stage loads: ring_supply gates on vp and vi, logic inputs",
              f"Cload_vp_p vp_p 0 {VP_LOAD}", f"Cload_vp_n vp_n 0 {VP_LOAD}", f"Cload_vi vi 0 {VP_LOAD}",
              "Np_vbp_load vbp_drain vbp vdd_bias vdd_bias pmos_lvt nfin=4 l=42n", "Vvbp_drain vbp_drain 0 0.35",
              f"Cload_hi vi_hi 0 {LOGIC_LOAD}", f"Cload_lo vi_lo 0 {LOGIC_LOAD}", f"Cload_err ph_err 0 {LOGIC_LOAD}", ""]

    lines += [".option method=trap", f".tran 0.5p {stop:.6g} 0 2p", "",
              ".control", "run",
              f"wrdata {name}.txt v(vp_p) v(vp_n) v(vi) v(vi_hi) v(vi_lo) v(ph_err) v(vcp_p) v(vcp_n) i(Vdd_pumps) i(Vdd_bias)",
              ".endc", ".end", ""]
    return "\n".join(lines), starts


# ===========================================================================
# Threshold deck
# ===========================================================================
def threshold_deck(ctx, vdd, with_timing):
    cycles = RAMP_CYCLES + 4
    clocks, stop = clock_sources(vdd, cycles, with_timing)
    ramp_start, ramp_stop = REF_DELAY + 2 * PERIOD, REF_DELAY + (2 + RAMP_CYCLES) * PERIOD
    lines = [ctx.include(), "", "* supplies", f"Vdd_pumps vdd_pumps 0 {vdd}", "", "* clocks", *clocks, ""]

    # slow ramps on vi and on vp_p - vp_n
    lines += ["* ramps",
              f"Vvi vi_src 0 {pwl([(0, VI_RAMP[0]), (ramp_start, VI_RAMP[0]), (ramp_stop, VI_RAMP[1])])}",
              "Rvi vi_src vi 1k",
              f"Vvp_p vp_p_src 0 {pwl([(0, VP_COMMON + VP_RAMP[0] / 2), (ramp_start, VP_COMMON + VP_RAMP[0] / 2), (ramp_stop, VP_COMMON + VP_RAMP[1] / 2)])}",
              f"Vvp_n vp_n_src 0 {pwl([(0, VP_COMMON - VP_RAMP[0] / 2), (ramp_start, VP_COMMON - VP_RAMP[0] / 2), (ramp_stop, VP_COMMON - VP_RAMP[1] / 2)])}",
              "Rvp_p vp_p_src vp_p 1k", "Rvp_n vp_n_src vp_n 1k",
              "Cvp_p vp_p 0 24f", "Cvp_n vp_n 0 24f", "Cvi vi 0 120f",
              "Xwincomp vi ref vi_hi vi_lo vdd_pumps 0 wincomp",
              "Xlockcomp vp_p vp_n ref ph_err vdd_pumps 0 lockcomp",
              f"Cload_hi vi_hi 0 {LOGIC_LOAD}", f"Cload_lo vi_lo 0 {LOGIC_LOAD}", f"Cload_err ph_err 0 {LOGIC_LOAD}", ""]

    lines += [".option method=trap", f".tran 0.5p {stop:.6g} 0 2p", "",
              ".control", "run", "wrdata ramps.txt v(vi) v(vp_p) v(vp_n) v(vi_hi) v(vi_lo) v(ph_err)", ".endc", ".end", ""]
    return "\n".join(lines), ramp_start


# ===========================================================================
# Waveform helpers
# ===========================================================================
def load(path, columns):
    if not Path(path).exists():
        raise spice.SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise spice.SimulationError(f"unexpected columns in {path}")
    return data[:, 0], data[:, 1::2]


def at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise spice.SimulationError(f"sample time {when:.4g} outside the run")
    return np.array([np.interp(when, time, column) for column in values.T])


def measure(log, name):
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) >= 2 and parts[0].strip() == name:
            try:
                return float(parts[1].split()[0])
            except (ValueError, IndexError):
                break
    raise spice.SimulationError(f"measure {name} failed")


def crossing(levels, decisions):
    """Level midway between the last decision of one value and the first of the other."""
    changes = np.nonzero(np.diff(decisions.astype(int)))[0]
    if len(changes) != 1:
        raise spice.SimulationError(f"expected one decision change, found {len(changes)}")
    index = changes[0]
    return (levels[index] + levels[index + 1]) / 2


# ===========================================================================
# Figures
# ===========================================================================
def run_chain(ctx, vdd, with_timing, steps, name):
    """Chain run; returns its log and a sampler of the saved vectors by step and cycle."""
    deck, starts = chain_deck(ctx, vdd, with_timing, steps, name)
    (Path(ctx.folder) / f"{name}.txt").unlink(missing_ok=True)
    spice.run(deck, ctx.folder, name)
    time, values = load(Path(ctx.folder) / f"{name}.txt", 10)
    cycles = {label: count for label, _, _, _, count in steps}

    def cycle_value(label, offset, phase=1.9e-9):
        return at(time, values, REF_DELAY + (starts[label] + offset) * PERIOD + phase)

    # supply currents averaged over the whole cycles of the first step
    begin = REF_DELAY + starts[steps[0][0]] * PERIOD
    inside = (time >= begin) & (time <= begin + steps[0][4] * PERIOD)
    supplies = [np.trapezoid(values[inside, column], time[inside]) / (time[inside][-1] - time[inside][0]) for column in (8, 9)]
    return supplies, cycle_value, cycles


def vp_step_gain(cycle_value, cycles, plus, minus):
    """Settled -(vp_p - vp_n) per volt of vsam_p - vsam_n, from a plus and a minus step."""
    def difference(label):
        sample = cycle_value(label, cycles[label] - 1)
        return sample[0] - sample[1]
    return -(difference(plus) - difference(minus)) / (2 * VSAM_STEP)


def nsel_figures(ctx, vdd, with_timing):
    _, cycle_value, cycles = run_chain(ctx, vdd, with_timing, NSEL_STEPS, "pumps_nsel")
    figures = {}
    for nsel in (0, 1, 3, 4):
        n = 16 + nsel
        figures[f"gp_n{n}"] = vp_step_gain(cycle_value, cycles, f"plus_n{n}", f"minus_n{n}")
    return figures


def chain_figures(ctx, vdd, with_timing):
    supplies, cycle_value, cycles = run_chain(ctx, vdd, with_timing, MAIN_STEPS, "pumps_chain")

    def vp_difference(label, offset=None):
        offset = cycles[label] - 1 if offset is None else offset
        sample = cycle_value(label, offset)
        return sample[0] - sample[1]

    def vi_slope(label):
        first, last = 2, cycles[label] - 1
        return (cycle_value(label, last)[2] - cycle_value(label, first)[2]) / (last - first)

    figures = {}
    gp = -(vp_difference("plus") - vp_difference("minus")) / (2 * VSAM_STEP)
    figures["gp"] = gp
    figures["gp_cm_0p25"] = -(vp_difference("plus_cm_low") - vp_difference("minus_cm_low")) / (2 * VSAM_STEP)
    figures["gp_cm_0p5"] = -(vp_difference("plus_cm_high") - vp_difference("minus_cm_high")) / (2 * VSAM_STEP)

    # first cycle after the step against the settled value
    before, first, settled = vp_difference("zero"), vp_difference("plus", 1), vp_difference("plus")
    figures["charge_share"] = (first - settled) / (before - settled)

    g_i = -(vi_slope("plus") - vi_slope("minus")) / (2 * VSAM_STEP)
    figures["g_i"] = g_i

    # large-signal gains against the 10 mV gains
    for level in VSAM_LEVELS:
        tag = f"{level:g}".replace(".", "p")
        gp_level = -(vp_difference(f"plus_{level:g}") - vp_difference(f"minus_{level:g}")) / (2 * level)
        g_i_level = -(vi_slope(f"plus_{level:g}") - vi_slope(f"minus_{level:g}")) / (2 * level)
        figures[f"gp_{tag}"] = gp_level
        figures[f"gp_compression_{tag}_pct"] = (1 - gp_level / gp) * 100
        figures[f"g_i_{tag}"] = g_i_level
        figures[f"g_i_compression_{tag}_pct"] = (1 - g_i_level / g_i) * 100
    figures["vi_drift_zero_uv_per_cycle"] = vi_slope("zero") * 1e6

    preset = cycle_value("zero", -1, 0.5e-9)
    figures["vi_preset_v"] = preset[2]
    settled = cycle_value("zero", cycles["zero"] - 1)
    figures["vp_common_v"] = (settled[0] + settled[1]) / 2
    figures["vp_full_scale_v"] = (vp_difference("large_minus") - vp_difference("large_plus")) / 2

    # comparators in the chain: quiet at vi mid and small steps, ph_err on large steps
    quiet = [cycle_value(label, cycles[label] - 1, 3.5e-9) for label in ("zero", "plus", "minus")]
    figures["chain_flags_small"] = sum(int(sample[index] > vdd / 2) for sample in quiet for index in (3, 4, 5))
    large = [cycle_value(label, cycles[label] - 1, 3.5e-9) for label in ("large_plus", "large_minus")]
    figures["chain_ph_err_large"] = sum(int(sample[5] > vdd / 2) for sample in large)

    figures["power_pumps_uw"] = -supplies[0] * vdd * 1e6
    figures["power_bias_uw"] = -supplies[1] * vdd * 1e6
    figures["power_uw"] = figures["power_pumps_uw"] + figures["power_bias_uw"]
    return figures


# ===========================================================================
# Offset deck
# ===========================================================================
def offset_deck(ctx, vdd, with_timing):
    """Copies of iscp with vsam balanced and iout held, one a vi level."""
    cycles = OFFSET_CYCLES + 2
    clocks, stop = clock_sources(vdd, cycles, with_timing)
    lines = [ctx.include(), "", "* supplies", f"Vdd_pumps vdd_pumps 0 {vdd}", "", "* clocks", *clocks, "",
             "* balanced vsam", "Vsam_bal vsam_bal_src 0 0.35", "Rsam_bal vsam_bal_src vsam_bal 1k",
             f"Csam_bal vsam_bal 0 {VSAM_HOLD_CAP}", ""]
    for index, held in enumerate(OFFSET_VI):
        lines += [f"Ibias_i{index} vdd_pumps ibias_i{index} dc 2u",
                  f"Xiscp{index} vsam_bal vsam_bal pul iout{index} ibias_i{index} vdd_pumps 0 iscp",
                  f"Vheld{index} iout{index} 0 {held}"]
    # The offset is a few hundred pA out of 1 uA pulses, so the run is tightened.
    window = (REF_DELAY + 2 * PERIOD, REF_DELAY + cycles * PERIOD)
    lines += ["", ".option method=trap reltol=1e-5", f".tran 0.5p {stop:.6g} 0 2p", ""]
    for index in range(len(OFFSET_VI)):
        lines.append(f".meas tran i_held{index} avg i(Vheld{index}) from={window[0]:.6g} to={window[1]:.6g}")
    lines += [".end", ""]
    return "\n".join(lines)


def threshold_figures(ctx, vdd, with_timing):
    deck, ramp_start = threshold_deck(ctx, vdd, with_timing)
    (Path(ctx.folder) / "ramps.txt").unlink(missing_ok=True)
    spice.run(deck, ctx.folder, "pumps_thresholds")
    time, values = load(Path(ctx.folder) / "ramps.txt", 6)

    # decisions at clk's falling edge, read back late in the cycle
    samples = [(at(time, values, REF_DELAY + cycle * PERIOD + 2e-9), at(time, values, REF_DELAY + cycle * PERIOD + 3.8e-9))
               for cycle in range(2, 2 + RAMP_CYCLES + 1)]
    vi = np.array([edge[0] for edge, _ in samples])
    vp_difference = np.array([edge[1] - edge[2] for edge, _ in samples])
    vi_hi = np.array([late[3] > vdd / 2 for _, late in samples])
    vi_lo = np.array([late[4] > vdd / 2 for _, late in samples])
    ph_err = np.array([late[5] > vdd / 2 for _, late in samples])

    figures = {"vi_hi_v": crossing(vi, vi_hi), "vi_lo_v": crossing(vi, vi_lo)}
    if vi_hi[0] or not vi_hi[-1] or not vi_lo[0] or vi_lo[-1]:
        raise spice.SimulationError("window comparator outputs have the wrong sense")

    # ph_err must be high at both ends of the vp ramp and low in the middle
    changes = np.nonzero(np.diff(ph_err.astype(int)))[0]
    if len(changes) != 2 or not ph_err[0] or not ph_err[-1]:
        raise spice.SimulationError(f"ph_err does not form one window ({len(changes)} changes)")
    negative = (vp_difference[changes[0]] + vp_difference[changes[0] + 1]) / 2
    positive = (vp_difference[changes[1]] + vp_difference[changes[1] + 1]) / 2
    figures["ph_err_threshold_v"] = (positive - negative) / 2
    figures["ph_err_offset_v"] = (positive + negative) / 2

    return figures


def offset_figures(ctx, vdd, with_timing):
    log = spice.run(offset_deck(ctx, vdd, with_timing), ctx.folder, "pumps_offset")
    offsets = [-measure(log, f"i_held{index}") * 1e12 for index in range(len(OFFSET_VI))]
    return {"i_offset_pa": offsets[OFFSET_VI.index(0.35)],
            "i_offset_vi_0p25_pa": offsets[0], "i_offset_vi_0p45_pa": offsets[2]}


# ===========================================================================
# Ring supply proportional path
# ===========================================================================
SUPPLY_BAND        = {"tt": 12, "ss": 1, "ff": 25}   # coarse code near 4.5 GHz at fine 32
SUPPLY_FINE        = 32
SUPPLY_VI          = 0.35
SUPPLY_COMMON      = 0.63
SUPPLY_DIFFERENCES = tuple(np.round(np.arange(-0.15, 0.1501, 0.025), 4))
SUPPLY_FIRST       = 12e-9     # first hold window opens; vbp settles over about 10 ns after the kick
SUPPLY_HOLD        = 2.0e-9    # each level
SUPPLY_SETTLE      = 0.8e-9
SUPPLY_SOURCE_OHM  = 1e3
SUPPLY_HOLD_CAP    = "25f"     # dtscf's hold capacitor on each vp
LINEAR_TOLERANCE   = 0.1


def supply_deck(ctx, band, differences, step):
    """ring.py's deck at one band, with vp_p and vp_n stepped from a held source."""
    stop = SUPPLY_FIRST + len(differences) * SUPPLY_HOLD
    text = ring.deck(ctx, coarse=[(0.0, band)], fine=[(0.0, SUPPLY_FINE)], track=[(0.0, 0)],
                     vi=[(0.0, SUPPLY_VI)], stop=stop, output="supply.txt", step=step)
    points_p, points_n = [(0.0, SUPPLY_COMMON + differences[0] / 2)], [(0.0, SUPPLY_COMMON - differences[0] / 2)]
    for index, difference in enumerate(differences[1:], start=1):
        edge = SUPPLY_FIRST + index * SUPPLY_HOLD
        points_p += [(edge, points_p[-1][1]), (edge + ring.EDGE, SUPPLY_COMMON + difference / 2)]
        points_n += [(edge, points_n[-1][1]), (edge + ring.EDGE, SUPPLY_COMMON - difference / 2)]
    for side, points in (("p", points_p), ("n", points_n)):
        driven = (f"Vvp_{side}   vp_{side}_src 0 {pwl(points)}\n"
                  f"Rvp_{side}   vp_{side}_src vp_{side} {SUPPLY_SOURCE_OHM:g}\n"
                  f"Cvp_{side}   vp_{side} 0 {SUPPLY_HOLD_CAP}")
        text, count = re.subn(rf"^Vvp_{side}\s.*$", lambda _: driven, text, flags=re.M)
        if count != 1:
            raise spice.SimulationError(f"ring deck has {count} vp_{side} sources, expected one")
    return text, stop


def proportional_path(differences, frequencies, tolerance=LINEAR_TOLERANCE):
    """Gain in %/V at the centre and the largest symmetric linear range in % of frequency.

    The line runs through the centre point with the slope of its two nearest levels.
    Each side's range ends where the deviation from the line first reaches the
    tolerance, interpolated between levels; the range is the smaller side. A side
    that stays linear to the end of the sweep gives its last level, and the flag
    returned says so."""
    differences = np.asarray(differences, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if differences.ndim != 1 or differences.shape != frequencies.shape:
        raise spice.SimulationError("differences and frequencies must be one list each, of equal length")
    if not (np.all(np.isfinite(differences)) and np.all(np.isfinite(frequencies))):
        raise spice.SimulationError("differences or frequencies hold NaN or infinite values")
    if np.any(frequencies <= 0):
        raise spice.SimulationError("a frequency is not positive")
    order = np.argsort(differences)
    differences, frequencies = differences[order], frequencies[order]
    if np.any(np.diff(differences) <= 0):
        raise spice.SimulationError("a difference level is repeated")
    centre = np.flatnonzero(np.abs(differences) < 1e-9)
    if centre.size != 1:
        raise spice.SimulationError("no level at vp_p = vp_n")
    centre = int(centre[0])
    if centre < 2 or centre > differences.size - 3:
        raise spice.SimulationError("fewer than two levels on a side of the centre")

    f_centre = frequencies[centre]
    change = 100 * (frequencies - f_centre) / f_centre
    gain = (change[centre + 1] - change[centre - 1]) / (differences[centre + 1] - differences[centre - 1])
    if gain == 0:
        raise spice.SimulationError("the frequency does not move with vp_p - vp_n")
    line = gain * differences

    def side_range(indices):
        reach, last = 0.0, 0.0
        for index in indices:
            error = abs(change[index] - line[index]) / abs(line[index])
            if error >= tolerance:
                fraction = (tolerance - last) / (error - last)
                previous = reach
                return previous + fraction * (abs(line[index]) - previous), False
            reach, last = abs(line[index]), error
        return reach, True

    upper, upper_open = side_range(range(centre + 1, differences.size))
    lower, lower_open = side_range(range(centre - 1, -1, -1))
    return gain, min(upper, lower), upper_open and lower_open


def supply_figures(ctx, band):
    differences = list(SUPPLY_DIFFERENCES)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    steps = [step for step in ring.RETRY_STEPS if step <= ring.MAX_STEP]
    for step in steps:
        deck, stop = supply_deck(ctx, band, differences, step)
        try:
            spice.run(deck, ctx.folder, "supply")
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == steps[-1]:
                raise
            print(f"# supply: time step too small at {step:.1e} s, retried finer", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    data = waveform.read_wrdata(Path(ctx.folder) / "supply.txt", ring.RECORD)
    level = ring.level_of(data)
    frequencies = []
    for index in range(len(differences)):
        start = SUPPLY_FIRST + index * SUPPLY_HOLD
        frequencies.append(ring.window_frequency(data, start + SUPPLY_SETTLE, start + SUPPLY_HOLD, level))
    gain, linear, beyond = proportional_path(differences, frequencies)

    # centre level and its vr
    centre = differences.index(0.0)
    start = SUPPLY_FIRST + centre * SUPPLY_HOLD
    inside = (data["time"] > start + SUPPLY_SETTLE) & (data["time"] < start + SUPPLY_HOLD)
    figures = {"p_gain_pct_per_v": gain, "p_linear_range_pct": linear,
               "f_centre_ghz": frequencies[centre] / 1e9, "vr_centre_v": float(np.mean(data["vr"][inside]))}
    for difference, frequency in zip(differences, frequencies):
        print(f"# vp_p - vp_n {difference:+.3f} V: {frequency / 1e9:.5f} GHz "
              f"({100 * (frequency / frequencies[centre] - 1):+.4f} %)")
    if beyond:
        print("# linear to the ends of the sweep, so p_linear_range_pct is a lower bound")
    print(f"# ngspice cpu {cpu:.0f} s, band {band}, {ctx.corner}, {ctx.temp:g} C")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="pumps", help="run folder name under build/dev")
    parser.add_argument("--timing-sources", action="store_true",
                        help="drive rst, pul and hold from testbench sources even when timing_gen exists")
    parser.add_argument("--supply", action="store_true",
                        help="only the ring supply's proportional path, on ring_vco with the bias block")
    parser.add_argument("--band", type=int, help="coarse code of the supply run")
    parser.add_argument("--temp", type=float, help="temperature of the supply run, the corner's by default")
    args = parser.parse_args()

    if args.supply:
        folder = "supply" if args.folder == "pumps" else args.folder
        ctx = spice.context(folder, corner=args.corner, temp=args.temp)
        band = SUPPLY_BAND[args.corner] if args.band is None else args.band
        figures = supply_figures(ctx, band)
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        if figures["p_gain_pct_per_v"] <= 0:
            raise spice.SimulationError("raising vp_p above vp_n lowers the ring frequency")
        return

    ctx = spice.context(args.folder, corner=args.corner)
    vdd = ctx.vdd
    with_timing = (spice.ROOT / "cells" / "timing_gen.sp").exists() and not args.timing_sources
    print(f"note: rst, pul and hold from {'timing_gen' if with_timing else 'testbench sources'}", file=sys.stderr)

    # two runs at a time, the limit for one bench on the shared machine
    parts = (chain_figures, nsel_figures, threshold_figures, offset_figures)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = [pool.submit(part, ctx, vdd, with_timing) for part in parts]
        figures, failures = {}, []
        for part, result in zip(parts, results):
            try:
                figures.update(result.result())
            except spice.SimulationError as error:
                failures.append(f"{part.__name__}: {error}")
    if "gp" in figures and "gp_n16" in figures:
        figures["gp_n18"] = figures["gp"]
        for n in range(16, 21):
            figures[f"gp_scaled_n{n}"] = figures[f"gp_n{n}"] * n / 18

    # signs agreed with the ring: vsam_p above vsam_n lowers vp_p - vp_n and vi
    if figures.get("gp", 1) <= 0 or figures.get("g_i", 1) <= 0:
        failures.append("pump gain of the wrong sign")
    for name, value in figures.items():
        if not np.isfinite(value):
            failures.append(f"{name} is not a number")
            continue
        print(f"{name} = {value:.4g}")

    # figures of the parts that ran are printed, and any failed part fails the bench
    if failures:
        raise spice.SimulationError("; ".join(failures))


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, waveform.MeasureError, ring.BenchError))
