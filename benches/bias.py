#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/bias.py : unit current, supply slope and header saturation
# ---------------------------------------------------------------------------
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ardsample import measure, spice  # noqa: E402

TEMPS        = (-40, 25, 125)
HEADER_TEMPS = (-40, 125)
EDGE         = 20e-12
RAMP         = 20e-9       # supply 0 to vdd
SETTLE       = 600e-9      # switched-capacitor loops settled
SUPPLY_LOW   = 0.665       # supply slope over the specification's range, 0.70 V plus or minus 5 %
SUPPLY_HIGH  = 0.735
STEP_SETTLE  = 300e-9
AVERAGE      = 80e-9       # 20 reference cycles
MAX_STEP     = 5e-12       # the phase generator's edges stall the run at 10 ps
DIODE_FINS   = 40          # Np_vbp
RING_STEP    = 3e-12
RING_KICK    = 0.25e-9
RING_STOP    = 14e-9
RING_WINDOW  = 4e-9
HEADER_VDD   = 0.665       # header figure at the specification's lowest supply, 0.70 V less 5 %


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def probes():
    """Two fins on vbp: one with its drain on vbp (the diode's own current per fin),
    one with its drain on vr (the header's current per fin)."""
    return ["Eunit unit_drain 0 vbp 0 1",
            "Np_unit unit_drain vbp vdd vdd pmos_lvt nfin=1 l=42n"]


def with_temp(header_path, temp, folder):
    text = Path(header_path).read_text()
    if not re.search(r"^\.temp\b", text, re.M):
        raise BenchError(f"no .temp line in {header_path}")
    text = re.sub(r"^\.temp\b.*$", f".temp {temp:g}", text, flags=re.M)
    path = Path(folder) / f"header_{temp:g}.spice"
    path.write_text(text)
    return path


def supply_deck(header, netlist, output):
    """Bias block from power-up at the lowest supply with the reference running, then vdd
    stepped to the highest. The reference swings with the supply, as the buffer's would."""
    low, high = SUPPLY_LOW, SUPPLY_HIGH
    stop = SETTLE + STEP_SETTLE
    return f""".include {header}
.include {netlist}

* supply and reference
Vsupply vdd 0 pwl(0 0 {RAMP:.4e} {low} {SETTLE:.4e} {low} {SETTLE + 5e-9:.4e} {high})
Vref_a  ref_a 0 pulse(0 1 1n {EDGE} {EDGE} 1.98n 4n)
Bref    ref_src 0 v=v(ref_a)*v(vdd)
Rref    ref_src ref 200
Vnsel   nsel 0 0

* block, the pumps' bias diodes and the isobuf copy
Xbias ref nsel nsel nsel vbp ibias_p ibias_i vdd 0 bias
Cvbp_load vbp 0 20f
Vsense_p ibias_p pump_p 0
Nn_pump_p pump_p pump_p 0 0 nmos_lvt nfin=8 l=42n
Vsense_i ibias_i pump_i 0
Nn_pump_i pump_i pump_i 0 0 nmos_lvt nfin=4 l=42n
{chr(10).join(probes())}

.option method=gear rshunt=1e9
.tran {MAX_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}
.control
run
wrdata {output} i(eunit) i(vsense_p) i(vsense_i) v(vbp)
.endc
.end
"""


