# ---------------------------------------------------------------------------
# tests/test_bias_slope.py : known-answer tests of the DC supply slope bench
# ---------------------------------------------------------------------------
import pytest

from benchload import bench

bias = bench("bias")
slope = bench("bias_slope")

NODES = {"ctat_src": 0.2607, "ctat_dn": 0.3336, "ctat_gp": 0.3752, "ptat_src": 0.0596,
         "lv_g": 0.2640, "cas_g": 0.3221, "mix_d": 0.1091, "ctat_su": 0.0304}

CELL = """.subckt bias ref vbp vdd vss
Rlv_su     lv_g     vss      {200k*rfac}                              $ start-up
Nn_su_ctat vdd      ctat_su  ctat_dn  vss  nmos_lvt nfin=8  l=42n       $ injector
.ends bias
.subckt other a b
Rlv_su a b 1k
.ends other
"""


def log(unit=-1.0e-6, nodes=NODES, extra=""):
    lines = ["Circuit: op", "", f"i(eunit) = {unit:.6e}"]
    lines += [f"v(xbias.{node}) = {value:.6e}" for node, value in nodes.items()]
    return "\n".join(lines) + "\n" + extra


# ---------------------------------------------------------------------------
# read_op
# ---------------------------------------------------------------------------
def test_read_op_scales_the_probe_fin_to_the_diode():
    values = slope.read_op(log(unit=-1.0e-6))
    assert values["iunit"] == pytest.approx(40e-6, rel=1e-9)
    assert values["mix_d"] == pytest.approx(0.1091, rel=1e-9)
    assert values["ctat_dn"] == pytest.approx(0.3336, rel=1e-9)


def test_read_op_rejects_a_missing_node():
    nodes = dict(NODES)
    del nodes["lv_g"]
    with pytest.raises(bias.BenchError):
        slope.read_op(log(nodes=nodes))


def test_read_op_rejects_a_missing_current():
    with pytest.raises(bias.BenchError):
        slope.read_op(log().replace("i(eunit)", "i(vdd)"))


def test_read_op_rejects_a_value_printed_twice():
    with pytest.raises(bias.BenchError):
        slope.read_op(log(extra="v(xbias.mix_d) = 1.0e-01\n"))


def test_read_op_rejects_a_garbled_value():
    with pytest.raises(bias.BenchError):
        slope.read_op(log().replace("v(xbias.cas_g) = 3.221000e-01", "v(xbias.cas_g) = 3.2.2"))


def test_slope_of_the_two_points_keeps_its_sign():
    low = slope.read_op(log(unit=-1.000e-6))["iunit"]
    high = slope.read_op(log(unit=-1.007e-6))["iunit"]
    assert bias.slope_pct_per_volt(low, high) == pytest.approx(10.0, rel=1e-6)
    assert bias.slope_pct_per_volt(high, low) == pytest.approx(-9.93, rel=1e-3)


# ---------------------------------------------------------------------------
# without
# ---------------------------------------------------------------------------
def test_without_leaves_out_the_named_device_of_the_bias_cell_only():
    text = slope.without(CELL, ["Rlv_su"])
    assert "* Rlv_su left out" in text
    assert "Nn_su_ctat vdd" in text
    assert "Rlv_su a b 1k" in text


def test_without_rejects_a_device_the_cell_lacks():
    with pytest.raises(bias.BenchError):
        slope.without(CELL, ["Nn_nokit"])


def test_without_rejects_a_netlist_without_the_bias_cell():
    with pytest.raises(bias.BenchError):
        slope.without(CELL.replace(".subckt bias", ".subckt biax"), ["Rlv_su"])
