# ----------------------------------------------------------------------------
# rawfile.py  ngspice binary raw file reader
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    variables: list
    data: dict

    def __getitem__(self, name):
        return self.data[name.lower()]


def _header_value(lines, key):
    for line in lines:
        if line.lower().startswith(key.lower() + ":"):
            return line.split(":", 1)[1].strip()
    raise RawFileError(f"raw header has no '{key}' line")


def _parse_plot(blob, start):
    marker = blob.find(b"Binary:\n", start)
    if marker < 0:
        raise RawFileError("raw file has no 'Binary:' section")
    lines = blob[start:marker].decode("ascii", errors="strict").splitlines()

    flags = _header_value(lines, "Flags").lower()
    if "complex" in flags:
        raise RawFileError("complex plots are not read")
    try:
        count = int(_header_value(lines, "No. Variables"))
        points = int(_header_value(lines, "No. Points"))
    except ValueError as error:
        raise RawFileError(f"unreadable size in raw header: {error}") from None
    if count < 1 or points < 1:
        raise RawFileError("raw plot holds no data")

    first = next((i for i, line in enumerate(lines)
                  if line.lower().startswith("variables:")), None)
    if first is None:
        raise RawFileError("raw header has no variable list")
    names = []
    for line in lines[first + 1:first + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or not fields[0].isdigit():
            raise RawFileError(f"unparsed variable line: {line!r}")
        names.append(fields[1].lower())
    if len(names) != count:
        raise RawFileError("variable list shorter than its count")

    body = marker + len(b"Binary:\n")
    size = 8 * count * points
    if len(blob) < body + size:
        raise RawFileError(
            f"raw data truncated: {len(blob) - body} of {size} bytes")
    values = np.frombuffer(blob, dtype="<f8", count=count * points,
                           offset=body).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawFileError("raw data holds non-finite values")

    plot = Plot(title=_header_value(lines, "Title"),
                name=_header_value(lines, "Plotname"),
                variables=names,
                data={n: values[:, k].copy() for k, n in enumerate(names)})
    return plot, body + size


def read_raw(path):
    """Every real plot of an ngspice binary raw file, in file order."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob.startswith(b"Title:"):
        raise RawFileError(f"{path} is not an ngspice raw file")
    plots = []
    position = 0
    while position < len(blob):
        plot, position = _parse_plot(blob, position)
        plots.append(plot)
    return plots


def write_raw(path, title, variables, columns):
    """Binary raw file in ngspice's layout, for test inputs."""
    columns = [np.asarray(c, dtype="<f8") for c in columns]
    points = len(columns[0])
    header = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(variables)}",
              f"No. Points: {points}", "Variables:"]
    kinds = ["time"] + ["voltage"] * (len(variables) - 1)
    header += [f"\t{k}\t{name}\t{kind}"
               for k, (name, kind) in enumerate(zip(variables, kinds))]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode("ascii"))
        handle.write(np.column_stack(columns).astype("<f8").tobytes())


def run_plot(name):
    """First plot of a raw file in the bench's run folder ($SIGNOFF_DIR)."""
    import os
    import pathlib
    return read_raw(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / name)[0]
