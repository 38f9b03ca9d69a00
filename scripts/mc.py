#!/usr/bin/env python3
"""Hold SNM and write trip of rf_bitcell under mismatch (`make mc BLOCK=cell SEEDS=30`).

    python3 scripts/mc.py CONFIG CORNERS VDDS TEMPS SEEDS [--jobs N] [--out DIR]

For each condition (each corner, supply and temperature of the comma lists) it runs

    signoff sim CONFIG cell_hold cell_write -j 1 --corner C --at vdd=V --at temp=T --samples SEEDS --out DIR/...

(--jobs commands at once, default 1; each sample is one mismatch draw with its own fixed seed) and prints
what each command prints: the samples' spread, and the mean and sigma rows of each figure with the
sign-off's words on them. Beside those it works out, from the printed mean and sigma, mean - 4 sigma for each
condition, and over every condition the lowest mean less 4 times the largest sigma (the specification's
binding rows 3 and 4 ask for mean minus 4 sigma; its goals take the lowest mean and the largest sigma).
Judging those against the limits is the sign-off's, not this script's.

Exit status: 1 when a `signoff sim` command exits non-zero (it does when a run fails, and when a row it
judges misses: that verdict is the sign-off's, passed on) or a mean or sigma row can't be read from its output;
0 otherwise.
"""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCHES = ("cell_hold", "cell_write")
K = 4   # mean - K sigma: the specification's binding rows 3 and 4
# e.g. "row hold_snm_mean, met on the schematic: 614.5333 mV (at least 200) at tt temp=85.0 vdd=1.62, mean of 30 samples"
ROW = re.compile(r"^row (\w+), [^:]*: (\S+) (\S+) .*, (mean|sigma) of (\d+) samples")


class Unread(Exception):
    pass


def rows(text):
    """{figure: {"mean": value, "sigma": value, "unit": unit}} from the row lines of one condition's output;
    a mean and a sigma row pair by their names (STEM_mean, STEM_sigma)."""
    found = {}
    for line in text.splitlines():
        m = ROW.match(line)
        if not m:
            continue
        name, value, unit, stat = m.group(1), m.group(2), m.group(3), m.group(4)
        stem = re.sub(rf"_{stat}$", "", name)
        try:
            number = float(value)
        except ValueError:
            raise Unread(f"row {name}: {value!r} is not a number") from None
        entry = found.setdefault(stem, {"unit": unit})
        if stat in entry or entry["unit"] != unit:
            raise Unread(f"row {name}: printed twice, or in another unit than its pair")
        entry[stat] = number
    for stem, entry in found.items():
        if "mean" not in entry or "sigma" not in entry:
            raise Unread(f"{stem}: a mean row without its sigma row, or the reverse")
    if not found:
        raise Unread("no mean or sigma row in the output")
    return found


def less_k_sigma(mean, sigma):
    return mean - K * sigma


def run(config, corner, vdd, temp, seeds, out):
    cmd = ["signoff", "sim", config, *BENCHES, "-j", "1", "--corner", corner, "--at", f"vdd={vdd}",
           "--at", f"temp={temp}", "--samples", str(seeds), "--out", str(out / f"{corner}_vdd{vdd}_temp{temp}")]
    try:
        done = subprocess.run(cmd, capture_output=True, text=True)
    except OSError as e:
        return cmd, 127, "", str(e)
    return cmd, done.returncode, done.stdout, done.stderr


def main(argv):
    args, jobs, out = [], 1, Path("build/mc")
    while argv:
        a = argv.pop(0)
        if a == "--jobs" and argv:
            jobs = int(argv.pop(0))
        elif a == "--out" and argv:
            out = Path(argv.pop(0))
        else:
            args.append(a)     # a temperature list such as -40,85 is an argument
    if len(args) != 5:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    config, corners, vdds, temps, seeds = args
    where = [(c, v, t) for c in corners.split(",") for v in vdds.split(",") for t in temps.split(",")]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = list(pool.map(lambda w: run(config, *w, seeds, out), where))

    status, seen = 0, {}
    for (corner, vdd, temp), (cmd, code, stdout, stderr) in zip(where, runs):
        print(f"$ {' '.join(cmd)}")
        print(stdout + stderr, end="")
        if code:
            print(f"mc.py: signoff sim exited {code}")
            status = 1
        try:
            found = rows(stdout)
        except Unread as e:
            print(f"mc.py: {corner} {vdd} V {temp} C: {e}")
            status = 1
            continue
        for stem, f in found.items():
            print(f"{stem} at {corner} {vdd} V {temp} C: mean {f['mean']:g} - {K} x sigma {f['sigma']:g} "
                  f"= {less_k_sigma(f['mean'], f['sigma']):.2f} {f['unit']}")
            seen.setdefault(stem, []).append((corner, vdd, temp, f))
        print()
    if len(where) > 1:
        for stem, got in seen.items():
            low = min(got, key=lambda g: g[3]["mean"])
            high = max(got, key=lambda g: g[3]["sigma"])
            mean, sigma = low[3]["mean"], high[3]["sigma"]
            print(f"{stem} over {len(got)} of {len(where)} conditions: lowest mean {mean:g} ({' '.join(low[:3])}) "
                  f"- {K} x largest sigma {sigma:g} ({' '.join(high[:3])}) = {less_k_sigma(mean, sigma):.2f} "
                  f"{low[3]['unit']}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
