"""Open-loop core benches of the CFIA."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .design import ROOT, DesignError, relative
from .netlist import CORE_CELLS, PORT_CELLS, core_units, load_core, load_port
from .port import CROSSINGS, corners, read_design
from .sizing import Corner

TEMPLATE = ROOT / "benches" / "core" / "core.spice"

# Corners that the core benches run on each kit
CORNERS = {"sky130": ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"), "sg13g2": ("tt", "ss_cold", "ff_hot")}
COMPARED_CORNER = "tt"

# Bounds of the core from the table, by figure: (sense, bound)
BOUNDS = {
    "headroom": ("min", 0.05),
    "branch": ("max", 0.2),
    "supply": ("max", 1.5e-3),
    "powerdown": ("max", 1e-6),
}
UNITS = {"headroom": ("mV", 1e3), "branch": ("%", 1e2), "supply": ("mA", 1e3), "powerdown": ("uA", 1e6)}

# A device group counts as conducting, and its headroom as held, above this current
CONDUCTING = 0.5e-6

# Each output swings 0.8 V either side of its common mode at full scale,
# which the bench's ideal divider of two gives from 0.4 V at each input
OUTPUT_SWING = 0.8
INPUT_SWING = 0.4

# Loop gain sweep, and the frequency and record of the output-stage distortion
AC_START = 1.0
AC_STOP = 1e9
AC_POINTS = 20
THD_FREQUENCY = 1e6
THD_SETTLE = 3
THD_PERIODS = 1
THD_STEP = 1e-9
THD_ORDERS = (1, 2, 3, 4, 5)

# Bisect the gate drive between these peaks in V, a pass each, for the full swing
THD_DRIVE = (0.0, 0.25)
THD_BISECTIONS = 10

# Set each output's DC level by a servo of this gain onto its PMOS gate,
# and hold the outputs' common mode by a servo of this transconductance
SERVO_GAIN = 1000
CM_SERVO = 1e-3

LOOP_FIGURES = ("dc_loop_gain", "open_loop_gain", "feedback", "ugf", "phase_margin", "second_pole")

# Generated cells that every core deck includes
CELLS = ("cfia_quad_n", "cfia_quad_p", "cfia_port", "cfia_threshold") + CORE_CELLS

# Bench node of each cfia_ol port
BENCH_NODES = {"INP": "inp", "INN": "inn", "FBP": "xfbp", "FBN": "xfbn", "OUTP": "outp", "OUTN": "outn",
               "CMC": "cmc", "IBIAS": "ibias", "PD": "pd", "VDD": "vdd", "VSS": "0"}

# Devices that are meant to leave saturation: power-down switches, clamps
# and the inverter have PD or PDB on their gate, and these name triode drops
TRIODE = (("BIAS", "TC"), ("BIAS", "TD"), ("THRESHOLD", "R2"))


class CoreError(DesignError):
    """A core bench that can't be built or read."""


@dataclass(frozen=True)
class Device:
    """One device group of the core: where it is, its model, nodes and unit count."""

    key: str
    instance: str
    model: str
    polarity: str
    drain: str
    source: str
    units: int


@dataclass(frozen=True)
class Design:
    """What the core benches take from a design point and its netlists."""

    kit: object
    netlists: Path
    devices: tuple
    passive: dict
    gate_capacitance: float
    branch: float
    top: float
    bottom: float
    gate_p: float
    gate_n: float
    prediction: dict

    def includes(self):
        return "\n".join(f".include {(self.netlists / f'{cell}.spice').resolve()}" for cell in CELLS)

    def device(self, key):
        for device in self.devices:
            if device.key == key:
                return device
        raise CoreError(f"no device group {key}")


