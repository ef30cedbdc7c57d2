#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/ring.py : ring range, band overlap and fine-bank steps
# ---------------------------------------------------------------------------
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import bias  # noqa: E402
from ardsample import measure, spice  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
CORNER       = "tt"        # standalone default; signoff passes its own header
MAX_STEP     = 3e-12       # 50 points a cycle at the fastest band
NEAR_STEP    = 3.7e-12     # 50 points a cycle at 5.4 GHz, for runs in the bands near 4.0 to 5.0 GHz
OP_GMIN_STEPS= 50          # gmin steps for an operating point that fails at the default
RETRY_STEPS  = [3.7e-12, 3e-12, 2e-12, 1e-12]  # ASAP7 decks can stall at one step and pass at a finer one
EDGE         = 20e-12      # code and control edges
KICK_END     = 0.25e-9     # kick released, ring starting in its differential mode
START        = 1.2e-9      # first code applied after the start-up
BAND_HOLD    = 1.1e-9      # quick pass, each band, down to 2.7 GHz
BAND_SETTLE  = 0.35e-9
END_HOLD     = 2.2e-9      # range ends, down to 1.5 GHz at ss, -40 C
WINDOW       = 0.45e-9     # span pass, each window, two cycles at 4 GHz
REF_PERIOD   = 4e-9
STEP_PERIODS = 1           # reference periods in each step window
REF_SNAP     = 0.1e-9      # a step window opens within this of a measured reference edge
HOLD_PAST    = 0.3e-9      # a code held past its step window, so a ring edge follows the window
SPAN_SETTLE  = 1.3e-9      # span pass, a full-scale fine step or a band change
STEP_SETTLE  = 1.1e-9      # step pass, a one-code step, to about 1 % of the step
JUMP_SETTLE  = 3.7e-9      # step pass, a band change or a jump of 30 codes, whose tail lasts about 4 ns
FIRST_STEP   = 8e-9        # earliest step window, past the ring's start-up tail
STEP_CODES   = (0, 31, 62)  # lower code of each step measured in frequency; the carries come from the DAC currents
CARRY_BEFORE = 2.0e-9      # carry run, time at the old code
CARRY_AFTER  = 6e-9        # carry run, time watched after the step
CARRY_WINDOW = 4           # cycles averaged for each carry frequency point
CARRY_CODES  = (31,)       # the largest carry; the others are in the DAC currents
VI_MID       = 0.35
VI_LOW       = 0.15
VI_HIGH      = 0.55
VP_OFFSET    = 0.05        # vp common mode below vdd
BAND_LOW_GHZ = 4.0
BAND_HIGH_GHZ= 5.0
FINE_SPAN    = 0.06        # about half the fine range, picks the bands whose span is measured
PHASES       = [f"ph{k}" for k in range(8)]
RECORD       = PHASES + ["vr", "vbp", "iring", "iunit", "ihead", "ref"]
MIN_PERIODS  = 4           # periods summed over the eight phases in one window
CODES        = 64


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
Np_unit vbp vbp vdd vdd pmos_lvt nfin=10 l=42n"""

# One fin with its drain on vbp reads the diode's current per fin, one with its drain
# on the ring's vr the header's. Their ratio is the header's share of its diode current.
PROBES = """* header probes
Eunit   unit_drain 0 vbp 0 1
Np_unit_probe unit_drain vbp vdd vdd pmos_lvt nfin=1 l=42n
Ehead   head_drain 0 xvco.vr 0 1
Np_head_probe head_drain vbp vdd vdd pmos_lvt nfin=1 l=42n"""

STATES = {}


def state_key(ctx):
    """Header text with its temperature written one way, netlist and supply. Copies of a
    header made for another temperature then share one settled state."""
    text = Path(ctx.header).read_text()
    text = re.sub(r"^\.temp\s+(\S+)", lambda match: f".temp {float(match.group(1)):g}", text, flags=re.M | re.I)
    return text, str(ctx.netlist), float(ctx.vdd)


def bias_start(ctx):
    """.ic lines of the settled bias block, once for each header and supply."""
    key = state_key(ctx)
    if key not in STATES:
        STATES[key] = bias.settled_state(ctx, "bias_state")
    return "\n".join(STATES[key])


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


def supplies(vdd):
    """Supplies, the reference and the bias block's N select (N = 18)."""
    return f"""* supplies and reference
Vdd     vdd    0 {vdd}
Vss     vss    0 0
Vref    refsrc 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {REF_PERIOD / 2 - EDGE:.6e} {REF_PERIOD:.6e})
Rref    refsrc ref 200
Vnsel2  nsel2  0 0
Vnsel1  nsel1  0 {vdd}
Vnsel0  nsel0  0 0"""


