# ---------------------------------------------------------------------------
# gains.py : block gains of the loop from short transistor runs
# ---------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
import frontend  # noqa: E402
import pumps  # noqa: E402
import ring  # noqa: E402
from ardsample import measure as waveform, spice  # noqa: E402

# ===========================================================================
# Settings
# ===========================================================================
F_REF         = 250e6
PERIOD        = 1 / F_REF

# ring run: vp and vi stepped on ring_vco in the band of N = 18, fine 32
RING_FINE     = 32
VP_OFFSET     = 0.05        # vp common mode below vdd, as the ring and front-end benches
VP_STEP       = 0.05        # within the proportional path's linear range at every corner
VI_STEP       = 0.05
RING_FIRST    = 4e-9        # first stepped window; the ring holds within 0.01 % of its level from 2.5 ns
RING_HOLD     = 1.6e-9
RING_SETTLE   = 0.6e-9
PROFILE_FROM  = 2.5e-9      # ring waveform folded for the front end over the base window
# (vp_p - vp_n, vi - vi_mid) a window; base windows first and last carry the drift trend
RING_LEVELS   = [(0.0, 0.0), (VP_STEP, 0.0), (-VP_STEP, 0.0), (0.0, VI_STEP), (0.0, -VI_STEP), (0.0, 0.0)]

# the same run then visits the bands of other N with vp alone stepped plus, minus, plus,
# so that a straight drift cancels
BAND_SETTLE   = 0.8e-9      # after the coarse code changes
BAND_HOLD     = RING_HOLD   # shorter holds read the vp step far from settled at 125 C
BAND_WINDOW   = RING_HOLD - RING_SETTLE
BAND_LEVELS   = (VP_STEP, -VP_STEP, VP_STEP)

# front end: replayed ring, the tracked sample's slope at its rising zero crossings
TRACK_WINDOW  = 1.2e-9      # end of each tracking phase, isobuf settled at the new frequency
TRACK_SPAN    = 5e-12       # points about each crossing in the slope fit
FRONT_STEP    = "2p"        # about 100 steps a ring cycle

# pumps: vsam stepped from a held source at the sampler's measured common mode
PUMP_STEP     = 0.01
PUMP_CYCLES   = 6           # holds a step; the rest of a slow approach is fitted
PUMP_VP_LOAD  = "5f"        # ring_supply pair gate and lockcomp input
PUMP_STEPS    = ["5p", "4p", "2p", "1p"]   # stalls at 5 ps on a reference edge at tt, 125 C, not at 4 ps
VP_SAMPLE     = 1.9e-9      # in a pumps cycle: after the last hold, before the next pul


class GainError(RuntimeError):
    pass


# ===========================================================================
# Contexts
# ===========================================================================
def at_temperature(ctx, temp, tag):
    """A context of the same corner at another temperature, with a header of its own."""
    text = Path(ctx.header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M | re.I)
    if count != 1:
        raise GainError(f"header {ctx.header} has {count} .temp lines, expected one")
    folder = Path(ctx.folder) / tag
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(text)
    return spice.Context(header, ctx.netlist, folder, ctx.corner, temp, ctx.vdd)


def scaled_passives(ctx):
    """rfac and cfac of the corner, from the header's .param lines."""
    text = Path(ctx.header).read_text()
    found = {}
    for name in ("rfac", "cfac"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", text, flags=re.M | re.I)
        if not match:
            raise GainError(f"header {ctx.header} sets no {name}")
        found[name] = float(match.group(1))
    return found["rfac"], found["cfac"]


ENGINEERING = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise GainError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * ENGINEERING.get(match.group(2) or "", 1.0)


def ipath_values(netlist_text, rfac, cfac):
    """Ci, Rripple and Cripple of ipath_rc in the netlist, scaled to the corner."""
    block = re.search(r"^\.subckt\s+ipath_rc\b(.*?)^\.ends", netlist_text, flags=re.M | re.S | re.I)
    if not block:
        raise GainError("the netlist has no ipath_rc subcircuit")
    values = {}
    for name, scale in (("Ci", cfac), ("Rripple", rfac), ("Cripple", cfac)):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([^}}*]+)\*(rfac|cfac)\}}", block.group(1), flags=re.M)
        if not match:
            raise GainError(f"ipath_rc has no {name} of the form {{value*factor}}")
        values[name] = spice_number(match.group(1)) * scale
    return values["Rripple"], values["Ci"], values["Cripple"]


