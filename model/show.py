"""`make model`: the model's terms beside the macro's steps, from what the `model` bench printed (its run folder's
command.log, `name = number` lines). It judges nothing: the sign-off's row model_access does.

Usage: python3 -m model.show COMMAND_LOG
"""

import pathlib
import re
import sys

ROWS = [  # (step, model terms summed, the macro's step)
    ("CLK pin to REN 50 %", ["t_clk_ns", "t_ren_ns"], "step_clk_ren_ns"),
    ("REN to RWL 90 %", ["t_dec_ns"], "step_ren_rwl_ns"),
    ("1: RWL to SO 50 %", ["t_rbl_ns", "t_sense_ns"], "step_rwl_so_ns"),
    ("1: SO to RD 50 %", ["t_rd_ns"], "step_so_rd_ns"),
    ("0: RWL to SOR 50 %", ["t_rblr_ns", "t_sense_r_ns"], "step_rwl_sor_ns"),
    ("0: SOR to RLEQB 50 %", ["t_rleqb_ns"], "step_sor_rleqb_ns"),
    ("0: RLEQB to RD 50 %", ["t_clear_ns"], "step_rleqb_rd_ns"),
    ("access, a 1", ["access_model_one_ns"], "access_macro_one_ns"),
    ("access, a 0", ["access_model_zero_ns"], "access_macro_zero_ns"),
    ("access", ["access_model_ns"], "access_macro_ns"),
]


def read(path):
    text = pathlib.Path(path).read_text()
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+|inf|nan)$", text, re.M)}


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    f = read(argv[1])
    if "access_error_pct" not in f:
        print(f"model.show: {argv[1]} holds no access_error_pct: the bench failed", file=sys.stderr)
        return 1
    print(f"{'step (ns)':24} {'model':>8} {'macro':>8}   model terms")
    for name, terms, step in ROWS:
        model = sum(f[t] for t in terms)
        print(f"{name:24} {model:8.3f} {f[step]:8.3f}   " + " + ".join(f"{t} {f[t]:.3f}" for t in terms))
    print(f"access_error_pct = {f['access_error_pct']:.2f}")
    rest = [k for k in f if not k.startswith(("t_", "step_", "access"))]
    for k in rest:
        print(f"{k} = {f[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