def deck(ctx, coarse, fine, track, vi, stop, output, flat_bias=False, step=None, start="", gmin_steps=None):
    """Bias, ring_vco and its real loads; coarse, fine and vi are lists of (time, value).

    flat_bias replaces the bias block by a fixed I_unit into a diode, for the uncompensated drift.
    start holds .ic lines for the bias block; without them it runs on its start-up resistors.
    gmin_steps, when given, sets the operating point's gmin stepping."""
    vdd = ctx.vdd
    stepping = "" if gmin_steps is None else f" gminsteps={gmin_steps}"
    step = MAX_STEP if step is None else step
    vi_source = pwl(vi[1:], vi[0][1], vdd, scale=False)
    track_source = pwl(track[1:], track[0][1], vdd)
    probes = " ".join(f"v({name})" for name in PHASES) + " v(xvco.vr) v(vbp) i(vring) i(eunit) i(ehead) v(ref)"
    return ctx.include("ring_vco") + f"""
{supplies(vdd)}

{FLAT_BIAS if flat_bias else BIAS}
{start}
{PROBES}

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
{chr(10).join(f"Xbuf{k} ph{k} ph{(k + 4) % 8} phb{k} vdd vss phase_buf" for k in range(8))}
{chr(10).join(f"Cspine{k} phb{k} 0 12f" for k in range(8))}
Xiso    ph0 ph4 vbuf_p vbuf_n vbp vdd vss isobuf
Csam_p  vbuf_p 0 5f
Csam_n  vbuf_n 0 5f
Xdiv    phb0 kick div8 vdd vss tspc_div8
Cdiv    div8 0 2f

.option method=trap rshunt=1e9{stepping}
.tran {step:.3e} {stop:.6e} 0 {step:.3e}
.control
run
wrdata {output} {probes}
.endc
.end
"""


def simulate(ctx, name, largest=MAX_STEP, **kwargs):
    """Run one deck at largest or the next finer step; a time-step failure is retried finer."""
    output = f"{name}.txt"
    steps = [step for step in RETRY_STEPS if step <= largest]
    flat = kwargs.get("flat_bias")
    for step in steps:
        start = bias_start(ctx)
        if flat:
            # the flat deck's operating point does not converge without vbp's start value
            start = "\n".join(line for line in start.splitlines() if line.startswith(".ic v(vbp)="))
        for index, (stepping, lines) in enumerate(op_rescues(start, flat)):
            try:
                spice.run(deck(ctx, output=output, step=step, start=lines, gmin_steps=stepping, **kwargs),
                          ctx.folder, name)
                return measure.read_wrdata(Path(ctx.folder) / output, RECORD)
            except spice.SimulationError as error:
                failure = error
                if not operating_point_failed(ctx.folder, name):
                    break
                print(f"# {name}: operating point failed (attempt {index + 1})", file=sys.stderr)
        if "timestep too small" not in str(failure).lower() or step == steps[-1]:
            raise failure
        print(f"# {name}: time step too small at {step:.1e} s, retried finer", file=sys.stderr)

        # the same corner stalls again in the next deck at this step or a coarser one
        RETRY_STEPS[:] = [finer for finer in RETRY_STEPS if finer < step]


