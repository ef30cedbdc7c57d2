#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/startup.py : power-on to the fourth div8 edge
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
RAMP_START   = 1e-9
RAMP         = 20e-9       # supply 0 to vdd
SUPPLY_OHM   = 2.0         # supply source impedance
KICK_HOLD    = 40e-9       # kick held after the ramp
EDGE         = 20e-12      # reference and logic edges
REF_PERIOD   = 4e-9
NO_START_NS  = 9999        # start_ns of a ring that never starts
LIMIT_CYCLES = 50          # reference cycles simulated at most, 200 ns
MAX_STEP     = 4e-12       # 50 points a cycle at 5 GHz
MAX_STEP_FF  = 3.5e-12     # 50 points a cycle at 5.7 GHz, the ring at ff
COARSE       = 16
FINE         = 32
NSEL         = 2
VI           = 0.35
VP_OFFSET    = 0.05        # vp_p = vp_n, below vdd
EDGES        = 4
EDGE_MAX     = 1e-9        # 20 to 80 % of a counted edge
HALF_MAX     = 1e-9        # ring half period, longest taken for a running ring
PHASES       = [f"ph{k}" for k in range(8)]
PROBES       = ["vdd", "div8", "vbp", "kick", "ph0", "phb0"]

LIMIT    = LIMIT_CYCLES * REF_PERIOD
KICK_OFF = RAMP_START + RAMP + KICK_HOLD


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def ramp(level):
    """Follows the supply ramp up to level, then holds."""
    return f"pwl(0 0 {RAMP_START:.4e} 0 {RAMP_START + RAMP:.4e} {level:.6g})"


def bus(prefix, width, code, vdd):
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {ramp(vdd if (code >> bit) & 1 else 0)}"
                     for bit in reversed(range(width)))


def stops(vdd, step):
    """Control lines that end the run at the fourth full div8 rise after the first phb0 rise.

    A resume after the run has reached its end starts a new run from the
    operating point, so every stage is skipped once the limit is reached. The
    measured ring start is never later than a running ring's first phb0 rise,
    so the stop cannot cut off the fourth counted edge."""
    low, high = 0.2 * vdd, 0.8 * vdd
    conditions = [f"v(phb0) < {low:.4g}", f"v(phb0) > {high:.4g}"]
    conditions += [f"v(div8) < {low:.4g}", f"v(div8) > {high:.4g}"] * EDGES
    lines = [f"stop when time > {KICK_OFF:.4e}", "run"]
    for condition in conditions:
        lines += ["delete all",
                  "let now = time[length(time) - 1]",
                  f"if now lt {LIMIT - step / 2:.6e}",
                  f"  stop when {condition}",
                  "  resume",
                  "end"]
    return "\n".join(lines + ["delete all"])


def step_for(corner):
    return MAX_STEP_FF if corner == "ff" else MAX_STEP


