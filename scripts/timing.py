"""Setup and hold of the macro's inputs at CLK, and RD's access and retain: the datasheet's pin timing.

Runs benches/timing_write.sp and benches/timing_read.sp through `signoff sim` (the extracted core, as signed
off), each run one input moving {skew_ns} after a CLK edge (negative: before), and bisects the skew. A run
takes the input's new level (NEW), its old one (OLD), or neither (BAD: a word read back that is neither
outcome, or an RD level between 30 % and 70 % of the supply). Setup is the latest change that is still taken
as NEW, hold the earliest change after which the old level is still taken (OLD); both are quoted at the pins
(the bench's pin_skew_ns: the moving pin's 50 % crossing less the CLK pin's, after their input buffers), from
the last passing run on each side, so the figure is on the safe side of the bisection's resolution.
A read run passes only with the right word at 4.0 ns after the CLK pin's rise (the access limit) and at the
end of evaluation. The read runs also give RD's access (the last 50 % crossing of a bit that changes) and its
retain: the time from the CLK pin's rise that starts the next evaluation to the first changing RD bit leaving
its old level by 10 % of its swing (and by 50 %), the figure a downstream flop's hold needs.

Usage: python3 scripts/timing.py [--corners ss,ff] [--only KEY,...] [--jobs 3] [--resolution 0.02]
                                 [--bracket KEY:CORNER=LO,HI ...] [--stop-at HH:MM] [--out build/timing]
       python3 scripts/timing.py --out build/timing --summarise "the run's command and UTC time"
Writes OUT/timing.csv (one row a search: setup and hold at the pins, the runs it took), OUT/runs.csv (every
run: its skew, outcome, pin skew, access, retain, wall time) and prints a table.
"""

import argparse
import concurrent.futures
import csv
import pathlib
import re
import subprocess
import sys
import threading
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))

CONFIG = "signoff/theta_port.toml"
CORNERS = {"ss": (1.62, -40), "ff": (1.98, 85), "tt": (1.8, 27), "sf": (1.62, -40), "fs": (1.98, 85)}
ACCESS_LIMIT_NS = 4.0      # the specification's read access, from the CLK edge that starts evaluation
HIGH, LOW = 0.7, 0.3       # an RD level above HIGH x vdd reads 1, below LOW x vdd reads 0, between: not valid

A, NA, Z = 0x5555, 0xAAAA, 0x00FF

# Each search: key -> (bench, case, dir, pin and edge, initial bracket (NEW side, OLD side) in ns at the sources).
SEARCHES = {
    "we_rise": ("timing_write", 1, 1, "WE rising", (-0.64, 0.64)),
    "we_fall": ("timing_write", 1, 0, "WE falling", (-0.64, 0.64)),
    "wa0_rise": ("timing_write", 2, 1, "WA0 rising", (-0.64, 0.64)),
    "wa0_fall": ("timing_write", 2, 0, "WA0 falling", (-0.64, 0.64)),
    "wa2_rise": ("timing_write", 3, 1, "WA2 rising", (-0.64, 0.64)),
    "wa2_fall": ("timing_write", 3, 0, "WA2 falling", (-0.64, 0.64)),
    "wd": ("timing_write", 4, 1, "WD[15:0], even bits rising, odd falling", (-0.64, 0.64)),
    "re_rise": ("timing_read", 1, 1, "RE rising", (-2.56, 0.64)),
    "re_fall": ("timing_read", 1, 0, "RE falling", (-2.56, 0.64)),
    "ra0_rise": ("timing_read", 2, 1, "RA0 rising", (-2.56, 0.64)),
    "ra0_fall": ("timing_read", 2, 0, "RA0 falling", (-2.56, 0.64)),
    "ra2_rise": ("timing_read", 3, 1, "RA2 rising", (-2.56, 0.64)),
    "ra2_fall": ("timing_read", 3, 0, "RA2 falling", (-2.56, 0.64)),
}


def expected(bench, case, direction):
    """(NEW, OLD): the words read back, as a tuple of one word a read (write bench: row 0, then row 1 or 4)."""
    if bench == "timing_write":
        if case in (1, 4):
            written, kept = (A,), (NA,)          # row 0 written with 0x5555 (WE) or 0xAAAA -> 0x5555 (WD)
            return (written, kept) if direction else (kept, written)
        into_0, into_other = (A, NA), (NA, A)   # the write landed in row 0, or in row 1 (case 2) / row 4 (case 3)
        return (into_other, into_0) if direction else (into_0, into_other)
    if case == 1:
        return ((A,), (Z,)) if direction else ((Z,), (A,))   # RE: row 0 read, or RD keeps row 15's word
    return ((NA,), (A,)) if direction else ((A,), (NA,))     # RA: row 1 or 4 (0xAAAA), or row 0 (0x5555)


