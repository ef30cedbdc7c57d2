#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/lockdet.py : ph_err turns against a sliding ring phase
# ---------------------------------------------------------------------------
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ardsample import measure, spice  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
FREF            = 250e6
TREF            = 1 / FREF
EDGE            = 20e-12      # reference edges, through 200 Ohm
REF_OHM         = 200
REF_PIN_F       = 10e-15      # package and route of the reference input
LOGIC_OHM       = 1e3         # logic outputs driving codes and kick
REF_DELAY       = 1e-9        # ref starts high and first falls at 3 ns
KICK_END        = 0.25e-9
CAPTURE_CYCLES  = 1           # ring and vbp settle within 3 ns at every corner
CAPTURE_WINDOW  = 1.3e-9      # tracking time folded into the ring profile
SWEEP_SETTLE    = 1           # samples of the replay left out
SWEEP_SAMPLES   = 12
SWEEP_SPAN_DEG  = 132
SWEEP_CENTRE    = 6           # after the lock estimate, which runs 4 to 11 degrees early
STEPS_PER_CYCLE = 50          # ring cycle at 5 GHz, frequency grade, for every N
TOP_N           = 20
STALL_SCALES    = (1.0, 0.97, 0.94, 0.5)
CORNER_SCALE    = {"ff": 0.5}  # the FF cards stall at 4 ps, as in the startup bench
PROFILE_BINS    = 96
REPLAY_OHM      = 100
HARMONICS       = 9
START_FRACTION  = 0.25        # replayed period held here for the operating point
REPLAY_RESIDUAL = 10e-3       # rebuilt period against the captured one
FREQ_TOLERANCE  = 0.10        # capture against N x 250 MHz
VP_OFFSET       = 0.05        # vp_p = vp_n, below vdd
NSEL            = 2
HOLD_READ       = 0.5e-9      # held samples read after gate_p falls
SETUP           = 0.1e-9      # ph_err read before the next ref rise
LOGIC_LOW       = 0.1         # of vdd
LOGIC_HIGH      = 0.9
MAX_GAP_DEG     = 20          # widest phase step allowed around a zero
TURN_DEG        = 45

# next-stage stand-ins
PUMP_INPUT_F     = 4e-15      # pscp and iscp gates on each vsam
SPINE_LOAD_F     = 12e-15     # first spine repeater and its wire
DIVIDER_INPUT_F  = 0.2e-15    # tspc_div8 clock inverter on phb0
REF_OTHER_LOAD_F = 2.5e-15    # timing_gen and wincomp on ref
ERR_LOAD_F       = 1e-15      # logic input on ph_err

# Ring codes (coarse, fine, vi) nearest N x 250 MHz, measured with this bench
# at each corner's own supply and temperature. The fastest code at ss stops
# at 4.62 GHz, so N = 20 is replayed 8 % faster there, with edges 8 % sharper
# than the ring's own.
CODES = {
    "tt": {16: (17, 32, 0.35), 20: (8, 32, 0.35)},
    "ss": {16: (5, 32, 0.35), 20: (0, 63, 0.55)},
    "ff": {16: (31, 12, 0.35), 20: (21, 32, 0.35)},
}

PHASES   = [f"ph{k}" for k in range(8)]
PROBES   = ["ref", "gate_p", "vbp", "vsam_p", "vsam_n", "ph_err",
            "xlockdet.sq_p", "xlockdet.sq_n", "xlockdet.sr_p", "xlockdet.sr_n",
            "xlockdet.pos_q", "xlockdet.neg_q"] + PHASES
