"""gm/ID lookup tables."""

import bisect
import hashlib
import json
import math
import os
import re
import sys
import time
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice, rawfile
from .design import ROOT, DesignError, read_toml
from .kit import QUANTITIES

BOLTZMANN = 1.380649e-23
NOISE_FREQUENCIES = (1.0, 1e5)
MAGNITUDES = ("id", "vth", "vdsat")
NOISE_QUANTITIES = ("thermal", "flicker_1hz", "flicker_100khz")

UNIT_SCALED = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cdg")
FORMAT = 2

# Bisection steps when inverting gm/ID, far below a nanovolt on any grid step
INVERSION_STEPS = 60

# Bisection steps when inverting a current, below 1 nV on a 50 mV grid step
CURRENT_STEPS = 26


class TableError(DesignError):
    """A lookup that the table can't answer."""


# Grid

@dataclass(frozen=True)
class Grid:
    """The sweep of one table build: sizes in um, voltages in V, magnitudes for PMOS."""

    finger_width: float
    fingers: int
    corners: tuple
    temperatures: tuple
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    noise_vgs: np.ndarray
    noise_vds: np.ndarray
    noise_vsb: np.ndarray
    lengths: dict
    checks: tuple
    source: str

    def axes(self, device):
        return {"l": self.lengths[device], "vgs": self.vgs, "vds": self.vds, "vsb": self.vsb}

    def noise_axes(self, device):
        return {"l": self.lengths[device], "vgs": self.noise_vgs, "vds": self.noise_vds, "vsb": self.noise_vsb}

    def points(self, device):
        return self.lengths[device].size * self.vgs.size * self.vds.size * self.vsb.size


def load_grid(kit, path=None):
    """Read the grid from a file's [lut] table, or from the kit's own."""
    if path is None:
        where, spec = str(kit.path), kit.data.get("lut")
    else:
        where, spec = str(path), read_toml(path).get("lut")
    if not isinstance(spec, dict):
        raise DesignError(f"{where}: missing table [lut]")

    finger_width = spec.get("finger_width")
    if isinstance(finger_width, bool) or not isinstance(finger_width, (int, float)) or not finger_width > 0:
        raise DesignError(f"{where}: [lut] 'finger_width' must be a number above 0")
    fingers = spec.get("fingers")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise DesignError(f"{where}: [lut] 'fingers' must be a whole number of at least 1")

    corners = spec.get("corners")
    if not isinstance(corners, list) or not corners or not all(isinstance(c, str) for c in corners):
        raise DesignError(f"{where}: [lut] 'corners' must be a list of corner names")
    for corner in corners:
        kit.section(corner)
    temperatures = spec.get("temperatures")
    if (not isinstance(temperatures, list) or not temperatures
            or not all(isinstance(t, (int, float)) and not isinstance(t, bool) for t in temperatures)):
        raise DesignError(f"{where}: [lut] 'temperatures' must be a list of numbers")

    axes = {key: _axis(spec, key, where) for key in ("vgs", "vds", "vsb", "noise_vgs", "noise_vds", "noise_vsb")}
    if axes["vgs"][0] < 0 or axes["vsb"][0] < 0 or axes["vds"][0] <= 0:
        raise DesignError(f"{where}: [lut] VGS and VSB start at 0 V or above, and VDS above 0 V")
    for key in ("vgs", "vds", "vsb"):
        _indices(axes[key], axes[f"noise_{key}"], f"{where}: [lut] noise_{key}")
    for key in ("vgs", "vds"):
        steps = np.diff(axes[key])
        if not np.allclose(steps, steps[0], rtol=0, atol=1e-9):
            raise DesignError(f"{where}: [lut] '{key}' must have equal steps, as ngspice sweeps it")

    lengths_spec = spec.get("lengths")
    if not isinstance(lengths_spec, dict) or not lengths_spec:
        raise DesignError(f"{where}: missing table [lut.lengths]")
    lengths = {}
    for device in lengths_spec:
        info = kit.device(device)
        axis = _axis(lengths_spec, device, f"{where} [lut.lengths]")
        if axis[0] < info.min_l - 1e-9:
            raise DesignError(f"{where}: L = {axis[0]:g} um of {device} is below the kit's minimum {info.min_l:g} um")
        inside = [edge for edge in info.length_bins if axis[0] < edge < axis[-1]]
        for edge in inside:
            if np.min(np.abs(axis - edge)) > 1e-9:
                raise DesignError(f"{where}: L = {edge:g} um, a bin edge of {device}'s model, is not in its lengths")
        if finger_width < info.min_w - 1e-9:
            raise DesignError(f"{where}: a finger of {finger_width:g} um is below the kit's minimum {info.min_w:g} um")
        lengths[device] = axis

    checks = []
    for index, entry in enumerate(spec.get("check", [])):
        if not isinstance(entry, dict) or set(entry) != {"l", "vgs", "vds", "vsb", "units"}:
            raise DesignError(f"{where}: [[lut.check]] {index + 1} needs l, vgs, vds, vsb and units")
        point = {}
        for key, value in entry.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
                raise DesignError(f"{where}: [[lut.check]] {index + 1} '{key}' must be a number of 0 or more")
            point[key] = float(value)
        if not float(point["units"]).is_integer() or point["units"] < 1:
            raise DesignError(f"{where}: [[lut.check]] {index + 1} 'units' must be a whole number of at least 1")
        point["units"] = int(point["units"])
        checks.append(point)

    return Grid(finger_width=float(finger_width), fingers=fingers, corners=tuple(corners),
                temperatures=tuple(float(t) for t in temperatures), lengths=lengths,
                checks=tuple(checks), source=where, **axes)


