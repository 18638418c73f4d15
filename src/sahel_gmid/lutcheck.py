"""Lookup tables against direct ngspice runs."""

import math
from dataclasses import dataclass

from . import ngspice, rawfile
from .design import DesignError
from .lut import NOISE_FREQUENCIES, UNIT_SCALED, TableError, drain_noise, model_quantity, op_names

# Conditions at which the tables are held to ngspice
CONDITIONS = (("tt", 27.0), ("ff", 85.0))

# Table against a direct operating point and a direct .noise run of the same device
DIRECT_LIMITS = {
    "id": 0.02, "gm": 0.02, "gds": 0.02, "gmb": 0.02, "cgg": 0.02, "cdg": 0.02, "vth": 0.02, "vdsat": 0.02,
    "noise_thermal": 0.10, "noise_flicker": 0.10,
}

# Table against the AC currents of the same device, a second simulation of
# each conductance and capacitance. PSP103's operating-point values leave out
# a few percent of the drain charge, more in triode, so CDD and CDG, both
# derivatives of the drain charge, are held to 10 %, which still catches a
# lost overlap, a lost junction or a wrong sign.
AC_LIMITS = {"gm": 0.02, "gds": 0.02, "gmb": 0.02, "cgg": 0.05, "cgs": 0.05, "cgd": 0.05, "cdd": 0.10,
             "cdg": 0.10}

AC_FREQUENCY = 1e6
TERMINALS = {"g": "gates", "d": "drains", "s": "sources", "b": "bulks"}


@dataclass(frozen=True)
class Point:
    """One device at one bias, sizes in um and voltages as magnitudes."""

    l: float
    units: int
    fingers: int
    finger_width: float
    vgs: float
    vds: float
    vsb: float


@dataclass(frozen=True)
class Row:
    name: str
    against: str
    table: float
    ngspice: float
    limit: float

    @property
    def error(self):
        return self.table / self.ngspice - 1 if self.ngspice else math.inf

    @property
    def passed(self):
        return math.isfinite(self.table) and math.isfinite(self.ngspice) and abs(self.error) <= self.limit


def compare(table, measured, limits, against):
    """One row a figure, the table's value against ngspice's, failing on a figure that either lacks."""
    rows = []
    for name, limit in limits.items():
        for side, values in (("table", table), ("ngspice", measured)):
            if name not in values:
                raise DesignError(f"no {name} from the {side} to compare")
        rows.append(Row(name, against, float(table[name]), float(measured[name]), limit))
    return rows


def direct_deck(kit, device, corner, temperature, points):
    """One deck that runs each point as its own device: operating point, AC currents and .noise."""
    info = kit.device(device)
    sign = info.sign
    names = sorted(set(op_names(kit)) | set(kit.noise_op.values()))
    lines = [f"* sahel lut check: {device} at {corner}, {temperature:g} C",
             f".lib {kit.library} {kit.section(corner)}",
             f".temp {temperature:g}", ""]
    saves = []
    for index, point in enumerate(points):
        lines += [
            f"* Point {index}: L = {point.l:g} um, {point.units} units of {point.fingers} fingers of "
            f"{point.finger_width:g} um, VGS = {point.vgs:.6g} V, VDS = {point.vds:g} V, VSB = {point.vsb:g} V",
            f"vg{index} g{index} 0 dc {sign * point.vgs:.9g} ac 0",
            f"vd{index} d{index} 0 dc {sign * point.vds:.9g} ac 0",
            f"vs{index} s{index} 0 dc 0 ac 0",
            f"vb{index} b{index} 0 dc {-sign * point.vsb:.9g} ac 0",
            f"hsense{index} sense{index} 0 vd{index} 1",
        ]
        for unit in range(point.units):
            lines.append(f"x{index}_{unit} d{index} g{index} s{index} b{index} {device} "
                         f"w={kit.size(point.fingers * point.finger_width)} l={kit.size(point.l)} "
                         f"{kit.fingers_parameter}={point.fingers}")
        lines.append("")
        saves += [kit.op(f"x{index}_{unit}", device, name) for unit in range(point.units) for name in names]
    count = len(points)
    omega = f"(2*pi*{AC_FREQUENCY:g})"
    control = [".control", "",
               "* Write the operating point", "save all " + " ".join(saves), "op", "write op.raw", ""]

    # Drive each terminal in turn and read the capacitances from the AC currents
    for terminal, figures in (
            ("g", (("cgg", "imag(-i(vg{k}))"), ("gm", "real(-i(vd{k}))"), ("cdg", "imag(i(vd{k}))"))),
            ("d", (("cdd", "imag(-i(vd{k}))"), ("cgd", "imag(i(vg{k}))"), ("gds", "real(-i(vd{k}))"))),
            ("s", (("cgs", "imag(i(vg{k}))"),)),
            ("b", (("gmb", "real(-i(vd{k}))"),))):
        control.append(f"* Drive the {TERMINALS[terminal]}")
        control += [f"alter v{terminal}{k} ac = 1" for k in range(count)]
        control.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
        for k in range(count):
            for name, expression in figures:
                value = expression.format(k=k)
                if name.startswith("c"):
                    value = f"{value}/{omega}"
                control += [f"let ac_{name}_{k} = {value}", f"echo \"sahel: x{k}.{name}_ac $&ac_{name}_{k}\""]
        control += [f"alter v{terminal}{k} ac = 0" for k in range(count)]
        control += ["destroy all", ""]

    control.append("* Run .noise on each device's drain current")
    for k in range(count):
        control += [f"noise v(sense{k}) vg{k} lin 2 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[1]:g} 1",
                    "setplot noise1", f"write noise_{k}.raw", "destroy all"]
    control += ["", f"echo \"{ngspice.END_MARKER}\"", ".endc", ".end", ""]
    return "\n".join(lines + control)


