"""The `model` bench (signoff/theta_port.toml): the error model against a short read of the extracted macro.

At the corner that the sign-off sets ($SIGNOFF_CORNER, _VDD, _TEMP; the kit's models through $SIGNOFF_HEADER, the
extracted rf_core and the leaf schematics through $SIGNOFF_NETLIST), in $SIGNOFF_DIR:
  1. the model's own runs (model/blocks.py): device DC tables, the periphery's, the columns' and the replica's
     transients, each block alone; the wire loads from the extraction (model/loads.py);
  2. the equations (model/equations.py): each term, the two paths' access, the held bitline's droop, the bit-error
     probability;
  3. the macro's short read (model/macro.py, model/decks/read.sp), measured as the pattern bench measures access;
  4. access_error_pct = |model - macro| / macro * 100, every term, and the macro's steps, as `name = number`.
No term comes from the macro's run: it runs last, and the model's figures are computed before it is read.
Exit 1 when a simulation fails or gives no figure.

Usage: python3 -m model.bench    (from the project's root, as the sign-off runs it)
"""

import os
import pathlib
import sys
import time

import numpy as np

from model import blocks
from model import equations as eq
from model import loads
from model import macro
from model import netlist

N_OFF = 15            # read stacks of the rows not read, on one bitline
# Mismatch: the kit's threshold sigma near 55 mV at an nfet of 0.42/0.15 um (the plan, section Margin; the design
# review, DR8), scaled by 1/sqrt(W L) (Pelgrom) to the sense inverter's devices, the same coefficient taken for
# the PMOS (the kit's pfet is not measured here).
SIGMA_VT_REF, W_REF, L_REF = 0.055, 0.42, 0.15
SENSE_N, SENSE_P = (0.42, 0.15), (4.0, 0.2)      # cells/rf_rcol.sch: MSN, MSP (W, L in um)