def header_deck(ctx, header, vdd, output, start):
    """ring_vco in band 0 at fine 63 and vi high (its largest current), the header figure
    taken against a fin whose drain is held on the ring's own vr. The bias block starts
    settled (start, .ic lines)."""
    level = 0.55
    codes = "\n".join([f"Vcoarse{bit} coarse{bit} 0 0" for bit in range(5)]
                      + [f"Vfine{bit} fine{bit} 0 {vdd}" for bit in range(6)])
    phases = " ".join(f"ph{k}" for k in range(8))
    return f""".include {header}
.include {ctx.netlist}
.include {spice.ROOT / 'cells' / 'ring_vco.sp'}

Vdd     vdd 0 {vdd}
Vss     vss 0 0
Vref    ref_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} 1.98n 4n)
Rref    ref_src ref 200
Vnsel   nsel 0 0
Xbias   ref nsel nsel nsel vbp ibias_p ibias_i vdd vss bias
Nn_pump_p ibias_p ibias_p vss vss nmos_lvt nfin=8 l=42n
Nn_pump_i ibias_i ibias_i vss vss nmos_lvt nfin=4 l=42n
{chr(10).join(probes())}
Ehead head_drain 0 xvco.vr 0 1
Np_head head_drain vbp vdd vdd pmos_lvt nfin=1 l=42n
{start}

Vvp_p   vp_p 0 {vdd - 0.05}
Vvp_n   vp_n 0 {vdd - 0.05}
Vvi     vi 0 {level}
Vtrack  track 0 0
Vkick   kick 0 pwl(0 {vdd} {RING_KICK - EDGE:.4e} {vdd} {RING_KICK:.4e} 0)
{codes}
Xvco {phases} coarse4 coarse3 coarse2 coarse1 coarse0
+ fine5 fine4 fine3 fine2 fine1 fine0 track kick vbp vp_p vp_n vi vdd vss ring_vco
{chr(10).join(f"Xbuf{k} ph{k} ph{(k + 4) % 8} phb{k} vdd vss phase_buf" for k in range(8))}
{chr(10).join(f"Cspine{k} phb{k} 0 12f" for k in range(8))}
Xiso    ph0 ph4 vbuf_p vbuf_n vbp vdd vss isobuf
Csam_p  vbuf_p 0 5f
Csam_n  vbuf_n 0 5f

.option method=trap rshunt=1e9
.tran {RING_STEP:.3e} {RING_STOP:.4e} 0 {RING_STEP:.3e}
.control
run
wrdata {output} i(eunit) i(ehead) v(xvco.vr) v(vbp) v(ph0)
.endc
.end
"""


# ---------------------------------------------------------------------------
# Settled state for other benches
# ---------------------------------------------------------------------------
# The switched capacitors pass no DC current, so the block's own operating point
# stands on its resistor start-up paths, which the reference then switches out
# over its first 100 to 200 ns. Benches that do not test the start-up begin from
# the operating point of a copy in which each switched capacitor is its average
# resistance 1 / (C f_ref) and run is held at vdd, all held as .ic.
F_REF = 250e6
STATE_RUN = 300e-9         # 75 reference periods
# At 7 ps the settled state matched the 5 ps run within 0.01 % of ibias_p at tt, 25 C
# and ss, -40 C, for 0.7 of the CPU time. ff, -40 C stalls at 7 ps and runs at 5 ps.
STATE_STEPS = (7e-12, 5e-12)
SWITCH = re.compile(r"^(Nn_(\w+)_s1)\s+(\S+)\s+\S+\s+(\S+)\s.*$", re.M)
START_GUESS = {"ctat_gn": 0.27, "ctat_src": 0.27, "ctat_dn": 0.4, "ptat_gn": 0.26, "ptat_src": 0.06,
               "ctat_su": 0.01, "ptat_su": 0.01, "cas_g": 0.28, "mix_d": 0.08}
BELOW_VDD   = {"ctat_gp": 0.33, "ptat_gp": 0.33, "lv_g": 0.36, "ctat_ad": 0.12, "ctat_bd": 0.12,
               "ptat_ad": 0.12, "ptat_bd": 0.12, "cas_pd": 0.12}


def averaged(netlist_text):
    """The bias subcircuit with every switched capacitor replaced by its average resistance."""
    start = netlist_text.find(".subckt bias ")
    end = netlist_text.find(".ends bias", start)
    if start < 0 or end < 0:
        raise BenchError("no bias subcircuit in the netlist")
    body = netlist_text[start:end]
    switches = SWITCH.findall(body)
    if not switches:
        raise BenchError("no switched capacitor (Nn_*_s1) in the bias subcircuit")
    for line, loop, top, cap in switches:
        found = re.search(rf"^C\w*\s+{re.escape(cap)}\s+\S+\s+\{{([^}}]+)\}}", body, re.M)
        if not found:
            raise BenchError(f"no capacitor on {cap}, the node of {line}")
        body = re.sub(rf"^{line}\s.*$", f"Ravg_{loop} {top} {cap} {{1/(({found.group(1)})*{F_REF:g})}}",
                      body, flags=re.M)
        body = re.sub(rf"^Nn_{loop}_s2\s.*$", f"Rshort_{loop} {cap} vss 1", body, flags=re.M)
    body, held = re.subn(r"^Rrun\s+run\s.*$", "Rhold_run run vdd 1", body, flags=re.M)
    if held != 1:
        raise BenchError("no Rrun on run in the bias subcircuit")
    return netlist_text[:start] + body + netlist_text[end:]


