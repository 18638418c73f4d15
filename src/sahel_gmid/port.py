"""Port benches of the CFIA."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit as kits
from . import ngspice, point
from .design import ROOT, DesignError, relative
from .netlist import load_port
from .sizing import Corner, load_specification

TEMPLATE = ROOT / "benches" / "port" / "port.spice"

# Corners of the locked limits that the port benches run
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
MISMATCH_CORNERS = ("tt", "ss_cold", "ff_hot")
NOISE_CORNER = "ff_hot"
MATCH_CORNER = "tt"
REPORTED_CORNERS = ("tt", "ss_cold", "ff_hot")

# Crossings of the plan outside the locked corners: process, supply and temperature
CROSSINGS = {
    "ss_cold_3v6": ("ss", 3.6, -40.0), "ff_hot_3v0": ("ff", 3.0, 85.0), "tt_3v6": ("tt", 3.6, 27.0),
    **{f"{process}_{heat}_{supply}": (process, float(supply[0] + "." + supply[2]), temperature)
       for process in ("sf", "fs") for heat, temperature in (("cold", -40.0), ("hot", 85.0))
       for supply in ("3v0", "3v6")},
}

# Bounds of the port from the plan, by figure: (sense, bound)
BOUNDS = {
    "handover_slope": ("max", 0.05),
    "flatness": ("max", 1.1),
    "edge_gm": ("min", 0.5),
    "noise": ("max", 15e-9),
    "cmrr": ("min", 70.0),
    "pmos_match": ("max", 0.05),
    "current": ("max", 230e-6),
}

# Sweep the common mode 0.3 V inside each rail, the window VDD/2 +- 0.45 V
EDGE = 0.3
WINDOW = 0.45
SWEEP_STEP = 0.01

# Sweep the mismatch samples over the window at a coarser step, and take
# the offset slope as a secant over +- 50 mV
SAMPLES = 40
MISMATCH_STEP = 0.05
SECANT = 0.05

NOISE_FREQUENCY = 100e3

# The four devices of each quad and the ports they belong to
MEMBERS = ("a_in", "a_fb", "b_in", "b_fb")

# Generated cells that every port deck includes
CELLS = ("cfia_quad_n", "cfia_quad_p", "cfia_port", "cfia_threshold")


class PortError(DesignError):
    """A port bench that can't be built or read."""


@dataclass(frozen=True)
class Design:
    """What the port benches take from a design point and its netlists."""

    kit: object
    nmos: str
    pmos: str
    netlists: Path
    units_n: int
    units_p: int
    fold_p_below_vdd: float
    fold_n: float
    reference: float
    reference_units: int
    unit_w: float
    fingers: int
    tail_length: float

    def includes(self):
        return "\n".join(f".include {(self.netlists / f'{cell}.spice').resolve()}" for cell in CELLS)


def corners(kit_name):
    """The corners of the kit's locked limits, by name."""
    found, _ = load_specification(ROOT / "signoff" / f"cfia_{kit_name}.limits.toml")
    return {corner.name: corner for corner in found}


def read_design(kit_name, design_path, netlists, cells, error):
    """The kit, the design point's path and data, and the netlist folder that holds every cell, or error."""
    kit = kits.load(kit_name)
    path = Path(design_path or ROOT / "design" / f"cfia_{kit.name}.toml")
    data = point.load(path)
    if data.get("kit") != kit.name:
        raise error(f"{relative(path)} is a design point of kit {data.get('kit')}, not {kit.name}")
    netlists = Path(netlists or ROOT / "netlist" / kit.name)
    for cell in cells:
        if not (netlists / f"{cell}.spice").is_file():
            raise error(f"no netlist {relative(netlists / cell)}.spice; run `sahel netlist --kit {kit.name}`")
    return kit, path, data, netlists


def load_design(kit_name, design_path=None, netlists=None):
    kit, path, data, netlists = read_design(kit_name, design_path, netlists, CELLS, PortError)
    port = load_port(path)
    loop = data["prediction"]["loop"]
    vdd = data["prediction"]["corner"]["vdd"]
    return Design(kit, port["nmos"], port["pmos"], netlists, data["quad_n"]["units"], data["quad_p"]["units"],
                  vdd - loop["fold_p"], loop["fold_n"], data["current"]["reference"],
                  data["port"]["reference_units"], port["unit_w"], port["fingers"], port["tail_length"])


