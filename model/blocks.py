"""The model's block and device runs (model/decks/*.sp), each alone, and what each gives the equations.

Order (cap needs dev's trip; col and rep need dev, periph and cap, through the discharge):
  dev     DC at the bounced rails: I_stack(V), I_off(V), I_keeper(V), the sense trip       (model/decks/dev.sp)
  periph  CLK pin to REN 50 % (t_ren), REN 50 % to RWL 90 % (t_dec), PRE_B's rise       (model/decks/periph.sp)
  cap     the devices' capacitance on RBL and RBLR, charge over swing                    (model/decks/cap.sp)
  col     RBL at the trip to SO 50 % (t_sense), SO to RD 50 % (t_rd): the 1 path         (model/decks/col.sp)
  rep     RBLR at the trip to SOR 50 %, SOR to RLEQB 50 %, RLEQB to RD 50 %: the 0 path (model/decks/rep.sp)
The bitline's discharge between periph and col/rep is the model's own equation (model/equations.py), not a run:
col and rep are driven by the waveform it gives.
"""

import numpy as np

from model import equations as eq
from model import loads
from model import netlist

BOUNCE = 0.15     # V: the specification's supply droop and ground rise on read evaluation
DVT = 0.01        # V: the threshold step of the trip's sensitivities (model/decks/dev.sp)
T0 = 1e-9         # s: the CLK rise at the pin in periph, col and rep (the rails start to bounce there)
PRE_WIRE = 19.9e-15   # F: PRE_B's estimated wire outside the core (cells/theta_port.spice)
RLE_WIRE = 18.8e-15   # F: RLE's, the same


def _waves():
    import pathlib
    import sys
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
    import waves
    return waves


def params(values):
    return "".join(f".param {k}={v:.6g}\n" for k, v in values.items())


def run_dev(folder, vdd):
    run = netlist.write_deck(folder, "dev", (netlist.DECKS / "dev.sp").read_text(),
                             [("params.inc", params({"bounce": BOUNCE, "dvt": DVT}))])
    netlist.run_deck(run)
    x, cols = netlist.table(run / "dev.txt")
    # the nested sweep: one block of x a bounce b, in order 0 .. BOUNCE
    starts = np.concatenate([[0], np.nonzero(np.diff(x) < 0)[0] + 1, [x.size]])
    n = np.diff(starts).min()
    block = lambda y: np.array([y[a:a + n] for a in starts[:-1]])
    x = x[:n]
    i_stk, i_off, i_keep, so, so_n, so_p = (block(c) for c in cols)
    b_grid = np.linspace(0.0, BOUNCE, len(starts) - 1)
    trips = np.array([eq.trip_level(x, row, vdd) for row in so])
    t_n = eq.trip_level(x, so_n[-1], vdd)
    t_p = eq.trip_level(x, so_p[-1], vdd)
    # sensitivities of the trip to each device's threshold, at the full bounce: a higher NMOS threshold raises the
    # trip, a higher PMOS threshold (in magnitude) lowers it; sigma needs only their size
    return {"x": x, "b": b_grid, "i_stack_b": i_stk, "i_keeper_b": i_keep, "trips": trips,
            "i_stack": i_stk[-1], "i_off": i_off[-1], "i_keeper": i_keep[-1], "v_trip": trips[-1],
            "k_n": abs(t_n - trips[-1]) / DVT, "k_p": abs(t_p - trips[-1]) / DVT}


