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
RING_LOW, RING_HIGH = 0.0, 0.5
RING_SOURCE_OHM = 1e3
RING_NODE_F = 3e-15
PUMP_INPUT_F = 4e-15
TIMING_LOAD_F = 3e-15
REF_OTHER_LOAD_F = 2.5e-15
BIAS_DIODE_UA = 40
HOLD_F = 16e-15
CWIRE_F = 0.15e-15
BOLTZMANN = 1.380649e-23

CYCLES = 8
MAX_STEP = "1p"
SLOPE_CYCLES = 3
FINE_OFFSETS_PS = (-10, -5, 0, 5, 10)
WORKERS = 2


class BenchError(RuntimeError):
    pass


# ===========================================================================
# Deck
# ===========================================================================
def ring_sources(freq, offset):
    """ph0 and ph4 as complementary sines delayed by offset seconds."""
    phase = -360.0 * freq * offset
    mid, amp = (RING_LOW + RING_HIGH) / 2, (RING_HIGH - RING_LOW) / 2
    return (f"Vph0 ph0_src vss SIN({mid} {amp} {freq} 0 0 {phase:.6f})\n"
            f"Vph4 ph4_src vss SIN({mid} {amp} {freq} 0 0 {phase + 180:.6f})\n"
            f"Rph0 ph0_src ph0 {RING_SOURCE_OHM}\n"
            f"Rph4 ph4_src ph4 {RING_SOURCE_OHM}\n"
            f"Cph0 ph0 vss {RING_NODE_F}\n"
            f"Cph4 ph4 vss {RING_NODE_F}\n")


