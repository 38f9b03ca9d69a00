"""measure/pattern.py on synthetic waves of the whole pattern at tck = 10 ns with known answers: ideal
piecewise-linear edges built by tests/cases/measure/pattern_waves.py from the timings of
tests/cases/measure/pattern_timing.json, keyed as benches/pattern.sp saves them."""
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "measure"))
import deck_text  # noqa: E402
import pattern  # noqa: E402
import pattern_def as pd  # noqa: E402
import pattern_waves as pw  # noqa: E402
from waves import first  # noqa: E402

TIMING = pw.load()
VDD = TIMING["vdd"]

# The answers, worked out from pattern_timing.json (times after CLK rise e or CLK fall f, in ns; edges
# 0.2 ns wide, so a rising edge passes 90 % 0.16 ns after it passes 10 %).
EXPECT = {
    "bit_errors": 0,
    "bits_checked": 560,          # 35 compares x 16 bits
    "cells_read_both": 256,
    "cells_flipped_both": 256,    # every cell starts opposite to its first word (DR11)
    "access_ns": 2.20,            # the slow read of a 1 (cycle 26, bit 12): RD 50 % at e + 2.20
    "access_one_ns": 2.20,
    "access_zero_ns": 1.50,       # rd_fall
    "rd_dip_pct": 0.0,            # RD moves only where its bit changes (DR10)
    "step_clk_ren_ns": 0.30,      # REN 50 % at e + 0.30
    "step_ren_rwl_ns": 0.41,      # RWL 90 % at e + 0.55 + 0.16 = 0.71, less 0.30
    "step_rwl_so_ns": 0.99,       # the slow bit's SO 50 % at e + 1.70, less 0.71
    "step_so_rd_ns": 0.50,        # 2.20 - 1.70
    "gap_pre_rwl_ns": 0.13,       # cycle 21: RWL 10 % at e + 0.55, PRE_B 90 % at e + 0.42
    "gap_rle_pre_ns": 0.12,       # cycle 37: PRE_B 90 % at f + 0.47, RLE 10 % at f + 0.35
    "gap_rwl_wwl_ns": 0.11,       # cycle 40: WWL 10 % at f + 0.56, RWL 10 % at f + 0.45
    "gap_wwl_release_ns": 0.11,   # cycle 44: WEND 90 % at f + 2.71, WWL 10 % at f + 2.60
    "gap_wwl_waddr_ns": 2.50,     # cycle 10: cycle 11's WA/WD at its e + 0.10 = f + 5.10, WWL 10 % at f + 2.60
    "gap_rlatch_ns": 0.17,        # cycle 27: RAQ 50 % at f + 0.62, after CLK_B 0.20, RLE 0.35, RWL 0.45 (10 %)
    "wl_start_pct": 0.0,          # every WWL and RWL at 0 V up to edge 0 (measure/wl_start.py)
    "wwl_start_pct": 0.0,
    "rwl_start_pct": 0.0,
}
# The same without the overrides and the slow bit: every instance of a window alike.
EXPECT_PLAIN = dict(EXPECT, access_ns=1.80, access_one_ns=1.80, step_rwl_so_ns=0.59, step_so_rd_ns=0.50,
                    gap_pre_rwl_ns=0.15, gap_rle_pre_ns=0.20, gap_rwl_wwl_ns=0.15, gap_wwl_release_ns=0.30,
                    gap_wwl_waddr_ns=2.75, gap_rlatch_ns=0.25)

WRONG = (20, 0)   # cycle 20 reads W(12) = 0xC39C after W(13) = 0xD7BD: bit 0 must fall; it stays at 1


def check(figures, expect, abs_ns=1e-9):
    assert set(figures) == set(expect)
    for name, value in expect.items():
        assert figures[name] == pytest.approx(value, abs=abs_ns), name


@pytest.fixture(scope="module")
def flat():
    return pw.build(TIMING)


@pytest.fixture(scope="module")
def bounced():
    return pw.build(TIMING, bounce=TIMING["bounce"])


