#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/startup.py : power-on to the fourth div8 edge
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ardsample import measure, spice  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
RAMP_START  = 1e-9
RAMP        = 20e-9       # supply 0 to vdd
SUPPLY_OHM  = 2.0         # supply source impedance
KICK_HOLD   = 40e-9       # kick held after the ramp
EDGE        = 20e-12      # reference and logic edges
STOP        = 300e-9
MAX_STEP    = 4e-12       # 50 points a cycle at 5 GHz
MAX_STEP_COLD = 2e-12     # below 0 C, where the kit's cards stall at 3 and 4 ps after the kick
COARSE      = 16
FINE        = 32
NSEL        = 2
VI          = 0.35
VP_OFFSET   = 0.05        # vp_p = vp_n, below vdd
EDGES       = 4
EDGE_MAX    = 1e-9        # 20 to 80 % of a counted div8 edge
NO_START_NS = 9999
PHASES      = [f"ph{k}" for k in range(8)]
PROBES      = ["vdd", "div8", "vbp", "kick", "ph0", "phb0"]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def ramp(level):
    """Follows the supply ramp up to level, then holds."""
    return f"pwl(0 0 {RAMP_START:.4e} 0 {RAMP_START + RAMP:.4e} {level:.6g})"


def bus(prefix, width, code, vdd):
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {ramp(vdd if (code >> bit) & 1 else 0)}"
                     for bit in reversed(range(width)))


def deck(ctx, output):
    vdd = ctx.vdd
    step = MAX_STEP_COLD if ctx.temp < 0 else MAX_STEP
    kick_off = RAMP_START + RAMP + KICK_HOLD
    kick = (f"pwl(0 0 {RAMP_START:.4e} 0 {RAMP_START + RAMP:.4e} {vdd} "
            f"{kick_off:.4e} {vdd} {kick_off + EDGE:.4e} 0)")
    return ctx.include("ring_vco") + f"""
* supply ramp and reference
Vsupply vdd_src 0 {ramp(vdd)}
Rsupply vdd_src vdd {SUPPLY_OHM}
Vss     vss     0 0
Vref    ref_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} 1.98n 4n)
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
{chr(10).join(f"Xbuf{k} ph{k} phb{k} vdd vss phase_buf" for k in range(8))}
{chr(10).join(f"Cspine{k} phb{k} 0 12f" for k in range(8))}
Xdiv    phb0 div8 vdd vss tspc_div8
Cdiv    div8 0 2f

.option method=gear
.tran {step:.3e} {STOP:.4e} 0 {step:.3e}
.control
run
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


def clean_rises(t, v, vdd):
    """Mid-supply times of rising edges that go from 20 % to 80 % of vdd within EDGE_MAX.

    An idle prescaler output drifts to mid-supply during the ramp, so slow
    crossings are not edges."""
    vdd = supply(vdd)
    starts = measure.crossings(t, v, 0.2 * vdd, "rise")
    ends = measure.crossings(t, v, 0.8 * vdd, "rise")
    middles = measure.crossings(t, v, 0.5 * vdd, "rise")
    kept = []
    for start in starts:
        after = ends[ends > start]
        if after.size == 0 or after[0] - start > EDGE_MAX:
            continue
        middle = middles[(middles >= start) & (middles <= after[0])]
        if middle.size and (not kept or middle[-1] > kept[-1]):
            kept.append(middle[-1])
    return np.array(kept)


def start_time(data, vdd):
    """Supply at 90 % to the fourth rising div8 edge, or None with the reason, and the free div8 edges."""
    vdd = supply(vdd)
    supply_up = measure.crossings(data["time"], data["vdd"], 0.9 * vdd, "rise")
    if supply_up.size == 0:
        return None, "supply never reached 90 % of vdd", 0
    t90 = supply_up[0]
    end_ns = (data["time"][-1] - t90) * 1e9

    # A TSPC stage can toggle from leakage with its clock held, so only div8
    # edges after the first phb0 edge count, and the others are reported.
    clocks = clean_rises(data["time"], data["phb0"], vdd)
    clocks = clocks[clocks > t90]
    edges = clean_rises(data["time"], data["div8"], vdd)
    edges = edges[edges > t90]
    if clocks.size == 0:
        return None, f"no phb0 edge in {end_ns:.0f} ns after the supply", edges.size
    free = int(np.count_nonzero(edges < clocks[0]))
    edges = edges[edges >= clocks[0]]
    if edges.size < EDGES:
        return None, f"{edges.size} rising div8 edges in {end_ns:.0f} ns after the supply", free
    return edges[EDGES - 1] - t90, None, free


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
    if data["time"][-1] < STOP * 0.999:
        raise spice.SimulationError(f"run ended at {data['time'][-1]:.4g} s")

    elapsed, reason, free = start_time(data, ctx.vdd)
    if elapsed is None:
        # a ring or bias that never starts is a measured failure, so the bench still exits 0
        print(f"no start: {reason}")
        print(f"start_ns = {NO_START_NS}")
    else:
        print(f"start_ns = {elapsed * 1e9:.2f}")
    print(f"div8_free_edges = {free}")
    print(f"vbp_end_v = {data['vbp'][-1]:.4f}")


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError,))