def op_rescues(start, flat=False):
    """(gmin steps, start lines) to try in turn when the initial operating point fails.

    An operating point that fails under the bias block's .ic lines does not depend on the
    step (tt, 125 C), so it is first retried with finer gmin stepping. The flat deck has no
    bias block to hold, so its vbp value may then serve as a mere guess (.nodeset)."""
    rescues = [(None, start), (OP_GMIN_STEPS, start)]
    if flat:
        rescues.append((None, start.replace(".ic v(vbp)=", ".nodeset v(vbp)=")))
    return rescues


def operating_point_failed(folder, name):
    """True when the run's log shows that its initial operating point did not converge."""
    log = Path(folder) / f"{name}.log"
    if not log.exists():
        return False
    return "operating point could not be simulated" in log.read_text().lower()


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
# Frequency over whole reference periods
# ---------------------------------------------------------------------------
def reference_edges(data, vdd):
    """Rising and falling crossings of the bench's reference at half the supply, in time order."""
    edges = np.sort(np.concatenate([measure.crossings(data["time"], data["ref"], 0.5 * vdd, edge)
                                    for edge in ("rise", "fall")]))
    if edges.size < 3:
        raise BenchError(f"{edges.size} reference edges in the record, at least 3 needed")
    return edges


def next_edge(time):
    """First nominal reference edge, rising or falling, at or after time."""
    half = REF_PERIOD / 2
    return float(np.ceil((time - EDGE / 2) / half - 1e-9)) * half + EDGE / 2


def phase_rises(data, level):
    return {name: measure.crossings(data["time"], data[name], level, "rise") for name in PHASES}


def period_frequency(data, references, start, level, periods=STEP_PERIODS, rises=None):
    """Mean frequency over whole reference periods from the reference edge at start.

    references holds both edges of the reference, so a window may open on either, and
    it closes on the same kind of edge. Each phase's cycles are interpolated between its
    rising crossings at both ends, so the window holds exactly the periods asked for and
    the ripple at f_ref averages out."""
    if isinstance(periods, bool) or int(periods) != periods or periods < 1:
        raise BenchError(f"a step window must hold a whole number of reference periods, got {periods!r}")
    periods = int(periods)
    references = np.asarray(references, dtype=float)
    if references.size == 0:
        raise BenchError("no reference edges")
    index = int(np.argmin(np.abs(references - start)))
    if abs(references[index] - start) > REF_SNAP:
        raise BenchError(f"window at {start:.4e} s does not open on a reference edge "
                         f"(nearest {references[index]:.4e} s)")
    if index + 2 * periods >= references.size:
        raise BenchError(f"window of {periods} reference periods from {start:.4e} s runs past the record")
    first, last = references[index], references[index + 2 * periods]

    # a missing or extra reference edge would read a wrong number of periods
    if abs((last - first) / (periods * REF_PERIOD) - 1) > 0.01:
        raise BenchError(f"reference edges {first:.4e} and {last:.4e} s are not {periods} periods apart")

    rises = phase_rises(data, level) if rises is None else rises
    cycles = 0.0
    for name in PHASES:
        edges = rises[name]
        if edges.size < 2 or edges[0] > first or edges[-1] < last:
            raise BenchError(f"{name} does not rise on both sides of [{first:.4e}, {last:.4e}]")
        cycles += float(np.diff(np.interp([first, last], edges, np.arange(edges.size)))[0])
    return cycles / len(PHASES) / (last - first)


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
    return np.array(values[:32]), values[32], values[33], np.array(power), header_ratio(data, *windows[33])


def header_ratio(data, start, stop):
    """Header current per fin against the vbp diode's, over one window that may end with the run."""
    stop = min(stop, data["time"][-1])
    diode = abs(window_mean(data, "iunit", start, stop))
    if not diode > 0:
        raise BenchError("the vbp diode probe carries no current")
    return abs(window_mean(data, "ihead", start, stop)) / diode


