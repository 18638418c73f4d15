"""Netlists through the Hdl21 generators."""

import importlib.util
import json
import os
import re
import shlex
import subprocess
from dataclasses import dataclass, fields
from pathlib import Path

from . import kit as kits
from .design import ROOT, DesignError, load_quads, read_toml, relative

GENERATOR_VENV = ROOT / ".venv-gen"

# Give up on a generator run after this long, as it writes a few files
GENERATOR_TIMEOUT = 300


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    instances: tuple
    header: tuple


def generator_python():
    """The generator venv's Python, which SAHEL_GENERATOR_PYTHON may name instead."""
    python = Path(os.environ.get("SAHEL_GENERATOR_PYTHON") or GENERATOR_VENV / "bin" / "python")
    if not python.is_file():
        raise DesignError(f"no generator Python at {python}; run `make generator-venv`")
    return python


def quad_cells(quads):
    return [{
        "generator": "cfia_quad",
        "params": {"cell": quad.cell, "device": quad.device, "polarity": quad.polarity, "w": quad.w,
                   "l": quad.l, "units": quad.units, "fingers": quad.fingers, "body": quad.body},
    } for quad in quads]


# Ports of the port cells, in order, and their unit groups: prefix, polarity,
# unit count key and its factor, length key, and drain, gate and source. The
# body of every unit is the rail of its polarity.
PORT_CELLS = {
    "cfia_port": (("IN", "TAIL_N", "TAIL_P", "GN", "GP", "THR", "PB", "PD", "PDB", "VDD", "VSS"), (
        ("TN", "n", "tail_n_units", 1, "tail_length", "TAIL_N", "GN", "VSS"),
        ("DN", "n", "tail_n_units", "steering", "tail_length", "GN", "GN", "VSS"),
        ("TP", "p", "tail_p_units", 1, "tail_length", "TAIL_P", "GP", "VDD"),
        ("DP", "p", "tail_p_units", "steering", "tail_length", "GP", "GP", "VDD"),
        ("ST", "p", "steer_tail_units", 1, "tail_length", "SS", "PB", "VDD"),
        ("SI", "p", "sense_units", 2, "sense_length", "XP", "IN", "SS"),
        ("SR", "p", "sense_units", 2, "sense_length", "GN", "THR", "SS"),
        ("CA", "n", "convert_units", 1, "convert_length", "XP", "XP", "VSS"),
        ("CB", "n", "convert_units", 1, "convert_length", "GP", "XP", "VSS"),
        ("KN", "n", "switch_units", 1, "switch_length", "GN", "PD", "VSS"),
        ("KX", "n", "switch_units", 1, "switch_length", "XP", "PD", "VSS"),
        ("KP", "p", "switch_units", 1, "switch_length", "GP", "PDB", "VDD"),
        ("KB", "p", "switch_units", 1, "switch_length", "PB", "PDB", "VDD"))),
    "cfia_threshold": (("THR", "PB", "PD", "VDD", "VSS"), (
        ("RS", "p", "replica_source_units", 1, "tail_length", "THR", "PB", "VDD"),
        ("R1", "n", "replica_units", 1, "replica_length", "THR", "THR", "R"),
        ("R2", "n", "drop_units", 1, "drop_length", "R", "THR", "VSS"),
        ("KT", "n", "switch_units", 1, "switch_length", "THR", "PD", "VSS"))),
}

# Parameters of the port generator, as the design point's [port] table names them
PORT_PARAMS = ("nmos", "pmos", "unit_w", "fingers", "tail_length", "tail_n_units", "tail_p_units", "steering_ratio",
               "steer_tail_units", "sense_units", "sense_length", "convert_units", "convert_length", "switch_units",
               "switch_length", "replica_source_units", "replica_units", "replica_length", "drop_units",
               "drop_length")


def load_port(design_path):
    """The [port] table of a design point."""
    port = read_toml(design_path).get("port")
    if not isinstance(port, dict):
        raise DesignError(f"{relative(design_path)}: missing table [port]; run `sahel size` again")
    missing = [key for key in PORT_PARAMS if key not in port]
    if missing:
        raise DesignError(f"{relative(design_path)} [port]: missing {', '.join(missing)}")
    return {key: port[key] for key in PORT_PARAMS}