def _groups(units, params, port, quads):
    """Every device group of cfia_ol, by sub-cell instance: (name, polarity, units, drain, gate, source)."""
    groups = {"BIAS": params.bias_groups(), "FOLD": params.fold_groups(), "OUT": params.out_groups()}
    found = {name: [(g.name, g.polarity, g.units, g.drain, g.gate, g.source) for g in group]
             for name, group in groups.items()}
    for name, quad in (("QN", quads["n"]), ("QP", quads["p"])):
        polarity = "n" if name == "QN" else "p"
        found[name] = [(member, polarity, quad, f"{member}_D", gate, f"{member[0]}_TAIL_{polarity.upper()}")
                       for member, gate in (("A_IN", "INP"), ("A_FB", "FBP"), ("B_IN", "INN"), ("B_FB", "FBN"))]
    for instance, cell in (("PORT_A", "cfia_port"), ("PORT_B", "cfia_port"), ("THRESHOLD", "cfia_threshold")):
        _, rows = PORT_CELLS[cell]
        found[instance] = []
        for prefix, polarity, count_key, factor, _, drain, gate, source in rows:
            factor = port["steering_ratio"] if factor == "steering" else factor
            found[instance].append((prefix, polarity, round(port[count_key] * factor), drain, gate, source))
    return found


def net_path(net, instance, connections):
    """The bench's name of a net of a sub-cell: a bench node, a net of cfia_ol, or one inside the sub-cell."""
    ports = connections[instance]
    if net in ports:
        top = ports[net]
        return BENCH_NODES.get(top, f"xdut.{top.lower()}")
    return f"xdut.x{instance.lower()}.{net.lower()}"


def core_devices(kit, core, port, quads):
    """Every device group of cfia_ol meant to be in saturation, with its first unit's path."""
    units = core_units()
    params = units.CoreParams(**core)
    connections = {name: ports for name, _, ports in units.ol_connections(params)}
    devices = []
    for instance, rows in _groups(units, params, port, quads).items():
        for name, polarity, count, drain, gate, source in rows:
            triode = any(instance == cell and name.startswith(prefix) for cell, prefix in TRIODE)
            if gate in ("PD", "PDB") or triode or count < 1:
                continue
            model = core["nmos"] if polarity == "n" else core["pmos"]
            devices.append(Device(f"{instance}_{name}".lower(), f"xdut.x{instance.lower()}.x{name.lower()}_1",
                                  model, polarity, net_path(drain, instance, connections),
                                  net_path(source, instance, connections), count))
    return tuple(devices)


def load_design(kit_name, design_path=None, netlists=None):
    kit, path, data, netlists = read_design(kit_name, design_path, netlists, CELLS, CoreError)
    core = load_core(path)
    port = load_port(path)
    quads = {"n": data["quad_n"]["units"], "p": data["quad_p"]["units"]}
    loop = data["prediction"]["loop"]
    passive = data["passive"]
    return Design(kit, netlists, core_devices(kit, core, port, quads),
                  {key: passive[key] for key in ("r1", "r2", "c1", "c2")},
                  data["prediction"]["network_noise"]["cp"], data["current"]["fold"], loop["fold_p"],
                  loop["fold_n"], loop["gate_p"], loop["gate_n"], data)


# Decks

def libraries(kit, corner):
    """Library lines of a deck: the transistors at the corner, and the capacitor library where it is apart.

    The SKY130 MIM models come with the transistor sections at typical, and
    loading the passive sections too would define the transistors twice.
    """
    lines = [f".lib {kit.library} {kit.section(corner.process)}"]
    for library, section in kit.passive_libraries(res=corner.res, cap=corner.cap):
        if Path(library) != Path(kit.library):
            lines.append(f".lib {library} {section}")
    return "\n".join(lines)


# Tie every node to VSS through 1 TOhm in the decks of the whole core.
# Without it the earlier SG13G2 design point at ss_cold found no operating
# point in the first op of a deck. It adds about 3 pA a node, far below the power-down
# limit.
SHUNT = "\n* Shunt of every node, for convergence\n.option rshunt=1e12\n"


def render(design, corner, title, about, circuit, analysis, options=""):
    kit = design.kit
    return TEMPLATE.read_text().format(
        title=title, about=about, libraries=libraries(kit, corner), options=options,
        temperature=f"{corner.temperature:g}", includes=design.includes(), vdd=f"{corner.vdd:.6g}",
        vcm=f"{corner.vdd / 2:.6g}", circuit=circuit, analysis=analysis, end_marker=ngspice.END_MARKER)


def states(vdd):
    """Operating points of the headroom bench: input common mode and the signal at each input."""
    middle = vdd / 2
    return {
        "middle": (middle, 0.0), "window": (middle - 0.45, 0.0), "low": (0.3, 0.0), "high": (vdd - 0.3, 0.0),
        "swing_up": (middle, INPUT_SWING), "swing_down": (middle, -INPUT_SWING),
    }


