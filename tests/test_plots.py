# ---------------------------------------------------------------------------
# tests/test_plots.py : readers behind the committed plots
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot_tuning = load("plot_tuning")
plot_lock = load("plot_lock")

REPORT = """# band  9: fine 0 4.5000  fine 32 4.7000  fine 63 4.9000 GHz in use
# band  8: fine 0 4.6000  fine 32 4.8000  fine 63 5.0000 GHz
f_low_ghz = 2.7
"""


# ---------------------------------------------------------------------------
# Ring report
# ---------------------------------------------------------------------------
def test_bands_read_and_sorted(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(REPORT)
    bands = plot_tuning.read_bands(path)
    assert [band for band, *_ in bands] == [8, 9]
    assert bands[1] == (9, 4.5, 4.7, 4.9)


def test_bands_falling_span_refused(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(REPORT.replace("fine 63 4.9000", "fine 63 4.6000"))
    with pytest.raises(ValueError):
        plot_tuning.read_bands(path)


def test_bands_missing_or_empty(tmp_path):
    with pytest.raises(OSError):
        plot_tuning.read_bands(tmp_path / "absent.log")
    path = tmp_path / "command.log"
    path.write_text("f_low_ghz = 2.7\n")
    with pytest.raises(ValueError):
        plot_tuning.read_bands(path)


# ---------------------------------------------------------------------------
# Lock trace
# ---------------------------------------------------------------------------
def test_trace_read(tmp_path):
    path = tmp_path / "lock.csv"
    path.write_text("# generated\ntime_ns,phase_error_ps,vi_v\n60.0,25.0,0.35\n64.0,-3.5,0.34\n68.0,0.5,0.345\n")
    time, error, vi = plot_lock.read_trace(path)
    assert time == (60.0, 64.0, 68.0)
    assert error == (25.0, -3.5, 0.5)
    assert vi[1] == 0.34


def test_trace_garbled(tmp_path):
    path = tmp_path / "lock.csv"
    path.write_text("time_ns,vi_v,phase_error_ps\n60.0,0.35,25.0\n64.0,0.34,-3.5\n68.0,0.34,0.5\n")
    with pytest.raises(ValueError):
        plot_lock.read_trace(path)
    path.write_text("time_ns,phase_error_ps,vi_v\n60.0,x,0.35\n64.0,1,0.34\n68.0,1,0.34\n")
    with pytest.raises(ValueError):
        plot_lock.read_trace(path)
