#!/usr/bin/env python3
"""Hold static noise margin of a bitcell from its butterfly.

Plane (u, v) = (V(QB), V(Q)). One half of the cell gives v = f(u) (QB forced, Q recorded), the other
u = g(v) (Q forced, QB recorded). The SNM is the side of the largest square that fits inside the
smaller of the butterfly's two lobes (Seevinck, List and Lohstroh, "Static-noise margin analysis of
MOS SRAM cells", IEEE JSSC 22(5), 1987).

Along a line of slope +1, v - u = c, write t = u + v. Each curve crosses each such line once (both
transfer curves fall monotonically), so each is a function t(c). A square with sides on the axes
and two opposite corners on the two curves has its diagonal on such a line, and its side is
|t_f(c) - t_g(c)| / 2. With D(c) = t_f(c) - t_g(c), D rises through zero at the metastable point:
the lobe below it (QB high, Q low) is where D < 0, the lobe above it (Q high, QB low) is where D > 0,
each bounded by the next zero (a stable point) or the end of the sweep. A cell with no rising zero
has one stable state and no second lobe: its SNM is 0.

As the post script of the cell_hold bench it reads hold_q.txt (QB swept, Q recorded) and hold_qb.txt
(Q swept, QB recorded), as written by ngspice's wrdata, from $SIGNOFF_DIR, and prints snm_mv.
"""
import os
import sys

import numpy as np

ZERO = 1e-6  # V: |D| below this is taken as a crossing, not a lobe


def _t_of_c(u, v):
    """A curve given by points (u, v), as t = u + v against c = v - u, sorted by c."""
    c = np.asarray(v, float) - np.asarray(u, float)
    t = np.asarray(v, float) + np.asarray(u, float)
    order = np.argsort(c, kind="stable")
    return c[order], t[order]


def snm(qb_in, q_out, q_in, qb_out):
    """Hold SNM in volts of the butterfly made of Q = f(QB) (points qb_in, q_out) and QB = g(Q)
    (points q_in, qb_out). Returns 0.0 when the pair is not bistable."""
    c1, t1 = _t_of_c(qb_in, q_out)
    c2, t2 = _t_of_c(qb_out, q_in)
    lo, hi = max(c1[0], c2[0]), min(c1[-1], c2[-1])
    if not hi > lo:
        raise ValueError("the two curves share no range of v - u")
    c = np.union1d(c1, c2)
    c = c[(c >= lo) & (c <= hi)]
    d = np.interp(c, c1, t1) - np.interp(c, c2, t2)
    sign = np.where(d > ZERO, 1, np.where(d < -ZERO, -1, 0))
    # runs of one strict sign, as (sign, first index, last index)
    runs = []
    for i, s in enumerate(sign):
        if s == 0:
            continue
        if runs and runs[-1][0] == s and runs[-1][2] == i - 1:
            runs[-1][2] = i
        else:
            runs.append([s, i, i])
    # a negative run followed (across zeros only) by a positive run is the pair of lobes around a
    # metastable point; a cell has one such pair
    sides = []
    for (s0, a0, b0), (s1, a1, b1) in zip(runs, runs[1:]):
        if s0 < 0 < s1:
            low = -d[a0:b0 + 1].min()
            high = d[a1:b1 + 1].max()
            sides.append(min(low, high) / 2)
    return min(sides) if sides else 0.0


def read_curve(path):
    """Two columns (swept voltage, recorded voltage) of a wrdata file or a CSV with a header."""
    rows = []
    with open(path) as f:
        for line in f:
            fields = line.replace(",", " ").split()
            if not fields:
                continue
            try:
                rows.append([float(x) for x in fields[:2]])
            except ValueError:
                if rows:
                    raise ValueError(f"{path}: not a number in: {line.strip()}")
                continue  # a header line
    a = np.array(rows, float)
    if a.ndim != 2 or a.shape[0] < 3 or a.shape[1] != 2 or not np.all(np.isfinite(a)):
        raise ValueError(f"{path}: fewer than 3 rows of two finite numbers")
    return a[:, 0], a[:, 1]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        qb_in, q_out = read_curve(os.path.join(folder, "hold_q.txt"))
        q_in, qb_out = read_curve(os.path.join(folder, "hold_qb.txt"))
        value = snm(qb_in, q_out, q_in, qb_out)
    except (OSError, ValueError) as e:
        print(f"snm.py: no SNM: {e}", file=sys.stderr)
        return 1
    print(f"snm_mv = {value * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
