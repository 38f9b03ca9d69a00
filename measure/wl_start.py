"""The macro benches' start (the design review, DR12): the highest write and read word line before the first CLK
rise, in % of the macro's supply. One function for every macro bench; each bench's post script adds its figures.

  wl_start_pct    the larger of the two below (the project's rows: at most 10 %)
  wwl_start_pct   the highest of WWL0-15 from the run's start to the first CLK rise
  rwl_start_pct   the same for RWL0-15

A level is taken against the macro's own rails at each sample, (v - VSS) / (VDD - VSS). The first CLK rise is
the first rising crossing of 50 % of the supply after which CLK stays above 50 % for MIN_HIGH or more: a start in
which the gates on the CLK pin pull it past mid-rail for a picosecond (rbl_hold from uic at ff, the design notes)
is no clock edge, and a word line that opens then still counts.
As a post script (benches with no other): python3 measure/wl_start.py RAW [FOLDER]; the folder defaults to
$SIGNOFF_DIR, then the current one. The raw file must hold time, v(clk), v(xdut.wwl0-15) and v(xdut.rwl0-15), and
the macro's rails, named by RAILS.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import post  # noqa: E402
from waves import crossings  # noqa: E402

ROWS = 16
MIN_HIGH = 1e-9     # s: a CLK rise counts once CLK then stays above mid-rail this long (the high phase is 5 ns)
# The macro's rails as each bench names them (VSS, VDD): the bounced rails of pattern, decode and rbl_hold, the
# macro's own supply of standby and power (its ground is node 0).
RAILS = {"pattern.raw": ("v(vss_b)", "v(vdd_b)"), "decode.raw": ("v(vss_b)", "v(vdd_b)"),
         "rbl_hold.raw": ("v(vss_b)", "v(vdd_b)"),
         "standby.raw": (None, "v(vdd_m)"), "power.raw": (None, "v(vdd_m)")}


class StartError(ValueError):
    pass


def first_clk_rise(t, frac_clk):
    """The first time CLK (as a fraction of the rails) rises through 50 % and stays above it for MIN_HIGH."""
    rises = crossings(t, frac_clk, 0.5, +1)
    falls = crossings(t, frac_clk, 0.5, -1)
    for rise in rises:
        after = falls[falls > rise]
        end = after[0] if after.size else t[-1]
        if end - rise >= MIN_HIGH:
            return float(rise)
    raise StartError("CLK never rises and stays high")


def wl_start(t, clk, wwl, rwl, vss, vdd):
    """{wl_start_pct, wwl_start_pct, rwl_start_pct}: t, clk and each line of wwl and rwl are arrays on one time
    base; vss and vdd arrays or numbers, the macro's rails."""
    t = np.asarray(t, float)
    vss = np.broadcast_to(np.asarray(vss, float), t.shape)
    vdd = np.broadcast_to(np.asarray(vdd, float), t.shape)
    frac = lambda v: (np.asarray(v, float) - vss) / (vdd - vss)
    edge = first_clk_rise(t, frac(clk))
    before = t < edge
    # the sample at the edge itself, interpolated, closes the window
    peak = lambda lines: max(max(float(frac(v)[before].max()), float(np.interp(edge, t, frac(v)))) for v in lines)
    wwl_pct, rwl_pct = 100 * peak(wwl), 100 * peak(rwl)
    return {"wl_start_pct": max(wwl_pct, rwl_pct), "wwl_start_pct": wwl_pct, "rwl_start_pct": rwl_pct}


def from_waves(w, raw_name):
    """wl_start on a raw file's vectors (as rawfile.read gives them); raw_name picks the rails."""
    vec = lambda name: post.vector(w, name, raw_name)
    lo_name, hi_name = RAILS[raw_name]
    vss = 0.0 if lo_name is None else vec(lo_name)
    return wl_start(vec("time"), vec("v(clk)"), [vec(f"v(xdut.wwl{r})") for r in range(ROWS)],
                    [vec(f"v(xdut.rwl{r})") for r in range(ROWS)], vss, vec(hi_name))


def main(argv):
    if len(argv) < 2 or argv[1] not in RAILS:
        print(f"usage: wl_start.py RAW [FOLDER], RAW one of {', '.join(RAILS)}", file=sys.stderr)
        return 2
    raw_name = argv[1]
    return post.main([argv[0]] + argv[2:], raw_name, lambda w: from_waves(w, raw_name), (post.Missing, StartError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
