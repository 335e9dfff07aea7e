"""Reader for the binary raw files that ngspice writes with `write`."""

import re

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Return {vector name in lower case: numpy array} of the first plot in the file.

    ngspice wraps a written vector's name as v(name) or i(name) by its type, so the wrapper is taken off.
    """
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path} is not a binary ngspice raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(re.sub(r"^[vi]\((.*)\)$", r"\1", parts[1].lower()))
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path} holds a complex plot")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path} has no variable or point count") from None
    if len(set(names)) != len(names):
        raise RawError(f"{path} names a vector twice")
    if count != len(names) or count < 2:
        raise RawError(f"{path} lists {len(names)} variables but says {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise RawError(f"{path} is cut short: {len(body)} bytes for {points} points of {count} variables")
    table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path} holds values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}
