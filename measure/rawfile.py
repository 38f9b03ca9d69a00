"""Reads an ngspice raw file (binary or ASCII, real data, as `write` gives after a transient)."""

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Returns {name: array}, names lower-cased as ngspice gives them ('time', 'v(clk)', ...)."""
    data = open(path, "rb").read()
    names, points, count, flags = [], None, None, ""
    pos = 0
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: no data section")
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            for _ in range(count or 0):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{path}: the variable list ends early")
                fields = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
    if not names or points is None or "complex" in flags:
        raise RawError(f"{path}: not a real-valued raw file with variables and points")
    if key == "binary":
        # A truncated file holds fewer bytes than the header promises (np.frombuffer would raise ValueError).
        if (len(data) - pos) // 8 < points * count:
            raise RawError(f"{path}: {(len(data) - pos) // 8} values, expected {points * count}")
        table = np.frombuffer(data, dtype="<f8", count=points * count, offset=pos).reshape(points, count)
    else:
        text = data[pos:].decode("latin-1")
        words = text.split()
        need = points * (count + 1)
        # Each point: its index, then one value per variable.
        if len(words) < need:
            raise RawError(f"{path}: {len(words)} words, expected {need}")
        # A file cut inside its last number still has all its words: ngspice ends every value with a newline.
        if len(words) == need and not text[-1:].isspace():
            raise RawError(f"{path}: the data end inside a number")
        if any(words[k * (count + 1)] != str(k) for k in range(points)):
            raise RawError(f"{path}: point indices out of step with {count} variables")
        try:
            table = np.array([float(w) for i, w in enumerate(words[:need]) if i % (count + 1)]).reshape(points, count)
        except ValueError as error:
            raise RawError(f"{path}: {error}") from None
    return {name: table[:, k].copy() for k, name in enumerate(names)}