def parse_log(text):
    """{name: value} of the 'name = number' lines of an ngspice run log (the last one of each name)."""
    values = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b",
                                   text):
        values[name.lower()] = float(number)
    return values


def word(levels, vdd):
    """The word that 16 RD levels (bit 0 first) read as, or None if any is not valid."""
    value = 0
    for bit, volts in enumerate(levels):
        if volts > HIGH * vdd:
            value |= 1 << bit
        elif volts >= LOW * vdd:
            return None
    return value


def classify(words, new, old):
    """NEW, OLD or BAD for the words read back."""
    words = tuple(words)
    if words == tuple(new):
        return "NEW"
    if words == tuple(old):
        return "OLD"
    return "BAD"


def read_waves(t, clk, rd, vdd, edge=2):
    """From a read run's waveforms: (word at ACCESS_LIMIT_NS after the CLK pin's rise number `edge`, access ns,
    retain ns at 10 %, retain ns at 50 %) for the read at that edge. rd: 16 arrays, bit 0 first. Access and
    retain are None when no bit changes."""
    import numpy as np
    import waves

    rises = waves.crossings(t, clk, vdd / 2, +1)
    tc = rises[edge - 1]
    limit = word([waves.at(t, v, tc + ACCESS_LIMIT_NS * 1e-9) for v in rd], vdd)
    access, retain10, retain50 = None, None, None
    for v in rd:
        before, after = waves.at(t, v, tc - 0.05e-9), float(v[-1])
        if abs(after - before) < 0.5 * vdd:
            continue                              # this bit does not change
        mid = waves.last(t, v, vdd / 2, 0, tc)
        leave10 = waves.first(t, v, before + 0.1 * (after - before), 0, tc)
        leave50 = waves.first(t, v, vdd / 2, 0, tc)
        if mid is not None:
            access = max(access or 0.0, (mid - tc) * 1e9)
        if leave10 is not None:
            retain10 = min(retain10 if retain10 is not None else np.inf, (leave10 - tc) * 1e9)
        if leave50 is not None:
            retain50 = min(retain50 if retain50 is not None else np.inf, (leave50 - tc) * 1e9)
    return limit, access, retain10, retain50


def judge(key, folder, vdd):
    """The figures of one run folder (`signoff sim --out folder`): outcome, pin skew, words, access, retain."""
    import rawfile

    bench, case, direction, _, _ = SEARCHES[key]
    logs = sorted(pathlib.Path(folder).glob(f"spec/{bench}/*/run.log"))
    values = parse_log(logs[0].read_text()) if logs else {}
    row = {"outcome": "FAIL", "pin_skew_ns": None, "access_ns": None, "retain10_ns": None, "retain50_ns": None,
           "words": ""}
    if "pin_skew_ns" not in values:
        return row
    vdd = values.get("vdd_v", vdd)
    new, old = expected(bench, case, direction)
    if bench == "timing_write":
        reads = [word([values.get(f"rd{j}_a", -1.0) for j in range(16)], vdd)]
        if case in (2, 3):
            reads.append(word([values.get(f"rd{j}_b", -1.0) for j in range(16)], vdd))
        outcome = classify(reads, new, old)
    else:
        w = rawfile.read(logs[0].parent / "timing_read.raw")
        limit, access, r10, r50 = read_waves(w["time"], w["v(clk)"], [w[f"v(rd{j})"] for j in range(16)], vdd)
        reads = [word([values.get(f"rd{j}_e", -1.0) for j in range(16)], vdd)]
        outcome = classify(reads, new, old) if limit == reads[0] else "BAD"
        row.update(access_ns=access, retain10_ns=r10, retain50_ns=r50)
        if limit != reads[0]:
            reads.insert(0, limit)
    row.update(outcome=outcome, pin_skew_ns=values["pin_skew_ns"],
               words=" ".join("----" if x is None else f"{x:04X}" for x in reads))
    return row