# Decks

def ports_circuit(design, corner, prefix, gates, threshold=True):
    """Both ports, their steering cells, the threshold and the bench's bias, with node names under prefix.

    gates maps INP, FBP, INN and FBN to bench nodes. Without the threshold
    cell, THR is held at VDD, which hands the whole tail to the PMOS pairs.
    """
    p = prefix
    lines = [f"* Sample {p.rstrip('_')}" if p else "* Ports", f"i{p}ref {p}pb 0 {design.reference:.9g}"]
    size = _size(design)
    for unit in range(1, design.reference_units + 1):
        lines.append(f"x{p}ref_{unit} {p}pb {p}pb vddb vddb {design.pmos} {size}")
    g = " ".join(gates[name] for name in ("INP", "FBP", "INN", "FBN"))
    drains_n = " ".join(f"{p}dn_{member}" for member in MEMBERS)
    drains_p = " ".join(f"{p}dp_{member}" for member in MEMBERS)
    lines.append(f"x{p}qn {g} {drains_n} {p}a_tail_n {p}b_tail_n 0 cfia_quad_n")
    lines.append(f"x{p}qp {g} {drains_p} {p}a_tail_p {p}b_tail_p vdd cfia_quad_p")
    for side, into in (("a", gates["INP"]), ("b", gates["INN"])):
        lines.append(f"x{p}port_{side} {into} {p}{side}_tail_n {p}{side}_tail_p {p}{side}_gn {p}{side}_gp "
                     f"{p}thr {p}pb pd pdb vdd 0 cfia_port")
    if threshold:
        lines.append(f"x{p}threshold {p}thr {p}pb pd vdd 0 cfia_threshold")
    else:
        lines.append(f"v{p}threshold {p}thr 0 dc {corner.vdd:.6g}")
    for member in MEMBERS:
        lines.append(f"v{p}dn_{member} {p}dn_{member} 0 dc {corner.vdd - design.fold_p_below_vdd:.6g}")
        lines.append(f"v{p}dp_{member} {p}dp_{member} 0 dc {design.fold_n:.6g}")
    return "\n".join(lines) + "\n"


def _size(design):
    kit = design.kit
    return f"w={kit.size(design.unit_w)} l={kit.size(design.tail_length)} {kit.fingers_parameter}={design.fingers}"


def gm_vectors(design, prefix):
    """Op vectors of the first unit's gm of each quad member, NMOS then PMOS."""
    kit = design.kit
    vectors = []
    for device, quad in ((design.nmos, "qn"), (design.pmos, "qp")):
        vectors += [kit.op(f"x{prefix}{quad}.x{member}_1", device, "gm") for member in MEMBERS]
    return vectors


def current_vectors(prefix):
    return [f"i(v{prefix}d{polarity}_{member})" for polarity in ("n", "p") for member in MEMBERS]


def render(design, corner, title, about, circuit, analysis, sources="", mismatch=False):
    kit = design.kit
    return TEMPLATE.read_text().format(
        title=title, about=about, reference_ua=f"{design.reference * 1e6:g}", library=kit.library,
        section=kit.section(corner.process, mismatch=mismatch), temperature=f"{corner.temperature:g}",
        includes=design.includes(), vdd=f"{corner.vdd:.6g}", vcm=f"{corner.vdd / 2:.6g}", sources=sources,
        circuit=circuit, analysis=analysis, end_marker=ngspice.END_MARKER)


def sweep_points(start, stop, step):
    return int(round((stop - start) / step)) + 1


