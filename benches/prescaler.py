#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/prescaler.py : div8 count on the running ring over its range
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ring  # noqa: E402
import startup  # noqa: E402
from ardsample import measure, spice  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
RATIO        = 8
STEPS        = (3e-12, 2e-12, 1e-12)   # 52 points a cycle at 6.45 GHz, the fast end at ff, -40 C
KICK_END     = 0.25e-9
COUNT_FROM   = 1.2e-9      # past the ring's start after the kick
PERIODS      = 3           # whole div8 periods at each range point, at least
RUN_CLOCKS   = (PERIODS + 1) * RATIO  # phb0 periods run after the one read
SLOWEST      = 1.2e9       # below every range end, so a stuck ring still ends the run
EDGE         = 20e-12
VP_OFFSET    = 0.05
PROBES       = ["phb0", "div8", "kick"]
TAPS         = [f"tap{lane}_ph{k}" for lane in range(1, 5) for k in range(8)]

# range points: (name, coarse, fine, vi); the ends are those of the ring bench's range rows
POINTS = [("slow_end", 31, 0, ring.VI_LOW),
          ("band24", 24, 32, ring.VI_MID),
          ("band16", 16, 32, ring.VI_MID),
          ("band8", 8, 32, ring.VI_MID),
          ("fast_end", 0, 63, ring.VI_HIGH)]

LIMIT = COUNT_FROM + (RUN_CLOCKS + 2) / SLOWEST


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def stops(vdd):
    """Control lines that read one phb0 period after COUNT_FROM and end the run RUN_CLOCKS
    periods later, or at LIMIT if the ring does not run.

    A resume after the run has reached its end starts a new run from the operating
    point, so every later stage is skipped once the limit is reached."""
    low, high = 0.2 * vdd, 0.8 * vdd
    guard = f"if time[length(time) - 1] lt {LIMIT - EDGE:.6e}"

    def rise():
        lines = []
        for condition in (f"v(phb0) < {low:.4g}", f"v(phb0) > {high:.4g}"):
            lines += ["delete all", guard, f"  stop when {condition}", "  resume", "end"]
        return lines

    lines = [f"stop when time > {COUNT_FROM:.4e}", "run"]
    lines += rise() + ["let first = time[length(time) - 1]"]
    lines += rise() + ["let period = time[length(time) - 1] - first",
                       f"let stoptime = time[length(time) - 1] + {RUN_CLOCKS} * period",
                       "delete all", guard, "  stop when time > $&stoptime", "  resume", "end"]
    return "\n".join(lines + ["delete all"])


