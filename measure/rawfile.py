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
        values = np.frombuffer(data, dtype="<f8", count=points * count, offset=pos)
        if values.size != points * count:
            raise RawError(f"{path}: {values.size} values, expected {points * count}")
        table = values.reshape(points, count)
    else:
        words = data[pos:].decode("latin-1").split()
        # Each point: its index, then one value per variable.
        if len(words) < points * (count + 1):
            raise RawError(f"{path}: {len(words)} words, expected {points * (count + 1)}")
        table = np.array([float(w) for i, w in enumerate(words[:points * (count + 1)]) if i % (count + 1)]).reshape(points, count)
    return {name: table[:, k].copy() for k, name in enumerate(names)}
