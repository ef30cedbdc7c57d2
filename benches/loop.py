#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/loop.py : closed sub-sampling loop from preset codes
# ---------------------------------------------------------------------------
import argparse
import csv
import importlib.util
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import bias as bias_bench  # noqa: E402
from ardsample import measure, spice  # noqa: E402

# ===========================================================================
# Settings
# ===========================================================================
F_REF          = 250e6
N              = 18
NSEL           = (0, 1, 0)          # nsel2 nsel1 nsel0, N - 16
EDGE_PS        = 20
R_SOURCE       = 200
R_LOGIC        = "1k"
KICK_EDGE_PS   = 200                # the time step stalls on a 20 ps kick edge (doc/notes/loop-initial-state.md)

# state chain: bias alone from its averaged operating point, then the whole deck with the ring running
BIAS_CYCLES    = 38                 # stand-in bias from power-up, flat from about 100 ns at tt
BIAS_SETTLE    = 75                 # the switched-capacitor loops ring for 150 to 300 ns from their averaged start
BIAS_STEP_PS   = 5
PRE_PERIODS    = 1                  # ring kicked, every node but the bias block's settles
START_PERIODS  = 2                  # ring released at mid codes for the band reads
HOLD_PERIODS   = 7                  # first part of the held run, then a period at a time
HOLD_EXTEND    = 4
SETTLED_PERIODS = 4                 # vbp's period means over the last of these stay within the floor
VBP_FLOOR_V    = 10e-6              # about 0.02 % of the ring's current
REF_DELAY_NS   = 1.0                # first rising edge of the state runs
CODES_HELD     = (16, 32)
KICK_NS        = 0.3

# every later run starts from the running state
SEARCH_PERIODS = 1                  # whole reference periods read from the first rising edge
SEARCH_NS      = REF_DELAY_NS + SEARCH_PERIODS / F_REF * 1e9 + 0.3
SEARCH_FROM_NS = 0.8                # ring at the new codes' frequency
BAND_NS        = 1.8                # a band read, about four ring cycles
HOLD_READ_PS   = 40                 # held sample read this long after the gate's mid-fall
TRACK_AT_NS    = 5.5                # track step run: one period read each side of the step
TRACK_NS       = 13.3
CLOSE_NS       = 1.0
FIRST_FALL_NS  = (CLOSE_NS + 0.3, CLOSE_NS + 4.3)   # first closed-loop sampling edge
SETTLE_CYCLES  = 10
NUDGE_PS       = 0.5                # reference moved after a closed-loop stall
NUDGES         = 2
CLOSE_NUDGE_NS = 0.1                # closure moved earlier after a stall
CLOSE_EDGE_PS  = 50                 # at 20 ps the time step stalled just after the closure at tt
LOCK_CYCLES    = 20
SPUR_CYCLES    = 20
SETTLE_PS      = 1.0                # least settling band about the final mean
INIT_ERROR_PS  = 25.0
STEPS_A_CYCLE  = [50]
STEPS_BEHAV    = 400                # stand-in ring, see doc/notes/loop-behavioural-timestep.md
STEP_SCALE     = [1.0]              # ring runs
BIAS_SCALE     = [1.0]              # bias run, halved for good after a time step stall
BIAS_RETRIES   = 2

# On the FF cards at -40 C a fast logic edge that falls inside one 4.4 ps step can leave the
# Newton solve with a NaN solution, from which no smaller step recovers, so every core deck
# there runs at 2 ps at most, as the ring bench does at ff (doc/notes/loop-ff-timestep.md).
CORNER_STEP_PS = {"ff": 2.0}
STEP_CAP_PS    = [math.inf]

# At ff the first step after an operating point solved from a saved state gives the same NaN,
# so there every run continues from its saved state with uic.
UIC_CORNERS    = {"ff"}
UIC_ALWAYS     = [False]

FINE_MID       = 32
FINE_STEP      = 0.00175            # nominal fine LSB, relative, first secant guess only

CELLS  = spice.ROOT / "cells"
MODEL  = spice.ROOT / "model" / "behavioural.sp"
PERIOD = 1.0 / F_REF


class BenchError(RuntimeError):
    pass


# ===========================================================================
# Stand-ins
# ===========================================================================
def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def swap_instances(text, stand_ins):
    """Point every instance of a named leaf at its _beh stand-in, dropping its parameters."""
    out = []
    for line in logical_lines(text):
        body, _, comment = line.partition("$")
        tokens = body.split()
        if tokens and tokens[0][0] in "xX":
            nodes = [token for token in tokens[1:] if "=" not in token]
            if nodes and nodes[-1] in stand_ins:
                line = " ".join([tokens[0]] + nodes[:-1] + [nodes[-1] + "_beh"])
        out.append(line)
    return "\n".join(out) + "\n"


def assembly(name, stand_ins, folder):
    """One assembly from cells/, its leaf instances swapped, written to the run folder."""
    source = CELLS / f"{name}.sp"
    if not source.is_file():
        raise BenchError(f"assembly cells/{name}.sp does not exist")
    path = Path(folder) / f"{name}.sp"
    path.write_text(f"* generated by benches/loop.py from cells/{name}.sp\n"
                    + swap_instances(source.read_text(), stand_ins))
    return path


def includes(ctx, stand_ins, assemblies):
    missing = [leaf for leaf in spice.LEAVES
               if leaf not in stand_ins and not (CELLS / f"{leaf}.sp").is_file()]
    if missing and not os.environ.get("SIGNOFF_HEADER"):
        raise BenchError(f"leaves without a cell and without a stand-in: {' '.join(missing)}")
    lines = ["* generated by benches/loop.py", f".include {ctx.header}", f".include {ctx.netlist}"]
    if stand_ins:
        lines.append(f".include {MODEL}")
    lines += [f".include {assembly(name, stand_ins, ctx.folder)}" for name in assemblies]
    return "\n".join(lines) + "\n"


