#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/bias.py : bias block unit current, pump currents, supply
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ardsample import spice  # noqa: E402

TEMPS = (-40, 25, 125)
NSEL_ORDER = (2, 0, 1, 3, 4)
SETTLE_NS = 500
WINDOW_NS = 100
AVERAGE_NS = 40
UNIT_FINGERS = 40
RAMP_NS = 20


def with_temp(header_path, temp, folder):
    """Copy of the header with its .temp line replaced."""
    text = Path(header_path).read_text()
    if not re.search(r"^\.temp\b", text, re.M):
        raise spice.SimulationError(f"no .temp line in {header_path}")
    text = re.sub(r"^\.temp\b.*$", f".temp {temp:g}", text, flags=re.M)
    path = Path(folder) / f"header_{temp:g}.spice"
    path.write_text(text)
    return path


def unit_probe():
    # One fin held at the diode's own bias (drain copied from vbp), so it reads the current per fin of the diode.
    return ["Eunit unit_drain 0 vbp 0 1",
            "Np_unit unit_drain vbp vdd vdd pmos_lvt nfin=1 l=42n"]


def unit_deck(header, netlist, vdd):
    lines = [f".include {header}", f".include {netlist}", "",
             f"Vsupply vdd 0 {vdd}",
             "Vref ref 0 0",
             f"Vnsel1 nsel1 0 {vdd}",
             "Xbias ref 0 nsel1 0 vbp ibias_p ibias_i vdd 0 bias",
             "Nn_pump_p ibias_p ibias_p 0 0 nmos_lvt nfin=8 l=42n",
             "Nn_pump_i ibias_i ibias_i 0 0 nmos_lvt nfin=4 l=42n"]
    lines += unit_probe()
    lines += [".op", ".control", "run", "print i(Eunit) v(vbp)", ".endc", ".end", ""]
    return "\n".join(lines)


def window_end(index):
    return SETTLE_NS + index * WINDOW_NS


def pump_deck(header, netlist, vdd):
    """ref running, nsel stepped once the switched-capacitor loop has settled, pumps as their bias diodes."""
    lines = [f".include {header}", f".include {netlist}", ""]

    # supply and reference
    lines += [f"Vsupply vdd_src 0 pwl(0 0 {RAMP_NS}n {vdd})",
              "Rsupply vdd_src vdd 2",
              f"Vref ref_src 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)",
              "Rref ref_src ref 200"]

    # nsel, one window a setting
    for bit in range(3):
        levels = [vdd if (nsel >> bit) & 1 else 0 for nsel in NSEL_ORDER]
        points = [f"0 {levels[0]}"]
        for index in range(1, len(NSEL_ORDER)):
            start = window_end(index - 1)
            points.append(f"{start}n {levels[index - 1]} {start + 0.1}n {levels[index]}")
        lines.append(f"Vnsel{bit} nsel{bit} 0 pwl({' '.join(points)})")

    # block and loads
    lines += ["Xbias ref nsel2 nsel1 nsel0 vbp ibias_p ibias_i vdd 0 bias",
              "Cvbp_load vbp 0 20f",
              "Vsense_p ibias_p pump_p 0",
              "Nn_pump_p pump_p pump_p 0 0 nmos_lvt nfin=8 l=42n",
              "Vsense_i ibias_i pump_i 0",
              "Nn_pump_i pump_i pump_i 0 0 nmos_lvt nfin=4 l=42n"]
    lines += unit_probe()

    # run and measures
    lines += ["", ".option method=gear", f".tran 5p {window_end(len(NSEL_ORDER) - 1)}n 0 5p"]
    lines.append(f".meas tran isupply avg i(Vsupply) from={SETTLE_NS - AVERAGE_NS}n to={SETTLE_NS}n")
    lines.append(f".meas tran iprobe avg i(Eunit) from={SETTLE_NS - AVERAGE_NS}n to={SETTLE_NS}n")
    for index, nsel in enumerate(NSEL_ORDER):
        end = window_end(index)
        lines.append(f".meas tran ip_{nsel} avg i(Vsense_p) from={end - AVERAGE_NS}n to={end}n")
        lines.append(f".meas tran ii_{nsel} avg i(Vsense_i) from={end - AVERAGE_NS}n to={end}n")
    lines += [".end", ""]
    return "\n".join(lines)


