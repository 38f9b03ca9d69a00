#!/usr/bin/env python3
"""Run a replica-margin block deck (rrep_margin_<corner>.sp) nominal or over mismatch seeds, with ngspice.

Each sample is written into OUT as its own deck: the corner deck with its .lib section swapped for the
kit's _mm section and `.option seed=N` added (every device drawn), the .include made absolute. A
`.spiceinit` with signoff's start-up settings (ngbehavior=hsa, one thread) is written beside it, without
which ngspice keeps each device's binned model cards for every instance. Prints each sample's RESULT
line and, for seeds, the mean, sigma and extremes of so_to_q (ps), dip_pct and rd_min_pct.

  python3 rrep_margin_mc.py rrep_margin_ss.sp --out RUN_FOLDER            # nominal
  python3 rrep_margin_mc.py rrep_margin_ss.sp --seeds 1-30 --out RUN_FOLDER
"""
import argparse, concurrent.futures, os, re, statistics, subprocess, sys

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def write_deck(src, out, seed):
    here = os.path.dirname(os.path.abspath(src))
    text = open(src).read()
    text = re.sub(r"^\.include\s+(\S+)", lambda m: ".include " + os.path.join(here, m.group(1)), text, flags=re.M)
    if seed:
        text, n = re.subn(r"^(\.lib\s+\S+\s+)(\w+)\s*$", lambda m: m.group(1) + m.group(2) + "_mm", text, flags=re.M)
        assert n == 1, "deck must have one .lib line"
        text = text.replace("\n.lib", "\n.option seed=%d\n.lib" % seed, 1)
    name = os.path.join(out, "%s_%s.sp" % (os.path.basename(src)[:-3], "s%d" % seed if seed else "nom"))
    open(name, "w").write(text)
    return name


def run(deck):
    log = deck[:-3] + ".log"
    subprocess.run(["ngspice", "-b", os.path.basename(deck), "-o", os.path.basename(log)],
                   cwd=os.path.dirname(deck), stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    for line in open(log, errors="replace"):
        if line.startswith("RESULT"):
            return dict((k, float(v)) for k, v in (kv.split("=") for kv in line.split()[1:]))
    return None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--seeds", default="", help="e.g. 1-30; none for the nominal run")
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    open(os.path.join(a.out, ".spiceinit"), "w").write(SPICEINIT)
    if a.seeds:
        lo, _, hi = a.seeds.partition("-")
        seeds = list(range(int(lo), int(hi or lo) + 1))
    else:
        seeds = [0]
    decks = [write_deck(a.deck, a.out, s) for s in seeds]
    failed = 0
    rows = {}
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as ex:
        for s, r in zip(seeds, ex.map(run, decks)):
            rows[s] = r
            print("seed %s: %s" % (s or "nominal", " ".join("%s=%.4g" % kv for kv in r.items()) if r else "FAILED"))
            failed += r is None
    good = [r for r in rows.values() if r]
    if len(good) > 1:
        q = [r["so_to_q"] for r in good]
        print("so_to_q_ps mean %.1f sigma %.1f least %.1f (seed %s)" % (
            statistics.mean(q), statistics.stdev(q), min(q), min(rows, key=lambda s: rows[s]["so_to_q"] if rows[s] else 1e9)))
        d = max(r["dip_pct"] for r in good)
        print("dip_pct largest %.3f  rd_min_pct lowest %.3f  samples %d" % (d, min(r["rd_min_pct"] for r in good), len(good)))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