def _axis(spec, key, where):
    """An ascending axis from a list or from start, stop and step, rounded to 1 nV or 1 pm."""
    value = spec.get(key)
    if isinstance(value, dict):
        if set(value) != {"start", "stop", "step"}:
            raise DesignError(f"{where}: '{key}' needs start, stop and step")
        start, stop, step = (value[name] for name in ("start", "stop", "step"))
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (start, stop, step)) or step <= 0:
            raise DesignError(f"{where}: '{key}' needs numbers and a positive step")
        count = int(round((stop - start) / step)) + 1
        axis = np.round(start + step * np.arange(count), 9)
        if abs(axis[-1] - stop) > 1e-9:
            raise DesignError(f"{where}: '{key}' does not reach {stop} in whole steps of {step}")
    elif isinstance(value, list) and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value):
        axis = np.round(np.array(value, dtype=float), 9)
    else:
        raise DesignError(f"{where}: '{key}' must be a list of numbers or a start, stop and step")
    if axis.size < 2 or not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
        raise DesignError(f"{where}: '{key}' must hold two or more ascending values")
    return axis


def _indices(axis, subset, where):
    """Positions of a coarse axis on the fine one, which it must lie on."""
    indices = []
    for value in subset:
        match = np.nonzero(np.abs(axis - value) < 1e-9)[0]
        if match.size != 1:
            raise DesignError(f"{where}: {value:g} V is not a point of the fine grid")
        indices.append(int(match[0]))
    return np.array(indices)


# Model files

def model_files(kit, section):
    """The library, every file that the section includes, the init file and the OSDI models, with hashes."""
    files = []
    seen = set()

    def visit(path, text):
        pattern = r"^\s*\.(?:include|inc\s|lib\s+(?=\S+\s+\S))\s*\"?([^\s\"]+)\"?"
        for match in re.finditer(pattern, text, re.IGNORECASE | re.MULTILINE):
            name = match.group(1)
            target = Path(os.path.normpath(path.parent / name))
            if target in seen:
                continue
            if not target.is_file():
                raise DesignError(f"kit {kit.name}: model file {target}, included by {path}, is missing")
            seen.add(target)
            files.append(target)
            visit(target, target.read_text(errors="replace"))

    text = kit.library.read_text(errors="replace")
    block = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if block is None:
        raise DesignError(f"kit {kit.name}: library {kit.library} has no section '{section}'")
    visit(kit.library, block.group(1))
    every = [kit.library] + files + [kit.init] + list(kit.osdi)
    for path in every:
        if not path.is_file():
            raise DesignError(f"kit {kit.name}: model file {path} is missing")
    return [{"path": str(path.relative_to(kit.root.parent)), "sha256": _sha256(path)} for path in every]


def _sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for chunk in iter(lambda: handle.read(1 << 20), b""):
            digest.update(chunk)
    return digest.hexdigest()


# Batch decks

