#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/ring.py : ring range, band overlap and fine-bank steps
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ardsample import measure, spice  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
CORNER       = "tt"        # standalone default; signoff passes its own header
MAX_STEP     = 3e-12       # 50 points a cycle at the fastest band
RETRY_STEPS  = [3e-12, 2e-12, 1e-12]  # ASAP7 decks can stall at one step and pass at a finer one
EDGE         = 20e-12      # code and control edges
KICK_END     = 0.25e-9     # kick released, ring starting in its differential mode
START        = 1.2e-9      # first code applied after the start-up
BAND_HOLD    = 1.1e-9      # quick pass, each band, down to 2.7 GHz
BAND_SETTLE  = 0.35e-9
END_HOLD     = 2.2e-9      # range ends, down to 1.5 GHz at ss, -40 C
SPAN_HOLD    = 2.0e-9      # span pass, each end code; a full-scale fine step settles slowly
SPAN_SETTLE  = 1.3e-9
CODE_HOLD    = 0.95e-9     # fine sweep, each code, two cycles measured
CODE_SETTLE  = 0.35e-9
CARRY_BEFORE = 2.0e-9      # carry run, time at the old code
CARRY_AFTER  = 6e-9        # carry run, time watched after the step
CARRY_WINDOW = 4           # cycles averaged for each carry frequency point
VI_MID       = 0.35
VI_LOW       = 0.15
VI_HIGH      = 0.55
VP_OFFSET    = 0.05        # vp common mode below vdd
BAND_LOW_GHZ = 4.0
BAND_HIGH_GHZ= 5.0
FINE_SPAN    = 0.06        # about half the fine range, picks the bands whose span is measured
PHASES       = [f"ph{k}" for k in range(8)]
MIN_PERIODS  = 4           # periods summed over the eight phases in one window


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
BIAS = """* bias block with pump loads
Xbias   ref nsel2 nsel1 nsel0 vbp ibias_p ibias_i vdd vss bias
Nn_pump_p ibias_p ibias_p vss vss nmos_lvt nfin=4 l=42n
Nn_pump_i ibias_i ibias_i vss vss nmos_lvt nfin=2 l=42n"""

FLAT_BIAS = """* fixed I_unit, no temperature coefficient
Iunit   vbp 0 10u
Np_unit vbp vbp vdd vdd pmos_lvt nfin=1 l=42n"""


def pwl(changes, initial, vdd, scale=True):
    """Piecewise-linear source text from (time, value) changes with EDGE transitions."""
    level = initial * vdd if scale else initial
    points = [(0.0, level)]
    for time, value in changes:
        target = value * vdd if scale else value
        points += [(time, level), (time + EDGE, target)]
        level = target
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def bus_sources(prefix, width, schedule, vdd):
    """One PWL source a bit, MSB first, from a list of (time, code)."""
    lines = []
    for position in range(width):
        bit = width - 1 - position
        changes = [(time, (code >> bit) & 1) for time, code in schedule[1:]]
        lines.append(f"V{prefix}{bit} {prefix}{bit} 0 {pwl(changes, (schedule[0][1] >> bit) & 1, vdd)}")
    return "\n".join(lines)


def deck(ctx, coarse, fine, track, vi, stop, output, flat_bias=False, step=None):
    """Bias, ring_vco and its real loads; coarse, fine and vi are lists of (time, value).

    flat_bias replaces the bias block by a fixed I_unit into a diode, for the uncompensated drift."""
    vdd = ctx.vdd
    step = MAX_STEP if step is None else step
    vi_source = pwl(vi[1:], vi[0][1], vdd, scale=False)
    track_source = pwl(track[1:], track[0][1], vdd)
    probes = " ".join(f"v({name})" for name in PHASES) + " v(xvco.vr) v(vbp) i(vring)"
    return ctx.include("ring_vco") + f"""
* supplies and reference
Vdd     vdd    0 {vdd}
Vss     vss    0 0
Vref    refsrc 0 pulse(0 {vdd} 0 {EDGE} {EDGE} 1.98n 4n)
Rref    refsrc ref 200
Vnsel2  nsel2  0 0
Vnsel1  nsel1  0 {vdd}
Vnsel0  nsel0  0 0

{FLAT_BIAS if flat_bias else BIAS}

* loop inputs held
Vvp_p   vp_p 0 {vdd - VP_OFFSET}
Vvp_n   vp_n 0 {vdd - VP_OFFSET}
Vvi     vi   0 {vi_source}
Vtrack  track 0 {track_source}
Vkick   kick 0 pwl(0 {vdd} {KICK_END - EDGE:.6e} {vdd} {KICK_END:.6e} 0)
{bus_sources("coarse", 5, coarse, vdd)}
{bus_sources("fine", 6, fine, vdd)}

* ring, its supply current metered
Vring   vdd vdd_ring 0
Xvco {" ".join(PHASES)} coarse4 coarse3 coarse2 coarse1 coarse0
+ fine5 fine4 fine3 fine2 fine1 fine0 track kick vbp vp_p vp_n vi vdd_ring vss ring_vco

* loads: phase buffers into a spine stand-in, isolation buffer, prescaler
{chr(10).join(f"Xbuf{k} ph{k} phb{k} vdd vss phase_buf" for k in range(8))}
{chr(10).join(f"Cspine{k} phb{k} 0 12f" for k in range(8))}
Xiso    ph0 ph4 vbuf_p vbuf_n vbp vdd vss isobuf
Csam_p  vbuf_p 0 5f
Csam_n  vbuf_n 0 5f
Xdiv    phb0 div8 vdd vss tspc_div8
Cdiv    div8 0 2f

.option method=trap
.tran {step:.3e} {stop:.6e} 0 {step:.3e}
.control
run
wrdata {output} {probes}
.endc
.end
"""