def state_deck(header, netlist, vdd):
    lines = [f".include {header}", f".include {netlist}", "",
             f"Vdd vdd 0 {vdd}", "Vref ref 0 0", "Vnsel nsel 0 0",
             "Xbias ref nsel nsel nsel vbp ibias_p ibias_i vdd 0 bias",
             "Nn_pump_p ibias_p ibias_p 0 0 nmos_lvt nfin=8 l=42n",
             "Nn_pump_i ibias_i ibias_i 0 0 nmos_lvt nfin=4 l=42n",
             ".nodeset " + " ".join(f"v(xbias.{node})={value}" for node, value in START_GUESS.items()),
             ".nodeset " + " ".join(f"v(xbias.{node})={vdd - drop:.4g}" for node, drop in BELOW_VDD.items()),
             f".nodeset v(vbp)={vdd - 0.33:.4g}",
             ".option rshunt=1e9", ".control", "op", "print all", ".endc", ".end", ""]
    return "\n".join(lines)


def averaged_start(ctx, name):
    """.ic lines from the operating point of the averaged copy."""
    folder = Path(ctx.folder)
    netlist = folder / f"{name}_cells.spice"
    netlist.write_text(averaged(Path(ctx.netlist).read_text()))
    log = spice.run(state_deck(ctx.header, netlist, ctx.vdd), folder, name)
    values = {}
    for node, value in re.findall(r"^\s*(xbias\.\w+|vbp)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        values[node] = float(value)
    if "vbp" not in values or "xbias.ctat_gn" not in values:
        raise BenchError(f"{name}: the operating point printed no bias nodes")
    if not values["xbias.ctat_gn"] > 0.1:
        raise BenchError(f"{name}: the VGS loop sits off at its operating point")
    return [f".ic v({node})={value:.6g}" for node, value in sorted(values.items())]


def settle_deck(ctx, start, raw, step=MAX_STEP):
    """The real block from the averaged start, run until its loops have settled; the last
    point falls just before a reference rising edge, as a bench's time zero does."""
    vdd = ctx.vdd
    return f""".include {ctx.header}
.include {ctx.netlist}

Vsupply vdd 0 {vdd}
Vref    ref_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} 1.98n 4n)
Rref    ref_src ref 200
Vnsel   nsel 0 0
Xbias ref nsel nsel nsel vbp ibias_p ibias_i vdd 0 bias
Nn_pump_p ibias_p ibias_p 0 0 nmos_lvt nfin=8 l=42n
Nn_pump_i ibias_i ibias_i 0 0 nmos_lvt nfin=4 l=42n
{chr(10).join(start)}

.option method=gear rshunt=1e9
.tran {step:.3e} {STATE_RUN - 0.05e-9:.4e} {STATE_RUN - 0.5e-9:.4e} {step:.3e}
.control
run
set filetype=ascii
write {raw}
.endc
.end
"""


def settled_state(ctx, name="bias_state"):
    """.ic lines for the bias block's internal nodes (instance Xbias) and vbp, from a run
    of the block alone that starts at the averaged copy's operating point. The loops ring
    for about 100 ns after such a start, so a bench cannot begin at the operating point."""
    start = averaged_start(ctx, f"{name}_op")
    raw = f"{name}.raw"
    for step in STATE_STEPS:
        try:
            spice.run(settle_deck(ctx, start, raw, step), ctx.folder, name)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == STATE_STEPS[-1]:
                raise
    state = spice.read_last_point(Path(ctx.folder) / raw)
    lines = spice.initial_conditions(state, "xbias.")
    if "vbp" not in state:
        raise BenchError(f"{name}: vbp missing from the settled state")
    return lines + [f".ic v(vbp)={state['vbp']:.6g}"]


# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------
def window_average(time, values, start, stop):
    """Trapezoidal mean of one signal over [start, stop]."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise BenchError("time and values must be equal one-dimensional arrays")
    if not (time[0] <= start < stop <= time[-1]):
        raise BenchError(f"window [{start:.4e}, {stop:.4e}] lies outside the run")
    points = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(points, time, values)
    if not np.all(np.isfinite(samples)):
        raise BenchError("signal holds NaN or infinite values in the window")
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (stop - start))


def slope_pct_per_volt(low, high):
    """Relative change of a current from SUPPLY_LOW to SUPPLY_HIGH, in % per volt of vdd."""
    if not low > 0 or not np.isfinite(high):
        raise BenchError(f"currents must be positive and finite, got {low!r} and {high!r}")
    return 100 * (high / low - 1) / (SUPPLY_HIGH - SUPPLY_LOW)


def supply_figures(data):
    """Unit current and pump currents at the lowest supply, and the supply slope."""
    windows = [(SETTLE - AVERAGE, SETTLE), (SETTLE + STEP_SETTLE - AVERAGE, SETTLE + STEP_SETTLE)]
    unit = [DIODE_FINS * abs(window_average(data["time"], data["iunit"], *w)) for w in windows]
    pump_p = abs(window_average(data["time"], data["ipump_p"], *windows[0]))
    pump_i = abs(window_average(data["time"], data["ipump_i"], *windows[0]))
    return {"iunit_ua": 1e6 * unit[0], "slope": slope_pct_per_volt(unit[0], unit[1]),
            "ibias_p_ua": 1e6 * pump_p, "ibias_i_ua": 1e6 * pump_i}


def header_ratio(data):
    """Header current per fin against the diode's, over the last RING_WINDOW of the run."""
    stop = data["time"][-1]
    diode = abs(window_average(data["time"], data["iunit"], stop - RING_WINDOW, stop))
    head = abs(window_average(data["time"], data["ihead"], stop - RING_WINDOW, stop))
    if not diode > 0:
        raise BenchError("the diode probe carries no current")
    return head / diode, window_average(data["time"], data["vr"], stop - RING_WINDOW, stop)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="standalone corner; signoff passes its own header")
    args = parser.parse_args()
    ctx = spice.context("bias", corner=args.corner)
    cpu_start = cpu_seconds()

    # unit current, pump currents and supply slope at each temperature
    figures, slopes = {}, []
    for temp in TEMPS:
        header = with_temp(ctx.header, temp, ctx.folder)
        name = f"supply_{temp:g}"
        spice.run(supply_deck(header, ctx.netlist, f"{name}.txt"), ctx.folder, name)
        data = measure.read_wrdata(Path(ctx.folder) / f"{name}.txt", ["iunit", "ipump_p", "ipump_i", "vbp"])
        values = supply_figures(data)
        tag = f"{temp:g}c".replace("-", "m")
        figures[f"iunit_{tag}_ua"] = values["iunit_ua"]
        figures[f"supply_slope_{tag}_pct_per_v"] = values["slope"]
        figures[f"ibias_p_{tag}_ua"] = values["ibias_p_ua"]
        figures[f"ibias_i_{tag}_ua"] = values["ibias_i_ua"]
        slopes.append(values["slope"])
    figures["iunit_rise_pct"] = 100 * (figures["iunit_125c_ua"] / figures["iunit_m40c_ua"] - 1)
    figures["supply_slope_max_pct_per_v"] = max(slopes, key=abs)

    # header against its diode condition, ring at its largest current, vdd 5 % low
    ratios = []
    for temp in HEADER_TEMPS:
        header = with_temp(ctx.header, temp, ctx.folder)
        name = f"header_{temp:g}"
        low = spice.Context(header, ctx.netlist, ctx.folder, ctx.corner, temp, HEADER_VDD)
        start = "\n".join(settled_state(low, f"state_{temp:g}"))
        spice.run(header_deck(ctx, header, HEADER_VDD, f"{name}.txt", start), ctx.folder, name)
        data = measure.read_wrdata(Path(ctx.folder) / f"{name}.txt", ["iunit", "ihead", "vr", "vbp", "ph0"])
        ratio, vr = header_ratio(data)
        tag = f"{temp:g}c".replace("-", "m")
        figures[f"header_ratio_{tag}"] = ratio
        figures[f"header_vr_{tag}_v"] = vr
        ratios.append(ratio)
    figures["header_ratio_min"] = min(ratios)
    figures["sim_cpu_s"] = cpu_seconds() - cpu_start

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, measure.MeasureError, BenchError))
