"""CFIA port steering and threshold generators."""

from dataclasses import dataclass

import hdl21 as h

from .core_units import Group
from .devices import add_units

PORT_PORTS = ("IN", "TAIL_N", "TAIL_P", "GN", "GP", "THR", "PB", "PD", "PDB", "VDD", "VSS")
THRESHOLD_PORTS = ("THR", "PB", "PD", "VDD", "VSS")


@dataclass(frozen=True)
class PortParams:
    """One port's tails, steering pair, mirrors and clamps, and the shared threshold replica.

    Sizes are unit counts of one table unit, unit_w um wide in `fingers`
    fingers, so that every device repeats the same unit.
    """

    cell: str
    threshold_cell: str
    nmos: str
    pmos: str
    unit_w: float
    fingers: int
    tail_length: float
    tail_n_units: int
    tail_p_units: int
    steering_ratio: float
    steer_tail_units: int
    sense_units: int
    sense_length: float
    convert_units: int
    convert_length: float
    switch_units: int
    switch_length: float
    replica_source_units: int
    replica_units: int
    replica_length: float
    drop_units: int
    drop_length: float

    def diode_units(self, tail_units):
        units = tail_units * self.steering_ratio
        if abs(units - round(units)) > 1e-9 or round(units) < 1:
            raise ValueError(f"{tail_units} tail units do not mirror from whole diode units at {self.steering_ratio}")
        return int(round(units))

    def port_groups(self):
        """Devices of cfia_port, bodies at the rail of their polarity."""
        return (
            Group("TN", "n", self.tail_length, self.tail_n_units, "TAIL_N", "GN", "VSS"),
            Group("DN", "n", self.tail_length, self.diode_units(self.tail_n_units), "GN", "GN", "VSS"),
            Group("TP", "p", self.tail_length, self.tail_p_units, "TAIL_P", "GP", "VDD"),
            Group("DP", "p", self.tail_length, self.diode_units(self.tail_p_units), "GP", "GP", "VDD"),
            Group("ST", "p", self.tail_length, self.steer_tail_units, "SS", "PB", "VDD"),
            Group("SI", "p", self.sense_length, 2 * self.sense_units, "XP", "IN", "SS"),
            Group("SR", "p", self.sense_length, 2 * self.sense_units, "GN", "THR", "SS"),
            Group("CA", "n", self.convert_length, self.convert_units, "XP", "XP", "VSS"),
            Group("CB", "n", self.convert_length, self.convert_units, "GP", "XP", "VSS"),
            Group("KN", "n", self.switch_length, self.switch_units, "GN", "PD", "VSS"),
            Group("KX", "n", self.switch_length, self.switch_units, "XP", "PD", "VSS"),
            Group("KP", "p", self.switch_length, self.switch_units, "GP", "PDB", "VDD"),
            Group("KB", "p", self.switch_length, self.switch_units, "PB", "PDB", "VDD"),
        )

    def threshold_groups(self):
        """Devices of cfia_threshold."""
        return (
            Group("RS", "p", self.tail_length, self.replica_source_units, "THR", "PB", "VDD"),
            Group("R1", "n", self.replica_length, self.replica_units, "THR", "THR", "R"),
            Group("R2", "n", self.drop_length, self.drop_units, "R", "THR", "VSS"),
            Group("KT", "n", self.switch_length, self.switch_units, "THR", "PD", "VSS"),
        )


def _cell(kit, params, name, ports, groups):
    """A cell of repeated units, one instance a unit, with internal nets added as signals."""
    module = h.Module(name=name)
    for port in ports:
        module.add(h.Port(name=port))
    nets = {terminal for group in groups for terminal in (group.drain, group.gate, group.source)}
    for net in sorted(nets - set(ports)):
        module.add(h.Signal(name=net))

    add_units(kit, module, params, groups)
    return module


def cfia_port(kit, params):
    return _cell(kit, params, params.cell, PORT_PORTS, params.port_groups())


def cfia_threshold(kit, params):
    return _cell(kit, params, params.threshold_cell, THRESHOLD_PORTS, params.threshold_groups())


def describe_port(params):
    return [
        f"{params.cell}: tails, steering pair, mirrors and power-down clamps of one CFIA port",
        "",
        "The pair devices live in the port arrays. The steering pair compares IN with THR",
        f"and hands the tail to the NMOS pair above THR, each side mirrored 1:{1 / params.steering_ratio:g}",
        "into its tail. FB stays off the steering, so that the outputs' common mode",
        "cannot move the split between the pairs.",
    ]


def describe_threshold(params):
    return [
        f"{params.threshold_cell}: the steering threshold of the CFIA ports",
        "",
        "An NMOS replica of the port device at its current density stands on a triode",
        "drop for the tail's saturation voltage, so THR follows the NMOS pair's headroom",
        "over the corners. PD pulls THR to VSS.",
    ]