def carry_run(ctx, band, old, steps):
    """Step old to old + 1 with track high; excursion beyond the monotonic ramp, in percent."""
    if not np.isfinite(steps[old]):
        raise BenchError(f"fine step at code {old} is not a number: {steps[old]!r}")
    stop = CARRY_BEFORE + CARRY_AFTER
    data = simulate(ctx, f"carry_band{band}_{old}", largest=NEAR_STEP, coarse=[(0.0, band)],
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


def step_plan(bands, in_use, first=START):
    """Windows of the span and step pass in run order, as (band, code, change, start, stop).

    A band in use gets both codes of every step in STEP_CODES, each read over whole reference
    periods from a reference edge. Any other band gets fine 0 and 63 in short windows. Bands
    alternate direction, so a band change keeps the fine code."""
    pairs = sorted({code + offset for code in STEP_CODES for offset in (0, 1)})
    plan, change, last = [], first, None
    for index, band in enumerate(bands):
        whole = band in in_use
        codes = pairs if whole else [0, CODES - 1]
        for code in (codes if index % 2 == 0 else codes[::-1]):
            if last is not None and last[0] == band and abs(last[1] - code) == 1:
                settle = STEP_SETTLE
            else:
                settle = JUMP_SETTLE if whole else SPAN_SETTLE

            # no window falls in the ring's start-up tail
            start = max(change + settle, FIRST_STEP)
            if whole:
                start = next_edge(start)
                stop = start + STEP_PERIODS * REF_PERIOD
            else:
                stop = start + WINDOW
            plan.append((band, code, change, start, stop))
            change = stop + HOLD_PAST if whole else stop
            last = (band, code)
    return plan, plan[-1][4] + HOLD_PAST


def window_mean(data, name, start, stop):
    """Time average of one probe over a window, its ends interpolated."""
    time = data["time"]
    if start < time[0] or stop > time[-1] or not stop > start:
        raise BenchError(f"window [{start:.4e}, {stop:.4e}] lies outside the run or is empty")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, data[name])
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{name} holds NaN or infinite values in [{start:.4e}, {stop:.4e}]")
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def step_pass(ctx, bands, in_use):
    """Spans of the given bands and the steps of the bands in use, one transient, track low."""
    plan, stop = step_plan(bands, in_use)
    coarse, fine = [(0.0, plan[0][0])], [(0.0, plan[0][1])]
    for band, code, change, _, _ in plan[1:]:
        if band != coarse[-1][1]:
            coarse.append((change, band))
        if code != fine[-1][1]:
            fine.append((change, code))
    data = simulate(ctx, "steps", largest=NEAR_STEP, coarse=coarse, fine=fine, track=[(0.0, 0)],
                    vi=[(0.0, VI_MID)], stop=stop)
    level = level_of(data)
    references = reference_edges(data, ctx.vdd)
    rises = phase_rises(data, level)
    windows = {}
    for band, code, _, start, stop in plan:
        if band in in_use:
            value = period_frequency(data, references, start, level, rises=rises)
        else:
            value = window_frequency(data, start, stop, level)
        windows[band, code] = {"f": value}
        windows[band, code].update({name: window_mean(data, name, start, stop) for name in ("vr", "vbp", "iring")})
    return windows


# ---------------------------------------------------------------------------
# Fine DAC currents at every code
# ---------------------------------------------------------------------------
TOLERANCES   = [".option reltol=1e-6 vntol=1e-9 abstol=1e-13 rshunt=1e12", "* default tolerances"]


