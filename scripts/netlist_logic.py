#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit cells as a SPICE subcircuit of sky130_fd_sc_hd cells.

Usage: netlist_logic.py NETLIST.json KIT.spice OUT.spice [--top rf_logic] [--source rtl/rf_logic.sv]
                        [--wires WIRES.txt] [--ports-like REF.json]

Ports keep the module's declaration order, buses flattened LSB first (WA[0] -> WA0), then VDD VSS.
Each cell becomes one X line with its nodes in the kit subcircuit's pin order; VPWR and VPB go to
VDD, VGND and VNB to VSS. Internal nets take their source names where they have one. The output
depends on the input alone (cells in natural order of instance name), so a rebuild compares byte for byte.
Anything the script cannot place (an unknown cell, a bus pin, an input left open, two ports on one
net, a name clash in SPICE's case-blind namespace) stops it with a message and exit status 1.

A cell whose name Yosys made up ($auto$..., or \\$auto$... as a flow writes it back in Verilog) is named by its
type and output net, so the synthesised netlist and a placed one of the same cells give the same lines.
--ports-like REF.json takes the port order from the same module in another Yosys JSON (the synthesised one),
for a netlist whose writer reordered the ports (OpenROAD's); the two must have the same ports.

--wires names estimated wire loads on inner nets of the block (not drawn yet): each line of the file is
`NET CAP REASON...` (CAP in SPICE units, e.g. 23.2f; '#' starts a comment), and becomes a capacitor from NET to
VSS with its reason as a comment, after the cells. A net the netlist does not have stops the script.
"""
import argparse
import json
import re
import sys
from collections import Counter

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONST = {"1": "VDD", "0": "VSS"}  # only reached if a constant escaped the flow's tie cells (hilomap)
KIT_PREFIX = "sky130_fd_sc_hd__"
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}  # may be left open


class NetlistError(Exception):
    pass


def kit_pins(path):
    """Pin order of every .subckt in the kit's SPICE file (continuation lines joined)."""
    pins, lines = {}, []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    return pins


def safe(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def natural(name):
    """Sort key that puts WDQ2 before WDQ10."""
    return [(0, int(t), "") if t.isdigit() else (1, 0, t.lower()) for t in re.split(r"(\d+)", name)]


def bit_names(name, info):
    """SPICE names of a wire's bits, LSB first: a scalar keeps its name, a bus gets its index."""
    bits = info["bits"]
    if len(bits) == 1 and "offset" not in info:
        return [safe(name)]
    off, upto, w = info.get("offset", 0), info.get("upto", 0), len(bits)
    return [safe(name) + str(off + (w - 1 - i if upto else i)) for i in range(w)]


def read_wires(path):
    """[(net, cap, reason)] from a --wires file; a malformed line stops the script."""
    wires = []
    with open(path) as f:
        for k, raw in enumerate(f, 1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            words = line.split(None, 2)
            if len(words) < 3 or not re.fullmatch(r"[0-9.]+(e-?[0-9]+)?[fpa]?", words[1], re.I):
                raise NetlistError(f"{path}:{k}: expected NET CAP REASON, got {line!r}")
            wires.append((words[0], words[1], words[2]))
    return wires


def convert(design, kit, top="rf_logic", source="rtl/rf_logic.sv", wires=(), ports_like=None):
    mod = design["modules"].get(top)
    if mod is None:
        raise NetlistError(f"no module {top} in the JSON")
    port_items = list(mod["ports"].items())
    if ports_like is not None:
        ref = ports_like["modules"].get(top)
        if ref is None:
            raise NetlistError(f"no module {top} in the reference JSON")
        if sorted(ref["ports"]) != sorted(mod["ports"]):
            raise NetlistError("the reference's ports differ from the netlist's")
        port_items = [(name, mod["ports"][name]) for name in ref["ports"]]

    net = {}        # bit id -> node name
    taken = {"vdd": "VDD", "vss": "VSS"}  # lower-case name -> owner; SPICE nodes are case-blind

    def claim(name):
        if name.lower() in taken:
            return False
        taken[name.lower()] = name
        return True

    ports = []
    for pname, p in port_items:
        for bit, bname in zip(p["bits"], bit_names(pname, p)):
            if isinstance(bit, str):
                raise NetlistError(f"port bit {bname} is the constant {bit!r}; map it to a tie cell")
            if bit in net:
                raise NetlistError(f"ports {net[bit]} and {bname} share one net; insert a buffer")
            if not claim(bname):
                raise NetlistError(f"port {bname} clashes with another name (SPICE is case-blind)")
            net[bit] = bname
            ports.append(bname)

    for wname, w in sorted(mod["netnames"].items(), key=lambda kv: (kv[1].get("hide_name", 0), kv[0])):
        if w.get("hide_name", 0):
            continue
        for bit, bname in zip(w["bits"], bit_names(wname, w)):
            if isinstance(bit, int) and bit not in net and claim(bname):
                net[bit] = bname

    def node(bit, where):
        if isinstance(bit, str):
            if bit in CONST:
                return CONST[bit]
            raise NetlistError(f"{where} is driven by the undefined constant {bit!r}")
        if bit not in net:
            name = f"n{bit}"
            while not claim(name):
                name += "_"
            net[bit] = name
        return net[bit]

    lines = []
    used = set()
    for cname, cell in sorted(mod["cells"].items()):
        ctype = cell["type"]
        if ctype not in kit:
            raise NetlistError(f"cell {cname} has type {ctype}, not a kit subcircuit")
        conns = cell["connections"]
        dirs = cell.get("port_directions", {})
        if cell.get("hide_name", 0) or cname.lstrip("\\").startswith("$"):
            outs = [p for p in sorted(conns) if dirs.get(p) == "output" and conns[p] and isinstance(conns[p][0], int)]
            base = ctype.replace(KIT_PREFIX, "") + "_" + (node(conns[outs[0]][0], cname) if outs else "u")
        else:
            base = safe(cname)
        inst = "X" + base
        k = 2
        while inst.lower() in used:
            inst = f"X{base}_{k}"
            k += 1
        used.add(inst.lower())
        nodes = []
        for pin in kit[ctype]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in conns:
                if len(conns[pin]) != 1:
                    raise NetlistError(f"{cname}.{pin} is {len(conns[pin])} bits wide")
                nodes.append(node(conns[pin][0], f"{cname}.{pin}"))
            elif pin in OUTPUT_PINS:
                name = f"nc_{inst[1:]}_{pin}"
                if not claim(name):
                    raise NetlistError(f"open-pin node {name} clashes with a net")
                nodes.append(name)
            else:
                raise NetlistError(f"input {cname}.{pin} ({ctype}) is not connected")
        extra = set(conns) - set(kit[ctype])
        if extra:
            raise NetlistError(f"{cname} ({ctype}) has pins {sorted(extra)} the kit cell lacks")
        lines.append((inst, nodes, ctype))

    lines.sort(key=lambda l: natural(l[0]))
    count = Counter(t.replace(KIT_PREFIX, "") for _, _, t in lines)
    out = [f"* Generated by scripts/netlist_logic.py from {source} (Yosys); do not edit.",
           f"* {len(lines)} kit cells: " + ", ".join(f"{n} {t}" for t, n in sorted(count.items())),
           f".subckt {top} " + " ".join(ports + ["VDD", "VSS"])]
    out += [f"{inst} {' '.join(nodes)} {ctype}" for inst, nodes, ctype in lines]
    nodes_used = {n.lower(): n for _, nodes, _ in lines for n in nodes}
    for name, cap, reason in wires:
        if name.lower() not in nodes_used or name.lower() in ("vdd", "vss"):
            raise NetlistError(f"wire load on {name}: the netlist has no such inner net")
        out += [f"* estimated wire load: {reason}", f"Cw_{safe(name)} {nodes_used[name.lower()]} VSS {cap}"]
    out += [f".ends {top}", ""]
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("json")
    ap.add_argument("kit_spice")
    ap.add_argument("out")
    ap.add_argument("--top", default="rf_logic")
    ap.add_argument("--source", default="rtl/rf_logic.sv")
    ap.add_argument("--wires", help="estimated wire loads on inner nets: lines of NET CAP REASON")
    ap.add_argument("--ports-like", help="a Yosys JSON of the same module whose port order to keep")
    a = ap.parse_args(argv)
    try:
        with open(a.json) as f:
            design = json.load(f)
        wires = read_wires(a.wires) if a.wires else ()
        ref = None
        if a.ports_like:
            with open(a.ports_like) as f:
                ref = json.load(f)
        text = convert(design, kit_pins(a.kit_spice), a.top, a.source, wires, ref)
    except (NetlistError, OSError, json.JSONDecodeError, KeyError) as e:
        print(f"netlist_logic.py: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
