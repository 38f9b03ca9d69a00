"""Write-trip spread of the 8T cell over 30 mismatch samples: doc/write_trip.png, from doc/data/write_trip.csv.

The table holds each sample's trip_mv (the cell_write bench: the lower of the two sides' trips, the highest
bitline voltage that flips the cell); its first line names the run. `--from SPEC_DIR --run TEXT` rebuilds it from
a `signoff sim ... cell_write --samples 30` run's spec folder (each sample's run.log).
Usage: python3 scripts/plot_write_trip.py [--from SPEC_DIR --run TEXT] [--data doc/data/write_trip.csv]
                                          [--out doc/write_trip.png]
"""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import plot_common  # noqa: E402

import numpy as np

LIMIT_MV = 200.0


def rebuild(spec_dir, run, data):
    folders = sorted(pathlib.Path(spec_dir).glob("cell_write/*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    with open(data, "w") as stream:
        stream.write(f"# {run}\n")
        stream.write("sample,trip_mv,trip_q_mv,trip_qb_mv\n")
        for folder in folders:
            text = (folder / "run.log").read_text()
            values = {k: float(v) for k, v in re.findall(r"(?m)^(trip_\w*mv)\s*=\s*(\S+)", text)}
            stream.write(f"{folder.name.rsplit('_', 1)[1]},{values['trip_mv']:.2f},{values['trip_q_mv']:.2f},"
                         f"{values['trip_qb_mv']:.2f}\n")


def load(data):
    lines = [line for line in open(data) if not line.startswith("#")][1:]
    return np.array([float(line.split(",")[1]) for line in lines])


def plot(trips, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    mean, sigma = float(np.mean(trips)), float(np.std(trips, ddof=1))
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    ax.hist(trips, bins=np.arange(0, 800, 20), color="tab:blue", alpha=0.8, label=f"{trips.size} samples")
    ax.axvline(mean, color="k", lw=1)
    ax.axvline(mean - 4 * sigma, color="tab:orange", lw=1.2, ls="-.")
    ax.axvline(LIMIT_MV, color="tab:red", lw=1.2, ls="--")
    top = ax.get_ylim()[1]
    ax.text(mean + 5, top * 0.92, f"mean {mean:.0f} mV", fontsize=7)
    ax.text(mean - 4 * sigma + 5, top * 0.8, f"mean - 4 sigma\n{mean - 4 * sigma:.0f} mV", fontsize=7)
    ax.text(LIMIT_MV + 5, top * 0.6, "limit\n200 mV", fontsize=7, color="tab:red")
    ax.set_xlabel("write trip: highest bitline voltage that flips the cell (mV)")
    ax.set_ylabel("samples")
    ax.set_title(title, fontsize=8)
    ax.set_xlim(0, 800)
    fig.tight_layout()
    fig.savefig(out)


def main(argv=None):
    return plot_common.main(argv, __doc__, "write_trip", rebuild,
                            lambda data, out, title: plot(load(data), out, title),
                            title="Write trip, fs, 1.62 V, -40 C (the lowest mean), 30 mismatch samples")


if __name__ == "__main__":
    sys.exit(main())