def sweep_run(design, corner):
    """The gm sweep of both ports over the common-mode range, with the threshold and the supply current."""
    gates = {name: "cm" for name in ("INP", "FBP", "INN", "FBN")}
    saves = ["v(thr)", "i(vdd)"] + current_vectors("") + gm_vectors(design, "")
    start, stop = EDGE, corner.vdd - EDGE
    analysis = (f"save {' '.join(saves)}\n"
                f"dc vcm {start:.6g} {stop:.6g} {SWEEP_STEP:g}\n"
                "set wr_singlescale\nset wr_vecnames\n"
                f"wrdata sweep.txt {' '.join(saves)}")
    text = render(design, corner, f"gm sweep at {corner.name}", "The four gates move together.",
                  ports_circuit(design, corner, "", gates), analysis)
    table = ngspice.Table("sweep.txt", ("v-sweep",) + tuple(saves), sweep_points(start, stop, SWEEP_STEP))
    return ngspice.Run(f"sweep_{corner.name}", "port.spice", text, tables=(table,),
                       meta={"corner": corner.name, "vdd": corner.vdd})


def match_run(design, corner):
    """Both ports at VDD/2 with THR held at VDD, so that the PMOS pairs carry the whole tail."""
    gates = {name: "cm" for name in ("INP", "FBP", "INN", "FBN")}
    circuit = ports_circuit(design, corner, "", gates, threshold=False)
    vectors = gm_vectors(design, "")[4:]
    lines = ["op"] + [f"let gm_p_{member} = {design.units_p}*abs({vector})" for member, vector in zip(MEMBERS, vectors)]
    lines += [f'echo "sahel: gm_p_{member} $&gm_p_{member}"' for member in MEMBERS]
    text = render(design, corner, f"PMOS pairs at the full tail at {corner.name}",
                  "THR is held at VDD, which hands the whole tail to the PMOS pairs.", circuit, "\n".join(lines))
    return ngspice.Run(f"match_{corner.name}", "port.spice", text, figures=tuple(f"gm_p_{m}" for m in MEMBERS))


def noise_run(design, corner):
    """Input-referred noise of both ports at VDD/2, from INP to the summed drain currents."""
    gates = {"INP": "inp", "FBP": "cm", "INN": "cm", "FBN": "cm"}
    sources = "vinp inp cm dc 0 ac 1"
    sense = [f"i(vdn_{m})" for m in MEMBERS] + [f"i(vdp_{m})" for m in MEMBERS]

    # Sum the drain currents as the folded cascode does: each pair's input less its feedback side,
    # port A less port B, the PMOS pairs with the opposite sign
    total = (f"({sense[0]} - {sense[1]}) - ({sense[2]} - {sense[3]}) "
             f"- ({sense[4]} - {sense[5]}) + ({sense[6]} - {sense[7]})")
    circuit = ports_circuit(design, corner, "", gates) + f"bout out 0 v = {total}\n"
    analysis = (f"noise v(out) vinp lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}\n"
                "setplot noise1\nlet density = inoise_spectrum\n"
                'echo "sahel: density $&density"')
    text = render(design, corner, f"input noise at {corner.name}", "INP carries the AC source, the other gates "
                  "sit at VDD/2, and a noiseless source sums the drain currents as the folded cascode does.",
                  circuit, analysis, sources)
    return ngspice.Run(f"noise_{corner.name}", "port.spice", text, figures=("density",))


def mismatch_run(design, corner, samples=1, seed=1, name=None):
    """Both ports with the kit's mismatch models, each sample an instance of its own.

    The bench runs one sample a deck, each with its own seed. With this
    kit's mismatch models, ngspice's set-up time grows faster than the
    number of instances, so several samples in one deck run slower than
    the same samples one a deck.
    """
    gates = {name: "cm" for name in ("INP", "FBP", "INN", "FBN")}
    parts, saves = [], []
    for sample in range(1, samples + 1):
        prefix = f"s{sample}_"
        parts.append(ports_circuit(design, corner, prefix, gates))
        saves += current_vectors(prefix) + gm_vectors(design, prefix)
    start, stop = EDGE, corner.vdd - EDGE
    analysis = (f"save {' '.join(saves)}\n"
                f"dc vcm {start:.6g} {stop:.6g} {MISMATCH_STEP:g}\n"
                "set wr_singlescale\nset wr_vecnames\n"
                f"wrdata mismatch.txt {' '.join(saves)}")
    text = render(design, corner, f"mismatch samples at {corner.name}",
                  f"Each of the {samples} samples is a whole copy with the kit's mismatch models, so the models "
                  "load once.", "\n".join(parts), analysis, mismatch=True)
    table = ngspice.Table("mismatch.txt", ("v-sweep",) + tuple(saves),
                          sweep_points(start, stop, MISMATCH_STEP))
    return ngspice.Run(name or f"mismatch_{corner.name}_seed{seed}", "port.spice", text, tables=(table,), seed=seed,
                       meta={"corner": corner.name, "vdd": corner.vdd, "samples": samples, "seed": seed})


