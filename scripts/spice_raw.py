"""Reader for ngspice raw files (binary or ASCII, real transient data)."""

import numpy as np


def read_raw(path):
    """Return a dict from lower-case vector name (time, v(node) or node, i(...)) to a numpy array."""
    with open(path, "rb") as handle:
        blob = handle.read()
    header_end = _find_data(blob)
    if header_end is None:
        raise ValueError(f"{path}: no Binary: or Values: section")
    marker, start = header_end
    header = blob[:start].decode("latin-1").splitlines()
    count_vars = count_points = None
    names = []
    flags = ""
    in_vars = False
    for line in header:
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags":
            flags = line.split(":", 1)[1].strip().lower()
        elif key == "no. variables":
            count_vars = int(line.split(":", 1)[1])
        elif key == "no. points":
            count_points = int(line.split(":", 1)[1])
        elif key == "variables":
            in_vars = True
        elif in_vars and line.strip() and key not in ("binary", "values"):
            fields = line.split()
            names.append(fields[1].lower())
    if count_vars is None or count_points is None or len(names) != count_vars:
        raise ValueError(f"{path}: unreadable header")
    if "complex" in flags:
        raise ValueError(f"{path}: complex data is not handled")
    if marker == b"Binary:":
        size = count_vars * count_points
        data = np.frombuffer(blob, dtype="<f8", count=size, offset=start)
        data = data.reshape(count_points, count_vars)
    else:
        # a cut inside the last number can leave a shorter number that still reads
        if not blob.endswith(b"\n"):
            raise ValueError(f"{path}: data cut short")
        tokens = blob[start:].decode("latin-1").split()
        values = [float(token) for index, token in enumerate(tokens)
                  if not (index % (count_vars + 1) == 0)]
        data = np.array(values).reshape(count_points, count_vars)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite samples")
    return {name: data[:, index].copy() for index, name in enumerate(names)}


def _find_data(blob):
    for marker in (b"Binary:", b"Values:"):
        index = blob.find(marker + b"\n")
        if index >= 0:
            return marker, index + len(marker) + 1
    return None


def node_voltage(vectors, node):
    """Voltage of a node by its netlist name, with ground as zeros."""
    node = node.lower()
    if node in ("0", "gnd"):
        return np.zeros_like(vectors["time"])
    for name in (node, f"v({node})"):
        if name in vectors:
            return vectors[name]
    raise KeyError(f"no vector for node {node}")