def bias_state(ctx, vbp="vbp"):
    """.ic lines of the settled bias block, its vbp net named as the deck names it.

    The switched-capacitor loops ring for 100 to 200 ns after a start from their
    operating point, longer than any gain run, so every deck starts them settled."""
    lines = ring.bias_start(ctx).splitlines()
    if not any(line.startswith(".ic v(vbp)=") for line in lines):
        raise GainError("the settled bias state has no vbp")
    return "* bias block settled\n" + "\n".join(line.replace(".ic v(vbp)=", f".ic v({vbp})=") for line in lines) + "\n"


# ===========================================================================
# Ring run
# ===========================================================================
def ring_schedule(extra_bands=()):
    """Coarse codes, vp and vi levels and windows of one ring run.

    Changes are (time, band or level); each window is (start, stop, band)."""
    coarse, vp, vi = [], [(0.0, RING_LEVELS[0][0])], [(0.0, RING_LEVELS[0][1])]
    for index, (vp_level, vi_level) in enumerate(RING_LEVELS[1:], start=1):
        edge = RING_FIRST + (index - 1) * RING_HOLD
        vp.append((edge, vp_level))
        vi.append((edge, vi_level))
    time = RING_FIRST + (len(RING_LEVELS) - 1) * RING_HOLD
    windows = []
    for band in extra_bands:
        coarse.append((time, band))
        vp.append((time, BAND_LEVELS[0]))
        time += BAND_SETTLE
        for index, level in enumerate(BAND_LEVELS):
            if index:
                vp.append((time, level))
            windows.append((time + BAND_HOLD - BAND_WINDOW, time + BAND_HOLD, band))
            time += BAND_HOLD
    return coarse, vp, vi, windows, time


def ring_deck(ctx, band, vi_mid, output, step=None, extra_bands=()):
    coarse, vp, vi, _, stop = ring_schedule(extra_bands)
    vi_points = [(when, vi_mid + level) for when, level in vi]
    text = ring.deck(ctx, coarse=[(0.0, band)] + coarse, fine=[(0.0, RING_FINE)], track=[(0.0, 0)],
                     vi=vi_points, stop=stop, output=output, step=step, start=ring.bias_start(ctx))
    common = ctx.vdd - VP_OFFSET
    for side, sign in (("p", 1), ("n", -1)):
        points = [(0.0, common + sign * vp[0][1] / 2)]
        for edge, level in vp[1:]:
            points += [(edge, points[-1][1]), (edge + ring.EDGE, common + sign * level / 2)]
        driven = f"Vvp_{side} vp_{side} 0 {pumps.pwl(points)}"
        text, count = re.subn(rf"^Vvp_{side}\s.*$", lambda _: driven, text, flags=re.M)
        if count != 1:
            raise GainError(f"ring deck has {count} vp_{side} sources, expected one")
    return text


def window_of(index):
    """Measuring window of one ring level."""
    if index == 0:
        return RING_FIRST - RING_HOLD + RING_SETTLE, RING_FIRST
    start = RING_FIRST + (index - 1) * RING_HOLD
    return start + RING_SETTLE, start + RING_HOLD


