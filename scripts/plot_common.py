"""What the datasheet's plot scripts share: their command line. Each plots doc/data/NAME.csv into doc/NAME.png;
`--from FOLDER --run TEXT` first rebuilds the table from a run folder, its first line naming the run."""

import argparse


def main(argv, doc, name, rebuild, draw, title=None):
    """Parses argv for a plot script (doc: its docstring) and runs it: rebuild(source, run, data) if --from is
    given, then draw(data, out) or, with a default title, draw(data, out, title)."""
    parser = argparse.ArgumentParser(description=doc.split("\n")[0])
    parser.add_argument("--from", dest="source")
    parser.add_argument("--run", default="")
    parser.add_argument("--data", default=f"doc/data/{name}.csv")
    parser.add_argument("--out", default=f"doc/{name}.png")
    if title is not None:
        parser.add_argument("--title", default=title)
    args = parser.parse_args(argv)
    if args.source:
        rebuild(args.source, args.run, args.data)
    if title is None:
        draw(args.data, args.out)
    else:
        draw(args.data, args.out, args.title)
    return 0