def simulate(ctx, name, **kwargs):
    """Run one deck; a time-step failure is retried with a finer maximum step."""
    output = f"{name}.txt"
    steps = [step for step in RETRY_STEPS if step <= MAX_STEP]
    for step in steps:
        try:
            spice.run(deck(ctx, output=output, step=step, **kwargs), ctx.folder, name)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == steps[-1]:
                raise
            print(f"# {name}: time step too small at {step:.1e} s, retried finer", file=sys.stderr)

            # the same corner stalls again in the next deck, so later decks start finer
            RETRY_STEPS.remove(step)
    return measure.read_wrdata(Path(ctx.folder) / output, PHASES + ["vr", "vbp", "iring"])


# ---------------------------------------------------------------------------
# Frequency from the eight phases
# ---------------------------------------------------------------------------
def level_of(data):
    vr = data["vr"][data["time"] > KICK_END]
    if vr.size == 0:
        raise BenchError(f"no vr samples after the kick at {KICK_END:.3e} s")
    if not np.all(np.isfinite(vr)):
        raise BenchError("vr holds NaN or infinite values")
    return 0.5 * float(np.mean(vr))


def window_frequency(data, start, stop, level):
    """Periods counted over the eight phases together, so a window of two cycles is enough."""
    periods, span = 0, 0.0
    for name in PHASES:
        edges = measure.crossings(data["time"], data[name], level, "rise")
        if edges.size == 0:
            raise BenchError(f"{name} never rises through {level:.4g} V")
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size >= 2:
            periods += edges.size - 1
            span += edges[-1] - edges[0]
    if periods < MIN_PERIODS:
        raise BenchError(f"{periods} periods over the eight phases in [{start:.4e}, {stop:.4e}]")
    return periods / span


def edge_frequency(data, level):
    """Cycle-by-cycle frequency, each point the mean over the eight phases."""
    edges = [measure.crossings(data["time"], data[name], level, "rise") for name in PHASES]
    edges = [e[e > KICK_END] for e in edges]
    count = min(e.size for e in edges)
    if count < 3:
        raise BenchError("ring did not start: fewer than three rising edges")
    matrix = np.array([e[:count] for e in edges])
    return matrix[:, 1:].mean(axis=0), 1.0 / np.diff(matrix, axis=1).mean(axis=0)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def band_pass(ctx):
    """Every band at fine 32 and vi mid, then the two range ends."""
    coarse, fine, vi = [(0.0, 0)], [(0.0, 32)], [(0.0, VI_MID)]
    windows = []
    time = START
    for band in range(32):
        coarse.append((time, band))
        windows.append((time + BAND_SETTLE, time + BAND_HOLD))
        time += BAND_HOLD
    ends = [(31, 0, VI_LOW), (0, 63, VI_HIGH)]
    for band, code, level in ends:
        coarse.append((time, band))
        fine.append((time, code))
        vi.append((time, level))
        windows.append((time + 2 * BAND_SETTLE, time + END_HOLD))
        time += END_HOLD
    data = simulate(ctx, "bands", coarse=coarse, fine=fine, track=[(0.0, 0)], vi=vi, stop=time)
    level = level_of(data)
    values = [window_frequency(data, start, stop, level) for start, stop in windows]
    power = [measure.average_power(data["time"], -data["iring"], ctx.vdd, start, stop)
             for start, stop in windows[:32]]
    return np.array(values[:32]), values[32], values[33], np.array(power)


def fine_sweep(ctx, band):
    """All 64 fine codes of one band in one transient, track low."""
    fine = [(0.0, 0)] + [(START + code * CODE_HOLD, code) for code in range(1, 64)]
    stop = START + 64 * CODE_HOLD
    data = simulate(ctx, f"fine_band{band}", coarse=[(0.0, band)], fine=fine, track=[(0.0, 0)],
                    vi=[(0.0, VI_MID)], stop=stop)
    level = level_of(data)
    windows = [(START - 0.6e-9, START)] + [(START + code * CODE_HOLD + CODE_SETTLE, START + (code + 1) * CODE_HOLD)
                                  for code in range(1, 64)]
    return np.array([window_frequency(data, start, stop, level) for start, stop in windows])