class Runner:
    """Runs one bench at one skew through `signoff sim`, at most `jobs` at a time."""

    def __init__(self, out, jobs):
        self.out, self.gate, self.lock, self.rows = pathlib.Path(out), threading.Semaphore(jobs), threading.Lock(), []

    def run(self, key, corner, skew):
        bench, case, direction, _, _ = SEARCHES[key]
        vdd, temp = CORNERS[corner]
        folder = self.out / "runs" / f"{key}_{corner}_{skew:+.4f}".replace("+", "p").replace("-", "m")
        command = ["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner, "--at", f"vdd={vdd}",
                   "--at", f"temp={temp}", "--at", f"skew_ns={skew:.4f}", "--at", f"case={case}",
                   "--at", f"dir={direction}", "--out", str(folder)]
        with self.gate:
            start = time.time()
            done = subprocess.run(command, capture_output=True, text=True)
            seconds = time.time() - start
        row = {"key": key, "corner": corner, "skew_ns": round(skew, 4), "seconds": round(seconds),
               "folder": str(folder)} | judge(key, folder, vdd)
        if row["outcome"] == "FAIL" and done.returncode:
            lines = (done.stdout + done.stderr).strip().splitlines()
            row["words"] = lines[-1][:200] if lines else ""
        with self.lock:
            self.rows.append(row)
            print(f"{time.strftime('%H:%M:%S', time.gmtime())} {key} {corner} skew {skew:+.3f} ns: {row['outcome']}"
                  f" {row['words']} pin {row['pin_skew_ns']} ({row['seconds']} s)", flush=True)
        return row


def search(probe, lo, hi, resolution, widen=1.0, tries=3):
    """Bisects the skew between NEW (early change) and OLD (late change). probe(skew) -> (outcome, row); an
    outcome STOP (the time allowed is over) ends the search where it stands.
    Returns (setup_row, hold_row, setup_width, hold_width): the NEW run nearest the boundary and the OLD one, and
    the width of the interval left on each side (a run on its other end did not pass on that side); a row is None
    where no bracket was found."""
    new_row = old_row = None
    for _ in range(tries):
        outcome, row = probe(lo)
        if outcome == "NEW":
            new_row = row
            break
        if outcome == "STOP":
            return None, None, None, None
        lo -= widen
    for _ in range(tries):
        outcome, row = probe(hi)
        if outcome == "OLD":
            old_row = row
            break
        if outcome == "STOP":
            return new_row, None, None, None
        hi += widen
    if new_row is None or old_row is None:
        return new_row, old_row, None, None
    # One interval while every run is NEW or OLD; a BAD run splits it into a setup and a hold interval.
    setup = [lo, hi]   # setup boundary: NEW at setup[0], not NEW at setup[1]
    hold = [lo, hi]    # hold boundary: not OLD at hold[0], OLD at hold[1]
    while setup[1] - setup[0] > resolution or hold[1] - hold[0] > resolution:
        if setup == hold:
            mid = (setup[0] + setup[1]) / 2
            outcome, row = probe(mid)
            if outcome == "STOP":
                break
            if outcome == "NEW":
                setup[0] = hold[0] = mid
                new_row = row
            elif outcome == "OLD":
                setup[1] = hold[1] = mid
                old_row = row
            else:
                setup[1] = hold[0] = mid
            continue
        if setup[1] - setup[0] > resolution:
            mid = (setup[0] + setup[1]) / 2
            outcome, row = probe(mid)
            if outcome == "STOP":
                break
            if outcome == "NEW":
                setup[0], new_row = mid, row
            else:
                setup[1] = mid
                if outcome == "OLD" and mid < hold[1]:   # an OLD before the hold interval: the hold boundary is earlier
                    hold[1], old_row = mid, row
                    hold[0] = min(hold[0], setup[0])
        if hold[1] - hold[0] > resolution:
            mid = (hold[0] + hold[1]) / 2
            outcome, row = probe(mid)
            if outcome == "STOP":
                break
            if outcome == "OLD":
                hold[1], old_row = mid, row
            else:
                hold[0] = mid
    return new_row, old_row, setup[1] - setup[0], hold[1] - hold[0]


PRIORITY = ["wd", "wa0_rise", "ra0_rise", "ra2_rise", "re_rise", "we_rise", "wa0_fall", "ra0_fall", "ra2_fall",
            "re_fall", "we_fall", "wa2_rise", "wa2_fall"]


