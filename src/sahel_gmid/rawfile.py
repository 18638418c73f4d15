"""ngspice binary raw files."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HEADER_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points", "Option")


class RawError(Exception):
    """A raw file that can't be read whole."""


@dataclass
class Plot:
    """One plot of a raw file: its name and its vectors in file order."""

    name: str
    names: list
    data: np.ndarray

    def columns(self, name):
        if not hasattr(self, "_columns"):
            self._columns = {}
            for index, each in enumerate(self.names):
                self._columns.setdefault(each, []).append(index)
        return self._columns.get(name, [])

    def vector(self, name):
        """Return the one vector of that name, failing when it is missing or doubled."""
        columns = self.columns(name)
        if len(columns) != 1:
            state = "missing" if not columns else f"there {len(columns)} times"
            raise RawError(f"vector {name} is {state} in plot '{self.name}'")
        return self.data[:, columns[0]]

    def vectors(self, name):
        """Return every vector of that name, as ngspice may write a noise source twice."""
        return [self.data[:, index] for index in self.columns(name)]


def bare_name(name):
    """Strip the i() or v() that ngspice puts round a saved device quantity."""
    match = re.fullmatch(r"[iv]\((@.+\])\)", name)
    return match.group(1) if match else name


def read(path):
    """Read every plot of a binary raw file, or fail on the first thing out of place."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path.name} is missing")
    blob = path.read_bytes()
    if not blob:
        raise RawError(f"{path.name} is empty")
    plots = []
    offset = 0
    while offset < len(blob):
        plot, offset = _read_plot(blob, offset, path.name)
        plots.append(plot)
    return plots


def _read_plot(blob, offset, filename):
    marker = blob.find(b"Binary:\n", offset)
    if marker < 0:
        raise RawError(f"{filename}: a plot header at byte {offset} has no binary section")
    try:
        header = blob[offset:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RawError(f"{filename}: the header at byte {offset} is not text") from None

    # Read the fields, then the variable list
    fields = {}
    position = 0
    while position < len(header) and header[position] != "Variables:":
        line = header[position]
        key, colon, value = line.partition(":")
        if key not in HEADER_KEYS or not colon:
            raise RawError(f"{filename}: unparsed header line '{line}'")
        fields[key] = value.strip()
        position += 1
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawError(f"{filename}: header without '{key}'")
    if position == len(header):
        raise RawError(f"{filename}: header without a variable list")
    if fields["Flags"] != "real":
        raise RawError(f"{filename}: plot '{fields['Plotname']}' is '{fields['Flags']}', only real data is read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise RawError(f"{filename}: unparsed variable or point count") from None
    entries = header[position + 1:]
    if len(entries) != count:
        raise RawError(f"{filename}: {len(entries)} variables listed, header says {count}")
    names = []
    for index, line in enumerate(entries):
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawError(f"{filename}: unparsed variable line '{line.strip()}'")
        names.append(bare_name(parts[1]))

    # Take exactly the points that the header promises
    start = marker + len(b"Binary:\n")
    size = 8 * count * points
    if start + size > len(blob):
        raise RawError(f"{filename}: plot '{fields['Plotname']}' is truncated "
                       f"({len(blob) - start} of {size} bytes)")
    data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=start).reshape(points, count)
    return Plot(fields["Plotname"], names, data), start + size
