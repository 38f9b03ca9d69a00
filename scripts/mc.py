#!/usr/bin/env python3
"""Hold SNM and write trip of rf_bitcell under mismatch (`make mc BLOCK=cell SEEDS=30`).

    python3 scripts/mc.py CONFIG CORNER VDD TEMP SEEDS [--jobs N] [--out DIR] [--benches B,..]

runs, for each corner, supply and temperature (each argument may be a comma list),

    signoff sim CONFIG cell_hold -j 1 --out DIR/... --corner CORNER --at vdd=VDD --at temp=TEMP --samples SEEDS

and the same for cell_write, at most --jobs commands at once (default 1; each runs its samples one
after another on one core). Each sample is one mismatch draw with its own fixed seed; the figures
are read from the sample's run folder (spec/BENCH/*_sample_N/run.log and post.log), one value a
sample. For each bench and condition it prints the samples, mean, sigma (n - 1), lowest sample,
mean - 4 sigma and the goal's limit, in mV, with the limit and the factor 4 read from the goals of
the locked limits, which pair a figure's mean row with its sigma row. Over several conditions it
also prints the goal's own figure: the lowest mean less 4 times the largest sigma.

cell_write also prints flipped_both_high, 1 where a 6T read with both bitlines high flipped the cell
(a failure, not a trip; its trip_mv is then 0): every sample must print 0.

The mean and sigma of the read samples must agree with the ones signoff wrote into spec/values.csv
for the same rows, so that a stale or foreign run folder can't be reported.

Every sample's figures go to DIR/samples.csv (default build/mc), and each command's output to
DIR/CONDITION/BENCH.log.

Exit status: 0 when every figure meets its limit; 1 when one misses (or a sample flipped); 2 when a
run failed, a figure is missing or unreadable, or the limits give no goal for a figure.
"""
import argparse
import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

# bench, its figure, the figure's words, other names each sample must print
BENCHES = (
    ("cell_hold", "snm_mv", "hold SNM", ()),
    ("cell_write", "trip_mv", "write trip", ("flipped_both_high",)),
)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE_DIR = re.compile(r"_sample_(\d+)$")
AGREE_MV = 0.01  # mV: read samples against signoff's values.csv


class McError(Exception):
    """A run that failed or a figure that can't be read: exit status 2."""


@dataclass
class Goal:
    mean_row: str
    sigma_row: str
    k: float
    limit: float


@dataclass
class Result:
    bench: str
    figure: str
    words: str
    corner: str
    vdd: str
    temp: str
    out: Path
    extra_names: tuple = ()
    seconds: float = 0.0
    returncode: int = 0
    values: list = field(default_factory=list)    # (sample, value) of the figure
    extra: dict = field(default_factory=dict)     # name -> [(sample, value)]
    errors: list = field(default_factory=list)    # why the figures can't be reported
    log: Path = None


# ---------------------------------------------------------------- limits


def load_config(path):
    """The [[spec]] and [[goal]] tables of a configuration and the files it includes."""
    specs, goals, seen = [], [], set()

    def visit(p):
        p = Path(p)
        if p.resolve() in seen:
            return
        seen.add(p.resolve())
        with open(p, "rb") as f:
            data = tomllib.load(f)
        inc = data.get("include", [])
        for q in [inc] if isinstance(inc, str) else inc:
            visit(q)
        specs.extend(data.get("spec", []))
        goals.extend(data.get("goal", []))

    visit(path)
    return specs, goals


GOAL_VALUE = re.compile(r"^\s*spec\.(\w+)\s*-\s*([0-9.]+)\s*\*\s*spec\.(\w+)\s*$")


def goal_for(figure, specs, goals):
    """The goal 'spec.MEAN - K * spec.SIGMA' whose rows are the mean and sigma of FIGURE."""
    rows = {s.get("name"): s for s in specs}
    for g in goals:
        m = GOAL_VALUE.match(str(g.get("value", "")))
        if not m or "min" not in g:
            continue
        mean_row, k, sigma_row = m.group(1), float(m.group(2)), m.group(3)
        mr, sr = rows.get(mean_row), rows.get(sigma_row)
        if (mr and sr and mr.get("figure") == figure and sr.get("figure") == figure
                and mr.get("statistic") == "mean" and sr.get("statistic") == "sigma"):
            return Goal(mean_row, sigma_row, k, float(g["min"]))
    raise McError(f"the configuration has no goal 'spec.MEAN - K * spec.SIGMA' for {figure}")


# ---------------------------------------------------------------- reading runs


def read_figures(folder):
    """name -> [values] of the 'name = number' lines of a sample's run.log and post.log."""
    found = {}
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise McError(f"{folder}: no run.log")
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            m = FIGURE_LINE.match(line)
            if not m:
                continue
            try:
                value = float(m.group(2))
            except ValueError:
                continue  # a word, not a figure
            found.setdefault(m.group(1), []).append(value)
    return found


