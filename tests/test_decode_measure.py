"""measure/decode.py on synthetic waves of the decode bench at tck = 10 ns with known answers: ideal
piecewise-linear edges, keyed as benches/decode.sp saves them.

Every node is v(vss_b) + x * (v(vdd_b) - v(vss_b)), its fraction x moving 0 -> 1 or 1 -> 0 in a straight ramp of
0.2 ns (CLK 0.1 ns), placed by the time at which it passes 50 %. Edge n passes 50 % at e = (n + 0.5) * tck, CLK
falls at f = e + tck / 2. Cycle n writes row n (n < 16) with n * 0x1111 and reads row n - 1 (n >= 1):
  RWL[n - 1]    up at e + 0.7, down at e + 4.0
  RD            moves to the word read at e + 2.0 (only the bits that change)
  WWL[n]        up at f + 0.7, down at f + 2.5: below 10 % at f + 2.58
  bitline low   WBL where the bit is 0, WBLB where it is 1: down at f + 0.4, up at f + 2.8: above 10 % at f + 2.72
So the release gap is 2.72 - 2.58 = 0.14 ns in every write and column.
Rails: flat, or the plan's bounce (150 mV on each rail from CLK rise over 1 ns, back after CLK fall over
1 ns), with a point every 10 ps while they move; levels follow the rails, so the figures stay the same.
"""
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "measure"))
import decode  # noqa: E402
from pattern_waves import write_raw  # noqa: E402
import deck_text  # noqa: E402

VDD, TCK, BOUNCE = 1.8, 10.0, 0.15
WIDTH, CLK_WIDTH, STEP = 0.2, 0.1, 0.01
T = {"rwl_up": 0.7, "rwl_down": 4.0, "rd": 2.0, "wwl_up": 0.7, "wwl_down": 2.5, "bl_down": 0.4, "bl_up": 2.8}
GAP = 0.14
# wl_start: no word line above 0 before edge 0 (the macro benches' start, DR12; measure/wl_start.py)
START = {"wl_start_pct": 0.0, "wwl_start_pct": 0.0, "rwl_start_pct": 0.0}
CLEAN = {"wrong_cycles": 0, "wl_wrong_cycles": 0, "bit_errors": 0, "bits_checked": 256, "gap_release_ns": GAP,
         **START}


def saved_names():
    names = ["time", "v(vdd_ref)", "v(tck_ref)", "v(clk)", "v(vdd_b)", "v(vss_b)"]
    names += [f"v(rd{j})" for j in range(16)]
    for node in ("rwl", "wwl", "wbl", "wblb"):
        names += [f"v(xdut.{node}{k})" for k in range(16)]
    return names


def edge(n):
    return (n + 0.5) * TCK