def carry_run(ctx, band, old, steps):
    """Step old to old + 1 with track high; excursion beyond the monotonic ramp, in percent."""
    if not np.isfinite(steps[old]):
        raise BenchError(f"fine step at code {old} is not a number: {steps[old]!r}")
    stop = CARRY_BEFORE + CARRY_AFTER
    data = simulate(ctx, f"carry_band{band}_{old}", coarse=[(0.0, band)],
                    fine=[(0.0, old), (CARRY_BEFORE, old + 1)], track=[(0.0, 1)],
                    vi=[(0.0, VI_MID)], stop=stop)
    level = level_of(data)
    f_old = window_frequency(data, CARRY_BEFORE - 1.0e-9, CARRY_BEFORE, level)
    f_new = f_old * (1 + steps[old] / 100)
    times, values = edge_frequency(data, level)
    after = times > CARRY_BEFORE
    if np.count_nonzero(after) < CARRY_WINDOW:
        raise BenchError(f"{np.count_nonzero(after)} cycles after the carry step, {CARRY_WINDOW} needed")
    kernel = np.ones(CARRY_WINDOW) / CARRY_WINDOW
    smooth = np.convolve(values[after], kernel, mode="valid")
    rising = f_new >= f_old
    low, high = (f_old, f_new) if rising else (f_new, f_old)
    beyond = max(0.0, smooth.max() - high, low - smooth.min())
    track = np.maximum.accumulate(smooth) - smooth if rising else smooth - np.minimum.accumulate(smooth)
    return 100 * max(beyond, float(track.max())) / f_old


def span_pass(ctx, bands):
    """Fine 0 and 63 of the given bands, vi mid."""
    coarse, fine, windows = [(0.0, bands[0])], [(0.0, 0)], []
    time = START
    for band in bands:
        for code in (0, 63):
            coarse.append((time, band))
            fine.append((time, code))
            windows.append((time + SPAN_SETTLE, time + SPAN_HOLD))
            time += SPAN_HOLD
    data = simulate(ctx, "spans", coarse=coarse, fine=fine, track=[(0.0, 0)], vi=[(0.0, VI_MID)], stop=time)
    level = level_of(data)
    values = [window_frequency(data, start, stop, level) for start, stop in windows]
    return {band: (values[2 * index], values[2 * index + 1]) for index, band in enumerate(bands)}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else CORNER
    temp = float(sys.argv[2]) if len(sys.argv) > 2 else None
    ctx = spice.context("ring", corner, temp)
    low, high = BAND_LOW_GHZ * 1e9, BAND_HIGH_GHZ * 1e9

    # quick pass
    centres, f_low, f_high, power = band_pass(ctx)
    if np.any(np.diff(centres) >= 0):
        raise BenchError("coarse bands are not monotonic at fine 32")

    # Bands whose fine span can reach 4.0 to 5.0 GHz get their span measured, and the
    # band nearest each output frequency N x 250 MHz is the one calibration selects.
    near = [band for band in range(32)
            if centres[band] * (1 + FINE_SPAN) >= low and centres[band] * (1 - FINE_SPAN) <= high]
    if not near:
        raise BenchError("no band reaches 4.0 to 5.0 GHz")
    spans = span_pass(ctx, near)
    targets = [n * 0.25e9 for n in range(16, 21)]
    in_use = sorted({int(np.argmin(np.abs(centres - target))) for target in targets})

    # band overlap within 4.0 to 5.0 GHz
    overlaps = []
    for band in near[:-1]:
        slower = band + 1
        if slower not in spans or centres[slower] > high or centres[band] < low:
            continue
        step = centres[band] - centres[slower]
        overlaps.append(100 * (spans[slower][1] - spans[band][0]) / step)
    if not overlaps:
        raise BenchError("fewer than two bands within 4.0 to 5.0 GHz")

    # fine steps
    steps = {}
    for band in in_use:
        values = fine_sweep(ctx, band)
        steps[band] = 100 * np.diff(values) / values[:-1]
    every = np.concatenate(list(steps.values()))

    # carries with track set, in the band nearest the design centre
    centre_band = int(np.argmin(np.abs(centres - 4.5e9)))
    carry = max(carry_run(ctx, centre_band, old, steps[centre_band]) for old in (15, 31, 47))

    # report
    for band in near:
        f0, f63 = spans[band]
        tag = " in use" if band in in_use else ""
        print(f"# band {band:2d}: fine 0 {f0 / 1e9:.4f}  fine 32 {centres[band] / 1e9:.4f}  "
              f"fine 63 {f63 / 1e9:.4f} GHz{tag}")
    for band in in_use:
        print(f"# band {band:2d}: fine step {steps[band].min():.4f} to {steps[band].max():.4f} %, "
              f"range {100 * (np.prod(1 + steps[band] / 100) - 1):.2f} %")
    print(f"# ring_vco supply power {1e3 * power[centre_band]:.3f} mW in band {centre_band}, fine 32")
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.2f}")
    print(f"fine_step_max_pct = {every.max():.4f}")
    print(f"fine_step_min_pct = {every.min():.4f}")
    print(f"carry_excursion_pct = {carry:.4f}")


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, measure.MeasureError, BenchError))
