"""Kit descriptions and design points."""

import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

ARRAY_DEVICES = (
    ("A_IN", "INP", "A"),
    ("A_FB", "FBP", "A"),
    ("B_IN", "INN", "B"),
    ("B_FB", "FBN", "B"),
)

LAYOUT_KEYS = (
    "unit_space", "track_pitch", "track_width", "channel_margin", "via_size",
    "spine_pitch", "spine_width", "ring_space", "ring_width", "ring_gap", "well_margin",
)


class DesignError(Exception):
    """A kit description or design point that can't be used."""


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such file")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from error


def relative(path):
    """A path inside the repository as it is written in files and messages, others as they are."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def kit_path(kit):
    return ROOT / "kits" / f"{kit}.toml"


def load_kit(kit):
    path = kit_path(kit)
    if not path.is_file():
        known = sorted(p.stem for p in (ROOT / "kits").glob("*.toml"))
        raise DesignError(f"unknown kit '{kit}' (no {path}; known kits: {', '.join(known)})")
    return read_toml(path)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set")
    return Path(root)


def kit_file(kit_data, key):
    """Resolve a path of the kit description under $PDK_ROOT/PDK and require it to exist."""
    path = pdk_root() / kit_data["pdk"] / kit_data[key]
    if not path.is_file():
        raise DesignError(f"kit {kit_data['name']}: {key} file {path} is missing")
    return path


@dataclass(frozen=True)
class QuadArray:
    """One matched port array: four devices split into equal units."""

    cell: str
    device: str
    polarity: str
    w: float
    l: float
    units: int
    fingers: int
    body: str
    tails: tuple
    diff_layer: str
    tap_layer: str
    tap_contact: str
    well: str

    @property
    def unit_w(self):
        return self.w / self.units

    @property
    def finger_w(self):
        return self.w / (self.units * self.fingers)

    @property
    def gate_area(self):
        return self.w * self.l

    @property
    def ports(self):
        gates = [gate for _, gate, _ in ARRAY_DEVICES]
        drains = [f"{name}_D" for name, _, _ in ARRAY_DEVICES]
        return gates + drains + list(self.tails) + [self.body]

    def devices(self):
        """Name, gate, drain and source net of each device, in layout letter order A to D."""
        suffix = self.polarity.upper()
        return [
            {"name": name, "gate": gate, "drain": f"{name}_D", "source": f"{side}_TAIL_{suffix}"}
            for name, gate, side in ARRAY_DEVICES
        ]


def _number(section, key, where, positive=True):
    if key not in section:
        raise DesignError(f"{where}: missing key '{key}'")
    value = section[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise DesignError(f"{where}: '{key}' must be a number, not {value!r}")
    if positive and value <= 0:
        raise DesignError(f"{where}: '{key}' must be positive, not {value}")
    return value


def load_quads(design_path):
    """Read both port arrays of a design point and check them against the kit."""
    design = read_toml(design_path)
    kit_name = design.get("kit")
    if not isinstance(kit_name, str):
        raise DesignError(f"{design_path}: missing key 'kit'")
    kit = load_kit(kit_name)
    # Read the array spacing where the kit has a layout
    layout = design.get("layout")
    spacing = None
    if layout is not None:
        if not isinstance(layout, dict):
            raise DesignError(f"{design_path}: [layout] must be a table")
        spacing = {key: _number(layout, key, f"{design_path} [layout]") for key in LAYOUT_KEYS}

    quads = []
    for polarity in ("n", "p"):
        where = f"{design_path} [quad_{polarity}]"
        section = design.get(f"quad_{polarity}")
        if not isinstance(section, dict):
            raise DesignError(f"{design_path}: missing table [quad_{polarity}]")
        device = section.get("device")
        info = kit.get("device", {}).get(device)
        if info is None:
            raise DesignError(f"{where}: device {device!r} is not in kit {kit_name}")
        if info["polarity"] != polarity:
            raise DesignError(f"{where}: {device} is not of channel type {polarity}")
        w = _number(section, "w", where)
        l = _number(section, "l", where)
        units = _number(section, "units", where)
        fingers = _number(section, "fingers", where)
        if not isinstance(units, int) or math.isqrt(units // 4) ** 2 * 4 != units:
            raise DesignError(f"{where}: units must be 4, 16, 36 and so on, not {units}")
        if not isinstance(fingers, int) or fingers % 2:
            raise DesignError(f"{where}: fingers must be an even whole number, not {fingers}")
        if l < info["min_l"]:
            raise DesignError(f"{where}: l = {l} um is below the kit's minimum {info['min_l']} um")
        if w / (units * fingers) < info["min_w"]:
            raise DesignError(f"{where}: a finger of {w / (units * fingers)} um is below the kit's minimum {info['min_w']} um")
        array = kit.get("array", {}).get(polarity)
        if not isinstance(array, dict) or not isinstance(array.get("body"), str):
            raise DesignError(f"kit {kit_name}: missing [array.{polarity}] body")
        quads.append(QuadArray(
            cell=f"cfia_quad_{polarity}", device=device, polarity=polarity,
            w=w, l=l, units=units, fingers=fingers, body=array["body"],
            tails=(f"A_TAIL_{polarity.upper()}", f"B_TAIL_{polarity.upper()}"),
            diff_layer=info.get("diff_layer"), tap_layer=array.get("tap_layer"),
            tap_contact=array.get("tap_contact"), well=array.get("well"),
        ))
    return kit, spacing, quads
