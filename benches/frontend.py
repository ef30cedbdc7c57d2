#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# frontend.py : sampling front end testbench, refbuf to sspd
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ardsample import spice  # noqa: E402

# ===========================================================================
# Bench settings
# ===========================================================================
FREF = 250e6
TREF = 1 / FREF
F_CENTRE = 4.5e9
F_HIGH = 5.0e9
RING_SOURCE_OHM = 1e3
RING_NODE_F = 3e-15
REPLAY_SOURCE_OHM = 100
PUMP_INPUT_F = 4e-15
TIMING_LOAD_F = 3e-15
REF_OTHER_LOAD_F = 2.5e-15
SPINE_LOAD_F = 12e-15
DIVIDER_LOAD_F = 2e-15
HOLD_F = 16e-15
CWIRE_F = 0.15e-15
BOLTZMANN = 1.380649e-23

# ring codes, near 5.0 and 4.5 GHz (the fastest band at ss stops near 4.7 GHz)
BANDS = {"tt": {"high": 8, "centre": 12},
         "ss": {"high": 0, "centre": 2},
         "ff": {"high": 20, "centre": 24}}
FINE_CODE = 32
NSEL_CODE = 2
VI = 0.35
VP_OFFSET = 0.05
KICK_END = 0.25e-9
EDGE = 20e-12

CYCLES = 8
RING_CYCLES = 4
MAX_STEP = "1p"
SLOPE_CYCLES = 3
FINE_OFFSETS_PS = (-10, -5, 0, 5, 10)
PROFILE_BINS = 64
PROFILE_SETTLE = 2e-9
PROFILE_SAMPLES = 16      # simulated points a ring period below which a profile is refused
WORKERS = 1


class BenchError(RuntimeError):
    pass


# ===========================================================================
# Deck
# ===========================================================================
def bias_block():
    """The bias block, whose vbp feeds both the ring header and isobuf."""
    lines = ["* bias block with the pumps' bias diodes"]
    lines += [f"Vnsel{bit} nsel{bit} vss {{{'vdd' if (NSEL_CODE >> bit) & 1 else 0}}}" for bit in reversed(range(3))]
    lines += ["Xbias ref nsel2 nsel1 nsel0 vbias ibias_p ibias_i vdd_tb vss bias",
              "Nn_pump_p ibias_p ibias_p vss vss nmos_lvt nfin=4 l=42n",
              "Nn_pump_i ibias_i ibias_i vss vss nmos_lvt nfin=2 l=42n"]
    return "\n".join(lines)


def ring_drive(band, vdd):
    """ring_vco at one coarse band with its loads, kicked at the start."""
    if not 0 <= band < 32:
        raise BenchError(f"coarse band {band} is outside 0 to 31")
    phases = " ".join(f"ph{k}" for k in range(8))
    lines = ["* ring at its own supply, loop inputs held",
             f"Vdd_ring vdd_ring vss {vdd}",
             f"Vkick kick vss pwl(0 {vdd} {KICK_END - EDGE:.4e} {vdd} {KICK_END:.4e} 0)",
             "Vtrack track vss 0",
             f"Vvp_p vp_p vss {vdd - VP_OFFSET:.4f}",
             f"Vvp_n vp_n vss {vdd - VP_OFFSET:.4f}",
             f"Vvi vi vss {VI}"]
    lines += [f"Vcoarse{bit} coarse{bit} vss {vdd if (band >> bit) & 1 else 0}" for bit in reversed(range(5))]
    lines += [f"Vfine{bit} fine{bit} vss {vdd if (FINE_CODE >> bit) & 1 else 0}" for bit in reversed(range(6))]
    lines += [f"Xvco {phases} coarse4 coarse3 coarse2 coarse1 coarse0",
              "+ fine5 fine4 fine3 fine2 fine1 fine0 track kick vbias vp_p vp_n vi vdd_ring vss ring_vco",
              "* phase buffers into spine stand-ins, prescaler"]
    lines += [f"Xbuf{k} ph{k} ph{(k + 4) % 8} phb{k} vdd_tb vss phase_buf" for k in range(8)]
    lines += [f"Cspine{k} phb{k} vss {SPINE_LOAD_F}" for k in range(8)]
    lines += ["Xdiv phb0 kick div8 vdd_tb vss tspc_div8", f"Cdiv div8 vss {DIVIDER_LOAD_F}"]
    return "\n".join(lines) + "\n"