SUPPLIES = ["vdd_isobuf", "vdd_replica", "vdd_dummy", "vdd_lockdet"]


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def phase_buf_lines():
    """The ring's phase buffers, whichever inputs the cell has (one phase or a k, k+4 pair)."""
    text = (spice.ROOT / "cells" / "phase_buf.sp").read_text()
    ports = next((line.split()[2:] for line in text.splitlines() if line.lower().startswith(".subckt")), None)
    if not ports:
        raise BenchError("cells/phase_buf.sp has no .subckt line")
    pairs = "in_p" in ports and "in_n" in ports
    lines = []
    for k in range(8):
        inputs = f"ph{k} ph{(k + 4) % 8}" if pairs else f"ph{k}"
        lines += [f"Xbuf{k} {inputs} phb{k} vdd_tb vss phase_buf", f"Cspine{k} phb{k} vss {SPINE_LOAD_F}"]
    lines.append(f"Cdiv_in phb0 vss {DIVIDER_INPUT_F}")
    return lines


def ring_lines(vdd, codes):
    """ring_vco at fixed codes with the bias block, its phase buffers and the input dummy."""
    coarse, fine, vi = codes
    if not (0 <= coarse < 32 and 0 <= fine < 64 and 0.1 <= vi <= 0.6):
        raise BenchError(f"ring codes {codes} out of range")

    def bits(name, width, code):
        lines = []
        for bit in reversed(range(width)):
            lines += [f"V{name}{bit} {name}{bit}_src vss {vdd if (code >> bit) & 1 else 0}",
                      f"R{name}{bit} {name}{bit}_src {name}{bit} {LOGIC_OHM}"]
        return lines

    return [
        "* bias with the pumps' bias diodes",
        *bits("nsel", 3, NSEL),
        "Xbias ref nsel2 nsel1 nsel0 vbp ibias_p ibias_i vdd_tb vss bias",
        "Nn_pump_p ibias_p ibias_p vss vss nmos_lvt nfin=4 l=42n",
        "Nn_pump_i ibias_i ibias_i vss vss nmos_lvt nfin=2 l=42n",
        "",
        "* ring with loop inputs held",
        f"Vkick kick_src vss pwl(0 {vdd} {KICK_END - EDGE:.4e} {vdd} {KICK_END:.4e} 0)",
        f"Rkick kick_src kick {LOGIC_OHM}",
        "Vtrack track_src vss 0",
        f"Rtrack track_src track {LOGIC_OHM}",
        f"Vvp_p vp_p vss {vdd - VP_OFFSET:.4f}",
        f"Vvp_n vp_n vss {vdd - VP_OFFSET:.4f}",
        f"Vvi vi vss {vi:.4f}",
        *bits("coarse", 5, coarse),
        *bits("fine", 6, fine),
        f"Xvco {' '.join(PHASES)} coarse4 coarse3 coarse2 coarse1 coarse0",
        "+ fine5 fine4 fine3 fine2 fine1 fine0 track kick vbp vp_p vp_n vi vdd_ring vss ring_vco",
        *phase_buf_lines(),
        "Xisobuf_d ph2 ph6 vd_p vd_n vbp vdd_dummy vss isobuf",
        "Cw_vd_p vd_p vss {cwire*cfac}",
        "Cw_vd_n vd_n vss {cwire*cfac}",
    ]


def harmonics(values, count=HARMONICS):
    """Mean, amplitudes and phases (radians, cosine) of one period sampled on bin centres."""
    values = np.asarray(values, dtype=float)
    bins = values.size
    if bins < 2 * count + 2:
        raise BenchError(f"{bins} profile bins are too few for {count} harmonics")
    spectrum = np.fft.rfft(values) / bins
    # bin centres sit half a bin after the period start
    shift = np.exp(-1j * np.pi * np.arange(spectrum.size) / bins)
    spectrum = spectrum * shift
    amplitudes = 2 * np.abs(spectrum[1:count + 1])
    phases = np.angle(spectrum[1:count + 1])
    rebuilt = float(spectrum[0].real) + sum(
        amplitude * np.cos(2 * np.pi * (h + 1) * (np.arange(bins) + 0.5) / bins + phase)
        for h, (amplitude, phase) in enumerate(zip(amplitudes, phases)))
    return float(spectrum[0].real), amplitudes, phases, float(np.max(np.abs(rebuilt - values)))


