#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/ipath.py : integral path preset, leakage and pump offset
# ---------------------------------------------------------------------------
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ardsample import measure, spice  # noqa: E402

# preset run
VI_STARTS     = (0.15, 0.55)
PRESET_RISE   = 2e-9
LOGIC_EDGE    = 20e-12
LOGIC_OHM     = 1e3
SETTLE_BUDGET = 100e-9
BUDGETS       = 3
FINAL_WINDOW  = 20e-9
TOLERANCE     = 1e-3
PRESET_STEP   = 50e-12

# iscp inputs and loads
VSAM          = 0.34
VSAM_HOLD_CAP = "20f"
IBIAS_I       = 2e-6
VI_LOAD       = "3f"

# offset run
PERIOD        = 4e-9
REF_DELAY     = 1e-9
OFFSET_VI     = (0.25, 0.35, 0.45)
SKIP_CYCLES   = 50          # the servo settles in about 160 ns from power-up
OFFSET_CYCLES = 8
OFFSET_STEP   = 2e-12
GM_STEP       = 0.01
GM_VI         = 0.35
PUL_DUTY      = 0.5
SOURCE_CAP    = "5f"


class BenchError(RuntimeError):
    pass


# ===========================================================================
# Measurements
# ===========================================================================
def _record(time, signal):
    try:
        time = np.asarray(time, dtype=float)
        signal = np.asarray(signal, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"record is not numeric: {error}") from None
    if time.ndim != 1 or signal.shape != time.shape:
        raise measure.MeasureError(f"time {time.shape} and signal {signal.shape} do not match")
    if time.size < 3:
        raise measure.MeasureError(f"record has {time.size} points, at least 3 needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise measure.MeasureError("record holds NaN or infinite values")
    if not np.all(np.diff(time) > 0):
        raise measure.MeasureError("record time is not increasing")
    return time, signal


def final_value(time, signal, window, tolerance):
    """Mean over the record's last window, which must lie flat within a quarter of tolerance."""
    time, signal = _record(time, signal)
    if not window > 0 or time[-1] - window < time[0]:
        raise measure.MeasureError(f"final window of {window:.4g} s does not fit the record")
    tail = signal[time >= time[-1] - window]
    if tail.size < 2:
        raise measure.MeasureError("final window holds fewer than 2 points")
    spread = float(tail.max() - tail.min())
    if spread >= tolerance / 4:
        raise measure.MeasureError(f"record never settles: it still moves {spread * 1e3:.3g} mV "
                                   f"in its last {window * 1e9:.3g} ns")
    return float(tail.mean())


def settle_time(time, signal, start, tolerance, window):
    """Time from start until the signal stays within tolerance of its final value."""
    time, signal = _record(time, signal)
    if not tolerance > 0:
        raise measure.MeasureError(f"tolerance must be positive, got {tolerance!r}")
    if not time[0] <= start < time[-1] - window:
        raise measure.MeasureError(f"start {start:.4g} s lies outside the record before its final window")
    final = final_value(time, signal, window, tolerance)

    error = np.abs(signal - final)
    outside = np.flatnonzero((error >= tolerance) & (time >= start))
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= time.size:
        raise measure.MeasureError("record never settles: last point is outside the tolerance")

    # crossing back inside, interpolated
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(crossing, start) - start), final


def window_average(time, signal, start, stop):
    """Trapezoidal mean of a signal over [start, stop]."""
    time, signal = _record(time, signal)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"window [{start:.4g}, {stop:.4g}] lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def rising_edge(time, signal, level):
    edges = measure.crossings(time, signal, level, "rise")
    if edges.size != 1:
        raise measure.MeasureError(f"expected one rising edge through {level:.3g} V, found {edges.size}")
    return float(edges[0])


# ===========================================================================
# Shared deck lines
# ===========================================================================
def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def wires(*nets):
    return [f"Cw_{net} {net} 0 {{cwire*cfac}}" for net in nets]