def dac_deck(ctx, points, tolerance):
    """fine_dac alone, one operating point for each (index, code, vr, vbp), track low; the
    current is the one returned into vr."""
    vdd = ctx.vdd
    lines = []
    for index, code, vr, vbp in points:
        lines += [f"alter vvr = {vr:.7g}", f"alter vvbp = {vbp:.7g}"]
        lines += [f"alter vfine{bit} = {vdd * ((code >> bit) & 1):.6g}" for bit in range(6)]
        lines += ["let current = 0", "op", "let current = i(vvr)", f"echo dacpoint {index} $&current"]
    sources = "\n".join(f"Vfine{bit} fine{bit} 0 0" for bit in range(6))
    return ctx.include() + f"""
* ring levels held at their measured values
Vdac    vdd_dac 0 {vdd}
Vvr     vr  0 {points[0][2]:.7g}
Vvbp    vbp 0 {points[0][3]:.7g}
Vtrack  track 0 0
{sources}

Xfine fine5 fine4 fine3 fine2 fine1 fine0 track vbp vr vdd_dac 0 fine_dac

{tolerance}
.control
{chr(10).join(lines)}
.endc
.end
"""


CURRENT = re.compile(r"^dacpoint (\d+) (\S+)\s*$", re.M)


def parse_currents(log):
    """Current into vr of each point that converged, by point index."""
    values = {}
    for index, value in CURRENT.findall(log):
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"DAC current of point {index} is not a number: {value!r}") from None
        if np.isfinite(number) and number > 0:
            values[int(index)] = number
    return values


def dac_currents(ctx, levels):
    """Output current of every code of each band, at the levels given as {band: (vr, vbp)}.

    An LSB is near 1 % of the summed current, so the default reltol of 1e-3 would leave
    errors of a tenth of a step. A few codes fail to converge at the tighter tolerance,
    and only those are run again at the default one."""
    points = [(index * CODES + code, code, vr[code], vbp[code])
              for index, (vr, vbp) in enumerate(levels.values()) for code in range(CODES)]
    values, loose = {}, 0
    for attempt, tolerance in enumerate(TOLERANCES):
        remaining = [point for point in points if point[0] not in values]
        if not remaining:
            break
        name = f"dac{attempt}"
        try:
            log = spice.run(dac_deck(ctx, remaining, tolerance), ctx.folder, name)
        except spice.SimulationError as error:
            # points that did not converge print no current; a run that printed none failed outright
            log = (Path(ctx.folder) / f"{name}.log").read_text()
            if not parse_currents(log):
                raise error
        found = parse_currents(log)
        values.update(found)
        loose += len(found) if attempt else 0
    missing = [index for index, *_ in points if index not in values]
    if missing:
        raise BenchError(f"DAC operating point did not converge at {len(missing)} codes, first {missing[0]}")
    if loose:
        print(f"# {loose} DAC operating points at the default tolerance")
    currents = np.array([values[index] for index, *_ in points])

    # A tight-tolerance point can land on a false solution that the default tolerance
    # does not reach (tt, -40 C: 255 uA between 287 and 297 uA). Such a point is read
    # again at the default tolerance and judged against its neighbours.
    suspects = [band_index * CODES + code for band_index in range(len(levels))
                for code in outliers(currents[band_index * CODES:(band_index + 1) * CODES])]
    if suspects:
        recheck = [point for point in points if point[0] in suspects]
        found = parse_currents(spice.run(dac_deck(ctx, recheck, TOLERANCES[1]), ctx.folder, "dac_check"))
        for index in suspects:
            if index not in found:
                raise BenchError(f"DAC point {index} gave no current at the default tolerance on its recheck")
            currents[index] = settle_outlier(currents, index, found[index])
        print(f"# {len(suspects)} DAC operating points rechecked at the default tolerance")
    return {band: currents[index * CODES:(index + 1) * CODES] for index, band in enumerate(levels)}


