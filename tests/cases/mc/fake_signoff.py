#!/usr/bin/env python3
"""A stand-in for `signoff sim` in the tests of scripts/mc.py: it simulates nothing.

It takes the arguments that scripts/mc.py passes and writes what a run of cell_hold or cell_write
leaves behind, with the figures of a case file (tests/cases/mc/*.csv: sample, snm_mv, trip_mv,
flipped_both_high): one folder a sample under OUT/spec/BENCH with its run.log (and post.log for
cell_hold), and OUT/spec/values.csv with the mean and sigma rows. Set by the environment:
  MC_FAKE_CASE   the case file
  MC_FAKE_RC     exit status (default 0)
  MC_FAKE_NORUN  1: write no run folder at all
  MC_FAKE_DROP   SAMPLE:NAME, leave that figure's line out of that sample
  MC_FAKE_TWICE  SAMPLE:NAME, print that figure's line twice in that sample
  MC_FAKE_SKEW   mV added to the mean in values.csv (a values.csv that is not the samples')
"""
import argparse
import csv
import os
import shutil
import statistics
import sys
from pathlib import Path

ROWS = {"cell_hold": ("snm_mv", "hold_snm"), "cell_write": ("trip_mv", "write_trip")}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("verb")
    ap.add_argument("config")
    ap.add_argument("bench")
    ap.add_argument("-j")
    ap.add_argument("--out")
    ap.add_argument("--corner")
    ap.add_argument("--at", action="append", default=[])
    ap.add_argument("--samples", type=int)
    a = ap.parse_args()
    at = dict(x.split("=", 1) for x in a.at)
    out = Path(a.out)
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    rc = int(os.environ.get("MC_FAKE_RC", "0"))
    if os.environ.get("MC_FAKE_NORUN") == "1":
        print("fake signoff: no run")
        return rc
    with open(os.environ["MC_FAKE_CASE"], newline="") as f:
        case = list(csv.DictReader(f))[:a.samples]
    drop = os.environ.get("MC_FAKE_DROP", "")
    twice = os.environ.get("MC_FAKE_TWICE", "")
    figure, row = ROWS[a.bench]
    where = f"{a.corner} temp={float(at['temp']):.1f} vdd={float(at['vdd']):g}"
    values = []
    for rec in case:
        n = int(rec["sample"])
        d = out / "spec" / a.bench / f"{a.corner}_temp_{float(at['temp']):.1f}_vdd_{float(at['vdd']):g}_sample_{n}"
        d.mkdir(parents=True)
        run = ["Circuit: * run", "option SCALE: Scale is set to 1e-06", "No. of Data Rows : 163"]
        post = []
        for name in (["snm_mv"] if a.bench == "cell_hold" else ["trip_mv", "flipped_both_high"]):
            if drop == f"{n}:{name}":
                continue
            for _ in range(2 if twice == f"{n}:{name}" else 1):
                if name == "snm_mv":
                    post.append(f"snm_mv = {float(rec[name]):.1f}")
                else:
                    if name == "trip_mv":
                        run.append(f"wbl_trip            =  {float(rec[name]) / 1000:e}")
                    run.append(f"{name} = {rec[name]}")
        (d / "run.log").write_text("\n".join(run) + "\n")
        if a.bench == "cell_hold":
            (d / "post.log").write_text("\n".join(post))
        values.append(float(rec[figure]))
    mean = statistics.mean(values) + float(os.environ.get("MC_FAKE_SKEW", "0"))
    with open(out / "spec" / "values.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["row", "where", "value", "unit", "netlist"])
        w.writerow([f"{row}_mean", f"{where}, mean of {len(values)} samples", mean, "mV", "schematic"])
        w.writerow([f"{row}_sigma", f"{where}, sigma of {len(values)} samples",
                    statistics.stdev(values), "mV", "schematic"])
    print(f"fake signoff: {a.bench} {where}")
    return rc


if __name__ == "__main__":
    sys.exit(main())