SMALL_SIGNAL = ("low", "window", "middle", "high")

# Nets of cfia_ol whose level each operating point reports
NODES = ("topp", "botp", "gpp", "gnp", "vcp", "vcn", "vabp", "vabn", "thr", "gfp", "cmc")


def _servo():
    return ("vservo servo_on 0 1\n"
            "bservo 0 cmc i = 1m*v(servo_on)*(v(cm) - (v(outp) + v(outn))/2)\n")


def closed_circuit(design, corner):
    """cfia_ol in a differential loop of two ideal 100 kOhm legs a side to a floating midpoint."""
    r1, r2 = design.passive["r1"], design.passive["r2"]
    return ("* Inputs, core and the bench's ideal divider\n"
            "vinp inp cm dc 0\nvinn inn cm dc 0\n"
            "xdut inp inn xfbp xfbn outp outn cmc ibias pd vdd 0 cfia_ol\n"
            f"r2_p outp xfbp {r2:.6g}\nr1_p xfbp fbm {r1:.6g}\nr2_n outn xfbn {r2:.6g}\nr1_n xfbn fbm {r1:.6g}\n\n"
            "* Common-mode servo, an ideal element of the bench only\n" + _servo() + _nodeset(design, corner))


def _nodeset(design, corner):
    """Start each operating point near the design point's nodes.

    Without it, the SG13G2 core at ss_cold settles in a state with CMC
    below VSS and the output stages at several times their quiescent current.
    """
    vdd, tt_vdd = corner.vdd, design.prediction["prediction"]["corner"]["vdd"]
    middle = vdd / 2
    nodes = {"outp": middle, "outn": middle, "xfbp": middle, "xfbn": middle}
    for side in ("p", "n"):
        nodes.update({f"xdut.top{side}": vdd - (tt_vdd - design.top), f"xdut.bot{side}": design.bottom,
                      f"xdut.gp{side}": vdd - (tt_vdd - design.gate_p), f"xdut.gn{side}": design.gate_n})
    return ".nodeset " + " ".join(f"v({node})={value:.4g}" for node, value in nodes.items()) + "\n"


def _vector(kit, device, quantity):
    return " + ".join(kit.op(device.instance, device.model, term) for term in kit.recipes[quantity])


def _device_lines(design, prefix):
    """Control lines that echo each device group's current and headroom."""
    kit = design.kit
    lines = []
    for device in design.devices:
        drain = "0" if device.drain == "0" else f"v({device.drain})"
        source = "0" if device.source == "0" else f"v({device.source})"
        vds = f"({drain} - {source})" if device.polarity == "n" else f"({source} - {drain})"
        name = f"{prefix}_{device.key}"
        lines += [f"let {name}_id = {device.units}*abs({_vector(kit, device, 'id')})",
                  f"let {name}_hr = {vds} - abs({_vector(kit, device, 'vdsat')})",
                  f'echo "sahel: {name}_id $&{name}_id"', f'echo "sahel: {name}_hr $&{name}_hr"']
    return lines


def op_run(design, corner):
    """Every operating point of the headroom bench at one corner, then power-down."""
    lines = []
    for state, (icm, signal) in states(corner.vdd).items():
        lines += [f"* {state}", f"alter vcm dc = {icm:.6g}", f"alter vinp dc = {signal:.6g}",
                  f"alter vinn dc = {-signal:.6g}", "op",
                  f"let {state}_supply = -i(vdd)", f"let {state}_outp = v(outp)", f"let {state}_outn = v(outn)",
                  f"let {state}_cmc = 1m*(v(cm) - (v(outp) + v(outn))/2)"]
        lines += [f'echo "sahel: {state}_{name} $&{state}_{name}"' for name in ("supply", "outp", "outn", "cmc")]
        lines += [f"let {state}_v_{node} = v({'cmc' if node == 'cmc' else 'xdut.' + node})" for node in NODES]
        lines += [f'echo "sahel: {state}_v_{node} $&{state}_v_{node}"' for node in NODES]
        lines += _device_lines(design, state)
    lines += ["* power-down, the servo off and the reference kept on IBIAS", f"alter vcm dc = {corner.vdd / 2:.6g}",
              "alter vinp dc = 0", "alter vinn dc = 0", "alter vservo dc = 0", f"alter vpd dc = {corner.vdd:.6g}",
              "op", "let powerdown = -i(vdd)", 'echo "sahel: powerdown $&powerdown"']
    text = render(design, corner, f"operating points at {corner.name}",
                  "The bench closes the differential loop with ideal 100 kOhm legs to a floating midpoint, so "
                  "0.4 V at each input puts each output 0.8 V from its common mode.", closed_circuit(design, corner),
                  "\n".join(lines), SHUNT)
    return ngspice.Run(f"op_{corner.name}", "core.spice", text, figures=op_figure_names(design),
                       meta={"corner": corner.name, "vdd": corner.vdd})


