#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/servo.py : degeneration servo start-up and ratio error
# ---------------------------------------------------------------------------
import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ardsample import measure, spice  # noqa: E402

PERIOD       = 4e-9
REF_DELAY    = 1e-9
STOP         = 400e-9
MAX_STEP     = "5p"
SOURCE_CAP   = "5f"
CHECK_STEP   = 0.01         # vsam_p - vsam_n on the check pair, each way
CHECK_DRAIN  = 0.6          # the pumps' drains sit near vdd - 0.1 V
FINAL_WINDOW = 40e-9
SETTLE_BAND  = 0.01         # of the final conductance
SPREAD       = [(corner, temp) for corner in ("tt", "ss", "ff") for temp in (-40.0, 125.0)]

# The servo's replica of 32 units holds its Gm (vin_b - vin_a) at
# (Csc_a + Csc_b) f_ref vcmp, with vcmp = 460 / 60 (vin_b - vin_a), so pscp's
# half of 8 units has this many f_ref C.
GM_PER_FC    = 460 / 60 * 8 / 32


class BenchError(RuntimeError):
    pass


# ===========================================================================
# Design value
# ===========================================================================
ENGINEERING = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def switched_capacitance(cell_text):
    """Csc_a + Csc_b of the servo cell in farads at cfac = 1."""
    total, found = 0.0, 0
    for name in ("Csc_a", "Csc_b"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([fpnumk]?)\*cfac\}}", cell_text, flags=re.M)
        if not match:
            raise BenchError(f"servo cell has no {name} of the form {{value*cfac}}")
        total += float(match.group(1)) * ENGINEERING.get(match.group(2), 1.0)
        found += 1
    return total


def corner_cfac(header_text):
    match = re.search(r"^\.param\s+cfac\s*=\s*([0-9.eE+-]+)", header_text, flags=re.M | re.I)
    if not match:
        raise BenchError("header sets no cfac")
    return float(match.group(1))


def target_gm(capacitance, cfac, f_ref=1 / PERIOD):
    return GM_PER_FC * capacitance * cfac * f_ref


# ===========================================================================
# Deck
# ===========================================================================
def deck(ctx):
    vdd = ctx.vdd
    common = vdd / 2
    lines = [ctx.include(), "* supply from power-up", f"Vdd vdd 0 pwl(0 0 1n {vdd})", "",
             "* reference through 200 Ohm",
             f"Vref ref_src 0 pulse(0 {vdd} {REF_DELAY:g} 20p 20p {PERIOD / 2 - 20e-12:.6g} {PERIOD:g})",
             "Rref ref_src ref_in 200", f"Csource_ref ref_in 0 {SOURCE_CAP}",
             "Xrefbuf ref_in ref vdd 0 refbuf", "",
             "* bias block, its pump outputs into the pumps' diodes",
             "Vnsel2 nsel2 0 0", "Vnsel1 nsel1 0 pwl(0 0 1n {vdd})".replace("{vdd}", f"{vdd}"), "Vnsel0 nsel0 0 0",
             "Xbias ref nsel2 nsel1 nsel0 vbp ibias_p ibias_i vdd 0 bias",
             "Nn_load_p ibias_p ibias_p 0 0 nmos_lvt nfin=8 l=42n",
             "Nn_load_i ibias_i ibias_i 0 0 nmos_lvt nfin=4 l=42n", "",
             "Xservo ref vbp vdeg vdd 0 gm_servo", ""]

    # check pair: one pscp half a side, drains held, gates either side of vdd / 2
    lines += ["* check pair, pscp's input, degeneration and switch (8 units)",
              f"Vchk_a chk_ga 0 {common - CHECK_STEP / 2:.6g}", f"Vchk_b chk_gb 0 {common + CHECK_STEP / 2:.6g}",
              f"Vdrn_a chk_da 0 {CHECK_DRAIN}", f"Vdrn_b chk_db 0 {CHECK_DRAIN}",
              "Nn_chk_a chk_da chk_ga chk_sa 0 nmos_slvt nfin=32 l=42n",
              "Nn_chk_b chk_db chk_gb chk_sb 0 nmos_slvt nfin=32 l=42n",
              "Nn_chk_deg_a chk_sa vdeg chk_com 0 nmos_lvt nfin=8 l=840n",
              "Nn_chk_deg_b chk_sb vdeg chk_com 0 nmos_lvt nfin=8 l=840n",
              "Nn_chk_sw chk_com vdd 0 0 nmos_lvt nfin=16 l=21n", ""]
    lines += [f"Cw_{net} {net} 0 {{cwire*cfac}}" for net in ("ref_in", "ref", "vbp", "ibias_p", "ibias_i", "vdeg")]
    lines += ["", ".option method=trap rshunt=1e9", f".tran 0.5p {STOP:.6g} 0 {MAX_STEP}", "",
              ".control", "run", "wrdata servo.txt v(vdeg) i(Vdrn_a) i(Vdrn_b) v(xservo.vsum) v(xservo.vcmp) v(vbp) v(xservo.vmir) v(xservo.copy_m) v(xservo.mir_m)",
              ".endc", ".end", ""]
    return "\n".join(lines)