def ring_gains(times, frequencies, levels=RING_LEVELS):
    """kvco_p and kvco_i (Hz/V) and the base frequency from the stepped windows.

    The base windows give a straight drift line, and each stepped window is read
    against that line at its own time."""
    times, frequencies = np.asarray(times, float), np.asarray(frequencies, float)
    if times.shape != frequencies.shape or times.size != len(levels):
        raise GainError("ring windows and levels differ in number")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise GainError("a ring window frequency is missing or not positive")
    base = [k for k, level in enumerate(levels) if level == (0.0, 0.0)]
    if len(base) < 2:
        raise GainError("at least two base windows are needed for the drift line")
    slope, intercept = np.polyfit(times[base], frequencies[base], 1)
    residual = frequencies - (slope * times + intercept)

    def gain(axis):
        plus = [k for k, level in enumerate(levels) if level[axis] > 0]
        minus = [k for k, level in enumerate(levels) if level[axis] < 0]
        if len(plus) != 1 or len(minus) != 1:
            raise GainError("each input needs one plus and one minus window")
        return (residual[plus[0]] - residual[minus[0]]) / (levels[plus[0]][axis] - levels[minus[0]][axis])

    return gain(0), gain(1), float(np.mean(frequencies[base]))


def band_gain(frequencies, levels=BAND_LEVELS):
    """kvco_p (Hz/V) and the frequency at the base level from plus, minus, plus windows
    at equal spacing. A straight drift adds the same to the mean of the plus windows
    as to the minus window, so it cancels."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.shape != (3,) or len(levels) != 3:
        raise GainError("a band's gain needs three windows")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise GainError("a band window frequency is missing or not positive")
    if not (levels[0] == levels[2] and levels[1] == -levels[0] and levels[0] > 0):
        raise GainError("band levels must run plus, minus, plus")
    plus = 0.5 * (frequencies[0] + frequencies[2])
    return (plus - frequencies[1]) / (2 * levels[0]), 0.5 * (plus + frequencies[1])


def run_ring(ctx, band, vi_mid, extra_bands=()):
    """Gains in band, then kvco_p and the frequency in each of extra_bands."""
    output = "ring_gains.txt"
    last = None
    for step in ring.RETRY_STEPS:
        try:
            spice.run(ring_deck(ctx, band, vi_mid, output, step, extra_bands), ctx.folder, "ring_gains")
            break
        except spice.SimulationError as error:
            last = error
            if "timestep too small" not in str(error).lower():
                raise
    else:
        raise last
    data = waveform.read_wrdata(Path(ctx.folder) / output, ring.RECORD)
    level = ring.level_of(data)
    times, frequencies = [], []
    for index in range(len(RING_LEVELS)):
        start, stop = window_of(index)
        times.append((start + stop) / 2)
        frequencies.append(ring.window_frequency(data, start, stop, level))
    kvco_p, kvco_i, f_base = ring_gains(times, frequencies)

    # frequency a unit of ring supply current, from the vp steps, for the noise budget
    currents = []
    for index in (1, 2):
        start, stop = window_of(index)
        inside = (data["time"] >= start) & (data["time"] <= stop)
        currents.append(float(np.mean(data["iring"][inside])))
    if currents[0] == currents[1]:
        raise GainError("the ring supply current does not move with vp")
    df_di = (frequencies[1] - frequencies[2]) / (currents[0] - currents[1])

    # the base window's waveform for the front end
    keep = (data["time"] >= PROFILE_FROM) & (data["time"] <= RING_FIRST)
    profile = frontend.ring_profile({"time": data["time"][keep], "ph0": data["ph0"][keep],
                                     "ph4": data["ph4"][keep]}, start=PROFILE_FROM)

    # each further band's gain, as a fraction of its frequency a volt
    bands = {band: {"fraction_p": kvco_p / f_base, "f_ring": f_base}}
    windows = ring_schedule(extra_bands)[3]
    for other in extra_bands:
        found = [ring.window_frequency(data, start, stop, level) for start, stop, code in windows if code == other]
        gain, f_band = band_gain(found)
        bands[other] = {"fraction_p": gain / f_band, "f_ring": f_band}
    return {"kvco_p": kvco_p, "kvco_i": kvco_i, "f_ring": f_base, "profile": profile, "df_di": df_di,
            "bands": bands}


# ===========================================================================
# Front end
# ===========================================================================
def ring_series(values):
    """Mean and (cosine, sine) amplitudes of a profile sampled at phases k / bins, up to
    the harmonic below half the bin count."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 8 or not np.all(np.isfinite(values)):
        raise GainError("ring profile is missing or garbled")
    spectrum = np.fft.rfft(values) / values.size
    harmonics = values.size // 2 - 1
    return float(spectrum[0].real), [(2 * spectrum[h].real, -2 * spectrum[h].imag) for h in range(1, harmonics + 1)]