def replay_lines(profile, freq, start):
    """The eight phases of the measured ring period as sums of harmonics, held at a
    quarter period until start and running at freq after it, each through 100 Ohm,
    and vbp held at its measured level.

    The operating point failed at some ring phases, where an isobuf pair sits near
    balance, so every run starts from the same quarter period (ph0 high, ph4 low).
    A sampled period in a PWL made ngspice cut its step at every point."""
    cycles = f"({START_FRACTION} + {freq:.9e} * max(time - {start:.9e}, 0))"
    lines = ["* ring measured at this corner, replayed"]
    for name in PHASES:
        mean, amplitudes, phases, residual = harmonics(profile[name])
        if residual > REPLAY_RESIDUAL:
            raise BenchError(f"{name} rebuilt from {HARMONICS} harmonics is {residual * 1e3:.1f} mV off")
        terms = [f"{amplitude:.6f} * cos({2 * np.pi * h:.9f} * {cycles} + {phase:.6f})"
                 for h, (amplitude, phase) in enumerate(zip(amplitudes, phases), 1)]
        lines.append(f"B{name} {name}_src vss v = {mean:.6f} + " + " + ".join(terms))
        lines.append(f"R{name} {name}_src {name} {REPLAY_OHM}")
    lines += [f"Vvbp vbp vss {profile['vbp']:.5f}"]
    return lines


