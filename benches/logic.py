#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/logic.py : closed-loop Verilator bench of the control logic
# ---------------------------------------------------------------------------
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
RTL           = ROOT / "rtl"
TB            = ROOT / "tb"
TOP           = "ctrl_bench_top"
SOURCES       = [TB / "ctrl_bench_top.sv", TB / "ctrl_bench.cpp"]
BINARY        = "ctrl_bench"
BUILD_TIMEOUT = 900
RUN_TIMEOUT   = 300
FIGURES       = ("failures", "cases")


class LogicError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------------------
def build_command(folder):
    # -Wall makes any lint warning in the RTL fail the build.
    return ["verilator", "--cc", "--exe", "--build", "-j", "1", "-Wall", "--top-module", TOP,
            "-Mdir", str(folder / "obj"), f"-I{RTL}", *map(str, SOURCES),
            "-CFLAGS", f"-O1 -std=c++17 -I{TB}", "-o", BINARY]


def build(folder):
    if shutil.which("verilator") is None:
        raise LogicError("verilator is not on the path")
    shutil.rmtree(folder / "obj", ignore_errors=True)
    try:
        done = subprocess.run(build_command(folder), cwd=folder, capture_output=True, text=True,
                              timeout=BUILD_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"verilator build timed out after {BUILD_TIMEOUT} s") from None
    (folder / "build.log").write_text(done.stdout + done.stderr)
    binary = folder / "obj" / BINARY
    if done.returncode != 0 or not binary.is_file():
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise LogicError(f"verilator build failed ({done.returncode}): {' | '.join(tail)}")
    return binary


def run(binary, folder):
    try:
        done = subprocess.run([str(binary)], cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"logic bench timed out after {RUN_TIMEOUT} s") from None
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"logic bench exited with {done.returncode}")
    return done.stdout


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
_FIGURE = re.compile(r"^(\w+) = (.*)$")


def parse(text):
    """failures, cases and the listed misses of the bench's output.

    Each figure must appear once as a whole number, and the failures must
    match the listed misses, so a cut or garbled log never reads as a pass."""
    found, misses = {}, []
    for line in text.splitlines():
        if line.startswith("miss: "):
            misses.append(line[len("miss: "):].strip())
            continue
        match = _FIGURE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise LogicError(f"{name} is not a whole number: {value!r}")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LogicError(f"bench output lacks {', '.join(missing)}")
    if found["failures"] != len(misses):
        raise LogicError(f"failures = {found['failures']} but {len(misses)} misses listed")
    if found["cases"] == 0:
        raise LogicError("the bench ran no case")
    return found["failures"], found["cases"], misses


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = spice.command_folder("logic")
    binary = build(folder)
    failures, cases, misses = parse(run(binary, folder))
    for miss in misses:
        print(f"miss: {miss}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"sim_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_entry(main, (LogicError,))
