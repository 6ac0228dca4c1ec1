"""Reads ngspice's binary raw files."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """The last plot of a binary raw file: {lower-case vector name: array}."""
    data = open(path, "rb").read()
    plots, offset = [], 0
    while offset < len(data):
        header = {}
        names = []
        while True:
            end = data.find(b"\n", offset)
            if end < 0:
                raise RawError(f"{path}: header ends early")
            line = data[offset:end].decode("latin-1")
            offset = end + 1
            if line.startswith("Binary:"):
                break
            if line.startswith("Values:"):
                raise RawError(f"{path}: an ASCII raw file; write it with filetype=binary")
            if ":" in line and not line.startswith(("\t", " ")):
                key, value = line.split(":", 1)
                header[key.strip().lower()] = value.strip()
                if key.strip().lower() == "variables":
                    count = int(header.get("no. variables", "0"))
                    for _ in range(count):
                        end = data.find(b"\n", offset)
                        words = data[offset:end].decode("latin-1").split()
                        offset = end + 1
                        if len(words) < 3:
                            raise RawError(f"{path}: garbled variable line")
                        name, kind = words[1].lower(), words[2].lower()
                        if kind == "voltage" and not name.startswith("v("):
                            name = f"v({name})"
                        elif kind == "current" and name.endswith("#branch"):
                            name = f"i({name[:-7]})"
                        names.append(name)
        try:
            count, points = int(header["no. variables"]), int(header["no. points"])
        except (KeyError, ValueError):
            raise RawError(f"{path}: no variable or point count") from None
        if len(names) != count:
            raise RawError(f"{path}: {len(names)} variables listed, {count} announced")
        complex_data = "complex" in header.get("flags", "")
        width = 16 if complex_data else 8
        size = count * points * width
        if offset + size > len(data):
            raise RawError(f"{path}: the data is cut short")
        values = np.frombuffer(data, dtype=np.complex128 if complex_data else np.float64, count=count * points, offset=offset)
        offset += size
        values = values.reshape(points, count)
        plots.append({name: values[:, k].copy() for k, name in enumerate(names)})
        while offset < len(data) and data[offset:offset + 1] in (b"\n", b"\r"):
            offset += 1
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots[-1]
