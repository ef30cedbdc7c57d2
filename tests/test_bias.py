# ---------------------------------------------------------------------------
# tests/test_bias.py : known-answer tests of the bias bench measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benchload import NS, bench

bias = bench("bias")

CELL = """* cell
.subckt bias ref vbp vdd vss
Nn_ctat_s1 ctat_src phase1   ctat_cap vss  nmos_lvt nfin=2  l=21n       $ switch
Nn_ctat_s2 ctat_cap phase2   vss      vss  nmos_lvt nfin=2  l=21n       $ switch
Cctat_s    ctat_cap vss      {36f*cfac}                               $ switched capacitor
Nn_ptat_s1 ptat_src phase1   ptat_cap vss  nmos_lvt nfin=4  l=21n       $ switch
Nn_ptat_s2 ptat_cap phase2   vss      vss  nmos_lvt nfin=4  l=21n       $ switch
Cptat_s    ptat_cap vss      {121f*cfac}                              $ switched capacitor
Rrun       run      vss      {2meg*rfac}                              $ leak
.ends bias
.subckt other a b
Nn_x_s1 a c b vss nmos_lvt nfin=1 l=21n
.ends other
"""


# ---------------------------------------------------------------------------
# averaged
# ---------------------------------------------------------------------------
def test_averaged_replaces_each_switched_capacitor_by_its_resistance():
    text = bias.averaged(CELL)
    assert "Ravg_ctat ctat_src ctat_cap {1/((36f*cfac)*2.5e+08)}" in text
    assert "Ravg_ptat ptat_src ptat_cap {1/((121f*cfac)*2.5e+08)}" in text
    assert "Rshort_ctat ctat_cap vss 1" in text and "Rshort_ptat ptat_cap vss 1" in text
    assert "Nn_ctat_s1" not in text and "Nn_ptat_s2" not in text
    assert "Rhold_run run vdd 1" in text and "Rrun " not in text


def test_averaged_rejects_a_cell_without_its_run_leak():
    with pytest.raises(bias.BenchError):
        bias.averaged(CELL.replace("Rrun       run      vss", "Rrun       other    vss"))


def test_averaged_leaves_other_subcircuits_alone():
    assert "Nn_x_s1 a c b vss" in bias.averaged(CELL)


def test_averaged_rejects_a_cell_without_switched_capacitors():
    with pytest.raises(bias.BenchError):
        bias.averaged(".subckt bias a b\nRrun run vss 1k\n.ends bias\n")


def test_averaged_rejects_a_switch_without_its_capacitor():
    with pytest.raises(bias.BenchError):
        bias.averaged(CELL.replace("Cptat_s    ptat_cap", "Cptat_s    other_node"))


def test_averaged_rejects_a_netlist_without_the_bias_cell():
    with pytest.raises(bias.BenchError):
        bias.averaged(CELL.replace(".subckt bias", ".subckt biax"))


# ---------------------------------------------------------------------------
# window_average and slope
# ---------------------------------------------------------------------------
def test_window_average_of_a_ramp_is_its_midpoint():
    time = np.linspace(0.0, 10 * NS, 1001)
    assert bias.window_average(time, 2.0 * time / NS, 2 * NS, 6 * NS) == pytest.approx(8.0, rel=1e-9)


def test_window_average_rejects_a_window_past_the_run():
    time = np.linspace(0.0, 10 * NS, 11)
    with pytest.raises(bias.BenchError):
        bias.window_average(time, time, 5 * NS, 11 * NS)


def test_window_average_rejects_nan():
    time = np.linspace(0.0, 10 * NS, 11)
    values = np.ones(11)
    values[5] = np.nan
    with pytest.raises(bias.BenchError):
        bias.window_average(time, values, 2 * NS, 8 * NS)


def test_slope_is_percent_per_volt_with_its_sign():
    span = bias.SUPPLY_HIGH - bias.SUPPLY_LOW
    assert bias.slope_pct_per_volt(40e-6, 40e-6 * (1 + 0.01 * span)) == pytest.approx(1.0, rel=1e-9)
    assert bias.slope_pct_per_volt(40e-6, 40e-6 * (1 - 0.03 * span)) == pytest.approx(-3.0, rel=1e-9)


def test_slope_rejects_a_dead_current():
    with pytest.raises(bias.BenchError):
        bias.slope_pct_per_volt(0.0, 1e-6)


def test_supply_figures_from_a_stepped_record():
    time = np.arange(0.0, bias.SETTLE + bias.STEP_SETTLE + 0.5 * NS, 1 * NS)
    high = time > bias.SETTLE + 10 * NS
    unit = np.where(high, -1.01e-6, -1.0e-6)
    data = {"time": time, "iunit": unit, "ipump_p": np.full(time.size, -4e-6),
            "ipump_i": np.full(time.size, 2e-6), "vbp": np.full(time.size, 0.35)}
    figures = bias.supply_figures(data)
    assert figures["iunit_ua"] == pytest.approx(bias.DIODE_FINS * 1.0, rel=1e-9)
    assert figures["slope"] == pytest.approx(1.0 / (bias.SUPPLY_HIGH - bias.SUPPLY_LOW), rel=1e-6)
    assert figures["ibias_p_ua"] == pytest.approx(4.0) and figures["ibias_i_ua"] == pytest.approx(2.0)


# ---------------------------------------------------------------------------
# settled_state time step
# ---------------------------------------------------------------------------
def settle_with(monkeypatch, tmp_path, failures):
    """settled_state with ngspice replaced; failures maps a step to its error text."""
    steps = []

    def run(deck, folder, name):
        step = float(deck.split(".tran ")[1].split()[0])
        steps.append(step)
        if step in failures:
            raise bias.spice.SimulationError(failures[step])
        (tmp_path / f"{name}.raw").write_text("raw")
        return ""

    monkeypatch.setattr(bias, "averaged_start", lambda ctx, name: [".ic v(xbias.ctat_gn)=0.27"])
    monkeypatch.setattr(bias.spice, "run", run)
    monkeypatch.setattr(bias.spice, "read_last_point", lambda path: {"time": 3e-7, "xbias.ctat_gn": 0.27, "vbp": 0.4})
    ctx = bias.spice.Context(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, "tt", 25, 0.7)
    return bias.settled_state(ctx), steps


def test_settled_state_runs_at_the_coarse_step_first(monkeypatch, tmp_path):
    lines, steps = settle_with(monkeypatch, tmp_path, {})
    assert steps == [7e-12]
    assert lines == [".ic v(xbias.ctat_gn)=0.27", ".ic v(vbp)=0.4"]


def test_settled_state_falls_back_to_the_fine_step_on_a_stall(monkeypatch, tmp_path):
    _, steps = settle_with(monkeypatch, tmp_path, {7e-12: "Timestep too small; trouble with node ref"})
    assert steps == [7e-12, 5e-12]


def test_settled_state_fails_on_another_error_or_a_stall_at_both_steps(monkeypatch, tmp_path):
    with pytest.raises(bias.spice.SimulationError):
        settle_with(monkeypatch, tmp_path, {7e-12: "unable to open model file"})
    with pytest.raises(bias.spice.SimulationError):
        settle_with(monkeypatch, tmp_path, {7e-12: "timestep too small", 5e-12: "timestep too small"})
