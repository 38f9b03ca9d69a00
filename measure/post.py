"""The common entry of the benches' post scripts: read the bench's raw file from the run folder (the first
argument, or $SIGNOFF_DIR, or the current folder), analyse it, and print each figure as `name = number`.
A failure prints `SCRIPT: reason` on stderr and gives exit status 1, so that the run has no figure."""

import os
import pathlib
import sys

import rawfile


class Missing(Exception):
    """A vector, an edge or a measurement that a bench's raw file should hold is not there."""


def vector(waves, name, raw_name):
    """waves[name], or Missing naming the raw file."""
    if name not in waves:
        raise Missing(f"{raw_name} has no vector {name}")
    return waves[name]


def main(argv, raw_name, analyse, errors=()):
    """argv as sys.argv; analyse(waves) -> {name: value}; errors: the exceptions that mean 'no figure'."""
    script = pathlib.Path(argv[0]).name
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = analyse(rawfile.read(folder / raw_name))
    except (OSError, rawfile.RawError, *errors) as error:
        print(f"{script}: {error!r}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
