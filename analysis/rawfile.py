"""Reader for ngspice raw files, binary or ASCII, real data."""

import numpy as np


def _name(text):
    text = text.strip().lower()
    if text.startswith("v(") and text.endswith(")"):
        text = text[2:-1]
    return text


def read_raw(path):
    """Vectors of the last plot in the file, keyed by lower-case node name."""
    with open(path, "rb") as handle:
        content = handle.read()
    plots = []
    position = 0
    while position < len(content):
        header = {}
        names = []
        while True:
            end = content.index(b"\n", position)
            line = content[position:end].decode("latin-1")
            position = end + 1
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "variables":
                count = int(header["no. variables"])
                for _ in range(count):
                    end = content.index(b"\n", position)
                    fields = content[position:end].decode("latin-1").split()
                    position = end + 1
                    names.append(_name(fields[1]))
                continue
            if key in ("binary", "values"):
                break
            header[key] = value.strip()
        if "complex" in header.get("flags", "").lower():
            raise ValueError(f"{path}: complex data is not read here")
        count = len(names)
        points = int(header["no. points"])
        if key == "binary":
            size = count * points * 8
            if position + size > len(content):
                raise ValueError(f"{path}: binary data cut short")
            data = np.frombuffer(content, dtype="<f8", count=count * points, offset=position)
            position += size
            data = data.reshape(points, count)
        else:
            tokens = content[position:].decode("latin-1").split()
            values = []
            index = 0
            for _ in range(points):
                index += 1
                values.append([float(tokens[index + column]) for column in range(count)])
                index += count
            data = np.array(values)
            position = len(content)
        plots.append(dict(zip(names, data.T)))
        while position < len(content) and content[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise ValueError(f"{path}: no plot")
    return plots[-1]
