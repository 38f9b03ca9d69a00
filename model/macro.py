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
import wl_start  # noqa: E402

from model import netlist  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import gen_ic  # noqa: E402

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


def start_inc(word):
    """The defined start (DR11, DR12): row 0 holds ~W and row 1 W, the inverses of the words edges 0 and A write into
    them, so that both writes flip every cell; the other rows all ones, each read stack on (the most leakage on the
    read bitlines); the write-enable flop cleared; the idle logic's phase nets as Newton's first guess. From the
    bench generator of the other macro benches (scripts/gen_ic.py)."""
    words = [~word & 0xFFFF, word] + [0xFFFF] * (ROWS - 2)
    lines = gen_ic.ic_lines(words) + [gen_ic.LOGIC_START] + gen_ic.nodeset_lines()
    return "\n".join(lines) + "\n"


GUESS_TEMP = 27     # where the idle macro's operating point converges directly (the design notes, The error model)


def guess_body(body):
    """The read deck as a first run: its operating point at GUESS_TEMP and one step, every node saved."""
    out, skip = [], False
    for line in body.splitlines():
        low = line.lower()
        if low.startswith(".save") or (skip and low.startswith("+")):
            skip = True
            continue
        skip = False
        if low.startswith(".include save.inc") or low.startswith(".include guess.inc"):
            continue
        if low.startswith(".tran"):
            out += [f".temp {GUESS_TEMP}", ".tran 1p 2p"]
            continue
        if low.startswith("write read.raw"):
            line = "write guess.raw"
        out.append(line)
    return "\n".join(out) + "\n"


def guess_inc(w):
    """.nodeset of every periphery node at its value in the first run (cells are held by .ic; devices' inner
    nodes, v(m....), are not nodes of the netlist)."""
    nodes = []
    for name, vec in w.items():
        if not name.startswith("v(xdut.") or name.endswith("_q)") and ".xc" in name or name.endswith("_qb)") and ".xc" in name:
            continue
        nodes.append(f"{name}={float(np.atleast_1d(vec)[0]):.4f}")
    if not nodes:
        raise netlist.SimError("macro guess: no periphery node in the first run's raw file")
    return "".join((".nodeset " if k == 0 else "+ ") + " ".join(nodes[k:k + 6]) + "\n" for k in range(0, len(nodes), 6))


def save_inc():
    nodes = [f"v(xdut.xcore.rbl{j}) v(xdut.xcore.xrc{j}_so)" for j in range(BITS)]
    nodes += [f"v(xdut.wwl{r}) v(xdut.rwl{r})" for r in range(ROWS)]
    return "".join(f".save {n}\n" for n in nodes)


def run(folder, word, minutes=20):
    body = (netlist.DECKS / "read.sp").read_text()
    files = [("word.inc", word_inc(word)), ("start.inc", start_inc(word))]
    first = netlist.write_deck(folder, "macro_guess", guess_body(body), files, macro=True)
    netlist.run_deck(first, minutes)
    files += [("save.inc", save_inc()), ("guess.inc", guess_inc(rawfile.read(first / "guess.raw")))]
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
    # the start (DR12): the highest word line before edge A, in % of the macro's rails, as every macro bench prints
    # it (measure/wl_start.py; the project row start_model)
    fig |= wl_start.wl_start(t, clk, [vec(f"v(xdut.wwl{r})") for r in range(ROWS)],
                             [vec(f"v(xdut.rwl{r})") for r in range(ROWS)], lo, hi)
    return fig


def measure(deck, word):
    return analyse(rawfile.read(deck / "read.raw"), word)
