"""scripts/timing.py: the run log's figures, RD words, outcomes, the bisection and RD's access and retain, on
hand-worked cases (tests/cases/timing/)."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import timing  # noqa: E402

CASES = ROOT / "tests" / "cases" / "timing"


def test_parse_log_reads_each_figure():
    values = timing.parse_log((CASES / "run_write.log").read_text())
    assert values["pin_skew_ns"] == -0.4
    assert values["vdd_v"] == 1.62
    assert values["rd0_a"] == 1.47 and values["rd15_b"] == 0.9
    assert values["t_mv"] == 4.8e-9          # the 'at=' after it is not read as a figure of its own
    assert "at" not in values


def test_word_reads_bits_and_refuses_a_level_between():
    values = timing.parse_log((CASES / "run_write.log").read_text())
    # Row 0 (a): even bits high, odd low: 0x5555. Row b: bit 15 at 0.9 V of 1.62 (56 %): not valid.
    assert timing.word([values[f"rd{j}_a"] for j in range(16)], 1.62) == 0x5555
    assert timing.word([values[f"rd{j}_b"] for j in range(16)], 1.62) is None
    assert timing.word([0.49] * 16, 1.62) is None       # 30 % of 1.62 V is 0.486 V: 0.49 V lies between
    assert timing.word([0.48] * 16, 1.62) == 0
    assert timing.word([1.14] * 16, 1.62) == 0xFFFF     # 70 % is 1.134 V


def test_expected_words_of_each_case():
    # WA0 rising (case 2, dir 1): NEW writes row 1, so row 0 keeps 0xAAAA and row 1 reads 0x5555.
    assert timing.expected("timing_write", 2, 1) == ((0xAAAA, 0x5555), (0x5555, 0xAAAA))
    assert timing.expected("timing_write", 2, 0) == ((0x5555, 0xAAAA), (0xAAAA, 0x5555))
    # WE falling: NEW is no write (row 0 keeps 0xAAAA).
    assert timing.expected("timing_write", 1, 0) == ((0xAAAA,), (0x5555,))
    # RE rising: NEW reads row 0 (0x5555), OLD leaves row 15's 0x00FF on RD.
    assert timing.expected("timing_read", 1, 1) == ((0x5555,), (0x00FF,))
    assert timing.expected("timing_read", 3, 0) == ((0x5555,), (0xAAAA,))


def test_classify():
    new, old = (0xAAAA, 0x5555), (0x5555, 0xAAAA)
    assert timing.classify([0xAAAA, 0x5555], new, old) == "NEW"
    assert timing.classify([0x5555, 0xAAAA], new, old) == "OLD"
    assert timing.classify([0x5555, 0x5555], new, old) == "BAD"     # written into both rows
    assert timing.classify([0x5555, None], new, old) == "BAD"


def oracle(setup_edge, hold_edge, calls):
    """NEW for a change before setup_edge, OLD after hold_edge, BAD between."""
    def probe(skew):
        calls.append(skew)
        outcome = "NEW" if skew < setup_edge else "OLD" if skew > hold_edge else "BAD"
        return outcome, {"skew_ns": skew}
    return probe


def test_search_sharp_boundary():
    calls = []
    new, old, _, _ = timing.search(oracle(-0.137, -0.137, calls), -1.0, 1.0, 0.02)
    assert -0.157 <= new["skew_ns"] < -0.137
    assert -0.137 < old["skew_ns"] <= -0.117
    # two bracket runs and seven halvings of 2 ns down to 15.6 ps
    assert len(calls) == 9


def test_search_splits_at_a_bad_band():
    calls = []
    new, old, _, _ = timing.search(oracle(-0.30, 0.10, calls), -1.0, 1.0, 0.02)
    assert -0.32 <= new["skew_ns"] < -0.30
    assert 0.10 < old["skew_ns"] <= 0.12


def test_search_widens_a_bracket_that_does_not_hold():
    calls = []
    new, old, _, _ = timing.search(oracle(-1.5, -1.5, calls), -1.0, 1.0, 0.02)
    assert calls[:2] == [-1.0, -2.0]
    assert -1.52 <= new["skew_ns"] < -1.5 and -1.5 < old["skew_ns"] <= -1.48


def test_read_waves_access_and_retain():
    # CLK rises through 0.9 V at 5.05 ns and 15.05 ns; bit 0 falls 1.8 -> 0 V from 16.05 to 16.25 ns (10 % of the
    # swing left at 16.07 ns, 50 % at 16.15 ns); bit 1 stays at 1.8 V; bits 2-15 stay at 0 V.
    t = np.linspace(0, 20e-9, 20001)
    clk = np.where(((t > 5.0e-9) & (t < 10e-9)) | (t > 15.0e-9), 1.8, 0.0)
    clk = np.interp(t, t, clk)
    ramp = np.clip((t - 16.05e-9) / 0.2e-9, 0, 1)
    rd = [1.8 * (1 - ramp), np.full_like(t, 1.8)] + [np.zeros_like(t)] * 14
    limit, access, r10, r50 = timing.read_waves(t, clk, rd, 1.8)
    assert limit == 0x0002
    edge = 15.0e-9  # the step clock crosses 0.9 V between samples at 15.0 and 15.001 ns
    assert abs(access - (16.15e-9 - edge) * 1e9) < 0.002
    assert abs(r10 - (16.07e-9 - edge) * 1e9) < 0.002
    assert abs(r50 - (16.15e-9 - edge) * 1e9) < 0.002


def test_search_stops_where_it_stands():
    calls = []
    inner = oracle(-0.137, -0.137, calls)

    def probe(skew):
        return ("STOP", None) if len(calls) >= 4 else inner(skew)
    new, old, setup_left, hold_left = timing.search(probe, -1.0, 1.0, 0.02)
    # brackets at -1 and +1, then 0 (OLD) and -0.5 (NEW): the interval left is 0.5 ns on each side
    assert new["skew_ns"] == -0.5 and old["skew_ns"] == 0.0
    assert setup_left == hold_left == 0.5


def test_summarise_takes_access_from_the_earliest_run_and_the_least_clean_retain(tmp_path):
    import shutil
    for name in ("runs.csv", "timing.csv"):
        shutil.copy(CASES / name, tmp_path / name)
    timing.summarise(tmp_path, "the run", tmp_path)
    lines = (tmp_path / "rd_timing.csv").read_text().splitlines()
    assert lines[0] == "# the run"
    # access: the two runs at each search's earliest skew (1.10, 1.20), not the later RA2 run (1.60);
    # retain: the least over the NEW and OLD runs (0.85 at 10 %, 0.91 at 50 %), not the BAD run's 0.40
    assert lines[2] == "ff,1.2,2,0.85,0.91,4"
    assert (tmp_path / "timing.csv").read_text().startswith("# the run\nkey,pin,corner")