def op_figure_names(design):
    names = [f"{state}_{name}" for state in states(3.3) for name in ("supply", "outp", "outn", "cmc")]
    names += [f"{state}_v_{node}" for state in states(3.3) for node in NODES]
    names += [f"{state}_{device.key}_{what}" for state in states(3.3) for device in design.devices
              for what in ("id", "hr")]
    return tuple(names) + ("powerdown",)


def loop_run(design, corner, points=AC_POINTS):
    """Open-loop gain and loop gain through a differential voltage probe at the feedback pins.

    The probe sits between each feedback node of the bench's network and
    the core's feedback pin, so v(fbp)/v(xfbp) is the loop gain at a
    feedback factor of one half, with the network's capacitors and the
    port gates' capacitance of the design point on the nodes.
    """
    p = design.passive
    circuit = ("* Inputs and core\nvinp inp cm dc 0\nvinn inn cm dc 0\n"
               "xdut inp inn xfbp xfbn outp outn cmc ibias pd vdd 0 cfia_ol\n\n"
               "* Loop probes, driven in opposition\nvprobe_p xfbp fbp dc 0 ac 0.5\n"
               "vprobe_n xfbn fbn dc 0 ac 0.5 180\n\n* Feedback network of the design point\n")
    for side in ("p", "n"):
        circuit += (f"r2_{side} out{side} fb{side} {p['r2']:.6g}\nc2_{side} out{side} fb{side} {p['c2']:.6g}\n"
                    f"r1_{side} fb{side} fbm {p['r1']:.6g}\nc1_{side} fb{side} fbm {p['c1']:.6g}\n"
                    f"cgate_{side} fb{side} cm {design.gate_capacitance:.6g}\n")
    circuit += "\n* Common-mode servo, an ideal element of the bench only\n" + _servo() + _nodeset(design, corner)
    analysis = "\n".join([
        "op",
        f"ac dec {points} {AC_START:g} {AC_STOP:g}",
        "let probe = v(xfbp) - v(xfbn)",
        "let loop_gain = -(v(fbp) - v(fbn))/probe",
        "let open_loop = -(v(outp) - v(outn))/probe",
        "let loop_magnitude = mag(loop_gain)",
        "let loop_phase = 180/pi*cph(loop_gain)",
        "let open_phase = 180/pi*cph(open_loop)",
        "let dc_loop_gain = loop_magnitude[0]",
        "let open_loop_gain = mag(open_loop)[0]",
        "let feedback = mag((v(fbp) - v(fbn))/(v(outp) - v(outn)))[0]",
        "meas ac ugf when loop_magnitude=1 fall=1",
        "meas ac phase_at_ugf find loop_phase at=ugf",
        "meas ac second_pole when open_phase=-135 fall=1",
        "let phase_margin = 180 + phase_at_ugf",
        *[f'echo "sahel: {name} $&{name}"' for name in LOOP_FIGURES],
    ])
    text = render(design, corner, f"open-loop gain at {corner.name}", "A voltage probe at the feedback pins "
                  "breaks the differential loop for AC.", circuit, analysis, SHUNT)
    return ngspice.Run(f"loop_{corner.name}", "core.spice", text,
                       figures=LOOP_FIGURES, meta={"corner": corner.name})