def bench_saves():
    """The deck's .save names, with those of the start file it includes (benches/pattern_ic.inc)."""
    return deck_text.saves(ROOT / "benches" / "pattern.sp", ROOT / "benches" / "pattern_ic.inc")


def test_builder_keys_are_the_bench_saves(flat):
    saves = bench_saves()
    assert saves, "no .save in benches/pattern.sp"
    assert sorted(flat) == sorted(["time"] + saves) and len(set(saves)) == len(saves)


def test_analyse_reads_only_saved_vectors(flat):
    class Recording(dict):
        read = set()

        def __getitem__(self, name):
            Recording.read.add(name)
            return dict.__getitem__(self, name)
    pattern.analyse(Recording(flat))
    assert Recording.read <= set(flat)
    assert {"v(xdut.xlogic.re_l)", "v(xdut.xlogic.clk_b)", "v(vss_b)", "v(vdd_b)"} <= Recording.read


def test_case_prerequisites():
    cycles = pd.cycles()
    n, j = TIMING["slow"]["cycle"], TIMING["slow"]["bit"]
    assert cycles[n].re and cycles[n].expect >> j & 1 and not cycles[n - 1].expect >> j & 1
    n, j = WRONG
    assert cycles[n].re and not cycles[n].expect >> j & 1 and cycles[n - 1].expect >> j & 1
    assert cycles[n + 1].expect >> j & 1    # the next read wants 1: the stuck bit is wrong in one compare only


def _moves(a, b):
    """Whether any registered write input (WA or WD) differs between cycles a and b."""
    return a.wa != b.wa or a.wd != b.wd


# Each planted override moves one edge of one window; the window must exist in that cycle.
WINDOW_OF = {
    "pre_b_rise": lambda c, n: c[n].re,                                 # pre_rwl: a read
    "pre_b_fall": lambda c, n: c[n].re,                                 # rle_pre: a read
    "wwl_rise": lambda c, n: c[n].re and c[n].we,                       # rwl_wwl: a read and a write
    "wend_fall": lambda c, n: c[n].we,                                  # wwl_release: a write
    "wreg": lambda c, n: n > 0 and c[n - 1].we and _moves(c[n - 1], c[n]),   # wwl_waddr of cycle n - 1
    "rlatch": lambda c, n: c[n].re and n + 1 < len(c) and c[n + 1].ra != c[n].ra,  # rlatch after a read
}


@pytest.mark.parametrize("override", TIMING["overrides"], ids=lambda o: f"{o['edge']}@{o['cycle']}")
def test_planted_windows_exist_in_their_cycles(override):
    assert WINDOW_OF[override["edge"]](pd.cycles(), override["cycle"])


def test_right_rd(flat):
    check(pattern.analyse(flat), EXPECT)


def test_right_rd_every_window_alike():
    check(pattern.analyse(pw.build(dict(TIMING, overrides=[], slow=None))), EXPECT_PLAIN)


def test_bounced_rails(bounced):
    # The plan's bounce: 150 mV on each rail from CLK rise to CLK fall. Levels follow the rails, so each
    # figure is the one built (the rail-following crossing is interpolated on a 10 ps grid).
    assert bounced["v(vdd_b)"].min() == pytest.approx(VDD - 0.15)
    assert bounced["v(vss_b)"].max() == pytest.approx(0.15)
    check(pattern.analyse(bounced), EXPECT, abs_ns=1e-6)


def test_bounced_case_tells_fixed_levels_apart(bounced):
    # In cycle 21 (a read of row 11) the window PRE_B 90 % to RWL 10 % lies on the bounce's first ramp:
    # against fixed levels (1.62 V and 0.18 V) the same waves give a gap more than 5 ps away from the
    # 0.13 ns built.
    t, e, ra = bounced["time"], pd.edge_ns(21, 10) * 1e-9, pd.cycles()[21].ra
    assert ra == 11
    pre_up = first(t, bounced["v(xdut.pre_b)"], 0.9 * VDD, +1, e - 0.2e-9)
    rwl_open = first(t, bounced[f"v(xdut.rwl{ra})"], 0.1 * VDD, +1, e)
    assert abs((rwl_open - pre_up) * 1e9 - 0.13) > 0.005