def direct_run(kit, device, corner, temperature, points, name=None):
    """The run of a direct deck, read in the pool worker into one set of figures a point."""
    name = name or f"check_{device}_{corner}_t{temperature:g}"
    figures = tuple(f"x{k}.{figure}_ac" for k in range(len(points)) for figure in AC_LIMITS)
    return ngspice.Run(name, "check.spice", direct_deck(kit, device, corner, temperature, points),
                       figures=figures, reader=read_direct, meta={"device": device, "points": tuple(points)})


def read_direct(kit, result):
    """Each point's operating point, AC and noise figures from a finished direct run."""
    device, points = result.run.meta["device"], result.run.meta["points"]
    folder = result.folder
    values_by_point = []
    try:
        op = rawfile.read(folder / "op.raw")
        if len(op) != 1 or op[0].data.shape[0] != 1:
            raise rawfile.RawError("op.raw is not one operating point")
        for k, point in enumerate(points):

            # Add the units, keeping per-device values from the first
            values = {}
            for quantity in kit.recipes:
                units = range(point.units) if quantity in UNIT_SCALED else range(1)
                values[quantity] = sum(float(model_quantity(kit, op[0], f"x{k}_{unit}", device, quantity)[0])
                                       for unit in units)
            for quantity, name in kit.noise_op.items():
                values[f"op_{quantity}"] = sum(float(op[0].vector(kit.op(f"x{k}_{unit}", device, name))[0])
                                               for unit in range(point.units))
            for name in AC_LIMITS:
                values[f"{name}_ac"] = result.figures[f"x{k}.{name}_ac"]
            plots = rawfile.read(folder / f"noise_{k}.raw")
            if len(plots) != 1:
                raise rawfile.RawError(f"noise_{k}.raw holds {len(plots)} plots, expected 1")
            parts = [drain_noise(kit, plots[0].names, plots[0].data[None], f"x{k}_{unit}", device)
                     for unit in range(point.units)]
            values.update(noise_thermal=sum(float(thermal[0]) for thermal, _ in parts),
                          noise_flicker=sum(float(flicker[0, 1]) for _, flicker in parts),
                          noise_flicker_1hz=sum(float(flicker[0, 0]) for _, flicker in parts))
            values_by_point.append(values)
    except rawfile.RawError as error:
        raise ngspice.RunError(folder, str(error)) from None
    return values_by_point


def simulate(kit, device, corner, temperature, points, root, name=None):
    """Run the points directly in one folder under root and return, for each, its figures."""
    return ngspice.execute(kit, direct_run(kit, device, corner, temperature, points, name), root).data


def check_tables(kit, grid, tables, run_root, progress=print, workers=None):
    """Size each check point from the tables, simulate it directly and compare, at each check condition."""
    if not grid.checks:
        raise DesignError(f"{grid.source}: no [[lut.check]] points")
    sized, runs = {}, []
    for device in grid.lengths:
        for corner, temperature in CONDITIONS:
            table = tables.get((device, corner, temperature))
            if table is None:
                raise TableError(f"no table of {device} at {corner}, {temperature:g} C to check")
            points = [table.scaled(c["l"], c["vgs"], c["vds"], c["vsb"], c["units"]) for c in grid.checks]
            run = direct_run(kit, device, corner, temperature,
                             [Point(size["l"], size["units"], size["fingers"], size["finger_width"],
                                    size["vgs"], size["vds"], size["vsb"]) for size in points])
            sized[run.name] = (device, corner, temperature, points)
            runs.append(run)

    def report(result, done, total):
        progress(f"lut check: {result.run.name} ran in {result.seconds:.1f} s ({done}/{total})")

    results = ngspice.run_all(kit, runs, run_root, workers, report)
    rows = []
    for name, (device, corner, temperature, points) in sized.items():
        for index, (expected, direct) in enumerate(zip(points, results[name].data)):
            label = f"{device} {corner} {temperature:g} C point {index + 1}"
            found = compare(expected, direct, DIRECT_LIMITS, "direct run")
            found += compare(expected, {figure: direct[f"{figure}_ac"] for figure in AC_LIMITS}, AC_LIMITS, "AC")
            for row in found:
                rows.append((label, row))
            worst = max(abs(row.error) for row in found)
            state = "pass" if all(row.passed for row in found) else "FAIL"
            progress(f"lut check: {label}: {expected['units']} units, W = {expected['w']:.4g} um, "
                     f"worst error {100 * worst:.2f} %, {state}")
    return rows