def build(bounce=0.0, wwl_extra=None, wwl_none=(), rwl_row=None, rd_words=None, wwl_down=None, bl_up=None,
          bl_stuck=(), extra_pulses=(), clk_skip=(), clk_shift=None, t_end=None, bl_start=1.0):
    """{name: array} as rawfile.read gives it; times in seconds.

    wwl_extra {cycle: [rows]}: more WWLs open with the addressed one; wwl_none: write cycles with no WWL;
    rwl_row {cycle: row}: the RWL that opens instead; rd_words {cycle: word}: the word RD shows instead;
    wwl_down {cycle: ns after f}: WWL's fall; bl_up {(cycle, column): ns after f}: that low bitline's rise;
    bl_stuck: (cycle, column) whose bitline is not driven low; extra_pulses: (name, up_ns, down_ns[, height])
    more pulses on a node, to a fraction `height` of the swing (default 1); clk_skip: edges left out; clk_shift {edge: ns}: CLK's rise moved;
    bl_start: every bitline's fraction of the swing from t = 0 until its first ramp."""
    end = edge(17) if t_end is None else t_end
    fixed = ("time", "v(vdd_ref)", "v(tck_ref)", "v(vdd_b)", "v(vss_b)")
    ramps = {name: [] for name in saved_names() if name not in fixed}

    def pulse(name, up, down, height=1.0):
        ramps[name] += [(up - WIDTH / 2, WIDTH, height), (down - WIDTH / 2, WIDTH, 0)]

    word = 0
    for n in range(17):
        e, f = edge(n), edge(n) + TCK / 2
        if n not in clk_skip:
            ramps["v(clk)"].append((e + (clk_shift or {}).get(n, 0.0) - CLK_WIDTH / 2, CLK_WIDTH, 1))
        ramps["v(clk)"].append((f - CLK_WIDTH / 2, CLK_WIDTH, 0))
        if n >= 1:
            row = (rwl_row or {}).get(n, n - 1)
            pulse(f"v(xdut.rwl{row})", e + T["rwl_up"], e + T["rwl_down"])
            new = (rd_words or {}).get(n, decode.data(n - 1))
            for j in range(16):
                if (word ^ new) >> j & 1:
                    ramps[f"v(rd{j})"].append((e + T["rd"] - WIDTH / 2, WIDTH, new >> j & 1))
            word = new
        if n < 16:
            rows = ([] if n in wwl_none else [n]) + (wwl_extra or {}).get(n, [])
            for row in rows:
                pulse(f"v(xdut.wwl{row})", f + T["wwl_up"], f + (wwl_down or {}).get(n, T["wwl_down"]))
            for j in range(16):
                if (n, j) in bl_stuck:
                    continue
                side = "wblb" if decode.data(n) >> j & 1 else "wbl"
                up = (bl_up or {}).get((n, j), T["bl_up"])
                ramps[f"v(xdut.{side}{j})"] += [(f + T["bl_down"] - WIDTH / 2, WIDTH, 0), (f + up - WIDTH / 2, WIDTH, 1)]
    for name, up, down, *height in extra_pulses:
        pulse(name, up, down, *height)

    # the time grid: every ramp's ends, and a fine grid while the rails move
    rail_t, rail_x = [0.0], [0.0]
    for n in range(18):
        e = edge(n)
        rail_t += [e, e + 1, e + TCK / 2, e + TCK / 2 + 1]
        rail_x += [0.0, 1.0, 1.0, 0.0]
    grid = [np.array([0.0, end]), np.array(rail_t)]
    grid += [np.array([b, b + w]) for rs in ramps.values() for b, w, _ in rs]
    if bounce:
        grid += [np.arange(t0, t0 + 1, STEP) for t0 in rail_t[1::2]]
    t = np.unique(np.round(np.concatenate(grid), 9))
    t = t[t <= end + 1e-9]
    b = bounce * np.interp(t, rail_t, rail_x)
    lo, hi = b, VDD - b

    out = {"time": t * 1e-9, "v(vdd_ref)": np.full(t.size, VDD), "v(tck_ref)": np.full(t.size, TCK),
           "v(vdd_b)": hi, "v(vss_b)": lo}
    for name, rs in ramps.items():
        start = bl_start if re.fullmatch(r"v\(xdut\.wblb?\d+\)", name) else 0.0
        times, values, now = [0.0], [start], start
        for begin, width, value in sorted(rs):
            if value == now:
                continue
            assert begin >= times[-1] - 1e-12, f"{name}: ramps overlap at {begin} ns"
            times += [begin, begin + width]
            values += [now, value]
            now = value
        times.append(max(end, times[-1]))
        values.append(now)
        out[name] = lo + np.interp(t, times, values) * (hi - lo)
    return {name: out[name] for name in saved_names()}


def check(figures, expect, abs_ns=1e-9):
    assert set(figures) == set(expect)
    for name, value in expect.items():
        assert figures[name] == pytest.approx(value, abs=abs_ns), name


def bench_saves():
    return deck_text.saves(ROOT / "benches" / "decode.sp")


@pytest.fixture(scope="module")
def flat():
    return build()


def test_builder_keys_are_the_bench_saves(flat):
    saves = bench_saves()
    assert saves, "no .save in benches/decode.sp"
    assert list(flat) == ["time"] + saves


def test_clean(flat):
    check(decode.analyse(flat), CLEAN)


def test_clean_with_bounce():
    w = build(bounce=BOUNCE)
    assert w["v(vdd_b)"].min() == pytest.approx(VDD - BOUNCE)
    assert w["v(vss_b)"].max() == pytest.approx(BOUNCE)
    check(decode.analyse(w), CLEAN, abs_ns=1e-6)


