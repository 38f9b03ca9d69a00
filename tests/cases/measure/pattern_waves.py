"""Synthetic waveforms of the `pattern` bench, keyed as benches/pattern.sp saves them, for known-answer tests
of measure/pattern.py.

Every node is an ideal piecewise-linear wave between the rails: v = v(vss_b) + x * (v(vdd_b) - v(vss_b)),
with its fraction x going 0 -> 1 or 1 -> 0 in a straight ramp of width_ns (clk_width_ns for CLK). An edge is
placed by the time at which it passes a given percentage of the swing, so that each window of
measure/pattern.py is a plain difference of two numbers of the timing file (tests/cases/measure/
pattern_timing.json). Edge n of CLK passes 50 % at e = pattern_def.edge_ns(n, tck) and falls through 50 % at
f = e + tck / 2. Times are built in ns and returned in seconds, as ngspice writes them.

What each node does (a cycle's `re`, `we`, `ra`, `wa`, `wd` and `expect` come from measure/pattern_def.py):
  clk, clk_b, pre_b          every cycle
  ren, rle, rwl[ra]          every read cycle
  xcore.rleqb                every read cycle: the replica's clear enable falls (rleqb_fall) and rises
                             again after CLK fall (rleqb_rise); xcore.rblr and xcore.xrrep_sor are left at 0
                             (measure/pattern.py reads neither)
  so[j]                      every read cycle whose word has bit j = 1; rbl[j] is its inverse
  rd[j]                      moves to the cycle's RD word (`expect` unless given), at rd_rise / rd_fall
  raq[i], re_l               the next cycle's RA and RE, passed by the read latches at `rlatch` (RA) and
                             `rlatch_re` (RE) (CLK low); two names, so that one can be moved alone
  waq[i], wdq[k]             the cycle's WA and WD, registered at `wreg` after CLK rise
  xcore.xc{r}_{j}_q          flat at the bench's defined start (the inverse of the row's first word)
  wwl[wa], wend, wen         every write cycle (wen takes WEND's edges; measure/pattern.py reads neither
                             wen nor rbl)
Rails: flat at 0 and vdd, or with the plan's bounce: VDD down and VSS up by `bounce` volts over 1 ns from
each CLK rise, held to CLK fall, back over 1 ns. While the rails move, the time grid has a point every
10 ps, so that a crossing of a rail-following level is found to well under 0.1 ps.
"""

import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "measure"))
import pattern_def as pd  # noqa: E402

TIMING = pathlib.Path(__file__).resolve().parent / "pattern_timing.json"
BOUNCE_STEP_NS = 0.01


def load(path=TIMING):
    return json.loads(pathlib.Path(path).read_text())


def saved_names():
    """The vectors of benches/pattern.sp's .save, in its order, and 'time' first."""
    names = ["time", "v(vdd_ref)", "v(tck_ref)", "v(clk)", "v(vdd_b)", "v(vss_b)"]
    names += [f"v(rd{j})" for j in range(pd.BITS)]
    names += [f"v(xdut.{n})" for n in ("pre_b", "rle", "ren", "wen", "wend")]
    names += [f"v(xdut.rwl{r})" for r in range(pd.WORDS_N)] + [f"v(xdut.wwl{r})" for r in range(pd.WORDS_N)]
    names += ["v(xdut.xlogic.re_l)", "v(xdut.xlogic.clk_b)"]
    names += [f"v(xdut.waq{i})" for i in range(4)] + [f"v(xdut.raq{i})" for i in range(4)]
    names += [f"v(xdut.wdq{k})" for k in range(pd.BITS)]
    names += [f"v(xdut.xcore.rbl{j})" for j in range(pd.BITS)]
    names += [f"v(xdut.xcore.xrc{j}_so)" for j in range(pd.BITS)]
    names += ["v(xdut.xcore.rleqb)", "v(xdut.xcore.rblr)", "v(xdut.xcore.xrrep_sor)"]
    names += [f"v(xdut.xcore.xc{r}_{j}_q)" for r in range(pd.WORDS_N) for j in range(pd.BITS)]
    return names


class _Wave:
    """A fraction 0..1 over time, as a start value and a list of ramps."""

    def __init__(self, name, start=0):
        self.name, self.start, self.ramps = name, start, []

    def to(self, value, begin, width):
        self.ramps.append((begin, begin + width, value))

    def points(self, t_end):
        times, values, now, end_last = [0.0], [self.start], self.start, -np.inf
        for begin, end, value in sorted(self.ramps):
            if value == now:
                continue
            if begin < end_last:
                raise ValueError(f"{self.name}: a ramp at {begin:.3f} ns starts before the last one ends")
            times += [begin, end]
            values += [now, value]
            now, end_last = value, end
        times.append(max(t_end, times[-1]))
        values.append(now)
        return np.array(times), np.array(values, float)