def distortion_run(design, corner):
    """Open-loop distortion of both output stages at 1 MHz and 0.8 V on each output.

    cfia_out runs on its own with cfia_bias. An ideal sine on each output
    PMOS gate, in opposition between the sides, stands for the summing
    stage, with ideal sources of the branch current for the cascodes. A
    servo sets each output at VDD/2 in a first operating point, and the
    deck then holds each gate's DC level where the servo left it and turns
    the servo off. A servo frozen by a large capacitor instead made the
    SG13G2 transient take steps of femtoseconds. A common-mode servo into
    the NMOS gates stays on, standing for the core's common-mode loop.
    Without it the SG13G2 outputs drifted together towards VSS during the
    transient and clipped. It sees no differential signal. The class-AB stage's gain
    rises steeply towards full scale, so the deck bisects the drive, a
    transient a pass, and records the harmonics at the least drive found
    that gives 1.6 V peak between the outputs.
    """
    period = 1 / THD_FREQUENCY
    circuit = [
        "* Bias and output stages",
        "xbias ibias pb vcp vcn gfp gfn vabp vabn pd pdb vdd 0 cfia_bias",
        "xout gpp gnp gpn gnn topp topn botp botn outp outn vabp vabn pd pdb vdd 0 cfia_out",
        "",
        "* Folding nodes at their levels, and the cascodes as ideal sources of the branch current",
        f"vtop_p topp 0 dc {design.top:.6g}", f"vtop_n topn 0 dc {design.top:.6g}",
        f"vbottom_p botp 0 dc {design.bottom:.6g}", f"vbottom_n botn 0 dc {design.bottom:.6g}",
        f"itop_p vdd gpp dc {design.branch:.6g}", f"itop_n vdd gpn dc {design.branch:.6g}",
        f"ibottom_p gnp 0 dc {design.branch:.6g}", f"ibottom_n gnn 0 dc {design.branch:.6g}",
        "",
        "* Common-mode servo of 1 mA/V into both NMOS gates, an ideal element of the bench only",
        f"bcm_p 0 gnp i = {CM_SERVO:g}*((v(outp) + v(outn))/2 - v(cm))",
        f"bcm_n 0 gnn i = {CM_SERVO:g}*((v(outp) + v(outn))/2 - v(cm))",
        "",
        "* Drive of each PMOS gate on a servo of its DC level",
    ]
    for side, sign in (("p", 1), ("n", -1)):
        circuit += [
            f"vgate_{side} gate_{side} 0 dc {design.gate_p:.6g}",
            f"eservo_{side} s_{side} gate_{side} out{side} cm {SERVO_GAIN:g}",
            f"vsin_{side} gp{side} s_{side} dc 0 sin(0 {sign * 0.1:g} {THD_FREQUENCY:g})",
        ]
    # Stop one step short of whole periods, so that the DFT's samples are coherent
    start = THD_SETTLE * period
    stop = start + THD_PERIODS * period - THD_STEP

    # Bisect the drive; set variables outlive the plots that each pass makes
    target = 2 * OUTPUT_SWING
    low, high = THD_DRIVE

    def record(drive):
        lines = [f"alter @vsin_p[sin] = [ 0 {drive} {THD_FREQUENCY:g} ]",
                 f"alter @vsin_n[sin] = [ 0 -{drive} {THD_FREQUENCY:g} ]",
                 f"tran {THD_STEP:g} {stop:g} {start:g}",
                 "linearize v(outp) v(outn)",
                 "let difference = v(outp) - v(outn)",
                 f"let phase = 2*pi*{THD_FREQUENCY:g}*(time - time[0])"]
        return lines + [f"let h{order} = 2*sqrt(mean(difference*cos({order}*phase))^2 "
                        f"+ mean(difference*sin({order}*phase))^2)" for order in THD_ORDERS]

    # Hold each gate where the servo sets its output, then turn the servo off. Return to the constants
    # plot, where the bisection's vectors stay visible from every transient's plot.
    lines = ["op"]
    for side in ("p", "n"):
        lines += [f"let hold_{side} = v(s_{side})", f"alter @eservo_{side}[gain] = 0",
                  f"alter vgate_{side} dc = hold_{side}"]
    lines += ["setplot const"]

    lines += [f"set low = {low:g}", f"set high = {high:g}", f"repeat {THD_BISECTIONS}",
             "let middle = ($low + $high)/2", 'set drive = "$&middle"', *record("$drive"),
             f"if h1 > {target:g}", 'set high = "$&middle"', "else", 'set low = "$&middle"', "end", "end"]
    lines += record("$high")
    lines += ["let drive = $high"]
    lines += [f'echo "sahel: h{order} $&h{order}"' for order in THD_ORDERS]
    lines += ['echo "sahel: drive $&drive"']
    text = render(design, corner, f"output-stage distortion at {corner.name}",
                  "Only the bias and output cells run here.", "\n".join(circuit), "\n".join(lines))
    return ngspice.Run(f"distortion_{corner.name}", "core.spice", text,
                       figures=tuple(f"h{order}" for order in THD_ORDERS) + ("drive",), meta={"corner": corner.name})