def read_samples(spec_dir, bench, names, seeds):
    """{name: [(sample, value)]} over the sample folders spec_dir/bench/*_sample_N, N = 1..seeds;
    each name printed once, as a finite number, in every sample."""
    root = spec_dir / bench
    folders = {}
    for d in sorted(root.glob("*_sample_*")) if root.is_dir() else []:
        m = SAMPLE_DIR.search(d.name)
        if d.is_dir() and m:
            folders[int(m.group(1))] = d
    if sorted(folders) != list(range(1, seeds + 1)):
        raise McError(f"{root}: samples {sorted(folders) or 'none'}, expected 1 to {seeds}")
    out = {name: [] for name in names}
    for n in sorted(folders):
        figs = read_figures(folders[n])
        for name in names:
            vals = figs.get(name, [])
            if len(vals) != 1:
                what = "no line" if not vals else f"{len(vals)} lines"
                raise McError(f"{folders[n]}: {what} '{name} = number'")
            if not math.isfinite(vals[0]):
                raise McError(f"{folders[n]}: {name} = {vals[0]}")
            out[name].append((n, vals[0]))
    return out


def read_values_csv(path, row, where_start):
    """The value of ROW in signoff's values.csv whose 'where' starts with WHERE_START."""
    if not path.is_file():
        raise McError(f"{path}: missing")
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            if rec.get("row") == row and rec.get("where", "").startswith(where_start):
                try:
                    return float(rec["value"])
                except (TypeError, ValueError):
                    raise McError(f"{path}: {row}: value {rec.get('value')!r}")
    raise McError(f"{path}: no row {row} at {where_start}")


# ---------------------------------------------------------------- statistics


def stats(values):
    """n, mean, sigma (n - 1) and lowest of a list of numbers; at least two."""
    n = len(values)
    if n < 2:
        raise McError(f"{n} samples: a sigma needs two or more")
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    return n, mean, sigma, min(values)


# ---------------------------------------------------------------- running


def run_one(res, config, seeds):
    res.out.mkdir(parents=True, exist_ok=True)
    cmd = ["signoff", "sim", config, res.bench, "-j", "1", "--out", str(res.out),
           "--corner", res.corner, "--at", f"vdd={res.vdd}", "--at", f"temp={res.temp}",
           "--samples", str(seeds)]
    log = res.out.parent / f"{res.out.name}.log"
    start = time.monotonic()
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n")
        f.flush()
        try:
            res.returncode = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT).returncode
        except OSError as e:
            res.returncode = 127
            res.errors.append(f"signoff sim did not start: {e}")
    res.seconds = time.monotonic() - start
    res.log = log
    return res


def collect(res, goal, seeds):
    """Reads the samples of a finished run into res; a failure goes into res.errors."""
    try:
        got = read_samples(res.out / "spec", res.bench, (res.figure,) + res.extra_names, seeds)
    except McError as e:
        res.errors.append(str(e))
        return
    res.values = got[res.figure]
    res.extra = {k: v for k, v in got.items() if k != res.figure}
    _, mean, sigma, _ = stats([v for _, v in res.values])
    where = f"{res.corner} temp={float(res.temp):.1f} vdd={float(res.vdd):g},"
    try:
        for row, mine in ((goal.mean_row, mean), (goal.sigma_row, sigma)):
            theirs = read_values_csv(res.out / "spec" / "values.csv", row, where)
            if abs(theirs - mine) > AGREE_MV:
                res.errors.append(f"{row}: {mine:.3f} from the samples, {theirs:.3f} in values.csv")
    except McError as e:
        res.errors.append(str(e))


def fmt(x):
    return f"{x:8.1f}"