# ===========================================================================
# Deck pieces
# ===========================================================================
def logic_source(node, value):
    """A control input driven through a logic output's resistance.

    A bare source on a net of gates alone leaves a branch current of gate leakage that
    can stall the time step, see doc/notes/frontend-bench-timestep.md."""
    return [f"V{node} {node}_src 0 {value}", f"R{node} {node}_src {node} {R_LOGIC}"]


def level(high):
    return "{vdd}" if high else "0"


def code_levels(coarse, fine):
    """Control nets and whether each is high."""
    levels = {f"coarse{bit}": coarse >> bit & 1 for bit in range(5)}
    levels.update({f"fine{bit}": fine >> bit & 1 for bit in range(6)})
    levels.update({f"nsel{bit}": high for bit, high in zip((2, 1, 0), NSEL)})
    return levels


def code_sources(coarse, fine):
    lines = []
    for node, high in code_levels(coarse, fine).items():
        lines += logic_source(node, level(high))
    return lines


def source_conditions(vdd, levels):
    """Start values of the nets that sources drive. Under uic every node without one
    starts at 0 V, vdd included, so a capacitor returned to vdd would start charged to
    the wrong voltage and kick its node by a supply's worth at the first step."""
    start = {"vdd": vdd, "ref_src": 0.0, "ref_in": 0.0}
    for node, high in levels.items():
        start[node] = start[f"{node}_src"] = vdd if high else 0.0
    return [f".ic v({node})={value:.6g}" for node, value in start.items()]


def step_source(node, high_first, at_ns, edge_ps=EDGE_PS):
    first, second = ("{vdd}", "0") if high_first else ("0", "{vdd}")
    return logic_source(node, f"pwl(0 {first} {at_ns}n {first} {at_ns + edge_ps / 1000}n {second})")


def reference_source(delay_ns):
    width = PERIOD / 2 - EDGE_PS * 1e-12
    return [f"Vref ref_src 0 pulse(0 {{vdd}} {delay_ns:.4f}n {EDGE_PS}p {EDGE_PS}p {width * 1e9:.4f}n "
            f"{PERIOD * 1e9:g}n)",
            f"Rref ref_src ref_in {R_SOURCE}"]


def control(stop_ns, max_step_ps, names, data, start_ns=0.0, state_file=None, uic=True, print_ps=None):
    """Transient from the saved state, writing the named vectors and, if asked, the ASCII
    state of every node over the last print step. With print_ps every vector is kept only
    on that grid, so a long run can keep all its nodes."""
    print_step = max_step_ps / 4 if print_ps is None else print_ps
    lines = [".options method=trap rshunt=1e9" + (" interp" if print_ps else ""),
             f".tran {print_step:.4f}p {stop_ns:.4f}n {start_ns:.4f}n {max_step_ps:.4f}p"
             + (" uic" if uic else ""),
             ".control"]
    if state_file:
        lines.append("set filetype=ascii")
    lines.append("run")
    if names:
        lines.append(f"wrdata {data} {' '.join(names)}")
    if state_file:
        lines.append(f"write {state_file}")
    lines += ["rusage totiter", ".endc", ".end"]
    return lines


def ring_step_ps(f_ring):
    return STEP_SCALE[0] * min(1e12 / (STEPS_A_CYCLE[0] * f_ring), STEP_CAP_PS[0])


# ===========================================================================
# Initial state
# ===========================================================================
BIAS_NETS = {"ref": "xcore.ref", "vbp": "xcore.vbp", "ibias_p": "xcore.ibias_p", "ibias_i": "xcore.ibias_i",
             "gate_p": "xcore.gate_p", "gate_n": "xcore.gate_n"}


def bias_deck(ctx, stand_ins, stop_ns, state_file, start=None, names=(), data=None):
    """The bias block with refbuf, the pumps' bias diodes and the sampling gate drive, from
    power-up, or with start from those .ic lines at a steady supply."""
    bias = "bias_beh" if "bias" in stand_ins else "bias"
    refbuf = "refbuf_beh" if "refbuf" in stand_ins else "refbuf"
    lines = [includes(ctx, stand_ins, [])]
    lines += ["Vsupply vdd 0 {vdd}" if start else "Vsupply vdd 0 pwl(0 0 1n {vdd})"]
    lines += reference_source(REF_DELAY_NS)
    lines += [f"V{net} {net} 0 {level(high)}" for net, high in zip(("nsel2", "nsel1", "nsel0"), NSEL)]

    # The pumps' bias diodes are the block's only DC load. The sampling gate drive runs
    # here too, into the sampler at the buffer's mid level, so its boosted rail settles.
    hbinv = "hbinv_beh" if "hbinv" in stand_ins else "hbinv"
    sspd = "sspd_beh" if "sspd" in stand_ins else "sspd"
    lines += [f"Xrefbuf ref_in ref vdd 0 {refbuf}",
              f"Xbias ref nsel2 nsel1 nsel0 vbp ibias_p ibias_i vdd 0 {bias}",
              "Nn_load_p ibias_p ibias_p 0 0 nmos_lvt nfin=8 l=42n",
              "Nn_load_i ibias_i ibias_i 0 0 nmos_lvt nfin=4 l=42n",
              f"Xhbinv ref gate_p gate_n vdd 0 {hbinv}",
              f"Xsspd vbuf vbuf gate_p gate_n vsam_p vsam_n vdd 0 {sspd}",
              "Vbuf vbuf 0 {vdd/2}"]
    if start:
        lines += start + [f".ic v(xhbinv.vboost)={ctx.vdd + 0.28:.4g}"]
    lines += control(stop_ns, BIAS_STEP_PS * BIAS_SCALE[0], list(names), data,
                     start_ns=0.0 if names else stop_ns - 0.02, state_file=state_file, uic=not start,
                     print_ps=BIAS_PRINT_PS if names else None)
    return "\n".join(lines) + "\n"


BIAS_SAVED = ["v(ref_in)", "v(vbp)"]
BIAS_PRINT_PS = 100


