"""The reference of the model: a short read of the extracted macro (model/decks/read.sp), measured as the pattern
bench measures access (measure/pattern.py): from CLK at 50 % (rising) to the last 50 % crossing of an RD bit into
its right value before the compare (0.5 ns before the next edge), worst over the bits; and the steps of the
slowest 1 (CLK to REN 50 %, REN to RWL 90 % of the bounced rails, RWL to SO 50 %, SO to RD) and of the slowest 0
(RWL to the replica's SOR 50 %, SOR to RLEQB 50 % falling, RLEQB to RD)."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
import rawfile  # noqa: E402
from waves import first, last, at, rail_level  # noqa: E402

from model import netlist  # noqa: E402

BITS, ROWS = 16, 16
READ_ROW = 0                    # edge 1 reads row 0 (written at edge 0); edge 0 reads row 1 (written at edge A)
COMPARE_NS = 0.5                # as the pattern: RD compared 0.5 ns before the next edge


def word_for(c_rbl):
    """W: 1 in the column of the largest read bitline (the slowest 1), alternating bits elsewhere."""
    j = int(np.argmax(c_rbl))
    return 0x5555 if j % 2 == 0 else 0xAAAA


def word_inc(word):
    """WD: ~W until 0.5 ns after edge A, W after; each bit a source and a kit buffer on the bounced rails."""
    out = []
    for j in range(BITS):
        a, b = ("0", "{vdd}") if word >> j & 1 else ("{vdd}", "0")
        out.append(f"Vwd{j} wd{j}_i 0 PWL(0 {a} {{ta+0.5e-9}} {a} {{ta+0.6e-9}} {b})")
        out.append(f"Xbuf_wd{j} wd{j}_i vss_b vss_b vdd_b vdd_b wd{j} sky130_fd_sc_hd__buf_2")
    return "\n".join(out) + "\n"


def save_inc():
    nodes = [f"v(xdut.xcore.rbl{j}) v(xdut.xcore.xrc{j}_so)" for j in range(BITS)]
    nodes += [f"v(xdut.wwl{r}) v(xdut.rwl{r})" for r in range(ROWS)]
    return "".join(f".save {n}\n" for n in nodes)


def run(folder, word, minutes=20):
    body = (netlist.DECKS / "read.sp").read_text()
    files = [("word.inc", word_inc(word)), ("save.inc", save_inc())]
    deck = netlist.write_deck(folder, "macro_read", body, files, macro=True)
    log = netlist.run_deck(deck, minutes)
    return deck, log


def analyse(w, word):
    """{figure: value} of the read at edge 1 (and a check of edge 0), times in ns."""
    vec = lambda n: w[n]
    t = vec("time")
    vdd = float(vec("v(vdd_ref)")[0])
    tck = float(vec("v(tck_ref)")[0]) * 1e-9
    t0 = float(vec("v(t0_ref)")[0]) * 1e-9
    lo, hi = vec("v(vss_b)"), vec("v(vdd_b)")
    clk = vec("v(clk)")
    rd = [vec(f"v(rd{j})") for j in range(BITS)]
    edges = [first(t, clk, vdd / 2, +1, t0 - 1e-9 + n * tck) for n in range(2)]
    if None in edges:
        raise netlist.SimError("macro read: CLK misses a rising edge")
    errors, access = 0, {0: [], 1: []}
    slow = {0: (-1.0, None), 1: (-1.0, None)}
    for n, expect in ((0, ~word & 0xFFFF), (1, word)):
        e = edges[n]
        # the compare, 0.5 ns before the next edge as in the pattern; the run ends at CLK fall after edge 1, where
        # the RD latches close, so edge 1's compare is there
        when = min(e + tck - COMPARE_NS * 1e-9, t[-1])
        for j in range(BITS):
            want = expect >> j & 1
            v = at(t, rd[j], when)
            right = v > 0.8 * vdd if want else v < 0.2 * vdd
            errors += not right
            if n != 1:
                continue
            into = last(t, rd[j], vdd / 2, +1 if want else -1, e, when)
            delay = tck if not right or into is None else into - e
            access[want].append(delay)
            if delay > slow[want][0]:
                slow[want] = (delay, j)
    e = edges[1]
    node = lambda n: vec(f"v(xdut.{n})")
    lvl90 = rail_level(lo, hi, 0.9)
    ren = first(t, node("ren"), vdd / 2, +1, e)
    rwl = first(t, node(f"rwl{READ_ROW}"), lvl90, +1, e)
    fig = {"access_macro_ns": max(access[0] + access[1]) * 1e9,
           "access_macro_one_ns": max(access[1]) * 1e9, "access_macro_zero_ns": max(access[0]) * 1e9,
           "macro_bit_errors": errors}
    d1, j1 = slow[1]
    so = first(t, node(f"xcore.xrc{j1}_so"), vdd / 2, +1, e)
    d0, j0 = slow[0]
    sor = first(t, node("xcore.xrrep_sor"), vdd / 2, +1, e)
    leq = first(t, node("xcore.rleqb"), vdd / 2, -1, e)
    if None in (ren, rwl, so, sor, leq):
        raise netlist.SimError("macro read: REN, RWL, SO, SOR or RLEQB never crosses")
    fig |= {"step_clk_ren_ns": (ren - e) * 1e9, "step_ren_rwl_ns": (rwl - ren) * 1e9,
            "step_rwl_so_ns": (so - rwl) * 1e9, "step_so_rd_ns": (e + d1 - so) * 1e9,
            "step_rwl_sor_ns": (sor - rwl) * 1e9, "step_sor_rleqb_ns": (leq - sor) * 1e9,
            "step_rleqb_rd_ns": (e + d0 - leq) * 1e9,
            "macro_slowest_one_bit": j1, "macro_slowest_zero_bit": j0}
    # the power-up (DR12): the highest word line before edge A, in % of VDD; printed, not judged (rows 0 and 1
    # are written after it and read back right, or the bench fails)
    edge_a = first(t, clk, vdd / 2, +1, 0.0)
    before = t < edge_a
    wls = [vec(f"v(xdut.{p}wl{r})") for p in ("w", "r") for r in range(ROWS)]
    fig["macro_wl_powerup_pct"] = max(float(v[before].max()) for v in wls) / vdd * 100
    return fig


def measure(deck, word):
    return analyse(rawfile.read(deck / "read.raw"), word)