# Figures

def _value(figures, name, where):
    if name not in figures:
        raise CoreError(f"{where}: the run reported no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise CoreError(f"{where}: {name} is {value}")
    return value


def op_figures(design, figures, where="op run"):
    """Per state the currents and headroom of each device group, the outputs, the servo current and the supply."""
    out = {}
    for state in states(3.3):
        entry = {name: _value(figures, f"{state}_{name}", where) for name in ("supply", "outp", "outn", "cmc")}
        entry["nodes"] = {node: _value(figures, f"{state}_v_{node}", where) for node in NODES}
        entry["devices"] = {device.key: (_value(figures, f"{state}_{device.key}_id", where),
                                         _value(figures, f"{state}_{device.key}_hr", where))
                            for device in design.devices}
        out[state] = entry
    out["powerdown"] = _value(figures, "powerdown", where)
    return out


def headroom_rows(op):
    """Each conducting device group's headroom in each state, the least first."""
    rows = []
    for state, entry in op.items():
        if state == "powerdown":
            continue
        for key, (current, headroom) in entry["devices"].items():
            if current >= CONDUCTING:
                rows.append((headroom, state, key, current))
    if not rows:
        raise CoreError("no device group conducts in any state")
    return sorted(rows)


# The cascodes of each side, whose branch current must hold over the common-mode range
CASCODES = ("fold_qpp", "fold_qpn", "fold_qnp", "fold_qnn")


def branch_spread(op):
    """Each cascode's branch current at each small-signal state against VDD/2, the worst relative change."""
    worst = None
    for key in CASCODES:
        middle = op["middle"]["devices"][key][0]
        if not middle > 0:
            raise CoreError(f"{key} carries no current at VDD/2")
        for state in SMALL_SIGNAL:
            change = op[state]["devices"][key][0] / middle - 1
            if worst is None or abs(change) > abs(worst[0]):
                worst = (change, state, key)
    return worst


def quiescent(op):
    """Each output device's current at VDD/2: pull-up and pull-down of each side."""
    devices = op["middle"]["devices"]
    return {f"{polarity}_{side}": devices[f"out_o{polarity}{side}"][0] for side in ("p", "n") for polarity in "pn"}


def thd(figures, where="distortion run"):
    """Odd-order THD of the difference of the outputs in %, and each harmonic against the fundamental."""
    first = _value(figures, "h1", where)
    if not first > 0:
        raise CoreError(f"{where}: no fundamental")
    if first < 0.98 * 2 * OUTPUT_SWING:
        raise CoreError(f"{where}: the outputs reach {first:.3f} V peak between them at the greatest drive, "
                        f"short of {2 * OUTPUT_SWING:g} V")
    ratios = {order: _value(figures, f"h{order}", where) / first for order in THD_ORDERS[1:]}
    return 100 * math.sqrt(sum(ratios[order] ** 2 for order in ratios if order % 2)), ratios


@dataclass(frozen=True)
class Row:
    figure: str
    corner: str
    value: float
    where: str = ""

    @property
    def met(self):
        return meets(self.figure, self.value)


def meets(figure, value):
    sense, bound = BOUNDS[figure]
    if not math.isfinite(value):
        return False
    return value <= bound if sense == "max" else value >= bound


def worst(figure, rows):
    """The worst row of a figure by its sense."""
    rows = [row for row in rows if row.figure == figure]
    if not rows:
        raise CoreError(f"no value of {figure} to judge")
    sense, _ = BOUNDS[figure]
    key = (lambda row: row.value) if sense == "max" else (lambda row: -row.value)
    return max(rows, key=key)


def op_rows(op, corner):
    """The bound rows of one corner's operating points."""
    least = headroom_rows(op)[0]
    change, state, key = branch_spread(op)
    return [
        Row("headroom", corner, least[0], f"{least[2]} at {least[1]}"),
        Row("branch", corner, abs(change), f"{key} at {state}"),
        Row("supply", corner, op["middle"]["supply"], "VDD/2"),
        Row("powerdown", corner, op["powerdown"], "PD asserted"),
    ]


def row_line(row):
    unit, scale = UNITS[row.figure]
    sense, bound = BOUNDS[row.figure]
    limit = f"{'at most' if sense == 'max' else 'at least'} {bound * scale:g} {unit}"
    return (f"{row.figure:10s} {row.corner:8s} {row.value * scale:10.4g} {unit:3s} {limit:20s} "
            f"{'pass' if row.met else 'MISSED'}  {row.where}")


# Predictions of the design point beside the benches

# Kinds of figure that a test holds to the sizing's prediction
KINDS = ("gain", "ugf", "second_pole", "quiescent", "distortion")
KIND_UNITS = {"gain": ("", 1.0), "ugf": ("MHz", 1e-6), "second_pole": ("MHz", 1e-6), "quiescent": ("uA", 1e6),
              "distortion": ("%", 1.0), "phase_margin": ("deg", 1.0)}


@dataclass(frozen=True)
class Comparison:
    """One ngspice figure beside the sizing's prediction of it."""

    kind: str
    corner: str
    measured: float
    predicted: float
    where: str

    @property
    def ratio(self):
        return self.measured / self.predicted


def predictions(design, corner):
    """The design point's figures at a corner that the benches measure, by name.

    The open-loop gain is the predicted DC loop gain over the feedback factor
    of the design point's network.
    """
    table = design.prediction["corner"].get(corner)
    if table is None:
        raise CoreError(f"the design point has no corner {corner}")
    feedback = design.passive["r1"] / (design.passive["r1"] + design.passive["r2"])
    out = {"open_loop_gain": table["dc_loop_gain"] / feedback, "ugf": table["ugf"],
           "second_pole": table["second_pole"], "phase_margin": table["pm_deg"]}
    for key in ("quiescent_p", "quiescent_n", "thd_1mhz_open_loop_pct"):
        if key not in table:
            raise CoreError(f"the design point has no {key} at {corner}; run `sahel size` again")
        out[key] = table[key]
    return out


def comparisons(design, results, ops, loops, distortions):
    """Each measured figure beside its prediction, by corner."""
    out = []
    for name in loops:
        measured = results[f"loop_{name}"].figures
        predicted = predictions(design, name)
        out += [Comparison("gain", name, _value(measured, "open_loop_gain", f"loop_{name}"),
                           predicted["open_loop_gain"], "differential, open loop"),
                Comparison("ugf", name, _value(measured, "ugf", f"loop_{name}"), predicted["ugf"],
                           "loop gain at a feedback factor of 0.5"),
                Comparison("second_pole", name, _value(measured, "second_pole", f"loop_{name}"),
                           predicted["second_pole"], "open-loop phase at -135 deg"),
                Comparison("phase_margin", name, _value(measured, "phase_margin", f"loop_{name}"),
                           predicted["phase_margin"], "differential loop")]
    for name in ops:
        op = op_figures(design, results[f"op_{name}"].figures, f"op_{name}")
        predicted = predictions(design, name)
        currents = quiescent(op)
        out += [Comparison("quiescent", name, currents[f"{polarity}_{side}"], predicted[f"quiescent_{polarity}"],
                           f"output {'PMOS' if polarity == 'p' else 'NMOS'} of OUT{side.upper()}")
                for side in ("p", "n") for polarity in "pn"]
    for name in distortions:
        total, _ = thd(results[f"distortion_{name}"].figures, f"distortion_{name}")
        out.append(Comparison("distortion", name, total, predictions(design, name)["thd_1mhz_open_loop_pct"],
                              "output stage, 1 MHz, 1.6 V peak between the outputs"))
    return out


def comparison_line(comparison):
    unit, scale = KIND_UNITS[comparison.kind]
    return (f"{comparison.kind:12s} {comparison.corner:8s} {comparison.measured * scale:10.4g} against "
            f"{comparison.predicted * scale:10.4g} {unit:4s} ratio {comparison.ratio:6.3f}  {comparison.where}")


def quiescent_spread(ops):
    """Each output device's least and greatest quiescent current over the corners, with their corners."""
    spread = {}
    for corner, op in ops.items():
        for key, current in quiescent(op).items():
            least, greatest = spread.get(key, ((math.inf, None), (-math.inf, None)))
            spread[key] = (min(least, (current, corner)), max(greatest, (current, corner)))
    if not spread:
        raise CoreError("no operating point to take the quiescent spread from")
    return spread


def judge(design, results, ops):
    """The bound rows of every corner's operating points, and the operating points by corner."""
    rows = []
    details = {}
    for name in ops:
        op = op_figures(design, results[f"op_{name}"].figures, f"op_{name}")
        rows += op_rows(op, name)
        details[name] = op
    return rows, details


# The bench as a whole

def plan(design, kit_corners, ops, loops, distortions):
    runs = [op_run(design, kit_corners[name]) for name in ops]
    runs += [loop_run(design, kit_corners[name]) for name in loops]
    runs += [distortion_run(design, kit_corners[name]) for name in distortions]
    return runs


def crossing_corners():
    return {name: Corner(name, process, vdd, temperature, None, None)
            for name, (process, vdd, temperature) in CROSSINGS.items()}


def run_command(kit_name, runs=None, workers=None, op_only=False, crossings=False, progress=print):
    """Run `sahel core`: every bench, a line a figure and corner, exit 1 on a missed bound."""
    design = load_design(kit_name)
    kit_corners = crossing_corners() if crossings else corners(design.kit.name)
    names = list(kit_corners) if crossings else list(CORNERS[design.kit.name])
    loops = distortions = () if op_only or crossings else names
    root = Path(runs or ROOT / "build" / "core" / (design.kit.name + ("_crossings" if crossings else "")))
    todo = plan(design, kit_corners, names, loops, distortions)
    progress(f"sahel core: {design.kit.name}, {len(todo)} runs in {relative(root)}")
    results = ngspice.run_all(design.kit, todo, root, workers,
                              lambda result, done, total: progress(
                                  f"sahel core: {result.run.name} ran in {result.seconds:.1f} s ({done} of {total})"))
    rows, details = judge(design, results, names)

    # Report each short device and the quiescent currents
    for name, op in details.items():
        for headroom, state, key, current in headroom_rows(op):
            if headroom < BOUNDS["headroom"][1]:
                progress(f"sahel core: {name} {state}: {key} has {headroom * 1e3:.1f} mV of headroom "
                         f"at {current * 1e6:.3g} uA")
        currents = ", ".join(f"{key} {value * 1e6:.2f} uA" for key, value in quiescent(op).items())
        progress(f"sahel core: {name} quiescent {currents}; CMC servo {op['middle']['cmc'] * 1e6:.2f} uA at VDD/2")
    for key, ((least, low), (greatest, high)) in quiescent_spread(details).items():
        progress(f"sahel core: quiescent {key} from {least * 1e6:.2f} uA at {low} to {greatest * 1e6:.2f} uA at {high}")

    # Set each prediction beside its figure
    if not crossings:
        progress("sahel core: measured against predicted")
        for comparison in comparisons(design, results, names, loops, distortions):
            progress(f"sahel core: {comparison_line(comparison)}")
        for name in distortions:
            _, ratios = thd(results[f"distortion_{name}"].figures)
            harmonics = ", ".join(f"HD{order} {ratio * 100:.3g} %" for order, ratio in ratios.items())
            progress(f"sahel core: {name} output-stage harmonics {harmonics}")

    # Judge the bounds
    for row in rows:
        progress(f"sahel core: {row_line(row)}")
    progress("sahel core: worst of each figure")
    missed = 0
    for figure in BOUNDS:
        row = worst(figure, rows)
        progress(f"sahel core: {row_line(row)}")
        missed += not row.met
    progress(f"sahel core: {len(BOUNDS) - missed} of {len(BOUNDS)} figures met")
    return 1 if missed else 0
