"""scripts/pex_reduce.py on a hand-written netlist (tests/cases/pex/small.spice), answers worked by hand."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import pex_reduce  # noqa: E402

CASE = ROOT / "tests" / "cases" / "pex" / "small.spice"


def _caps(lines):
    out = {}
    for line in lines:
        if line[:1] == "C":
            _, a, b, v = line.split()
            out[tuple(sorted((a, b)))] = pex_reduce.value(v)
    return out


def test_values():
    assert pex_reduce.value("0.5f") == pytest.approx(0.5e-15)
    assert pex_reduce.value("1.2624e-16") == pytest.approx(1.2624e-16)
    assert pex_reduce.value("3e-17") == pytest.approx(3e-17)
    with pytest.raises(ValueError):
        pex_reduce.value("ten")


def test_small_couplings_go_to_ground_on_both_sides():
    lines = CASE.read_text().splitlines(keepends=True)
    out, kept, moved = pex_reduce.reduce(lines, 0.1e-15)
    caps = _caps(out)
    # A-Y (0.05 fF) and B-Y (0.099 fF) move; A-B (0.2 fF) stays.
    assert (moved, kept) == (2, 1)
    assert caps[("A", "B")] == pytest.approx(0.2e-15)
    assert ("A", "Y") not in caps and ("B", "Y") not in caps
    # A: 1.0 + 0.05; Y: 0.5 + 0.05 + 0.099; B: 0.099 fF to VSS.
    assert caps[("A", "VSS")] == pytest.approx(1.05e-15)
    assert caps[("VSS", "Y")] == pytest.approx(0.649e-15)
    assert caps[("B", "VSS")] == pytest.approx(0.099e-15)
    # Rails and couplings to a rail stay as they are; devices are untouched.
    assert caps[("VDD", "Y")] == pytest.approx(3e-17)
    assert caps[("VDD", "VSS")] == pytest.approx(1e-14)
    assert [l for l in out if l.startswith("X")] == [l for l in lines if l.startswith("X")]
    # The grounded capacitors sit inside the subcircuit.
    assert out.index(".ends blk\n") > max(i for i, l in enumerate(out) if l.startswith("Cg"))


def test_no_ends_is_an_error():
    with pytest.raises(ValueError):
        pex_reduce.reduce(["C0 A B 1f\n"], 0.1e-15)


def test_blank_and_comment_lines_pass_through():
    lines = ["* a comment\n", "\n", ".subckt x A VSS\n", "\n", "C0 A VSS 1f\n", ".ends x\n"]
    out, kept, moved = pex_reduce.reduce(lines, 0.1e-15)
    assert out[:4] == lines[:4] and out[-1] == ".ends x\n"
