# ==============================================================================
# rawfile.py   ngspice binary rawfile reader
# ==============================================================================
"""Reads the real-valued binary rawfiles that ngspice writes with `write`."""

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return {name: array} for every vector of the first plot in the file."""
    with open(path, "rb") as stream:
        data = stream.read()

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no binary section (ngspice needs 'set filetype=binary')")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
                continue
            in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        elif value:
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", ""):
        raise RawFileError(f"{path}: complex data, only real plots are read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks the variable or point count") from None
    if count != len(names) or count == 0:
        raise RawFileError(f"{path}: header lists {len(names)} variables, says {count}")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise RawFileError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    values = np.frombuffer(body[: 8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds NaN or infinite values")
    return {name: values[:, index].copy() for index, name in enumerate(names)}
