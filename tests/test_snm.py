"""Hold SNM (measure/snm.py) on butterflies with known answers, stored under tests/cases/snm/."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.snm import read_curve, snm  # noqa: E402

CASES = ROOT / "tests" / "cases" / "snm"


def butterfly(name):
    qb_in, q_out = read_curve(CASES / f"{name}_q.csv")
    q_in, qb_out = read_curve(CASES / f"{name}_qb.csv")
    return qb_in, q_out, q_in, qb_out


@pytest.mark.parametrize("name, volts", [
    # ideal step inverters switching at VDD/2 = 0.9 V: the square fills a quarter of the plane
    ("step", 0.90),
    # both halves 1.8 V below 0.6 V, falling linearly to 0 at 1.2 V: the square [0, 0.6] x [1.2, 1.8]
    # has (0, 1.2) on QB = g(Q) and (0.6, 1.8) on Q = f(QB)
    ("pwl", 0.60),
    # Q = f(QB) as in pwl, QB = g(Q) an ideal step at 1.0 V. Lobe with Q low: [1.8 - s, 1.8] x [0, s]
    # needs f(1.8 - s) <= s, 3 s - 1.8 <= s, s <= 0.9. Lobe with Q high: [0, s] x [1.0, 1.0 + s]
    # needs 1.0 + s <= f(s) = 3.6 - 3 s, s <= 0.65. The smaller lobe gives 0.65 V
    ("asym", 0.65),
    # Q = f(QB) an ideal step at 0.9 V; QB = g(Q) never falls below 1.0 V, so Q high is not stable:
    # one state, no second lobe
    ("mono", 0.0),
])
def test_known_butterflies(name, volts):
    assert snm(*butterfly(name)) == pytest.approx(volts, abs=1e-9)


@pytest.mark.parametrize("name", ["pwl", "asym", "mono"])
def test_halves_swapped(name):
    qb_in, q_out, q_in, qb_out = butterfly(name)
    assert snm(q_in, qb_out, qb_in, q_out) == pytest.approx(snm(qb_in, q_out, q_in, qb_out), abs=1e-9)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "measure" / "snm.py")], env=env,
                          capture_output=True, text=True)


def test_post_prints_figure(tmp_path):
    for src, dst in (("asym_q.csv", "hold_q.txt"), ("asym_qb.csv", "hold_qb.txt")):
        (tmp_path / dst).write_text((CASES / src).read_text())
    r = run_post(tmp_path)
    assert r.returncode == 0
    assert r.stdout.strip() == "snm_mv = 650.0"


def test_post_fails_without_files(tmp_path):
    r = run_post(tmp_path)
    assert r.returncode != 0
    assert "snm_mv" not in r.stdout


def test_post_fails_on_unreadable_file(tmp_path):
    (tmp_path / "hold_q.txt").write_text((CASES / "asym_q.csv").read_text())
    (tmp_path / "hold_qb.txt").write_text("0 1.8\n0.5 nan-ish\n")
    r = run_post(tmp_path)
    assert r.returncode != 0
    assert "snm_mv" not in r.stdout
