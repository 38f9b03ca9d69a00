"""Post script of the `rbl_hold` bench: the held-high RBL's margin above the sense trip point (DR9).

Reads rbl_hold.raw (one transient) from $SIGNOFF_DIR and prints:
  trip_nominal_mv, trip_bounced_mv  RBL at which a replica's sense output crosses the middle of its rails, at the
                                    nominal and at the fully bounced rails
  margin_a_mv, margin_b_mv          the lowest column's RBL above the trip at the end of evaluation, for the bounce
                                    returning over 1 ns after CLK fall (a) and for the return edge ending at it (b)
  margin_mv                         the worse of the two (the specification's row)
  margin_min_mv                     the lowest RBL above the trip over both evaluation windows (the project's row)
  wl_start_pct (and wwl_, rwl_)     the highest word line before the first CLK rise, in % of the supply
                                    (measure/wl_start.py; the macro benches' start, DR12)

The bench (benches/rbl_hold.sp) has four CLK rises; the held-high reads are the second (a) and the fourth (b).
An evaluation window runs from the CLK rise to its end: CLK fall, or RLE below 10 % of the rails if later (the
RD latch samples until then). The trip point at each moment follows the rails: replica columns on fixed rails at
rail offsets 0, bounce/2 and bounce give the trip against the offset ((VDD drop + VSS rise) / 2), and the
moment's offset is interpolated between them. Each replica's trip is the RBL at which a servo holds its sense
output at mid-rail (DC); a second replica at the same rails, on an RBL ramp up and down, must cross mid-rail
exactly once each way, with the servo's trip between the two crossings.
The script fails (exit 1, no figure) when a waveform is missing, a servo has not settled, a crossing is not found
or found twice, the rails leave the replicas' range, or a cell does not hold the data the margin assumes (row 0
at 0, rows 1-15 at 1, in every column, through both evaluation windows).
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import post  # noqa: E402
import wl_start  # noqa: E402
from waves import crossings, rail_level  # noqa: E402

ROWS = COLUMNS = 16
READ_ROW = 0
EDGES = 4                      # CLK rises in the bench
HELD = {"a": 1, "b": 3}        # the held-high reads among them
REPLICAS = 3
SETTLE = 10e-9                 # s: the servos are read from here on (from the old uic start they settled late at ff,
                               # the sense output driving the 4 um clear PMOS of the RD stage: not held at 6 ns,
                               # 2026-12-25; the bench now starts from the operating point, servos settled, DR12)
SERVO_SPREAD = 0.001           # V: a settled servo's RBL moves less than this
SERVO_OFFSET = 0.020           # V: and holds its sense output this close to mid-rail
RAMP_SLACK = 0.002             # V: the servo's trip may lie this far outside the ramp's two crossings
RAIL_SLACK = 0.002             # V: rail offset allowed beyond the replicas' range


class BenchError(ValueError):
    pass


def one_crossing(t, v, level, start, stop, what):
    found = crossings(t, v, level, 0, start, stop)
    if found.size != 1:
        raise BenchError(f"{what} crosses mid-rail {found.size} times, expected once")
    return float(found[0])


def replica_trips(w, vdd):
    """Trip points against rail offset: (offsets, trips). Each trip is the servo's RBL once settled; the ramped
    replica at the same rails must cross mid-rail once going up and once going down, on either side of it."""
    t, ramp = w["time"], w["v(ramp_rbl)"]
    top = int(np.argmax(ramp))
    if not (0 < top < t.size - 1) or ramp[0] > 0.05 * vdd or ramp[-1] > 0.05 * vdd or ramp[top] < 0.95 * vdd:
        raise BenchError("the ramped replicas' RBL is not one ramp up and one ramp down over the rails")
    settled = t >= SETTLE
    offsets, trips = [], []
    for k in range(REPLICAS):
        hi, lo = float(np.median(w[f"v(rep{k}_hi)"])), float(np.median(w[f"v(rep{k}_lo)"]))
        mid = (hi + lo) / 2
        rbl, so = w[f"v(trip{k}_rbl)"][settled], w[f"v(xtrip{k}.so)"][settled]
        if rbl.size == 0 or np.ptp(rbl) > SERVO_SPREAD or np.max(np.abs(so - mid)) > SERVO_OFFSET:
            raise BenchError(f"replica {k}'s servo does not hold its sense output at mid-rail")
        trip = float(np.median(rbl))
        so_ramp = w[f"v(xramp{k}.so)"]
        up = float(np.interp(one_crossing(t, so_ramp, mid, t[0], t[top], f"replica {k} on the RBL ramp up"), t, ramp))
        down = float(np.interp(one_crossing(t, so_ramp, mid, t[top], np.inf, f"replica {k} on the RBL ramp down"),
                               t, ramp))
        if not down - RAMP_SLACK <= trip <= up + RAMP_SLACK:
            raise BenchError(f"replica {k}'s servo trip {trip:.4f} V lies outside its ramp's crossings "
                             f"{down:.4f} V (down) and {up:.4f} V (up)")
        offsets.append(((vdd - hi) + lo) / 2)
        trips.append(trip)
    order = np.argsort(offsets)
    offsets, trips = np.array(offsets)[order], np.array(trips)[order]
    if np.any(np.diff(offsets) <= 0):
        raise BenchError("two replicas sit at the same rail offset")
    return offsets, trips


def check_data(w, inside):
    """Every column: the read row at 0 and the 15 others at 1 throughout the window (rail-relative 10 % / 90 %)."""
    lo = rail_level(w["v(vss_b)"], w["v(vdd_b)"], 0.1)[inside]
    hi = rail_level(w["v(vss_b)"], w["v(vdd_b)"], 0.9)[inside]
    for r in range(ROWS):
        for c in range(COLUMNS):
            q = w[f"v(xdut.xcore.xc{r}_{c}_q)"][inside]
            if r == READ_ROW and np.any(q > lo):
                raise BenchError(f"cell row {r} column {c} does not hold 0 through the read")
            if r != READ_ROW and np.any(q < hi):
                raise BenchError(f"cell row {r} column {c} does not hold 1 through the read")


def analyse(w):
    vdd = float(np.median(w["v(vdd_ref)"]))
    t, clk = w["time"], w["v(clk)"]
    offsets, trips = replica_trips(w, vdd)
    offset = ((vdd - w["v(vdd_b)"]) + w["v(vss_b)"]) / 2
    trip = np.interp(offset, offsets, trips)
    lowest = np.min([w[f"v(xdut.xcore.rbl{c})"] for c in range(COLUMNS)], axis=0) - trip

    # CLK rises counted once CLK has first settled low: from a uic start (every node at 0 V, the bench's start
    # before DR12) the bench's clock buffer and the gates on the CLK pin pull CLK near mid-rail for a picosecond or
    # so, which is no clock edge (ff 1.98 V, 2026-12-26: from 0.97 V at 0.2 ps through 0.99 V, low by 0.5 ns).
    low = np.nonzero(clk < 0.1 * vdd)[0]
    if low.size == 0:
        raise BenchError("CLK is never below 10 % of the supply")
    rises = crossings(t, clk, vdd / 2, +1, t[low[0]])
    if rises.size != EDGES:
        raise BenchError(f"{rises.size} CLK rises, expected {EDGES}")
    rle_low = rail_level(w["v(vss_b)"], w["v(vdd_b)"], 0.1)
    margins, window = {}, []
    for name, k in HELD.items():
        edge = rises[k]
        falls = crossings(t, clk, vdd / 2, -1, edge)
        closed = crossings(t, w["v(xdut.rle)"], rle_low, -1, edge)
        if falls.size == 0 or closed.size == 0:
            raise BenchError(f"read ({name}): no CLK fall or no RLE closing after its CLK rise")
        end = max(falls[0], closed[0])
        inside = (t >= edge) & (t <= end)
        off = offset[inside]
        if off.min() < offsets[0] - RAIL_SLACK or off.max() > offsets[-1] + RAIL_SLACK:
            raise BenchError(f"read ({name}): the rails leave the replicas' range")
        check_data(w, inside)
        margins[name] = float(np.interp(end, t, lowest))
        window.append(float(min(lowest[inside].min(), margins[name])))
    figures = {"trip_nominal_mv": trips[0] * 1e3, "trip_bounced_mv": trips[-1] * 1e3}
    figures.update({f"margin_{name}_mv": m * 1e3 for name, m in margins.items()})
    figures["margin_mv"] = min(margins.values()) * 1e3
    figures["margin_min_mv"] = min(window) * 1e3
    return figures


def figures(w):
    """analyse's figures and the start's (DR12)."""
    return {**analyse(w), **wl_start.from_waves(w, "rbl_hold.raw")}


def main(argv):
    return post.main(argv, "rbl_hold.raw", figures, (KeyError, ValueError, post.Missing))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
