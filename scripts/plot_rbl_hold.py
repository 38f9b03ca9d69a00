"""The held-high read bitline against the sense trip under bounce: doc/rbl_hold.png, from doc/data/rbl_hold.csv.

The table holds, for the rbl_hold bench's two held-high reads (bounce returning over 1 ns after CLK fall: a; the
return edge ending at CLK fall: b), the lowest of the 16 RBLs and the sense trip point at that moment (measure/
rbl_hold.py: replica columns at three rail offsets, interpolated along the rails), from 0.5 ns before the read's
CLK rise to 1.5 ns after its CLK fall, in 20 ps steps; its first line names the run. `--from RUN_FOLDER --run TEXT`
rebuilds it from the folder of a `signoff sim ... rbl_hold --corner ff` run that holds rbl_hold.raw.
Usage: python3 scripts/plot_rbl_hold.py [--from RUN_FOLDER --run TEXT] [--data doc/data/rbl_hold.csv]
                                        [--out doc/rbl_hold.png]
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import plot_common  # noqa: E402

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))

LIMIT_MV = 150.0
STEP_NS = 0.02


def rebuild(folder, run, data):
    import rawfile
    import rbl_hold
    from waves import crossings

    w = rawfile.read(pathlib.Path(folder) / "rbl_hold.raw")
    vdd = float(np.median(w["v(vdd_ref)"]))
    t, clk = w["time"], w["v(clk)"]
    offsets, trips = rbl_hold.replica_trips(w, vdd)
    trip = np.interp(((vdd - w["v(vdd_b)"]) + w["v(vss_b)"]) / 2, offsets, trips)
    lowest = np.min([w[f"v(xdut.xcore.rbl{c})"] for c in range(rbl_hold.COLUMNS)], axis=0)
    low = np.nonzero(clk < 0.1 * vdd)[0]
    rises = crossings(t, clk, vdd / 2, +1, t[low[0]])
    half = float(crossings(t, clk, vdd / 2, -1, rises[1])[0] - rises[1]) * 1e9
    grid = np.arange(-0.5, half + 1.5 + 1e-9, STEP_NS)
    columns = {"t_ns": grid}
    for name, k in rbl_hold.HELD.items():
        at = rises[k] + grid * 1e-9
        columns[f"rbl_{name}"] = np.interp(at, t, lowest)
        columns[f"trip_{name}"] = np.interp(at, t, trip)
        columns[f"vdd_{name}"] = np.interp(at, t, w["v(vdd_b)"])
        columns[f"vss_{name}"] = np.interp(at, t, w["v(vss_b)"])
    with open(data, "w") as stream:
        stream.write(f"# {run}\n")
        stream.write(f"# clk_high_ns {half:.3f}\n")
        stream.write(",".join(columns) + "\n")
        for i in range(grid.size):
            stream.write(",".join(f"{columns[k][i]:.4f}" for k in columns) + "\n")


def load(data):
    lines = open(data).read().splitlines()
    half = float(next(line for line in lines if line.startswith("# clk_high_ns")).split()[2])
    body = [line for line in lines if not line.startswith("#")]
    names = body[0].split(",")
    table = np.array([[float(x) for x in line.split(",")] for line in body[1:]])
    return {n: table[:, i] for i, n in enumerate(names)}, half


def plot(columns, half, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = columns["t_ns"]
    fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    ax.plot(t, columns["vdd_a"], color="0.5", lw=0.8, ls=":", label="VDD, VSS at the macro (bounce a)")
    ax.plot(t, columns["vss_a"], color="0.5", lw=0.8, ls=":")
    for name, colour, words in (("a", "tab:blue", "return after CLK fall"), ("b", "tab:purple", "return ending at CLK fall")):
        ax.plot(t, columns[f"rbl_{name}"], color=colour, lw=1.4, label=f"lowest held-high RBL ({words})")
        ax.plot(t, columns[f"trip_{name}"], color=colour, lw=1.0, ls="--", label=f"sense trip ({name})")
    inside = (t >= 0) & (t <= half)
    margin = min(float(np.min(columns[f"rbl_{n}"][inside] - columns[f"trip_{n}"][inside])) for n in ("a", "b"))
    ax.axvspan(0, half, color="tab:orange", alpha=0.08)
    ax.text(0.1, 0.55, f"evaluation (CLK high)\nRBL above trip, least while CLK is high:\n{margin * 1e3:.0f} mV (limit {LIMIT_MV:.0f} mV)",
            fontsize=7)
    ax.set_xlabel("time from the read's CLK rise (ns)")
    ax.set_ylabel("V")
    ax.set_ylim(0, 2.1)
    ax.set_title("Held-high RBL under bounce: ff, 1.98 V, 85 C, 15 leaking stacks", fontsize=8)
    ax.legend(fontsize=6, loc="lower right")
    fig.tight_layout()
    fig.savefig(out)


def main(argv=None):
    return plot_common.main(argv, __doc__, "rbl_hold", rebuild,
                            lambda data, out: plot(*load(data), out))


if __name__ == "__main__":
    sys.exit(main())
