# ---------------------------------------------------------------------------
# tests/test_logic.py : logic and reset bench figures, Icarus reset test
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from benchload import bench

logic = bench("logic")
reset = bench("reset")

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Logic bench output
# ---------------------------------------------------------------------------
def test_logic_figures_of_a_clean_run():
    assert logic.parse(text("logic_bench_pass.log")) == (0, 3, [])


def test_logic_misses_are_counted_and_listed():
    failures, cases, misses = logic.parse(text("logic_bench_miss.log"))
    assert (failures, cases) == (3, 3)
    assert misses[0] == "cold_n16 never locked"
    assert misses[2] == "div8_dead cal_fail not set"


@pytest.mark.parametrize("name, reason", [
    ("logic_bench_cut.log", "lacks cases"),
    ("logic_bench_garbled.log", "not a whole number"),
    ("logic_bench_unlisted.log", "1 but 0 misses"),
])
def test_logic_bad_output_fails(name, reason):
    with pytest.raises(logic.LogicError, match=reason):
        logic.parse(text(name))


def test_logic_empty_or_doubled_output_fails():
    with pytest.raises(logic.LogicError, match="lacks failures, cases"):
        logic.parse("")
    with pytest.raises(logic.LogicError, match="printed twice"):
        logic.parse("failures = 0\nfailures = 0\ncases = 4\n")
    with pytest.raises(logic.LogicError, match="no case"):
        logic.parse("failures = 0\ncases = 0\n")


def fake_bench(folder, output, code):
    script = folder / "ctrl_bench"
    script.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write({output!r})\nsys.exit({code})\n")
    script.chmod(0o755)
    return script


def test_logic_run_reads_the_bench_output(tmp_path):
    output = text("logic_bench_miss.log")
    assert logic.parse(logic.run(fake_bench(tmp_path, output, 0), tmp_path))[:2] == (3, 3)


def test_logic_crashed_bench_fails_even_with_figures(tmp_path):
    with pytest.raises(logic.LogicError, match="exited with 3"):
        logic.run(fake_bench(tmp_path, text("logic_bench_pass.log"), 3), tmp_path)


def test_logic_build_needs_verilator(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.LogicError, match="verilator is not on the path"):
        logic.build(tmp_path)


def test_logic_bench_exits_nonzero_without_verilator(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], capture_output=True, text=True,
                          env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)}, timeout=60)
    assert done.returncode != 0
    assert "verilator is not on the path" in done.stderr
    assert "failures =" not in done.stdout


# ---------------------------------------------------------------------------
# Reset test output
# ---------------------------------------------------------------------------
def test_reset_figure_of_a_clean_run():
    assert reset.parse(text("logic_reset_pass.log")) == (0, [])


def test_reset_unknown_outputs_are_named():
    assert reset.parse(text("logic_reset_unknown.log")) == (2, ["fine", "reg_rdata"])


@pytest.mark.parametrize("name, reason", [
    ("logic_reset_cut.log", "printed 0 times"),
    ("logic_reset_garbled.log", "not a whole number"),
])
def test_reset_bad_output_fails(name, reason):
    with pytest.raises(reset.ResetError, match=reason):
        reset.parse(text(name))


def test_reset_needs_icarus(monkeypatch, tmp_path):
    monkeypatch.setattr(reset.shutil, "which", lambda tool: None)
    with pytest.raises(reset.ResetError, match="iverilog is not on the path"):
        reset.simulate(reset.RTL, tmp_path)


# ---------------------------------------------------------------------------
# Reset test in Icarus
# ---------------------------------------------------------------------------
def run_reset(tmp_path, rtl):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py"), "--rtl", str(rtl)],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          timeout=300)


def test_reset_of_the_logic_leaves_no_output_unknown(tmp_path):
    done = run_reset(tmp_path, reset.RTL)
    assert done.returncode == 0, done.stderr
    assert "unknown_outputs = 0" in done.stdout.splitlines()


def test_reset_test_finds_a_flop_left_out_of_reset(tmp_path):
    source = reset.RTL.read_text()
    line = "      fine        <= FINE_START;\n      kick        <= 1'b1;\n"
    assert source.count(line) == 1
    broken = tmp_path / "ardsample_ctrl.sv"
    broken.write_text(source.replace(line, "      kick        <= 1'b1;\n"))
    done = run_reset(tmp_path, broken)
    assert done.returncode == 0, done.stderr
    assert "unknown: fine" in done.stdout.splitlines()
    assert "unknown_outputs = 0" not in done.stdout


def test_reset_test_fails_on_a_compile_error(tmp_path):
    broken = tmp_path / "ardsample_ctrl.sv"
    broken.write_text("module ardsample_ctrl (input logic clk;\nendmodule\n")
    done = run_reset(tmp_path, broken)
    assert done.returncode != 0
    assert "compile failed" in done.stderr