def test_wrong_bit_counts_a_whole_cycle():
    n, j = WRONG
    w = pw.build(TIMING, rd_words={n: pd.cycles()[n].expect | 1 << j})
    check(pattern.analyse(w), dict(EXPECT, bit_errors=1, access_ns=10.0, access_zero_ns=10.0,
                                   cells_flipped_both=255))


def test_wrong_one_on_the_slowest_read_leaves_out_the_steps():
    # The slow bit stays 0: its read counts a whole cycle, and no step of a failed read is printed.
    n, j = TIMING["slow"]["cycle"], TIMING["slow"]["bit"]
    w = pw.build(TIMING, rd_words={n: pd.cycles()[n].expect & ~(1 << j)})
    expect = {k: v for k, v in EXPECT.items() if not k.startswith("step_")}
    check(pattern.analyse(w), dict(expect, bit_errors=1, access_ns=10.0, access_one_ns=10.0,
                                   cells_flipped_both=255))


def test_dr3_drop_is_counted():
    # DR3's failing case: RD falls to 0x0000 in the RE-low cycle (cycle 17) after the 0xFFFF read: 16 wrong
    # bits. The next read (W(14) = 0xEBDE) rises again at rd_rise, 1.80 ns: access stays that of the slow bit.
    n = next(n for n, c in enumerate(pd.cycles()) if not c.re and c.expect is not None)
    assert n == 17 and pd.cycles()[n + 1].expect == 0xEBDE
    w = pw.build(TIMING, rd_words={n: 0x0000})
    check(pattern.analyse(w), dict(EXPECT, bit_errors=16, rd_dip_pct=100.0))


def test_one_after_one_dip_counts_from_its_recovery():
    # Cycle 35 reads ~W(1) = 0x1BDE after ~W(0) = 0x0FFF: bit 1 stays 1. A dip through 50 % at e + 1.0 ns, back at
    # e + 2.5 ns, makes it the slowest read of a 1, from the last crossing: access 2.5, SO at 1.30.
    cycles = pd.cycles()
    assert cycles[35].re and cycles[35].expect >> 1 & 1 and cycles[34].expect >> 1 & 1
    w = pw.build(TIMING, dips=[(35, 1, 1.0, 2.5)])
    check(pattern.analyse(w), dict(EXPECT, access_ns=2.5, access_one_ns=2.5, step_rwl_so_ns=0.59,
                                   step_so_rd_ns=1.20, rd_dip_pct=100.0))


@pytest.mark.parametrize("name", ["v(xdut.xlogic.re_l)", "v(xdut.xlogic.clk_b)", "v(rd7)", "v(xdut.wwl3)",
                                  "v(xdut.rwl15)", "v(xdut.wdq9)", "v(vss_b)", "v(tck_ref)", "time"])
def test_missing_vector_raises(flat, name):
    with pytest.raises(pattern.Missing):
        pattern.analyse({k: v for k, v in flat.items() if k != name})


def test_run_stopping_early_raises():
    with pytest.raises(pattern.Missing):
        pattern.analyse(pw.build(TIMING, t_end_ns=400.0))


@pytest.mark.parametrize("t_end_ns", [514.6, 514.95, 514.998])
def test_run_ending_short_of_the_pattern_end_raises(t_end_ns):
    # The pattern ends at edge 51, 515 ns; its last compare is at 514.9 ns. A run ending before that
    # compare (RD would be read from its last point), after it but short of the end, or 2 ps short (over
    # the 1 ps allowed) is refused.
    assert pd.stop_ns(TIMING["tck_ns"]) == pytest.approx(515)
    with pytest.raises(pattern.Missing):
        pattern.analyse(pw.build(TIMING, t_end_ns=t_end_ns))


