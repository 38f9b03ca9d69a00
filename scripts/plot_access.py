"""Read access against corner and temperature: doc/access.png, from doc/data/access.csv.

The table holds the pattern bench's access figures (measure/pattern.py: CLK at 50 % to the last 50 % crossing of
an RD pin into its value, worst over the pattern, with bounce, extracted core) at every corner of a sign-off run;
its first line names the run. `--from SPEC_DIR --run TEXT` rebuilds the table from a sign-off run's spec folder
(its pattern/<corner>/post.log files) before plotting.
Usage: python3 scripts/plot_access.py [--from SPEC_DIR --run TEXT] [--data doc/data/access.csv] [--out doc/access.png]
"""

import csv
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import plot_common  # noqa: E402

CORNERS = {"tt": 1.8, "ss": 1.62, "ff": 1.98, "sf": 1.62, "fs": 1.98}
FIELDS = ["corner", "vdd", "temp", "tck_ns", "access_ns", "access_one_ns", "access_zero_ns"]
LIMIT_NS = 4.0


def rebuild(spec_dir, run, data):
    rows = []
    for log in sorted(pathlib.Path(spec_dir).glob("pattern/*/post.log")):
        name = log.parent.name                          # e.g. ss_temp_-40, tt_tck_ns_5
        corner = name.split("_")[0]
        temp = re.search(r"temp_(-?[\d.]+)", name)
        tck = re.search(r"tck_ns_([\d.]+)", name)
        values = dict(re.findall(r"(?m)^(\w+) = (\S+)", log.read_text()))
        rows.append([corner, CORNERS[corner], float(temp[1]) if temp else 27.0, float(tck[1]) if tck else 10.0,
                     *(float(values[k]) for k in FIELDS[4:])])
    with open(data, "w", newline="") as stream:
        stream.write(f"# {run}\n")
        table = csv.writer(stream)
        table.writerow(FIELDS)
        table.writerows(rows)


def load(data):
    lines = [line for line in open(data) if not line.startswith("#")]
    return [{k: (v if k == "corner" else float(v)) for k, v in row.items()} for row in csv.DictReader(lines)]


def plot(rows, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    order = ["ff", "fs", "tt", "sf", "ss"]
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for temp, mark, colour in ((-40, "v", "tab:blue"), (85, "^", "tab:red")):
        pick = [r for r in rows if r["temp"] == temp and r["tck_ns"] == 10]
        pick.sort(key=lambda r: order.index(r["corner"]))
        ax.plot([order.index(r["corner"]) for r in pick], [r["access_ns"] for r in pick], mark + "-", color=colour,
                label=f"{temp} C")
    five = [r for r in rows if r["tck_ns"] == 5]
    if five:
        ax.plot([order.index(r["corner"]) for r in five], [r["access_ns"] for r in five], "o", color="tab:green",
                label="5 ns cycle, 27 C")
    ax.axhline(LIMIT_NS, color="k", ls="--", lw=1)
    ax.text(0, LIMIT_NS + 0.05, "limit 4.0 ns (SS, 1.62 V)", fontsize=8)
    ax.set_xticks(range(len(order)), [f"{c}\n{CORNERS[c]} V" for c in order])
    ax.set_ylabel("read access (ns)")
    ax.set_ylim(0, 4.6)
    ax.set_title("Read access, CLK to RD, bounce on, extracted core", fontsize=9)
    ax.legend(fontsize=8, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def main(argv=None):
    return plot_common.main(argv, __doc__, "access", rebuild,
                            lambda data, out: plot(load(data), out))


if __name__ == "__main__":
    sys.exit(main())