def deck(ctx, output):
    vdd = ctx.vdd
    step = step_for(ctx.corner)
    kick = (f"pwl(0 0 {RAMP_START:.4e} 0 {RAMP_START + RAMP:.4e} {vdd} "
            f"{KICK_OFF:.4e} {vdd} {KICK_OFF + EDGE:.4e} 0)")
    return ctx.include("ring_vco") + f"""
* supply ramp and reference
Vsupply vdd_src 0 {ramp(vdd)}
Rsupply vdd_src vdd {SUPPLY_OHM}
Vss     vss     0 0
Vref    ref_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {REF_PERIOD / 2 - EDGE:.4e} {REF_PERIOD:.4e})
Rref    ref_src ref 200

* logic and loop inputs, driven from the same supply
Vkick   kick_src 0 {kick}
Rkick   kick_src kick 100
{bus("nsel", 3, NSEL, vdd)}
{bus("coarse", 5, COARSE, vdd)}
{bus("fine", 6, FINE, vdd)}
Vtrack  track 0 0
Vvp_p   vp_p 0 {ramp(vdd - VP_OFFSET)}
Vvp_n   vp_n 0 {ramp(vdd - VP_OFFSET)}
Vvi     vi   0 {ramp(VI)}

* bias with the pumps' bias diodes
Xbias   ref nsel2 nsel1 nsel0 vbp ibias_p ibias_i vdd vss bias
Nn_pump_p ibias_p ibias_p vss vss nmos_lvt nfin=8 l=42n
Nn_pump_i ibias_i ibias_i vss vss nmos_lvt nfin=4 l=42n

* ring, phase buffers into spine stand-ins, prescaler
Xvco {" ".join(PHASES)} coarse4 coarse3 coarse2 coarse1 coarse0
+ fine5 fine4 fine3 fine2 fine1 fine0 track kick vbp vp_p vp_n vi vdd vss ring_vco
{chr(10).join(f"Xbuf{k} ph{k} ph{(k + 4) % 8} phb{k} vdd vss phase_buf" for k in range(8))}
{chr(10).join(f"Cspine{k} phb{k} 0 12f" for k in range(8))}
Xdiv    phb0 kick div8 vdd vss tspc_div8
Cdiv    div8 0 2f

.tran {step:.3e} {LIMIT:.4e} 0 {step:.3e}
.control
{stops(vdd, step)}
wrdata {output} {" ".join(f"v({name})" for name in PROBES)}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Measure
# ---------------------------------------------------------------------------
def supply(vdd):
    """vdd as a float, which must be positive and finite."""
    vdd = float(vdd)
    if not (np.isfinite(vdd) and vdd > 0):
        raise measure.MeasureError(f"vdd must be positive, got {vdd!r}")
    return vdd


def clean_edges(t, v, vdd, edge="rise"):
    """Mid-supply times of edges that pass from 20 % to 80 % of vdd (or back) within EDGE_MAX.

    An idle prescaler output drifts to mid-supply during the ramp, so slow
    crossings are not edges."""
    vdd = supply(vdd)
    first, last = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    starts = measure.crossings(t, v, first * vdd, edge)
    ends = measure.crossings(t, v, last * vdd, edge)
    middles = measure.crossings(t, v, 0.5 * vdd, edge)
    kept = []
    for start in starts:
        after = ends[ends > start]
        if after.size == 0 or after[0] - start > EDGE_MAX:
            continue
        middle = middles[(middles >= start) & (middles <= after[0])]
        if middle.size and (not kept or middle[-1] > kept[-1]):
            kept.append(middle[-1])
    return np.array(kept)


def clean_rises(t, v, vdd):
    return clean_edges(t, v, vdd, "rise")


def kick_release(data, vdd):
    """Time at which kick falls through vdd / 2 after it was last held high."""
    falls = measure.crossings(data["time"], data["kick"], 0.5 * supply(vdd), "fall")
    if falls.size == 0:
        raise measure.MeasureError("kick never falls through vdd / 2")
    return falls[-1]


def ring_start(data, vdd):
    """First full-swing phb0 edge after the kick release that an opposite edge follows
    within HALF_MAX, or None.

    A ring that leaves the kick in its common-mode latch can step phb0 once as
    ph0 drifts up, so a lone edge is not taken for a start."""
    released = kick_release(data, vdd)
    rises = clean_edges(data["time"], data["phb0"], vdd, "rise")
    falls = clean_edges(data["time"], data["phb0"], vdd, "fall")
    starts = []
    for own, opposite in ((rises, falls), (falls, rises)):
        for edge in own[own > released]:
            if np.any((opposite > edge) & (opposite <= edge + HALF_MAX)):
                starts.append(edge)
                break
    return min(starts) if starts else None


def free_edges(data, vdd, start):
    """div8 edges, rising and falling, before the ring's first edge (all of them if it has none)."""
    edges = np.concatenate([clean_edges(data["time"], data["div8"], vdd, edge) for edge in ("rise", "fall")])
    return int(edges.size if start is None else np.count_nonzero(edges < start))


def start_time(data, vdd):
    """Supply at 90 % to the fourth rising div8 edge at or after the ring's first edge,
    or None with the reason, and the free div8 edges."""
    vdd = supply(vdd)
    for name in ["time"] + PROBES:
        if name not in data:
            raise measure.MeasureError(f"no {name} vector in the record")
    start = ring_start(data, vdd)
    free = free_edges(data, vdd, start)
    supply_up = measure.crossings(data["time"], data["vdd"], 0.9 * vdd, "rise")
    if supply_up.size == 0:
        return None, "supply never reached 90 % of vdd", free
    t90 = supply_up[0]
    end_ns = data["time"][-1] * 1e9

    if start is None:
        return None, f"no ring edge after the kick release in {end_ns:.0f} ns", free
    edges = clean_rises(data["time"], data["div8"], vdd)
    edges = edges[edges >= start]
    if edges.size < EDGES:
        return None, f"{edges.size} rising div8 edges after the ring started, in {end_ns:.0f} ns", free
    return edges[EDGES - 1] - t90, None, free


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="standalone corner; signoff passes its own header")
    ctx = spice.context("startup", corner=parser.parse_args().corner)
    output = "startup.txt"
    spice.run(deck(ctx, output), ctx.folder, "startup")
    try:
        data = measure.read_wrdata(Path(ctx.folder) / output, PROBES)
    except measure.MeasureError as error:
        raise spice.SimulationError(str(error)) from None

    elapsed, reason, free = start_time(data, ctx.vdd)
    if elapsed is None:
        # ngspice can end a run early and still exit 0, so a short record is a failed run
        if data["time"][-1] < LIMIT - step_for(ctx.corner):
            raise spice.SimulationError(f"run ended at {data['time'][-1] * 1e9:.3f} ns, before the "
                                        f"{LIMIT * 1e9:.0f} ns limit ({reason})")
        # A ring that never starts is a measured result, so the row gets a figure that fails it.
        print(f"note: no start within {LIMIT_CYCLES} reference cycles ({LIMIT * 1e9:.0f} ns): {reason}",
              file=sys.stderr)
        print(f"start_ns = {NO_START_NS}")
        print(f"div8_free_edges = {free}")
        print(f"vbp_end_v = {data['vbp'][-1]:.4f}")
        print(f"sim_cpu_s = {cpu_seconds():.1f}")
        return
    print(f"start_ns = {elapsed * 1e9:.2f}")
    print(f"div8_free_edges = {free}")
    print(f"vbp_end_v = {data['vbp'][-1]:.4f}")
    print(f"sim_cpu_s = {cpu_seconds():.1f}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, measure.MeasureError))
