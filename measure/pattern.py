"""Post script of the `pattern` bench: reads pattern.raw from $SIGNOFF_DIR (or the folder given) and prints,
as `name = number` lines:
  bit_errors, bits_checked      RD against the expected word just before each next edge, over every compare
                                 of measure/pattern_def.py (a bit counts right only within 20 % of its rail;
                                 in a cycle with RE low, only if it stays there from the edge to the compare)
  cells_read_both               cells that the pattern reads both as 0 and as 1
  access_ns                     worst read access: from CLK at 50 % (rising) to the last 50 % crossing of an RD
                                 bit into its right value, over every enabled read; a bit wrong at its compare
                                 counts as a whole cycle
  access_one_ns, access_zero_ns the same for bits that read 1 and bits that read 0
  step_*_ns                     the access path of the slowest read of a 1 (DR1): CLK 50 % to REN 50 %, REN
                                 50 % to RWL 90 %, RWL 90 % to SO 50 %, SO 50 % to RD 50 %
  gap_*_ns                      each window's smallest gap (DR2, DR6, and the read latches' opening)
Levels in % follow the bounced rails: a fraction of the swing between v(vss_b) and v(vdd_b) at that time.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import pattern_def as pd  # noqa: E402
import post  # noqa: E402
from waves import first, last, at, rail_level  # noqa: E402


class Missing(Exception):
    pass


def _wave(w, name):
    if name not in w:
        raise Missing(f"pattern.raw has no vector {name}")
    return w[name]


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
    figures = {"bit_errors": errors, "bits_checked": checked,
               "cells_read_both": sum(len(s) == 2 for s in read_as.values()),
               "access_ns": max(access[0] + access[1]) * 1e9,
               "access_one_ns": max(access[1]) * 1e9, "access_zero_ns": max(access[0]) * 1e9}

    # DR1: the steps of the slowest read of a 1.
    delay, n, j = slowest
    if n is not None and delay < tck:
        e, ra = edges[n], cycles[n].ra
        ren = first(t, node("ren"), vdd / 2, +1, e)
        rwl = first(t, node(f"rwl{ra}"), lvl(0.9), +1, e)
        so = first(t, node(f"xcore.xrc{j}.so"), vdd / 2, +1, e)
        rd_t = e + delay
        if None not in (ren, rwl, so):
            figures |= {"step_clk_ren_ns": (ren - e) * 1e9, "step_ren_rwl_ns": (rwl - ren) * 1e9,
                        "step_rwl_so_ns": (so - rwl) * 1e9, "step_so_rd_ns": (rd_t - so) * 1e9}

    # Windows (DR2, DR6; the read latches open only after RWL and RLE are closed).
    gaps = {k: [] for k in ("pre_rwl", "rle_pre", "rwl_wwl", "wwl_release", "wwl_waddr", "rlatch")}
    pre_b, rle, wend = node("pre_b"), node("rle"), node("wend")
    waq = [node(f"waq{i}") for i in range(4)] + [node(f"wdq{k}") for k in range(pd.BITS)]
    raq = [node(f"raq{i}") for i in range(4)]
    re_l, clk_b = node("xlogic.re_l"), node("xlogic.clk_b")
    for n, cyc in enumerate(cycles):
        e, f, nxt = edges[n], falls[n], edges[n + 1] or t[-1]
        rwl_closed = None
        # What must be closed before the read latches pass the next cycle's RA or RE (second review, case
        # 1): RLE's clock term (clk_b, which gates REN and RLE) in every cycle, and in a read also the
        # read's RWL and RLE.
        closed = [first(t, clk_b, lvl(0.1), -1, f - 0.2e-9)]
        if cyc.re:
            rwl = node(f"rwl{cyc.ra}")
            pre_up = first(t, pre_b, lvl(0.9), +1, e - 0.2e-9)
            rwl_open = first(t, rwl, lvl(0.1), +1, e)
            if pre_up is not None and rwl_open is not None:
                gaps["pre_rwl"].append(rwl_open - pre_up)
            rle_closed = first(t, rle, lvl(0.1), -1, f)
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
    return figures


def main(argv):
    return post.main(argv, "pattern.raw", analyse, (Missing,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