def mismatch_runs(design, corner, samples=SAMPLES):
    """The mismatch samples of a corner, one deck a sample with seeds 1 to samples."""
    return [mismatch_run(design, corner, 1, seed) for seed in range(1, samples + 1)]


# Figures

def port_curves(table, units_n, units_p):
    """Per port, the NMOS and PMOS pair gm and the drain currents along the sweep.

    Each quad member is units copies of its first unit, which sits at the
    same bias, so its gm is units times the unit's.
    """
    vcm = table[:, 0]
    columns = table.shape[1]
    if columns < 17:
        raise PortError(f"a port table of {columns} columns, not 17")
    currents = np.abs(table[:, -16:-8])
    gm = np.abs(table[:, -8:])
    curves = {}
    for index, port in enumerate(("a", "b")):
        inner, feedback = 2 * index, 2 * index + 1
        curves[port] = {
            "gm_n": units_n * (gm[:, inner] + gm[:, feedback]) / 2,
            "gm_p": units_p * (gm[:, 4 + inner] + gm[:, 4 + feedback]) / 2,
            "unbalance_n": currents[:, inner] - currents[:, feedback],
            "unbalance_p": currents[:, 4 + inner] - currents[:, 4 + feedback],
            "current_n": currents[:, inner] + currents[:, feedback],
            "current_p": currents[:, 4 + inner] + currents[:, 4 + feedback],
        }
    return vcm, curves


def _at(vcm, values, where):
    index = int(np.argmin(np.abs(vcm - where)))
    if abs(vcm[index] - where) > 1e-6:
        raise PortError(f"the sweep has no point at {where:g} V")
    return values[index]


def sweep_figures(table, vdd, units_n, units_p):
    """fN, its slope, the flatness of Gm_A + Gm_B and the gm at the edges, from one gm sweep."""
    vcm, curves = port_curves(table, units_n, units_p)
    middle = vdd / 2
    if vcm[0] > middle - WINDOW + 1e-9 or vcm[-1] < middle + WINDOW - 1e-9:
        raise PortError(f"the sweep from {vcm[0]:g} V to {vcm[-1]:g} V does not cover VDD/2 +- {WINDOW:g} V")
    gm = {port: curve["gm_n"] + curve["gm_p"] for port, curve in curves.items()}
    fraction = curves["a"]["gm_n"] / gm["a"]
    slope = np.gradient(fraction, vcm)

    # Move port A up and port B down by the same swing
    swing = vcm[(vcm >= middle - WINDOW - 1e-9) & (vcm <= middle + WINDOW + 1e-9)] - middle
    total = np.interp(middle + swing, vcm, gm["a"]) + np.interp(middle - swing, vcm, gm["b"])
    edges = [_at(vcm, gm[port], where) / _at(vcm, gm[port], middle)
             for port in gm for where in (EDGE, vdd - EDGE)]
    return {
        "fraction": float(_at(vcm, fraction, middle)),
        "handover_slope": float(abs(_at(vcm, slope, middle))),
        "flatness": float(total.max() / total.min()),
        "edge_gm": float(min(edges)),
        "gm_middle": float(_at(vcm, gm["a"], middle)),
        "gm_n_middle": float(_at(vcm, curves["a"]["gm_n"], middle)),
    }


def sweep_current(table, vdd):
    """Current of both ports at VDD/2 and at the low edge: the supply less the bias, plus the NMOS drains.

    The NMOS tails flow through the drain sources, which stand for the folding sources from VDD.
    """
    vcm = table[:, 0]
    supply = np.abs(table[:, 2])
    drains = np.abs(table[:, 3:7]).sum(axis=1)
    total = supply + drains
    return float(_at(vcm, total, vdd / 2)), float(_at(vcm, total, EDGE))


def threshold(table, vdd):
    return float(_at(table[:, 0], table[:, 1], vdd / 2))