def settling_move(wave, vdd, periods=SETTLED_PERIODS):
    """Largest move of vbp's mean from one whole reference period to the next over the
    last periods of a record."""
    t = wave["time"]
    edges = measure.crossings(t, wave["ref_in"], 0.5 * vdd, "rise")
    if edges.size < periods + 1:
        raise measure.MeasureError(f"{edges.size} rising reference edges, {periods + 1} needed")
    means = period_means(t, wave["vbp"], edges[-(periods + 1):])
    return float(np.max(np.abs(np.diff(means))))


def bias_state(ctx, stand_ins):
    """The bias block alone, settled, mapped onto the core's node names. The switched-capacitor
    block starts from the operating point of its averaged copy (benches/bias.py), since from
    power-up it needs 150 to 200 ns; a stand-in bias still starts from power-up."""
    figures = {}
    if "bias" in stand_ins:
        stop_ns = BIAS_CYCLES * PERIOD * 1e9
        simulate(lambda: bias_deck(ctx, stand_ins, stop_ns, "bias_state.raw"), ctx.folder, "bias_state",
                 BIAS_SCALE, BIAS_RETRIES, 0.5)
    else:
        start = bias_bench.averaged_start(ctx, "bias_op")
        stop_ns = BIAS_SETTLE * PERIOD * 1e9
        simulate(lambda: bias_deck(ctx, stand_ins, stop_ns, "bias_state.raw", start, BIAS_SAVED, "bias_state.txt"),
                 ctx.folder, "bias_state", BIAS_SCALE, BIAS_RETRIES, 0.5)
        wave = measure.read_wrdata(Path(ctx.folder) / "bias_state.txt", ["ref_in", "vbp"])
        move = settling_move(wave, ctx.vdd)
        figures["bias_move_uv"] = move * 1e6
        if move > VBP_FLOOR_V:
            raise BenchError(f"bias run: vbp still moves {move * 1e6:.1f} uV a period at its end")
    state = spice.read_last_point(Path(ctx.folder) / "bias_state.raw")
    mapped = {}
    for name, value in state.items():
        block = name.split(".")[0]
        if block in ("xbias", "xhbinv") and block[1:] not in stand_ins:
            mapped["xcore." + name] = value
        elif name in BIAS_NETS:
            mapped[BIAS_NETS[name]] = value
    if "xcore.vbp" not in mapped:
        raise BenchError("bias run: vbp missing from the saved state")
    return mapped, figures


def defaults(vdd):
    """Levels of the slow nodes the bias run does not hold: Ci at its preset, the
    proportional filter precharged, the boosted rail near its clamp."""
    return {"xcore.iout": vdd / 2, "xcore.vi": vdd / 2,
            "xcore.vcp_p": vdd, "xcore.vcp_n": vdd, "xcore.vp_p": vdd, "xcore.vp_n": vdd,
            "xcore.xhbinv.vboost": vdd + 0.28}


def core_deck(ctx, stand_ins, coarse, fine, state, stop_ns, names, data, f_ring,
              ref_delay_ns=REF_DELAY_NS, kick_ns=None, close_ns=None, track_ns=None, state_file=None,
              start_ns=0.0, uic=True, print_ps=None, save_all=False, close_track=True):
    """The whole deck from a saved state. With kick_ns the ring is held until then, else it
    runs from the state. At close_ns track and loop_en rise and vi_preset falls together, as
    the logic closes the loop; close None keeps the loop open, and track_ns raises track
    alone."""
    taps = " ".join(f"tap{lane}_ph{k}" for lane in range(1, 5) for k in range(8))
    coarse_nets = " ".join(f"coarse{bit}" for bit in range(4, -1, -1))
    fine_nets = " ".join(f"fine{bit}" for bit in range(5, -1, -1))
    lines = [includes(ctx, stand_ins, ["ring_vco", "spine", "ardsample_core"])]
    uic = uic or UIC_ALWAYS[0]

    lines += ["Vsupply vdd 0 {vdd}"] + reference_source(ref_delay_ns)
    lines += code_sources(coarse, fine)
    if kick_ns is None:
        lines += logic_source("kick", "0")
    else:
        lines += step_source("kick", True, kick_ns, KICK_EDGE_PS)

    # closure, all three in one logic clock
    if close_ns is None:
        lines += logic_source("vi_preset", "{vdd}") + logic_source("loop_en", "0")
        lines += logic_source("track", "0") if track_ns is None else step_source("track", False, track_ns)
    else:
        lines += (step_source("vi_preset", True, close_ns, CLOSE_EDGE_PS)
                  + step_source("loop_en", False, close_ns, CLOSE_EDGE_PS))
        lines += step_source("track", False, close_ns) if close_track else logic_source("track", "0")
    lines += [f"Xcore vdd 0 ref_in {coarse_nets} {fine_nets} track nsel2 nsel1 nsel0 kick loop_en "
              f"vi_preset div8 vi_hi vi_lo ph_err {taps} ardsample_core"]
    levels = code_levels(coarse, fine)
    levels.update({"kick": int(kick_ns is not None), "vi_preset": 1, "loop_en": 0, "track": 0})
    if uic:
        lines += source_conditions(ctx.vdd, levels)
    lines += spice.initial_conditions(state, "xcore.")
    if names and not save_all:
        lines.append(".save " + " ".join(names))
    lines += control(stop_ns, ring_step_ps(f_ring), names, data, start_ns=start_ns, state_file=state_file,
                     uic=uic, print_ps=print_ps)
    return "\n".join(lines) + "\n"


HELD_SAVED = ["v(ref_in)", "v(xcore.vbp)"]
HELD_NAMES = ["ref_in", "vbp"]
HELD_PRINT_PS = 100


def held_run(ctx, stand_ins, state, periods, name, kick_ns=None, uic=False, codes=CODES_HELD):
    stop_ns = periods * PERIOD * 1e9
    coarse, fine = codes
    simulate(lambda: core_deck(ctx, stand_ins, coarse, fine, state, stop_ns, HELD_SAVED, f"{name}.txt",
                               N * F_REF, kick_ns=kick_ns, state_file=f"{name}.raw",
                               uic=uic, print_ps=HELD_PRINT_PS, save_all=True),
             ctx.folder, name)
    held = spice.read_last_point(Path(ctx.folder) / f"{name}.raw")
    wave = measure.read_wrdata(Path(ctx.folder) / f"{name}.txt", HELD_NAMES)
    return {key: value for key, value in held.items() if key.startswith("xcore.")}, wave


