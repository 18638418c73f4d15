"""Kit devices for the generators."""

from dataclasses import dataclass
from decimal import Decimal
from importlib import import_module

import hdl21 as h
from hdl21.prefix import MICRO

# Hdl21 package of each kit, and the module that holds its devices
PACKAGES = {
    "sky130": ("sky130-hdl21", "sky130_hdl21.primitives.primitives"),
    "sg13g2": ("ihp-hdl21", "ihp_hdl21.primitives.primitives"),
}


class GeneratorError(Exception):
    """A cell that the generators can't write."""


@dataclass(frozen=True)
class KitParams:
    """How a kit's netlists give sizes and fingers, from its description in kits/."""

    name: str
    length_unit: str
    fingers_parameter: str


def package(kit):
    """The kit's Hdl21 distribution and device module names."""
    if kit.name not in PACKAGES:
        raise GeneratorError(f"kit {kit.name}: no Hdl21 package is known (known: {', '.join(PACKAGES)})")
    return PACKAGES[kit.name]


def package_device(kit, device):
    """Find the package's external module of a kit device by its SPICE name."""
    _, name = package(kit)
    module = import_module(name)
    for value in vars(module).values():
        if isinstance(value, h.ExternalModule) and value.name == device:
            return value
    raise GeneratorError(f"kit {kit.name}: {name} has no device {device}")


def size(kit, value):
    """A length in um as the kit's models take it."""
    number = Decimal(repr(float(value)))
    if kit.length_unit == "u":
        return h.Prefixed(number=number, prefix=MICRO)
    if kit.length_unit == "":
        return h.Prefixed(number=number)
    raise GeneratorError(f"kit {kit.name}: length unit {kit.length_unit!r} is not 'u' or empty")


def mos(kit, device, w, l, fingers):
    """One MOS unit of a kit device, W of the whole unit in um."""
    module = package_device(kit, device)
    values = {"w": size(kit, w), "l": size(kit, l), kit.fingers_parameter: fingers}
    try:
        params = module.paramtype(**values)
    except Exception as error:
        raise GeneratorError(f"kit {kit.name}: {device} does not take {sorted(values)}: {error}") from None
    return module(params)