def held_pump(tag, pul, difference=0.0):
    """iscp on held samples, with its bias current at the bias block's level."""
    if difference == 0.0:
        lines = [f"Vsam_{tag} vsam_src_{tag} 0 {VSAM}",
                 f"Rsam_{tag} vsam_src_{tag} vsam_{tag} {LOGIC_OHM:g}",
                 f"Csam_{tag} vsam_{tag} 0 {VSAM_HOLD_CAP}",
                 f"Xiscp_{tag} vsam_{tag} vsam_{tag} {pul} iout_{tag} ibias_{tag} vdeg vdd 0 iscp",
                 *wires(f"vsam_{tag}")]
    else:
        lines = []
        for side, sign in (("p", 1), ("n", -1)):
            lines += [f"Vsam_{side}_{tag} vsam_src_{side}_{tag} 0 {VSAM + sign * difference / 2:.6g}",
                      f"Rsam_{side}_{tag} vsam_src_{side}_{tag} vsam_{side}_{tag} {LOGIC_OHM:g}",
                      f"Csam_{side}_{tag} vsam_{side}_{tag} 0 {VSAM_HOLD_CAP}",
                      *wires(f"vsam_{side}_{tag}")]
        lines.append(f"Xiscp_{tag} vsam_p_{tag} vsam_n_{tag} {pul} iout_{tag} ibias_{tag} vdeg vdd 0 iscp")
    return lines + [f"Ibias_{tag} vdd ibias_{tag} dc {IBIAS_I:g}", *wires(f"ibias_{tag}")]


def servo(vdd):
    """gm_servo on vdeg, clocked by ref, with the bias block for its amplifier."""
    lines = ["Vnsel2 nsel2 0 0", f"Vnsel1 nsel1 0 {vdd}", "Vnsel0 nsel0 0 0",
              "Xbias ref nsel2 nsel1 nsel0 vbp ibias_p ibias_i vdd 0 bias",
              "Nn_load_p ibias_p ibias_p 0 0 nmos_lvt nfin=8 l=42n",
              "Nn_load_i ibias_i ibias_i 0 0 nmos_lvt nfin=4 l=42n",
              "Xservo ref vbp vdeg vdd 0 gm_servo", *wires("vbp", "ibias_p", "ibias_i", "vdeg")]
    return lines


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ===========================================================================
# Preset deck
# ===========================================================================
def preset_deck(ctx, vdd, budgets):
    stop = PRESET_RISE + budgets * SETTLE_BUDGET
    # pul is held low, so vdeg is left at vss as the servo holds it before ref starts.
    lines = [ctx.include(), "", "* supply", f"Vdd vdd 0 {vdd}", "", "* idle degeneration gate",
             "Rdeg_idle vdeg 0 1k", *wires("vdeg"), ""]
    conditions = []
    for index, start in enumerate(VI_STARTS):
        tag = f"s{index}"
        ramp = [(0, 0), (PRESET_RISE - LOGIC_EDGE / 2, 0), (PRESET_RISE + LOGIC_EDGE / 2, vdd)]
        lines += [f"* start at {start:g} V",
                  f"Vpreset_{tag} preset_src_{tag} 0 {pwl(ramp)}",
                  f"Rpreset_{tag} preset_src_{tag} vi_preset_{tag} {LOGIC_OHM:g}",
                  f"Xipath_{tag} iout_{tag} vi_preset_{tag} vi_{tag} vdd 0 ipath_rc",
                  f"Rpul_{tag} pul_{tag} 0 {LOGIC_OHM:g}",
                  *held_pump(tag, f"pul_{tag}"),
                  f"Cload_vi_{tag} vi_{tag} 0 {VI_LOAD}",
                  *wires(f"vi_preset_{tag}", f"iout_{tag}", f"pul_{tag}"), ""]
        conditions += [f"v(iout_{tag})={start:g}", f"v(vi_{tag})={start:g}"]

    saved = " ".join(f"v(vi_s{index}) v(vi_preset_s{index})" for index in range(len(VI_STARTS)))
    lines += [".ic " + " ".join(conditions), "",
              ".option method=trap", f".tran {PRESET_STEP / 5:.3g} {stop:.6g} 0 {PRESET_STEP:.3g}", "",
              ".control", "run", f"wrdata ipath_preset.txt {saved} i(Vdd)", ".endc", ".end", ""]
    return "\n".join(lines)


