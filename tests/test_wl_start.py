"""measure/wl_start.py (the macro benches' start, DR12) on hand-worked waveforms with known answers.

Each case under tests/cases/wl_start/ gives piecewise-linear waveforms (times in ns, volts) of the nodes it names,
the raw file's name (which picks the bench's rails) and the figures they must give, or the error they must raise.
Every other word line stays at default_v (0 V unless given). The test samples every waveform on the union of all
knots, so linear interpolation is exact, and runs the function directly and as the post script on a raw file.
"""
import json
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "measure"))
import wl_start  # noqa: E402
from pattern_waves import write_raw  # noqa: E402
import deck_text  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wl_start"
GOOD = ["clean.json", "wwl_glitch.json", "clk_glitch.json", "rails.json", "at_edge.json"]
BAD = ["no_clk.json"]


def load(name):
    return json.loads((CASES / name).read_text())


def sample(case):
    """{name: array} as rawfile.read gives it, 'time' first, in seconds; every WWL and RWL present."""
    waves = case["waves"]
    grid = np.unique(np.concatenate([[k[0] for k in knots] for knots in waves.values()]))
    out = {"time": grid * 1e-9}
    for name, knots in waves.items():
        knots = np.asarray(knots, float)
        out[name] = np.interp(grid, knots[:, 0], knots[:, 1])
    for node in ("wwl", "rwl"):
        for r in range(16):
            out.setdefault(f"v(xdut.{node}{r})", np.full(grid.size, case.get("default_v", 0.0)))
    return out


def check(got, expect, tol=1e-6):
    assert set(got) == set(expect)
    for key, value in expect.items():
        assert got[key] == pytest.approx(value, abs=tol), key


@pytest.mark.parametrize("name", GOOD)
def test_known_answer(name):
    case = load(name)
    check(wl_start.from_waves(sample(case), case["raw"]), case["expect"])


@pytest.mark.parametrize("name", BAD)
def test_refused(name):
    case = load(name)
    with pytest.raises(wl_start.StartError, match=case["error"]):
        wl_start.from_waves(sample(case), case["raw"])


def run_post(folder, raw):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "measure" / "wl_start.py"), raw], env=env, cwd=folder,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("name", GOOD)
def test_post_prints_figures_from_raw(tmp_path, name):
    case = load(name)
    write_raw(tmp_path / case["raw"], sample(case))
    run = run_post(tmp_path, case["raw"])
    assert run.returncode == 0, run.stderr
    check(deck_text.figures(run.stdout), case["expect"], tol=1e-4)


@pytest.mark.parametrize("case", ["no_clk", "missing_line", "no_file"])
def test_post_fails_without_figures(tmp_path, case):
    if case == "no_clk":
        write_raw(tmp_path / "standby.raw", sample(load("no_clk.json")))
    elif case == "missing_line":
        waves = sample(load("clean.json"))
        del waves["v(xdut.rwl9)"]
        write_raw(tmp_path / "standby.raw", waves)
    run = run_post(tmp_path, "standby.raw")
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.startswith("wl_start.py: ")


def test_post_refuses_an_unknown_raw(tmp_path):
    assert run_post(tmp_path, "other.raw").returncode == 2


@pytest.mark.parametrize("bench", ["decode", "rbl_hold", "standby", "power"])
def test_benches_save_what_it_reads(bench):
    # every macro bench saves CLK, its rails and all 32 word lines (the saves of its deck and its included files)
    saves = set(deck_text.saves(ROOT / "benches" / f"{bench}.sp"))
    lo, hi = wl_start.RAILS[f"{bench}.raw"]
    need = {"v(clk)", hi} | ({lo} if lo else set())
    need |= {f"v(xdut.{node}{r})" for node in ("wwl", "rwl") for r in range(16)}
    assert need <= saves, sorted(need - saves)
