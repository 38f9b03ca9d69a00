"""Post script of the `decode` bench: reads decode.raw from $SIGNOFF_DIR (or the folder given) and prints, as
`name = number` lines:
  wrong_cycles      cycles (edges 0-16, and the power-up before edge 0 as one more) with a word line other than
                    the addressed one open on either port, the addressed one not open, or a word read back
                    wrong (DR5)
  wl_wrong_cycles   the same for the word lines alone
  bit_errors        RD bits wrong just before the next edge (within 20 % of their rail counts right)
  bits_checked      16 reads x 16 bits
  gap_release_ns    the smallest, over every write and column, of the time from the write's last WWL falling
                    through 10 % to the bitline driven low rising through 10 % (the drivers' release, DR2); a
                    write whose WWL does not open and close within its cycle, or whose bitline does not fall
                    before WWL closes or does not rise again before the next edge, counts as -tck. The bitline
                    is taken as driven low from the first sample below 10 % once the write's WWL has passed
                    90 % (the drivers drive before WWL opens): before the first write a pair floats at its
                    leakage level (about 0.2 V), which the bounced rails move across 10 % (DR11's start, the
                    design notes)
  wl_start_pct      the highest WWL or RWL before the first CLK rise, in % of the supply, and wwl_start_pct and
                    rwl_start_pct apart (measure/wl_start.py, the macro benches' start, DR12)
A word line is open when it passes 50 % of the swing; levels are fractions of the swing between v(vss_b) and
v(vdd_b). Cycle n runs from edge n to edge n + 1 (the last to the nominal edge 17, where the run ends).
The bench (benches/decode.sp): edge n writes row n (n = 0..15) with n in every nibble and reads row n - 1
(n = 1..16); reads evaluate in the clock's high phase, writes happen in its low phase.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import post  # noqa: E402
import wl_start  # noqa: E402
from waves import first, at, rail_level  # noqa: E402

ROWS, BITS, EDGES = 16, 16, 17
COMPARE_NS = 0.1     # RD is compared this long before the next edge
EDGE_SLACK = 1e-9    # a CLK edge more than 1 ns from its nominal time is a missed edge


Missing = post.Missing


def data(row):
    return row * 0x1111


def cycles():
    """(write row or None, read row or None) for edges 0..16."""
    return [(n if n < ROWS else None, n - 1 if n >= 1 else None) for n in range(EDGES)]


def _wave(w, name):
    return post.vector(w, name, "decode.raw")


def analyse(w):
    t = _wave(w, "time")
    vdd = float(_wave(w, "v(vdd_ref)")[0])
    tck = float(_wave(w, "v(tck_ref)")[0]) * 1e-9
    lo, hi = _wave(w, "v(vss_b)"), _wave(w, "v(vdd_b)")
    frac = lambda v: (v - lo) / (hi - lo)
    lvl = lambda f: rail_level(lo, hi, f)
    clk = _wave(w, "v(clk)")
    rd = [_wave(w, f"v(rd{j})") for j in range(BITS)]
    wwl = [_wave(w, f"v(xdut.wwl{r})") for r in range(ROWS)]
    rwl = [_wave(w, f"v(xdut.rwl{r})") for r in range(ROWS)]
    wbl = [_wave(w, f"v(xdut.wbl{j})") for j in range(BITS)]
    wblb = [_wave(w, f"v(xdut.wblb{j})") for j in range(BITS)]
    edge_at = lambda n: (n + 0.5) * tck
    if t[-1] < edge_at(EDGES) - 1e-12:
        raise Missing(f"the run stops at {t[-1] * 1e9:.3f} ns, before edge {EDGES}")
    edges = [first(t, clk, vdd / 2, +1, edge_at(n) - EDGE_SLACK) for n in range(EDGES)]
    if any(e is None or abs(e - edge_at(n)) > EDGE_SLACK for n, e in enumerate(edges)):
        raise Missing("CLK misses a rising edge")
    edges.append(edge_at(EDGES))

    def opened(lines, start, stop):
        inside = (t >= start) & (t < stop)
        return {r for r, v in enumerate(lines) if (frac(v)[inside] > 0.5).any()}

    def opened_at(start, stop):
        """When the first WWL rose through 90 % in [start, stop); None if none did."""
        ups = [first(t, v, lvl(0.9), +1, start, stop) for v in wwl]
        ups = [u for u in ups if u is not None]
        return min(ups) if ups else None

    def closed(start, stop):
        """When the last WWL that rose through 10 % in [start, stop) fell back through 10 %; None if none
        rose, or one did not fall before stop."""
        ends = []
        for v in wwl:
            up = first(t, v, lvl(0.1), +1, start, stop)
            if up is not None:
                ends.append(first(t, v, lvl(0.1), -1, up, stop))
        return None if not ends or None in ends else max(ends)

    # The power-up before edge 0: no word line may open.
    wl_wrong = int(bool(opened(wwl, 0.0, edges[0]) or opened(rwl, 0.0, edges[0])))
    wrong = wl_wrong
    bit_errors = checked = 0
    gaps = []
    for n, (wrow, rrow) in enumerate(cycles()):
        start, stop = edges[n], edges[n + 1]
        bad_wl = opened(wwl, start, stop) != ({wrow} - {None}) or opened(rwl, start, stop) != ({rrow} - {None})
        bad_word = False
        if rrow is not None:
            when = stop - COMPARE_NS * 1e-9
            low_rail, high_rail = at(t, lo, when), at(t, hi, when)
            for j in range(BITS):
                want = data(rrow) >> j & 1
                x = (at(t, rd[j], when) - low_rail) / (high_rail - low_rail)
                right = x > 0.8 if want else x < 0.2
                checked += 1
                bit_errors += not right
                bad_word |= not right
        wl_wrong += bad_wl
        wrong += bad_wl or bad_word
        if wrow is None:
            continue
        w_closed = closed(start, stop)
        w_open = opened_at(start, stop)
        w_open = start if w_open is None else w_open
        for j in range(BITS):
            low = wbl[j] if not data(wrow) >> j & 1 else wblb[j]
            gap = -tck
            if w_closed is not None:
                # driven low: the first sample below 10 % from WWL's opening until the last WWL has closed
                down = np.nonzero((t >= w_open) & (t <= w_closed) & (frac(low) < 0.1))[0]
                rose = first(t, low, lvl(0.1), +1, t[down[0]], stop) if down.size else None
                if rose is not None:
                    gap = rose - w_closed
            gaps.append(gap)
    figures = {"wrong_cycles": wrong, "wl_wrong_cycles": wl_wrong, "bit_errors": bit_errors,
               "bits_checked": checked, "gap_release_ns": min(gaps) * 1e9}
    figures.update(wl_start.from_waves(w, "decode.raw"))
    return figures


def main(argv):
    return post.main(argv, "decode.raw", analyse, (Missing, wl_start.StartError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
