"""The macro benches' start (the design review, DR12 and DR14), read from the committed decks and includes:
decode, rbl_hold, standby and power start from ngspice's operating point (no uic) with their cells and the
write-enable flop held by .ic and Newton's first guess of the logic's phase nets (.nodeset, scripts/gen_ic.py);
pattern keeps uic. Each of the four prints its word lines' start (measure/wl_start.py)."""
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_ic  # noqa: E402

FROM_OP = ["decode", "rbl_hold", "standby", "power"]


def deck(bench):
    return (ROOT / "benches" / f"{bench}.sp").read_text()


def tran_line(text):
    lines = [line for line in text.splitlines() if line.lower().startswith(".tran")]
    assert len(lines) == 1
    return lines[0].lower()


@pytest.mark.parametrize("bench", FROM_OP)
def test_starts_from_the_operating_point(bench):
    text = deck(bench)
    assert "uic" not in tran_line(text).split()
    assert f".include {bench}_ic.inc" in text
    assert bench not in gen_ic.UIC


def test_pattern_keeps_uic():
    assert "uic" in tran_line(deck("pattern")).split()
    assert "pattern" in gen_ic.UIC
    assert ".nodeset" not in (ROOT / "benches" / "pattern_ic.inc").read_text()


@pytest.mark.parametrize("bench", FROM_OP)
def test_include_holds_cells_and_guesses_the_idle_logic(bench):
    text = (ROOT / "benches" / f"{bench}_ic.inc").read_text()
    assert "(from the operating point)" in text.splitlines()[0]
    held = re.findall(r"v\(xdut\.xcore\.xc\d+_\d+_qb?\)=", text)
    assert len(held) == 512
    assert "v(xdut.xlogic.we_q)=0" in text
    nodeset = text[text.index(".nodeset"):]
    guess = dict(re.findall(r"v\(([\w.]+)\)=(\S+)", nodeset))
    assert guess == {**{n: "0" for n in gen_ic.IDLE_LOW}, **{n: "{vdd}" for n in gen_ic.IDLE_HIGH}}
    # both write enables are guessed low: the clean design's (WEND) and the one the planted fault DR2 uses (WEN)
    assert guess["xdut.wen"] == guess["xdut.wend"] == "0"


@pytest.mark.parametrize("bench", FROM_OP)
def test_the_run_log_accounts_for_the_operating_point(bench):
    control = deck(bench).split(".control", 1)[1]
    assert re.search(r"^run\nrusage time trantime totiter traniter$", control, re.M)