def preset_figures(ctx, vdd, budgets):
    folder = Path(ctx.folder)
    (folder / "ipath_preset.txt").unlink(missing_ok=True)
    spice.run(preset_deck(ctx, vdd, budgets), folder, "ipath_preset")
    names = [name for index in range(len(VI_STARTS)) for name in (f"vi_{index}", f"preset_{index}")]
    wave = measure.read_wrdata(folder / "ipath_preset.txt", names + ["i_vdd"])
    time = wave["time"]
    if time[-1] < PRESET_RISE + budgets * SETTLE_BUDGET * (1 - 1e-6):
        raise spice.SimulationError(f"preset run stopped early at {time[-1] * 1e9:.4g} ns")

    results = {}
    for index, start in enumerate(VI_STARTS):
        edge = rising_edge(time, wave[f"preset_{index}"], vdd / 2)
        results[start] = settle_time(time, wave[f"vi_{index}"], edge, TOLERANCE, FINAL_WINDOW)
    figures = preset_summary(results, vdd)

    # both dividers on, over the final window
    end = time[-1]
    current = -window_average(time, wave["i_vdd"], end - FINAL_WINDOW, end)
    figures["preset_current_ua"] = current / len(VI_STARTS) * 1e6
    return figures


def preset_summary(results, vdd):
    """Figures from each start's (settle time, final level), with the slower start as the worst."""
    if not results:
        raise measure.MeasureError("no preset results")
    figures = {}
    for start, (settle, final) in results.items():
        tag = f"{start:g}".replace(".", "p")
        figures[f"preset_settle_ns_from_{tag}"] = settle * 1e9
        figures[f"preset_level_v_from_{tag}"] = final
    settles = [settle for settle, _ in results.values()]
    levels = [final for _, final in results.values()]
    figures["preset_settle_ns"] = max(settles) * 1e9
    figures["preset_level_v"] = float(np.mean(levels))
    figures["preset_level_error_mv"] = worst_magnitude([level - vdd / 2 for level in levels]) * 1e3
    return figures


# ===========================================================================
# Offset deck
# ===========================================================================
def offset_deck(ctx, vdd):
    """iscp copies under pul from timing_gen and idle ipath_rc copies, each with iout held."""
    cycles = SKIP_CYCLES + OFFSET_CYCLES
    stop = REF_DELAY + cycles * PERIOD
    lines = [ctx.include(), "", "* supplies", f"Vdd vdd 0 {vdd}", f"Vdd_idle vdd_idle 0 {vdd}", "",
             "* reference and pulse phase",
             f"Vref ref_src 0 pulse(0 {vdd} {REF_DELAY:g} 20p 20p {PERIOD / 2 - 20e-12:.6g} {PERIOD:g})",
             "Rref ref_src ref_in 200", f"Csource_ref ref_in 0 {SOURCE_CAP}",
             "Xrefbuf ref_in ref vdd 0 refbuf",
             "Xtiming ref vdd rst pul hold vdd 0 timing_gen",
             *wires("ref_in", "ref", "rst", "pul", "hold"), "",
             "* degeneration servo", *servo(vdd), ""]
    for index, held in enumerate(OFFSET_VI):
        lines += [f"* held at {held:g} V",
                  *held_pump(f"p{index}", "pul"), f"Vheld_p{index} iout_p{index} 0 {held:g}",
                  f"Rpreset_i{index} vi_preset_i{index} 0 {LOGIC_OHM:g}",
                  f"Xipath_i{index} iout_i{index} vi_preset_i{index} vi_i{index} vdd_idle 0 ipath_rc",
                  f"Vheld_i{index} iout_i{index} 0 {held:g}",
                  *wires(f"iout_p{index}", f"vi_preset_i{index}", f"iout_i{index}"), ""]

    # gain copies, vsam_p - vsam_n of plus and minus GM_STEP
    for tag, sign in (("gp", 1), ("gm", -1)):
        lines += [f"* {tag}", *held_pump(tag, "pul", sign * GM_STEP), f"Vheld_{tag} iout_{tag} 0 {GM_VI:g}",
                  *wires(f"iout_{tag}"), ""]

    # An offset of a few nA out of 1 uA pulses needs the tighter tolerance.
    saved = " ".join(f"i(Vheld_p{index}) i(Vheld_i{index})" for index in range(len(OFFSET_VI)))
    saved += " i(Vheld_gp) i(Vheld_gm) i(Vdd_idle)"
    lines += [".option method=trap reltol=1e-5 rshunt=1e9", f".tran {OFFSET_STEP / 4:.3g} {stop:.6g} 0 {OFFSET_STEP:.3g}", "",
              ".control", "run", f"wrdata ipath_offset.txt {saved}", ".endc", ".end", ""]
    return "\n".join(lines)


