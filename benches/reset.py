#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/reset.py : Icarus reset test of the control logic
# ---------------------------------------------------------------------------
import argparse
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ardsample import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
RTL     = ROOT / "rtl" / "ardsample_ctrl.sv"
TB      = ROOT / "tb" / "reset_tb.sv"
TIMEOUT = 300


class ResetError(RuntimeError):
    pass


def call(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ResetError(f"{what} timed out after {TIMEOUT} s") from None
    (folder / f"{what}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise ResetError(f"{what} failed ({done.returncode}): {' | '.join(tail)}")
    return done.stdout


def simulate(rtl, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} is not on the path")
    for source in (rtl, TB):
        if not Path(source).is_file():
            raise ResetError(f"{source} does not exist")
    image = folder / "reset.vvp"
    image.unlink(missing_ok=True)
    call(["iverilog", "-g2012", "-o", str(image), str(rtl), str(TB)], folder, "compile")
    return call(["vvp", "-n", str(image)], folder, "run")


# ---------------------------------------------------------------------------
# Figure
# ---------------------------------------------------------------------------
def parse(text):
    """unknown_outputs and the names listed before it; the figure must appear
    once, as a whole number that matches the list."""
    values = re.findall(r"^unknown_outputs = (.*)$", text, re.M)
    if len(values) != 1:
        raise ResetError(f"unknown_outputs printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise ResetError(f"unknown_outputs is not a whole number: {values[0]!r}")
    count = int(values[0])
    names = re.findall(r"^unknown: (\w+)$", text, re.M)
    if count != len(names):
        raise ResetError(f"unknown_outputs = {count} but {len(names)} outputs listed")
    return count, names


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=str(RTL), help="logic source under test")
    args = parser.parse_args()
    count, names = parse(simulate(Path(args.rtl).resolve(), spice.command_folder("reset")))
    for name in names:
        print(f"unknown: {name}")
    print(f"unknown_outputs = {count}")
    print(f"sim_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_entry(main, (ResetError,))