def port_cells(port):
    params = {"cell": "cfia_port", "threshold_cell": "cfia_threshold", **port}
    return [{"generator": name, "params": params} for name in PORT_CELLS]


def check_port_cell(subcircuit, port, kit):
    """Hold a port cell's netlist to the design point: ports, unit counts, devices and sizes."""
    where = f"{subcircuit.name} netlist"
    ports, groups = PORT_CELLS[subcircuit.name]
    if subcircuit.ports != ports:
        raise DesignError(f"{where}: ports {' '.join(subcircuit.ports)} are not {' '.join(ports)}")
    scale = 1e-6 if kit.length_unit == "u" else 1.0
    found = {}
    names = [instance.name.lower() for instance in subcircuit.instances]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise DesignError(f"{where}: two units named {doubled[0]}")
    for instance in subcircuit.instances:
        found.setdefault(instance.name.lower().lstrip("x").rsplit("_", 1)[0], []).append(instance)
    if set(found) != {prefix.lower() for prefix, *_ in groups}:
        raise DesignError(f"{where}: device groups {', '.join(sorted(found))} are not "
                          f"{', '.join(sorted(prefix.lower() for prefix, *_ in groups))}")
    for prefix, polarity, count_key, factor, length_key, *terminals in groups:
        factor = port["steering_ratio"] if factor == "steering" else factor
        units = round(port[count_key] * factor)
        instances = found[prefix.lower()]
        device = port["nmos"] if polarity == "n" else port["pmos"]
        if len(instances) != units:
            raise DesignError(f"{where}: {len(instances)} units of {prefix}, expected {units}")
        wanted = {"w": port["unit_w"] * scale, "l": port[length_key] * scale, kit.fingers_parameter: port["fingers"],
                  "m": 1}
        nodes = tuple(terminals) + ("VSS" if polarity == "n" else "VDD",)
        for instance in instances:
            if instance.model != device:
                raise DesignError(f"{where}: {instance.name} is a {instance.model}, expected {device}")
            if tuple(node.upper() for node in instance.nodes) != nodes:
                raise DesignError(f"{where}: {instance.name} is on {' '.join(instance.nodes)}, expected {' '.join(nodes)}")
            for key, value in wanted.items():
                size = _number(instance.params.get(key, ""))
                if size is None or abs(size - value) > 1e-9 * abs(value):
                    raise DesignError(f"{where}: {instance.name} has {key}={instance.params.get(key)}, "
                                      f"expected {value:g}")


