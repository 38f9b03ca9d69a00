"""Reading the project's own text back in tests: the `.save` names of ngspice decks, and the `name = number`
lines that a post script prints."""

import re


def saves(*paths):
    """The names on the `.save` lines (and their `+` continuations) of the given files, in order, lower case."""
    names, inside = [], False
    for path in paths:
        for line in path.read_text().splitlines():
            if line.lower().startswith(".save"):
                inside, line = True, line[5:]
            elif inside and line.startswith("+"):
                line = line[1:]
            else:
                inside = False
                continue
            names += [n.lower() for n in line.split()]
    return names


def figures(stdout):
    """{name: value} from a post script's output; every line must be `name = number`."""
    out = {}
    for line in stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        assert found, f"unparsed line {line!r}"
        out[found.group(1)] = float(found.group(2))
    return out