def model_figures(folder, vdd, text):
    """Every term of the model at this corner, in s (times), F, V; and the figures derived from them."""
    caps = loads.core_caps(text)
    c_rbl = [caps[f"rbl{j}"] for j in range(16)]
    col = int(np.argmax(c_rbl))                  # the heaviest read bitline (the slowest 1)
    dev = blocks.run_dev(folder, vdd)
    per = blocks.run_periph(folder, vdd, caps)
    # the lines' wires: the extraction's capacitors on each, less those to the drawn blocks' inner nets, which the
    # block decks hold with the blocks (model/loads.py); RLEQB's less every column's and the replica's
    w_rbl = loads.outside_caps(text, f"rbl{col}", lambda n: n.startswith(f"xrc{col}_") or n == f"rd{col}")
    w_rblr = loads.outside_caps(text, "rblr", lambda n: n.startswith("xrrep_"))
    w_rleqb = loads.outside_caps(text, "rleqb", lambda n: n.startswith(("xrc", "xrrep_")))
    caps["rleqb_outside"] = w_rleqb
    cap = blocks.run_cap(folder, vdd, caps, text, col, dev)
    c_line = w_rbl + cap["c_dev_rbl"]
    c_liner = w_rblr + cap["c_dev_rblr"]
    x = dev["x"]
    # the read stack against the keeper; the other rows' stacks are left out (in the macro's read every other cell
    # of the read columns stores 0, both devices off: picoamperes)
    i_net_b = dev["i_stack_b"] - dev["i_keeper_b"]
    # times in the block decks' own base: the rails start to bounce at T0, the CLK pin crosses 50 % at T0 + d_pin
    at = blocks.T0 + per["d_pin"]
    bounce = lambda t: blocks.BOUNCE * float(np.clip((t - blocks.T0) / 1e-9, 0.0, 1.0))
    # the line starts from the bounced supply where the precharge lets go (PRE_B at 90 %, periph), and falls from
    # the word line at 90 % (the end of t_dec)
    v_start = vdd - bounce(at + per["t_pre"])
    t_start = per["t_clk"] + per["t_ren"] + per["t_dec"]
    paths = {}
    for key, c in (("rbl", c_line), ("rblr", c_liner)):
        t_trip, times, levels = eq.discharge_ode(c, x, dev["b"], i_net_b, dev["trips"], v_start, at + t_start,
                                                 bounce, blocks.BOUNCE)
        if not np.isfinite(t_trip):
            raise netlist.SimError(f"the keeper holds {key.upper()} above the trip: no discharge")
        wave = (np.concatenate([[0.0], times, [times[-1] + 5e-9]]),
                np.concatenate([[v_start], levels, [levels[-1]]]))
        paths[key] = (t_trip, wave)
    t_rbl, t_rblr = (paths[k][0] - at - t_start for k in ("rbl", "rblr"))
    col_t = blocks.run_col(folder, vdd, caps, text, col, paths["rbl"][0], paths["rbl"][1])
    rep_t = blocks.run_rep(folder, vdd, caps, text, col, paths["rblr"][0], paths["rblr"][1])
    terms = {"t_clk": per["t_clk"], "t_ren": per["t_ren"], "t_dec": per["t_dec"], "t_rbl": t_rbl,
             "t_sense": col_t["t_sense"], "t_rd": col_t["t_rd"], "t_rblr": t_rblr,
             "t_sense_r": rep_t["t_sense_r"], "t_rleqb": rep_t["t_rleqb"], "t_clear": rep_t["t_clear"]}
    one, zero, worst = eq.access(terms)
    # held-high bitline (a 0 read) and the bit-error probability
    v_hold = eq.hold_level(x, dev["i_keeper"], dev["i_off"], N_OFF)
    margin = v_hold - dev["v_trip"]
    s_n = eq.pelgrom(SIGMA_VT_REF, W_REF, L_REF, *SENSE_N)
    s_p = eq.pelgrom(SIGMA_VT_REF, W_REF, L_REF, *SENSE_P)
    sigma = eq.trip_sigma(dev["k_n"], dev["k_p"], s_n, s_p)
    fig = {f"{k}_ns": v * 1e9 for k, v in terms.items()}
    fig |= {"access_model_one_ns": one * 1e9, "access_model_zero_ns": zero * 1e9, "access_model_ns": worst * 1e9,
            "c_rbl_extracted_ff": c_rbl[col] * 1e15, "c_rbl_wire_ff": w_rbl * 1e15,
            "c_rbl_dev_ff": cap["c_dev_rbl"] * 1e15, "c_rbl_ff": c_line * 1e15,
            "c_rblr_extracted_ff": caps["rblr"] * 1e15, "c_rblr_wire_ff": w_rblr * 1e15,
            "c_rblr_dev_ff": cap["c_dev_rblr"] * 1e15, "c_rblr_ff": c_liner * 1e15,
            "c_rleqb_extracted_ff": caps["rleqb"] * 1e15, "c_rleqb_wire_ff": w_rleqb * 1e15, "model_column": col,
            "v_start_v": v_start, "v_trip_v": dev["v_trip"],
            "i_stack_trip_ua": float(np.interp(dev["v_trip"], x, dev["i_stack"])) * 1e6,
            "i_keeper_trip_ua": float(np.interp(dev["v_trip"], x, dev["i_keeper"])) * 1e6,
            "i_off_na": float(np.interp(v_hold, x, dev["i_off"])) * 1e9,
            "rbl_hold_v": v_hold, "rbl_droop_mv": (vdd - v_hold) * 1e3,
            "rbl_leak_droop_mv": (vdd - blocks.BOUNCE - v_hold) * 1e3,
            "margin_mv": margin * 1e3, "sigma_trip_mv": sigma * 1e3, "margin_z": margin / sigma,
            "p_bit_error": eq.error_probability(margin, sigma),
            "trip_sens_n": dev["k_n"], "trip_sens_p": dev["k_p"]}
    return fig


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        start = time.time()
        fig = model_figures(folder, vdd, text)
        fig["model_runs_s"] = time.time() - start
        word = macro.word_for([loads.core_caps(text)[f"rbl{j}"] for j in range(16)])
        start = time.time()
        deck, _ = macro.run(folder, word)
        ref = macro.measure(deck, word)
        ref["macro_run_s"] = time.time() - start
    except (netlist.SimError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if ref["macro_bit_errors"]:
        print(f"model: the macro's read returned {ref['macro_bit_errors']} wrong bits", file=sys.stderr)
        return 1
    out = {"access_error_pct": eq.error_pct(fig["access_model_ns"], ref["access_macro_ns"]),
           "access_model_ns": fig["access_model_ns"], "access_macro_ns": ref["access_macro_ns"]}
    out |= fig | ref
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
