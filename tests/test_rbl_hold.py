"""The rbl_hold post script (measure/rbl_hold.py) on synthetic transients with known answers.

Each case under tests/cases/rbl_hold/ gives piecewise-linear waveforms (times in ns) and the figures they must give,
or the error they must raise; a variant names its base case and replaces some waveforms or cells. The test samples
every waveform on the union of all knots (so linear interpolation is exact), writes an ngspice binary raw file and
runs the post script on it as signoff does.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import rawfile  # noqa: E402
from measure.rbl_hold import BenchError, analyse  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rbl_hold"
ROWS = COLUMNS = 16


def load(name):
    case = json.loads((CASES / name).read_text())
    if "base" in case:
        base = load(case["base"])
        base["waves"].update(case.get("waves", {}))
        base["cells"].update(case.get("cells", {}))
        base.pop("expect", None)
        for key in ("expect", "error"):
            if key in case:
                base[key] = case[key]
        return base
    return case


def sample(case):
    """{name: array} on the union of the knots, times in seconds, cells' Q included."""
    waves = case["waves"]
    grid = np.unique(np.concatenate([[k[0] for k in knots] for knots in waves.values()]))
    table = {"time": grid * 1e-9}

    def at(knots):
        knots = np.asarray(knots, float)
        return np.interp(grid, knots[:, 0], knots[:, 1])

    for name, knots in waves.items():
        table[name] = at(knots)
    cells = case["cells"]
    for r in range(ROWS):
        for c in range(COLUMNS):
            rule = cells.get(f"{r},{c}", cells["read_row"] if r == 0 else cells["other_rows"])
            if isinstance(rule, str):
                value = table[rule]
            elif isinstance(rule, list):
                value = at(rule)
            else:
                value = np.full(grid.size, float(rule))
            table[f"v(xdut.xcore.xc{r}_{c}_q)"] = value
    for node in ("wwl", "rwl"):   # word lines at 0 V unless a case gives them (the start figures, DR12)
        for r in range(ROWS):
            table.setdefault(f"v(xdut.{node}{r})", np.zeros(grid.size))
    return table


def write_raw(path, table):
    names = list(table)
    header = ["Title: synthetic rbl_hold case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table['time'].size}", "Variables:"]
    header += [f"\t{k}\t{n}\t{'time' if n == 'time' else 'voltage'}" for k, n in enumerate(names)]
    data = np.column_stack([table[n] for n in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "measure" / "rbl_hold.py")], env=env,
                          capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name.strip()] = float(value)
    return out


GOOD = ["known.json", "negative.json", "start_glitch.json"]
BAD = ["so_twice.json", "servo_drift.json", "servo_outside.json", "flip.json", "read_row_one.json",
       "three_edges.json"]


@pytest.mark.parametrize("name", GOOD)
def test_known_answer(name):
    case = load(name)
    got = analyse(sample(case))
    for key, value in case["expect"].items():
        assert got[key] == pytest.approx(value, abs=1e-6), key


@pytest.mark.parametrize("name", BAD)
def test_refused(name):
    case = load(name)
    with pytest.raises(BenchError, match=case["error"]):
        analyse(sample(case))


def test_post_prints_figures_from_raw(tmp_path):
    case = load("known.json")
    write_raw(tmp_path / "rbl_hold.raw", sample(case))
    assert rawfile.read(tmp_path / "rbl_hold.raw")["v(clk)"].size == sample(case)["time"].size
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    for key, value in case["expect"].items():
        assert got[key] == pytest.approx(value, abs=1e-3), key
    assert got["wl_start_pct"] == 0 and got["wwl_start_pct"] == 0 and got["rwl_start_pct"] == 0


def test_post_prints_the_start_glitch(tmp_path):
    # WWL7 to 0.495 V (25 % of 1.98 V) at 2 ns, before the first CLK rise at 5 ns: the start figures show it
    case = load("known.json")
    case["waves"]["v(xdut.wwl7)"] = [[0, 0], [1, 0], [2, 0.495], [3, 0]]
    write_raw(tmp_path / "rbl_hold.raw", sample(case))
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    assert got["wl_start_pct"] == pytest.approx(25.0, abs=1e-3) and got["rwl_start_pct"] == 0


@pytest.mark.parametrize("name", BAD)
def test_post_fails_without_figures(tmp_path, name):
    write_raw(tmp_path / "rbl_hold.raw", sample(load(name)))
    r = run_post(tmp_path)
    assert r.returncode != 0
    assert "margin" not in r.stdout


def test_post_fails_without_raw(tmp_path):
    r = run_post(tmp_path)
    assert r.returncode != 0
    assert r.stdout == ""


def test_post_fails_on_missing_cells(tmp_path):
    table = sample(load("known.json"))
    for name in [n for n in table if n.startswith("v(xdut.xcore.xc")]:
        del table[name]
    write_raw(tmp_path / "rbl_hold.raw", table)
    r = run_post(tmp_path)
    assert r.returncode != 0
    assert r.stdout == ""