def period_means(t, v, edges):
    """Mean of v over each whole period between consecutive edges."""
    means = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (t >= first) & (t <= last)
        if np.count_nonzero(inside) < 3:
            raise measure.MeasureError(f"fewer than 3 points between {first:.4g} and {last:.4g} s")
        tt, vv = t[inside], v[inside]
        means.append(float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt))) / (tt[-1] - tt[0]))
    return np.array(means)


def ring_start(ctx, stand_ins, bias):
    """The whole deck from the settled bias, the ring kicked at mid codes and left running
    for START_PERIODS, long enough for the band reads."""
    state = dict(defaults(ctx.vdd))
    state.update(bias)

    # The ring stays kicked while the rest of the deck finds its level under uic. That start
    # knocks the bias block's filtered gates through the devices' internal nodes, and its
    # loops take over 100 ns to recover, so its own settled state is put back afterwards.
    state, _ = held_run(ctx, stand_ins, state, PRE_PERIODS, "held_pre", kick_ns=PRE_PERIODS * PERIOD * 1e9 + 1,
                        uic=True)
    state.update(bias)

    state, _ = held_run(ctx, stand_ins, state, START_PERIODS, "ring_start", kick_ns=KICK_NS)
    return state


def held_state(ctx, stand_ins, state, codes):
    """The running ring held at the band's codes until vbp's period means have stopped
    moving. After a band change the ring's frequency relaxes by about 0.02 % over some
    20 ns, which the fine reads and the closed loop must not see."""
    state, wave = held_run(ctx, stand_ins, state, HOLD_PERIODS, "held_state", codes=codes)
    joined = {key: [wave[key]] for key in ("time", "ref_in", "vbp")}
    elapsed = HOLD_PERIODS
    for extension in range(1, HOLD_EXTEND + 2):
        move = settling_move({key: np.concatenate(parts) for key, parts in joined.items()}, ctx.vdd)
        if move <= VBP_FLOOR_V:
            return state, {"vbp_move_uv": move * 1e6, "hold_ns": elapsed * PERIOD * 1e9}
        if extension > HOLD_EXTEND:
            break
        state, wave = held_run(ctx, stand_ins, state, 1, f"held_state{extension}", codes=codes)

        # the first point repeats the last one of the part before
        joined["time"].append(wave["time"][1:] + elapsed * PERIOD)
        joined["ref_in"].append(wave["ref_in"][1:])
        joined["vbp"].append(wave["vbp"][1:])
        elapsed += 1
    raise BenchError(f"vbp still moves {move * 1e6:.1f} uV a period after {elapsed} held periods")


def simulate(build, folder, name, scale=STEP_SCALE, retries=2, factor=0.95):
    """Run a deck built by build(). After a time step stall, a run with retries left is
    repeated with its maximum step scaled by factor, which that kind of run keeps from
    then on (doc/notes/loop-initial-state.md)."""
    for attempt in range(retries + 1):
        try:
            return spice.run(build(), folder, name)
        except spice.SimulationError as failure:
            if "timestep too small" not in str(failure).lower() or attempt == retries:
                raise
            scale[0] *= factor
            log = Path(folder) / f"{name}.log"
            if log.is_file():
                log.replace(log.with_name(f"{name}.stalled{attempt}.log"))
            print(f"note: {name} stalled ({failure}), maximum step scaled to {scale[0]:g}", file=sys.stderr)


# ===========================================================================
# Band search
# ===========================================================================
SEARCH_SAVED = ["v(ref_in)", "v(xcore.phb0)", "v(xcore.vsam_p)", "v(xcore.vsam_n)", "v(xcore.gate_p)"]
SEARCH_NAMES = ["ref_in", "phb0", "vsam_p", "vsam_n", "gate_p"]


