"""CFIA port array generator."""

from dataclasses import dataclass

import hdl21 as h

from .devices import mos

# Device, gate and port of each array member, in layout letter order A to D
MEMBERS = (
    ("A_IN", "INP", "A"),
    ("A_FB", "FBP", "A"),
    ("B_IN", "INN", "B"),
    ("B_FB", "FBN", "B"),
)


@dataclass(frozen=True)
class QuadParams:
    """One matched port array. W is a whole member in um, split into equal units."""

    cell: str
    device: str
    polarity: str
    w: float
    l: float
    units: int
    fingers: int
    body: str

    @property
    def tails(self):
        return [f"{side}_TAIL_{self.polarity.upper()}" for side in ("A", "B")]

    @property
    def ports(self):
        gates = [gate for _, gate, _ in MEMBERS]
        drains = [f"{name}_D" for name, _, _ in MEMBERS]
        return gates + drains + self.tails + [self.body]


def cfia_quad(kit, params):
    """The array as repeated units of each member, one instance a unit."""
    module = h.Module(name=params.cell)
    for port in params.ports:
        module.add(h.Port(name=port))

    # Write one instance a unit, as the layout draws them
    unit_w = params.w / params.units
    for name, gate, side in MEMBERS:
        source = f"{side}_TAIL_{params.polarity.upper()}"
        for unit in range(1, params.units + 1):
            device = mos(kit, params.device, unit_w, params.l, params.fingers)
            module.add(name=f"{name}_{unit}", val=device(
                d=getattr(module, f"{name}_D"), g=getattr(module, gate),
                s=getattr(module, source), b=getattr(module, params.body)))
    return module


def describe(params):
    """Header lines of the array's netlist."""
    kind = "NMOS" if params.polarity == "n" else "PMOS"
    return [
        f"{params.cell}: CFIA {kind} port array",
        "",
        f"Each of A_IN, A_FB, B_IN and B_FB is W = {params.w:g} um, L = {params.l:g} um,",
        f"in {params.units} units of {params.fingers} fingers. The body is {params.body}.",
    ]
