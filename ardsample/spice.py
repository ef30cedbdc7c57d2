# ---------------------------------------------------------------------------
# ardsample/spice.py : ngspice runs for benches and sweeps
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Corners of the locked limits, for runs outside signoff (sweeps, make targets)
CORNERS = {
    "tt": {"process": "TT", "vdd": 0.70, "temp": 25, "rfac": 1.0, "cfac": 1.0},
    "ss": {"process": "SS", "vdd": 0.665, "temp": 125, "rfac": 1.15, "cfac": 1.15},
    "ff": {"process": "FF", "vdd": 0.735, "temp": -40, "rfac": 0.85, "cfac": 0.85},
}


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        raise SimulationError("PDK_ROOT does not hold the asap7 kit")
    return Path(root)


def header(corner="tt", temp=None, vdd=None):
    """Models, temperature and corner parameters, as signoff writes them."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner}")
    settings = CORNERS[corner]
    lines = [
        f".include {pdk_root() / 'asap7/models/ngspice'}/7nm_{settings['process']}.pm",
        f".temp {settings['temp'] if temp is None else temp}",
        f".param vdd={settings['vdd'] if vdd is None else vdd}",
        f".param rfac={settings['rfac']}",
        f".param cfac={settings['cfac']}",
        f".include {ROOT / 'cells/wire.sp'}",
    ]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    """ngspice start-up file: one thread, the kit's BSIM-CMG model."""
    folder = Path(folder)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"osdi {pdk_root() / 'asap7/models/osdi/bsimcmg.osdi'}"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters",
                    re.I | re.M)


def run(deck_text, folder, name="run", timeout=3600):
    """Run one deck in its own folder and return the log. Any ngspice error raises.

    The deck gets a title line of its own, so its text may start with an include."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n" + deck_text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {timeout} s on {deck}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or found:
        raise SimulationError(f"ngspice failed on {deck}: {found[:2] or done.returncode}")
    return text


# Leaf blocks, one file each under cells/
LEAVES = ["refbuf", "timing_gen", "hbinv", "isobuf", "sspd", "pscp", "dtscf", "iscp", "ipath_rc",
          "ring_stage", "coarse_bank", "fine_dac", "ring_supply", "phase_buf", "tspc_div8", "wincomp",
          "lockcomp", "lockdet", "bias", "spine_rep", "gm_servo"]


class Context:
    """Where a bench finds its header and netlist, and where it runs."""

    def __init__(self, header, netlist, folder, corner, temp, vdd):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        self.corner, self.temp, self.vdd = corner, temp, vdd

    def include(self, *assemblies):
        """Deck lines that bring in the header, the leaves and the named assemblies."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / 'cells' / (name + '.sp')}" for name in assemblies]
        return "\n".join(lines) + "\n"


def command_folder(bench):
    """signoff's run folder for a command bench, else one under build/dev."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "dev" / bench
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def context(bench, corner="tt", temp=None):
    """signoff's header, netlist and folder when it runs the bench; else made here for a corner."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Context(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                       os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    settings = CORNERS[corner]
    temp = settings["temp"] if temp is None else temp
    folder = ROOT / "build" / "dev" / f"{bench}_{corner}_{temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, temp=temp))
    missing = [name for name in LEAVES if not (ROOT / "cells" / f"{name}.sp").exists()]
    if missing:
        print(f"note: leaves not yet written, left out of the netlist: {' '.join(missing)}")
    text = "".join((ROOT / "cells" / f"{name}.sp").read_text() + "\n" for name in LEAVES if name not in missing)
    (folder / "cells.spice").write_text(text)
    return Context(folder / "header.spice", folder / "cells.spice", folder, corner, temp, settings["vdd"])


def bench_entry(main, errors):
    """Run a bench's main. A failed simulation or measurement exits 1 with its reason, so
    that signoff never reads a half-printed bench as figures."""
    try:
        main()
    except errors as error:
        print(f"{Path(sys.argv[0]).stem} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


# ---------------------------------------------------------------------------
# Saved operating state
# ---------------------------------------------------------------------------
def read_last_point(path):
    """Node voltages at the last time point of an ASCII raw file (ngspice 'write'
    with filetype=ascii), keyed by node name without v(...)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"raw file {path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path}: not an ASCII raw file with variables and values") from None
    if points < 1 or count < 2:
        raise SimulationError(f"{path}: {points} points of {count} variables")

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise SimulationError(f"{path}: garbled variable line {line.strip()!r}")
        names.append((fields[1], fields[2]))
    if names[0][0] != "time":
        raise SimulationError(f"{path}: first variable is {names[0][0]}, not time")

    # each point is its index followed by count values
    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise SimulationError(f"{path}: {len(tokens)} value tokens, expected {points * (count + 1)}")
    try:
        values = [float(token) for token in tokens[-count:]]
    except ValueError:
        raise SimulationError(f"{path}: non-numeric value in the last point") from None

    state = {"time": values[0]}
    for (name, kind), value in zip(names[1:], values[1:]):
        if kind != "voltage":
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        state[name] = value
    return state


def initial_conditions(state, prefix):
    """.ic lines for the nodes under one instance prefix, device-internal nodes left out."""
    chosen = {name: value for name, value in state.items()
              if name.startswith(prefix) and "#" not in name}
    if not chosen:
        raise SimulationError(f"no saved node under {prefix}")
    return [f".ic v({name})={value:.6g}" for name, value in sorted(chosen.items())]
