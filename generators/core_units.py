"""Unit groups of the CFIA port and core cells.

This module holds no Hdl21, so that the sizing's netlist check reads the
same groups as the generators.
"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Group:
    """Units of one device of a cell: name, polarity, length, unit count and terminals."""

    name: str
    polarity: str
    l: float
    units: int
    drain: str
    gate: str
    source: str


BIAS_PORTS = ("IBIAS", "PB", "VCP", "VCN", "GFP", "GFN", "VABP", "VABN", "PD", "PDB", "VDD", "VSS")
FOLD_PORTS = ("A_GN", "B_GN", "A_GP", "B_GP", "GFP", "GFN", "VCP", "VCN", "TOPP", "TOPN", "BOTP", "BOTN",
              "GPP", "GNP", "GPN", "GNN", "PD", "PDB", "VDD", "VSS")
OUT_PORTS = ("GPP", "GNP", "GPN", "GNN", "TOPP", "TOPN", "BOTP", "BOTN", "OUTP", "OUTN", "VABP", "VABN",
             "PD", "PDB", "VDD", "VSS")
OL_PORTS = ("INP", "INN", "FBP", "FBN", "OUTP", "OUTN", "CMC", "IBIAS", "PD", "VDD", "VSS")


def drops(name, polarity, length, count, top, gate, rail):
    """A triode drop of count devices in series from top to the rail, named NAME1, NAME2 and so on."""
    nets = [top] + [f"{top}{index}" for index in range(1, count)] + [rail]
    return [Group(f"{name}{index + 1}", polarity, length, 1, nets[index], gate, nets[index + 1])
            for index in range(count)]


@dataclass(frozen=True)
class Capacitor:
    """Pieces of one capacitor: name, count, square side in um and plates."""

    name: str
    pieces: int
    side: float
    top: str
    bottom: str


@dataclass(frozen=True)
class CoreParams:
    """Unit counts and lengths of the bias, summing and output stages.

    Every device repeats the table unit, unit_w um wide in `fingers`
    fingers. Counts named *_units are instances of that unit.
    """

    bias_cell: str
    fold_cell: str
    out_cell: str
    ol_cell: str
    quad_n_cell: str
    quad_p_cell: str
    port_cell: str
    threshold_cell: str
    nmos: str
    pmos: str
    capacitor: str
    unit_w: float
    fingers: int
    leg_length: float
    switch_length: float
    switch_units: int
    reference_units: int
    leg_units: int
    fold_p_bias_units: int
    fold_n_bias_units: int
    cascode_length: float
    cascode_p_replica_units: int
    cascode_n_replica_units: int
    cascode_p_drop_length: float
    cascode_n_drop_length: float
    cascode_p_drop_units: int
    cascode_n_drop_units: int
    fold_p_length: float
    fold_p_units: int
    fold_p_diode_units: int
    fold_n_length: float
    fold_n_units: int
    fold_n_diode_units: int
    copy_n_units: int
    copy_p_units: int
    cascode_p_units: int
    cascode_n_units: int
    output_length: float
    output_p_units: int
    output_n_units: int
    class_ab_length: float
    class_ab_p_units: int
    class_ab_n_units: int
    stack_p_units: int
    stack_n_units: int
    stack_class_ab_units: int
    miller_pieces: int
    miller_side: float

    def bias_groups(self):
        """Devices of cfia_bias: the reference, its legs, the cascode gates and the PD inverter."""
        m, k = self.leg_length, self.switch_length
        legs = self.leg_units
        return (
            Group("SW", "n", k, self.switch_units, "IBIAS", "PDB", "NB"),
            Group("DB", "n", m, self.reference_units, "NB", "NB", "VSS"),
            Group("LP", "n", m, legs, "PB", "NB", "VSS"),
            Group("DP", "p", m, legs, "PB", "PB", "VDD"),
            Group("LF", "n", m, self.fold_p_bias_units, "GFP", "NB", "VSS"),
            Group("LG", "p", m, self.fold_n_bias_units, "GFN", "PB", "VDD"),
            Group("LC", "n", m, legs, "VCP", "NB", "VSS"),
            Group("RC", "p", self.cascode_length, self.cascode_p_replica_units, "VCP", "VCP", "YP"),
            *drops("TC", "p", self.cascode_p_drop_length, self.cascode_p_drop_units, "YP", "VCP", "VDD"),
            Group("LD", "p", m, legs, "VCN", "PB", "VDD"),
            Group("RD", "n", self.cascode_length, self.cascode_n_replica_units, "VCN", "VCN", "YN"),
            *drops("TD", "n", self.cascode_n_drop_length, self.cascode_n_drop_units, "YN", "VCN", "VSS"),
            Group("LA", "n", m, legs, "VABP", "NB", "VSS"),
            Group("LB", "p", m, legs, "VABN", "PB", "VDD"),
            Group("IP", "p", k, self.switch_units, "PDB", "PD", "VDD"),
            Group("IN", "n", k, self.switch_units, "PDB", "PD", "VSS"),
            Group("KB", "n", k, self.switch_units, "NB", "PD", "VSS"),
            Group("KP", "p", k, self.switch_units, "PB", "PDB", "VDD"),
            Group("KC", "p", k, self.switch_units, "VCP", "PDB", "VDD"),
            Group("KD", "n", k, self.switch_units, "VCN", "PD", "VSS"),
        )

    def fold_groups(self):
        """Devices of cfia_fold: folding sources and their summing diodes, steering copies and cascodes."""
        t, k = self.leg_length, self.switch_length
        groups = []
        for side in ("P", "N"):
            groups += [
                Group(f"FP{side}", "p", self.fold_p_length, self.fold_p_units, f"TOP{side}", "GFP", "VDD"),
                Group(f"FN{side}", "n", self.fold_n_length, self.fold_n_units, f"BOT{side}", "GFN", "VSS"),
                Group(f"QP{side}", "p", self.cascode_length, self.cascode_p_units, f"GP{side}", "VCP", f"TOP{side}"),
                Group(f"QN{side}", "n", self.cascode_length, self.cascode_n_units, f"GN{side}", "VCN", f"BOT{side}"),
            ]
        groups += [
            Group("DFP", "p", self.fold_p_length, self.fold_p_diode_units, "GFP", "GFP", "VDD"),
            Group("DFN", "n", self.fold_n_length, self.fold_n_diode_units, "GFN", "GFN", "VSS"),
            Group("CNA", "n", t, self.copy_n_units, "GFP", "A_GN", "VSS"),
            Group("CNB", "n", t, self.copy_n_units, "GFP", "B_GN", "VSS"),
            Group("CPA", "p", t, self.copy_p_units, "GFN", "A_GP", "VDD"),
            Group("CPB", "p", t, self.copy_p_units, "GFN", "B_GP", "VDD"),
            Group("KFP", "p", k, self.switch_units, "GFP", "PDB", "VDD"),
            Group("KFN", "n", k, self.switch_units, "GFN", "PD", "VSS"),
        ]
        return tuple(groups)

    def out_groups(self):
        """Devices of cfia_out: output devices, floating class-AB control, its stacks and the clamps."""
        k = self.switch_length
        groups = []
        for side in ("P", "N"):
            groups += [
                Group(f"OP{side}", "p", self.output_length, self.output_p_units, f"OUT{side}", f"GP{side}", "VDD"),
                Group(f"ON{side}", "n", self.output_length, self.output_n_units, f"OUT{side}", f"GN{side}", "VSS"),
                Group(f"AP{side}", "p", self.class_ab_length, self.class_ab_p_units, f"GN{side}", "VABP",
                      f"GP{side}"),
                Group(f"AN{side}", "n", self.class_ab_length, self.class_ab_n_units, f"GP{side}", "VABN",
                      f"GN{side}"),
                Group(f"KP{side}", "p", k, self.switch_units, f"GP{side}", "PDB", "VDD"),
                Group(f"KN{side}", "n", k, self.switch_units, f"GN{side}", "PD", "VSS"),
            ]
        groups += [
            Group("BP", "p", self.output_length, self.stack_p_units, "WP", "WP", "VDD"),
            Group("BQ", "p", self.class_ab_length, self.stack_class_ab_units, "VABP", "VABP", "WP"),
            Group("BN", "n", self.output_length, self.stack_n_units, "WN", "WN", "VSS"),
            Group("BM", "n", self.class_ab_length, self.stack_class_ab_units, "VABN", "VABN", "WN"),
            Group("KA", "p", k, self.switch_units, "VABP", "PDB", "VDD"),
            Group("KB", "n", k, self.switch_units, "VABN", "PD", "VSS"),
        ]
        return tuple(groups)

    def miller_capacitors(self):
        """The cascode-Miller capacitors, from each output to its two cascode sources."""
        return tuple(Capacitor(f"CM{node}{side}", self.miller_pieces, self.miller_side, f"OUT{side}",
                               f"{node}{side}")
                     for side in ("P", "N") for node in ("TOP", "BOT"))


QUAD_GATES = ("INP", "FBP", "INN", "FBN")
QUAD_DRAINS = ("A_IN_D", "A_FB_D", "B_IN_D", "B_FB_D")


def ol_connections(params):
    """Each sub-cell instance of cfia_ol with its cell and the net on each of its ports, in port order.

    A_IN and B_FB drive the P side, A_FB and B_IN the N side.
    """
    sides = ("P", "N", "N", "P")

    def same(ports):
        return {port: port for port in ports}

    def quad(node, polarity, rail):
        drains = {drain: f"{node}{side}" for drain, side in zip(QUAD_DRAINS, sides)}
        tails = {f"{port}_TAIL_{polarity}": f"{port}_TAIL_{polarity}" for port in ("A", "B")}
        return {**same(QUAD_GATES), **drains, **tails, rail: rail}

    return (
        ("QN", params.quad_n_cell, quad("TOP", "N", "VSS")),
        ("QP", params.quad_p_cell, quad("BOT", "P", "VDD")),
        *((f"PORT_{side}", params.port_cell, {
            "IN": into, "FB": back, "TAIL_N": f"{side}_TAIL_N", "TAIL_P": f"{side}_TAIL_P", "GN": f"{side}_GN",
            "GP": f"{side}_GP", "THR": "THR", "PB": "PB", "PD": "PD", "PDB": "PDB", "VDD": "VDD", "VSS": "VSS"})
          for side, into, back in (("A", "INP", "FBP"), ("B", "INN", "FBN"))),
        ("THRESHOLD", params.threshold_cell, same(("THR", "PB", "PD", "VDD", "VSS"))),
        ("BIAS", params.bias_cell, {**same(BIAS_PORTS), "GFN": "CMC"}),
        ("FOLD", params.fold_cell, {**same(FOLD_PORTS), "GFN": "CMC"}),
        ("OUT", params.out_cell, same(OUT_PORTS)),
    )
