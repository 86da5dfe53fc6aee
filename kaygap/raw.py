import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, title, name, vectors):
        self.title = title
        self.name = name
        self.vectors = vectors

    # ngspice writes a saved device current or voltage as i(@...) or v(@...)
    def __getitem__(self, name):
        for spelling in (name, f"i({name})", f"v({name})"):
            if spelling in self.vectors:
                return self.vectors[spelling]
        raise RawError(f"plot '{self.name}' has no vector {name}")

    def __contains__(self, name):
        return any(spelling in self.vectors for spelling in (name, f"i({name})", f"v({name})"))


def read_raw(path):
    """Every plot of an ngspice binary raw file, in the order written."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None
    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before its data")
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        if line.startswith("Binary:"):
            break
        if line.startswith("Values:"):
            raise RawError(f"{path}: ascii raw file, expected binary")
        if line.startswith("Variables:"):
            count = _count(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: unreadable variable line")
                names.append(fields[1])
            continue
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()

    count = _count(header, "No. Variables", path)
    points = _count(header, "No. Points", path)
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
    width = 2 if "complex" in header.get("Flags", "") else 1
    size = count * points * width * 8
    if position + size > len(data):
        raise RawError(f"{path}: plot '{header.get('Plotname', '?')}' is cut short")
    values = np.frombuffer(data, dtype="<f8", count=count * points * width, offset=position)
    values = values.reshape(points, count, width)
    if width == 2:
        columns = values[..., 0] + 1j * values[..., 1]
    else:
        columns = values[..., 0]
    vectors = {name: np.array(columns[:, index]) for index, name in enumerate(names)}
    return Plot(header.get("Title", ""), header.get("Plotname", ""), vectors), position + size


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no '{key}' in the header") from None