def test_glitch_in_the_re_low_cycle_is_counted():
    # DR3: with RE low RD holds its word through the cycle; one bit dipping to 0 and back (e + 1.5 to
    # e + 3.0 ns) in the RE-low cycle is one wrong bit, though it is back at 1 by the compare.
    n = next(n for n, c in enumerate(pd.cycles()) if not c.re and c.expect is not None)
    figures = pattern.analyse(pw.build(TIMING, dips=[(n, 0, 1.5, 3.0)]))
    assert figures["bit_errors"] >= 1
    check(figures, dict(EXPECT, bit_errors=1, rd_dip_pct=100.0))


# DR10: RD moves only when its bit does. Cycle 35 reads ~W(1) = 0x1BDE after ~W(0) = 0x0FFF: bit 1 stays 1 and
# bit 13 stays 0.
SAME_ONE, SAME_ZERO = (35, 1), (35, 13)


def test_rd_dip_case_prerequisites():
    cycles = pd.cycles()
    (n, j), (m, k) = SAME_ONE, SAME_ZERO
    assert cycles[n].re and cycles[n].expect >> j & 1 and cycles[n - 1].expect >> j & 1
    assert cycles[m].re and not cycles[m].expect >> k & 1 and not cycles[m - 1].expect >> k & 1


@pytest.mark.parametrize("bounce", [0.0, 0.15])
def test_rd_dip_in_reads_of_the_same_bit(bounce):
    # A 1 read after a 1 sags to 88 % of the swing (e + 1.0 to e + 1.5 ns) and a 0 after a 0 rises to 7 %
    # (e + 2.0 to e + 2.4 ns): neither crosses 50 % (no bit error, access unchanged); the figure is the larger,
    # 12 %, as a fraction of the rails' swing at that instant (with bounce, between the bounced rails).
    (n, j), (m, k) = SAME_ONE, SAME_ZERO
    w = pw.build(TIMING, bounce=bounce, excursions=[(n, j, 1.0, 1.5, 0.88), (m, k, 2.0, 2.4, 0.07)])
    check(pattern.analyse(w), dict(EXPECT, rd_dip_pct=12.0), abs_ns=1e-6)
    w = pw.build(TIMING, bounce=bounce, excursions=[(m, k, 2.0, 2.4, 0.07)])
    check(pattern.analyse(w), dict(EXPECT, rd_dip_pct=7.0), abs_ns=1e-6)


def test_rd_dip_leaves_out_reads_whose_bit_changes():
    # A bit that rises in its read (cycle 19, bit 5: 0 before, 1 now, RD 50 % at e + 1.80) and then sags to
    # 60 % (e + 2.5 to e + 3.0 ns) has changed: not a dip of DR10. Access stays (60 % is above 50 %).
    cycles, (n, j) = pd.cycles(), (19, 5)
    assert cycles[n].re and cycles[n].expect >> j & 1 and not cycles[n - 1].expect >> j & 1
    assert (n, j) != (TIMING["slow"]["cycle"], TIMING["slow"]["bit"])
    check(pattern.analyse(pw.build(TIMING, excursions=[(n, j, 2.5, 3.0, 0.6)])), EXPECT)


def test_rle_pre_window_waits_for_the_clear_enable():
    # The RD latches are closed once RLE is below 10 % and RLEQB above 90 %: in cycle 37 (PRE_B 90 % at
    # f + 0.47) RLEQB moved to f + 0.40, after RLE's f + 0.35, sets the window: 0.07 ns.
    over = TIMING["overrides"] + [{"cycle": 37, "edge": "rleqb_rise", "at": ["f", 0.40, 90]}]
    check(pattern.analyse(pw.build(dict(TIMING, overrides=over))), dict(EXPECT, gap_rle_pre_ns=0.07))