def frontend_deck(ctx, freq, offset, cycles, loop_en=True, vectors=(), boost_start=False):
    wires = ["ref_in", "ref", "gate_p", "gate_n", "vbuf_p", "vbuf_n", "vsam_p", "vsam_n",
             "rst", "pul", "hold", "ph0", "ph4", "vbias"]
    lines = [
        ctx.include(),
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
        "* bias stand-in, diode of the bias block",
        "Np_vbp vbias vbias vdd_tb vdd_tb pmos_lvt nfin=4 l=42n",
        f"Ivbp vbias vss {BIAS_DIODE_UA}u",
        "Cvbp vbias vdd_tb 2p",
        "",
        "* ring-like drive",
        ring_sources(freq, offset),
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


def isolation_deck(ctx):
    """Reverse transfer from vbuf to the ring node, at three input levels."""
    lines = [ctx.include(),
             ".option rshunt=1e9",
             "Vdd vdd vss {vdd}", "Vss vss 0 0",
             "Np_vbp vbias vbias vdd vdd pmos_lvt nfin=4 l=42n",
             f"Ivbp vbias vss {BIAS_DIODE_UA}u", "Cvbp vbias vdd 2p"]
    for index, level in enumerate((RING_LOW, (RING_LOW + RING_HIGH) / 2, RING_HIGH)):
        other = RING_HIGH + RING_LOW - level
        lines += [f"Vin{index} in{index} vss {level}",
                  f"Vio{index} io{index} vss {other}",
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
                "i(vdd_refbuf)", "i(vdd_timing)", "i(vdd_hbinv)", "i(vdd_isobuf)", "i(vdd_sspd)"]
NAMES = ["ref", "pul", "hold", "rst", "gate_p", "gate_n", "vboost", "fly1", "fly2",
         "vbuf_p", "vbuf_n", "vsam_p", "vsam_n", "ph0", "ph4",
         "i_refbuf", "i_timing", "i_hbinv", "i_isobuf", "i_sspd"]


def simulate(ctx, name, freq, offset, cycles, boost_start=True, **options):
    folder = ctx.folder / name
    deck = frontend_deck(ctx, freq, offset, cycles, vectors=MAIN_VECTORS, boost_start=boost_start, **options)
    spice.run(deck, folder, name)
    return read_waves(folder / "waves.txt", NAMES)


def sampled_difference(waves, cycle):
    """vsam_p - vsam_n held through the middle of pul in one reference cycle."""
    start = cycle * TREF + 1e-9 + TREF / 2
    return (average(waves, "vsam_p", start + 0.8e-9, start + 1.6e-9)
            - average(waves, "vsam_n", start + 0.8e-9, start + 1.6e-9))


# ===========================================================================
# Figures
# ===========================================================================
def timing_figures(waves, vdd):
    time = waves["time"]
    last = (CYCLES - 1) * TREF + 1e-9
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
    next_pul_up = first_after(crossings(time, waves["pul"], vdd / 2, True), rst_down, "pul rise")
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
    settled = time > (CYCLES - 3) * TREF
    figures["boost_peak_v"] = float(max(waves["gate_p"][settled].max(), waves["gate_n"][settled].max(),
                                        waves["vboost"][settled].max()))
    figures["pump_node_peak_v"] = float(max(waves["fly1"][settled].max(), waves["fly2"][settled].max()))
    figures["sample_delay_ps"] = (first_after(crossings(time, waves["gate_p"], vdd / 2, False), ref_fall - 0.1e-9,
                                              "gate_p fall") - ref_fall) * 1e12
    return figures


def power_figures(waves, vdd):
    start, stop = (CYCLES - 2) * TREF + 1e-9, CYCLES * TREF + 1e-9
    figures = {}
    total = 0.0
    for block in ("refbuf", "timing", "hbinv", "isobuf", "sspd"):
        watts = -average(waves, f"i_{block}", start, stop) * vdd
        figures[f"power_{block}_mw"] = watts * 1e3
        total += watts
    figures["power_frontend_mw"] = total * 1e3
    return figures


def swing_figure(waves):
    """Smallest peak-to-peak of vbuf_p and vbuf_n over the last tracking window."""
    ref_rise = (CYCLES - 1) * TREF + 1e-9
    time = waves["time"]
    keep = (time > ref_rise + 0.5e-9) & (time < ref_rise + TREF / 2)
    if keep.sum() < 50:
        raise BenchError("tracking window too short")
    return min(np.ptp(waves["vbuf_p"][keep]), np.ptp(waves["vbuf_n"][keep])) * 1e3


def ktc_figure(temp, cfac):
    """Differential kT/C noise of the held pair, from the capacitance on each hold node."""
    farads = HOLD_F * cfac + PUMP_INPUT_F + 2 * CWIRE_F * cfac
    return math.sqrt(2 * BOLTZMANN * (temp + 273.15) / farads) * 1e3


def isolation_figure(ctx):
    folder = ctx.folder / "isolation"
    spice.run(isolation_deck(ctx), folder, "isolation")
    path = folder / "isolation.txt"
    if not path.exists():
        raise BenchError("no isolation result")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchError("garbled isolation result")
    return float(data[:, 1:].min())


def detector_figures(ctx, pool, freq=F_CENTRE):
    """Sampled difference against the ring waveform's delay, around the rising crossing."""
    period = 1 / freq
    coarse = [k * period / 8 for k in range(8)]
    jobs = [pool.submit(simulate, ctx, f"slope_{freq / 1e9:g}g_coarse{k}", freq, offset, SLOPE_CYCLES)
            for k, offset in enumerate(coarse)]
    values = [sampled_difference(job.result(), SLOPE_CYCLES - 1) for job in jobs]

    # the loop locks where the difference falls as the ring is delayed
    zero = None
    for k in range(8):
        this, following = values[k], values[(k + 1) % 8]
        if this > 0 >= following:
            zero = coarse[k] + period / 8 * this / (this - following)
            break
    if zero is None:
        raise BenchError(f"no crossing in the coarse scan {values}")

    offsets = [zero + step * 1e-12 for step in FINE_OFFSETS_PS]
    jobs = [pool.submit(simulate, ctx, f"slope_{freq / 1e9:g}g_fine{k}", freq, offset, SLOPE_CYCLES)
            for k, offset in enumerate(offsets)]
    results = [job.result() for job in jobs]
    fine = np.array([sampled_difference(waves, SLOPE_CYCLES - 1) for waves in results])
    start = (SLOPE_CYCLES - 1) * TREF + 1e-9 + TREF / 2
    centre = results[len(results) // 2]
    common_mode = (average(centre, "vsam_p", start + 0.8e-9, start + 1.6e-9)
                   + average(centre, "vsam_n", start + 0.8e-9, start + 1.6e-9)) / 2
    slope, intercept = np.polyfit(np.array(FINE_OFFSETS_PS) * 1e-12, fine, 1)
    residual = float(np.max(np.abs(fine - (slope * np.array(FINE_OFFSETS_PS) * 1e-12 + intercept))))
    figures = {"detector_gain_v_per_rad": -slope / (2 * math.pi * freq),
               "detector_offset_mv": intercept * 1e3,
               "detector_residual_mv": residual * 1e3,
               "vsam_common_mode_v": common_mode,
               "detector_peak_mv": float(max(values) - min(values)) / 2 * 1e3}
    for step, value in zip(FINE_OFFSETS_PS, fine):
        figures[f"sample_at_{'m' if step < 0 else 'p'}{abs(step)}ps_mv"] = value * 1e3
    return figures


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
    parser.add_argument("--quick", action="store_true", help="leave out the detector scan")
    parser.add_argument("--detector-ghz", type=float, default=F_CENTRE / 1e9,
                        help="ring frequency of the detector scan, a multiple of 0.25 GHz")
    parser.add_argument("--detector-only", action="store_true", help="run the detector scan alone")
    args = parser.parse_args()

    if any(value is not None for value in (args.vdd, args.rfac, args.cfac)):
        ctx, settings = crossing_context(args)
    else:
        ctx = spice.context("frontend", corner=args.corner, temp=args.temp)
        settings = spice.CORNERS.get(ctx.corner, spice.CORNERS["tt"])
    vdd = ctx.vdd
    figures = {"vdd_v": vdd, "temp_c": ctx.temp, "cfac": settings["cfac"], "rfac": settings["rfac"]}
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            if args.detector_only:
                figures.update(detector_figures(ctx, pool, args.detector_ghz * 1e9))
                return report(figures)
            centre = pool.submit(simulate, ctx, "centre", F_CENTRE, 0.0, CYCLES)
            high = pool.submit(simulate, ctx, "high", F_HIGH, 0.0, CYCLES)
            waves = centre.result()
            figures.update(timing_figures(waves, vdd))
            figures.update(power_figures(waves, vdd))
            figures["isobuf_swing_mv"] = swing_figure(high.result())
            figures["isobuf_swing_4g5_mv"] = swing_figure(waves)

            disabled = pool.submit(simulate, ctx, "loop_off", F_CENTRE, 0.0, 3, loop_en=False)
            figures["isobuf_isolation_db"] = isolation_figure(ctx)
            waves_off = disabled.result()
            figures["pul_off_peak_v"] = float(waves_off["pul"][waves_off["time"] > 1e-9].max())
            for name in ("hold", "rst"):
                edges = crossings(waves_off["time"], waves_off[name], vdd / 2, True)
                figures[f"{name}_pulses_loop_off"] = float(len(edges))
            if not args.quick:
                figures.update(detector_figures(ctx, pool, args.detector_ghz * 1e9))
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
