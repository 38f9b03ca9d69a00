"""Decks of the error model: what each holds besides its own lines, and how each is run.

A deck of the model is one of model/decks/*.sp, preceded by the sign-off's header (the kit's models at the
corner, its temperature, seed and options: $SIGNOFF_HEADER), the cells it lists (the extracted rf_core and the
leaf schematics: $SIGNOFF_NETLIST), the kit cells the deck and the periphery instantiate (copied from the kit's
SPICE under PDK_ROOT, as the sign-off copies them for a deck), and the project's SPICE above the leaves (rf_logic,
rf_dec, theta_port without its own includes, so that rf_core is the extracted one). Each deck runs in its own
folder under the bench's run folder, with one ngspice thread.
"""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# ngspice's start-up lines, as the sign-off's own (the tool notes, ngspice): one thread, the kit's binned models
# unchecked, HSPICE-compatible parsing of the kit's SPICE.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class SimError(RuntimeError):
    """A simulation that failed or gave no result: the bench exits non-zero."""


def kit_cells(text):
    """The kit cells (sky130_fd_sc_hd__*) that text instantiates, with their subcircuits, from the kit's SPICE."""
    names = set(re.findall(r"\bsky130_fd_sc_hd__\w+", text, re.I))
    names = {n.lower() for n in names if not re.search(r"^\.subckt\s+" + n, text, re.I | re.M)}
    if not names:
        return ""
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    out, keep = [], False
    for line in kit.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            keep = line.split()[1].lower() in names
            if keep:
                names.discard(line.split()[1].lower())
        if keep:
            out.append(line)
        if keep and line.lower().startswith(".ends"):
            keep = False
    if names:
        raise SimError(f"kit cells not found in the kit's SPICE: {sorted(names)}")
    return "\n".join(out) + "\n"


def periphery():
    """rf_logic, rf_dec and theta_port, with theta_port's includes dropped (rf_core comes from the netlist)."""
    parts = [(ROOT / "cells" / n).read_text() for n in ("rf_logic.spice", "rf_dec.spice")]
    top = (ROOT / "cells" / "theta_port.spice").read_text()
    parts.append("\n".join(l for l in top.splitlines() if not l.lower().startswith(".include")))
    return "\n".join(parts) + "\n"


def write_deck(folder, name, body, files=(), macro=False):
    """Writes folder/name/run.sp: the header, the cells, the kit cells used, the periphery if macro, then body.
    files: (file name, text) pairs written beside it (includes the body names)."""
    run = pathlib.Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    for fname, text in files:
        (run / fname).write_text(text)
    above = periphery() if macro else ""
    used = above + body + "".join(t for _, t in files)
    own = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    lines = [f"* model: {name} at {os.environ.get('SIGNOFF_CORNER', '?')}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    (run / "kit_cells.spice").write_text(kit_cells(used + own))
    lines.append(".include kit_cells.spice")
    if macro:
        (run / "periphery.spice").write_text(above)
        lines.append(".include periphery.spice")
    text = "\n".join(lines) + "\n" + body
    (run / "run.sp").write_text(text)
    return run


def run_deck(run, minutes=10):
    """ngspice in batch in the deck's folder; its log in run.log. A failed run raises SimError."""
    log = run / "run.log"
    with open(log, "w") as out:
        try:
            code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60).returncode
        except subprocess.TimeoutExpired as error:
            raise SimError(f"{run.name}: ngspice did not finish in {minutes} minutes") from error
    text = log.read_text(errors="replace")
    bad = [l for l in text.splitlines() if re.search(r"\berror\b|singular|timestep too small|aborted", l, re.I)
           and "no error" not in l.lower()]
    if code != 0 or bad:
        raise SimError(f"{run.name}: ngspice exit {code}: {(bad or ['see run.log'])[0].strip()}")
    return text


def table(path):
    """The columns of an ngspice `wrdata` file (pairs of x, y columns a vector; x of the first kept)."""
    import numpy as np
    data = np.loadtxt(path, ndmin=2)
    return data[:, 0], [data[:, k] for k in range(1, data.shape[1], 2)]


def measures(text):
    """{name: value} of the `name = value` lines a deck's .meas or print wrote in its log."""
    found = {}
    for m in re.finditer(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", text, re.M | re.I):
        try:
            found[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return found
