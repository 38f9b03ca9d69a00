"""Wire loads from the extracted core: the capacitance on a net is the sum of every capacitor of rf_core's
extraction (the netlist the sign-off simulates, $SIGNOFF_NETLIST) with the net at either end, couplings counted
in full as if their other end were still (the same sum as the design notes' RBL 18.49 fF, RBLR 16.88 fF and
RLEQB 35.96 fF). The devices' own junction and gate capacitance is not in it: model/blocks.py measures that."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from pex_reduce import value as spice_number  # noqa: E402  (the project's parser of a SPICE capacitance)


def core_caps(text):
    """{net (lower case): total capacitance in F} over the capacitors inside .subckt rf_core."""
    caps = {}
    for f in _core_lines(text):
        if f[0].startswith("c") and len(f) >= 4:
            for net in set(f[1:3]):
                caps[net] = caps.get(net, 0.0) + spice_number(f[3])
    return caps


def _core_lines(text):
    inside = False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == "rf_core"
        elif low.startswith(".ends"):
            inside = False
        elif inside and low[:1] in ("x", "c"):
            yield low.split()


def drawn_blocks(text, col):
    """rf_rcol_drawn and rf_rrep_drawn: read column col and the replica column as the extraction holds them, each
    alone: every device with a drain, gate or source on the block's own nets (for the column: SO, LB, CP, CN, FP,
    FN and RD, and RBL but for the cells' read stacks, whose gate is a word line; for the replica: SOR, NX and
    RBLR but for its rf_repcell stacks, and the RLEQB NAND's devices), with the drawn fingers and diffusions; every
    extracted capacitor on those inner nets, a coupling kept where its other end is one of the block's ports and
    taken to VSS where it is a net outside the block. The ports are those of the schematic (cells/rf_rcol.sch,
    cells/rf_rrep.sch); the wire of RBL, RBLR and RLEQB is left to the decks (core_caps)."""
    rows = list(_core_lines(text))
    out = []
    for name, ports, inner, lines in (
            ("rf_rcol_drawn", {f"rbl{col}": "RBL", "pre_b": "PRE_B", "rle": "RLE", "rleqb": "RLEQB",
                               f"rd{col}": "RD", "vdd": "VDD", "vss": "VSS"},
             {f"xrc{col}_{n}": n.upper() for n in ("so", "lb", "cp", "cn", "fp", "fn")}, f"rd{col}"),
            ("rf_rrep_drawn", {"rblr": "RBLR", "pre_b": "PRE_B", "rle": "RLE", "rleqb": "RLEQB", "vdd": "VDD",
                               "vss": "VSS"}, {"xrrep_sor": "SOR", "xrrep_nx": "NX"}, None)):
        line_net = f"rbl{col}" if name == "rf_rcol_drawn" else "rblr"
        own = set(inner) | ({lines} if lines else set())
        names = {**ports, **inner}
        body = []
        for f in rows:
            if f[0].startswith("x"):
                d, g, s, b = f[1:5]
                take = bool({d, g, s} & own)
                take |= line_net in (d, s) and not g.startswith("rwl")
                take |= name == "rf_rrep_drawn" and "rleqb" in (d, s) and g in ("rle", "xrrep_sor")
                if not take:
                    continue
                if any(n not in names for n in (d, g, s, b)):
                    raise ValueError(f"{name}: device {f[0]} reaches a net outside the block: {f[1:5]}")
                body.append(" ".join([f[0], *(names[n] for n in (d, g, s, b)), *f[5:]]))
            else:
                a, c = f[1:3]
                if not ({a, c} & own):
                    continue
                body.append(" ".join([f[0], names.get(a, "VSS"), names.get(c, "VSS"), f[3]]))
        out += [f".subckt {name} " + " ".join(dict.fromkeys(ports.values())), *body, f".ends {name}"]
    return "\n".join(out) + "\n"


def outside_caps(text, net, inner):
    """The capacitance on net (as core_caps) less the capacitors whose other end is a net the drawn blocks of
    drawn_blocks already hold (inner(other) true): what a deck must add to the line beside those blocks."""
    total = 0.0
    for f in _core_lines(text):
        if f[0].startswith("c") and net in f[1:3]:
            other = f[2] if f[1] == net else f[1]
            if other == net or not inner(other):
                total += spice_number(f[3])
    return total
