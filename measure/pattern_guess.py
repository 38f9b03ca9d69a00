"""Post script of the `pattern_guess` bench: reads pattern_guess.raw from $SIGNOFF_DIR (or the folder given) and
prints guess_nodes, the number of macro nodes that scripts/gen_guess.py writes into Newton's first guess of the
pattern's operating point (benches/pattern_guess.inc). The guess itself is written by `make rebuilt`."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import post  # noqa: E402
import gen_guess  # noqa: E402


def analyse(w):
    return {"guess_nodes": len(gen_guess.guess_nodes(w))}


if __name__ == "__main__":
    sys.exit(post.main(sys.argv, "pattern_guess.raw", analyse, (gen_guess.GuessError,)))