def sample_offsets(vcm, curves):
    """The input offset of port A less port B along the sweep, each port its pairs' gm-weighted offset.

    An NMOS pair balances when V(in) - V(fb) is -(I_in - I_fb)/gm, a PMOS
    pair at +(I_in - I_fb)/gm, and the folded cascode adds both pairs.
    """
    offsets = {}
    for port, curve in curves.items():
        offsets[port] = (curve["unbalance_p"] - curve["unbalance_n"]) / (curve["gm_n"] + curve["gm_p"])
    return offsets["a"] - offsets["b"]


def cmrr_db(slope):
    return 20 * math.log10(1 / slope) if slope > 0 else math.inf


def secant(vcm, values, where, half=SECANT):
    low, high = _at(vcm, values, where - half), _at(vcm, values, where + half)
    return (high - low) / (2 * half)


def mismatch_figures(table, vdd, units_n, units_p, samples):
    """Offset at VDD/2 and the CMRR that its slope gives, for each sample."""
    columns = 16
    if table.shape[1] != 1 + columns * samples:
        raise PortError(f"a mismatch table of {table.shape[1]} columns, not {1 + columns * samples}")
    vcm = table[:, 0]
    figures = []
    for sample in range(samples):
        part = np.column_stack([vcm, table[:, 1 + columns * sample: 1 + columns * (sample + 1)]])
        _, curves = port_curves(part, units_n, units_p)
        offset = sample_offsets(vcm, curves)
        slope = abs(secant(vcm, offset, vdd / 2))
        window = [abs(secant(vcm, offset, vdd / 2 + step))
                  for step in np.arange(-WINDOW, WINDOW + 1e-9, MISMATCH_STEP)]
        figures.append({"offset": float(_at(vcm, offset, vdd / 2)), "slope": float(slope),
                        "cmrr": cmrr_db(slope), "cmrr_window": cmrr_db(max(window))})
    return figures


# Bounds

def meets(figure, value):
    sense, bound = BOUNDS[figure]
    if not math.isfinite(value) and not (sense == "min" and value == math.inf):
        return False
    return value <= bound if sense == "max" else value >= bound


def worst(figure, values):
    """The worst of several values of a figure, by its sense."""
    if not values:
        raise PortError(f"no value of {figure} to judge")
    sense, _ = BOUNDS[figure]
    return max(values) if sense == "max" else min(values)


# The bench as a whole

@dataclass(frozen=True)
class Row:
    figure: str
    corner: str
    value: float

    @property
    def met(self):
        return meets(self.figure, self.value)


UNITS = {"handover_slope": ("1/V", 1.0), "flatness": ("", 1.0), "edge_gm": ("", 1.0),
         "noise": ("nV/rtHz", 1e9), "cmrr": ("dB", 1.0), "pmos_match": ("", 1.0), "current": ("uA", 1e6)}


def plan(design, kit_corners, sweeps=CORNERS, mismatches=MISMATCH_CORNERS, noises=(NOISE_CORNER,),
         match=MATCH_CORNER, samples=SAMPLES):
    """Every run of the port bench."""
    runs = [run for name in mismatches for run in mismatch_runs(design, kit_corners[name], samples)]
    runs += [sweep_run(design, kit_corners[name]) for name in sweeps]
    runs += [noise_run(design, kit_corners[name]) for name in noises]
    if match:
        if match not in sweeps:
            raise PortError(f"the PMOS match at {match} needs the gm sweep at {match}")
        runs.append(match_run(design, kit_corners[match]))
    return runs