def report(runs, goal, benches, seeds, config, date):
    """The table of every run and the goals over all of them, as lines; and the exit status."""
    ks = sorted({g.k for g in goal.values()})
    k_words = "/".join(f"{k:g}" for k in ks)
    lines = [f"rf_bitcell under mismatch: {seeds} samples a condition, {config}, {date}",
             f"{'figure':<11} {'corner':<6} {'vdd':>5} {'temp':>5} {'n':>3} {'mean':>8} {'sigma':>8} "
             f"{'min':>8} {'mean-' + k_words + 's':>8} {'limit':>6}  verdict (mV)"]
    status = 0
    for r in runs:
        g = goal[r.bench]
        head = f"{r.words:<11} {r.corner:<6} {r.vdd:>5} {r.temp:>5}"
        if not r.values:
            lines.append(f"{head}   -  no figure: {'; '.join(r.errors) or 'no samples read'}")
            if r.returncode:
                lines.append(f"    signoff sim exited {r.returncode} (see {r.log})")
            status = 2
            continue
        n, mean, sigma, low = stats([v for _, v in r.values])
        margin = mean - g.k * sigma
        verdict = "met" if margin >= g.limit else "MISSED"
        notes = []
        for name, vals in r.extra.items():
            bad = [s for s, v in vals if v != 0]
            notes.append(f"{name} 0 in {n - len(bad)} of {n}"
                         + (f", not in samples {', '.join(map(str, bad))}" if bad else ""))
            if bad:
                verdict = "FAILED"
        errors = list(r.errors)
        if r.returncode and verdict == "met" and not errors:
            errors.append(f"signoff sim exited {r.returncode} though the figure meets its goal")
        if errors:
            verdict = "ERROR"
        status = max(status, 2 if errors else 0 if verdict == "met" else 1)
        lines.append(f"{head} {n:>3} {fmt(mean)} {fmt(sigma)} {fmt(low)} {fmt(margin)} {g.limit:>6g}  "
                     f"{verdict}" + (f"  ({'; '.join(notes)})" if notes else ""))
        for e in errors:
            lines.append(f"    error: {e}")
        if r.returncode:
            lines.append(f"    signoff sim exited {r.returncode} (see {r.log})")
    for r in runs:
        if r.values:
            lines.append(f"time: {r.bench} {r.corner} {r.vdd} V {r.temp} C: {seeds} runs in "
                         f"{r.seconds:.1f} s, {r.seconds / seeds:.2f} s a run (signoff sim -j 1)")
    if len(runs) > len(benches):
        lines.append("goals over every condition above: lowest mean - k * largest sigma")
        for bench, figure, words, _ in benches:
            mine = [r for r in runs if r.bench == bench]
            if not mine:
                continue
            if any(not r.values for r in mine):
                lines.append(f"  {words}: not every condition gave a figure")
                status = 2
                continue
            g = goal[bench]
            st = [stats([v for _, v in r.values]) for r in mine]
            low_mean = min(s[1] for s in st)
            high_sigma = max(s[2] for s in st)
            value = low_mean - g.k * high_sigma
            worst = min(zip(mine, st), key=lambda rs: rs[1][1] - g.k * rs[1][2])[0]
            lines.append(f"  {words}: {low_mean:.1f} - {g.k:g} * {high_sigma:.1f} = {value:.1f} mV, "
                         f"limit {g.limit:g}: {'met' if value >= g.limit else 'MISSED'}; lowest "
                         f"mean - k sigma at {worst.corner} {worst.vdd} V {worst.temp} C")
            if value < g.limit:
                status = max(status, 1)
    return lines, status


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("config")
    ap.add_argument("corner", help="corner, or a comma list")
    ap.add_argument("vdd", help="supply in V, or a comma list")
    ap.add_argument("temp", help="temperature in C, or a comma list")
    ap.add_argument("seeds", type=int, help="mismatch samples (fixed seeds 1 to SEEDS)")
    ap.add_argument("--jobs", type=int, default=1, help="signoff commands at once (default 1)")
    ap.add_argument("--out", default="build/mc", help="run folders (default build/mc)")
    ap.add_argument("--benches", default=",".join(b[0] for b in BENCHES),
                    help="which of cell_hold, cell_write (default both)")
    # a temperature list such as -40,85 is an argument, not an option: options first, then '--'
    argv = list(sys.argv[1:] if argv is None else argv)
    opts, pos = [], []
    while argv:
        tok = argv.pop(0)
        if tok in ("--jobs", "--out", "--benches") and argv:
            opts += [tok, argv.pop(0)]
        elif tok.startswith(("--jobs=", "--out=", "--benches=")) or tok in ("-h", "--help"):
            opts.append(tok)
        else:
            pos.append(tok)
    a = ap.parse_args(opts + ["--"] + pos)

    corners = [c for c in a.corner.split(",") if c]
    vdds = [v for v in a.vdd.split(",") if v]
    temps = [t for t in a.temp.split(",") if t]
    wanted = [b for b in a.benches.split(",") if b]
    unknown = set(wanted) - {b[0] for b in BENCHES}
    try:
        if unknown:
            raise McError(f"no bench {', '.join(sorted(unknown))} here")
        if a.seeds < 2:
            raise McError("SEEDS must be 2 or more for a sigma")
        if not corners or not vdds or not temps:
            raise McError("CORNER, VDD and TEMP each need a value")
        for v in vdds + temps:
            float(v)
        specs, goals = load_config(a.config)
        benches = [b for b in BENCHES if b[0] in wanted]
        goal = {b[0]: goal_for(f"{b[0]}.{b[1]}", specs, goals) for b in benches}
    except (McError, ValueError, OSError, tomllib.TOMLDecodeError) as e:
        print(f"mc.py: {e}", file=sys.stderr)
        return 2

    runs = []
    for corner in corners:
        for vdd in vdds:
            for temp in temps:
                for bench, figure, words, extra in benches:
                    runs.append(Result(bench, figure, words, corner, vdd, temp,
                                       Path(a.out) / f"{corner}_vdd{vdd}_temp{temp}" / bench,
                                       tuple(extra)))
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        list(pool.map(lambda r: run_one(r, a.config, a.seeds), runs))
    for r in runs:
        collect(r, goal[r.bench], a.seeds)

    lines, status = report(runs, goal, benches, a.seeds, a.config, date)
    print("\n".join(lines))

    # every sample's figures, for the datasheet
    table = Path(a.out) / "samples.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
    with open(table, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["bench", "corner", "vdd", "temp", "sample", "name", "value"])
        for r in runs:
            for name, vals in [(r.figure, r.values)] + list(r.extra.items()):
                for s, v in vals:
                    w.writerow([r.bench, r.corner, r.vdd, r.temp, s, name, v])
    return status


if __name__ == "__main__":
    sys.exit(main())