def turns(frequencies, starts, stop):
    """Ring cycles run since time zero at each frequency change, for a pwl of phase."""
    if len(frequencies) != len(starts) or starts[0] != 0 or any(b <= a for a, b in zip(starts, starts[1:])):
        raise GainError("replay starts must rise from zero, one frequency each")
    points, phase = [(0.0, 0.0)], 0.0
    for section, end in enumerate(list(starts[1:]) + [stop]):
        phase += (end - points[-1][0]) * frequencies[section]
        points.append((end, phase))
    return points


def replay_schedule(profile, frequencies, starts, stop):
    """ph0 and ph4 replayed from the measured ring period, the frequency changing at
    each start time with the phase kept continuous.

    Each phase is the Fourier series of its measured profile, so the sources set no
    breakpoints and the time step follows the circuit alone."""
    phase = "pwl(time, " + ", ".join(f"{when:.9e}, {value:.9f}" for when, value in turns(frequencies, starts, stop)) + ")"
    lines = ["* ring waveform measured at this temperature, replayed", f"Bturn turn vss V = {phase}"]
    for name in ("ph0", "ph4"):
        mean, terms = ring_series(profile[name])
        text = [f"{mean:.7g}"] + [f"{a:+.7g} * cos({2 * math.pi * h:.10g} * v(turn)) {b:+.7g} * sin({2 * math.pi * h:.10g} * v(turn))"
                                  for h, (a, b) in enumerate(terms, start=1)]
        lines += [f"B{name} {name}_src vss V = " + "\n+ ".join(text),
                  f"R{name} {name}_src {name} {frontend.REPLAY_SOURCE_OHM}"]
    return "\n".join(lines) + "\n"


def sampling_instant(waves, cycle):
    """Falling edge of the boosted sampling gate after the reference falls in a cycle."""
    ref_fall = cycle * PERIOD + 1e-9 + PERIOD / 2
    gate = waves["gate_p"]
    level = 0.5 * (gate.max() + gate.min())
    falls = waveform.crossings(waves["time"], gate, level, "fall")
    falls = falls[(falls > ref_fall - 0.1e-9) & (falls < ref_fall + 0.5e-9)]
    if falls.size == 0:
        raise GainError(f"no falling sampling gate after the reference fall of cycle {cycle}")
    return float(falls[0])


def tracking_slope(time, difference, start, stop, span=TRACK_SPAN):
    """Mean slope (V/s) of difference at its rising zero crossings between start and stop.

    The held sample is the tracked difference at the sampling instant, so a ring later
    by e lowers it by this slope times e when the sample sits on a rising crossing."""
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    if time.shape != difference.shape or time.size < 10 or not np.all(np.isfinite(difference)):
        raise GainError("tracked sample is short or garbled")
    rises = waveform.crossings(time, difference, 0.0, "rise")
    rises = rises[(rises - span >= start) & (rises + span <= stop)]
    if rises.size < 2:
        raise GainError(f"{rises.size} rising zero crossings of vsam_p - vsam_n while tracking, "
                        "at least 2 needed")
    slopes = []
    for rise in rises:
        keep = (time >= rise - span) & (time <= rise + span)
        if keep.sum() < 3:
            raise GainError("too few points about a zero crossing, the time step is too coarse")
        slopes.append(np.polyfit(time[keep] - rise, difference[keep], 1)[0])
    slope = float(np.mean(slopes))
    if slope <= 0:
        raise GainError("vsam_p - vsam_n falls at its rising crossings")
    return slope