def ring_phase(crossings, at):
    """Cycles of a wave at the times at, interpolated between its rising crossings."""
    crossings = np.asarray(crossings, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if crossings.size < 2 or at.min() < crossings[0] or at.max() > crossings[-1]:
        raise measure.MeasureError("the rising crossings do not span the reference edges")
    return np.interp(at, crossings, np.arange(crossings.size, dtype=float))


def period_frequency(t, v, level, ref, periods=SEARCH_PERIODS):
    """Frequency over whole reference periods, from the first rising reference edge."""
    edges = measure.crossings(t, ref, level, "rise")
    if edges.size < periods + 1:
        raise measure.MeasureError(f"{edges.size} rising reference edges, {periods + 1} needed")
    first, last = edges[0], edges[periods]
    cycles = np.diff(ring_phase(measure.crossings(t, v, level, "rise"), [first, last]))[0]
    return cycles / (last - first)


def search_run(ctx, stand_ins, state, coarse, fine, cache, whole=True):
    """Free-running ring at one code pair, whole deck, loop open. A band read is shorter than a
    reference period and off by up to 0.1 %, which is enough to choose the band."""
    key = (coarse, fine, whole)
    if key in cache:
        return cache[key]
    name = f"search_c{coarse}_f{fine}" + ("" if whole else "_band")
    stop_ns = SEARCH_NS if whole else BAND_NS
    simulate(lambda: core_deck(ctx, stand_ins, coarse, fine, state, stop_ns, SEARCH_SAVED, f"{name}.txt",
                               N * F_REF, uic=False), ctx.folder, name)
    wave = measure.read_wrdata(Path(ctx.folder) / f"{name}.txt", SEARCH_NAMES)
    if whole:
        value = period_frequency(wave["time"], wave["phb0"], 0.5 * ctx.vdd, wave["ref_in"])
    else:
        value = measure.frequency(wave["time"], wave["phb0"], 0.5 * ctx.vdd, SEARCH_FROM_NS * 1e-9,
                                  wave["time"][-1])
    cache[key] = (value, wave)
    return value, wave


def band_code(ctx, stand_ins, state, cache):
    """Coarse by binary search at mid fine on band reads, and a first fine code from the
    nominal step."""
    target = N * F_REF

    def frequency(coarse):
        return search_run(ctx, stand_ins, state, coarse, FINE_MID, cache, False)[0]

    coarse = 0
    for bit in range(4, -1, -1):
        trial = coarse | (1 << bit)
        if frequency(trial) >= target:
            coarse = trial

    # below the target even at coarse 0, the fine bank is left to make up what it can
    if frequency(coarse) >= target and coarse < 31 and \
            abs(frequency(coarse + 1) - target) < abs(frequency(coarse) - target):
        coarse += 1
    measured = frequency(coarse)
    return coarse, min(63, max(0, round(FINE_MID + (target - measured) / (FINE_STEP * measured))))


def fine_code(ctx, stand_ins, state, coarse, first, cache):
    """Fine by secant steps on whole reads from the held state at first, until one lands
    within half a step; a higher code raises the frequency."""
    target = N * F_REF
    fine = first
    measured = search_run(ctx, stand_ins, state, coarse, fine, cache)[0]
    slope = FINE_STEP * measured
    for _ in range(2):
        if abs(measured - target) < 0.5 * slope:
            break
        guess = min(63, max(0, round(fine + (target - measured) / slope)))
        if guess == fine:
            break
        value = search_run(ctx, stand_ins, state, coarse, guess, cache)[0]
        slope = (value - measured) / (guess - fine)
        if slope <= 0:
            raise BenchError(f"fine bank does not raise the frequency at coarse {coarse}")
        fine, measured = guess, value
    tried = {code: entry[0] for (band, code, whole), entry in cache.items() if band == coarse and whole}
    fine = min(tried, key=lambda code: abs(tried[code] - target))
    return fine, tried[fine], cache[(coarse, fine, True)][1]


# ===========================================================================
# Closure timing
# ===========================================================================
def gate_delay(ctx, wave):
    """Sampling gate's falling edge after ref_in's, at the last reference fall of a record."""
    t = wave["time"]
    gate = wave["gate_p"]
    late = t > t[-1] - PERIOD
    ref_falls = measure.crossings(t, wave["ref_in"], 0.5 * ctx.vdd, "fall")
    gate_falls = measure.crossings(t, gate, 0.5 * (gate[late].max() + gate[late].min()), "fall")
    if ref_falls.size == 0 or gate_falls.size == 0:
        raise BenchError("no falling edge of ref_in or of the sampling gate")
    following = gate_falls[gate_falls > ref_falls[-1]]
    if following.size == 0:
        raise BenchError("the sampling gate does not fall after ref_in")
    return following[0] - ref_falls[-1]


def hold_timing(wave, vdd):
    """Ring timing at the sampler's hold node, open loop, from the first sample of a record:
    one rising zero crossing of vsam_p - vsam_n while the gate tracks, the ring period, and how
    long after the instant at which the switch opens the gate's falling edge crosses its mid
    level, with the held value as a fraction of the tracked swing. The held value is found again
    on the tracked wave of the cycle before, and a value near the swing's peak leaves the
    instant poorly defined."""
    t = wave["time"]
    gate = wave["gate_p"]
    diff = wave["vsam_p"] - wave["vsam_n"]
    after = t > SEARCH_FROM_NS * 1e-9
    middle = 0.5 * (gate[after].max() + gate[after].min())
    falls = measure.crossings(t[after], gate[after], middle, "fall")
    rises = measure.crossings(t[after], gate[after], middle, "rise")
    if falls.size == 0 or rises.size == 0 or rises[0] >= falls[0]:
        raise BenchError("open-loop run: no whole tracking window of the sampling gate")
    fall = falls[0]
    tracking = (t > rises[0] + 0.1e-9) & (t < fall - 0.1e-9)
    crossing = measure.crossings(t[tracking], diff[tracking], 0.0, "rise")
    if crossing.size < 4:
        raise BenchError(f"open-loop run: {crossing.size} rising crossings of vsam_p - vsam_n while "
                         "tracking, the ring is not running")
    period = (crossing[-1] - crossing[0]) / (crossing.size - 1)

    # the held value on the last tracked cycles, both sides, the instant nearest the gate's fall
    held = float(np.interp(fall + HOLD_READ_PS * 1e-12, t, diff))
    cycle = (t >= crossing[-2] - period / 4) & (t <= crossing[-1] + period / 4)
    candidates = np.concatenate([measure.crossings(t[cycle], diff[cycle], held, edge)
                                 for edge in ("rise", "fall")])
    if candidates.size == 0:
        # beyond the tracked peak, which then stands for the instant
        peak = np.argmax(diff[cycle]) if held > 0 else np.argmin(diff[cycle])
        candidates = t[cycle][peak:peak + 1]
    phases = candidates - crossing[-1]
    instants = crossing[-1] + phases + np.round((fall - crossing[-1] - phases) / period) * period
    instant = instants[np.argmin(np.abs(fall - instants))]
    swing = 0.5 * (diff[cycle].max() - diff[cycle].min())
    return crossing[-1], period, fall - instant, abs(held) / swing


def sampler_opening(waves, vdd):
    """Gate's mid-level fall after the switch opens, from the open-loop run whose held value
    lies nearest the middle of its swing."""
    timings = [hold_timing(wave, vdd) for wave in waves]
    return min(timings, key=lambda timing: timing[3])[2]


def reference_delay(anchor, period, gate_delay):
    """The reference delay that puts the first closed-loop sample INIT_ERROR_PS after a
    rising zero crossing at the hold node, anchor being one such crossing moved on by the
    time from the switch's opening to the gate's mid-level fall.

    The sample is taken on the ring cycle that needs the least move of the reference from the
    state runs' own phase, at most half a ring period. The bias block's switched capacitors
    take a larger jump of the reference phase as a kick, and their loops ring for about 100 ns."""
    first, last = (bound * 1e-9 for bound in FIRST_FALL_NS)

    # pulse() falls EDGE_PS + width after its delay, mid-edge is half an edge later
    fall_offset = PERIOD / 2 + 0.5 * EDGE_PS * 1e-12
    nominal = REF_DELAY_NS * 1e-9 + fall_offset
    nominal += math.ceil((first - nominal) / PERIOD) * PERIOD
    if nominal >= last:
        raise BenchError("no reference fall of the state runs lies in the closing window")

    sample = anchor + INIT_ERROR_PS * 1e-12
    sample += round((nominal + gate_delay - sample) / period) * period
    fall = sample - gate_delay
    if not first <= fall < last:
        raise BenchError("no sampling edge fits the closing window")
    return REF_DELAY_NS + (fall - nominal) * 1e9


# ===========================================================================
# Closed loop
# ===========================================================================
SAVED = ["v(ref_in)", "v(tap1_ph0)", "i(vsupply)", "v(xcore.vp_p)", "v(xcore.vp_n)", "v(xcore.vi)",
         "v(xcore.vcp_p)", "v(xcore.vcp_n)"]
NAMES = ["ref_in", "tap1_ph0", "isupply", "vp_p", "vp_n", "vi", "vcp_p", "vcp_n"]


def run_cycles():
    """Reference cycles after closure: settling allowance and the spur window."""
    return SETTLE_CYCLES + SPUR_CYCLES


def closed_loop(ctx, stand_ins, state, coarse, fine, ref_delay_ns, f_ring, name="loop", stop_ns=None, track=True):
    """The loop closed at CLOSE_NS, returning the record, the repeats and the closure instant.

    A closed-loop stall at a reference edge recurs at the same edge with a smaller step, and one
    just after the closure edges recurs whatever the reference does. A stalled run is therefore
    repeated with the whole reference moved by NUDGE_PS, which moves the aimed first sample by
    as much, and the closure CLOSE_NUDGE_NS earlier."""
    for attempt in range(NUDGES + 1):
        delay = ref_delay_ns + attempt * NUDGE_PS / 1000
        close_ns = CLOSE_NS - attempt * CLOSE_NUDGE_NS
        stop = stop_ns
        if stop is None:
            # the record ends a few ring cycles after the last counted reference edge
            period_ns = PERIOD * 1e9
            first = delay + 0.5 * EDGE_PS / 1000
            first += math.ceil((close_ns - first) / period_ns) * period_ns
            stop = first + run_cycles() * period_ns + 0.3
        try:
            simulate(lambda: core_deck(ctx, stand_ins, coarse, fine, state, stop, SAVED, f"{name}.txt", f_ring,
                                       ref_delay_ns=delay, close_ns=close_ns, uic=False, close_track=track),
                     ctx.folder, name, retries=0)
            return measure.read_wrdata(Path(ctx.folder) / f"{name}.txt", NAMES), attempt, close_ns * 1e-9
        except spice.SimulationError as failure:
            if "timestep too small" not in str(failure).lower() or attempt == NUDGES:
                raise
            log = Path(ctx.folder) / f"{name}.log"
            if log.is_file():
                log.replace(log.with_name(f"{name}.stalled{attempt}.log"))
            print(f"note: {name} stalled ({failure}), reference moved by {NUDGE_PS:g} ps and closure by "
                  f"-{CLOSE_NUDGE_NS * 1e3:g} ps", file=sys.stderr)


def release_step(wave, vdd, close_s):
    """vi's move from closure to the first reference fall after it, where the first pump pulse
    starts (pul is the reference's low half), so the preset switches' charge alone."""
    t = wave["time"]
    if t[0] > close_s or t[-1] < close_s:
        raise BenchError("the closed-loop record does not hold the closure")
    falls = measure.crossings(t, wave["ref_in"], 0.5 * vdd, "fall")
    falls = falls[falls > close_s]
    if falls.size == 0:
        raise BenchError("no reference fall after closure in the closed-loop record")
    return float(np.interp(falls[0], t, wave["vi"]) - np.interp(close_s, t, wave["vi"]))


def track_step(ctx, stand_ins, state, coarse, fine, f_ring):
    """The ring's relative step when track alone rises, loop open, from whole reference periods
    on each side, and the fine DAC's filtered gate over the same periods."""
    names = ["v(ref_in)", "v(xcore.phb0)", "v(xcore.xvco.xfine.gate)", "v(xcore.xvco.xfine.sum)"]
    simulate(lambda: core_deck(ctx, stand_ins, coarse, fine, state, TRACK_NS, names, "track.txt", f_ring,
                               track_ns=TRACK_AT_NS, uic=False), ctx.folder, "track")
    wave = measure.read_wrdata(Path(ctx.folder) / "track.txt", ["ref_in", "phb0", "gate", "sum"])
    t = wave["time"]
    edges = measure.crossings(t, wave["ref_in"], 0.5 * ctx.vdd, "rise")
    before = edges[edges < TRACK_AT_NS * 1e-9]
    after = edges[edges > TRACK_AT_NS * 1e-9 + 0.5e-9]
    if before.size < 2 or after.size < 2:
        raise BenchError("track step run: no whole reference period on each side of the step")
    ring = measure.crossings(t, wave["phb0"], 0.5 * ctx.vdd, "rise")
    spans = [(before[-2], before[-1]), (after[0], after[1])]
    f_before, f_after = (np.diff(ring_phase(ring, span))[0] / (span[1] - span[0]) for span in spans)
    gates = [period_means(t, wave["gate"] - wave["sum"], np.array(span))[0] for span in spans]
    return {"track_step_pct": (f_after / f_before - 1) * 100, "track_gate_step_mv": (gates[1] - gates[0]) * 1e3}


def settled_index(error, tolerance=SETTLE_PS):
    """First index from which every error stays within tolerance."""
    error = np.asarray(error, dtype=float)
    if error.size == 0:
        raise measure.MeasureError("no sampled phase error to settle")
    outside = np.flatnonzero(np.abs(error) > tolerance)
    return int(outside[-1]) + 1 if outside.size else 0


def figures(wave, vdd, close_s, n=N, lock_cycles=LOCK_CYCLES, spur_cycles=SPUR_CYCLES):
    """Lock, settling, spur and power of a closed-loop record.

    The lock window ends at the record's last reference edge, so a ring that stops early
    gives a wrong count. Spur and power are measured only when the loop is locked, over
    the cycles after settling, which must number at least spur_cycles."""
    t = wave["time"]
    threshold = 0.5 * vdd
    ref_edges = measure.crossings(t, wave["ref_in"], threshold, "rise")
    out_edges = measure.crossings(t, wave["tap1_ph0"], threshold, "rise")
    closed = ref_edges[ref_edges > close_s]
    if closed.size < lock_cycles + 1:
        raise measure.MeasureError(f"{closed.size} reference edges after closure, "
                                   f"{lock_cycles + 1} needed")
    values = {"closed_cycles": closed.size - 1}

    # lock over the last cycles of the record. A locked output edge sits at a fixed offset
    # from the reference edge, often within picoseconds of it, so counting between the
    # reference edges themselves miscounts by one as the edge drifts across. The count
    # window is moved by the offset of the first output edge after the window's first
    # reference edge, less half an output period, so that its ends fall midway between
    # the output edges of a locked loop; it still ends within half an output period of
    # the record's last reference edge.
    span = closed[-(lock_cycles + 1):]
    half = 0.5 * (span[-1] - span[0]) / (lock_cycles * n)
    after = out_edges[out_edges >= span[0]]
    shift = (after[0] - span[0] - half) if after.size else 0.0
    count = int(np.count_nonzero((out_edges >= span[0] + shift) & (out_edges < span[-1] + shift)))
    values["lock_count"] = count
    locked = count == lock_cycles * n and out_edges.size >= 2 and out_edges[-1] > span[-1] + shift
    try:
        phase = measure.sampled_phase(closed, out_edges)
    except measure.MeasureError:
        phase = np.zeros(0)
    if not locked or phase.size != closed.size:
        # the trace of an unlocked loop still shows how it beat, against its last sample
        values["lock_error_ps"] = 999.0
        trace = (phase - phase[-1]) * 1e12 if phase.size >= 2 else None
        return values, False, trace
    final = phase[-(lock_cycles + 1):]
    values["lock_error_ps"] = float(np.max(np.abs(final - final.mean()))) * 1e12
    error = (phase - final.mean()) * 1e12
    values["init_error_ps"] = float(error[0])

    # settled once the error stays inside its final wander, at least SETTLE_PS, then spur
    # and power from there to the last edge
    settle = settled_index(error, max(SETTLE_PS, values["lock_error_ps"] * (1 + 1e-9)))
    values["settle_cycles"] = settle
    if closed.size - 1 - settle < spur_cycles:
        return values, False, error
    start, stop = closed[settle], closed[-1]
    spur, carrier = measure.spur_dbc(t, wave["tap1_ph0"], F_REF, start, stop)
    values["spur_dbc"] = spur
    values["carrier_ghz"] = carrier / 1e9
    values["power_mw"] = measure.average_power(t, wave["isupply"], vdd, start, stop) * 1e3
    values["f_out_ghz"] = measure.frequency(t, wave["tap1_ph0"], threshold, start, stop) / 1e9
    values["spur_window_cycles"] = closed.size - 1 - settle
    return values, True, error


def write_trace(folder, wave, close_s, error, vdd):
    """Sampled phase error and vi at each closed-loop reference edge."""
    t = wave["time"]
    ref_edges = measure.crossings(t, wave["ref_in"], 0.5 * vdd, "rise")
    closed = ref_edges[ref_edges > close_s]
    path = Path(folder) / "lock.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# generated by benches/loop.py"])
        writer.writerow(["time_ns", "phase_error_ps", "vi_v"])
        for index, edge in enumerate(closed[:len(error)]):
            vi = float(np.interp(edge, t, wave["vi"]))
            writer.writerow([f"{edge * 1e9:.4f}", f"{error[index]:.4f}", f"{vi:.5f}"])
    return path