# A wrong word line: each case counts its cycles, and a word read right in a wrong cycle is counted once.
@pytest.mark.parametrize("case, kwargs, cycles, gap", [
    # the write select of row 5 aliased onto row 6's: no WWL in cycle 5, WWL5 with WWL6 in cycle 6
    ("write alias", dict(wwl_none=(5,), wwl_extra={6: [5]}), 2, -TCK),
    # a stray write into row 12 (not yet written) in cycle 3: its own write would hide it from the reads
    ("stray write", dict(wwl_extra={3: [12]}), 1, GAP),
    # cycle 9 reads row 3 in place of row 8 (RD is built right, so only the word line tells)
    ("read row", dict(rwl_row={9: 3}), 1, GAP),
    # a read word line open in the RE-low cycle 0
    ("read in cycle 0", dict(extra_pulses=[("v(xdut.rwl0)", edge(0) + 0.7, edge(0) + 4.0)]), 1, GAP),
    # a write word line open in the WE-low cycle 16
    ("write in cycle 16", dict(extra_pulses=[("v(xdut.wwl2)", edge(16) + 5.7, edge(16) + 7.5)]), 1, GAP),
    # a read word line open during the power-up, before edge 0
    ("power-up", dict(extra_pulses=[("v(xdut.rwl7)", 1.0, 2.0)]), 1, GAP),
])
def test_wrong_word_line(case, kwargs, cycles, gap):
    # the power-up case's RWL7 reaches the full swing before edge 0: 100 % (DR12's figure)
    start = dict(wl_start_pct=100.0, rwl_start_pct=100.0) if case == "power-up" else {}
    check(decode.analyse(build(**kwargs)), dict(CLEAN, wrong_cycles=cycles, wl_wrong_cycles=cycles,
                                                gap_release_ns=gap, **start))


def test_word_line_glitch_before_edge_0():
    # WWL0 to 40 % of the swing for about 0.3 ns before edge 0 (DR12's failing case, scaled down): below 50 % it
    # is no open word line, so no cycle is wrong, but the start figures show it; a later, higher RWL pulse
    # (after edge 0, in the RE-low cycle 0) does not count in them.
    w = build(extra_pulses=[("v(xdut.wwl0)", 0.3, 0.5, 0.4), ("v(xdut.rwl1)", edge(0) + 0.7, edge(0) + 1.0, 0.3)])
    check(decode.analyse(w), dict(CLEAN, wl_start_pct=40.0, wwl_start_pct=40.0))


def test_word_line_below_half_is_not_open():
    # a stray WWL that rises to 40 % of the swing and back in cycle 7 is not an open word line; its release gap
    # is still measured (it passes 10 %), but it falls at f + 1.5, before the addressed one
    f = edge(7) + TCK / 2
    check(decode.analyse(build(extra_pulses=[("v(xdut.wwl9)", f + 1.0, f + 1.5, 0.4)])), CLEAN)


def test_word_read_wrong():
    # cycle 7 reads row 6 = 0x6666: bit 0 should be 0, RD shows 1
    check(decode.analyse(build(rd_words={7: 0x6667})), dict(CLEAN, wrong_cycles=1, bit_errors=1))


def test_word_read_wrong_in_a_wrong_word_line_cycle_counts_once():
    check(decode.analyse(build(rwl_row={9: 3}, rd_words={9: 0x3333})),
          dict(CLEAN, wrong_cycles=1, wl_wrong_cycles=1, bit_errors=12))   # 0x3333 ^ 0x8888 = 0xBBBB


def test_late_wwl_close():
    # cycle 4's WWL falls at f + 2.9 (below 10 % at f + 2.98) after the bitlines rise through 10 % at f + 2.72:
    # the cell just written sees both bitlines high while its word line is open (DR2)
    check(decode.analyse(build(wwl_down={4: 2.9})), dict(CLEAN, gap_release_ns=2.72 - 2.98))