@dataclass(frozen=True)
class Batch:
    device: str
    corner: str
    temperature: float

    @property
    def name(self):
        return f"{self.device}_{self.corner}_t{self.temperature:g}"


def _values(values, sign):
    return " ".join(f"{sign * value:.6g}" for value in values)


def op_names(kit):
    return sorted({term.lstrip("-") for terms in kit.recipes.values() for term in terms})


def batch_deck(kit, grid, batch):
    """The ngspice deck of one batch: one unit of every length of a device at one corner and temperature."""
    device = kit.device(batch.device)
    sign = device.sign
    lengths = grid.lengths[batch.device]
    instances = [f"x{index}" for index in range(lengths.size)]
    lines = [
        f"* sahel lut: {batch.device} at {batch.corner}, {batch.temperature:g} C",
        f".lib {kit.library} {kit.section(batch.corner)}",
        f".temp {batch.temperature:g}",
        "",
        "* Bias sources and the drain current sense",
        "vg g 0 dc 0 ac 1",
        "vd d 0 dc 0",
        "vb b 0 dc 0",
        "hsense sense 0 vd 1",
        "",
        f"* One unit a length, {grid.fingers} fingers of {grid.finger_width:g} um",
    ]
    for instance, length in zip(instances, lengths):
        lines.append(f"{instance} d g 0 b {batch.device} w={kit.size(grid.fingers * grid.finger_width)} "
                     f"l={kit.size(length)} {kit.fingers_parameter}={grid.fingers}")
    saves = ["v(g)", "v(d)", "v(b)"] + [kit.op(instance, batch.device, name)
                                        for instance in instances for name in op_names(kit)]
    lines += [
        "",
        ".control",
        "",
        "* Run the noise grid, one plot a bias point",
        "set appendwrite",
        f"foreach bulk {_values(grid.noise_vsb, -sign)}",
        "  alter vb dc = $bulk",
        f"  foreach drain {_values(grid.noise_vds, sign)}",
        "    alter vd dc = $drain",
        f"    foreach gate {_values(grid.noise_vgs, sign)}",
        "      alter vg dc = $gate",
        f"      noise v(sense) vg lin 2 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[1]:g} 1",
        "      setplot noise1",
        "      write noise.raw",
        "      destroy all",
        "    end",
        "  end",
        "end",
        "unset appendwrite",
        "",
        "* Sweep VGS and VDS at each VSB",
        "save " + " ".join(saves),
        "let sweep = 0",
        f"foreach bulk {_values(grid.vsb, -sign)}",
        "  alter vb dc = $bulk",
        f"  dc vg {sign * grid.vgs[0]:.6g} {sign * grid.vgs[-1]:.6g} {sign * (grid.vgs[1] - grid.vgs[0]):.6g}"
        f" vd {sign * grid.vds[0]:.6g} {sign * grid.vds[-1]:.6g} {sign * (grid.vds[1] - grid.vds[0]):.6g}",
        "  write sweep_{$&sweep}.raw",
        "  let sweep = sweep + 1",
        "  destroy all",
        "end",
        f"echo \"{ngspice.END_MARKER}\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Batch results

def read_batch(kit, grid, batch, folder):
    """Parse the raw files of one finished batch into arrays over (L, VGS, VDS, VSB), failing on anything missing."""
    folder = Path(folder)
    sign = kit.device(batch.device).sign
    lengths = grid.lengths[batch.device]
    instances = [f"x{index}" for index in range(lengths.size)]
    shape = (lengths.size, grid.vgs.size, grid.vds.size, grid.vsb.size)
    arrays = {quantity: np.empty(shape) for quantity in QUANTITIES}
    rows = grid.vgs.size * grid.vds.size
    gate = np.tile(sign * grid.vgs, grid.vds.size)
    drain = np.repeat(sign * grid.vds, grid.vgs.size)

    try:
        for index, bulk in enumerate(grid.vsb):
            name = f"sweep_{index}.raw"
            plots = rawfile.read(folder / name)
            if len(plots) != 1 or plots[0].data.shape[0] != rows:
                raise rawfile.RawError(f"{name} holds {len(plots)} plots and "
                                       f"{plots[0].data.shape[0]} points, expected 1 and {rows}")
            plot = plots[0]
            for node, expected in (("v(g)", gate), ("v(d)", drain), ("v(b)", np.full(rows, -sign * bulk))):
                if not np.allclose(plot.vector(node), expected, rtol=0, atol=1e-6):
                    raise rawfile.RawError(f"{name}: {node} does not follow the grid")
            for position, instance in enumerate(instances):
                for name in QUANTITIES:
                    values = model_quantity(kit, plot, instance, batch.device, name)
                    arrays[name][position, :, :, index] = values.reshape(grid.vds.size, grid.vgs.size).T

        noise_shape = (lengths.size, grid.noise_vgs.size, grid.noise_vds.size, grid.noise_vsb.size)
        noise = {quantity: np.empty(noise_shape) for quantity in NOISE_QUANTITIES}
        plots = rawfile.read(folder / "noise.raw")
        count = grid.noise_vgs.size * grid.noise_vds.size * grid.noise_vsb.size
        if len(plots) != count:
            raise rawfile.RawError(f"noise.raw holds {len(plots)} plots, expected {count}")
        for plot in plots:
            if plot.names != plots[0].names or not np.allclose(plot.vector("frequency"), NOISE_FREQUENCIES,
                                                                rtol=1e-9):
                raise rawfile.RawError("noise.raw: the plots differ in their vectors or frequencies")

        # Stack the plots, which run VSB outermost and VGS innermost
        stacked = np.stack([plot.data for plot in plots])
        order = (grid.noise_vsb.size, grid.noise_vds.size, grid.noise_vgs.size)
        for position, instance in enumerate(instances):
            thermal, flicker = drain_noise(kit, plots[0].names, stacked, instance, batch.device)
            for name, values in (("thermal", thermal), ("flicker_1hz", flicker[:, 0]),
                                 ("flicker_100khz", flicker[:, 1])):
                noise[name][position] = values.reshape(order).transpose(2, 1, 0)
    except rawfile.RawError as error:
        raise ngspice.RunError(folder, str(error)) from None

    for name, values in list(arrays.items()) + list(noise.items()):
        if not np.all(np.isfinite(values)) and name != "thermal":
            raise ngspice.RunError(folder, f"{name} has values that are not finite")
    if not np.all(arrays["id"] > 0):
        raise ngspice.RunError(folder, "id is not positive everywhere")
    return arrays, noise


def model_quantity(kit, plot, instance, device, name):
    """One table quantity of one instance, summed from the model's values in a plot."""
    total = 0.0
    for term in kit.recipes[name]:
        values = plot.vector(kit.op(instance, device, term.lstrip("-")))
        total = total - values if term.startswith("-") else total + values
    return np.abs(total) if name in MAGNITUDES else total


def drain_noise(kit, names, data, instance, device):
    """White and flicker parts of one device's drain noise current density, in A^2/Hz.

    data holds noise plots stacked as (plot, frequency, vector). The device
    total less its flicker generators is the white part at the highest
    frequency. The flicker generators are summed by name, because ngspice may
    list one twice for an OSDI model. Where the model gives a generator that
    is not a number, as SKY130's thick-oxide devices do for channel noise in
    deep triode, the white part is NaN and lookups there fail.
    """
    base = kit.noise(instance, device)
    flicker_name = kit.noise(instance, device, kit.flicker)
    prefix = kit.noise(instance, device, "")
    totals = [index for index, name in enumerate(names) if name == base]
    flickers = [index for index, name in enumerate(names) if name == flicker_name]
    generators = [index for index, name in enumerate(names) if name.startswith(prefix)]
    if len(totals) != 1:
        raise rawfile.RawError(f"noise vector {base} is missing or doubled")
    if not flickers:
        raise rawfile.RawError(f"no flicker generator {flicker_name}")
    total = data[:, :, totals[0]] ** 2
    flicker = (data[:, :, flickers] ** 2).sum(axis=2)
    if not np.all(np.isfinite(flicker)):
        raise rawfile.RawError(f"flicker noise of {base} is not a number")
    thermal = total[:, -1] - flicker[:, -1]
    valid = np.all(np.isfinite(data[:, -1, generators]), axis=1)
    if np.any(valid & ~(thermal > 0)):
        raise rawfile.RawError(f"white noise of {base} is not positive where every generator is a number")
    return np.where(valid, thermal, np.nan), flicker


def batch_run(kit, grid, batch):
    """The run of one batch, read in the pool worker."""
    return ngspice.Run(batch.name, "lut.spice", batch_deck(kit, grid, batch), reader=read_run,
                       meta={"grid": grid, "batch": batch})


def read_run(kit, result):
    """Read a finished batch into its arrays, then delete its raw files, the bulk of the folder."""
    grid, batch = result.run.meta["grid"], result.run.meta["batch"]
    arrays, noise = read_batch(kit, grid, batch, result.folder)
    for raw in result.folder.glob("*.raw"):
        raw.unlink()
    return arrays, noise


# Build

def say(text):
    print(text, flush=True)


def build(kit, grid, out, workers=None, command=None, runs=None, progress=say):
    """Build every table of a grid, writing no table unless every batch succeeds."""
    out = Path(out)
    runs = Path(runs) if runs else out / "runs"
    sections = {corner: kit.section(corner) for corner in grid.corners}
    models = {corner: model_files(kit, section) for corner, section in sections.items()}
    version = ngspice.version()
    batches = [Batch(device, corner, temperature) for device in grid.lengths
               for corner in grid.corners for temperature in grid.temperatures]
    workers = ngspice.workers_for(workers, len(batches))
    command = command or "sahel " + " ".join(sys.argv[1:])
    points = sum(grid.points(batch.device) for batch in batches)
    progress(f"lut {kit.name}: {len(batches)} {'batch' if len(batches) == 1 else 'batches'}, "
             f"{points} points, {workers} {'worker' if workers == 1 else 'workers'}")

    def report(result, done, total):
        batch = result.run.meta["batch"]
        progress(f"lut {kit.name}: {done}/{total} {batch.device} {batch.corner} {batch.temperature:g} C "
                 f"in {result.seconds:.1f} s")

    started = time.monotonic()
    finished = ngspice.run_all(kit, [batch_run(kit, grid, batch) for batch in batches], runs, workers, report)
    elapsed = time.monotonic() - started
    busy = sum(result.seconds for result in finished.values())
    results = [(result.run.meta["batch"], *result.data) for result in finished.values()]

    # Replace the folder's tables only now that every batch is in
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.npz"):
        old.unlink()
    written = []
    for batch, arrays, noise in sorted(results, key=lambda item: item[0].name):
        header = {
            "format": FORMAT, "kit": kit.name, "pdk": kit.pdk, "device": batch.device,
            "polarity": kit.device(batch.device).polarity, "min_w": kit.device(batch.device).min_w,
            "corner": batch.corner, "section": sections[batch.corner], "temperature": batch.temperature,
            "finger_width": grid.finger_width, "fingers": grid.fingers,
            "grid": {name: values.tolist() for name, values in grid.axes(batch.device).items()},
            "length_bins": list(kit.device(batch.device).length_bins),
            "noise_grid": {name: values.tolist() for name, values in grid.noise_axes(batch.device).items()},
            "noise_frequencies": list(NOISE_FREQUENCIES),
            "units": {"l": "um", "width": "um", "voltages": "V", "id": "A", "conductances": "S",
                      "capacitances": "F", "noise": "A^2/Hz", "temperature": "C"},
            "models": models[batch.corner], "ngspice": version, "command": command,
        }
        path = out / f"{batch.name}.npz"
        write_table(path, header, arrays, noise)
        written.append(path)
    progress(f"lut {kit.name}: wrote {len(written)} tables to {out} in {elapsed:.1f} s, "
             f"{points / busy:.0f} points per second of a worker")
    return written, elapsed, busy


def write_table(path, header, arrays, noise):
    """Write one table atomically, as float32 arrays with the JSON header beside them as UTF-8 bytes."""
    path = Path(path)
    partial = path.with_suffix(".partial.npz")
    text = json.dumps(header, sort_keys=True).encode()
    np.savez(partial, header=np.frombuffer(text, dtype=np.uint8),
             **{name: values.astype(np.float32) for name, values in arrays.items()},
             **{f"noise_{name}": values for name, values in noise.items()})
    os.replace(partial, path)


# Lookup

class Table:
    """One table: a unit of a device at one corner and temperature.

    A unit is the table's finger count at its finger width. A larger device
    is that unit repeated, so every current, conductance, capacitance and
    noise density scales with the number of units.
    """

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"{self.path}: no such table")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                self.header = json.loads(data["header"].tobytes().decode())
                if not isinstance(self.header, dict) or self.header.get("format") != FORMAT:
                    raise TableError(f"{self.path}: not a table of format {FORMAT}; build the tables again")
                self.arrays = {name: data[name].astype(float) for name in QUANTITIES}
                self.noise = {name: data[f"noise_{name}"].astype(float) for name in NOISE_QUANTITIES}
        except (KeyError, ValueError, OSError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{self.path}: not a lookup table ({error})") from None
        try:
            self.axes = {name: np.array(self.header["grid"][name]) for name in ("l", "vgs", "vds", "vsb")}
            self.noise_axes = {name: np.array(self.header["noise_grid"][name]) for name in ("l", "vgs", "vds", "vsb")}
            self.bins = tuple(self.header["length_bins"])
            self.device = self.header["device"]
            self.corner = self.header["corner"]
            self.temperature = float(self.header["temperature"])
            self.fingers = int(self.header["fingers"])
            self.unit_width = self.fingers * float(self.header["finger_width"])
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{self.path}: header without {error}") from None
        shape = tuple(self.axes[name].size for name in ("l", "vgs", "vds", "vsb"))
        noise_shape = tuple(self.noise_axes[name].size for name in ("l", "vgs", "vds", "vsb"))
        if any(values.shape != shape for values in self.arrays.values()) or any(
                values.shape != noise_shape for values in self.noise.values()):
            raise TableError(f"{self.path}: arrays do not match the grid in the header")
        self._normalise_noise()

        # Keep the logs of the quantities that are positive everywhere, to interpolate them in one contraction
        self.positive = [name for name in QUANTITIES if np.all(self.arrays[name] > 0)]
        self.signed = [name for name in QUANTITIES if name not in self.positive]
        self.log_stack = np.stack([np.log(self.arrays[name]) for name in self.positive], axis=-1)

    def _normalise_noise(self):
        """Refer the noise grid to gm and gds of the fine grid at the same points, for smooth interpolation."""
        index = [np.arange(self.axes["l"].size)]
        for name in ("vgs", "vds", "vsb"):
            index.append(_indices(self.axes[name], self.noise_axes[name], f"{self.path}: noise_{name}"))
        at = np.ix_(*index)
        gm = self.arrays["gm"][at]
        gds = self.arrays["gds"][at]
        kelvin = self.temperature + 273.15
        self.gamma = self.noise["thermal"] / (4 * BOLTZMANN * kelvin * (gm + gds))
        self.flicker_gate = [self.noise[name] / gm ** 2 for name in ("flicker_1hz", "flicker_100khz")]

    def _point(self, axes, l, vgs, vds, vsb):
        point = {"l": l, "vgs": vgs, "vds": vds, "vsb": vsb}
        for name, value in point.items():
            axis = axes[name]
            if not (axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
                unit = "um" if name == "l" else "V"
                raise TableError(f"{self.path.name}: {name.upper()} = {value:g} {unit} is outside the table's "
                                 f"{axis[0]:g} to {axis[-1]:g} {unit}")
        return point

    def at(self, l, vgs, vds, vsb):
        """Every quantity of one unit at one bias point."""
        point = self._point(self.axes, l, vgs, vds, vsb)
        weights = _weights(self.axes, point, bins=self.bins)
        block = self.log_stack[tuple(stencil for stencil, _ in weights)]
        logs = np.einsum("ijklq,i,j,k,l->q", block, *(coefficients for _, coefficients in weights))
        values = dict(zip(self.positive, np.exp(logs).tolist()))
        values.update({name: float(_interpolate(self.arrays[name], weights)) for name in self.signed})
        values["gm_id"] = values["gm"] / values["id"]
        values["vgs"] = vgs
        return values

    def noise_at(self, l, vgs, vds, vsb, frequency=1e5):
        """Drain noise current densities of one unit in A^2/Hz at one bias point and frequency."""
        if not frequency > 0:
            raise TableError(f"noise frequency must be positive, not {frequency}")
        point = self._point(self.noise_axes, l, vgs, vds, vsb)
        weights = _weights(self.noise_axes, point, bins=self.bins)
        gamma = _interpolate(self.gamma, weights)
        if not math.isfinite(gamma):
            raise TableError(f"{self.path.name}: the model gives no channel noise near "
                             f"VGS = {vgs:g} V, VDS = {vds:g} V, VSB = {vsb:g} V")
        values = self.at(l, vgs, vds, vsb)
        kelvin = self.temperature + 273.15
        thermal = gamma * 4 * BOLTZMANN * kelvin * (values["gm"] + values["gds"])
        low, high = (_interpolate(array, weights) for array in self.flicker_gate)
        if not (low > 0 and high > 0):
            raise TableError(f"{self.path.name}: no flicker noise near VGS = {vgs:g} V, VDS = {vds:g} V")
        exponent = math.log(low / high) / math.log(NOISE_FREQUENCIES[1] / NOISE_FREQUENCIES[0])
        flicker = values["gm"] ** 2 * low * (frequency / NOISE_FREQUENCIES[0]) ** -exponent
        return {"thermal": thermal, "flicker": flicker, "total": thermal + flicker,
                "flicker_exponent": exponent, "frequency": frequency}

    def scaled(self, l, vgs, vds, vsb, units, frequency=1e5):
        """A device of a number of units, whole or not, at one bias point.

        Noise densities are drain current densities in A^2/Hz at the
        frequency, input_noise is referred to the gate in V/rtHz.
        """
        if not units > 0:
            raise TableError(f"unit count must be positive, not {units}")
        values = self.at(l, vgs, vds, vsb)
        for name in UNIT_SCALED:
            values[name] *= units
        noise = self.noise_at(l, vgs, vds, vsb, frequency)
        for name in ("thermal", "flicker", "total"):
            values[f"noise_{name}"] = noise[name] * units
        values["input_noise"] = math.sqrt(values["noise_total"]) / values["gm"]
        values.update(units=units, w=units * self.unit_width, l=l, vds=vds, vsb=vsb,
                      fingers=self.fingers, finger_width=self.header["finger_width"], noise_frequency=frequency)
        return values

    def vgs_for_gm_id(self, l, gm_id, vds, vsb):
        """The VGS at which gm/ID takes a value, on the strong-inversion side of its peak."""
        point = self._point(self.axes, l, self.axes["vgs"][0], vds, vsb)
        weights = _weights(self.axes, point, skip="vgs", bins=self.bins)
        ratio = _interpolate(self.arrays["gm"], weights) / _interpolate(self.arrays["id"], weights)
        peak = int(np.argmax(ratio))
        below = np.nonzero(ratio[peak:] <= gm_id)[0]
        if not ratio[peak] >= gm_id or below.size == 0:
            raise TableError(f"{self.path.name}: gm/ID = {gm_id:g} /V is outside the table's "
                             f"{ratio[-1]:.3g} to {ratio[peak]:.3g} /V at L = {l:g} um")
        upper = peak + int(below[0])
        low, high = self.axes["vgs"][max(upper - 1, peak)], self.axes["vgs"][upper]

        # Bisect on the full interpolation, so that at() gives back the same gm/ID
        for _ in range(INVERSION_STEPS):
            middle = 0.5 * (low + high)
            if self.at(l, middle, vds, vsb)["gm_id"] > gm_id:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def current_at(self, l, vgs, vds, vsb):
        """Drain current of one unit, without the other quantities."""
        point = self._point(self.axes, l, vgs, vds, vsb)
        return float(_interpolate(self.arrays["id"], _weights(self.axes, point, bins=self.bins)))

    def vgs_for_current(self, l, current, vds, vsb):
        """The VGS at which one unit carries a drain current.

        The table's interpolation is a product of one stencil per axis in
        log space, so ID along VGS at one L, VDS and VSB is the same cubic
        through the column of ID at the grid's VGS values. Inverting that
        column gives the VGS at which at() returns the current.
        """
        point = self._point(self.axes, l, self.axes["vgs"][0], vds, vsb)
        column = _interpolate(self.arrays["id"], _weights(self.axes, point, skip="vgs", bins=self.bins))
        above = np.nonzero(column >= current)[0]
        if not current > 0 or above.size == 0 or above[0] == 0:
            raise TableError(f"{self.path.name}: a unit current of {current:.4g} A is outside the table's "
                             f"{column[0]:.3g} to {column[-1]:.3g} A at L = {l:g} um, VDS = {vds:g} V")
        axis = _axis_list(self.axes["vgs"])
        logs = np.log(column).tolist()
        target = math.log(current)
        low, high = axis[above[0] - 1], axis[above[0]]
        for _ in range(CURRENT_STEPS):
            middle = 0.5 * (low + high)
            if _lagrange(axis, logs, middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def current_surface(self, l, vsb):
        """Drain current of one unit over the whole VGS and VDS grid at one L and VSB."""
        rows = []
        for vds in self.axes["vds"]:
            point = self._point(self.axes, l, self.axes["vgs"][0], float(vds), vsb)
            rows.append(_interpolate(self.arrays["id"], _weights(self.axes, point, skip="vgs", bins=self.bins)))
        return self.axes["vgs"], self.axes["vds"], np.array(rows).T

    def size(self, l, vds, vsb, drain_current, gm_id=None, vgs=None, frequency=1e5):
        """The device that carries drain_current at one bias, as a number of units."""
        if (gm_id is None) == (vgs is None):
            raise TableError("give either gm_id or vgs")
        if not drain_current > 0:
            raise TableError(f"drain current must be positive, not {drain_current}")
        if vgs is None:
            vgs = self.vgs_for_gm_id(l, gm_id, vds, vsb)
        units = drain_current / self.at(l, vgs, vds, vsb)["id"]
        return self.scaled(l, vgs, vds, vsb, units, frequency)


def _weights(axes, point, skip=None, bins=()):
    """Per-axis stencils and cubic Lagrange weights.

    L is interpolated in log L, and only between lengths of one bin of a
    binned model, because the model's slope in L jumps at each bin edge.
    """
    weights = []
    for name in ("l", "vgs", "vds", "vsb"):
        if name == skip:
            weights.append((slice(None), None))
            continue
        axis = _axis_list(axes[name])
        value = point[name]
        first, last = 0, len(axis)
        if name == "l":
            lower = [edge for edge in bins if edge <= value + 1e-9]
            upper = [edge for edge in bins if edge > value + 1e-9]
            if lower and upper:
                inside = [k for k, length in enumerate(axis) if lower[-1] - 1e-9 <= length <= upper[0] + 1e-9]
                first, last = inside[0], inside[-1] + 1
            axis, value = [math.log(length) for length in axis], math.log(value)
        count = min(4, last - first)
        upper_index = min(max(bisect.bisect_left(axis, value), first + 1), last - 1)
        start = min(max(upper_index - count // 2, first), last - count)
        nodes = axis[start:start + count]
        coefficients = [1.0] * count
        for j in range(count):
            for m in range(count):
                if m != j:
                    coefficients[j] *= (value - nodes[m]) / (nodes[j] - nodes[m])
        weights.append((slice(start, start + count), np.array(coefficients)))
    return weights


def _lagrange(axis, values, value):
    """One axis of _weights: the cubic through the four grid values around a point."""
    count = min(4, len(axis))
    upper_index = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
    start = min(max(upper_index - count // 2, 0), len(axis) - count)
    total = 0.0
    for j in range(start, start + count):
        weight = 1.0
        for m in range(start, start + count):
            if m != j:
                weight *= (value - axis[m]) / (axis[j] - axis[m])
        total += weight * values[j]
    return total


_AXIS_LISTS = {}


def _axis_list(axis):
    """The axis as a Python list, kept with the array so that a lookup bisects without numpy."""
    key = id(axis)
    cached = _AXIS_LISTS.get(key)
    if cached is None or cached[0] is not axis:
        cached = _AXIS_LISTS[key] = (axis, [float(value) for value in axis])
    return cached[1]


def _interpolate(array, weights):
    """Contract an array with per-axis weights, in log space wherever the stencil is positive."""
    block = array[tuple(stencil for stencil, _ in weights)]
    positive = bool(np.all(block > 0))
    values = np.log(block) if positive else block
    for axis in (3, 2, 1, 0):
        coefficients = weights[axis][1]
        if coefficients is not None:
            values = np.moveaxis(values, axis, -1) @ coefficients
    return np.exp(values) if positive else values


def open_tables(folder):
    """Every table in a folder, by (device, corner, temperature)."""
    folder = Path(folder)
    paths = sorted(folder.glob("*.npz"))
    if not paths:
        raise TableError(f"{folder}: no lookup tables; run `sahel lut` first")
    tables = {}
    for path in paths:
        table = Table(path)
        tables[(table.device, table.corner, table.temperature)] = table
    return tables


def default_folder(kit_name):
    return ROOT / "build" / "lut" / kit_name