def run_periph(folder, vdd, caps):
    w = _waves()
    p = {"bounce": BOUNCE, "t0": T0, "c_rwl": caps["rwl0"], "c_pre": caps["pre_b"] + PRE_WIRE,
         "c_rle": caps["rle"] + RLE_WIRE}
    run = netlist.write_deck(folder, "periph", (netlist.DECKS / "periph.sp").read_text(),
                             [("params.inc", params(p))], macro=True)
    netlist.run_deck(run)
    t, (clk, ren, rwl, pre_b, rle, hi, lo) = netlist.table(run / "periph.txt")
    e = w.first(t, clk, vdd / 2, +1, T0 - 0.5e-9)
    t_ren = w.first(t, ren, vdd / 2, +1, e)
    t_rwl = w.first(t, rwl, w.rail_level(lo, hi, 0.9), +1, e)
    t_pre = w.first(t, pre_b, w.rail_level(lo, hi, 0.9), +1, e)
    if None in (e, t_ren, t_rwl, t_pre):
        raise netlist.SimError("periph: CLK, REN, RWL or PRE_B never crosses")
    # t_clk: the CLK pin to the REN gate's input. The REN gate sits on the pin (rf_logic: and2_4 on CLK, no clock
    # buffer before it, DR1), so the term is the pin's own wire, lumped in the pin's node: 0 by construction.
    # d_pin: the pin's 50 % after the rails start to bounce (the bench's pin buffer), to place later decks in time.
    return {"t_clk": 0.0, "t_ren": t_ren - e, "t_dec": t_rwl - t_ren, "t_pre": t_pre - e, "d_pin": e - T0}


def run_cap(folder, vdd, caps, text, col, dev):
    run = netlist.write_deck(folder, "cap", (netlist.DECKS / "cap.sp").read_text(),
                             [("params.inc", params({"bounce": BOUNCE, "c_rleqb": caps["rleqb_outside"]})),
                              ("drawn.spice", loads.drawn_blocks(text, col))])
    netlist.run_deck(run)
    t, (x, i_rbl, i_rblr) = netlist.table(run / "cap_tran.txt")
    xd, (d_rbl, d_rblr) = netlist.table(run / "cap_dc.txt")
    lo, hi = dev["v_trip"], vdd - BOUNCE
    return {"c_dev_rbl": eq.charge_capacitance(t, x, i_rbl, xd, d_rbl, lo, hi),
            "c_dev_rblr": eq.charge_capacitance(t, x, i_rblr, xd, d_rblr, lo, hi)}


def pwl(name, node, t, v):
    pts = " ".join(f"{a:.6g} {b:.6g}" for a, b in zip(t, v))
    return f"{name} {node} 0 PWL({pts})\n"


def run_col(folder, vdd, caps, text, col, t_trip, wave):
    w = _waves()
    run = netlist.write_deck(folder, "col", (netlist.DECKS / "col.sp").read_text(),
                             [("params.inc", params({"bounce": BOUNCE, "t0": T0, "t_trip": t_trip})),
                              ("drawn.spice", loads.drawn_blocks(text, col)),
                              ("rbl.inc", pwl("Vrbl", "rbl", *wave))])
    netlist.run_deck(run)
    t, (rbl, so, rd, hi, lo) = netlist.table(run / "col.txt")
    t_so = w.first(t, so, vdd / 2, +1, t_trip - 1e-9)
    t_rd = w.first(t, rd, vdd / 2, +1, t_trip - 1e-9)
    if None in (t_so, t_rd):
        raise netlist.SimError("col: SO or RD never rises")
    return {"t_sense": t_so - t_trip, "t_rd": t_rd - t_so}


def run_rep(folder, vdd, caps, text, col, t_trip, wave):
    w = _waves()
    run = netlist.write_deck(folder, "rep", (netlist.DECKS / "rep.sp").read_text(),
                             [("params.inc", params({"bounce": BOUNCE, "t0": T0, "t_trip": t_trip,
                                                     "c_rleqb": caps["rleqb_outside"]})),
                              ("drawn.spice", loads.drawn_blocks(text, col)),
                              ("rblr.inc", pwl("Vrblr", "rblr", *wave))])
    netlist.run_deck(run)
    t, vecs = netlist.table(run / "rep.txt")
    rblr, sor, rleqb, hi, lo = vecs[:5]
    t_sor = w.first(t, sor, vdd / 2, +1, t_trip - 1e-9)
    t_leq = w.first(t, rleqb, vdd / 2, -1, t_trip - 1e-9)
    t_rds = [w.first(t, rd, vdd / 2, -1, t_trip - 1e-9) for rd in vecs[5:]]
    if None in [t_sor, t_leq] + t_rds:
        raise netlist.SimError("rep: SOR, RLEQB or an RD never crosses")
    return {"t_sense_r": t_sor - t_trip, "t_rleqb": t_leq - t_sor, "t_clear": max(t_rds) - t_leq}
