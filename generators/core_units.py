"""Unit groups of the CFIA port and core cells.

This module holds no Hdl21, so that the sizing's netlist check reads the
same groups as the generators.
"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Group:
    """Units of one device of a cell: name, polarity, length, unit count and terminals.

    The body is the rail of the polarity unless a net is named.
    """

    name: str
    polarity: str
    l: float
    units: int
    drain: str
    gate: str
    source: str
    body: str = ""

    def bulk(self):
        return self.body or ("VSS" if self.polarity == "n" else "VDD")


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
            "IN": into, "TAIL_N": f"{side}_TAIL_N", "TAIL_P": f"{side}_TAIL_P", "GN": f"{side}_GN",
            "GP": f"{side}_GP", "THR": "THR", "PB": "PB", "PD": "PD", "PDB": "PDB", "VDD": "VDD", "VSS": "VSS"})
          for side, into in (("A", "INP"), ("B", "INN"))),
        ("THRESHOLD", params.threshold_cell, same(("THR", "PB", "PD", "VDD", "VSS"))),
        ("BIAS", params.bias_cell, {**same(BIAS_PORTS), "GFN": "CMC"}),
        ("FOLD", params.fold_cell, {**same(FOLD_PORTS), "GFN": "CMC"}),
        ("OUT", params.out_cell, same(OUT_PORTS)),
    )


CMFB_PORTS = ("INP", "INN", "FBP", "FBN", "CMC", "A_GN", "B_GN", "A_GP", "B_GP", "CMN", "CMP", "PDB", "VDD",
              "VSS")
FBNET_PORTS = ("OUTP_S", "OUTN_S", "FBP", "FBN", "FBM", "VSS")
TOP_PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "OUTP_S", "OUTN_S", "IBIAS", "PD")


@dataclass(frozen=True)
class Resistor:
    """One resistor unit: name, its heads and the body's net."""

    name: str
    head: str
    tail: str
    body: str


@dataclass(frozen=True)
class LoopParams(CoreParams):
    """The common-mode loop, the feedback network and the whole core, on top of the core's sizes.

    The sense pairs take their tails from each port's steering diodes, so
    they hand over from NMOS to PMOS with the ports. Each leg of the
    network is r_units resistor units in series.
    """

    cmfb_cell: str
    fbnet_cell: str
    top_cell: str
    resistor: str
    resistor_width: float
    resistor_length: float
    r1_units: int
    r2_units: int
    c1_pieces: int
    c1_side: float
    c2_pieces: int
    c2_side: float
    sense_length: float
    sense_n_units: int
    sense_p_units: int
    sense_tail_length: float
    sense_tail_n_units: int
    sense_tail_p_length: float
    sense_tail_p_units: int
    cm_mirror_length: float
    cm_diode_units: int
    cm_mirror_units: int
    cm_load_units: int

    def cmfb_groups(self):
        """Devices of cfia_cmfb: both sense pairs of each port, their tails, the mirror and the loads.

        The NMOS pairs' INP and INN sides feed the diode CMN, mirrored into
        CMC. The PMOS pairs' FBP and FBN sides feed CMC straight. A rise of
        FBP and FBN over INP and INN cuts both, which lowers the outputs.
        """
        k, n, p = self.switch_length, self.sense_n_units, self.sense_p_units
        groups = []
        for port, into, back in (("A", "INP", "FBP"), ("B", "INN", "FBN")):
            groups += [
                Group(f"N{port}I", "n", self.sense_length, n, "CMN", into, f"{port}_SN"),
                Group(f"N{port}F", "n", self.sense_length, n, "CMF", back, f"{port}_SN"),
                Group(f"P{port}I", "p", self.sense_length, p, "CMP", into, f"{port}_SP"),
                Group(f"P{port}F", "p", self.sense_length, p, "CMC", back, f"{port}_SP"),
                Group(f"T{port}N", "n", self.sense_tail_length, self.sense_tail_n_units, f"{port}_SN", f"{port}_GN",
                      "VSS"),
                Group(f"T{port}P", "p", self.sense_tail_p_length, self.sense_tail_p_units, f"{port}_SP",
                      f"{port}_GP", "VDD"),
            ]
        groups += [
            Group("MD", "p", self.cm_mirror_length, self.cm_diode_units, "CMN", "CMN", "VDD"),
            Group("MO", "p", self.cm_mirror_length, self.cm_mirror_units, "CMC", "CMN", "VDD"),
            Group("MF", "p", self.cm_mirror_length, self.cm_diode_units, "CMF", "CMF", "VDD"),
            Group("ML", "n", self.cm_mirror_length, self.cm_load_units, "CMP", "CMP", "VSS"),
            Group("KM", "p", k, self.switch_units, "CMN", "PDB", "VDD"),
        ]
        return tuple(groups)

    def fbnet_resistors(self):
        """R2 from each sense pin to its feedback node and R1 from there to FBM, as units in series."""
        resistors = []
        for side in ("P", "N"):
            for name, head, tail, units in ((f"R2{side}", f"OUT{side}_S", f"FB{side}", self.r2_units),
                                            (f"R1{side}", f"FB{side}", "FBM", self.r1_units)):
                nets = [head] + [f"{name}_{index}" for index in range(1, units)] + [tail]
                resistors += [Resistor(f"{name}_{index + 1}", nets[index], nets[index + 1], "VSS")
                              for index in range(units)]
        return tuple(resistors)

    def fbnet_capacitors(self):
        """C2 across each R2 and C1 across each R1, the bottom plate on the driven or midpoint side."""
        capacitors = []
        for side in ("P", "N"):
            capacitors += [Capacitor(f"C2{side}", self.c2_pieces, self.c2_side, f"FB{side}", f"OUT{side}_S"),
                           Capacitor(f"C1{side}", self.c1_pieces, self.c1_side, f"FB{side}", "FBM")]
        return tuple(capacitors)


