# ---------------------------------------------------------------------------
# behavioural.py : behavioural loop in ngspice with the logic
# ---------------------------------------------------------------------------
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from ardsample import measure as waveform, spice  # noqa: E402


class ModelError(RuntimeError):
    pass


# ===========================================================================
# Settings
# ===========================================================================
OSCILLATOR    = ROOT / "model" / "quadrature_osc.va"
LOGIC         = [ROOT / "rtl" / "ardsample_ctrl_cosim.sv", ROOT / "rtl" / "ardsample_ctrl.sv"]
LOGIC_TOP     = "ardsample_ctrl_cosim"

LEVEL         = 1.0         # model logic level
EDGE          = 20e-12      # reference edges
LOGIC_EDGE    = 1e-9        # logic outputs into the analog part
REF_STEPS     = 10          # longest transient step, in steps a reference cycle
DIV8_POINTS   = 2.5         # least time points a div8 cycle, at 1.2 times the fastest band
APERTURE      = 0.5e-9      # sampler tracks over the last part of ref high
TRACK_TAU     = 50e-12
HOLD_WIDTH    = 0.4e-9      # dtscf share window
WINDOW_EDGE   = 0.1e-9      # aperture, hold and pul gates, 10 to 90 %
HOLD_CAP      = 1e-12
PRESET_TAU    = 5e-9        # ipath_rc preset and vp balance
FINE_FAST_TAU = 1e-9        # fine mirror with its filter bypassed
FINE_TAU      = 0.5e-6      # fine mirror filter, used when the ring table has none
BIAS_STEP     = 0.04        # ring current still to arrive at reset release
BIAS_TAU      = 60e-9       # switched-capacitor references, settled within 250 ns
SPAN_C        = 165.0       # -40 to 125 C
T_LOW, T_HIGH = -40.0, 125.0

RELEASE       = 4           # reference cycles of reset
COLD_CYCLES   = 2250        # cold start, then the forced relock
RELOCK_AT     = 1750
CAL_CYCLES    = 2000        # ramp runs, calibration before the ramp starts
RAMP_CYCLES   = 50000       # 200 us, out and back
TAIL_CYCLES   = 250

NO_LOCK_US    = 9999.0      # figure of a run that never locks
SLIP_FRACTION = 0.75        # of a period, away from the lock point, counted as a slip
PROBES        = ["x", "y", "xb", "yb", "hc", "hs", "fring", "lock", "loop_en", "vi", "vp", "temp", "ccode",
                 "fcode"]


