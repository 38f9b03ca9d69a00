"""Post script of the `pattern` bench: reads pattern.raw from $SIGNOFF_DIR (or the folder given) and prints,
as `name = number` lines:
  bit_errors, bits_checked      RD against the expected word just before each next edge, over every compare
                                 of measure/pattern_def.py (a bit counts right only within 20 % of its rail;
                                 in a cycle with RE low, only if it stays there from the edge to the compare)
  cells_read_both               cells that the pattern reads both as 0 and as 1
  cells_flipped_both            cells seen to flip both ways: written with a value other than the one known
                                 to be in them (the defined start, or read back right since), then read back
                                 right as that value, once to 1 and once to 0 (the design review, DR11);
                                 a row with a cell off its start at edge 0 (its Q, saved) has no known start
  access_ns                     worst read access: from CLK at 50 % (rising) to the last 50 % crossing of an RD
                                 bit into its right value, over every enabled read; a bit wrong at its compare
                                 counts as a whole cycle
  access_one_ns, access_zero_ns the same for bits that read 1 and bits that read 0
  rd_dip_pct                    the largest RD excursion away from its rail, in % of the swing, over every
                                 compare whose bit equals the one compared in the cycle before (a read, or the
                                 RE-low cycle's hold, after the same bit), from the cycle's CLK rise to the next
                                 (the design review, DR10: RD changes only when its bit does)
  step_*_ns                     the access path of the slowest read of a 1 (DR1): CLK 50 % to REN 50 %, REN
                                 50 % to RWL 90 %, RWL 90 % to SO 50 %, SO 50 % to RD 50 %
  wl_start_pct, wwl_start_pct,  the highest WWL and RWL before the first CLK rise, in % of the supply
  rwl_start_pct                 (measure/wl_start.py; the design review, DR12)
  gap_*_ns                      each window's smallest gap (DR2, DR6, and the read latches' opening); the RD
                                 latches are closed once RLE is below 10 % and the replica's clear enable
                                 RLEQB above 90 % (DR10)
Levels in % follow the bounced rails: a fraction of the swing between v(vss_b) and v(vdd_b) at that time.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import pattern_def as pd  # noqa: E402
import post  # noqa: E402
from waves import first, last, at, rail_level  # noqa: E402
import wl_start  # noqa: E402


Missing = post.Missing


def start_words(cycles=None):
    """The defined start of the pattern bench (its .ic, written by scripts/gen_ic.py): each row holds the
    inverse of the first word written into it, so that the first write flips every cell (DR11)."""
    start = {}
    for cyc in cycles or pd.cycles():
        if cyc.we and cyc.wa not in start:
            start[cyc.wa] = ~cyc.wd & pd.MASK
    return [start.get(r, 0) for r in range(pd.WORDS_N)]


def flipped_both(cycles, start, right):
    """Cells seen to flip both ways. start: each row's word at edge 0, or None where unknown; right:
    {(cycle, bit): whether the read of that cycle returned that bit right}. In a cycle the read comes
    before the write (the read in the high phase, the write in the low phase). A cell's value is known
    from the start or from a right read; a write of the other value is a flip, seen when the next read
    of the cell returns it right."""
    known = {(r, j): None if start[r] is None else start[r] >> j & 1
             for r in range(pd.WORDS_N) for j in range(pd.BITS)}
    pending = dict.fromkeys(known)
    seen = {cell: set() for cell in known}
    for n, cyc in enumerate(cycles):
        if cyc.re and cyc.read_row is not None and cyc.expect is not None:
            for j in range(pd.BITS):
                cell, value = (cyc.read_row, j), cyc.expect >> j & 1
                if right.get((n, j)):
                    if pending[cell] == value:
                        seen[cell].add(value)
                    known[cell] = value
                else:
                    known[cell] = None
                pending[cell] = None
        if cyc.we:
            for j in range(pd.BITS):
                cell, value = (cyc.wa, j), cyc.wd >> j & 1
                proven = known[cell] is not None and known[cell] != value
                pending[cell] = value if proven or pending[cell] == value else None
                known[cell] = None
    return sum(len(s) == 2 for s in seen.values())


def _wave(w, name):
    return post.vector(w, name, "pattern.raw")


def _start_seen(w, t, vdd, edge0):
    """start_words(), less any row with a cell that does not hold its start at edge 0 (Q, saved for every
    cell by the bench's included start file, within 20 % of the rail the start word gives, at the last time
    point before edge 0). The rails are not bounced before edge 0."""
    k = int(np.searchsorted(t, edge0)) - 1
    if k < 0:
        raise Missing("pattern.raw starts after edge 0")
    rows = []
    for r, word in enumerate(start_words()):
        q = [float(_wave(w, f"v(xdut.xcore.xc{r}_{j}_q)")[k]) for j in range(pd.BITS)]
        held = all((v > 0.8 * vdd) if word >> j & 1 else (v < 0.2 * vdd) for j, v in enumerate(q))
        rows.append(word if held else None)
    return rows


def analyse(w):
    t = _wave(w, "time")
    vdd = float(_wave(w, "v(vdd_ref)")[0])
    tck = float(_wave(w, "v(tck_ref)")[0]) * 1e-9
    lo, hi = _wave(w, "v(vss_b)"), _wave(w, "v(vdd_b)")
    lvl = lambda f: rail_level(lo, hi, f)
    node = lambda n: _wave(w, f"v(xdut.{n})")
    clk, rd = _wave(w, "v(clk)"), [_wave(w, f"v(rd{j})") for j in range(pd.BITS)]
    cycles = pd.cycles()
    if t[-1] < pd.stop_ns(tck * 1e9) * 1e-9 - 1e-12:
        raise Missing(f"the run stops at {t[-1] * 1e9:.3f} ns, before the pattern's end")
    edges = [first(t, clk, vdd / 2, +1, (pd.edge_ns(n, tck * 1e9) - 1) * 1e-9) for n in range(len(cycles) + 1)]
    if any(e is None or abs(e - pd.edge_ns(n, tck * 1e9) * 1e-9) > 1e-9 for n, e in enumerate(edges[:-1])):
        raise Missing("CLK misses a rising edge")
    falls = [first(t, clk, vdd / 2, -1, edges[n]) for n in range(len(cycles))]

    errors = checked = 0
    read_as = {}
    read_right = {}
    access = {0: [0.0], 1: [0.0]}
    slowest = (-1.0, None, None)  # (access, cycle, bit) over bits reading 1
    for n, cyc in enumerate(cycles):
        if cyc.expect is None:
            continue
        when = pd.edge_ns(n + 1, tck * 1e9) * 1e-9 - pd.COMPARE_NS * 1e-9
        for j in range(pd.BITS):
            want = cyc.expect >> j & 1
            if cyc.re:
                v = at(t, rd[j], when)
                right = v > 0.8 * vdd if want else v < 0.2 * vdd
            else:
                # RE low: RD holds its word through the whole cycle (DR3), not only at the compare.
                held = rd[j][(t >= edges[n]) & (t <= when)]
                right = held.min() > 0.8 * vdd if want else held.max() < 0.2 * vdd
            checked += 1
            errors += not right
            if cyc.read_row is not None:
                read_as.setdefault((cyc.read_row, j), set()).add(want)
                read_right[n, j] = right
            if not cyc.re:
                continue
            if not right:
                delay = tck
            else:
                into = last(t, rd[j], vdd / 2, +1 if want else -1, edges[n], when)
                delay = 0.0 if into is None else into - edges[n]
            access[want].append(delay)
            if want and delay > slowest[0]:
                slowest = (delay, n, j)
    # DR10: in a compare whose bit is the one compared the cycle before, RD stays at its rail; the largest
    # excursion from it, as a fraction of the swing between the bounced rails.
    dip = 0.0
    for n, cyc in enumerate(cycles):
        before = cycles[n - 1].expect if n > 0 else None
        if cyc.expect is None or before is None:
            continue
        span = (t >= edges[n]) & (t <= (edges[n + 1] or t[-1]))
        for j in range(pd.BITS):
            bit = cyc.expect >> j & 1
            if bit != before >> j & 1:
                continue
            frac = (rd[j][span] - lo[span]) / (hi[span] - lo[span])
            dip = max(dip, float((1 - frac).max() if bit else frac.max()))
    figures = {"bit_errors": errors, "bits_checked": checked,
               "cells_read_both": sum(len(s) == 2 for s in read_as.values()),
               "cells_flipped_both": flipped_both(cycles, _start_seen(w, t, vdd, edges[0]), read_right),
               "access_ns": max(access[0] + access[1]) * 1e9,
               "access_one_ns": max(access[1]) * 1e9, "access_zero_ns": max(access[0]) * 1e9,
               "rd_dip_pct": dip * 100}

    # DR1: the steps of the slowest read of a 1.
    delay, n, j = slowest
    if n is not None and delay < tck:
        e, ra = edges[n], cycles[n].ra
        ren = first(t, node("ren"), vdd / 2, +1, e)
        rwl = first(t, node(f"rwl{ra}"), lvl(0.9), +1, e)
        so = first(t, node(f"xcore.xrc{j}_so"), vdd / 2, +1, e)
        rd_t = e + delay
        if None not in (ren, rwl, so):
            figures |= {"step_clk_ren_ns": (ren - e) * 1e9, "step_ren_rwl_ns": (rwl - ren) * 1e9,
                        "step_rwl_so_ns": (so - rwl) * 1e9, "step_so_rd_ns": (rd_t - so) * 1e9}

    # Windows (DR2, DR6; the read latches open only after RWL and RLE are closed).
    gaps = {k: [] for k in ("pre_rwl", "rle_pre", "rwl_wwl", "wwl_release", "wwl_waddr", "rlatch")}
    pre_b, rle, rleqb, wend = node("pre_b"), node("rle"), node("xcore.rleqb"), node("wend")
    waq = [node(f"waq{i}") for i in range(4)] + [node(f"wdq{k}") for k in range(pd.BITS)]
    raq = [node(f"raq{i}") for i in range(4)]
    re_l, clk_b = node("xlogic.re_l"), node("xlogic.clk_b")
    for n, cyc in enumerate(cycles):
        e, f, nxt = edges[n], falls[n], edges[n + 1] or t[-1]
        rwl_closed = None
        # What must be closed before the read latches pass the next cycle's RA or RE (second review, case
        # 1): the buffered clock clk_b in every cycle (REN and RLE take the CLK pin, which falls before clk_b,
        # so clk_b's fall is the later, conservative bound on their clock term), and in a read also the read's
        # RWL and RLE.
        closed = [first(t, clk_b, lvl(0.1), -1, f - 0.2e-9)]
        if cyc.re:
            rwl = node(f"rwl{cyc.ra}")
            pre_up = first(t, pre_b, lvl(0.9), +1, e - 0.2e-9)
            rwl_open = first(t, rwl, lvl(0.1), +1, e)
            if pre_up is not None and rwl_open is not None:
                gaps["pre_rwl"].append(rwl_open - pre_up)
            # The RD latches close when RLE has closed their set path and RLEQB their clear path (DR10).
            rle_off, rleqb_off = first(t, rle, lvl(0.1), -1, f), first(t, rleqb, lvl(0.9), +1, f - 0.2e-9)
            rle_closed = None if None in (rle_off, rleqb_off) else max(rle_off, rleqb_off)
            pre_down = first(t, pre_b, lvl(0.9), -1, f)
            if rle_closed is not None and pre_down is not None:
                gaps["rle_pre"].append(pre_down - rle_closed)
            rwl_closed = first(t, rwl, lvl(0.1), -1, f)
            closed += [rwl_closed, rle_closed]
        if n + 1 < len(cycles):
            moving = [raq[i] for i in range(4) if (cycles[n + 1].ra ^ cyc.ra) >> i & 1]
            moving += [re_l] if cycles[n + 1].re != cyc.re else []
            changed = [x for q in moving for x in [first(t, q, vdd / 2, 0, e + 0.05e-9)] if x is not None]
            if moving and None not in closed and len(changed) == len(moving):
                gaps["rlatch"].append(min(changed) - max(closed))
            elif moving:
                raise Missing(f"cycle {n}: a read latch output or a closing edge was not found")
        if cyc.we:
            wwl = node(f"wwl{cyc.wa}")
            wwl_open = first(t, wwl, lvl(0.1), +1, f)
            wwl_closed = first(t, wwl, lvl(0.1), -1, wwl_open or f)
            if rwl_closed is not None and wwl_open is not None:
                gaps["rwl_wwl"].append(wwl_open - rwl_closed)
            release = first(t, wend, lvl(0.9), -1, wwl_open or f)
            if wwl_closed is not None and release is not None:
                gaps["wwl_release"].append(release - wwl_closed)
            arrivals = [x for q in waq for x in [first(t, q, vdd / 2, 0, f, nxt + tck / 2)] if x is not None]
            if wwl_closed is not None and arrivals:
                gaps["wwl_waddr"].append(min(arrivals) - wwl_closed)
    for name, values in gaps.items():
        if not values:
            raise Missing(f"no instance of the window {name} was measured")
        figures[f"gap_{name}_ns"] = min(values) * 1e9
    figures.update(wl_start.from_waves(w, "pattern.raw"))
    return figures


def main(argv):
    return post.main(argv, "pattern.raw", analyse, (Missing, wl_start.StartError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
