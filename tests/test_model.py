"""The error model's equations (model/equations.py) and the extraction's sums (model/loads.py) on hand-worked
answers (tests/cases/model/)."""
import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import equations as eq  # noqa: E402
from model import loads  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
C = json.loads((CASES / "equations.json").read_text())
V = np.linspace(0.0, 1.8, 1801)


def test_discharge_constant_currents():
    k = C["discharge_constant"]
    i_net = np.full_like(V, k["i_stack"] - k["i_keeper"])
    assert eq.discharge_time(k["c"], V, i_net, k["v_start"], k["v_trip"]) == pytest.approx(k["answer"], rel=1e-9)


def test_discharge_linear_current():
    k = C["discharge_linear"]
    assert eq.discharge_time(k["c"], V, k["g"] * V, k["v_start"], k["v_trip"]) == pytest.approx(k["answer"], rel=1e-4)


def test_keeper_wins():
    k = C["keeper_wins"]
    i_net = np.full_like(V, k["i_stack"] - k["i_keeper"])
    assert math.isinf(eq.discharge_time(k["c"], V, i_net, k["v_start"], k["v_trip"]))


def test_discharge_wave_meets_the_time():
    k = C["discharge_constant"]
    i_net = np.full_like(V, k["i_stack"] - k["i_keeper"])
    t, v = eq.discharge_wave(k["c"], V, i_net, k["v_start"], 1e-9, 0.15)
    assert np.interp(-k["v_trip"], -v[2:-1], t[2:-1]) - 1e-9 == pytest.approx(k["answer"], rel=1e-3)
    assert np.all(np.diff(t) >= 0)


def test_charge_capacitance():
    k = C["charge_capacitance"]
    t = np.linspace(0, 1.5e-9, 3001)
    x = k["v_top"] + k["slope"] * t
    i_tran = k["c"] * k["slope"] + k["i_dc_per_volt"] * x
    got = eq.charge_capacitance(t, x, i_tran, V, k["i_dc_per_volt"] * V, k["lo"], k["hi"])
    assert got == pytest.approx(k["answer"], rel=1e-3)


def test_hold_level():
    k = C["hold_level"]
    v = np.linspace(0.0, k["vdd_b"], 14701)
    got = eq.hold_level(v, k["k"] * (k["vdd_b"] - v), np.full_like(v, k["i_off"]), k["n_off"])
    assert got == pytest.approx(k["answer"], abs=1e-6)


@pytest.mark.parametrize("k", C["error_probability"])
def test_error_probability(k):
    assert eq.error_probability(k["margin"], k["sigma"]) == pytest.approx(k["answer"], rel=1e-6)


def test_pelgrom_and_trip_sigma():
    k = C["pelgrom"]
    assert eq.pelgrom(k["sigma_ref"], k["w_ref"], k["l_ref"], k["w"], k["l"]) == pytest.approx(k["answer"], rel=1e-3)
    k = C["trip_sigma"]
    assert eq.trip_sigma(k["s_n"], k["s_p"], k["sigma_n"], k["sigma_p"]) == pytest.approx(k["answer"], rel=1e-9)


def test_access_and_error():
    k = C["access"]
    one, zero, worst = eq.access(k["terms"])
    assert (one, zero, worst) == pytest.approx((k["one"], k["zero"], k["answer"]), rel=1e-9)
    k = C["error_pct"]
    assert eq.error_pct(k["model"], k["reference"]) == pytest.approx(k["answer"], rel=1e-9)


def test_trip_level():
    k = C["trip_level"]
    out = np.clip(k["vdd"] - 2 * (V - 0.45), 0, k["vdd"])
    assert eq.trip_level(V, out, k["vdd"]) == pytest.approx(k["answer"], abs=1e-9)


@pytest.mark.parametrize("k", C["rail"])
def test_rail(k):
    assert eq.rail(k["t"], k["vdd"], k["bounce"]) == pytest.approx(k["answer"], abs=1e-12)


def test_core_caps():
    caps = loads.core_caps((CASES / "caps.spice").read_text())
    assert caps["rbl0"] == pytest.approx(12.5e-15, rel=1e-9)
    assert caps["rbl1"] == pytest.approx(3.5e-15, rel=1e-9)
    assert caps["rwl0"] == pytest.approx(2e-15, rel=1e-9)


def test_outside_caps():
    text = (CASES / "caps.spice").read_text()
    assert loads.outside_caps(text, "rbl0", lambda n: n == "rbl1") == pytest.approx(12.0e-15, rel=1e-9)
    assert loads.outside_caps(text, "rbl0", lambda n: False) == pytest.approx(12.5e-15, rel=1e-9)


def test_guess_run_is_the_read_deck_at_27_c_for_its_operating_point_alone():
    # model/macro.py: the first run keeps the circuit and its start, saves every node, and runs one step at 27 C
    from model import macro
    body = ("Vvdd vdd_b 0 1.8\n.include start.inc\n.include guess.inc\n.save v(a) v(b)\n+ v(c)\n"
            ".include save.inc\n.tran 0.2n 30n 0 1n\n.control\nrun\nwrite read.raw\n.endc\n")
    out = macro.guess_body(body).splitlines()
    assert out == ["Vvdd vdd_b 0 1.8", ".include start.inc", ".temp 27", ".tran 1p 2p", ".control", "run",
                   "write guess.raw", ".endc"]


def test_guess_nodeset_holds_the_periphery_not_the_held_cells_nor_device_nodes():
    import numpy as np
    from model import macro
    w = {"time": np.array([0.0, 1e-12]), "v(xdut.wwl0)": np.array([0.01234, 0.5]),
         "v(xdut.xcore.xc0_0_q)": np.array([1.8, 1.8]), "v(xdut.xcore.xc0_0_qb)": np.array([0.0, 0.0]),
         "v(m.xdut.x1.msky130#body)": np.array([0.3, 0.3]), "v(clk)": np.array([0.0, 0.0]),
         "v(xdut.xlogic.x1.a_1#)": np.array([1.79996, 1.8])}
    assert macro.guess_inc(w) == ".nodeset v(xdut.wwl0)=0.0123 v(xdut.xlogic.x1.a_1#)=1.8000\n"
