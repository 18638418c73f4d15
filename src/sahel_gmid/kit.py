"""Kit descriptions for simulation."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import design
from .design import DesignError, pdk_root

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cdg")

TYPICAL = ("typ", "typical")
PASSIVE_KEYS = ("library", "device", "factors")
DEFAULT_INSTANCE = "w={width} l={length}"

# The delvto mismatch terms of the two kits. Each divides its coefficient by
# sqrt(W L) with W and L in um, so the coefficient is in V um.
VT_MISMATCH_TERMS = (
    r"(\w+)\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)",
    r"agauss\(0,\s*(\w+)/sqrt\(m\*l\*w\*1e12\)",
)


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    min_l: float
    min_w: float
    avt: float
    length_bins: tuple = ()

    @property
    def sign(self):
        """Sign of the terminal voltages against the source: +1 for NMOS, -1 for PMOS."""
        return 1.0 if self.polarity == "n" else -1.0


def _corner_factor(corners, corner, what):
    name = "typ" if corner is None or corner in TYPICAL else corner
    if name not in corners:
        raise DesignError(f"unknown {what} corner '{corner}' (known: {', '.join(corners)})")
    return corners[name]


@dataclass(frozen=True)
class Resistor:
    """The feedback resistor unit: sizes in um, ohms at typical and tnom, tc1 in 1/K and tc2 in 1/K^2."""

    device: str
    width: float
    length: float
    ohms: float
    tc1: float
    tc2: float
    tnom: float
    corners: dict

    def value(self, corner, temperature):
        """Ohms of one unit at a passive corner and a temperature in C."""
        rise = temperature - self.tnom
        factor = _corner_factor(self.corners, corner, "resistor")
        return self.ohms * factor * (1 + self.tc1 * rise + self.tc2 * rise ** 2)


@dataclass(frozen=True)
class Capacitor:
    """The MIM capacitor: area density in F/um^2, perimeter density in F/um, sides in um."""

    device: str
    area: float
    perimeter: float
    corners: dict
    min_side: float = None
    max_side: float = None

    def value(self, width, length, corner=None):
        """Farads of one capacitor of width by length um."""
        factor = _corner_factor(self.corners, corner, "capacitor")
        return factor * (self.area * width * length + self.perimeter * 2 * (width + length))

    def side_for(self, farads, corner=None):
        """Side in um of the square capacitor of a value, perimeter included."""
        if not farads > 0:
            raise DesignError(f"{self.device}: no square capacitor of {farads} F")
        target = farads / _corner_factor(self.corners, corner, "capacitor")

        # Take the positive root of area s^2 + 4 perimeter s = target
        edge = 4 * self.perimeter
        return 2 * target / (edge + math.sqrt(edge ** 2 + 4 * self.area * target))


@dataclass(frozen=True)
class PassiveLibrary:
    """The library of a passive device, its sections by passive corner, and its instance parameters."""

    library: Path
    sections: dict
    instance: str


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
    resistor: Resistor
    capacitor: Capacitor
    passives: dict
    mismatch: dict
    mismatch_models: tuple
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

    def section(self, corner, mismatch=False):
        """Return the library section of a process corner, failing when the library lacks it.

        With mismatch, the section is the one that switches on the kit's mismatch models.
        """
        sections = self.mismatch if mismatch else self.corners
        if corner not in sections:
            kind = "mismatch section for corner" if mismatch else "corner"
            raise DesignError(f"kit {self.name}: no {kind} '{corner}' in {self.path} "
                              f"(known: {', '.join(sections)})")
        return _library_section(self, self.library, sections[corner], corner)

    def passive_libraries(self, res=None, cap=None):
        """The (library, section) pairs that a deck loads for its resistor and capacitor corners, each once."""
        pairs = []
        for kind, corner in (("res", res), ("cap", cap)):
            passive = self.passives[kind]
            name = "typ" if corner is None or corner in TYPICAL else corner
            if name not in passive.sections:
                raise DesignError(f"kit {self.name}: no {kind} corner '{corner}' in {self.path} "
                                  f"(known: {', '.join(passive.sections)})")
            pair = (passive.library, _library_section(self, passive.library, passive.sections[name], corner))
            if pair not in pairs:
                pairs.append(pair)
        return pairs

    def passive_instance(self, kind, width, length):
        """The subcircuit name and size parameters of a resistor or capacitor instance."""
        device = self.resistor.device if kind == "res" else self.capacitor.device
        sizes = self.passives[kind].instance.format(width=self.size(width), length=self.size(length))
        return f"{device} {sizes}"

    def vt_coefficient(self, device):
        """Read a device's Pelgrom VT coefficient from the kit's model text, as (parameter, V um)."""
        return vt_coefficient(*self.mismatch_models, device)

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
        if not all(_is_number(size) and size > 0 for size in sizes):
            raise DesignError(f"{path}: device {device} needs a positive min_l and min_w")
        avt = _number(info, "avt", path, f"device.{device}", positive=True)
        devices[device] = Device(device, polarity, float(sizes[0]), float(sizes[1]), avt,
                                 tuple(float(b) for b in bins))

    # Read the passive devices and their corners
    passives = _table(data, "passives", path)
    res, resistor = _resistor(passives, root, path)
    cap, capacitor = _capacitor(passives, root, path)

    # Find the mismatch sections and the model text of the VT coefficients, read when asked for
    mismatch = _table(data, "mismatch", path)
    mismatch_sections = _table(mismatch, "sections", path, "mismatch.sections")
    if not mismatch_sections or not all(isinstance(value, str) and value for value in mismatch_sections.values()):
        raise DesignError(f"{path}: [mismatch.sections] must name a library section for each corner")
    mismatch_models = [root / _text(mismatch, key, path, "mismatch") for key in ("models", "parameters")]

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
        recipes=recipes, noise_op=dict(noise_op), resistor=resistor, capacitor=capacitor,
        passives={"res": res, "cap": cap}, mismatch=dict(mismatch_sections), mismatch_models=tuple(mismatch_models),
        data=data,
    )


def vt_coefficient(models, parameters, device):
    """Read a device's Pelgrom VT coefficient from the kit model text, as (parameter, V um).

    The coefficient is the parameter that the delvto of the device subcircuit
    in the models file divides by sqrt(W L), and the parameters file sets it.
    """
    models, parameters = Path(models), Path(parameters)
    for file in (models, parameters):
        if not file.is_file():
            raise DesignError(f"{file}: no such model file, which should hold the VT mismatch of {device}")
    text = models.read_text(errors="replace")
    start = re.search(rf"^\.subckt\s+{re.escape(device)}\s", text, re.IGNORECASE | re.MULTILINE)
    if not start:
        raise DesignError(f"{models}: no subcircuit {device}")
    end = re.compile(r"^\.(ends|model)\b", re.IGNORECASE | re.MULTILINE).search(text, start.end())
    block = text[start.end():end.start() if end else len(text)]

    # Search only the delvto lines, since a commented-out term can look the same
    parameter = None
    for line in re.findall(r"^[+\s]*delvto\s*=(.*)$", block, re.IGNORECASE | re.MULTILINE):
        for pattern in VT_MISMATCH_TERMS:
            match = re.search(pattern, line)
            if match:
                parameter = match.group(1)
                break
        if parameter:
            break
    if not parameter:
        raise DesignError(f"{models}: subcircuit {device} has no VT mismatch term in its delvto")
    value = re.search(rf"\b{re.escape(parameter)}\s*=\s*([0-9.eE+-]+)", parameters.read_text(errors="replace"))
    if not value:
        raise DesignError(f"{parameters}: no value of {parameter}, the VT mismatch of {device}")
    return parameter, float(value.group(1))


def _library_section(kit, library, section, corner):
    text = library.read_text(errors="replace")
    if not re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise DesignError(f"kit {kit.name}: library {library} has no section '{section}' "
                          f"for corner '{corner}'")
    return section


def _passive(passives, kind, root, path):
    """Read [passives.KIND]: its library, its sections and factors by corner, and its device table."""
    where = f"passives.{kind}"
    table = _table(passives, kind, path, where)
    library = root / _text(table, "library", path, where)
    if not library.is_file():
        raise DesignError(f"{path}: [{where}] library {library} is missing")
    sections = {name: value for name, value in table.items() if name not in PASSIVE_KEYS}
    if not all(isinstance(value, str) and value for value in sections.values()):
        raise DesignError(f"{path}: [{where}] must name a library section for each corner")
    if "typ" not in sections:
        raise DesignError(f"{path}: missing key 'typ' in [{where}]")

    # Give every other corner its factor against typical
    factors = _table(table, "factors", path, f"{where}.factors")
    corners = {"typ": 1.0}
    for name in sections:
        if name != "typ":
            corners[name] = _number(factors, name, path, f"{where}.factors", positive=True)
    unknown = sorted(set(factors) - set(corners))
    if unknown:
        raise DesignError(f"{path}: [{where}.factors] names '{unknown[0]}', which has no library section")

    device = _table(table, "device", path, f"{where}.device")
    instance = device.get("instance", DEFAULT_INSTANCE)
    if not isinstance(instance, str) or not re.fullmatch(r"(\w+=\{(width|length)\}\s*)+", instance):
        raise DesignError(f"{path}: [{where}.device] instance must set sizes as {DEFAULT_INSTANCE}")
    return PassiveLibrary(library, sections, instance), corners, device


def _resistor(passives, root, path):
    library, corners, device = _passive(passives, "res", root, path)
    where = "passives.res.device"
    resistor = Resistor(
        device=_text(device, "name", path, where),
        width=_number(device, "width", path, where, positive=True),
        length=_number(device, "length", path, where, positive=True),
        ohms=_number(device, "ohms", path, where, positive=True),
        tc1=_number(device, "tc1", path, where),
        tc2=_number(device, "tc2", path, where),
        tnom=_number(device, "tnom", path, where),
        corners=corners)
    return library, resistor


def _capacitor(passives, root, path):
    library, corners, device = _passive(passives, "cap", root, path)
    where = "passives.cap.device"
    sides = [_number(device, key, path, where, positive=True) if key in device else None
             for key in ("min_side", "max_side")]
    if None not in sides and sides[0] >= sides[1]:
        raise DesignError(f"{path}: [{where}] needs min_side below max_side")
    capacitor = Capacitor(
        device=_text(device, "name", path, where),
        area=_number(device, "area", path, where, positive=True),
        perimeter=_number(device, "perimeter", path, where),
        corners=corners, min_side=sides[0], max_side=sides[1])
    return library, capacitor


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _number(data, key, path, where, positive=False):
    if key not in data:
        raise DesignError(f"{path}: missing key '{key}' in [{where}]")
    value = data[key]
    if not _is_number(value) or (positive and not value > 0):
        kind = "a positive number" if positive else "a number"
        raise DesignError(f"{path}: '{key}' in [{where}] must be {kind}, not {value!r}")
    return float(value)


def _table(data, key, path, where=None):
    value = data.get(key)
    if not isinstance(value, dict):
        raise DesignError(f"{path}: missing table [{where or key}]")
    return value


def _text(data, key, path, where=None):
    value = data.get(key)
    if not isinstance(value, str) or not value:
        raise DesignError(f"{path}: missing key '{key}'" + (f" in [{where}]" if where else ""))
    return value