def build(timing, rd_words=None, dips=(), clk_skip=(), clk_shift=None, bounce=0.0, t_end_ns=None, excursions=()):
    """Returns {name: array} as rawfile.read gives it.

    rd_words: {cycle: word} replacing the RD word a cycle shows (default: its `expect`; RD holds where
    that is None). dips: (cycle, bit, down_ns, up_ns): RD bit passes 50 % down and back up at these times
    after CLK rise. clk_skip: cycles whose CLK pulse is left out. clk_shift: {cycle: ns}, CLK's rising edge
    of that cycle moved by so much (its fall and every other node stay). t_end_ns: where the run stops
    (default: the pattern's end, as the bench's .tran). excursions: (cycle, bit, away_ns, back_ns, level):
    RD bit leaves its value (the cycle's word) at away_ns after CLK rise for `level` (a fraction of the
    swing) and is back at back_ns, each a whole ramp starting then (DR10)."""
    tck, vdd, width, cw = timing["tck_ns"], timing["vdd"], timing["width_ns"], timing["clk_width_ns"]
    cycles = pd.cycles()
    t_end = pd.stop_ns(tck) if t_end_ns is None else t_end_ns
    rd_words = {int(k): v for k, v in (rd_words or {}).items()}
    overrides = {(o["cycle"], o["edge"]): o["at"] for o in timing.get("overrides", [])}
    slow = timing.get("slow")

    def when(n, name, bit=None):
        """(time in ns, fraction) at which edge `name` of cycle n passes its level."""
        spec = overrides.get((n, name), timing["edges"][name])
        if slow and bit is not None and (n, bit) == (slow["cycle"], slow["bit"]) and name in slow:
            spec = slow[name]
        ref, offset, pct = spec
        base = pd.edge_ns(n, tck) + (tck / 2 if ref == "f" else 0)
        return base + offset, pct / 100

    def edge(wave, n, name, value, bit=None, w=width):
        t, x = when(n, name, bit)
        # rising: x of the swing is reached x * w after the ramp starts; falling: (1 - x) * w after
        wave.to(value, t - (x if value else 1 - x) * w, w)

    waves = {}

    def wave(name, start=0):
        return waves.setdefault(name, _Wave(name, start))

    clk = wave("v(clk)")
    for n in range(len(cycles)):
        if n in clk_skip:
            continue
        e = pd.edge_ns(n, tck)
        clk.to(1, e + (clk_shift or {}).get(n, 0.0) - cw / 2, cw)
        clk.to(0, e + tck / 2 - cw / 2, cw)
        edge(wave("v(xdut.xlogic.clk_b)"), n, "clk_b_rise", 1)
        edge(wave("v(xdut.xlogic.clk_b)"), n, "clk_b_fall", 0)
    first = cycles[0]
    for i in range(4):
        wave(f"v(xdut.raq{i})", first.ra >> i & 1)
        wave(f"v(xdut.waq{i})", first.wa >> i & 1)
    wave("v(xdut.xlogic.re_l)", first.re)
    for k in range(pd.BITS):
        wave(f"v(xdut.wdq{k})", first.wd >> k & 1)
    word = 0
    for n, cyc in enumerate(cycles):
        edge(wave("v(xdut.pre_b)"), n, "pre_b_rise", 1)
        edge(wave("v(xdut.pre_b)"), n, "pre_b_fall", 0)
        for i in range(4):
            edge(wave(f"v(xdut.waq{i})"), n, "wreg", cyc.wa >> i & 1)
        for k in range(pd.BITS):
            edge(wave(f"v(xdut.wdq{k})"), n, "wreg", cyc.wd >> k & 1)
        if n + 1 < len(cycles):
            nxt = cycles[n + 1]
            for i in range(4):
                edge(wave(f"v(xdut.raq{i})"), n, "rlatch", nxt.ra >> i & 1)
            edge(wave("v(xdut.xlogic.re_l)"), n, "rlatch_re", nxt.re)
        if cyc.re:
            for name, node in (("ren", "v(xdut.ren)"), ("rle", "v(xdut.rle)"), ("rwl", f"v(xdut.rwl{cyc.ra})")):
                edge(wave(node), n, f"{name}_rise", 1)
                edge(wave(node), n, f"{name}_fall", 0)
            edge(wave("v(xdut.xcore.rleqb)", 1), n, "rleqb_fall", 0)
            edge(wave("v(xdut.xcore.rleqb)", 1), n, "rleqb_rise", 1)
            for j in range(pd.BITS):
                so, rbl = wave(f"v(xdut.xcore.xrc{j}_so)"), wave(f"v(xdut.xcore.rbl{j})", 1)
                if cyc.expect >> j & 1:
                    edge(so, n, "so_rise", 1, j)
                    edge(so, n, "so_fall", 0, j)
                    edge(rbl, n, "so_rise", 0, j)
                    edge(rbl, n, "so_fall", 1, j)
        if cyc.we:
            for node in ("v(xdut.wend)", "v(xdut.wen)"):
                edge(wave(node), n, "wend_rise", 1)
                edge(wave(node), n, "wend_fall", 0)
            edge(wave(f"v(xdut.wwl{cyc.wa})"), n, "wwl_rise", 1)
            edge(wave(f"v(xdut.wwl{cyc.wa})"), n, "wwl_fall", 0)
        new = rd_words.get(n, cyc.expect)
        if new is not None:
            for j in range(pd.BITS):
                old_bit, new_bit = word >> j & 1, new >> j & 1
                if old_bit != new_bit:
                    edge(wave(f"v(rd{j})"), n, "rd_rise" if new_bit else "rd_fall", new_bit, j)
            word = new
    for n, j, down, up in dips:
        e = pd.edge_ns(n, tck)
        wave(f"v(rd{j})").to(0, e + down - width / 2, width)
        wave(f"v(rd{j})").to(1, e + up - width / 2, width)
    for n, j, away, back, level in excursions:
        e, bit = pd.edge_ns(n, tck), rd_words.get(n, cycles[n].expect) >> j & 1
        wave(f"v(rd{j})").to(level, e + away, width)
        wave(f"v(rd{j})").to(bit, e + back, width)

    # Each cell's Q holds the bench's defined start, the inverse of the first word written into its row (flat:
    # measure/pattern.py reads it at edge 0 only).
    first = {}
    for cyc in cycles:
        if cyc.we and cyc.wa not in first:
            first[cyc.wa] = ~cyc.wd & pd.MASK
    for r in range(pd.WORDS_N):
        for j in range(pd.BITS):
            wave(f"v(xdut.xcore.xc{r}_{j}_q)", first.get(r, 0) >> j & 1)

    # The time grid: every ramp's ends, and a fine grid while the rails move.
    rails = []
    for n in range(len(cycles)):
        e = pd.edge_ns(n, tck)
        rails += [(e, 0.0), (e + 1, 1.0), (e + tck / 2, 1.0), (e + tck / 2 + 1, 0.0)]
    rail_t = np.array([0.0] + [t for t, _ in rails] + [max(t_end, rails[-1][0])])
    rail_x = np.array([0.0] + [x for _, x in rails] + [0.0])
    pieces = {name: w.points(t_end) for name, w in waves.items()}
    grid = [np.array([0.0, t_end])] + [t for t, _ in pieces.values()]
    if bounce:
        grid += [rail_t] + [np.arange(t, t + 1, BOUNCE_STEP_NS) for t, _ in rails[::2]]
    t = np.unique(np.round(np.concatenate(grid), 9))
    t = t[t <= t_end + 1e-9]
    b = bounce * np.interp(t, rail_t, rail_x)
    lo, hi = b, vdd - b

    out = {}
    for name in saved_names():
        if name == "time":
            out[name] = t * 1e-9
        elif name == "v(vdd_ref)":
            out[name] = np.full(t.size, float(vdd))
        elif name == "v(tck_ref)":
            out[name] = np.full(t.size, float(tck))
        elif name == "v(vdd_b)":
            out[name] = hi.copy()
        elif name == "v(vss_b)":
            out[name] = lo.copy()
        else:
            times, values = pieces[name] if name in pieces else (np.array([0.0, t_end]), np.zeros(2))
            out[name] = lo + np.interp(t, times, values) * (hi - lo)
    return out


def write_raw(path, waves):
    """Writes waves ({name: array}, 'time' first) as an ngspice binary raw file of a transient."""
    names = list(waves)
    points = len(waves[names[0]])
    kinds = {"time": "time"}
    head = ["Title: synthetic pattern waves (tests/cases/measure/pattern_waves.py)",
            "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{k}\t{name}\t{kinds.get(name, 'voltage')}" for k, name in enumerate(names)]
    head.append("Binary:")
    table = np.column_stack([np.asarray(waves[name], "<f8") for name in names])
    pathlib.Path(path).write_bytes(("\n".join(head) + "\n").encode() + table.tobytes())