def core_units():
    """The generators' unit groups of the core cells, read from their file without Hdl21."""
    path = ROOT / "generators" / "core_units.py"
    spec = importlib.util.spec_from_file_location("sahel_core_units", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Cell names of the core and the cells it instantiates
CORE_NAMES = {"bias_cell": "cfia_bias", "fold_cell": "cfia_fold", "out_cell": "cfia_out", "ol_cell": "cfia_ol",
              "quad_n_cell": "cfia_quad_n", "quad_p_cell": "cfia_quad_p", "port_cell": "cfia_port",
              "threshold_cell": "cfia_threshold"}
CORE_CELLS = ("cfia_bias", "cfia_fold", "cfia_out", "cfia_ol")
CORE_KEYS = tuple(field.name for field in fields(core_units().CoreParams))


def load_core(design_path):
    """The core cells' parameters from a design point's [core] table."""
    core = read_toml(design_path).get("core")
    if not isinstance(core, dict):
        raise DesignError(f"{relative(design_path)}: missing table [core]; run `sahel size` again")
    names = [key for key in CORE_KEYS if key not in CORE_NAMES]
    missing = [key for key in names if key not in core]
    if missing:
        raise DesignError(f"{relative(design_path)} [core]: missing {', '.join(missing)}")
    return {**CORE_NAMES, **{key: core[key] for key in names}}


def core_cells(core):
    return [{"generator": name, "params": core} for name in CORE_CELLS]


# Cell names of the loops and the whole core, and the keys that the
# design point's [passive] table gives them
LOOP_NAMES = {"cmfb_cell": "cfia_cmfb", "fbnet_cell": "cfia_fbnet", "top_cell": "cfia"}
LOOP_CELLS = ("cfia_cmfb", "cfia_fbnet", "cfia")
PASSIVE_KEYS = ("resistor", "resistor_width", "resistor_length", "r1_units", "r2_units", "c1_pieces", "c1_side",
                "c2_pieces", "c2_side")


def load_loops(design_path, core):
    """The loops' and whole core's parameters: the core's, the network's from [passive] and the loop's from [cmfb]."""
    data = read_toml(design_path)
    fields_of = {field.name for field in fields(core_units().LoopParams)}
    own = sorted(fields_of - set(core) - set(LOOP_NAMES) - set(PASSIVE_KEYS))
    values = {**core, **LOOP_NAMES}
    for table, keys in (("passive", PASSIVE_KEYS), ("cmfb", own)):
        section = data.get(table)
        if not isinstance(section, dict):
            raise DesignError(f"{relative(design_path)}: missing table [{table}]; run `sahel size` again")
        missing = [key for key in keys if key not in section]
        if missing:
            raise DesignError(f"{relative(design_path)} [{table}]: missing {', '.join(missing)}")
        values.update({key: section[key] for key in keys})
    return values


def loop_cells(loops):
    return [{"generator": name, "params": loops} for name in LOOP_CELLS]


# Cell names of the averaging common-mode loop, a generator option
AVERAGER_NAMES = {"pseudores_cell": "cfia_pseudores", "cmfb_avg_cell": "cfia_cmfb_avg", "top_avg_cell": "cfia_avg"}
AVERAGER_CELLS = ("cfia_pseudores", "cfia_cmfb_avg", "cfia_avg")


def load_averagers(design_path, loops):
    """The averaging loop's parameters: the loops' and the hand sizes of [cmfb_avg] of the design point."""
    keys = sorted({field.name for field in fields(core_units().AverageParams)} - set(loops) - set(AVERAGER_NAMES))
    table = read_toml(design_path).get("cmfb_avg")
    where = f"{relative(design_path)} [cmfb_avg]"
    if not isinstance(table, dict):
        raise DesignError(f"{relative(design_path)} has no table [cmfb_avg]")
    missing = [key for key in keys if key not in table]
    if missing:
        raise DesignError(f"{where}: missing {', '.join(missing)}")
    types = {field.name: field.type for field in fields(core_units().AverageParams)}
    sizes = {}
    for key in keys:
        value = table[key]
        if types[key] is int:
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise DesignError(f"{where}: '{key}' must be a whole number of units, not {value!r}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DesignError(f"{where}: '{key}' must be a positive number, not {value!r}")
        sizes[key] = value
    return {**loops, **AVERAGER_NAMES, **sizes}


def averager_cells(averagers):
    return [{"generator": name, "params": averagers} for name in AVERAGER_CELLS]


def check_core_cell(subcircuit, core, kit):
    """Hold a core cell's netlist to the design point: ports, units, nodes, devices, sizes and capacitors."""
    units = core_units()
    params = units.CoreParams(**{key: core[key] for key in CORE_KEYS})
    if subcircuit.name == core["ol_cell"]:
        return check_connections(subcircuit, units.OL_PORTS, units.ol_connections(params))
    ports, groups, capacitors = {
        core["bias_cell"]: (units.BIAS_PORTS, params.bias_groups(), ()),
        core["fold_cell"]: (units.FOLD_PORTS, params.fold_groups(), ()),
        core["out_cell"]: (units.OUT_PORTS, params.out_groups(), params.miller_capacitors()),
    }[subcircuit.name]
    check_units(subcircuit, ports, core, kit, groups, capacitors)


def check_loop_cell(subcircuit, loops, kit):
    """Hold a cell of the loops or the whole core to the design point."""
    units = core_units()
    params = units.LoopParams(**loops)
    if subcircuit.name == loops["top_cell"]:
        return check_connections(subcircuit, units.TOP_PORTS, units.top_connections(params))
    if subcircuit.name == loops["cmfb_cell"]:
        return check_units(subcircuit, units.CMFB_PORTS, loops, kit, params.cmfb_groups())
    check_units(subcircuit, units.FBNET_PORTS, loops, kit, (), params.fbnet_capacitors(), params.fbnet_resistors())


def check_averager_cell(subcircuit, averagers, kit):
    """Hold a cell of the averaging loop, or its whole core, to the design point."""
    units = core_units()
    params = units.AverageParams(**averagers)
    if subcircuit.name == averagers["top_avg_cell"]:
        return check_connections(subcircuit, units.TOP_PORTS, units.top_avg_connections(params))
    if subcircuit.name == averagers["pseudores_cell"]:
        return check_units(subcircuit, units.PSEUDORES_PORTS, averagers, kit, params.pseudores_groups())
    check_units(subcircuit, units.CMFB_AVG_PORTS, averagers, kit, params.cmfb_avg_groups(),
                params.averager_capacitors(), cells=params.averager_elements())


def check_units(subcircuit, ports, params, kit, groups, capacitors=(), resistors=(), cells=()):
    """Hold a cell's instances to its groups, capacitor pieces, resistor units and sub-cells, one by one."""
    where = f"{subcircuit.name} netlist"
    if subcircuit.ports != ports:
        raise DesignError(f"{where}: ports {' '.join(subcircuit.ports)} are not {' '.join(ports)}")
    scale = 1e-6 if kit.length_unit == "u" else 1.0
    expected = {}
    for group in groups:
        device = params["nmos"] if group.polarity == "n" else params["pmos"]
        sizes = {"w": params["unit_w"] * scale, "l": group.l * scale, kit.fingers_parameter: params["fingers"],
                 "m": 1}
        for unit in range(1, group.units + 1):
            expected[f"x{group.name}_{unit}".lower()] = ((group.drain, group.gate, group.source, group.bulk()), device,
                                                         sizes)
    for capacitor in capacitors:
        side = capacitor.side * scale
        for piece in range(1, capacitor.pieces + 1):
            expected[f"x{capacitor.name}_{piece}".lower()] = ((capacitor.top, capacitor.bottom), params["capacitor"],
                                                             {"w": side, "l": side})
    for unit in resistors:
        expected[f"x{unit.name}".lower()] = ((unit.head, unit.tail, unit.body), params["resistor"],
                                             {"l": params["resistor_length"] * scale})
    for name, cell, nets in cells:
        expected[f"x{name}".lower()] = (tuple(nets.values()), cell, {})
    found = {instance.name.lower(): instance for instance in subcircuit.instances}
    if len(found) != len(subcircuit.instances):
        raise DesignError(f"{where}: two instances share a name")
    if sorted(found) != sorted(expected):
        extra = sorted(set(found) - set(expected))
        lacking = sorted(set(expected) - set(found))
        raise DesignError(f"{where}: {len(found)} instances, expected {len(expected)}"
                          + (f"; unexpected {extra[0]}" if extra else "") + (f"; missing {lacking[0]}" if lacking else ""))
    for name, (nodes, device, sizes) in expected.items():
        instance = found[name]
        if tuple(node.upper() for node in instance.nodes) != nodes or instance.model != device:
            raise DesignError(f"{where}: {instance.name} is {' '.join(instance.nodes)} {instance.model}, "
                              f"expected {' '.join(nodes)} {device}")
        for key, value in sizes.items():
            size = _number(instance.params.get(key, ""))
            if size is None or abs(size - value) > 1e-6 * abs(value):
                raise DesignError(f"{where}: {instance.name} has {key}={instance.params.get(key)}, expected {value:g}")


def check_connections(subcircuit, ports, connections):
    """Hold a cell of sub-cells to its instances and the net on each of their ports."""
    where = f"{subcircuit.name} netlist"
    if subcircuit.ports != ports:
        raise DesignError(f"{where}: ports {' '.join(subcircuit.ports)} are not {' '.join(ports)}")
    expected = {f"x{name}".lower(): (cell, tuple(nets.values())) for name, cell, nets in connections}
    found = {instance.name.lower(): instance for instance in subcircuit.instances}
    if sorted(found) != sorted(expected) or len(found) != len(subcircuit.instances):
        raise DesignError(f"{where}: instances {', '.join(sorted(found))} are not {', '.join(sorted(expected))}")
    for name, (cell, nodes) in expected.items():
        instance = found[name]
        if instance.model != cell or tuple(node.upper() for node in instance.nodes) != nodes:
            raise DesignError(f"{where}: {instance.name} is {' '.join(instance.nodes)} {instance.model}, "
                              f"expected {' '.join(nodes)} {cell}")


def run_generators(kit, request, work):
    """Run the generators on one request in the generator venv, printing what they print."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    path = work / "request.json"
    path.write_text(json.dumps(request, indent=2) + "\n")
    environment = {**os.environ, "PYTHONPATH": str(ROOT), "PYTHONDONTWRITEBYTECODE": "1"}
    try:
        result = subprocess.run([str(generator_python()), "-m", "generators", str(path)], cwd=ROOT,
                                env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=GENERATOR_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise DesignError(f"the generators did not finish {relative(path)} in {GENERATOR_TIMEOUT} s") from None
    for line in result.stdout.splitlines():
        print(f"  {line}", flush=True)
    if result.returncode != 0:
        detail = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise DesignError(f"the generators failed on {relative(path)} (exit {result.returncode}): {detail}")


def write_netlists(kit_name, design_path, netlist_dir, command=None, work=None):
    """Write every generated cell of a design point, then read each netlist back."""
    kit = kits.load(kit_name)
    kit_data, _, quads = load_quads(design_path)
    if kit_data["name"] != kit.name:
        raise DesignError(f"{relative(design_path)} is a point of kit {kit_data['name']}, not {kit.name}")
    netlist_dir = Path(netlist_dir).resolve()
    request = {
        "kit": {"name": kit.name, "length_unit": kit.length_unit, "fingers_parameter": kit.fingers_parameter},
        "design": relative(design_path),
        "command": command or f"sahel netlist --kit {kit.name}",
        "out": str(netlist_dir),
        "cells": quad_cells(quads),
    }
    port = load_port(design_path)
    core = load_core(design_path)
    loops = load_loops(design_path, core)
    averagers = load_averagers(design_path, loops)
    request["cells"] += port_cells(port) + core_cells(core) + loop_cells(loops) + averager_cells(averagers)
    for cell in ([quad.cell for quad in quads] + list(PORT_CELLS) + list(CORE_CELLS) + list(LOOP_CELLS)
                 + list(AVERAGER_CELLS)):
        (netlist_dir / f"{cell}.spice").unlink(missing_ok=True)
    print(f"sahel netlist: {kit.name}, {len(request['cells'])} cells from {relative(design_path)}", flush=True)
    run_generators(kit, request, work or ROOT / "build" / "generator" / kit.name)

    written = []
    for quad in quads:
        path = netlist_dir / f"{quad.cell}.spice"
        check_quad(read_netlist(path, quad.cell), quad, kit)
        print(f"sahel netlist: wrote {relative(path)} ({4 * quad.units} units, "
              f"{quad.gate_area:g} um2 of gate a device)", flush=True)
        written.append(path)
    for cells, check, params, noun in ((PORT_CELLS, check_port_cell, port, "units"),
                                       (CORE_CELLS, check_core_cell, core, "instances"),
                                       (LOOP_CELLS, check_loop_cell, loops, "instances"),
                                       (AVERAGER_CELLS, check_averager_cell, averagers, "instances")):
        for cell in cells:
            path = netlist_dir / f"{cell}.spice"
            subcircuit = read_netlist(path, cell)
            check(subcircuit, params, kit)
            print(f"sahel netlist: wrote {relative(path)} ({len(subcircuit.instances)} {noun})", flush=True)
            written.append(path)
    return written


# Read a netlist back

def _logical_lines(text, path):
    """Join continuation lines, keeping comments apart."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise DesignError(f"{path}:{number}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line.strip():
            lines.append((number, line.strip()))
    return lines


def _number(text):
    """A parameter value as a number in the netlist's own unit, SPICE suffixes taken."""
    match = re.fullmatch(r"'?([-+0-9.eE]+)(u|n|m|p|f|k)?'?", text)
    if not match:
        return None
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12, "f": 1e-15, "k": 1e3, None: 1.0}[match.group(2)]
    try:
        return float(match.group(1)) * scale
    except ValueError:
        return None


def read_netlist(path, cell):
    """Read one generated subcircuit, failing on anything that does not parse."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{relative(path)}: the generators wrote no netlist")
    text = path.read_text()
    header = []
    for line in text.splitlines():
        if not line.startswith("*"):
            break
        header.append(line[1:].strip())
    lines = _logical_lines(text, relative(path))
    name, ports, instances, ended = None, (), [], False
    for number, line in lines:
        if line.startswith("*"):
            continue
        try:
            words = shlex.split(line)
        except ValueError:
            raise DesignError(f"{relative(path)}:{number}: unbalanced quotes") from None
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise DesignError(f"{relative(path)}:{number}: unexpected .SUBCKT line")
            name, ports = words[1], tuple(words[2:])
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("x") and name is not None and not ended:
            positional = [word for word in words[1:] if "=" not in word]
            pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
            if len(positional) < 2:
                raise DesignError(f"{relative(path)}:{number}: an instance without nodes and a model")
            params = {key.lower(): value for key, value in pairs}
            instances.append(Instance(words[0], tuple(positional[:-1]), positional[-1], params))
        else:
            raise DesignError(f"{relative(path)}:{number}: unparsed line '{line[:60]}'")
    if name != cell or not ended:
        raise DesignError(f"{relative(path)}: no whole subcircuit {cell}")
    return Subcircuit(name, ports, tuple(instances), tuple(header))


def check_quad(subcircuit, quad, kit):
    """Hold a port-array netlist to its design point: ports, units, devices, sizes and fingers."""
    where = f"{subcircuit.name} netlist"
    if list(subcircuit.ports) != quad.ports:
        raise DesignError(f"{where}: ports {' '.join(subcircuit.ports)} are not {' '.join(quad.ports)}")
    expected = {}
    for device in quad.devices():
        for unit in range(1, quad.units + 1):
            nodes = (device["drain"], device["gate"], device["source"], quad.body)
            expected[f"x{device['name']}_{unit}".lower()] = nodes
    found = {instance.name.lower(): instance for instance in subcircuit.instances}
    if sorted(found) != sorted(expected) or len(found) != len(subcircuit.instances):
        raise DesignError(f"{where}: {len(subcircuit.instances)} instances, expected {len(expected)} "
                          f"named X{quad.devices()[0]['name']}_1 and so on")
    scale = 1e-6 if kit.length_unit == "u" else 1.0
    for name, nodes in expected.items():
        instance = found[name]
        if instance.nodes != nodes or instance.model != quad.device:
            raise DesignError(f"{where}: {instance.name} is {' '.join(instance.nodes)} {instance.model}, "
                              f"expected {' '.join(nodes)} {quad.device}")
        sizes = {key: _number(instance.params.get(key, "")) for key in ("w", "l", kit.fingers_parameter, "m")}
        wanted = {"w": quad.unit_w * scale, "l": quad.l * scale, kit.fingers_parameter: quad.fingers, "m": 1}
        for key, value in wanted.items():
            if sizes[key] is None or abs(sizes[key] - value) > 1e-9 * abs(value):
                raise DesignError(f"{where}: {instance.name} has {key}={instance.params.get(key)}, "
                                  f"expected {value:g}")
