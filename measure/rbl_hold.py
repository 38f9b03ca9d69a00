"""Post script of the `rbl_hold` bench: the held-high RBL's margin above the sense trip point (DR9).

Reads trip.raw (the replica columns' sense output against a swept RBL, at the bounced and at the nominal
rails) and rbl_hold.raw (the transient) from $SIGNOFF_DIR, and prints:
  trip_bounced_mv, trip_nominal_mv  RBL where the sense output crosses mid-rail, at each rail state
  margin_a_mv, margin_b_mv          the lowest RBL above the trip at the end of evaluation (CLK fall, or RLE
                                    below 10 % if later: the RD latch samples until then), over the 16 columns, for the bounce returning after CLK fall (a) and ending at it (b)
  margin_mv                         the worse of the two
  margin_min_mv                     the lowest RBL above the trip over both evaluation windows
The trip at a moment between the two rail states is interpolated along the rails' position: both rails move
together, linearly, over each 1 ns edge.
"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rawfile  # noqa: E402
from waves import first, rail_level  # noqa: E402

BOUNCE = 0.15


def trip_point(rbl, so, mid):
    """RBL at which the sense output falls through mid (it falls as RBL rises)."""
    k = np.nonzero((so[:-1] > mid) & (so[1:] <= mid))[0]
    if k.size != 1:
        raise ValueError(f"the sense output crosses mid-rail {k.size} times over the sweep, expected once")
    k = k[0]
    return rbl[k] + (so[k] - mid) / (so[k] - so[k + 1]) * (rbl[k + 1] - rbl[k])


def analyse(dc, tr, columns=16):
    vdd = float(dc["v(vdd_ref)"][0])
    trip_b = trip_point(dc["v(rep_rbl)"], dc["v(xrep_b.so)"], vdd / 2)
    trip_n = trip_point(dc["v(rep_rbl)"], dc["v(xrep_n.so)"], vdd / 2)
    t, clk = tr["time"], tr["v(clk)"]
    position = np.clip((vdd - tr["v(vdd_b)"]) / BOUNCE, 0.0, 1.0)  # 0 nominal, 1 fully bounced
    trip = trip_n + position * (trip_b - trip_n)
    rbl = np.array([tr[f"v(xdut.xcore.rbl{c})"] for c in range(columns)])
    lowest = rbl.min(axis=0) - trip
    rises = [x for x in [first(t, clk, vdd / 2, +1, 0.0)] if x is not None]
    while rises and (x := first(t, clk, vdd / 2, +1, rises[-1] + 1e-10)) is not None:
        rises.append(x)
    if len(rises) < 18:
        raise ValueError(f"{len(rises)} clock edges, expected 18")
    margins, window = [], []
    for edge in rises[16:18]:
        fall = first(t, clk, vdd / 2, -1, edge)
        closed = first(t, tr["v(xdut.rle)"], rail_level(tr["v(vss_b)"], tr["v(vdd_b)"], 0.1), -1, edge)
        if fall is None or closed is None:
            raise ValueError("no CLK fall or no RLE closing after a read edge")
        fall = max(fall, closed)
        margins.append(float(np.interp(fall, t, lowest)))
        inside = (t >= edge) & (t <= fall)
        window.append(float(lowest[inside].min()))
    return {"trip_bounced_mv": trip_b * 1e3, "trip_nominal_mv": trip_n * 1e3,
            "margin_a_mv": margins[0] * 1e3, "margin_b_mv": margins[1] * 1e3,
            "margin_mv": min(margins) * 1e3, "margin_min_mv": min(window) * 1e3}


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = analyse(rawfile.read(folder / "trip.raw"), rawfile.read(folder / "rbl_hold.raw"))
    except (OSError, KeyError, ValueError, rawfile.RawError) as error:
        print(f"rbl_hold.py: {error!r}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