def test_early_release_of_one_column():
    # cycle 10, column 7: its low bitline rises at f + 2.70 (10 % at f + 2.62): gap 0.04 ns, below the 0.1 ns row
    check(decode.analyse(build(bl_up={(10, 7): 2.70})), dict(CLEAN, gap_release_ns=0.04))


def test_release_from_the_last_wwl_to_close():
    # a stray WWL in cycle 11 closing after the addressed one sets the gap: it falls at f + 2.6 (10 % at f + 2.68)
    w = build(extra_pulses=[("v(xdut.wwl13)", edge(11) + 5 + 0.7, edge(11) + 5 + 2.6)])
    check(decode.analyse(w), dict(CLEAN, wrong_cycles=1, wl_wrong_cycles=1, gap_release_ns=2.72 - 2.68))


def test_bitline_not_driven_low():
    check(decode.analyse(build(bl_stuck={(3, 2)})), dict(CLEAN, gap_release_ns=-TCK))


def test_bitline_not_released_before_the_next_edge():
    # cycle 12, column 0: the low bitline rises only 5.5 ns after CLK fall, after edge 13
    check(decode.analyse(build(bl_up={(12, 0): 5.5})), dict(CLEAN, gap_release_ns=-TCK))


@pytest.mark.parametrize("name", ["v(rd4)", "v(xdut.wwl3)", "v(xdut.rwl15)", "v(xdut.wbl9)", "v(xdut.wblb0)",
                                  "v(vss_b)", "v(vdd_b)", "v(tck_ref)", "v(clk)", "time"])
def test_missing_vector_raises(flat, name):
    with pytest.raises(decode.Missing):
        decode.analyse({k: v for k, v in flat.items() if k != name})


@pytest.mark.parametrize("t_end", [100.0, 174.0])
def test_run_stopping_early_raises(t_end):
    with pytest.raises(decode.Missing):
        decode.analyse(build(t_end=t_end))


@pytest.mark.parametrize("skip", [0, 9, 16])
def test_missed_clk_edge_raises(skip):
    with pytest.raises(decode.Missing, match="CLK misses a rising edge"):
        decode.analyse(build(clk_skip=(skip,)))


def test_clk_edge_more_than_1ns_off_raises():
    with pytest.raises(decode.Missing, match="CLK misses a rising edge"):
        decode.analyse(build(clk_shift={8: 1.5}))


# main(): the post script as the bench calls it, on raw files written from the synthetic waves.


def test_main_prints_the_figures(tmp_path, flat):
    write_raw(tmp_path / "decode.raw", flat)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "measure" / "decode.py")], env=env, cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    check(deck_text.figures(run.stdout), CLEAN, abs_ns=1e-5)


@pytest.mark.parametrize("case", ["missing_vector", "stops_early", "missed_edge", "no_file"])
def test_main_fails(tmp_path, flat, capsys, case):
    raw = tmp_path / "decode.raw"
    if case == "missing_vector":
        write_raw(raw, {k: v for k, v in flat.items() if k != "v(xdut.wblb5)"})
    elif case == "stops_early":
        write_raw(raw, build(t_end=120.0))
    elif case == "missed_edge":
        write_raw(raw, build(clk_skip=(4,)))
    assert decode.main(["decode.py", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("decode.py: ")


def test_floating_pair_before_the_first_write():
    # Before the first write every bitline floats low (the operating point's leakage level), and the one cycle 0
    # drives low drifts up through 10 % and back (0 -> 15 % from f to f + 0.4, as the bounce returns)
    # before its driver takes it at f + 0.4 and WWL opens at f + 0.7: that drift is no release; the release gap
    # stays 0.14 ns. The other side of each pair stays low until its own first drive, which is no write error.
    f = edge(0) + TCK / 2
    w = build(bl_start=0.0, extra_pulses=[("v(xdut.wbl0)", f + 0.1, f + 0.3, 0.15)])
    x = (w["v(xdut.wbl0)"] - w["v(vss_b)"]) / (w["v(vdd_b)"] - w["v(vss_b)"])
    t = w["time"] * 1e9
    assert x[t < f].max() < 0.1 and x[(t > f) & (t < f + 0.4)].max() > 0.1   # the case holds the drift
    check(decode.analyse(w), CLEAN)