# ===========================================================================
# Build the oscillator and the logic in the run folder
# ===========================================================================
def compile_oscillator(folder):
    folder = Path(folder)
    if not OSCILLATOR.is_file():
        raise ModelError(f"{OSCILLATOR.name} is missing")
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on the PATH")
    target = folder / "quadrature_osc.osdi"
    done = subprocess.run(["openvaf", str(OSCILLATOR), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {OSCILLATOR.name}: {(done.stdout + done.stderr)[-400:]}")
    return target


def compile_logic(folder, n):
    """Shared library of the logic for d_cosim, built by ngspice's vlnggen.

    vlnggen names its output after the first source ending in .v, so the
    sources are copied under that suffix and read as SystemVerilog."""
    folder = Path(folder)
    missing = [path.name for path in LOGIC if not path.is_file()]
    if missing:
        raise ModelError(f"logic source missing: {' '.join(missing)}")
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on the PATH")
    build = folder / "logic"
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    sources = []
    for path in LOGIC:
        copy = build / (path.stem + ".v")
        shutil.copyfile(path, copy)
        sources.append(copy.name)
    command = ["ngspice", "-b", "vlnggen", "--", "-sv", "--top-module", LOGIC_TOP, f"-GN={n}", *sources]
    done = subprocess.run(command, cwd=build, capture_output=True, text=True, timeout=900,
                          env={**os.environ, "TMPDIR": "/tmp"})
    library = build / (Path(sources[0]).stem + ".so")
    (build / "vlnggen.log").write_text(done.stdout + done.stderr)
    if not library.is_file():
        raise ModelError(f"vlnggen built no library: {(done.stdout + done.stderr)[-400:]}")
    return library


# ===========================================================================
# Deck
# ===========================================================================
def magnitudes(gains):
    """Loop terms as positive numbers, in SI units.

    Every gain enters as its magnitude, and the deck closes the loop with the
    circuit's own signs: a leading ring raises vsam, vp and vi fall, and the
    frequency rises with vp, vi and the fine code."""
    names = ["f_ref", "n", "kdet", "gcp", "share", "kvco_p", "qi", "ri", "ci", "c2", "kvco_i", "delay"]
    missing = [name for name in names if name not in gains]
    if missing:
        raise ModelError(f"gains lack {' '.join(missing)}")
    terms = {}
    for name in names:
        try:
            value = float(gains[name])
        except (TypeError, ValueError):
            raise ModelError(f"gain {name} is not a number: {gains[name]!r}") from None
        if not math.isfinite(value) or value == 0:
            raise ModelError(f"gain {name} must be finite and non-zero, got {value}")
        terms[name] = abs(value)
    if not 0 < terms["share"] < 1:
        raise ModelError(f"share must lie between 0 and 1, got {terms['share']}")
    if round(terms["n"]) != terms["n"] or not 16 <= terms["n"] <= 20:
        raise ModelError(f"N must be an integer from 16 to 20, got {gains['n']}")
    terms["n"] = int(terms["n"])
    return terms


def ring_terms(ring):
    names = ["band_hz", "fine_step", "drift", "vi_mid", "vi_hi", "vi_lo"]
    missing = [name for name in names if name not in ring]
    if missing:
        raise ModelError(f"ring table lacks {' '.join(missing)}")
    bands = np.asarray(ring["band_hz"], dtype=float)
    if bands.shape != (32,) or not np.all(np.isfinite(bands)) or np.any(bands <= 0):
        raise ModelError("band_hz must hold 32 positive frequencies")
    terms = {"band_hz": bands, "temp": float(ring.get("temp", 25.0)),
             "fine_tau": float(ring.get("fine_tau", FINE_TAU))}
    for name in names[1:]:
        terms[name] = float(ring[name])
        if not math.isfinite(terms[name]):
            raise ModelError(f"ring {name} is not finite")
    if not 0 < terms["fine_step"] < 0.05:
        raise ModelError(f"fine_step must be a small positive fraction, got {terms['fine_step']}")
    if not terms["vi_lo"] < terms["vi_mid"] < terms["vi_hi"]:
        raise ModelError("vi thresholds must bracket the preset")
    return terms


def timing(loop, ring=None):
    """Reference period and longest transient step; the hold window must fit between the
    sample and the next aperture.

    The logic counts div8 edges sampled at the time points, so the step also stays
    below 0.4 of div8's period at 1.2 times the fastest band. Each half of a div8
    cycle then holds at least one time point, and no edge is lost."""
    period = 1 / loop["f_ref"]
    step = period / REF_STEPS
    if ring is not None:
        step = min(step, 8 / (DIV8_POINTS * 1.2 * float(np.max(ring["band_hz"]))))
    start = loop["delay"] - HOLD_WIDTH / 2 - WINDOW_EDGE
    end = loop["delay"] + HOLD_WIDTH / 2 + WINDOW_EDGE
    if start < WINDOW_EDGE or end > period - APERTURE - WINDOW_EDGE:
        raise ModelError(f"delay {loop['delay'] * 1e9:.3f} ns leaves no hold window between the "
                         f"sample and the next aperture")
    return period, step


def window(centre, width, period, edge=WINDOW_EDGE):
    """B-source text of a smooth periodic gate, high for about width around centre, and
    its area over one period.

    The gate is a function of time alone, so it sets no breakpoints, and its
    area is integrated here so that the charge it passes is exact."""
    threshold = math.cos(math.pi * width / period)
    slope = math.sin(math.pi * width / period) * 2 * math.pi / period
    sharp = 2.2 / (slope * edge)
    phase = np.linspace(0, period, 200001)
    gate = 0.5 * (1 + np.tanh(sharp * (np.cos(2 * np.pi * (phase - centre) / period) - threshold)))
    area = float(np.sum(0.5 * (gate[1:] + gate[:-1]) * np.diff(phase)))
    text = (f"0.5 * (1 + tanh({sharp:.9g} * (cos({2 * math.pi / period:.12g} * (time - {centre:.9e}))"
            f" - {threshold:.12g})))")
    return text, area


def pwl_text(points):
    return "pwl(" + " ".join(f"{t:.9e} {v:.9g}" for t, v in points) + ")"


def deck(loop, ring, plan, folder_files, output):
    """Deck text of one run. plan holds cycles, relock (cycle or None) and temps,
    a list of (cycle, degrees C)."""
    period, step = timing(loop, ring)
    ref, _ = window(0.75 * period, period / 2, period, EDGE)
    aperture, _ = window(period - APERTURE / 2, APERTURE, period)
    hold, hold_area = window(loop["delay"], HOLD_WIDTH, period)
    pul, pul_area = window(period / 4, period / 2, period)
    f_target = loop["n"] * loop["f_ref"]
    stop = plan["cycles"] * period
    release = RELEASE * period
    detector = loop["kdet"] / (2 * math.pi * f_target)
    share_g = -HOLD_CAP * math.log(1 - loop["share"]) / hold_area
    kp, ki = loop["kvco_p"] / f_target, loop["kvco_i"] / f_target
    tilt = ring["drift"] / SPAN_C
    bands = ", ".join(f"{code}, {value / 1e9:.9g}" for code, value in enumerate(ring["band_hz"]))
    temps = pwl_text([(cycle * period, value) for cycle, value in plan["temps"]])
    relock = plan.get("relock")
    relock_source = (pwl_text([(0, 0), (relock * period, 0), (relock * period + EDGE, LEVEL)])
                     if relock is not None else "0")
    return f"""
.param omega={2 * math.pi * f_target:.12g}

* ===========================================================================
* Reference, reset, relock and die temperature
* ===========================================================================
* ref falls through mid-level at every multiple of the period, the sampling
* edge. Every gate is a smooth function of time, so none sets a breakpoint.
Bref     ref     0 V = {LEVEL} * {ref}
Vrst     rst_n   0 pwl(0 0 {release:.9e} 0 {release + EDGE:.9e} {LEVEL})
Vrelock  relock  0 {relock_source}
Vtemp    temp    0 {temps}
Baper    aper    0 V = {aperture}
Bhold    hold    0 V = {hold}
Bpul     pul     0 V = {pul}

* ===========================================================================
* Ring: band table, fine mirror, paths and drift into the pair
* ===========================================================================
Bccode   ccode   0 V = 16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0)
Bftarget ftarget 0 V = 32 * v(f5) + 16 * v(f4) + 8 * v(f3) + 4 * v(f2) + 2 * v(f1) + v(f0)
Bfslew   fcode   0 I = 1p * (v(fcode) - v(ftarget)) * ((1 - v(track)) / {FINE_FAST_TAU:.4e} + v(track) / {ring['fine_tau']:.4e})
Cfcode   fcode   0 1p
Bband    band    0 V = pwl(v(ccode), {bands})
Bfring   fring   0 V = v(band) * exp({math.log1p(ring['fine_step']):.9g} * (v(fcode) - 32))
+ * (1 + {tilt:.9g} * (v(temp) - {ring['temp']:.6g}))
+ * (1 - {BIAS_STEP} * exp(-max(time - {release:.9e}, 0) / {BIAS_TAU:.4e}))
+ * (1 + {kp:.9g} * v(vp) + {ki:.9g} * (v(vi) - {ring['vi_mid']:.9g}))

* The pair turns at the ring's offset from N f_ref, so it moves slowly in lock
* and its integration error stays far below a picosecond at any step. x and y
* are the pair at f/8, rotated back by the N f_ref phase for the divider.
Boffset  offset  0 V = v(fring) - {f_target / 1e9:.12g}
Nosc     offset xb yb c8 s8 pair
.model pair quadrature_osc fscale=1e9 wfloor={2 * math.pi * loop['f_ref'] / 8:.6g}
Bx       x       0 V = v(xb) * cos(omega / 8 * time) - v(yb) * sin(omega / 8 * time)
By       y       0 V = v(yb) * cos(omega / 8 * time) + v(xb) * sin(omega / 8 * time)
Bdiv     div8    0 V = {LEVEL} * 0.5 * (1 + tanh(v(x) / 0.3))

* ===========================================================================
* Sampler: the ring's cosine at the sampling edge
* ===========================================================================
* The N f_ref phase is a whole number of turns at every sampling edge, so the
* ring's cosine and sine there are the eighth harmonics of the slow pair.
Bsam_c   hc      0 I = {HOLD_CAP / TRACK_TAU:.6g} * v(aper) * (v(hc) - v(c8))
Bsam_s   hs      0 I = {HOLD_CAP / TRACK_TAU:.6g} * v(aper) * (v(hs) - v(s8))
Chc      hc      0 {HOLD_CAP}
Chs      hs      0 {HOLD_CAP}
Bvsam    vsam    0 V = {detector:.9g} * v(hc)

* ===========================================================================
* Proportional path: dtscf share at hold
* ===========================================================================
Bshare   vp      0 I = {share_g:.9g} * v(hold) * (v(vp) + {loop['gcp']:.9g} * v(vsam) * v(loop_en))
+ + {HOLD_CAP / PRESET_TAU:.6g} * v(vi_preset) * v(vp)
Cvp      vp      0 {HOLD_CAP}

* ===========================================================================
* Integral path: qi during pul into ipath_rc
* ===========================================================================
Biscp    iout    0 I = {loop['qi'] / pul_area:.9g} * v(vsam) * v(loop_en) * v(pul)
+ + {loop['ci'] / PRESET_TAU:.6g} * v(vi_preset) * (v(iout) - {ring['vi_mid']:.9g})
Ci       iout    0 {loop['ci']:.9g}
Ri       iout    vi {loop['ri']:.9g}
C2       vi      0 {loop['c2']:.9g}
Bpreset  vi      0 I = {loop['c2'] / PRESET_TAU:.6g} * v(vi_preset) * (v(vi) - {ring['vi_mid']:.9g})

* ===========================================================================
* Flags: wincomp on vi, lockdet beyond an eighth of a period
* ===========================================================================
* The lock point is where the held cosine crosses zero rising with a leading
* ring, so the error is beyond 45 degrees when -sin falls below cos(45 deg).
Bvi_hi   vi_hi   0 V = {LEVEL} * 0.5 * (1 + tanh((v(vi) - {ring['vi_hi']:.9g}) / 1e-3))
Bvi_lo   vi_lo   0 V = {LEVEL} * 0.5 * (1 + tanh(({ring['vi_lo']:.9g} - v(vi)) / 1e-3))
Bph_err  ph_err  0 V = {LEVEL} * 0.5 * (1 + tanh(({math.sqrt(0.5):.9g} * sqrt(v(hc) * v(hc) + v(hs) * v(hs)) + v(hs)) / 1e-3))

* ===========================================================================
* Logic through d_cosim
* ===========================================================================
Ain      [relock vi_lo vi_hi ph_err div8 rst_n ref] [d_relock d_vi_lo d_vi_hi d_ph_err d_div8 d_rst_n d_ref] to_logic
Actrl    [d_relock d_vi_lo d_vi_hi d_ph_err d_div8 d_rst_n d_ref]
+        [d_cal_fail d_lock d_vi_preset d_loop_en d_track d_kick d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_c4 d_c3 d_c2 d_c1 d_c0] logic
Aout     [d_cal_fail d_lock d_vi_preset d_loop_en d_track d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_c4 d_c3 d_c2 d_c1 d_c0]
+        [cal_fail lock vi_preset loop_en track f5 f4 f3 f2 f1 f0 c4 c3 c2 c1 c0] from_logic
.model to_logic   adc_bridge(in_low={0.45 * LEVEL} in_high={0.55 * LEVEL} rise_delay=1e-12 fall_delay=1e-12)
.model logic      d_cosim(simulation="{folder_files['logic']}" delay=1e-12)
.model from_logic dac_bridge(out_low=0 out_high={LEVEL} out_undef={LEVEL / 2} t_rise={LOGIC_EDGE:.3e} t_fall={LOGIC_EDGE:.3e})
* kick has no load here, since the pair always starts

.ic v(xb)=1 v(yb)=0 v(hc)=0 v(hs)=0 v(vp)=0 v(iout)={ring['vi_mid']:.9g} v(vi)={ring['vi_mid']:.9g} v(fcode)=32
.option method=trap interp
.tran {period:.9e} {stop:.9e} 0 {step:.9e}
.control
pre_osdi {folder_files['osdi']}
run
wrdata {output} {" ".join(f"v({name})" for name in PROBES)}
.endc
.end
"""


# ===========================================================================
# Measurements on the record
# ===========================================================================
def read_record(path):
    try:
        data = waveform.read_wrdata(path, PROBES)
    except waveform.MeasureError as error:
        raise ModelError(str(error)) from None
    if data["time"].size < 2:
        raise ModelError(f"{Path(path).name} holds fewer than two points")
    return data


def phase_error(x, y, n, start=0):
    """Ring phase error in periods at each sampling edge from index start on, unwrapped.

    The pair turns n/8 of a cycle a reference period, and the ring eight times
    that. The error is zero at the lock point (the ring's cosine crossing zero
    with a leading ring raising it), and its first value lies within half a
    period of it."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ModelError("x and y must be vectors of one length")
    if not 0 <= start < x.size - 1:
        raise ModelError(f"start index {start} leaves fewer than two samples of {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("the pair's record holds NaN or infinite values")
    if np.any(np.hypot(x[start:], y[start:]) < 0.1):
        raise ModelError("the pair's amplitude collapsed")
    angle = np.arctan2(y[start:], x[start:])
    turn = 2 * np.pi * n / 8
    step = np.diff(angle) - turn
    step = (step + np.pi) % (2 * np.pi) - np.pi
    ring = 8 * np.concatenate(([angle[0]], angle[0] + np.cumsum(step)))
    error = (ring + np.pi / 2) / (2 * np.pi)
    return error - np.round(error[0])


def full_frame(time, xb, yb, f_target):
    """The pair at f/8 from its offset states, turned by the N f_ref phase at each time."""
    time, xb, yb = (np.asarray(value, dtype=float) for value in (time, xb, yb))
    if not (time.shape == xb.shape == yb.shape) or time.ndim != 1:
        raise ModelError("time, xb and yb must be vectors of one length")
    turn = 2 * np.pi * f_target / 8 * time
    return xb * np.cos(turn) - yb * np.sin(turn), yb * np.cos(turn) + xb * np.sin(turn)


def count_slips(error, fraction=SLIP_FRACTION):
    """Whole periods the error moved from one lock point to another.

    The lock point follows the error once it strays beyond fraction of a period,
    so a bounded wander below that counts nothing and a slip of one period counts once."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size == 0 or not np.all(np.isfinite(error)):
        raise ModelError("phase error must be a finite vector")
    anchor, slips = 0.0, 0
    for value in error:
        while value - anchor >= fraction:
            anchor += 1
            slips += 1
        while anchor - value >= fraction:
            anchor -= 1
            slips += 1
    return slips


def peak_error(error):
    """Largest distance from the nearest lock point, in periods."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size == 0 or not np.all(np.isfinite(error)):
        raise ModelError("phase error must be a finite vector")
    return float(np.max(np.abs(error - np.round(error))))


def lock_time(time, lock, after):
    """First time at or after after where lock is asserted, or None."""
    time, lock = np.asarray(time, dtype=float), np.asarray(lock, dtype=float)
    if time.shape != lock.shape or time.size == 0:
        raise ModelError("lock record and time base differ in length or are empty")
    if not np.all(np.isfinite(lock)):
        raise ModelError("lock record holds NaN or infinite values")
    asserted = np.flatnonzero((time >= after) & (lock > 0.5 * LEVEL))
    return float(time[asserted[0]]) if asserted.size else None


# ===========================================================================
# Runs
# ===========================================================================
def simulate(loop, ring, plan, files, folder, name):
    output = f"{name}.txt"
    path = Path(folder) / output
    if path.exists():
        path.unlink()
    text = deck(loop, ring, plan, files, output)
    try:
        log = spice.run(text, folder, name, timeout=3600)
    except spice.SimulationError as error:
        raise ModelError(str(error)) from None
    if "d_cosim failed" in log:
        raise ModelError(f"{name}: d_cosim did not load the logic")
    data = read_record(path)
    period = 1 / loop["f_ref"]
    if data["time"][-1] < (plan["cycles"] - 0.5) * period:
        raise ModelError(f"{name}: run ended at {data['time'][-1] * 1e6:.3f} us, before its "
                         f"{plan['cycles']} cycles")
    return data


def cold_start(loop, ring, files, folder):
    """Reset release to lock, then a forced relock with the codes and vi kept."""
    period = 1 / loop["f_ref"]
    plan = {"cycles": COLD_CYCLES, "relock": RELOCK_AT, "temps": [(0, ring["temp"])]}
    data = simulate(loop, ring, plan, files, folder, "cold")
    release = RELEASE * period
    locked = lock_time(data["time"], data["lock"], release)
    if locked is None or locked >= RELOCK_AT * period:
        print(f"note: the cold start did not lock within {RELOCK_AT} reference cycles", file=sys.stderr)
        return NO_LOCK_US, NO_LOCK_US
    cold_us = (locked - release) * 1e6

    # lock must drop after the relock edge, then come back
    time, lock = data["time"], data["lock"]
    asked = RELOCK_AT * period
    dropped = np.flatnonzero((time > asked) & (lock < 0.5 * LEVEL))
    if dropped.size == 0:
        print("note: lock never dropped after the forced relock", file=sys.stderr)
        return cold_us, NO_LOCK_US
    relocked = lock_time(time, lock, time[dropped[0]])
    if relocked is None:
        print(f"note: no relock within {COLD_CYCLES - RELOCK_AT} reference cycles", file=sys.stderr)
        return cold_us, NO_LOCK_US
    return cold_us, (relocked - asked) * 1e6


def ramp(loop, ring, files, folder, start_temp):
    """Calibration at start_temp, then out to the other end and back over RAMP_CYCLES."""
    other = T_HIGH if start_temp == T_LOW else T_LOW
    half = RAMP_CYCLES // 2
    cycles = CAL_CYCLES + RAMP_CYCLES + TAIL_CYCLES
    temps = [(0, start_temp), (CAL_CYCLES, start_temp), (CAL_CYCLES + half, other),
             (CAL_CYCLES + RAMP_CYCLES, start_temp)]
    name = f"ramp_from_{'cold' if start_temp == T_LOW else 'hot'}"
    data = simulate(loop, ring, {"cycles": cycles, "relock": None, "temps": temps}, files, folder, name)
    period = 1 / loop["f_ref"]
    locked = lock_time(data["time"], data["lock"], RELEASE * period)
    if locked is None or locked > CAL_CYCLES * period:
        print(f"note: {name} did not lock before the ramp", file=sys.stderr)
        return None
    first = int(np.searchsorted(data["time"], locked))
    x, y = full_frame(data["time"], data["xb"], data["yb"], loop["n"] * loop["f_ref"])
    error = phase_error(x, y, loop["n"], first)
    to_ps = 1e12 / (loop["n"] * loop["f_ref"])
    return {"slips": count_slips(error), "peak_ps": peak_error(error) * to_ps,
            "fine": (int(round(np.min(data["fcode"][first:]))), int(round(np.max(data["fcode"][first:]))))}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(gains, ring, folder):
    """Cold start, relock and the two temperature ramps at the corner of the tables."""
    loop, table = magnitudes(gains), ring_terms(ring)
    timing(loop)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()
    files = {"osdi": compile_oscillator(folder), "logic": compile_logic(folder, loop["n"])}
    print(f"# behavioural: oscillator and logic built, {cpu_seconds() - start:.1f} CPU s", file=sys.stderr)

    start = cpu_seconds()
    cold_us, relock_us = cold_start(loop, table, files, folder)
    print(f"# behavioural: cold start and relock, {cpu_seconds() - start:.1f} CPU s", file=sys.stderr)
    ramps = []
    for temp in (T_LOW, T_HIGH):
        start = cpu_seconds()
        ramps.append(ramp(loop, table, files, folder, temp))
        print(f"# behavioural: ramp from {temp:g} C, {cpu_seconds() - start:.1f} CPU s", file=sys.stderr)
    if any(result is None for result in ramps):
        slips, peak = 9999, 9999.0
    else:
        slips = max(result["slips"] for result in ramps)
        peak = max(result["peak_ps"] for result in ramps)
    for temp, result in zip((T_LOW, T_HIGH), ramps):
        if result is not None:
            print(f"# ramp from {temp:g} C: {result['slips']} slips, peak {result['peak_ps']:.2f} ps, "
                  f"fine {result['fine'][0]} to {result['fine'][1]}", file=sys.stderr)
    return {"cold_lock_us": cold_us, "ramp_slips": slips, "ramp_peak_error_ps": peak, "relock_us": relock_us}