def offset_figures(ctx, vdd):
    folder = Path(ctx.folder)
    (folder / "ipath_offset.txt").unlink(missing_ok=True)
    spice.run(offset_deck(ctx, vdd), folder, "ipath_offset")
    names = [name for index in range(len(OFFSET_VI)) for name in (f"pump_{index}", f"idle_{index}")]
    wave = measure.read_wrdata(folder / "ipath_offset.txt", names + ["gain_plus", "gain_minus", "i_idle"])
    time = wave["time"]
    start = REF_DELAY + SKIP_CYCLES * PERIOD
    stop = start + OFFSET_CYCLES * PERIOD
    if time[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"offset run stopped early at {time[-1] * 1e9:.4g} ns")

    # Current into a held source's + node is current pushed into iout.
    figures = {}
    for index, held in enumerate(OFFSET_VI):
        tag = f"{held:g}".replace(".", "p")
        figures[f"iscp_offset_na_vi_{tag}"] = window_average(time, wave[f"pump_{index}"], start, stop) * 1e9
        figures[f"ipath_leak_na_vi_{tag}"] = window_average(time, wave[f"idle_{index}"], start, stop) * 1e9
    pump = [figures[f"iscp_offset_na_vi_{f'{held:g}'.replace('.', 'p')}"] for held in OFFSET_VI]
    idle = [figures[f"ipath_leak_na_vi_{f'{held:g}'.replace('.', 'p')}"] for held in OFFSET_VI]
    figures["iscp_offset_na"] = worst_magnitude(pump)
    figures["ipath_leak_na"] = worst_magnitude(idle)

    # vsam_p above vsam_n pulls iout down
    plus = window_average(time, wave["gain_plus"], start, stop)
    minus = window_average(time, wave["gain_minus"], start, stop)
    figures["iscp_gm_us"] = -(plus - minus) / (2 * GM_STEP) / PUL_DUTY * 1e6
    figures["ipath_idle_supply_na"] = -window_average(time, wave["i_idle"], start, stop) / len(OFFSET_VI) * 1e9
    return figures


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise measure.MeasureError(f"no finite values to pick a worst from: {values!r}")
    return max(values, key=abs)


# ===========================================================================
# Main
# ===========================================================================
def main():
    parser = argparse.ArgumentParser(description="integral path bench")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--budgets", type=int, default=BUDGETS,
                        help="preset run length in settling budgets of 100 ns")
    parser.add_argument("--skip-offset", action="store_true", help="run the preset deck only")
    args = parser.parse_args()
    if args.budgets < 2:
        raise BenchError("the preset run needs at least 2 budgets to find its final value")

    ctx = spice.context("ipath", corner=args.corner)
    vdd = ctx.vdd
    figures = {}
    start = cpu_seconds()
    figures.update(preset_figures(ctx, vdd, args.budgets))
    figures["preset_cpu_s"] = cpu_seconds() - start
    if not args.skip_offset:
        start = cpu_seconds()
        figures.update(offset_figures(ctx, vdd))
        figures["offset_cpu_s"] = cpu_seconds() - start

    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, measure.MeasureError, BenchError, OSError))