# ===========================================================================
# Model agreement
# ===========================================================================
def model_module(name):
    """A module of the model package, loaded by its path, since benches/model.py shares
    the package's name."""
    key = f"model.{name}"
    if key not in sys.modules:
        spec = importlib.util.spec_from_file_location(key, spice.ROOT / "model" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules[key] = module
        spec.loader.exec_module(module)
    return sys.modules[key]


def model_gains(ctx, band):
    """The loop model's gains at N, from the model bench's block runs at this corner,
    temperature and band."""
    block_gains = model_module("gains")
    found = block_gains.measure_set(ctx, float(ctx.temp), {N: band}, (N,), tag="model_gains")
    return block_gains.gains_at(found["common"], N, found["kdet"][N], found["fraction_p"][N])


def model_error(model, transistor):
    """rms difference of two sampled phase-step responses, in percent of the transistor
    loop's first error."""
    model, transistor = np.asarray(model, float), np.asarray(transistor, float)
    if model.shape != transistor.shape or transistor.ndim != 1 or transistor.size < 2:
        raise measure.MeasureError("model and transistor responses differ in length or are too short")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise measure.MeasureError("a phase-step response is not finite")
    if transistor[0] == 0:
        raise measure.MeasureError("the transistor loop starts with no phase error")
    return float(np.sqrt(np.mean((model - transistor) ** 2)) / abs(transistor[0]) * 100)


def matched_response(step, drift, first, window=LOCK_CYCLES + 1):
    """The model's response as the transistor trace is given: against the mean of its last
    window samples, with the step scaled so that it starts at the transistor's first error.

    step is the response to a unit phase step and drift the response to the frequency
    residue alone; both are linear, so the scale follows in one division."""
    step, drift = np.asarray(step, float), np.asarray(drift, float)
    if step.shape != drift.shape or step.size <= window:
        raise measure.MeasureError(f"model responses need more than {window} samples of one length")
    step = step - step[-window:].mean()
    drift = drift - drift[-window:].mean()
    if step[0] == 0:
        raise measure.MeasureError("the model's step response does not move")
    return (first - drift[0]) / step[0] * step + drift


def model_agreement(ctx, band, error_ps, residue):
    """The model's answer to the transistor loop's start, against the transistor loop's
    sampled error: the same first error and the ring's free-running frequency error."""
    gains = model_gains(ctx, band)
    loop_model = model_module("loop_model")
    cycles = len(error_ps)
    model = matched_response(loop_model.phase_response(gains, 1e-12, 0.0, cycles) * 1e12,
                             loop_model.phase_response(gains, 0.0, residue, cycles) * 1e12, error_ps[0])
    last = model[-(LOCK_CYCLES + 1):]
    return {"model_error_pct": model_error(model, error_ps),
            "model_lock_error_ps": float(np.max(np.abs(last - last.mean())))}


# ===========================================================================
# Main
# ===========================================================================
def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parse_stand_ins(text):
    if not text:
        return set()
    if text == "all":
        return set(spice.LEAVES)
    names = {name.strip() for name in text.split(",") if name.strip()}
    unknown = names - set(spice.LEAVES)
    if unknown:
        raise BenchError(f"no such leaf: {' '.join(sorted(unknown))}")
    return names


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--stand-in", default="", help="leaves to replace by their _beh stand-ins, or all")
    parser.add_argument("--track-step", action="store_true",
                        help="after the band search, step track alone instead of closing the loop")
    # Raising track steps the ring by +0.135 % through the fine DAC's bypass, four times what
    # the proportional path holds, so track stays low at closure until that step is mended
    # (doc/notes/loop-closure.md).
    parser.add_argument("--track-at-closure", action="store_true",
                        help="raise track with loop_en at closure, as the logic does")
    args = parser.parse_args()

    values = {}
    try:
        stand_ins = parse_stand_ins(args.stand_in)
        if stand_ins and os.environ.get("SIGNOFF_HEADER"):
            raise BenchError("stand-ins are never used under signoff")
        tag = "loop_beh" if stand_ins == set(spice.LEAVES) else "loop_mix" if stand_ins else "loop"
        if "ring_stage" in stand_ins:
            STEPS_A_CYCLE[:] = [STEPS_BEHAV]
        ctx = spice.context(tag, corner=args.corner)
        STEP_CAP_PS[0] = CORNER_STEP_PS.get(ctx.corner, math.inf)
        UIC_ALWAYS[0] = ctx.corner in UIC_CORNERS
        start = cpu_seconds()

        bias, found = bias_state(ctx, stand_ins)
        values.update(found)
        values["bias_cpu_s"] = cpu_seconds() - start
        cache = {}
        state = ring_start(ctx, stand_ins, bias)
        coarse, first = band_code(ctx, stand_ins, state, cache)
        values["band_cpu_s"] = cpu_seconds() - start - values["bias_cpu_s"]
        state, held = held_state(ctx, stand_ins, state, (coarse, first))
        values.update(held)
        values["held_cpu_s"] = cpu_seconds() - start - values["bias_cpu_s"] - values["band_cpu_s"]
        fine, f_free, wave = fine_code(ctx, stand_ins, state, coarse, first, cache)
        values["fine_cpu_s"] = cpu_seconds() - start - sum(values[key] for key in
                                                           ("bias_cpu_s", "band_cpu_s", "held_cpu_s"))
        gate = gate_delay(ctx, wave)
        anchor, period, _, _ = hold_timing(wave, ctx.vdd)
        opening = sampler_opening([entry[1] for key, entry in cache.items() if key[2]], ctx.vdd)
        delay = reference_delay(anchor + opening, period, gate)
        values.update({"coarse_code": coarse, "fine_code": fine, "f_free_ghz": f_free / 1e9,
                       "f_free_error_pct": (f_free / (N * F_REF) - 1) * 100, "search_runs": len(cache),
                       "gate_delay_ps": gate * 1e12, "gate_after_opening_ps": opening * 1e12})

        if args.track_step:
            values.update(track_step(ctx, stand_ins, state, coarse, fine, f_free))
            values["sim_cpu_s"] = cpu_seconds() - start
            report(values)
            return 0

        # vi at its preset and vp at the filter's own precharge, both from the held state
        before = cpu_seconds()
        wave, nudges, close_s = closed_loop(ctx, stand_ins, state, coarse, fine, delay, f_free,
                                            track=args.track_at_closure)
        values["loop_cpu_s"] = cpu_seconds() - before
        values.update({"vi_preset_v": state["xcore.vi"], "reference_nudges": nudges,
                       "track_at_closure": int(args.track_at_closure),
                       "vi_release_mv": release_step(wave, ctx.vdd, close_s) * 1e3})
        found, locked, error = figures(wave, ctx.vdd, close_s)
        values.update(found)
        values.update({"vi_final_v": float(wave["vi"][-1]),
                       "vp_diff_final_mv": float(wave["vp_p"][-1] - wave["vp_n"][-1]) * 1e3,
                       "steps_a_cycle": 1e12 / (ring_step_ps(f_free) * f_free), "sim_cpu_s": cpu_seconds() - start})
        if error is not None:
            write_trace(ctx.folder, wave, close_s, error, ctx.vdd)
        if not locked:
            report(values)
            reason = ("wrong cycle count over the last reference cycles" if values["lock_error_ps"] == 999.0
                      else f"settled after {values['settle_cycles']} cycles, leaving fewer than "
                           f"{SPUR_CYCLES} for spur and power")
            raise BenchError(f"loop not locked: {reason}")

        # the model's step from the same start, on gains measured here
        if not stand_ins:
            before = cpu_seconds()
            try:
                values.update(model_agreement(ctx, coarse, error, f_free / (N * F_REF) - 1))
            except (ArithmeticError, LookupError, RuntimeError, ValueError) as failure:
                raise BenchError(f"model agreement: {failure}") from failure
            values["model_cpu_s"] = cpu_seconds() - before
            values["sim_cpu_s"] = cpu_seconds() - start
    except (spice.SimulationError, measure.MeasureError, BenchError, OSError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1

    report(values)
    if not all(math.isfinite(float(value)) for value in values.values()):
        print("loop bench failed: a figure is not finite", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
