#!/usr/bin/env python3
"""Coupling reduction of the core's extracted netlist (the sign-off's Magic extraction of rf_core).

Usage: pex_reduce.py EXTRACTED OUT [--keep-ff 0.1]

A coupling capacitor between two signal nets smaller than KEEP (fF) is moved to ground: the same value from
each of its two nets to VSS, as an extraction tool's coupling threshold does. Each net's capacitance to
VSS is then one capacitor. Capacitors to VDD or VSS, the couplings of KEEP or more, and every device stay
as Magic wrote them. A net so sees at least the capacitance it saw before (a grounded coupling counts on
both of its sides), and only couplings too small to move a neighbour are lost: the bitline to bitline and
bitline to word-line couplings, which move a held-high RBL, are fF-sized and stay. Why: every small
coupling adds two off-diagonal entries to the circuit matrix and fill-in to its factors (doc/notes.md,
Run times).
"""

import re
import sys

RAILS = {"VDD", "VSS"}
GROUND = "VSS"
_UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE capacitance (1.2e-16, 0.12f) in farads."""
    m = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"unparsed capacitance {text!r}")
    suffix = m.group(2).lower()
    return float(m.group(1)) * (_UNITS[suffix[0]] if suffix else 1.0)


def reduce(lines, keep_f):
    """The netlist's lines with small signal-to-signal couplings moved to ground; and a count of what moved."""
    out, to_ground, kept, moved = [], {}, 0, 0
    end = None
    for i, line in enumerate(lines):
        if line.lower().startswith(".ends"):
            end = i
        if line[:1] not in ("C", "c") or end is not None:
            out.append(line)
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"unparsed capacitor line {line!r}")
        _, a, b, text = fields
        c = value(text)
        if a in RAILS and b in RAILS:
            out.append(line)
        elif a == GROUND or b == GROUND:
            net = b if a == GROUND else a
            to_ground[net] = to_ground.get(net, 0.0) + c
        elif a in RAILS or b in RAILS:
            out.append(line)
        elif c >= keep_f:
            out.append(line)
            kept += 1
        else:
            to_ground[a] = to_ground.get(a, 0.0) + c
            to_ground[b] = to_ground.get(b, 0.0) + c
            moved += 1
    if end is None:
        raise ValueError("no .ends in the extracted netlist")
    at = out.index(lines[end])
    grounded = [f"Cg{i} {net} {GROUND} {c:.6e}\n" for i, (net, c) in enumerate(sorted(to_ground.items()))]
    return out[:at] + grounded + out[at:], kept, moved


def main(argv):
    args = argv[1:]
    keep_ff = 0.1
    if "--keep-ff" in args:
        i = args.index("--keep-ff")
        keep_ff = float(args[i + 1])
        del args[i:i + 2]
    if len(args) != 2:
        sys.exit(__doc__.split("\n\n")[1])
    src, dst = args
    with open(src) as f:
        lines = f.readlines()
    out, kept, moved = reduce(lines, keep_ff * 1e-15)
    with open(dst, "w") as f:
        f.write(f"* Written by scripts/pex_reduce.py --keep-ff {keep_ff} from {src}: couplings under {keep_ff} fF "
                f"moved to VSS at both ends ({moved} moved, {kept} kept)\n")
        f.writelines(out)
    print(f"pex_reduce: {moved} couplings under {keep_ff} fF moved to VSS, {kept} kept -> {dst}")


if __name__ == "__main__":
    main(sys.argv)