def deck(ctx, coarse, fine, vi, start, step, output):
    """Bias, ring_vco, the phase buffers, isobuf, spine and prescaler as ardsample_core wires
    them, codes held from the kick release."""
    vdd = ctx.vdd
    bits = lambda prefix, width, code: "\n".join(  # noqa: E731
        f"V{prefix}{bit} {prefix}{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in reversed(range(width)))
    return ctx.include("ring_vco", "spine") + f"""
{ring.supplies(vdd)}

{ring.BIAS}
{start}

* loop inputs and codes held
Vvp_p   vp_p  0 {vdd - VP_OFFSET}
Vvp_n   vp_n  0 {vdd - VP_OFFSET}
Vvi     vi    0 {vi}
Vtrack  track 0 0
Vkick   kick  0 pwl(0 {vdd} {KICK_END - EDGE:.6e} {vdd} {KICK_END:.6e} 0)
{bits("coarse", 5, coarse)}
{bits("fine", 6, fine)}

* ring
Xvco {" ".join(ring.PHASES)} coarse4 coarse3 coarse2 coarse1 coarse0
+ fine5 fine4 fine3 fine2 fine1 fine0 track kick vbp vp_p vp_n vi vdd vss ring_vco

* phase buffers, spine, isobuf and prescaler
{chr(10).join(f"Xphase_buf{k} ph{k} ph{(k + 4) % 8} phb{k} vdd vss phase_buf" for k in range(8))}
Xspine  {" ".join(f"phb{k}" for k in range(8))} {" ".join(TAPS)} vdd vss spine
Xiso    ph0 ph4 vbuf_p vbuf_n vbp vdd vss isobuf
Csam_p  vbuf_p 0 5f
Csam_n  vbuf_n 0 5f
Xdiv8   phb0 kick div8 vdd vss tspc_div8
Cdiv8   div8 0 2f

.option method=trap rshunt=1e9
.tran {step:.3e} {LIMIT:.6e} 0 {step:.3e}
.control
{stops(vdd)}
wrdata {output} {" ".join(f"v({name})" for name in PROBES)}
.endc
.end
"""


def simulate(ctx, name, coarse, fine, vi):
    """One range point, retried at a finer step when ngspice stalls."""
    output = f"{name}.txt"
    start = ring.bias_start(ctx)
    for step in STEPS:
        try:
            spice.run(deck(ctx, coarse, fine, vi, start, step, output), ctx.folder, name)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == STEPS[-1]:
                raise
            print(f"# {name}: time step too small at {step:.1e} s, retried finer", file=sys.stderr)
    return measure.read_wrdata(Path(ctx.folder) / output, PROBES)


# ---------------------------------------------------------------------------
# Count
# ---------------------------------------------------------------------------
def _times(values, name):
    times = np.asarray(values, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise BenchError(f"{name} edge times must be one finite vector")
    if times.size > 1 and not np.all(np.diff(times) > 0):
        raise BenchError(f"{name} edge times are not increasing")
    return times


def miscounts(clock, divided, start, stop, ratio=RATIO):
    """Divided periods in [start, stop] that do not span exactly ratio clock rises, and the
    number of divided periods checked.

    Each period between two divided rises must hold ratio clock rises. A stretch before the
    first or after the last divided rise may hold up to ratio clock rises; every further
    ratio rises in it is a missing period, so a divider that never toggles scores the
    whole window."""
    clock, divided = _times(clock, "clock"), _times(divided, "divided")
    if not stop > start:
        raise BenchError(f"window [{start:.4e}, {stop:.4e}] is empty")
    clock = clock[(clock > start) & (clock <= stop)]
    divided = divided[(divided > start) & (divided <= stop)]
    if clock.size < PERIODS * ratio:
        raise BenchError(f"{clock.size} clock rises in [{start:.4e}, {stop:.4e}], "
                         f"at least {PERIODS * ratio} needed")
    if divided.size == 0:
        return clock.size // ratio, 0

    inside = np.diff(np.searchsorted(clock, divided, side="left"))
    bad = int(np.count_nonzero(inside != ratio))
    lead = int(np.searchsorted(clock, divided[0], side="left"))
    trail = int(clock.size - np.searchsorted(clock, divided[-1], side="left"))
    missing = sum(gap // ratio for gap in (lead, trail) if gap > ratio)
    return bad + missing, int(inside.size)


def clock_frequency(clock, start, stop):
    """Mean clock frequency over the rises in [start, stop]."""
    clock = _times(clock, "clock")
    clock = clock[(clock > start) & (clock <= stop)]
    if clock.size < 2:
        raise BenchError(f"{clock.size} clock rises in [{start:.4e}, {stop:.4e}], at least 2 needed")
    return (clock.size - 1) / (clock[-1] - clock[0])


def point_count(data, vdd):
    """(miscounts, periods, clock frequency) of one range point's record."""
    for name in ["time"] + PROBES:
        if name not in data:
            raise BenchError(f"no {name} vector in the record")
    time = data["time"]
    clock = startup.clean_edges(time, data["phb0"], vdd, "rise")
    divided = startup.clean_edges(time, data["div8"], vdd, "rise")
    stop = time[-1]
    bad, periods = miscounts(clock, divided, COUNT_FROM, stop)
    return bad, periods, clock_frequency(clock, COUNT_FROM, stop)


def spread(values):
    """Lowest and highest of the values given."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite values to take the spread of")
    return float(values.min()), float(values.max())


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="standalone corner; signoff passes its own header")
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args()
    ctx = spice.context("prescaler", corner=args.corner, temp=args.temp)

    total, checked, clocks = 0, 0, []
    for name, coarse, fine, vi in POINTS:
        data = simulate(ctx, name, coarse, fine, vi)
        bad, periods, frequency = point_count(data, ctx.vdd)
        print(f"# {name}: band {coarse}, fine {fine}, vi {vi:g} V: phb0 {frequency / 1e9:.3f} GHz, "
              f"{periods} div8 periods, {bad} miscounted")
        total, checked = total + bad, checked + periods
        clocks.append(frequency)

    low, high = spread(clocks)
    print(f"div8_miscounts = {total}")
    print(f"div8_periods = {checked}")
    print(f"clock_low_ghz = {low / 1e9:.4f}")
    print(f"clock_high_ghz = {high / 1e9:.4f}")
    print(f"sim_cpu_s = {ring.cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, measure.MeasureError, BenchError, ring.BenchError))
