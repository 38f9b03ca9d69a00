"""scripts/mc.py: its reading of sample folders, its statistics and its exit status, on the case files
of tests/cases/mc/ with hand-worked answers. A stand-in for `signoff sim` (tests/cases/mc/fake_signoff.py)
writes the run folders; nothing is simulated.

Hand-worked figures of the cases (mV; sigma with n - 1):
  ok.csv    snm 600..640 step 10: mean 620, sigma sqrt(250) = 15.811, mean - 4 sigma = 556.754
            trip 500..580 step 20: mean 540, sigma sqrt(1000) = 31.623, mean - 4 sigma = 413.509
  low.csv   snm 200..240 step 10: mean 220, mean - 4 sigma = 156.754 (below 200)
  flip.csv  sample 3 flipped with both bitlines high and printed trip 0
"""
import csv
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mc"
CONFIG = ROOT / "signoff" / "theta_port.toml"

spec = importlib.util.spec_from_file_location("mc", ROOT / "scripts" / "mc.py")
mc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mc)


def case_values(name, column):
    with open(CASES / name, newline="") as f:
        return [float(r[column]) for r in csv.DictReader(f)]


def run_mc(tmp_path, case, benches="cell_hold,cell_write", where=("tt", "1.62", "27", "5"), **env):
    """scripts/mc.py (default: at tt 1.62 V 27 C with 5 samples), the stand-in in place of signoff."""
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    fake = bindir / "signoff"
    fake.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_signoff.py'} \"$@\"\n")
    fake.chmod(0o755)
    e = dict(os.environ, PATH=f"{bindir}:{os.environ['PATH']}", MC_FAKE_CASE=str(CASES / case))
    e.update({k: str(v) for k, v in env.items()})
    cmd = [sys.executable, str(ROOT / "scripts" / "mc.py"), str(CONFIG), *where,
           "--out", str(tmp_path / "mc"), "--benches", benches]
    return subprocess.run(cmd, env=e, capture_output=True, text=True, cwd=ROOT)


def line_of(out, words):
    rows = [ln for ln in out.splitlines() if ln.startswith(words)]
    assert len(rows) == 1, out
    return rows[0].split()


# ---------------------------------------------------------------- statistics and limits


def test_stats_known():
    n, mean, sigma, low = mc.stats(case_values("ok.csv", "snm_mv"))
    assert (n, low) == (5, 600)
    assert mean == pytest.approx(620, abs=1e-9)
    assert sigma == pytest.approx(250 ** 0.5, abs=1e-9)


def test_stats_needs_two():
    with pytest.raises(mc.McError):
        mc.stats([600.0])


@pytest.mark.parametrize("figure, mean_row, sigma_row", [
    ("cell_hold.snm_mv", "hold_snm_mean", "hold_snm_sigma"),
    ("cell_write.trip_mv", "write_trip_mean", "write_trip_sigma"),
])
def test_goal_from_limits(figure, mean_row, sigma_row):
    g = mc.goal_for(figure, *mc.load_config(CONFIG))
    assert (g.mean_row, g.sigma_row, g.k, g.limit) == (mean_row, sigma_row, 4, 200)


def test_no_goal(tmp_path):
    cfg = tmp_path / "c.toml"
    cfg.write_text('[[spec]]\nname = "a"\nfigure = "cell_hold.snm_mv"\nstatistic = "mean"\nmin = 1\n')
    with pytest.raises(mc.McError):
        mc.goal_for("cell_hold.snm_mv", *mc.load_config(cfg))


# ---------------------------------------------------------------- whole runs


def test_ok(tmp_path):
    r = run_mc(tmp_path, "ok.csv")
    assert r.returncode == 0, r.stdout + r.stderr
    hold = line_of(r.stdout, "hold SNM")
    assert hold[2:] == ["tt", "1.62", "27", "5", "620.0", "15.8", "600.0", "556.8", "200", "met"]
    write = line_of(r.stdout, "write trip")
    assert write[2:12] == ["tt", "1.62", "27", "5", "540.0", "31.6", "500.0", "413.5", "200", "met"]
    assert "flipped_both_high 0 in 5 of 5" in r.stdout
    with open(tmp_path / "mc" / "samples.csv", newline="") as f:
        rows = list(csv.DictReader(f))
    snm = [float(x["value"]) for x in rows if x["name"] == "snm_mv"]
    assert snm == case_values("ok.csv", "snm_mv")


def test_goal_missed(tmp_path):
    # signoff itself exits 1 on a missed row
    r = run_mc(tmp_path, "low.csv", benches="cell_hold", MC_FAKE_RC=1)
    assert r.returncode == 1, r.stdout + r.stderr
    assert line_of(r.stdout, "hold SNM")[9:11] == ["156.8", "200"]
    assert "MISSED" in r.stdout


def test_flip_fails(tmp_path):
    r = run_mc(tmp_path, "flip.csv", benches="cell_write", MC_FAKE_RC=1)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "FAILED" in r.stdout
    assert "flipped_both_high 0 in 4 of 5, not in samples 3" in r.stdout


def test_no_run_folders(tmp_path):
    r = run_mc(tmp_path, "ok.csv", MC_FAKE_NORUN=1, MC_FAKE_RC=1)
    assert r.returncode == 2
    assert "no figure" in r.stdout
    assert "met" not in r.stdout


@pytest.mark.parametrize("drop", ["2:snm_mv", "2:trip_mv", "4:flipped_both_high"])
def test_missing_figure(tmp_path, drop):
    r = run_mc(tmp_path, "ok.csv", MC_FAKE_DROP=drop)
    assert r.returncode == 2, r.stdout + r.stderr
    assert "no line" in r.stdout


@pytest.mark.parametrize("name", ["snm_mv", "trip_mv"])
def test_figure_printed_twice(tmp_path, name):
    r = run_mc(tmp_path, "ok.csv", MC_FAKE_TWICE=f"3:{name}")
    assert r.returncode == 2, r.stdout + r.stderr
    assert "2 lines" in r.stdout


def test_values_csv_disagrees(tmp_path):
    r = run_mc(tmp_path, "ok.csv", benches="cell_hold", MC_FAKE_SKEW=0.5)
    assert r.returncode == 2
    assert "ERROR" in r.stdout


def test_signoff_fails_though_met(tmp_path):
    r = run_mc(tmp_path, "ok.csv", benches="cell_hold", MC_FAKE_RC=1)
    assert r.returncode == 2
    assert "ERROR" in r.stdout


def test_too_few_samples(tmp_path):
    # the case file has 5 samples; 6 are asked for
    r = run_mc(tmp_path, "ok.csv", benches="cell_hold", where=("tt", "1.62", "27", "6"))
    assert r.returncode == 2
    assert "expected 1 to 6" in r.stdout


def test_temperature_list_is_an_argument(tmp_path):
    r = run_mc(tmp_path, "ok.csv", benches="cell_hold", where=("tt,ss", "1.62", "-40,85", "5"))
    assert r.returncode == 0, r.stdout + r.stderr
    assert len([ln for ln in r.stdout.splitlines() if ln.startswith("hold SNM")]) == 4
    # every condition has the same samples: the goal is 620 - 4 * 15.8
    assert "620.0 - 4 * 15.8 = 556.8 mV, limit 200: met" in r.stdout