def deck(ctx, n, stop, drive, output, scale=1.0):
    """Reference path, main sampler, replicas and lockdet, driven by drive's lines."""
    vdd = ctx.vdd
    step = scale * CORNER_SCALE.get(ctx.corner, 1.0) / (max(n, TOP_N) * FREF * STEPS_PER_CYCLE)
    wires = ["ref_in", "ref", "gate_p", "gate_n", "vbp", "vbuf_p", "vbuf_n", "vsam_p", "vsam_n",
             "vq_p", "vq_n", "vr_p", "vr_n", "ph_err"] + PHASES
    lines = [
        ctx.include("ring_vco"),
        "* supplies, one a group",
        f"Vdd_tb      vdd_tb      vss {vdd}",
        f"Vdd_ring    vdd_ring    vss {vdd}",
        f"Vdd_isobuf  vdd_isobuf  vss {vdd}",
        f"Vdd_replica vdd_replica vss {vdd}",
        f"Vdd_dummy   vdd_dummy   vss {vdd}",
        f"Vdd_lockdet vdd_lockdet vss {vdd}",
        "Vss vss 0 0",
        "",
        "* Reference through 200 Ohm. It starts high, so that every sampler tracks at the",
        "* operating point, which failed at ss with the hold nodes floating.",
        f"Vref ref_src vss pulse({vdd} 0 {REF_DELAY + TREF / 2:.4e} {EDGE} {EDGE} {TREF / 2 - EDGE:.4e} {TREF:.4e})",
        f"Rref ref_src ref_in {REF_OHM}",
        f"Cref_pin ref_in vss {REF_PIN_F}",
        "Xrefbuf ref_in ref vdd_tb vss refbuf",
        "Xhbinv ref gate_p gate_n vdd_tb vss hbinv",
        f"Cref_other ref vss {REF_OTHER_LOAD_F}",
        "",
        *drive,
        "",
        "* main path",
        "Xisobuf ph0 ph4 vbuf_p vbuf_n vbp vdd_isobuf vss isobuf",
        "Xsspd vbuf_p vbuf_n gate_p gate_n vsam_p vsam_n vdd_tb vss sspd",
        f"Cpump_p vsam_p vss {PUMP_INPUT_F}",
        f"Cpump_n vsam_n vss {PUMP_INPUT_F}",
        "",
        "* replicas and lockdet",
        "Xisobuf_q ph1 ph5 vq_p vq_n vbp vdd_replica vss isobuf",
        "Xisobuf_r ph7 ph3 vr_p vr_n vbp vdd_replica vss isobuf",
        "Xlockdet vq_p vq_n vr_p vr_n gate_p ph_err vdd_lockdet vss lockdet",
        f"Cerr ph_err vss {ERR_LOAD_F}",
        "",
        "* assembly wire load",
        *[f"Cw_{name} {name} vss {{cwire*cfac}}" for name in wires],
        "",
        "* The boost rail starts near its level, since pumping it up from vdd - vth",
        "* takes longer than the settling cycles.",
        f".ic v(xhbinv.vboost)={vdd + 0.28:.4f}",
        f".tran {step / 4:.3e} {stop:.4e} 0 {step:.3e}",
        "* 1 GOhm on every node lets the operating point converge at ff, -40 C.",
        ".option method=trap rshunt=1e9 klu",
        ".control",
        "set wr_singlescale",
        "run",
        f"wrdata {output} {' '.join(f'v({name})' for name in PROBES)} "
        f"{' '.join(f'i({name})' for name in SUPPLIES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Measure
# ---------------------------------------------------------------------------
def ring_phase(time, ph0, ph4, when):
    """Ring phase in degrees at each instant, from the ph0 - ph4 rising zeros either side."""
    zeros = measure.crossings(time, ph0 - ph4, 0.0, "rise")
    phases = []
    for instant in when:
        after = np.searchsorted(zeros, instant)
        if after == 0 or after >= zeros.size:
            raise BenchError(f"no ring zero on both sides of {instant * 1e9:.3f} ns")
        before, following = zeros[after - 1], zeros[after]
        phases.append(360 * (instant - before) / (following - before))
    return np.array(phases), (zeros.size - 1) / (zeros[-1] - zeros[0])


def logic_level(value, vdd, what):
    if value <= LOGIC_LOW * vdd:
        return 0
    if value >= LOGIC_HIGH * vdd:
        return 1
    raise BenchError(f"{what} at {value:.3f} V is not a logic level")


def records(data, vdd, start):
    """One record a sample after start: ring phase, held differences, flags at the next ref rise."""
    needed = ["time", "ref", "gate_p", "ph0", "ph4", "vsam_p", "vsam_n", "xlockdet.sq_p", "xlockdet.sq_n",
              "xlockdet.sr_p", "xlockdet.sr_n", "xlockdet.pos_q", "xlockdet.neg_q", "ph_err"]
    missing = [name for name in needed if name not in data]
    if missing:
        raise BenchError(f"the record lacks {', '.join(missing)}")
    time = data["time"]
    samples = measure.crossings(time, data["gate_p"], vdd / 2, "fall")
    samples = samples[samples > start]
    rises = measure.crossings(time, data["ref"], vdd / 2, "rise")
    kept = [t for t in samples if np.any(rises > t + HOLD_READ) and rises[rises > t][0] - SETUP < time[-1]]
    if len(kept) < 3:
        raise BenchError(f"{len(kept)} samples after {start * 1e9:.1f} ns, at least 3 needed")
    kept = np.array(kept)
    theta, _ = ring_phase(time, data["ph0"], data["ph4"], kept)

    def held(p, n):
        return np.interp(kept + HOLD_READ, time, data[p]) - np.interp(kept + HOLD_READ, time, data[n])

    reads = np.array([rises[rises > t][0] - SETUP for t in kept])
    flags = {}
    for name, key in (("xlockdet.pos_q", "pos"), ("xlockdet.neg_q", "neg"), ("ph_err", "err")):
        flags[key] = np.array([logic_level(v, vdd, f"{name} at {t * 1e9:.3f} ns")
                               for v, t in zip(np.interp(reads, time, data[name]), reads)])
    table = {"theta": theta,
             "main": held("vsam_p", "vsam_n"),
             "late": held("xlockdet.sq_p", "xlockdet.sq_n"),
             "early": held("xlockdet.sr_p", "xlockdet.sr_n")}
    table.update(flags)
    return table


def _columns(table):
    names = ("theta", "main", "late", "early", "pos", "neg", "err")
    missing = [name for name in names if name not in table]
    if missing:
        raise BenchError(f"records lack {', '.join(missing)}")
    try:
        columns = {name: np.asarray(table[name], dtype=float) for name in names}
    except (TypeError, ValueError) as error:
        raise BenchError(f"records are not numeric: {error}") from None
    sizes = {column.shape for column in columns.values()}
    if len(sizes) != 1 or len(next(iter(sizes))) != 1:
        raise BenchError(f"records are not columns of one length: {sorted(sizes)}")
    if columns["theta"].size < 4:
        raise BenchError(f"{columns['theta'].size} records, at least 4 needed")
    if not all(np.all(np.isfinite(column)) for column in columns.values()):
        raise BenchError("records hold NaN or infinite values")
    for name in ("pos", "neg", "err"):
        if not np.all(np.isin(columns[name], (0, 1))):
            raise BenchError(f"{name} flags are not all 0 or 1")
    return columns


def _zero(phase_a, value_a, phase_b, value_b, what):
    """Phase where a sample changes sign between two records."""
    if (value_a < 0) == (value_b < 0):
        raise BenchError(f"{what}: the held sample keeps its sign ({value_a * 1e3:.1f} and "
                         f"{value_b * 1e3:.1f} mV) where the flag turns")
    if abs(phase_b - phase_a) > MAX_GAP_DEG:
        raise BenchError(f"{what}: records {abs(phase_b - phase_a):.1f} degrees apart, "
                         f"more than {MAX_GAP_DEG}")
    return phase_a + (phase_b - phase_a) * value_a / (value_a - value_b)


def lock_point(theta, main):
    """Ring phase where the main sample rises through zero, on the folded circle.

    Neighbours further apart than MAX_GAP_DEG are not paired, so a sweep over part
    of the circle has no zero at its wrap."""
    order = np.argsort(theta % 360)
    phase, value = theta[order] % 360, main[order]
    found = []
    for k in range(phase.size):
        following = (k + 1) % phase.size
        upper = phase[following] + (360 if following == 0 else 0)
        if value[k] < 0 <= value[following] and upper - phase[k] <= MAX_GAP_DEG:
            found.append(_zero(phase[k], value[k], upper, value[following], "main sample") % 360)
    if len(found) != 1:
        raise BenchError(f"{len(found)} rising zeros of the main sample over the swept phases, expected one")
    return found[0]


def turns(table):
    """Phases in degrees from the main lock point where ph_err turns on either side.

    The detector holds nothing from one reference cycle to the next, so records
    are folded onto one ring cycle about the lock point. Positive is a sample
    taken later in the ring's cycle. The late comparator must turn ph_err on
    the positive side and the early one on the negative side."""
    columns = _columns(table)
    lock = lock_point(columns["theta"], columns["main"])
    phi = (columns["theta"] - lock + 180) % 360 - 180
    order = np.argsort(phi)
    phi = phi[order]
    late, early = columns["late"][order], columns["early"][order]
    pos, neg, err = columns["pos"][order], columns["neg"][order], columns["err"][order]

    inside = np.flatnonzero(err == 0)
    if inside.size == 0:
        raise BenchError("ph_err is set at every phase")
    centre = inside[np.argmin(np.abs(phi[inside]))]
    if abs(phi[centre]) > MAX_GAP_DEG:
        raise BenchError(f"ph_err is set at the lock point (nearest clear record {phi[centre]:.1f} degrees)")

    up = centre
    while up + 1 < phi.size and err[up + 1] == 0:
        up += 1
    if up + 1 >= phi.size:
        raise BenchError("ph_err never turns on the positive side")
    if not pos[up + 1] or neg[up + 1]:
        raise BenchError(f"the early comparator turns ph_err at {phi[up + 1]:.1f} degrees")
    turn_pos = _zero(phi[up], late[up], phi[up + 1], late[up + 1], "positive turn")

    down = centre
    while down > 0 and err[down - 1] == 0:
        down -= 1
    if down == 0:
        raise BenchError("ph_err never turns on the negative side")
    if not neg[down - 1] or pos[down - 1]:
        raise BenchError(f"the late comparator turns ph_err at {phi[down - 1]:.1f} degrees")
    turn_neg = _zero(phi[down], -early[down], phi[down - 1], -early[down - 1], "negative turn")
    return {"lock_deg": lock, "turn_pos_deg": turn_pos, "turn_neg_deg": turn_neg}


def turn_error(found):
    """Worst distance of a turn from plus or minus one eighth of a period, in degrees."""
    distances = []
    for figures in found:
        distances += [abs(figures["turn_pos_deg"] - TURN_DEG), abs(figures["turn_neg_deg"] + TURN_DEG)]
    if not distances:
        raise BenchError("no turns to judge")
    return max(distances)


# ---------------------------------------------------------------------------
# Ring capture
# ---------------------------------------------------------------------------
def ring_profile(data, start, bins=PROFILE_BINS):
    """One period of every phase, starting at a ph0 - ph4 rising zero, averaged over the
    whole periods after start, with the mean vbp and the ring frequency."""
    time = data["time"]
    zeros = measure.crossings(time, data["ph0"] - data["ph4"], 0.0, "rise")
    zeros = zeros[zeros >= start]
    if zeros.size < 3:
        raise BenchError(f"{zeros.size} rising ring zeros after {start * 1e9:.2f} ns, at least 3 needed")
    for name in ("ph0", "ph4"):
        keep = time >= start
        if np.ptp(data[name][keep]) < 0.1:
            raise BenchError(f"{name} swings {np.ptp(data[name][keep]) * 1e3:.0f} mV, the ring is not running")
    grid = (np.arange(bins) + 0.5) / bins
    profile = {"frequency": (zeros.size - 1) / (zeros[-1] - zeros[0])}
    for name in PHASES:
        folded = [np.interp(first + grid * (second - first), time, data[name])
                  for first, second in zip(zeros[:-1], zeros[1:])]
        profile[name] = np.mean(folded, axis=0)
    keep = (time >= zeros[0]) & (time <= zeros[-1])
    profile["vbp"] = float(np.mean(data["vbp"][keep]))
    return profile


def lock_estimate(data, vdd, start):
    """Ring phase of the main sample's rising zero while it tracks, and the last sampling edge.

    The held sample lags the tracked one only by the switch's opening, a few degrees,
    which the sweep span covers."""
    time = data["time"]
    falls = measure.crossings(time, data["gate_p"], vdd / 2, "fall")
    if falls.size == 0:
        raise BenchError("gate_p never falls in the capture")
    tracked = data["vsam_p"] - data["vsam_n"]
    keep = time >= start
    zeros = measure.crossings(time[keep], tracked[keep], 0.0, "rise")
    if zeros.size < 2:
        raise BenchError(f"the tracked main sample rises through zero {zeros.size} times in the capture")
    phases, _ = ring_phase(time, data["ph0"], data["ph4"], zeros[1:-1] if zeros.size > 2 else zeros[:1])
    mean = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(phases))))) % 360
    return float(mean), float(falls[-1])


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def simulate(ctx, name, build, stop):
    """Run a deck, with a slightly shorter maximum step after a time step stall.

    Both decks stall ngspice now and then on a reference or kick edge
    (loop-kick-timestep.md), and a step a few percent shorter runs through, so a
    halved step is only the last resort."""
    folder = Path(ctx.folder) / name
    for attempt, scale in enumerate(STALL_SCALES):
        try:
            spice.run(build(scale), folder, name)
            break
        except spice.SimulationError as failure:
            text = str(failure).lower()
            if "timestep too small" not in text or "op failed" in text or attempt == len(STALL_SCALES) - 1:
                raise
            print(f"note: {name} stalled, maximum step scaled to {STALL_SCALES[attempt + 1]:g}", file=sys.stderr)
    try:
        data = measure.read_wrdata(folder / "waves.txt", PROBES + [f"i({s})" for s in SUPPLIES])
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"{name} ended at {data['time'][-1] * 1e9:.2f} ns of {stop * 1e9:.2f}")
    return data