def detector(ctx, profile, ns):
    """kdet at f = n f_ref for each n of ns, one reference cycle each after a warm-up
    cycle, and the delay, pul width and vsam common mode of the run."""
    frontend.NSEL_CODE = 2
    cycles = len(ns) + 1
    frequencies = [ns[0] * F_REF] + [n * F_REF for n in ns]
    # each frequency from the end of the previous sample, a nanosecond before tracking starts
    starts = [0.0] + [cycle * PERIOD for cycle in range(1, cycles)]
    stop = cycles * PERIOD + 1e-9
    drive = replay_schedule(profile, frequencies, starts, stop + 0.1e-9) + bias_state(ctx, "vbias")
    saved = frontend.MAX_STEP
    frontend.MAX_STEP = FRONT_STEP
    try:
        waves = frontend.simulate(ctx, "detector", drive, cycles)
    finally:
        frontend.MAX_STEP = saved
    difference = waves["vsam_p"] - waves["vsam_n"]

    kdet = {}
    for cycle, n in enumerate(ns, start=1):
        sample = sampling_instant(waves, cycle)
        kdet[n] = tracking_slope(waves["time"], difference, sample - TRACK_WINDOW, sample - 10e-12)

    timing = frontend.timing_figures(waves, ctx.vdd, cycles)
    hold_middle = 0.5 * (timing["latency_ns"] + timing["latency_hold_start_ns"]) * 1e-9
    return {"kdet": kdet, "delay": hold_middle - timing["sample_delay_ps"] * 1e-12,
            "t_pul": timing["pul_width_ns"] * 1e-9, "vsam_common": frontend.held_common_mode(waves, cycles - 1),
            "latency_ns": timing["latency_ns"]}


# ===========================================================================
# Pumps
# ===========================================================================
PUMP_PLAN = [("zero", 0.0, 3), ("plus", PUMP_STEP, PUMP_CYCLES), ("minus", -PUMP_STEP, PUMP_CYCLES)]