def summarise(out, run, data_dir):
    """Copies OUT/timing.csv to DATA_DIR/timing.csv under a first line naming the run, and writes
    DATA_DIR/rd_timing.csv: at each corner, RD's access (the largest over the read runs whose input changed
    earliest in their search, long before the edge) and its retain (the least over every read run with
    a clean outcome, NEW or OLD)."""
    out, data_dir = pathlib.Path(out), pathlib.Path(data_dir)
    rows = list(csv.DictReader(open(out / "runs.csv")))
    (data_dir / "timing.csv").write_text(f"# {run}\n" + (out / "timing.csv").read_text())
    lines = [f"# {run}", "corner,access_ns,access_runs,retain10_ns,retain50_ns,retain_runs"]
    for corner in dict.fromkeys(row["corner"] for row in rows):
        reads = [row for row in rows if row["corner"] == corner and SEARCHES[row["key"]][0] == "timing_read"]
        first = {}
        for row in reads:
            first[row["key"]] = min(first.get(row["key"], 1e9), float(row["skew_ns"]))
        early = [row for row in reads if row["outcome"] == "NEW" and row["access_ns"] and
                 float(row["skew_ns"]) <= first[row["key"]] + 1e-9]
        clean = [row for row in reads if row["outcome"] in ("NEW", "OLD") and row["retain10_ns"]]
        access = max((float(row["access_ns"]) for row in early), default=None)
        r10 = min((float(row["retain10_ns"]) for row in clean), default=None)
        r50 = min((float(row["retain50_ns"]) for row in clean), default=None)
        lines.append(",".join(str(x) for x in (corner, access and round(access, 3), len(early), r10 and round(r10, 3),
                                                r50 and round(r50, 3), len(clean))))
    (data_dir / "rd_timing.csv").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", default="ss,ff")
    parser.add_argument("--only", default=",".join(PRIORITY))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--resolution", type=float, default=0.02)
    parser.add_argument("--bracket", action="append", default=[], metavar="KEY:CORNER=LO,HI",
                        help="a first bracket (ns at the sources) in place of the search's own")
    parser.add_argument("--stop-at", help="UTC HH:MM after which no run starts; searches end where they stand")
    parser.add_argument("--out", default="build/timing")
    parser.add_argument("--summarise", metavar="RUN", help="only write doc/data/timing.csv and rd_timing.csv from "
                        "OUT's tables, their first line naming RUN")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    if args.summarise:
        summarise(out, args.summarise, "doc/data")
        return 0
    out.mkdir(parents=True, exist_ok=True)
    runner = Runner(out, args.jobs)
    work = [(key, corner) for key in args.only.split(",") for corner in args.corners.split(",")]
    brackets = {tuple(k.split(":")): tuple(map(float, v.split(","))) for k, v in (b.split("=") for b in args.bracket)}
    stop = None
    if args.stop_at:
        hour, minute = map(int, args.stop_at.split(":"))
        now = time.gmtime()
        stop = time.time() + ((hour * 60 + minute) - (now.tm_hour * 60 + now.tm_min)) * 60 - now.tm_sec
    results, lock = {}, threading.Lock()

    def one(key, corner):
        def probe(skew):
            if stop is not None and time.time() > stop:
                return "STOP", None
            row = runner.run(key, corner, skew)
            return row["outcome"], row
        lo, hi = brackets.get((key, corner), SEARCHES[key][4])
        found = search(probe, lo, hi, args.resolution)
        with lock:
            results[(key, corner)] = found
            write_tables(out, runner, results)
        return found

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for future in concurrent.futures.as_completed([pool.submit(one, key, corner) for key, corner in work]):
            future.result()
    for (key, corner), (new_row, old_row, ws, wh) in results.items():
        print(f"{key:9s} {corner}: setup {new_row and -new_row['pin_skew_ns']} ns, hold "
              f"{old_row and old_row['pin_skew_ns']} ns at the pins (interval left {ws}, {wh} ns)")
    return 0


def write_tables(out, runner, results):
    with open(out / "runs.csv", "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=["key", "corner", "skew_ns", "outcome", "pin_skew_ns", "access_ns",
                                                   "retain10_ns", "retain50_ns", "seconds", "words", "folder"])
        table.writeheader()
        table.writerows(list(runner.rows))
    with open(out / "timing.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["key", "pin", "corner", "setup_ns", "hold_ns", "setup_left_ns", "hold_left_ns",
                        "setup_skew_src_ns", "hold_skew_src_ns", "runs"])
        for (key, corner), (new_row, old_row, ws, wh) in sorted(results.items()):
            runs = sum(1 for row in runner.rows if row["key"] == key and row["corner"] == corner)
            table.writerow([key, SEARCHES[key][3], corner,
                            "" if new_row is None else round(-new_row["pin_skew_ns"], 3),
                            "" if old_row is None else round(old_row["pin_skew_ns"], 3),
                            "" if ws is None else round(ws, 4), "" if wh is None else round(wh, 4),
                            "" if new_row is None else new_row["skew_ns"], "" if old_row is None else old_row["skew_ns"],
                            runs])


if __name__ == "__main__":
    sys.exit(main())
