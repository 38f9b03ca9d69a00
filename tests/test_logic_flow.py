"""The logic's bench and flow helpers: scripts/netlist_logic.py on a netlist as the flow writes it back (its ports
reordered, Yosys's made-up cell names escaped), flow/lvs_count.py on Netgen results (tests/cases/logic/lvs), and the
logic bench (rtl/tb/run.sh) catching a planted fault in a copy of the RTL."""
import copy
import json
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "scripts"))
import netlist_logic  # noqa: E402

KIT = CASES / "kit_tiny.spice"


def convert(tmp_path, design, *extra):
    src = tmp_path / "in.json"
    src.write_text(json.dumps(design))
    out = tmp_path / "out.spice"
    rc = netlist_logic.main([str(src), str(KIT), str(out), "--top", "tiny", "--source", "tiny.sv", *extra])
    return rc, (out.read_text() if out.exists() else None)


@pytest.fixture
def tiny():
    return json.loads((CASES / "tiny.json").read_text())


def as_flow_writes(design):
    """The same module as OpenROAD writes it and Yosys reads it back: ports reversed, made-up names escaped."""
    flow = copy.deepcopy(design)
    mod = flow["modules"]["tiny"]
    mod["ports"] = dict(reversed(list(mod["ports"].items())))
    mod["cells"] = {("\\" + k if k.startswith("$") else k): v for k, v in mod["cells"].items()}
    for cell in mod["cells"].values():
        cell.pop("hide_name", None)
    return flow


def test_flow_netlist_gives_the_same_spice(tmp_path, tiny):
    ref = tmp_path / "ref.json"
    ref.write_text(json.dumps(tiny))
    rc, text = convert(tmp_path, as_flow_writes(tiny), "--ports-like", str(ref))
    assert rc == 0
    assert text == (CASES / "tiny_expected.spice").read_text()


def test_flow_netlist_without_reference_keeps_its_own_order(tmp_path, tiny):
    rc, text = convert(tmp_path, as_flow_writes(tiny))
    assert rc == 0
    assert text != (CASES / "tiny_expected.spice").read_text()


def test_reference_with_other_ports_fails(tmp_path, tiny):
    other = copy.deepcopy(tiny)
    other["modules"]["tiny"]["ports"]["EXTRA"] = {"direction": "input", "bits": [99]}
    ref = tmp_path / "ref.json"
    ref.write_text(json.dumps(other))
    rc, text = convert(tmp_path, as_flow_writes(tiny), "--ports-like", str(ref))
    assert rc == 1 and text is None


def lvs_count(name):
    out = subprocess.run([sys.executable, str(ROOT / "flow" / "lvs_count.py"), str(CASES / "lvs" / f"{name}.json"),
                          str(CASES / "lvs" / f"{name}.out")], capture_output=True, text=True, check=True)
    return out.stdout


def test_lvs_match_counts_zero():
    assert "lvs_violations = 0" in lvs_count("match")


def test_lvs_mismatch_counts_nets_and_devices():
    assert "lvs_violations = 2" in lvs_count("mismatch")


TOOLS = ("yosys", "sta", "iverilog", "vvp")


@pytest.mark.skipif(not all(shutil.which(t) for t in TOOLS) or "PDK_ROOT" not in os.environ,
                    reason="the logic bench needs Yosys, OpenSTA, Icarus and the kit")
def test_logic_bench_catches_unlatched_read_enable(tmp_path):
    """REN taken from the RE pin instead of the latched RE: the bench must count failures."""
    for d in ("rtl", "flow"):
        shutil.copytree(ROOT / d, tmp_path / d)
    src = tmp_path / "rtl" / "rf_logic.sv"
    text = src.read_text()
    planted = text.replace("u_ren (.A(CLK), .B(re_l)", "u_ren (.A(CLK), .B(RE)")
    assert planted != text
    src.write_text(planted)
    run = subprocess.run(["bash", str(tmp_path / "rtl" / "tb" / "run.sh"), str(tmp_path / "out")],
                         capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line and ":" not in line)
    assert int(figures["checks"]) > 0
    assert int(figures["failures"]) > 0