def capture(ctx, n, codes):
    """The ring at its codes with every load, stopped while the samplers track."""
    stop = CAPTURE_CYCLES * TREF + REF_DELAY + TREF / 2 - 0.1e-9
    data = simulate(ctx, f"capture_n{n}", lambda scale: deck(ctx, n, stop, ring_lines(ctx.vdd, codes),
                                                             "waves.txt", scale), stop)
    start = stop - CAPTURE_WINDOW
    profile = ring_profile(data, start)
    target = n * FREF
    if abs(profile["frequency"] / target - 1) > FREQ_TOLERANCE:
        raise BenchError(f"ring at {profile['frequency'] / 1e9:.4f} GHz with codes {codes}, "
                         f"more than {FREQ_TOLERANCE:.0%} from {target / 1e9:g} GHz")
    lock, last_sample = lock_estimate(data, ctx.vdd, start)
    end = data["time"][-1]
    power = {f"power_{supply[4:]}_uw": measure.average_power(data["time"], data[f"i({supply})"], ctx.vdd,
                                                             end - TREF, end) * 1e6
             for supply in SUPPLIES}
    return profile, lock, last_sample, power


def sweep(ctx, n, profile, lock, last_sample):
    """The captured period replayed at a small offset from N x 250 MHz, so the sampled
    phase slides through the span about the estimated lock point."""
    slide = SWEEP_SPAN_DEG / (SWEEP_SAMPLES - 1)
    freq = (n + slide / 360) * FREF
    period = 1 / freq
    first = last_sample + (SWEEP_SETTLE + 1 - CAPTURE_CYCLES) * TREF
    while first < REF_DELAY:
        first += TREF
    advance = ((lock + SWEEP_CENTRE - SWEEP_SPAN_DEG / 2) / 360 - START_FRACTION) % 1
    start = (first - advance * period) % period
    stop = first + (SWEEP_SAMPLES - 1) * TREF + TREF / 2 + 0.1e-9
    data = simulate(ctx, f"sweep_n{n}", lambda scale: deck(ctx, n, stop, replay_lines(profile, freq, start),
                                                           "waves.txt", scale), stop)
    return records(data, ctx.vdd, first - TREF / 4), freq


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="standalone corner; signoff passes its own header")
    parser.add_argument("--n", type=int, action="append", help="run one N only (16 or 20)")
    args = parser.parse_args()
    ctx = spice.context("lockdet", corner=args.corner)
    table = CODES.get(ctx.corner)
    if table is None:
        raise BenchError(f"no ring codes for corner {ctx.corner}")
    chosen = args.n or sorted(table)
    if any(n not in table for n in chosen):
        raise BenchError(f"N must be one of {sorted(table)}")

    found, figures = [], {}
    for n in chosen:
        profile, lock, last_sample, power = capture(ctx, n, table[n])
        recorded, freq = sweep(ctx, n, profile, lock, last_sample)
        result = turns(recorded)
        found.append(result)
        figures[f"ring_ghz_n{n}"] = profile["frequency"] / 1e9
        figures[f"replay_ghz_n{n}"] = freq / 1e9
        figures[f"lock_estimate_deg_n{n}"] = lock
        figures[f"lock_deg_n{n}"] = result["lock_deg"]
        figures[f"turn_pos_deg_n{n}"] = result["turn_pos_deg"]
        figures[f"turn_neg_deg_n{n}"] = result["turn_neg_deg"]
        if n == max(chosen):
            figures.update(power)
    figures["error_deg"] = turn_error(found)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"sim_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, measure.MeasureError, BenchError))
