"""Hold butterfly of the 8T cell at its worst hold corner: doc/butterfly.png, from doc/data/butterfly.csv.

The table holds the cell_hold bench's two transfer curves (Q against swept QB, QB against swept Q, 10 mV steps)
for each of 30 mismatch samples, and each sample's SNM (measure/snm.py); its first line names the run.
`--from SPEC_DIR --run TEXT` rebuilds it from a `signoff sim ... cell_hold --samples 30` run's spec folder.
Usage: python3 scripts/plot_butterfly.py [--from SPEC_DIR --run TEXT] [--data doc/data/butterfly.csv]
                                         [--out doc/butterfly.png]
"""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import plot_common  # noqa: E402

import numpy as np

LIMIT_MV = 200.0


def rebuild(spec_dir, run, data):
    folders = sorted(pathlib.Path(spec_dir).glob("cell_hold/*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    sweep, columns, names, snms = None, [], [], []
    for folder in folders:
        q = np.loadtxt(folder / "hold_q.txt")       # QB swept (column 0), Q (column 1)
        qb = np.loadtxt(folder / "hold_qb.txt")     # Q swept (column 0), QB (column 1)
        sweep = q[:, 0]
        columns += [q[:, 1], qb[:, 1]]
        k = folder.name.rsplit("_", 1)[1]
        names += [f"q_{k}", f"qb_{k}"]
        snms.append(float(re.search(r"snm_mv = (\S+)", (folder / "post.log").read_text())[1]))
    with open(data, "w") as stream:
        stream.write(f"# {run}\n")
        stream.write("# snm_mv " + " ".join(f"{s:.1f}" for s in snms) + "\n")
        stream.write(",".join(["sweep"] + names) + "\n")
        for i, x in enumerate(sweep):
            stream.write(",".join([f"{x:.3f}"] + [f"{c[i]:.4f}" for c in columns]) + "\n")


def load(data):
    lines = open(data).read().splitlines()
    snms = [float(x) for x in next(line for line in lines if line.startswith("# snm_mv")).split()[2:]]
    body = [line for line in lines if not line.startswith("#")]
    names = body[0].split(",")
    table = np.array([[float(x) for x in line.split(",")] for line in body[1:]])
    return table[:, 0], {n: table[:, i] for i, n in enumerate(names) if i}, snms


def plot(sweep, curves, snms, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    worst = int(np.argmin(snms)) + 1
    fig, ax = plt.subplots(figsize=(4.2, 4.2), dpi=100)
    for k in range(1, len(snms) + 1):
        style = dict(color="tab:red", lw=1.4, zorder=3) if k == worst else dict(color="0.6", lw=0.5)
        ax.plot(sweep, curves[f"q_{k}"], **style)          # Q = f(QB): x = QB
        ax.plot(curves[f"qb_{k}"], sweep, **style)         # QB = g(Q): x = QB
    mean, sigma = float(np.mean(snms)), float(np.std(snms, ddof=1))
    ax.set_xlabel("QB (V)")
    ax.set_ylabel("Q (V)")
    ax.set_aspect("equal")
    ax.set_title(title, fontsize=8)
    ax.text(0.98, 0.98, f"{len(snms)} samples: SNM mean {mean:.0f} mV\nsigma {sigma:.1f} mV, "
            f"mean - 4 sigma {mean - 4 * sigma:.0f} mV\nlowest {min(snms):.0f} mV (red); limit {LIMIT_MV:.0f} mV",
            transform=ax.transAxes, ha="right", va="top", fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def main(argv=None):
    return plot_common.main(argv, __doc__, "butterfly", rebuild,
                            lambda data, out, title: plot(*load(data), out, title),
                            title="Hold butterfly, sf, 1.62 V, -40 C, 30 mismatch samples")


if __name__ == "__main__":
    sys.exit(main())