def measures(log, names):
    values = {}
    for name in names:
        found = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if not found:
            raise spice.SimulationError(f"no value for {name} in the log")
        values[name] = float(found.group(1))
    return values


def with_mix(netlist, ptat_fingers, folder):
    """Copy of the netlist with the PTAT share of the unit fingers changed."""
    text = Path(netlist).read_text()
    text, found_p = re.subn(r"^(Nn_mix_p\b.*\bm=)\d+", rf"\g<1>{ptat_fingers}", text, flags=re.M)
    text, found_c = re.subn(r"^(Nn_mix_c\b.*\bm=)\d+", rf"\g<1>{UNIT_FINGERS - ptat_fingers}", text, flags=re.M)
    if found_p != 1 or found_c != 1:
        raise spice.SimulationError(f"unit fingers not found in {netlist}")
    path = Path(folder) / f"cells_mix{ptat_fingers}.spice"
    path.write_text(text)
    return path


def unit_currents(ctx, netlist, tag=""):
    figures = {}
    for temp in TEMPS:
        header = with_temp(ctx.header, temp, ctx.folder)
        log = spice.run(unit_deck(header, netlist, ctx.vdd), ctx.folder, f"unit{tag}_{temp:g}")
        values = measures(log, ["i(eunit)"])
        figures[f"iunit_{temp:g}c_ua".replace("-", "m")] = abs(values["i(eunit)"]) * 1e6
    figures["iunit_rise_pct"] = 100 * (figures["iunit_125c_ua"] / figures["iunit_m40c_ua"] - 1)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="standalone corner; signoff passes its own header")
    parser.add_argument("--ptat-fingers", type=int, help="unit current only, with this PTAT share of the fingers")
    args = parser.parse_args()
    ctx = spice.context("bias", corner=args.corner)

    # unit current over temperature
    if args.ptat_fingers is not None:
        if not 0 <= args.ptat_fingers <= UNIT_FINGERS:
            raise spice.SimulationError(f"--ptat-fingers must lie in 0 to {UNIT_FINGERS}")
        netlist = with_mix(ctx.netlist, args.ptat_fingers, ctx.folder)
        for name, value in unit_currents(ctx, netlist, f"_mix{args.ptat_fingers}").items():
            print(f"{name} = {value:.4g}")
        return
    figures = unit_currents(ctx, ctx.netlist)

    # pump currents for every nsel, and supply
    log = spice.run(pump_deck(ctx.header, ctx.netlist, ctx.vdd), ctx.folder, "pump")
    names = ["isupply", "iprobe"] + [f"{kind}_{nsel}" for nsel in NSEL_ORDER for kind in ("ip", "ii")]
    values = measures(log, names)
    for nsel in sorted(NSEL_ORDER):
        figures[f"ibias_p_n{16 + nsel}_ua"] = values[f"ip_{nsel}"] * 1e6
    for nsel in sorted(NSEL_ORDER):
        figures[f"ibias_i_n{16 + nsel}_ua"] = values[f"ii_{nsel}"] * 1e6

    errors = []
    for kind in ("p", "i"):
        centre = figures[f"ibias_{kind}_n18_ua"]
        errors += [abs(figures[f"ibias_{kind}_n{n}_ua"] / centre * n / 18 - 1) * 100 for n in range(16, 21)]
    figures["scale_error_max_pct"] = max(errors)

    # the probe fin draws from the same supply, so it is taken out
    supply = -values["isupply"] - abs(values["iprobe"])
    figures["supply_ua"] = supply * 1e6
    figures["power_uw"] = supply * ctx.vdd * 1e6

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    spice.bench_entry(main, (spice.SimulationError,))
