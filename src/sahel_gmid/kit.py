"""Kit descriptions for simulation."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import design
from .design import DesignError, pdk_root

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    min_l: float
    min_w: float
    length_bins: tuple = ()

    @property
    def sign(self):
        """Sign of the terminal voltages against the source: +1 for NMOS, -1 for PMOS."""
        return 1.0 if self.polarity == "n" else -1.0


@dataclass(frozen=True)
class Kit:
    """A kit description with its files found under $PDK_ROOT."""

    name: str
    pdk: str
    supply: float
    path: Path
    root: Path
    library: Path
    init: Path
    osdi: tuple
    corners: dict
    devices: dict
    length_unit: str
    fingers_parameter: str
    op_vector: str
    noise_vector: str
    separator: str
    flicker: str
    recipes: dict
    noise_op: dict
    data: dict

    def environment(self):
        """The environment of every ngspice run, with PDK and PDK_ROOT of this kit.

        The SG13G2 init file opens its OSDI models through $PDK_ROOT/$PDK,
        so a run must never inherit the PDK of another kit.
        """
        environment = dict(os.environ)
        environment["PDK_ROOT"] = str(self.root.parent)
        environment["PDK"] = self.pdk
        return environment

    def device(self, name):
        if name not in self.devices:
            raise DesignError(f"kit {self.name}: no device {name} in {self.path}")
        return self.devices[name]

    def section(self, corner):
        """Return the library section of a process corner, failing when the library lacks it."""
        if corner not in self.corners:
            raise DesignError(f"kit {self.name}: no corner '{corner}' in {self.path} "
                              f"(known: {', '.join(self.corners)})")
        section = self.corners[corner]
        text = self.library.read_text(errors="replace")
        if not re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", text, re.IGNORECASE | re.MULTILINE):
            raise DesignError(f"kit {self.name}: library {self.library} has no section '{section}' "
                              f"for corner '{corner}'")
        return section

    def size(self, value):
        """Write a length in um as the kit's netlists expect it."""
        return f"{value:.6g}{self.length_unit}"

    def op(self, instance, device, name):
        return self.op_vector.format(instance=instance, device=device, name=name)

    def noise(self, instance, device, generator=None):
        """The device's total drain noise vector, or one of its generators."""
        total = self.noise_vector.format(instance=instance, device=device)
        return total if generator is None else f"{total}{self.separator}{generator}"


def load(name):
    """Read kits/NAME.toml and check that every file it names is there."""
    data = design.load_kit(name)
    path = design.kit_path(name)
    spice = _table(data, "spice", path)
    root = pdk_root() / _text(data, "pdk", path)
    if not root.is_dir():
        raise DesignError(f"kit {name}: PDK folder {root} is missing")

    # Find the model library, the init file and the OSDI models
    def kit_path(key, where):
        file = root / _text(where, key, path)
        if not file.is_file():
            raise DesignError(f"kit {name}: {key} file {file} is missing")
        return file

    library = kit_path("models", data)
    init = kit_path("spice_init", data)
    osdi = []
    for entry in spice.get("osdi", []):
        file = root / entry
        if not file.is_file():
            raise DesignError(f"kit {name}: OSDI file {file} is missing")
        osdi.append(file)

    devices = {}
    for device, info in _table(data, "device", path).items():
        polarity = info.get("polarity")
        if polarity not in ("n", "p"):
            raise DesignError(f"{path}: device {device} has no polarity n or p")
        bins = info.get("length_bins", [])
        if not isinstance(bins, list) or not all(isinstance(b, (int, float)) for b in bins) or bins != sorted(bins):
            raise DesignError(f"{path}: length_bins of {device} must be an ascending list of lengths")
        sizes = [info.get(key) for key in ("min_l", "min_w")]
        if not all(isinstance(size, (int, float)) and not isinstance(size, bool) and size > 0 for size in sizes):
            raise DesignError(f"{path}: device {device} needs a positive min_l and min_w")
        devices[device] = Device(device, polarity, float(sizes[0]), float(sizes[1]), tuple(float(b) for b in bins))

    recipes = {}
    table = _table(spice, "quantities", path)
    for quantity in QUANTITIES:
        terms = table.get(quantity)
        if not terms or not all(isinstance(term, str) and re.fullmatch(r"-?\w+", term) for term in terms):
            raise DesignError(f"{path}: [spice.quantities] needs '{quantity}' as a list of model values")
        recipes[quantity] = tuple(terms)

    noise_op = spice.get("noise_op", {})
    if not isinstance(noise_op, dict) or not all(isinstance(name, str) for name in noise_op.values()):
        raise DesignError(f"{path}: [spice.noise_op] must name model values")

    supply = data.get("supply")
    if not isinstance(supply, (int, float)) or isinstance(supply, bool) or not supply > 0:
        raise DesignError(f"{path}: missing key 'supply'")
    return Kit(
        name=name, pdk=data["pdk"], supply=float(supply), path=path, root=root,
        library=library, init=init, osdi=tuple(osdi),
        corners=dict(_table(data, "corners", path)), devices=devices,
        length_unit=spice.get("length_unit", ""), fingers_parameter=_text(spice, "fingers", path),
        op_vector=_text(spice, "op_vector", path), noise_vector=_text(spice, "noise_vector", path),
        separator=_text(spice, "generator_separator", path), flicker=_text(spice, "flicker_generator", path),
        recipes=recipes, noise_op=dict(noise_op), data=data,
    )


def _table(data, key, path):
    value = data.get(key)
    if not isinstance(value, dict):
        raise DesignError(f"{path}: missing table [{key}]")
    return value


def _text(data, key, path):
    value = data.get(key)
    if not isinstance(value, str) or not value:
        raise DesignError(f"{path}: missing key '{key}'")
    return value