def replay_drive(profile, freq, offset):
    """ph0 and ph4 replayed from a measured ring period, scaled to freq and delayed by offset."""
    period = 1 / freq
    delay = offset % period
    lines = ["* ring waveform measured at this corner, replayed periodically"]
    for name in ("ph0", "ph4"):
        values = profile[name]
        if len(values) < 8 or not np.all(np.isfinite(values)):
            raise BenchError(f"ring profile of {name} is missing or garbled")
        edge = (values[0] + values[-1]) / 2
        points = [(0.0, edge)]
        points += [((k + 0.5) / len(values) * period, value) for k, value in enumerate(values)]
        points.append((period, edge))
        text = " ".join(f"{time:.5e} {value:.5f}" for time, value in points)
        lines += [f"V{name} {name}_src vss pwl({text}) r=0 td={delay:.5e}",
                  f"R{name} {name}_src {name} {REPLAY_SOURCE_OHM}"]
    return "\n".join(lines) + "\n"


def frontend_deck(ctx, drive, cycles, loop_en=True, vectors=(), boost_start=False, ring=False):
    wires = ["ref_in", "ref", "gate_p", "gate_n", "vbuf_p", "vbuf_n", "vsam_p", "vsam_n",
             "rst", "pul", "hold", "ph0", "ph4", "vbias"]
    lines = [
        ctx.include("ring_vco") if ring else ctx.include(),
        ".param tref=4n",
        "",
        "* supplies, one a block",
        "Vdd_refbuf vdd_refbuf vss {vdd}",
        "Vdd_timing vdd_timing vss {vdd}",
        "Vdd_hbinv  vdd_hbinv  vss {vdd}",
        "Vdd_isobuf vdd_isobuf vss {vdd}",
        "Vdd_sspd   vdd_sspd   vss {vdd}",
        "Vdd_tb     vdd_tb     vss {vdd}",
        "Vss        vss        0   0",
        "",
        "* reference through 200 Ohm, 20 ps edges",
        "Vref ref_src vss PULSE(0 {vdd} 1n 20p 20p {tref/2-20p} {tref})",
        "Rref ref_src ref_in 200",
        "* loop_en through a logic output's resistance, since a bare source on gates alone",
        "* stalled the time step on its branch current",
        f"Vloop_en loop_en_src vss {{{'vdd' if loop_en else 0}}}",
        "Rloop_en loop_en_src loop_en 1k",
        "",
        bias_block(),
        "",
        drive,
        "* blocks",
        "Xrefbuf ref_in ref vdd_refbuf vss refbuf",
        "Xtiming ref loop_en rst pul hold vdd_timing vss timing_gen",
        "Xhbinv ref gate_p gate_n vdd_hbinv vss hbinv",
        "Xisobuf ph0 ph4 vbuf_p vbuf_n vbias vdd_isobuf vss isobuf",
        "Xsspd vbuf_p vbuf_n gate_p gate_n vsam_p vsam_n vdd_sspd vss sspd",
        "",
        "* next-stage stand-ins",
        f"Cref_other ref vss {REF_OTHER_LOAD_F}",
        f"Cpump_p vsam_p vss {PUMP_INPUT_F}",
        f"Cpump_n vsam_n vss {PUMP_INPUT_F}",
        f"Crst rst vss {TIMING_LOAD_F}",
        f"Cpul pul vss {TIMING_LOAD_F}",
        f"Chold hold vss {TIMING_LOAD_F}",
        "",
        "* assembly wire load",
    ]
    lines += [f"Cw_{name} {name} vss {{cwire*cfac}}" for name in wires]
    if boost_start:
        lines += ["* the boost rail starts near its level, since pumping it up from vdd - vth",
                  "* takes longer than these runs",
                  ".ic v(xhbinv.vboost)={vdd+0.28}"]
    stop = cycles * TREF + 1e-9
    lines += [
        "",
        f".tran 0.5p {stop:.4e} 0 {MAX_STEP}",
        "* 1 GOhm on every node lets the operating point converge at ff, -40 C. It droops",
        "* a held sample by under 0.1 mV in a pulse phase.",
        ".option method=trap rshunt=1e9",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata waves.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def isolation_deck(ctx, low, high):
    """Reverse transfer from vbuf to the ring node, at the ring's low, middle and high levels."""
    lines = [ctx.include(),
             ".option rshunt=1e9",
             "Vdd vdd vss {vdd}", "Vss vss 0 0",
             "Np_vbp vbias vbias vdd vdd pmos_lvt nfin=4 l=42n",
             "Ivbp vbias vss 40u", "Cvbp vbias vdd 2p"]
    for index, level in enumerate((low, (low + high) / 2, high)):
        other = high + low - level
        lines += [f"Vin{index} in{index} vss {level:.5f}",
                  f"Vio{index} io{index} vss {other:.5f}",
                  f"Rin{index} in{index} ph4_{index} {RING_SOURCE_OHM}",
                  f"Rio{index} io{index} ph0_{index} {RING_SOURCE_OHM}",
                  f"Cin{index} ph4_{index} vss {RING_NODE_F}",
                  f"Cio{index} ph0_{index} vss {RING_NODE_F}",
                  f"Xiso{index} ph0_{index} ph4_{index} out_p{index} out_n{index} vbias vdd vss isobuf",
                  f"Cl{index} out_p{index} vss {HOLD_F + PUMP_INPUT_F}",
                  f"Ikick{index} vss out_p{index} dc 0 ac 1u"]
    ratios = " ".join(f"db(v(out_p{i})/v(ph4_{i}))" for i in range(3))
    lines += [".ac lin 6 4.5g 5g",
              ".control", "run",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata isolation.txt {ratios}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ===========================================================================
# Waveform helpers
# ===========================================================================
def read_waves(path, names):
    if not path.exists():
        raise BenchError(f"no waveform file {path}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or len(data) < 100:
        raise BenchError(f"garbled waveform file {path}")
    waves = {"time": data[:, 0]}
    waves.update({name: data[:, i + 1] for i, name in enumerate(names)})
    return waves


def crossings(time, signal, level, rising):
    """Interpolated times where signal crosses level in one direction."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(times, start, what):
    later = times[times > start]
    if len(later) == 0:
        raise BenchError(f"no {what} after {start * 1e9:.3f} ns")
    return later[0]


def value_at(waves, name, when):
    return float(np.interp(when, waves["time"], waves[name]))


def average(waves, name, start, stop):
    time = waves["time"]
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 10:
        raise BenchError(f"window too short for {name}")
    return float(np.trapezoid(waves[name][keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# ===========================================================================
# Runs
# ===========================================================================
MAIN_VECTORS = ["v(ref)", "v(pul)", "v(hold)", "v(rst)", "v(gate_p)", "v(gate_n)",
                "v(xhbinv.vboost)", "v(xhbinv.fly1)", "v(xhbinv.fly2)",
                "v(vbuf_p)", "v(vbuf_n)", "v(vsam_p)", "v(vsam_n)", "v(ph0)", "v(ph4)",
                "i(vdd_refbuf)", "i(vdd_timing)", "i(vdd_hbinv)", "i(vdd_isobuf)", "i(vdd_sspd)",
                "v(xhbinv.refn)", "v(xhbinv.refd)", "v(xhbinv.ck1)", "v(xhbinv.ck2)",
                "v(vdd_hbinv)", "v(vss)"]
NAMES = ["ref", "pul", "hold", "rst", "gate_p", "gate_n", "vboost", "fly1", "fly2",
         "vbuf_p", "vbuf_n", "vsam_p", "vsam_n", "ph0", "ph4",
         "i_refbuf", "i_timing", "i_hbinv", "i_isobuf", "i_sspd",
         "refn", "refd", "ck1", "ck2", "vdd_hbinv", "vss"]

# hbinv nets as the deck names them, keyed by the cell's own names
HBINV_NETS = {"ref": "ref", "gate_p": "gate_p", "gate_n": "gate_n", "vdd": "vdd_hbinv", "vss": "vss",
              "vboost": "vboost", "fly1": "fly1", "fly2": "fly2",
              "refn": "refn", "refd": "refd", "ck1": "ck1", "ck2": "ck2"}


def simulate(ctx, name, drive, cycles, boost_start=True, ring=False, **options):
    folder = ctx.folder / name
    deck = frontend_deck(ctx, drive, cycles, vectors=MAIN_VECTORS, boost_start=boost_start, ring=ring, **options)
    spice.run(deck, folder, name)
    return read_waves(folder / "waves.txt", NAMES)


def simulate_ring(ctx, name, band):
    return simulate(ctx, name, ring_drive(band, ctx.vdd), RING_CYCLES, ring=True)


def simulate_replay(ctx, name, profile, freq, offset, cycles, **options):
    return simulate(ctx, name, replay_drive(profile, freq, offset), cycles, **options)


def sampled_difference(waves, cycle):
    """vsam_p - vsam_n held through the middle of pul in one reference cycle."""
    start = cycle * TREF + 1e-9 + TREF / 2
    return (average(waves, "vsam_p", start + 0.8e-9, start + 1.6e-9)
            - average(waves, "vsam_n", start + 0.8e-9, start + 1.6e-9))


def held_common_mode(waves, cycle):
    start = cycle * TREF + 1e-9 + TREF / 2
    return (average(waves, "vsam_p", start + 0.8e-9, start + 1.6e-9)
            + average(waves, "vsam_n", start + 0.8e-9, start + 1.6e-9)) / 2


# ===========================================================================
# Ring waveform
# ===========================================================================
def ring_levels(waves, start=PROFILE_SETTLE):
    """Low and high levels of ph0 and ph4 after the start-up, as 2nd and 98th percentiles."""
    keep = waves["time"] >= start
    if keep.sum() < 100:
        raise BenchError(f"fewer than 100 ring samples after {start * 1e9:.2f} ns")
    # each phase must swing on its own, since a latched ring holds ph0 and ph4 apart
    for name in ("ph0", "ph4"):
        swing = np.percentile(waves[name][keep], 98) - np.percentile(waves[name][keep], 2)
        if swing < 0.1:
            raise BenchError(f"{name} swings {swing * 1e3:.0f} mV, the ring did not start")
    values = np.concatenate([waves["ph0"][keep], waves["ph4"][keep]])
    return float(np.percentile(values, 2)), float(np.percentile(values, 98))


def ring_profile(waves, start=PROFILE_SETTLE, bins=PROFILE_BINS):
    """One period of ph0 and ph4, averaged over the whole periods after start.

    The period starts at a rising crossing of ph0 through the middle of the swing. Each
    period is read at the centres of the bins by linear interpolation, so that a time
    step that divides the period evenly still fills every bin."""
    low, high = ring_levels(waves, start)
    time = waves["time"]
    rises = crossings(time, waves["ph0"], (low + high) / 2, True)
    rises = rises[rises >= start]
    if len(rises) < 3:
        raise BenchError(f"{len(rises)} rising ph0 crossings after {start * 1e9:.2f} ns, at least 3 needed")
    inside = np.count_nonzero((time >= rises[0]) & (time < rises[-1]))
    if inside < PROFILE_SAMPLES * (len(rises) - 1):
        raise BenchError(f"ring profile from {inside} samples over {len(rises) - 1} periods, "
                         f"the samples are too sparse (at least {PROFILE_SAMPLES} a period)")
    centres = (np.arange(bins) + 0.5) / bins
    at = (rises[:-1, None] + centres[None, :] * np.diff(rises)[:, None]).ravel()
    profile = {"frequency": (len(rises) - 1) / (rises[-1] - rises[0]), "low": low, "high": high}
    for name in ("ph0", "ph4"):
        profile[name] = np.interp(at, time, waves[name]).reshape(len(rises) - 1, bins).mean(axis=0)
    return profile


# ===========================================================================
# Figures
# ===========================================================================
def timing_figures(waves, vdd, cycles=CYCLES):
    time = waves["time"]
    last = (cycles - 1) * TREF + 1e-9
    ref_rise = first_after(crossings(time, waves["ref"], vdd / 2, True), last - 0.2e-9, "ref rise")
    ref_fall_before = first_after(crossings(time, waves["ref"], vdd / 2, False), ref_rise - TREF, "ref fall")
    figures = {}

    # reference edges, 10 to 90 %
    low, high = 0.1 * vdd, 0.9 * vdd
    rise_10 = first_after(crossings(time, waves["ref"], low, True), ref_rise - 0.1e-9, "ref 10 %")
    rise_90 = first_after(crossings(time, waves["ref"], high, True), rise_10, "ref 90 %")
    fall_90 = first_after(crossings(time, waves["ref"], high, False), ref_rise, "ref 90 %")
    fall_10 = first_after(crossings(time, waves["ref"], low, False), fall_90, "ref 10 %")
    figures["ref_edge_ps"] = max(rise_90 - rise_10, fall_10 - fall_90) * 1e12

    # pulse widths at half supply
    def pulse(name, start):
        up = first_after(crossings(time, waves[name], vdd / 2, True), start, f"{name} rise")
        down = first_after(crossings(time, waves[name], vdd / 2, False), up, f"{name} fall")
        return up, down

    pul_up, pul_down = pulse("pul", ref_fall_before - 0.1e-9)
    hold_up, hold_down = pulse("hold", ref_rise - 0.05e-9)
    rst_up, rst_down = pulse("rst", hold_down)
    figures["pul_width_ns"] = (pul_down - pul_up) * 1e9
    figures["hold_width_ns"] = (hold_down - hold_up) * 1e9
    figures["rst_width_ns"] = (rst_down - rst_up) * 1e9

    # non-overlap, counted between 10 % points so that neither switch conducts
    def edge10(name, start, rising):
        return first_after(crossings(time, waves[name], 0.1 * vdd, rising), start, f"{name} 10 %")

    figures["gap_pul_hold_ps"] = (edge10("hold", pul_down - 0.1e-9, True)
                                  - edge10("pul", pul_down - 0.1e-9, False)) * 1e12
    figures["gap_hold_rst_ps"] = (edge10("rst", hold_down - 0.1e-9, True)
                                  - edge10("hold", hold_down - 0.1e-9, False)) * 1e12
    figures["gap_rst_pul_ns"] = (edge10("pul", rst_down - 0.1e-9, True)
                                 - edge10("rst", rst_down - 0.1e-9, False)) * 1e9

    # loop latency, sampling instant to the end of hold
    figures["latency_ns"] = (hold_down - ref_fall_before) * 1e9
    figures["latency_hold_start_ns"] = (hold_up - ref_fall_before) * 1e9

    # boosted gate just before the sample, and its peaks
    ref_fall = first_after(crossings(time, waves["ref"], vdd / 2, False), ref_rise, "ref fall")
    figures["boost_level_v"] = value_at(waves, "gate_p", ref_fall - 20e-12)
    figures["boost_over_vdd_v"] = figures["boost_level_v"] - vdd
    figures["boost_drift_mv"] = (figures["boost_level_v"] - value_at(waves, "gate_p", ref_fall - TREF - 20e-12)) * 1e3
    figures["dummy_level_v"] = value_at(waves, "gate_n", ref_rise - 20e-12)
    settled = time > (cycles - 3) * TREF
    figures["boost_peak_v"] = float(max(waves["gate_p"][settled].max(), waves["gate_n"][settled].max(),
                                        waves["vboost"][settled].max()))
    figures["pump_node_peak_v"] = float(max(waves["fly1"][settled].max(), waves["fly2"][settled].max()))
    figures["sample_delay_ps"] = (first_after(crossings(time, waves["gate_p"], vdd / 2, False), ref_fall - 0.1e-9,
                                              "gate_p fall") - ref_fall) * 1e12
    return figures


# ===========================================================================
# Device stress
# ===========================================================================
def subckt_devices(text, name):
    """Transistors of one subcircuit as (instance, [drain, gate, source, body]).

    Continuation lines are joined and comments dropped. A missing subcircuit, a
    subcircuit without transistors or a short instance line fails."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    inside, devices = False, []
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            inside = True
        elif fields[0].lower() == ".ends" and inside:
            break
        elif inside and fields[0][0] in "Nn":
            if len(fields) < 6:
                raise BenchError(f"{name}: short device line {line!r}")
            devices.append((fields[0], fields[1:5]))
    else:
        if not inside:
            raise BenchError(f"no subcircuit {name} in the netlist")
        raise BenchError(f"subcircuit {name} has no .ends")
    if not devices:
        raise BenchError(f"subcircuit {name} has no transistors")
    return devices


def max_terminal_voltage(waves, devices, nets=HBINV_NETS):
    """Largest voltage across any two terminals of any device over the run, with the device and time."""
    worst = (-math.inf, None, None)
    for device, terminals in devices:
        missing = [net for net in terminals if nets.get(net) not in waves]
        if missing:
            raise BenchError(f"no waveform of {', '.join(missing)} for {device}")
        stack = np.array([waves[nets[net]] for net in terminals])
        if stack.shape[1] != len(waves["time"]) or not np.all(np.isfinite(stack)):
            raise BenchError(f"garbled terminal waveforms of {device}")
        spread = stack.max(axis=0) - stack.min(axis=0)
        index = int(np.argmax(spread))
        if spread[index] > worst[0]:
            worst = (float(spread[index]), device, float(waves["time"][index]))
    return worst


def stress_figures(waves, netlist):
    value, device, when = max_terminal_voltage(waves, subckt_devices(netlist, "hbinv"))
    print(f"note: hbinv's largest terminal voltage is across {device} at {when * 1e9:.3f} ns", file=sys.stderr)
    return {"hbinv_max_terminal_v": value}


def power_figures(waves, vdd, cycles=CYCLES):
    start, stop = (cycles - 2) * TREF + 1e-9, cycles * TREF + 1e-9
    figures = {}
    total = 0.0
    for block in ("refbuf", "timing", "hbinv", "isobuf", "sspd"):
        watts = -average(waves, f"i_{block}", start, stop) * vdd
        figures[f"power_{block}_mw"] = watts * 1e3
        total += watts
    figures["power_frontend_mw"] = total * 1e3
    return figures


def tracking_window(waves, cycles):
    """Samples of the last tracking phase, from 0.5 ns after the reference rises to its fall."""
    ref_rise = (cycles - 1) * TREF + 1e-9
    time = waves["time"]
    keep = (time > ref_rise + 0.5e-9) & (time < ref_rise + TREF / 2)
    if keep.sum() < 50:
        raise BenchError("tracking window too short")
    return keep


def swing_figure(waves, cycles=CYCLES):
    """Smallest peak-to-peak of vbuf_p and vbuf_n over the last tracking window, in mV."""
    keep = tracking_window(waves, cycles)
    return min(np.ptp(waves["vbuf_p"][keep]), np.ptp(waves["vbuf_n"][keep])) * 1e3


def output_common_mode(waves, cycles=CYCLES):
    """Mean of (vbuf_p + vbuf_n) / 2 over the last tracking window."""
    keep = tracking_window(waves, cycles)
    time = waves["time"][keep]
    middle = (waves["vbuf_p"][keep] + waves["vbuf_n"][keep]) / 2
    return float(np.trapezoid(middle, time) / (time[-1] - time[0]))


def ktc_figure(temp, cfac):
    """Differential kT/C noise of the held pair, from the capacitance on each hold node."""
    farads = HOLD_F * cfac + PUMP_INPUT_F + 2 * CWIRE_F * cfac
    return math.sqrt(2 * BOLTZMANN * (temp + 273.15) / farads) * 1e3


def isolation_figure(ctx, low, high):
    folder = ctx.folder / "isolation"
    spice.run(isolation_deck(ctx, low, high), folder, "isolation")
    path = folder / "isolation.txt"
    if not path.exists():
        raise BenchError("no isolation result")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchError("garbled isolation result")
    return float(data[:, 1:].min())


def detector_slope(offsets, values, freq):
    """Gain in V/rad from the sampled difference against the ring's delay.

    A later ring makes the difference fall at lock, so the gain is minus the slope."""
    offsets, values = np.asarray(offsets, dtype=float), np.asarray(values, dtype=float)
    if offsets.shape != values.shape or len(offsets) < 3 or not np.all(np.isfinite(values)):
        raise BenchError("detector scan is short or garbled")
    slope, intercept = np.polyfit(offsets, values, 1)
    residual = float(np.max(np.abs(values - (slope * offsets + intercept))))
    return -slope / (2 * math.pi * freq), intercept, residual


def lock_point(offsets, values):
    """Offset where the sampled difference falls through zero, interpolated on a closed scan."""
    count = len(values)
    if count < 2 or len(offsets) != count:
        raise BenchError("coarse scan is short or garbled")
    step = offsets[1] - offsets[0]
    for k in range(count):
        this, following = values[k], values[(k + 1) % count]
        if this > 0 >= following:
            return offsets[k] + step * this / (this - following)
    raise BenchError(f"no falling zero in the coarse scan {list(values)}")


def detector_figures(ctx, pool, profile, freq=F_CENTRE):
    """Sampled difference against the ring waveform's delay, around the lock point."""
    period = 1 / freq
    coarse = [k * period / 8 for k in range(8)]
    jobs = [pool.submit(simulate_replay, ctx, f"slope_{freq / 1e9:g}g_coarse{k}", profile, freq, offset, SLOPE_CYCLES)
            for k, offset in enumerate(coarse)]
    values = [sampled_difference(job.result(), SLOPE_CYCLES - 1) for job in jobs]
    zero = lock_point(coarse, values)

    offsets = [zero + step * 1e-12 for step in FINE_OFFSETS_PS]
    jobs = [pool.submit(simulate_replay, ctx, f"slope_{freq / 1e9:g}g_fine{k}", profile, freq, offset, SLOPE_CYCLES)
            for k, offset in enumerate(offsets)]
    results = [job.result() for job in jobs]
    fine = [sampled_difference(waves, SLOPE_CYCLES - 1) for waves in results]
    gain, intercept, residual = detector_slope(np.array(FINE_OFFSETS_PS) * 1e-12, fine, freq)
    figures = {"detector_gain_v_per_rad": gain,
               "detector_offset_mv": intercept * 1e3,
               "detector_residual_mv": residual * 1e3,
               "vsam_common_mode_v": held_common_mode(results[len(results) // 2], SLOPE_CYCLES - 1),
               "detector_peak_mv": float(max(values) - min(values)) / 2 * 1e3}
    for step, value in zip(FINE_OFFSETS_PS, fine):
        figures[f"sample_at_{'m' if step < 0 else 'p'}{abs(step)}ps_mv"] = value * 1e3
    return figures


def ring_figures(waves, tag):
    """Frequency, levels and isobuf outputs of a run driven by the ring itself."""
    profile = ring_profile(waves)
    figures = {f"ring_{tag}_ghz": profile["frequency"] / 1e9,
               f"ring_{tag}_low_v": profile["low"],
               f"ring_{tag}_high_v": profile["high"],
               f"isobuf_swing_ring_{tag}_mv": swing_figure(waves, RING_CYCLES),
               f"vbuf_common_mode_ring_{tag}_v": output_common_mode(waves, RING_CYCLES),
               f"vsam_common_mode_ring_{tag}_v": held_common_mode(waves, RING_CYCLES - 2)}
    return figures, profile


# ===========================================================================
# Main
# ===========================================================================
def crossing_context(args):
    """A corner with its supply or passives moved, for the crossing runs outside signoff."""
    settings = dict(spice.CORNERS[args.corner])
    settings.update({key: value for key, value in (("vdd", args.vdd), ("rfac", args.rfac), ("cfac", args.cfac))
                     if value is not None})
    tag = f"frontend_{settings['vdd']:g}v_r{settings['rfac']:g}_c{settings['cfac']:g}"
    ctx = spice.context(tag, corner=args.corner, temp=args.temp)
    text = spice.header(args.corner, temp=ctx.temp, vdd=settings["vdd"])
    text = text.replace(f".param rfac={spice.CORNERS[args.corner]['rfac']}", f".param rfac={settings['rfac']}")
    text = text.replace(f".param cfac={spice.CORNERS[args.corner]['cfac']}", f".param cfac={settings['cfac']}")
    ctx.header.write_text(text)
    ctx.vdd = settings["vdd"]
    return ctx, settings


def main():
    parser = argparse.ArgumentParser(description="sampling front end testbench")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--vdd", type=float, default=None, help="supply override, crossing runs only")
    parser.add_argument("--rfac", type=float, default=None, help="resistor factor override")
    parser.add_argument("--cfac", type=float, default=None, help="capacitor factor override")
    parser.add_argument("--band-high", type=int, default=None, help="coarse band of the run near 5.0 GHz")
    parser.add_argument("--band-centre", type=int, default=None, help="coarse band of the run near 4.5 GHz")
    parser.add_argument("--quick", action="store_true", help="leave out the detector scan")
    parser.add_argument("--detector-ghz", type=float, default=F_CENTRE / 1e9,
                        help="ring frequency of the detector scan, a multiple of 0.25 GHz")
    args = parser.parse_args()

    if any(value is not None for value in (args.vdd, args.rfac, args.cfac)):
        ctx, settings = crossing_context(args)
    else:
        ctx = spice.context("frontend", corner=args.corner, temp=args.temp)
        settings = spice.CORNERS.get(ctx.corner, spice.CORNERS["tt"])
    bands = dict(BANDS.get(ctx.corner, BANDS["tt"]))
    bands.update({key: value for key, value in (("high", args.band_high), ("centre", args.band_centre))
                  if value is not None})
    vdd = ctx.vdd
    figures = {"vdd_v": vdd, "temp_c": ctx.temp, "cfac": settings["cfac"], "rfac": settings["rfac"],
               "band_high": bands["high"], "band_centre": bands["centre"]}
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            # isobuf on the ring itself, near 5.0 and 4.5 GHz
            for tag in ("high", "centre"):
                waves = simulate_ring(ctx, f"ring_{tag}", bands[tag])
                found, profile = ring_figures(waves, tag)
                figures.update(found)
                if tag == "high":
                    high_profile = profile
                else:
                    centre_profile = profile
                    figures.update({f"ring_{key}": value for key, value in power_figures(waves, vdd, RING_CYCLES).items()
                                    if key == "power_isobuf_mw"})

            # the ring's own waveform replayed at exactly 5.0 GHz
            waves = simulate_replay(ctx, "high", high_profile, F_HIGH, 0.0, CYCLES)
            figures.update(timing_figures(waves, vdd))
            figures.update(stress_figures(waves, ctx.netlist.read_text()))
            figures.update(power_figures(waves, vdd))
            figures["isobuf_swing_mv"] = swing_figure(waves)
            figures["vbuf_common_mode_v"] = output_common_mode(waves)
            figures["isobuf_isolation_db"] = isolation_figure(ctx, high_profile["low"], high_profile["high"])

            waves_off = simulate_replay(ctx, "loop_off", centre_profile, F_CENTRE, 0.0, 3, loop_en=False)
            figures["pul_off_peak_v"] = float(waves_off["pul"][waves_off["time"] > 1e-9].max())
            for name in ("hold", "rst"):
                edges = crossings(waves_off["time"], waves_off[name], vdd / 2, True)
                figures[f"{name}_pulses_loop_off"] = float(len(edges))
            if not args.quick:
                figures.update(detector_figures(ctx, pool, centre_profile, args.detector_ghz * 1e9))
    except (spice.SimulationError, BenchError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1

    figures["ktc_noise_mv"] = ktc_figure(ctx.temp, settings["cfac"])
    return report(figures)


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"frontend: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