def judge(design, kit_corners, results):
    """The rows of the bench, the worst of each figure over the runs that give it.

    Beside the rows, a dict of what each run reported, for the report.
    """
    supply = max(corner.vdd for corner in kit_corners.values())
    rows, details, samples = [], {}, {}
    for name, result in results.items():
        kind, corner = name.split("_", 1)
        if kind == "mismatch":
            corner = result.run.meta["corner"]
        vdd = kit_corners[corner].vdd
        if kind == "sweep":
            table = result.tables["sweep.txt"]
            figures = sweep_figures(table, vdd, design.units_n, design.units_p)
            middle, edge = sweep_current(table, vdd)
            figures.update(threshold=threshold(table, vdd), current=middle, current_edge=edge)
            details[name] = figures
            rows += [Row(figure, corner, figures[figure]) for figure in ("handover_slope", "flatness", "edge_gm")]
            if abs(vdd - supply) < 1e-9:
                rows.append(Row("current", corner, middle))
        elif kind == "noise":
            details[name] = {"noise": result.figures["density"]}
            rows.append(Row("noise", corner, result.figures["density"]))
        elif kind == "mismatch":
            figures = mismatch_figures(result.tables["mismatch.txt"], vdd, design.units_n, design.units_p,
                                       result.run.meta["samples"])
            details[name] = figures
            samples.setdefault(corner, []).extend(figures)
        elif kind == "match":
            nmos = details.get(f"sweep_{corner}") or sweep_figures(
                results[f"sweep_{corner}"].tables["sweep.txt"], vdd, design.units_n, design.units_p)
            pmos = (result.figures["gm_p_a_in"] + result.figures["gm_p_a_fb"]) / 2
            details[name] = {"gm_p": pmos, "gm_n": nmos["gm_n_middle"]}
            rows.append(Row("pmos_match", corner, abs(pmos / nmos["gm_n_middle"] - 1)))
        else:
            raise PortError(f"no figures for a run named {name}")
    for corner, figures in samples.items():
        rows.append(Row("cmrr", corner, min(sample["cmrr"] for sample in figures)))
    return rows, details


def worst_rows(rows):
    """The worst row of each figure over its corners."""
    figures = sorted({row.figure for row in rows}, key=list(BOUNDS).index)
    out = []
    for figure in figures:
        candidates = [row for row in rows if row.figure == figure]
        value = worst(figure, [row.value for row in candidates])
        out.append(next(row for row in candidates if row.value == value))
    return out


def row_line(row):
    unit, scale = UNITS[row.figure]
    sense, bound = BOUNDS[row.figure]
    text = f"{row.value * scale:.4g}".rjust(10)
    limit = f"{'at most' if sense == 'max' else 'at least'} {bound * scale:g} {unit}".rstrip()
    return f"{row.figure:16s} {row.corner:8s} {text} {unit:8s} {limit:22s} {'pass' if row.met else 'MISSED'}"


def crossing_corners():
    return {name: Corner(name, process, vdd, temperature, None, None)
            for name, (process, vdd, temperature) in CROSSINGS.items()}


def run_command(kit_name, runs=None, workers=None, samples=SAMPLES, bound=True, crossings=False, progress=print):
    """Run `sahel port`: every bench, a line a figure and corner, exit 1 on a missed bound when bound.

    With crossings, the whole bench runs at each crossing of the plan instead of the locked corners.
    """
    design = load_design(kit_name)
    kit_corners = crossing_corners() if crossings else corners(design.kit.name)
    root = Path(runs or ROOT / "build" / "port" / (design.kit.name + ("_crossings" if crossings else "")))
    if crossings:
        sweeps = mismatches = noises = tuple(kit_corners)
        match = None
    elif bound:
        sweeps, mismatches, noises, match = CORNERS, MISMATCH_CORNERS, (NOISE_CORNER,), MATCH_CORNER
    else:
        sweeps = mismatches = noises = REPORTED_CORNERS
        match = MATCH_CORNER
    todo = plan(design, kit_corners, sweeps, mismatches, noises, match, samples)
    progress(f"sahel port: {design.kit.name}, {len(todo)} runs in {relative(root)}")
    results = ngspice.run_all(design.kit, todo, root, workers,
                              lambda result, done, total: progress(
                                  f"sahel port: {result.run.name} ran in {result.seconds:.1f} s ({done} of {total})"))
    rows, _ = judge(design, kit_corners, results)
    for row in rows:
        progress(f"sahel port: {row_line(row)}")
    progress("sahel port: worst of each figure")
    missed = 0
    for row in worst_rows(rows):
        progress(f"sahel port: {row_line(row)}")
        missed += not row.met
    verdict = "bound" if bound else "reported, not bound"
    progress(f"sahel port: {len(worst_rows(rows)) - missed} of {len(worst_rows(rows))} figures met, {verdict}")
    return 1 if bound and missed else 0