def pump_deck(ctx, common, nsel, output, plan=PUMP_PLAN, step=None):
    """bias, refbuf and timing_gen driving pscp, dtscf, iscp and ipath_rc, vsam held
    at the sampler's common mode and stepped while ref is high."""
    vdd = ctx.vdd
    starts, cycle = {}, 0
    for label, _, count in plan:
        starts[label] = cycle
        cycle += count
    clocks, stop = pumps.clock_sources(vdd, cycle, True)
    vsam_p, vsam_n = [(0.0, common)], [(0.0, common)]
    for label, difference, _ in plan:
        edge = pumps.REF_DELAY + starts[label] * PERIOD + 0.6e-9
        vsam_p += [(edge, vsam_p[-1][1]), (edge + 20e-12, common + difference / 2)]
        vsam_n += [(edge, vsam_n[-1][1]), (edge + 20e-12, common - difference / 2)]
    release = pumps.REF_DELAY + 0.6e-9
    lines = [ctx.include(), "* supplies", f"Vdd_pumps vdd_pumps 0 {vdd}", f"Vdd_bias vdd_bias 0 {vdd}",
             "* clocks", *clocks,
             "* vsam held as the sampler holds it",
             f"Vsam_p vsam_p_src 0 {pumps.pwl(vsam_p)}", f"Vsam_n vsam_n_src 0 {pumps.pwl(vsam_n)}",
             f"Rsam_p vsam_p_src vsam_p {pumps.VSAM_SOURCE_OHM:g}", f"Rsam_n vsam_n_src vsam_n {pumps.VSAM_SOURCE_OHM:g}",
             f"Csam_p vsam_p 0 {pumps.VSAM_HOLD_CAP}", f"Csam_n vsam_n 0 {pumps.VSAM_HOLD_CAP}",
             "* controls",
             f"Vpreset preset_src 0 {pumps.pwl([(0, vdd), (release, vdd), (release + 20e-12, 0)])}",
             "Rpreset preset_src vi_preset 200", f"Csource_preset vi_preset 0 {pumps.SOURCE_CAP}"]
    lines += [f"Vnsel{bit} nsel{bit} 0 {vdd if (nsel >> bit) & 1 else 0}" for bit in range(3)]
    lines += [f"Cw_{net} {net} 0 {{cwire*cfac}}" for net in ("vsam_p", "vsam_n", "vi_preset", "vbp", "ibias_p",
                                                             "ibias_i", "vcp_p", "vcp_n", "iout", "vp_p", "vp_n", "vi")]
    lines += ["* blocks",
              "Xbias ref nsel2 nsel1 nsel0 vbp ibias_p ibias_i vdd_bias 0 bias",
              "Xpscp vsam_p vsam_n pul vcp_p vcp_n ibias_p vdd_pumps 0 pscp",
              "Xdtscf vcp_p vcp_n rst hold vp_p vp_n vdd_pumps 0 dtscf",
              "Xiscp vsam_p vsam_n pul iout ibias_i vdd_pumps 0 iscp",
              "Xipath iout vi_preset vi vdd_pumps 0 ipath_rc",
              "* next stages: ring_supply and lockcomp gates on vp, ring_supply and wincomp on vi",
              f"Cload_vp_p vp_p 0 {PUMP_VP_LOAD}", f"Cload_vp_n vp_n 0 {PUMP_VP_LOAD}", f"Cload_vi vi 0 {PUMP_VP_LOAD}",
              "Np_vbp_load vbp_drain vbp vdd_bias vdd_bias pmos_lvt nfin=4 l=42n", "Vvbp_drain vbp_drain 0 0.35",
              bias_state(ctx),
              # a 1 GOhm shunt on every node lets the operating point of the bias block converge
              ".option method=trap rshunt=1e9", f".tran 0.5p {stop:.6g} 0 {step or PUMP_STEPS[0]}",
              ".control", "run", f"wrdata {output} v(vp_p) v(vp_n) v(vi)", ".endc", ".end", ""]
    return "\n".join(lines), starts, {label: count for label, _, count in plan}


def settled_level(values):
    """Final level of a geometric approach, from the ratio of successive steps.

    A large hold capacitor leaves vp short of its level after the step's cycles,
    so the rest of the approach is added from the fitted ratio."""
    steps = np.diff(np.asarray(values, float))
    if steps.size < 2:
        raise GainError("at least three samples are needed to fit a share")
    before, after = steps[:-1], steps[1:]
    denominator = float(np.dot(before, before))
    ratio = float(np.dot(after, before)) / denominator if denominator > 0 else 0.0
    ratio = min(max(ratio, 0.0), 0.95)
    return float(values[-1] + steps[-1] * ratio / (1 - ratio))


def pump_gains(cycle_value, cycles, step=PUMP_STEP):
    """gcp, share and the vi slope per volt from the zero, plus and minus steps.

    cycle_value(label, cycle, phase) gives (vp_p, vp_n, vi) in a cycle of a step."""
    def vp(label, cycle):
        sample = cycle_value(label, cycle, VP_SAMPLE)
        return sample[0] - sample[1]

    def vi(label, cycle):
        return cycle_value(label, cycle, VP_SAMPLE)[2]

    last = cycles["plus"] - 1
    if last < 3 or cycles["minus"] - 1 != last:
        raise GainError("pump steps need at least four equal cycles")
    settled, shares = {}, []
    for label in ("plus", "minus"):
        values = np.array([vp(label, cycle) for cycle in range(last + 1)])
        settled[label] = settled_level(values)
        if abs(settled[label] - values[0]) < 1e-6:
            raise GainError("vp does not move with vsam")
        shares.append((values[1] - values[0]) / (settled[label] - values[0]))

    def slope(label):
        return (vi(label, last) - vi(label, 1)) / (last - 1)

    vi_per_volt = -(slope("plus") - slope("minus")) / (2 * step)
    # settled, vp equals the held pump output, so the settled gain is one pulse's
    gcp = -(settled["plus"] - settled["minus"]) / (2 * step)
    rest = cycle_value("zero", cycles["zero"] - 1, VP_SAMPLE)
    return {"gcp": gcp, "share": float(np.mean(shares)), "vi_per_cycle_per_v": vi_per_volt,
            "vp_common": float((rest[0] + rest[1]) / 2)}


