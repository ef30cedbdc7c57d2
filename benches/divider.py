#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/divider.py : prescaler top frequency, power and start-up
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import startup  # noqa: E402
from ardsample import measure, spice  # noqa: E402

SWEEP_START_GHZ = 8.0
SWEEP_RATIO    = 1.25
SWEEP_LIMIT_GHZ = 100.0
BISECTIONS     = 4
SWEEP_PERIODS  = 6
POWER_GHZ      = 4.5
SOURCE_R       = 200
RING_NODE_C    = "100f"
LOGIC_LOAD     = "2f"
CLOCK_EDGE     = 12e-12
POWER_STOP_NS  = 6.0
SWEEP_FROM_NS  = 1.0
STARTUP_STOP_NS = 10.0
STARTUP_FROM_NS = 4.0
CLOCK_PHASES   = 4
RANDOM_STATES  = 12
STATE_SEED     = 7
HOLD_STOP_NS   = 30.0
HOLD_FROM_NS   = 2.0
INTERNAL_NETS  = [f"{net}{k}" for k in "123" for net in ("mid", "a", "b", "foot", "tail", "q")]


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------
def ring_source(name, freq, ring_high, delay=0.0):
    """Ring-like node pair (vss to vr, slow edges, half a period apart) behind a source
    resistance, as ph k and ph k+4 reach phase_buf."""
    period = 1.0 / freq
    edge = period / 6.5
    lines = []
    for node, start in ((f"node_{name}", delay), (f"nodeb_{name}", delay + period / 2)):
        lines += [f"Vring_{node} ring_{node} 0 pulse(0 {ring_high} {start:.6e} {edge:.4e} {edge:.4e} "
                  f"{period / 2 - edge:.6e} {period:.6e})",
                  f"Rsrc_{node} ring_{node} {node} {SOURCE_R}",
                  f"C{node} {node} 0 {RING_NODE_C}"]
    return lines


def clock_source(name, freq, vdd):
    """Full-swing clock with phase_buf-like edges behind a source resistance, for the sweep."""
    period = 1.0 / freq
    edge = min(CLOCK_EDGE, period / 5)
    return [f"Vclk_{name} src_{name} 0 pulse(0 {vdd} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.6e} {period:.6e})",
            f"Rclk_{name} src_{name} clk_{name} {SOURCE_R}"]


def divider_copy(name, supply, pb_supply, buffered=True):
    """Divider with the spine's first repeater on phb0 and a logic load on div8."""
    lines = [f"Xpb_{name} node_{name} nodeb_{name} clk_{name} {pb_supply} 0 phase_buf"] if buffered else []
    return lines + [f"Xrep_{name} clk_{name} rep_{name} {pb_supply} 0 spine_rep",
                    f"Crep_{name} rep_{name} 0 10f",
                    f"Xdiv_{name} clk_{name} 0 div8_{name} {supply} 0 tspc_div8",
                    f"Cload_{name} div8_{name} 0 {LOGIC_LOAD}"]


def sweep_stop(freq):
    return SWEEP_FROM_NS * 1e-9 + SWEEP_PERIODS * 8 / freq


def sweep_deck(ctx, freq, data_file):
    """One full-swing clock at freq into the divider. Each frequency runs alone because
    unrelated source periods in one deck crowd the time step with breakpoints."""
    lines = [ctx.include(), f"Vdd vdd 0 {ctx.vdd}", ""]
    lines += clock_source("sweep", freq, ctx.vdd) + divider_copy("sweep", "vdd", "vdd", buffered=False)
    saved = ["v(div8_sweep)"]
    lines += [".option method=trap",
              f".save {' '.join(saved)}",
              f".tran 0.25p {sweep_stop(freq):.4e} 0 {min(0.5e-12, 0.02 / freq):.3e}",
              ".control", "run", "set wr_singlescale", f"wrdata {data_file} {' '.join(saved)}",
              ".endc", ".end", ""]
    return "\n".join(lines), saved


def power_deck(ctx, ring_high, data_file):
    """Divider behind a phase_buf from a ring-like node at the design centre, own supply."""
    lines = [ctx.include(), f"Vdd vdd 0 {ctx.vdd}", f"Vdiv vdd_div 0 {ctx.vdd}", ""]
    lines += ring_source("power", POWER_GHZ * 1e9, ring_high) + divider_copy("power", "vdd_div", "vdd")
    saved = ["v(div8_power)", "i(Vdiv)"]
    lines += [".option method=trap",
              f".save {' '.join(saved)}",
              f".tran 0.25p {POWER_STOP_NS}n 0 0.5p",
              ".control", "run", "set wr_singlescale", f"wrdata {data_file} {' '.join(saved)}",
              ".endc", ".end", ""]
    return "\n".join(lines), saved


def startup_deck(ctx, ring_high, data_file):
    """Supply ramps of several speeds, then random node states at full supply."""
    vdd = ctx.vdd
    lines = [ctx.include(), f"Vdd vdd 0 {vdd}", ""]
    names = []

    # power-on ramps, clock running or arriving late
    ramps = [("ramp0", 0.05, 0.0), ("ramp1", 0.5, 0.0), ("ramp2", 2.0, 0.0), ("ramp3", 0.5, 1.3e-9)]
    for name, rise_ns, clock_delay in ramps:
        lines += [f"Vsup_{name} vdd_{name} 0 pwl(0 0 {rise_ns}n {vdd})"]
        lines += ring_source(name, POWER_GHZ * 1e9, ring_high, clock_delay)
        lines += divider_copy(name, f"vdd_{name}", f"vdd_{name}")
        names.append(name)

    # random internal states
    rng = np.random.default_rng(STATE_SEED)
    conditions = []
    for index in range(RANDOM_STATES):
        name = f"state{index}"
        delay = (index % CLOCK_PHASES) / CLOCK_PHASES / (POWER_GHZ * 1e9)
        lines += ring_source(name, POWER_GHZ * 1e9, ring_high, delay)
        lines += divider_copy(name, "vdd", "vdd")
        conditions += [f"v(xdiv_{name}.{net})={rng.choice([0.0, vdd])}" for net in INTERNAL_NETS]
        names.append(name)
    return random_state_run(lines, names, conditions, f"0.25p {STARTUP_STOP_NS}n 0 0.5p", data_file)


