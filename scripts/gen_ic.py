"""Writes the defined start of every macro bench: the `.ic` of each cell's Q and QB, one include a bench
(the design review, DR11: a transient started from ngspice's operating point with nothing held began with every
cell at Q = QB = 0.35 V). Every macro bench starts from the operating point with these nodes held, so that the
periphery starts powered and idle with no word line open (DR12: from uic a word line opened at power-up and flipped
its row; the design notes, The macro benches' start). The pattern's file also holds the idle macro's other states
(STATE_LINES) and its deck takes Newton's first guess of the whole periphery from benches/pattern_guess.inc
(scripts/gen_guess.py).

  pattern_ic.inc   each row holds the inverse of the first word the pattern writes into it
                   (measure/pattern.py, start_words), so that every write of the pattern flips every cell
  decode_ic.inc    row r holds the inverse of r in every nibble, the word the decode bench writes into it
  rbl_hold_ic.inc  every cell holds 1
  standby_ic.inc   row 0 holds 0x0000, every other row 0xFFFF
  power_ic.inc     row 0 holds 0xFFFF, even rows from 2 0x0000, odd rows 0xFFFF (row 15, the row read every
                   cycle, holds 0xFFFF)
  timing_write_ic.inc  every row holds 0xAAAA, the inverse of the word 0x5555 that the write timing bench writes
                   (and the old word of its WD case), so that the write under test flips every cell it reaches
  timing_read_ic.inc   row 0 holds 0x5555, rows 1 and 4 0xAAAA (the rows whose address differs from row 0 in RA0
                   and RA2), row 15 0x00FF (the word read before the read under test), every other row 0x0000

Bit j of a row's word is the cell in column j (Q high for 1). A cell is reached as CELL names it.
Every file also clears the logic's registered write enable (its flop's slave latch and output, LOGIC_START): from
all nodes at 0 V the flop powered up holding 1, and the write pulse that the low phase before edge 0 then made
wrote row 15 (`pattern` at tt with a 5 ns cycle, 2026-12-25). The pattern's file also saves each cell's Q, so that
measure/pattern.py reads the state of every cell at edge 0 instead of assuming it.
Usage: python3 scripts/gen_ic.py OUT_DIR   (writes the seven files there; the committed ones are in benches/)
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
import pattern  # noqa: E402

ROWS, BITS = 16, 16
CELL = "xdut.xcore.xc{row}_{col}"   # the cell inside the macro: its nets are CELL_q and CELL_qb in rf_core, which is
                                    # written flat (scripts/gen_core.py) with the names of the extracted core
PER_LINE = 4                        # cells a line
# The write-enable flop of the logic (kit dfxtp_1, instance named by rtl/build.sh after its register we_q): Q is the
# inverse of a_1059_315#, which is the inverse of the slave node a_891_413#; CLK is low before edge 0, so the slave
# holds what it starts with.
LOGIC_START = (".ic v(xdut.xlogic.xdfxtp_1_we_q.a_891_413#)=0 v(xdut.xlogic.xdfxtp_1_we_q.a_1059_315#)={vdd}"
               " v(xdut.xlogic.we_q)=0")
# The pattern's start holds every state the idle macro keeps with CLK low, as it holds the write-enable flop: the
# slave latches of the 20 other write flops (WAQ0-3, WDQ0-15; Q low) and the read columns' RD latches (LB high, so
# RD low; rf_rcol: with SO low and RLEQB high, LB is held through FP and FN). Left free, the operating point picks
# these states itself, and at 27 C it picked other ones at tt, ff and sf (the design notes, The pattern's start), so
# that no single guess could serve every corner. The read latches (dlxtp) are open with CLK low (LG high) and follow
# RA and RE: they are not held. Each RD latch's FN (between MFN2, on, and MFN1, off) is held too, at 0.7 of the
# supply: its level is set by two subthreshold leakages alone (0.63 to 0.76 of the supply at 27 and -40 C), and at
# ff -40 C, where Newton fell back on the transient operating point, that point left it at 2.8 V, above both rails.
FN_START = 0.7
WRITE_FLOPS = [f"waq{i}" for i in range(4)] + [f"wdq{i}" for i in range(16)]
STATE_LINES = ([f".ic v(xdut.xlogic.xdfxtp_1_{f}.a_891_413#)=0 v(xdut.xlogic.xdfxtp_1_{f}.a_1059_315#)={{vdd}}"
                f" v(xdut.{f})=0" for f in WRITE_FLOPS]
               + [".ic " + " ".join(f"v(xdut.xcore.xrc{j}_lb)={{vdd}}" for j in range(k, k + PER_LINE))
                  for k in range(0, 16, PER_LINE)]
               + [".ic " + " ".join(f"v(xdut.xcore.xrc{j}_fn)={{{FN_START}*vdd}}" for j in range(k, k + PER_LINE))
                  for k in range(0, 16, PER_LINE)])
# The benches that start from the operating point (not uic) also give Newton a first guess of the logic's phase nets
# at their idle levels (.nodeset: held for ngspice's first iterations only, then released, so the operating point
# is the circuit's own). With CLK low (rtl/rf_logic.sv): the clock buffers and CLK_D's delay chain low; LG (the
# NOR of the two) high, and so the write-pulse and release chains from it; PRE_B low (precharging); REN, RLE low;
# WEN and WEND low, the write-enable flop being held at 0. From every other node at 0 V, Newton took 61 iterations
# on the clean decode bench and 117 with the planted fault DR2, past ngspice's limit of 100 (itl1), so that the
# faulted run fell back on dynamic gmin stepping (the design review, DR14); with this guess, 37 on both (the
# design notes, The macro benches' start).
IDLE_LOW = ["xdut.xlogic.clk_b", "xdut.xlogic.clk_f", "xdut.xlogic.dly_d1", "xdut.xlogic.clk_d", "xdut.pre_b",
            "xdut.ren", "xdut.rle", "xdut.wen", "xdut.wend"]
IDLE_HIGH = ["xdut.xlogic.lg", "xdut.xlogic.dly_w1", "xdut.xlogic.dly_w2", "xdut.xlogic.lg_dw", "xdut.xlogic.lg_w",
             "xdut.xlogic.dly_e1", "xdut.xlogic.dly_e2", "xdut.xlogic.lg_de", "xdut.xlogic.lg_e",
             "xdut.xlogic.pre_n"]


def power_words():
    """The power bench reads row 15 every cycle, and edge n writes row max(n - 1, 0) with 0x0000 on even n and
    0xFFFF on odd n. Row r >= 1 starts with the inverse of the word edge r + 1 writes, so each write of edges
    1-16 flips every cell of its row (edge 16 writes row 15 after its read); row 0 starts at 0xFFFF, which
    edge 0 flips to 0x0000 and edge 1 back. Row 15 holds 0xFFFF: every read of edges 0-16 returns all ones."""
    return [0xFFFF] + [0x0000 if r % 2 == 0 else 0xFFFF for r in range(1, ROWS)]


def timing_read_words():
    """The read timing bench: row 0 and the rows one address bit away from it (RA0: row 1, RA2: row 4) hold a word
    and its inverse, so that every bit tells which row was read; row 15 holds 0x00FF, read before the read under
    test, which differs from both."""
    words = [0x0000] * ROWS
    words[0], words[1], words[4], words[15] = 0x5555, 0xAAAA, 0xAAAA, 0x00FF
    return words


BENCHES = {
    "pattern": ("each row holds the inverse of the first word the pattern writes into it",
                pattern.start_words()),
    "decode": ("row r holds the inverse of r in every nibble, the word the bench writes into it",
               [~(r * 0x1111) & 0xFFFF for r in range(ROWS)]),
    "rbl_hold": ("every cell holds 1", [0xFFFF] * ROWS),
    "standby": ("row 0 holds 0x0000, every other row 0xFFFF", [0x0000] + [0xFFFF] * (ROWS - 1)),
    "power": ("row 0 holds 0xFFFF, even rows from 2 0x0000, odd rows 0xFFFF (row 15, read every cycle, all ones)",
              power_words()),
    "timing_write": ("every row holds 0xAAAA, the inverse of the word the write timing bench writes", [0xAAAA] * ROWS),
    "timing_read": ("row 0 holds 0x5555, rows 1 and 4 0xAAAA, row 15 0x00FF, every other row 0x0000",
                    timing_read_words()),
}

UIC = set()   # the benches that start with uic: none (DR12); every one starts from the operating point


def ic_lines(words):
    lines = []
    for row, word in enumerate(words):
        cells = []
        for col in range(BITS):
            cell = CELL.format(row=row, col=col)
            q, qb = ("{vdd}", "0") if word >> col & 1 else ("0", "{vdd}")
            cells.append(f"v({cell}_q)={q} v({cell}_qb)={qb}")
        for k in range(0, BITS, PER_LINE):
            lines.append((".ic " if k == 0 else "+ ") + " ".join(cells[k:k + PER_LINE]))
    return lines


def save_lines():
    names = [f"v({CELL.format(row=r, col=c)}_q)" for r in range(ROWS) for c in range(BITS)]
    return [(".save " if k == 0 else "+ ") + " ".join(names[k:k + 2 * PER_LINE])
            for k in range(0, len(names), 2 * PER_LINE)]


def nodeset_lines():
    nodes = [f"v({n})=0" for n in IDLE_LOW] + [f"v({n})={{vdd}}" for n in IDLE_HIGH]
    return [(".nodeset " if k == 0 else "+ ") + " ".join(nodes[k:k + PER_LINE])
            for k in range(0, len(nodes), PER_LINE)]


def text(bench):
    about, words = BENCHES[bench]
    start = "with uic" if bench in UIC else "from the operating point"
    head = [f"* Generated by scripts/gen_ic.py; do not edit. The defined start of the {bench} bench ({start}):",
            f"* {about}.",
            "* Rows (row 0 first): " + " ".join(f"{w:04X}" for w in words)]
    lines = head + ic_lines(words) + ["* The logic's registered write enable starts cleared: no write before edge 0.",
                                      LOGIC_START]
    if bench == "pattern":
        lines += ["* The idle macro's other states: the write flops' slave latches (Q low) and the RD latches (RD low, FN",
                  f"* at {FN_START} of the supply)."]
        lines += STATE_LINES
    if bench not in UIC:
        lines += ["* Newton's first guess of the logic's phase nets, idle with CLK low (released before the operating",
                  "* point is final; scripts/gen_ic.py says why)."] + nodeset_lines()
    if bench == "pattern":
        lines += ["* Each cell's Q, for the state at edge 0 (measure/pattern.py)."] + save_lines()
    return "\n".join(lines) + "\n"


def main(out_dir):
    out = pathlib.Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        (out / f"{bench}_ic.inc").write_text(text(bench))


if __name__ == "__main__":
    main(sys.argv[1])
