#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/bias_slope.py : unit current supply slope of the averaged bias
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import bias  # noqa: E402
from ardsample import spice  # noqa: E402

TEMPS  = (-40, 25, 125)
NODES  = ("ctat_src", "ctat_dn", "ctat_gp", "ptat_src", "lv_g", "cas_g", "mix_d", "ctat_su")
NUMBER = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def without(netlist_text, devices):
    """The netlist with the named devices of the bias subcircuit left out, so that the
    share of one path in the slope can be read."""
    start = netlist_text.find(".subckt bias ")
    end = netlist_text.find(".ends bias", start)
    if start < 0 or end < 0:
        raise bias.BenchError("no bias subcircuit in the netlist")
    body = netlist_text[start:end]
    for device in devices:
        body, count = re.subn(rf"^{re.escape(device)}\s.*$", f"* {device} left out", body, flags=re.M)
        if count != 1:
            raise bias.BenchError(f"{device} is not a device of the bias subcircuit")
    return netlist_text[:start] + body + netlist_text[end:]


def op_deck(header, netlist, vdd):
    """Operating point of the averaged block with the unit-current probe fin."""
    deck = bias.state_deck(header, netlist, vdd)
    deck = deck.replace(".option", "\n".join(bias.probes()) + "\n.option", 1)
    probes = " ".join(f"v(xbias.{node})" for node in NODES)
    return deck.replace("print all", f"print i(eunit) {probes}")


# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------
def read_op(log):
    """Unit current (A, for the forty fins of the diode) and the probed nodes of one
    operating point log; every one must be printed exactly once."""
    values = {}
    for name, value in NUMBER.findall(log):
        key = name.lower()
        if key in values:
            raise bias.BenchError(f"{name} printed twice in the operating point")
        try:
            values[key] = float(value)
        except ValueError:
            raise bias.BenchError(f"{name} = {value} is not a number") from None
    wanted = ["i(eunit)"] + [f"v(xbias.{node})" for node in NODES]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise bias.BenchError(f"operating point printed no {' '.join(missing)}")
    result = {node: values[f"v(xbias.{node})"] for node in NODES}
    result["iunit"] = bias.DIODE_FINS * abs(values["i(eunit)"])
    return result


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--without", nargs="*", default=[], metavar="DEVICE",
                        help="bias devices left out, to find one path's share of the slope")
    args = parser.parse_args()
    ctx = spice.context("bias_slope", corner=args.corner)
    cpu_start = bias.cpu_seconds()

    netlist = Path(ctx.folder) / "averaged_cells.spice"
    netlist.write_text(without(bias.averaged(Path(ctx.netlist).read_text()), args.without))
    for temp in TEMPS:
        header = bias.with_temp(ctx.header, temp, ctx.folder)
        points = {}
        for vdd in (bias.SUPPLY_LOW, bias.SUPPLY_HIGH):
            name = f"op_{temp:g}_{vdd:g}"
            points[vdd] = read_op(spice.run(op_deck(header, netlist, vdd), ctx.folder, name))
        low, high = points[bias.SUPPLY_LOW], points[bias.SUPPLY_HIGH]
        tag = f"{temp:g}c".replace("-", "m")
        print(f"iunit_{tag}_ua = {1e6 * low['iunit']:.4f}")
        print(f"supply_slope_{tag}_pct_per_v = {bias.slope_pct_per_volt(low['iunit'], high['iunit']):.3f}")
        print(f"# {temp:g} C, node and its move from {bias.SUPPLY_LOW} to {bias.SUPPLY_HIGH} V: "
              + ", ".join(f"{node} {low[node]:.4f} V {1e3 * (high[node] - low[node]):+.1f} mV" for node in NODES))
    print(f"sim_cpu_s = {bias.cpu_seconds() - cpu_start:.1f}")


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError, bias.BenchError))