@pytest.mark.parametrize("skip", [20, 17, 50])
def test_missed_clk_edge_raises(skip):
    # A CLK pulse left out (in a read and write cycle, in the RE-low cycle, in the last cycle): the next
    # rising edge is a whole cycle from the one missed.
    cycles = pd.cycles()
    assert cycles[20].re and cycles[20].we and not cycles[17].re and cycles[17].expect is not None
    assert len(cycles) == 51
    with pytest.raises(pattern.Missing, match="CLK misses a rising edge"):
        pattern.analyse(pw.build(TIMING, clk_skip=(skip,)))


@pytest.mark.parametrize("shift", [1.5, -1.5])
def test_clk_edge_more_than_1ns_off_raises(shift):
    with pytest.raises(pattern.Missing, match="CLK misses a rising edge"):
        pattern.analyse(pw.build(TIMING, clk_shift={20: shift}))


def test_clk_edge_within_1ns_is_measured_from_where_it_is():
    # Edge 26 (the slow read of a 1) 0.5 ns late: accepted, and its access counts from the edge as found.
    figures = pattern.analyse(pw.build(TIMING, clk_shift={26: 0.5}))
    assert figures["bit_errors"] == 0
    assert figures["access_one_ns"] == pytest.approx(1.80, abs=1e-9)   # 2.20 - 0.5 < rd_rise of the rest


@pytest.mark.parametrize("early", ["rlatch_re", "rlatch"])
def test_rlatch_window_counts_re_alone_in_the_re_low_cycle(early):
    # Cycle 17 (RE low) closes while the latches pass cycle 18's RE and RA (0 to 14): only CLK_B (10 % at
    # f + 0.20) must be closed first. RE_L alone (rlatch_re), or RA alone (rlatch), moving at f + 0.30
    # while the other moves at f + 0.70 makes that the tightest instance: 0.10 ns.
    cycles = pd.cycles()
    assert not cycles[17].re and cycles[17].expect is not None and cycles[18].re and cycles[18].ra != cycles[17].ra
    over = TIMING["overrides"] + [{"cycle": 17, "edge": early, "at": ["f", 0.30, 50]}]
    check(pattern.analyse(pw.build(dict(TIMING, overrides=over))), dict(EXPECT, gap_rlatch_ns=0.10))


# main(): the post script as the bench calls it, on raw files written from the synthetic waves.


def test_main_prints_the_figures(tmp_path, flat):
    pw.write_raw(tmp_path / "pattern.raw", flat)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "measure" / "pattern.py")], env=env, cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    check(deck_text.figures(run.stdout), EXPECT, abs_ns=1e-5)


@pytest.mark.parametrize("case", ["missing_vector", "stops_early", "missed_edge", "no_file", "truncated"])
def test_main_fails(tmp_path, flat, capsys, case):
    raw = tmp_path / "pattern.raw"
    if case == "missing_vector":
        pw.write_raw(raw, {k: v for k, v in flat.items() if k != "v(xdut.xlogic.re_l)"})
    elif case == "stops_early":
        pw.write_raw(raw, pw.build(TIMING, t_end_ns=400.0))
    elif case == "missed_edge":
        pw.write_raw(raw, pw.build(TIMING, clk_skip=(20,)))
    elif case == "truncated":
        pw.write_raw(raw, flat)
        raw.write_bytes(raw.read_bytes()[:-1000])
    assert pattern.main(["pattern.py", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("pattern.py: ")


def test_main_fails_as_a_process(tmp_path, flat):
    pw.write_raw(tmp_path / "pattern.raw", {k: v for k, v in flat.items() if k != "v(rd3)"})
    run = subprocess.run([sys.executable, str(ROOT / "measure" / "pattern.py"), str(tmp_path)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode != 0
    assert "v(rd3)" in run.stderr and run.stdout == ""


def test_raw_writer_round_trip(tmp_path, flat):
    from rawfile import read
    pw.write_raw(tmp_path / "w.raw", flat)
    back = read(tmp_path / "w.raw")
    assert list(back) == list(flat)
    assert all(np.array_equal(back[k], flat[k]) for k in flat)