# ===========================================================================
# Figures
# ===========================================================================
def settle_time(time, value, band, window, period=PERIOD):
    """Time after which the mean of each reference period stays within band (a fraction) of
    the mean over the final window. The check pair's current carries the servo's ripple at
    the reference rate, so single points are not compared."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 10:
        raise BenchError("record is short or garbled")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) > 0):
        raise BenchError("record holds NaN values or time does not increase")
    if time[-1] - window <= time[0] or window < period:
        raise BenchError("final window does not fit the record")
    final = float(np.mean(value[time >= time[-1] - window]))
    if final == 0:
        raise BenchError("final value is zero")
    starts = np.arange(time[0], time[-1] - period * (1 - 1e-9), period)
    means = []
    for start in starts:
        inside = (time >= start) & (time < start + period)
        if inside.sum() < 2:
            raise BenchError("fewer than 2 points in a reference period")
        means.append(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    outside = np.flatnonzero(np.abs(np.array(means) / final - 1) > band)
    if outside.size and outside[-1] == len(means) - 1:
        raise BenchError("record never settles within the band")
    return (float(starts[outside[-1] + 1]) if outside.size else float(time[0])), final


def run_point(corner, temp):
    ctx = spice.context("servo", corner=corner, temp=temp)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    (Path(ctx.folder) / "servo.txt").unlink(missing_ok=True)
    spice.run(deck(ctx), ctx.folder, "servo")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    wave = measure.read_wrdata(Path(ctx.folder) / "servo.txt",
                               ["vdeg", "i_a", "i_b", "vsum", "vcmp", "vbp", "vmir", "copy_m", "mir_m"])
    time = wave["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise BenchError(f"servo run stopped early at {time[-1] * 1e9:.4g} ns")

    # a source's current is positive into its + node, so the pair's current is its negative
    gm = (wave["i_a"] - wave["i_b"]) / CHECK_STEP
    settle, gm_final = settle_time(time, gm, SETTLE_BAND, FINAL_WINDOW)
    capacitance = switched_capacitance((spice.ROOT / "cells" / "gm_servo.sp").read_text())
    target = target_gm(capacitance, corner_cfac(Path(ctx.header).read_text()))
    final = time >= time[-1] - FINAL_WINDOW
    return {"gm_us": gm_final * 1e6, "target_us": target * 1e6, "ratio_error_pct": (gm_final / target - 1) * 100,
            "settle_ns": settle * 1e9, "vdeg_v": float(np.mean(wave["vdeg"][final])),
            "vsum_v": float(np.mean(wave["vsum"][final])), "vcmp_v": float(np.mean(wave["vcmp"][final])),
            "vmir_v": float(np.mean(wave["vmir"][final])),
            "copy_error_mv": float(np.mean(wave["copy_m"][final] - wave["mir_m"][final])) * 1e3,
            "cpu_s": cpu}


def main():
    parser = argparse.ArgumentParser(description="degeneration servo bench")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--temp", type=float, help="the corner's temperature by default")
    parser.add_argument("--spread", action="store_true", help="tt, ss and ff at -40 and 125 C, two runs at a time")
    args = parser.parse_args()

    points = SPREAD if args.spread else [(args.corner, args.temp if args.temp is not None
                                          else spice.CORNERS[args.corner]["temp"])]
    def attempt(point):
        try:
            return run_point(*point)
        except (spice.SimulationError, measure.MeasureError, BenchError) as error:
            return error

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(attempt, points))
    good = [found for found in results if isinstance(found, dict)]
    names = list(good[0]) if good else []
    print(f"{'corner':8s}{'temp':>7s}" + "".join(f"{name:>17s}" for name in names))
    for (corner, temp), found in zip(points, results):
        if isinstance(found, dict):
            print(f"{corner:8s}{temp:7.0f}" + "".join(f"{found[name]:17.4g}" for name in names))
        else:
            print(f"{corner:8s}{temp:7.0f}  failed: {found}")
    if good:
        errors = [found["ratio_error_pct"] for found in good]
        print(f"ratio_error_pct: {min(errors):+.2f} to {max(errors):+.2f}, spread {max(errors) - min(errors):.2f}")
        print(f"settle_ns: at most {max(found['settle_ns'] for found in good):.1f}")
    if len(good) != len(results):
        raise BenchError(f"{len(results) - len(good)} of {len(results)} points failed")


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, measure.MeasureError, BenchError))