def pump_run(ctx, common, n):
    name = f"pumps_n{n}"
    for step in PUMP_STEPS:
        deck, starts, cycles = pump_deck(ctx, common, n - 16, f"{name}.txt", step=step)
        (Path(ctx.folder) / f"{name}.txt").unlink(missing_ok=True)
        try:
            spice.run(deck, ctx.folder, name)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == PUMP_STEPS[-1]:
                raise
    time, values = pumps.load(Path(ctx.folder) / f"{name}.txt", 3)

    def cycle_value(label, offset, phase):
        return pumps.at(time, values, pumps.REF_DELAY + (starts[label] + offset) * PERIOD + phase)

    return pump_gains(cycle_value, cycles)


# ===========================================================================
# Whole set
# ===========================================================================
def measure_set(ctx, temp, bands, detector_ns=(18,), tag=None):
    """Gains at one temperature, from one ring run, one front-end run and one pumps run.

    bands maps each N whose ring gain is measured onto its band; N = 18's band gets
    the full ring run, and the others vp steps alone, since the proportional and
    integral paths both act on the header current (their ratio is taken from N = 18's
    band). kdet is measured at each N of detector_ns. The pumps run once at N = 18,
    since pscp and iscp take no gain from nsel (their pairs are degenerated by
    resistors alone)."""
    detector_ns = list(detector_ns)
    if not detector_ns or any(n not in range(16, 21) for n in detector_ns) or any(n not in range(16, 21) for n in bands):
        raise GainError(f"N must lie in 16 to 20, got {detector_ns} and {sorted(bands)}")
    if 18 not in bands:
        raise GainError("the ring gains need the band of N = 18")
    local = at_temperature(ctx, temp, tag or f"gains_{temp:g}c")
    rfac, cfac = scaled_passives(local)
    ri, ci, c2 = ipath_values(Path(local.netlist).read_text(), rfac, cfac)

    main = bands[18]
    extra = sorted({band for band in bands.values() if band != main})
    found = run_ring(local, main, local.vdd / 2, extra)
    front = detector(local, found["profile"], detector_ns)
    pump = pump_run(local, front["vsam_common"], 18)
    common = {"f_ref": F_REF, "gcp": pump["gcp"], "share": pump["share"],
              "qi": pump["vi_per_cycle_per_v"] * (ci + c2), "ri": ri, "ci": ci, "c2": c2,
              "delay": front["delay"], "t_pul": front["t_pul"], "temp": temp, "band": main,
              "f_ring": found["f_ring"], "df_di": found["df_di"], "ratio_i": found["kvco_i"] / found["kvco_p"],
              "vsam_common": front["vsam_common"], "vp_common": pump["vp_common"]}
    return {"common": common, "kdet": dict(front["kdet"]),
            "fraction_p": {n: found["bands"][band]["fraction_p"] for n, band in bands.items()},
            "f_band": {n: found["bands"][band]["f_ring"] for n, band in bands.items()},
            "band_of": dict(bands)}


def gains_at(common, n, kdet, fraction_p):
    """The loop's gains at N from the terms of one temperature. The ring gains are
    fixed in fraction of frequency a volt, so they scale with n f_ref."""
    chosen = dict(common)
    chosen.update({"n": n, "kdet": kdet, "kvco_p": fraction_p * n * F_REF,
                   "kvco_i": fraction_p * common["ratio_i"] * n * F_REF})
    return chosen