def hold_deck(ctx, ring_high, data_file):
    """Ring nodes stopped at either level behind the phase buffer, reset low, random node
    states, as the prescaler sees a dead ring after the kick."""
    vdd = ctx.vdd
    lines = [ctx.include(), f"Vdd vdd 0 {vdd}", ""]
    rng = np.random.default_rng(STATE_SEED)
    names, conditions = [], []
    for index in range(RANDOM_STATES):
        name = f"hold{index}"
        levels = (ring_high, 0.0) if index % 2 else (0.0, ring_high)
        lines += [f"Vnode_{name} node_{name} 0 {levels[0]}", f"Vnodeb_{name} nodeb_{name} 0 {levels[1]}"]
        lines += divider_copy(name, "vdd", "vdd")
        conditions += [f"v(xdiv_{name}.{net})={rng.choice([0.0, vdd])}" for net in INTERNAL_NETS]
        names.append(name)
    return random_state_run(lines, names, conditions, f"1p {HOLD_STOP_NS}n 0 5p", data_file)


def random_state_run(lines, names, conditions, tran, data_file):
    """Deck lines closed with the random node states and a transient that saves every div8."""
    lines = lines + [".ic " + " ".join(conditions)]

    # 1 GOhm on every node lets the .ic operating point converge on the FF cards at -40 C,
    # where the keeper stack nodes sit between two off devices
    saved = [f"v(div8_{name})" for name in names]
    lines += [".option method=trap rshunt=1e9",
              f".save {' '.join(saved)}",
              f".tran {tran}",
              ".control", "run", "set wr_singlescale", f"wrdata {data_file} {' '.join(saved)}",
              ".endc", ".end", ""]
    return "\n".join(lines), names, saved


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
def divides(t, v, freq, vdd, start):
    """True when div8 swings rail to rail and every period after start is eight input periods."""
    inside = t >= start
    if np.min(v[inside]) > 0.1 * vdd or np.max(v[inside]) < 0.9 * vdd:
        return False
    edges = measure.crossings(t, v, vdd / 2, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        return False
    periods = np.diff(edges) * freq
    return bool(np.all(np.abs(periods - 8.0) < 0.25))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--ring-high", type=float, default=0.5, help="ring node high level vr (V)")
    args = parser.parse_args()
    ctx = spice.context("divider", corner=args.corner, temp=args.temp)
    folder = Path(ctx.folder)
    figures = {}

    # top frequency, stepped up until the first failure and then bisected
    def works(freq):
        text, saved = sweep_deck(ctx, freq, "sweep.dat")
        spice.run(text, folder, "sweep")
        data = measure.read_wrdata(folder / "sweep.dat", saved)
        return divides(data["time"], data["v(div8_sweep)"], freq, ctx.vdd, SWEEP_FROM_NS * 1e-9)

    low = SWEEP_START_GHZ * 1e9
    if not works(low):
        raise spice.SimulationError(f"divider fails at the lowest sweep frequency, {SWEEP_START_GHZ:g} GHz")
    high = low * SWEEP_RATIO
    while works(high):
        low, high = high, high * SWEEP_RATIO
        if high > SWEEP_LIMIT_GHZ * 1e9:
            raise spice.SimulationError(f"divider still works above {SWEEP_LIMIT_GHZ:g} GHz")
    for _ in range(BISECTIONS):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if works(middle) else (low, middle)
    figures["div_fmax_ghz"] = low / 1e9

    # power at the design centre
    text, saved = power_deck(ctx, args.ring_high, "power.dat")
    spice.run(text, folder, "power")
    data = measure.read_wrdata(folder / "power.dat", saved)
    t = data["time"]
    if not divides(t, data["v(div8_power)"], POWER_GHZ * 1e9, ctx.vdd, SWEEP_FROM_NS * 1e-9):
        raise spice.SimulationError(f"divider fails at {POWER_GHZ:g} GHz behind the phase buffer")
    stop = t[-1]
    start = stop - 8 / (POWER_GHZ * 1e9)
    figures["div_power_mw"] = measure.average_power(t, data["i(Vdiv)"], ctx.vdd, start, stop) * 1e3

    # start-up without reset
    text, names, saved = startup_deck(ctx, args.ring_high, "startup.dat")
    spice.run(text, folder, "startup")
    data = measure.read_wrdata(folder / "startup.dat", saved)
    t = data["time"]
    started = [divides(t, data[f"v(div8_{name})"], POWER_GHZ * 1e9, ctx.vdd, STARTUP_FROM_NS * 1e-9)
               for name in names]
    figures["div_start_cases"] = len(started)
    figures["div_starts"] = int(all(started))

    # clock stopped at either level
    text, names, saved = hold_deck(ctx, args.ring_high, "hold.dat")
    spice.run(text, folder, "hold")
    data = measure.read_wrdata(folder / "hold.dat", saved)
    t = data["time"]
    edges = [startup.clean_edges(t, data[f"v(div8_{name})"], ctx.vdd, edge) for name in names for edge in ("rise", "fall")]
    figures["div_hold_edges"] = sum(int(np.count_nonzero(found >= HOLD_FROM_NS * 1e-9)) for found in edges)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, measure.MeasureError))