def outliers(band_currents):
    """Inner codes whose current departs from the mean of both neighbours by more than half
    the band's median step, and by no less than either neighbour does."""
    band_currents = np.asarray(band_currents, dtype=float)
    if band_currents.shape != (CODES,) or not np.all(np.isfinite(band_currents)):
        raise BenchError(f"DAC currents must be {CODES} finite values, got shape {band_currents.shape}")
    lsb = float(np.median(np.diff(band_currents)))
    if not lsb > 0:
        raise BenchError(f"DAC currents do not rise over the band (median step {lsb:.3g} A)")
    error = np.zeros(CODES)
    error[1:-1] = np.abs(band_currents[1:-1] - 0.5 * (band_currents[:-2] + band_currents[2:]))

    # an outlier also pulls its neighbours' errors up to half its own
    return [code for code in range(1, CODES - 1)
            if error[code] > 0.5 * lsb and error[code] >= max(error[code - 1], error[code + 1])]


def settle_outlier(currents, index, recheck):
    """Current kept for an outlying point: its own reading when the recheck agrees within a
    tenth of an LSB (a real DAC error, left for the rows to judge), the recheck when that one
    lies within half an LSB of its neighbours, and otherwise a failed bench."""
    first, neighbours = currents[index], 0.5 * (currents[index - 1] + currents[index + 1])
    lsb = 0.5 * (currents[index + 1] - currents[index - 1])
    if not lsb > 0:
        raise BenchError(f"DAC point {index}: its neighbours do not rise")
    if abs(recheck - first) <= 0.1 * lsb:
        return first
    if abs(recheck - neighbours) <= 0.5 * lsb:
        print(f"# DAC point {index}: {1e6 * first:.3f} uA at the tight tolerance, {1e6 * recheck:.3f} uA "
              f"at the default one, which is kept")
        return recheck
    raise BenchError(f"DAC point {index}: {1e6 * first:.3f} and {1e6 * recheck:.3f} uA at the two tolerances, "
                     f"neither in line with its neighbours' {1e6 * neighbours:.3f} uA")


def levels_of(windows, band):
    """vr and vbp of one band at every code, interpolated between the measured codes."""
    codes = sorted(code for key, code in windows if key == band)
    if len(codes) < 2:
        raise BenchError(f"band {band} has {len(codes)} measured codes, at least 2 needed")
    every = np.arange(CODES)
    return tuple(np.interp(every, codes, [windows[band, code][name] for code in codes])
                 for name in ("vr", "vbp"))


# ---------------------------------------------------------------------------
# Fine steps from the measured steps and the DAC currents
# ---------------------------------------------------------------------------
def measured_steps(windows, band):
    """Percent step of each code in STEP_CODES, from the window frequencies."""
    steps = {}
    for code in STEP_CODES:
        if (band, code) not in windows or (band, code + 1) not in windows:
            raise BenchError(f"band {band}: codes {code} and {code + 1} were not both measured")
        steps[code] = 100 * (windows[band, code + 1]["f"] / windows[band, code]["f"] - 1)
    return steps