def top_connections(params):
    """Each sub-cell instance of the whole core with its cell and nets, in port order.

    The open-loop core's cells are placed flat, so that every net that a
    bench reaches is a named net of the top.
    """
    return (
        *ol_connections(params),
        ("CMFB", params.cmfb_cell, {port: port for port in CMFB_PORTS}),
        ("FBNET", params.fbnet_cell, {port: port for port in FBNET_PORTS}),
    )


PSEUDORES_PORTS = ("A", "B")
CMFB_AVG_PORTS = ("INP", "INN", "OUTP_S", "OUTN_S", "SENSE_IN", "SENSE_OUT", "CMC", "A_GN", "B_GN", "A_GP", "B_GP",
                  "CMN", "CMP", "PDB", "VDD", "VSS")

# Peak swing of an output about its common mode, and the most that one
# pseudoresistor element may take of it
AVERAGER_PEAK = 0.8
ELEMENT_LIMIT = 0.2


@dataclass(frozen=True)
class AverageParams(LoopParams):
    """The reference paper's common-mode loop, a generator option, on top of the default loop's sizes.

    Two identical averagers, one of INP and INN into SENSE_IN and one of
    OUTP_S and OUTN_S into SENSE_OUT, and a complementary error amplifier
    whose tails copy both ports' steering diodes.
    """

    cmfb_avg_cell: str
    pseudores_cell: str
    top_avg_cell: str
    pseudores_length: float
    pseudores_elements: int
    averager_pieces: int
    averager_side: float
    error_length: float
    error_n_units: int
    error_p_units: int
    error_tail_length: float
    error_tail_n_units: int
    error_tail_p_length: float
    error_tail_p_units: int
    error_mirror_length: float
    error_diode_units: int
    error_mirror_units: int
    error_load_units: int

    def pseudores_groups(self):
        """Devices of cfia_pseudores: two diode-connected PMOS, sources and wells joined at M.

        Each well sits on its own device's source, so each junction lies
        across its own device. A current through the element then crosses
        one channel and one junction in series, both far below conduction at
        0.2 V, and no junction hangs on a rail or across the whole element.
        """
        return (Group("PA", "p", self.pseudores_length, 1, "A", "A", "M", "M"),
                Group("PB", "p", self.pseudores_length, 1, "B", "B", "M", "M"))

    def cmfb_avg_groups(self):
        """Devices of the error amplifier of cfia_cmfb_avg: both pairs, their tails, the mirror and the loads.

        The NMOS pair's SENSE_IN side feeds the diode CMN, mirrored into CMC,
        and the PMOS pair's SENSE_OUT side feeds CMC straight. A rise of
        SENSE_OUT over SENSE_IN cuts both, which lowers the outputs.
        """
        length, n, p = self.error_length, self.error_n_units, self.error_p_units
        groups = [
            Group("NI", "n", length, n, "CMN", "SENSE_IN", "SN"),
            Group("NO", "n", length, n, "CMF", "SENSE_OUT", "SN"),
            Group("PI", "p", length, p, "CMP", "SENSE_IN", "SP"),
            Group("PO", "p", length, p, "CMC", "SENSE_OUT", "SP"),
        ]
        for port in ("A", "B"):
            groups += [
                Group(f"T{port}N", "n", self.error_tail_length, self.error_tail_n_units, "SN", f"{port}_GN", "VSS"),
                Group(f"T{port}P", "p", self.error_tail_p_length, self.error_tail_p_units, "SP", f"{port}_GP", "VDD"),
            ]
        groups += [
            Group("MD", "p", self.error_mirror_length, self.error_diode_units, "CMN", "CMN", "VDD"),
            Group("MO", "p", self.error_mirror_length, self.error_mirror_units, "CMC", "CMN", "VDD"),
            Group("MF", "p", self.error_mirror_length, self.error_diode_units, "CMF", "CMF", "VDD"),
            Group("ML", "n", self.error_mirror_length, self.error_load_units, "CMP", "CMP", "VSS"),
            Group("KM", "p", self.switch_length, self.switch_units, "CMN", "PDB", "VDD"),
        ]
        return tuple(groups)

    def averagers(self):
        """Each averaged node with its sense node and the name of its capacitor and element stack."""
        return (("IP", "INP", "SENSE_IN"), ("IN", "INN", "SENSE_IN"),
                ("OP", "OUTP_S", "SENSE_OUT"), ("ON", "OUTN_S", "SENSE_OUT"))

    def averager_capacitors(self):
        """A capacitor from each averaged node to its sense node, the bottom plate on the averaged node."""
        return tuple(Capacitor(f"C{name}", self.averager_pieces, self.averager_side, sense, node)
                     for name, node, sense in self.averagers())

    def averager_elements(self):
        """The pseudoresistor elements of each stack in series from its averaged node to its sense node."""
        elements = []
        for name, node, sense in self.averagers():
            count = self.pseudores_elements
            nets = [node] + [f"E{name}{index}" for index in range(1, count)] + [sense]
            elements += [(f"E{name}_{index + 1}", self.pseudores_cell, {"A": nets[index], "B": nets[index + 1]})
                         for index in range(count)]
        return tuple(elements)


def top_avg_connections(params):
    """Each sub-cell instance of cfia_avg: the whole core's, with cfia_cmfb_avg in place of cfia_cmfb."""
    loop = ("CMFB", params.cmfb_avg_cell, {port: port for port in CMFB_AVG_PORTS})
    return tuple(loop if name == "CMFB" else (name, cell, nets) for name, cell, nets in top_connections(params))