def fine_steps(measured, currents):
    """Percent step at every code of one band.

    The ring's percent per ampere at each measured step is interpolated over the code and
    multiplied by the DAC current step of each code, so the measured steps come out unchanged."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise BenchError(f"DAC currents must be {CODES} finite values, got shape {currents.shape}")
    delta = np.diff(currents)
    gains = []
    for code in STEP_CODES:
        step = measured.get(code)
        if step is None or not np.isfinite(step):
            raise BenchError(f"measured step at code {code} is missing or not a number: {step!r}")
        if delta[code] <= 0:
            raise BenchError(f"DAC current does not rise from code {code} to {code + 1}")
        gains.append(step / delta[code])
    return np.interp(np.arange(CODES - 1), STEP_CODES, gains) * delta


def exponents(measured, currents, ring_currents):
    """Ring exponent (delta f / f) / (delta I / I) at each measured step, I the ring's supply current."""
    delta = np.diff(np.asarray(currents, dtype=float))
    return [measured[code] / 100 / (delta[code] / ring_currents[code]) for code in STEP_CODES]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else CORNER
    temp = float(sys.argv[2]) if len(sys.argv) > 2 else None
    ctx = spice.context("ring", corner, temp)
    low, high = BAND_LOW_GHZ * 1e9, BAND_HIGH_GHZ * 1e9
    cpu_start = cpu_seconds()

    # quick pass
    centres, f_low, f_high, power, header = band_pass(ctx)
    if np.any(np.diff(centres) >= 0):
        raise BenchError("coarse bands are not monotonic at fine 32")

    # The band nearest each output frequency N x 250 MHz is the one calibration selects.
    # Spans are measured on those and on every pair of neighbours within 4.0 to 5.0 GHz.
    near = [band for band in range(32)
            if centres[band] * (1 + FINE_SPAN) >= low and centres[band] * (1 - FINE_SPAN) <= high]
    if not near:
        raise BenchError("no band reaches 4.0 to 5.0 GHz")
    targets = [n * 0.25e9 for n in range(16, 21)]
    in_use = sorted({int(np.argmin(np.abs(centres - target))) for target in targets})
    pairs = [band for band in near[:-1]
             if band + 1 in near and centres[band + 1] <= high and centres[band] >= low]
    if not pairs:
        raise BenchError("fewer than two bands within 4.0 to 5.0 GHz")
    measured_bands = sorted(set(in_use) | set(pairs) | {band + 1 for band in pairs})
    windows = step_pass(ctx, measured_bands, in_use)
    spans = {band: (windows[band, 0]["f"], windows[band, CODES - 1]["f"]) for band in measured_bands}

    # band overlap within 4.0 to 5.0 GHz
    overlaps = [100 * (spans[band + 1][1] - spans[band][0]) / (centres[band] - centres[band + 1])
                for band in pairs]

    # fine steps: ends and carries in frequency, every code through the DAC currents
    currents = dac_currents(ctx, {band: levels_of(windows, band) for band in in_use})
    steps, measured, exponent = {}, {}, {}
    for band in in_use:
        measured[band] = measured_steps(windows, band)
        steps[band] = fine_steps(measured[band], currents[band])
        exponent[band] = exponents(measured[band], currents[band],
                                   {code: windows[band, code]["iring"] for code in STEP_CODES})
    every = np.concatenate(list(steps.values()))

    # carries with track set, in the band nearest the design centre
    centre_band = int(np.argmin(np.abs(centres - 4.5e9)))
    carry = max(carry_run(ctx, centre_band, old, steps[centre_band]) for old in CARRY_CODES)

    # report
    for band in measured_bands:
        f0, f63 = spans[band]
        tag = " in use" if band in in_use else ""
        print(f"# band {band:2d}: fine 0 {f0 / 1e9:.4f}  fine 32 {centres[band] / 1e9:.4f}  "
              f"fine 63 {f63 / 1e9:.4f} GHz{tag}")
    for band in in_use:
        f0, f63 = spans[band]
        print(f"# band {band:2d}: fine step {steps[band].min():.4f} to {steps[band].max():.4f} %, "
              f"range {100 * (f63 / f0 - 1):.2f} % measured, "
              f"{100 * (np.prod(1 + steps[band] / 100) - 1):.2f} % from the steps")
        print(f"# band {band:2d}: measured steps "
              + "  ".join(f"{code}-{code + 1} {value:.4f}" for code, value in measured[band].items())
              + " %, ring exponent " + " ".join(f"{value:.3f}" for value in exponent[band]))
    print(f"# ring_vco supply power {1e3 * power[centre_band]:.3f} mW in band {centre_band}, fine 32")
    every_exponent = np.concatenate(list(exponent.values()))
    print(f"header_ratio = {header:.4f}")
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.2f}")
    print(f"fine_step_max_pct = {every.max():.4f}")
    print(f"fine_step_min_pct = {every.min():.4f}")
    print(f"carry_excursion_pct = {carry:.4f}")
    print(f"exponent_min = {every_exponent.min():.4f}")
    print(f"exponent_max = {every_exponent.max():.4f}")
    print(f"sim_cpu_s = {cpu_seconds() - cpu_start:.1f}")


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, measure.MeasureError, BenchError))
