"""Hand sizing of the CFIA port devices."""

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

BENCH_DIR = Path(__file__).resolve().parent
REPO_ROOT = BENCH_DIR.parents[1]

# Import the package from this checkout, since the study also runs outside the venv
sys.path.insert(0, str(REPO_ROOT / "src"))
from sahel_gmid import kit as kits  # noqa: E402
from sahel_gmid import ngspice  # noqa: E402
from sahel_gmid.check import model_value  # noqa: E402
from sahel_gmid.design import DesignError, read_toml  # noqa: E402

BUILD = REPO_ROOT / "build" / "hand_sizing"

# The full study runs on SKY130 only, with the kit's native NMOS beside its port devices
STUDY_KIT = "sky130"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
NATIVE = "sky130_fd_pr__nfet_05v0_nvt"

CORNERS = {
    "tt27": ("tt", 27.0, 3.3),
    "ff85": ("ff", 85.0, 3.6),
    "ss_cold": ("ss", -40.0, 3.0),
}

REFERENCE_SIZE = (40.0, 1.0)
NMOS_SIZES = [(128.0, 2.0), (64.0, 4.0), (96.0, 2.5), (44.0, 6.0)]

# Add larger NMOS sizes, because every listed one misses the one-pair case at ff and 85 C
NMOS_ADDED_SIZES = [(320.0, 2.0), (448.0, 1.5), (384.0, 2.0), (512.0, 2.0)]
PMOS_SIZES = [(64.0, 2.0), (128.0, 2.0), (48.0, 4.0), (96.0, 2.0)]
ARRAY_UNITS = 4
UNIT_FINGERS = (2, 4)
CURRENTS = (25e-6, 50e-6)
STUDY_VDS = 1.0
# Hold the ports to their share of the noise row with both pairs on, since the
# noise row is measured at VDD/2. The one-pair figures are reported alongside.
PORT_BUDGET = 15e-9

TAIL_CURRENT = 50e-6
NMOS_TAIL = (20.0, 2.0)
PMOS_TAIL = (40.0, 2.0)
PMOS_DRAIN = 0.8
NMOS_DRAIN_BELOW_VDD = 0.8
VCM_MARGIN = 0.3
VCM_STEP = 0.01
STEERING_WINDOW = 0.45

# Mismatch samples of the two ports at ss_cold, with seeds 1 to 40
MISMATCH_CORNER = "ss_cold"
MISMATCH_SAMPLES = 40
MISMATCH_STEP = 0.05
SECANT_HALF_WIDTH = 0.05
CMRR_ROW = 70.0

OP_KEYS = ("id", "vgs", "vth", "vdsat", "gm", "gds", "cgg", "vn1k", "vn10k", "vn100k")

# Port devices at the sizes of the SKY130 arrays, on either kit
ARRAY_POINT = REPO_ROOT / "design" / "cfia_sky130.toml"
ARRAY_CORNERS = ("tt27", "ss_cold", "ff85")


def template(deck):
    return (BENCH_DIR / deck).read_text()


def fmt(value):
    return f"{value:g}"


def polarity(kit, device):
    return "n" if device == NATIVE else kit.device(device).polarity


def device_kind(kit, device):
    if device == NATIVE:
        return "native"
    return {"n": "nmos", "p": "pmos"}[polarity(kit, device)]


def size_text(kit, width, length, fingers):
    return f"w={kit.size(width)} l={kit.size(length)} {kit.fingers_parameter}={fingers}"


def instance_sum(kit, instances, device, quantity):
    return " + ".join(f"({model_value(kit, name, device, quantity)})" for name in instances)


def port_devices(kit):
    """The kit's NMOS and PMOS port devices, the one device of each polarity in its description."""
    found = {side: [device.name for device in kit.devices.values() if device.polarity == side]
             for side in ("n", "p")}
    for side, names in found.items():
        if len(names) != 1:
            raise DesignError(f"kit {kit.name}: {len(names)} devices of polarity {side} in {kit.path}, "
                              "where the study takes one")
    return found["n"][0], found["p"][0]


# Device bench

def dut_lines(kit, device, width, length, units, fingers):
    names = ["xdut"] if units == 1 else [f"xdut{index}" for index in range(units)]
    lines = [f"{name} drain gate 0 0 {device} {size_text(kit, width / units, length, fingers)}" for name in names]
    return lines, names


def point_key(quantity, current):
    return f"{quantity}_{fmt(current)}"


def device_run(kit, name, device, width, length, corner, units=1, fingers=1):
    section, temperature, _ = CORNERS[corner]
    lines, names = dut_lines(kit, device, width, length, units, fingers)
    sign = 1.0 if polarity(kit, device) == "n" else -1.0
    text = template("device_point.spice").format(
        library=kit.library,
        section=kit.section(section),
        temperature=fmt(temperature),
        vds=fmt(sign * STUDY_VDS),
        dut="\n".join(lines),
        vg_start=fmt(-sign * 1.0),
        vg_stop=fmt(sign * 3.0),
        vg_step=fmt(sign * 0.002),
        targets=" ".join(fmt(current) for current in CURRENTS),
        current_sign=fmt(-sign),
        gate_sign=fmt(sign),
        gm=instance_sum(kit, names, device, "gm"),
        gds=instance_sum(kit, names, device, "gds"),
        cgg=instance_sum(kit, names, device, "cgg"),
        vth=model_value(kit, names[0], device, "vth"),
        vdsat=model_value(kit, names[0], device, "vdsat"),
        end_marker=ngspice.END_MARKER,
    )
    figures = tuple(point_key(key, current) for current in CURRENTS for key in OP_KEYS)
    meta = dict(kind=device_kind(kit, device), device=device, w=width, l=length, corner=corner,
                units=units, fingers=fingers)
    return ngspice.Run(name, "device_point.spice", text, figures, meta=meta)


# Unit split bench

def split_run(kit, name, device, sizes, gate_voltages, corner="tt27"):
    section, temperature, _ = CORNERS[corner]
    sign = 1.0 if polarity(kit, device) == "n" else -1.0
    circuits, prints, expected, variants = [], [], [], {}
    for index, ((width, length), vgs) in enumerate(zip(sizes, gate_voltages)):
        circuits.append(f"vg{index} g{index} 0 {fmt(sign * vgs)}")
        forms = [("whole_nf1", 1, 1)]
        for fingers in UNIT_FINGERS:
            forms.append((f"whole_nf{ARRAY_UNITS * fingers}", 1, ARRAY_UNITS * fingers))
            forms.append((f"units_nf{fingers}", ARRAY_UNITS, fingers))
        for label, units, fingers in forms:
            node = f"d{index}_{label}"
            circuits.append(f"vd{index}_{label} {node} 0 {fmt(sign * STUDY_VDS)}")
            for unit in range(units):
                circuits.append(f"x{index}_{label}_{unit} {node} g{index} 0 0 {device} "
                                f"{size_text(kit, width / units, length, fingers)}")
            key = f"{index}_{label}"
            prints.append(f"let i_{key} = abs(i(vd{index}_{label}))")
            prints.append(f'echo "sahel: id_{key} $&i_{key}"')
            expected.append(f"id_{key}")
            variants[key] = (width, length, label)
        circuits.append("")
    text = template("unit_split.spice").format(
        library=kit.library, section=kit.section(section), temperature=fmt(temperature),
        circuits="\n".join(circuits), prints="\n".join(prints), end_marker=ngspice.END_MARKER)
    meta = dict(kind=device_kind(kit, device), device=device, variants=variants, corner=corner)
    return ngspice.Run(name, "unit_split.spice", text, tuple(expected), meta=meta)


# Pair sweep bench

PAIR_DEVICES = {
    "xna": NMOS, "xnb": NMOS, "xnt": NMOS,
    "xpa": PMOS, "xpb": PMOS, "xpt": PMOS,
    "xva": NATIVE, "xvb": NATIVE, "xvt": NMOS,
}
PAIR_QUANTITIES = ("id", "gm", "vds", "vdsat")


def pair_columns():
    return [(device, quantity) for device in PAIR_DEVICES for quantity in PAIR_QUANTITIES]


def pair_run(kit, name, corner, nmos_size, pmos_size, native_size):
    section, temperature, vdd = CORNERS[corner]
    start, stop = VCM_MARGIN, vdd - VCM_MARGIN
    rows = int(round((stop - start) / VCM_STEP)) + 1
    saves = " ".join(kit.op(device, PAIR_DEVICES[device], quantity) for device, quantity in pair_columns())
    text = template("pair_sweep.spice").format(
        library=kit.library, section=kit.section(section), temperature=fmt(temperature),
        vdd=fmt(vdd), vcm_mid=fmt(vdd / 2),
        n_drain=fmt(vdd - NMOS_DRAIN_BELOW_VDD), p_drain=fmt(PMOS_DRAIN),
        nmos=NMOS, pmos=PMOS, native=NATIVE,
        n_size=size_text(kit, *nmos_size), p_size=size_text(kit, *pmos_size),
        v_size=size_text(kit, *native_size), nt_size=size_text(kit, *NMOS_TAIL, 1),
        pt_size=size_text(kit, *PMOS_TAIL, 1),
        tail_current=fmt(TAIL_CURRENT), saves=saves, table="pair_sweep.txt",
        vcm_start=fmt(start), vcm_stop=fmt(stop), vcm_step=fmt(VCM_STEP), end_marker=ngspice.END_MARKER)
    table = ngspice.Table("pair_sweep.txt", ("v-sweep",) + tuple(saves.split()), rows)
    return ngspice.Run(name, "pair_sweep.spice", text, tables=(table,), meta=dict(corner=corner, vdd=vdd))


def cmrr_db(offset_slope):
    """CMRR from the slope of the input offset against common mode"""
    return 20 * math.log10(1 / offset_slope) if offset_slope > 0 else float("inf")


# Port mismatch bench

PORT_DEVICES = ("a_in", "a_fb", "b_in", "b_fb")


def port_mismatch_run(kit, seed, nmos_size, pmos_size, corner=MISMATCH_CORNER):
    """Both ports at one seed, each device as its layout's units"""
    section, temperature, vdd = CORNERS[corner]
    n_w, n_l, n_units, n_nf = nmos_size
    p_w, p_l, p_units, p_nf = pmos_size
    lines, gm_saves = [], []
    drains = {"n": fmt(vdd - NMOS_DRAIN_BELOW_VDD), "p": fmt(PMOS_DRAIN)}
    for port in ("a", "b"):
        lines += [f"* Port {port.upper()} tails",
                  f"xnt_{port} ntail_{port} nbias_{port} 0 0 {NMOS} {size_text(kit, *NMOS_TAIL, 1)}",
                  f"xnr_{port} nbias_{port} nbias_{port} 0 0 {NMOS} {size_text(kit, *NMOS_TAIL, 1)}",
                  f"inr_{port} vdd nbias_{port} {fmt(TAIL_CURRENT)}",
                  f"xpt_{port} ptail_{port} pbias_{port} vdd vdd {PMOS} {size_text(kit, *PMOS_TAIL, 1)}",
                  f"xpr_{port} pbias_{port} pbias_{port} vdd vdd {PMOS} {size_text(kit, *PMOS_TAIL, 1)}",
                  f"ipr_{port} pbias_{port} 0 {fmt(TAIL_CURRENT)}", ""]
    for device in PORT_DEVICES:
        port = device[0]
        for kind, model, width, length, units, fingers in (
                ("n", NMOS, n_w, n_l, n_units, n_nf), ("p", PMOS, p_w, p_l, p_units, p_nf)):
            drain = f"d{kind}_{device}"
            tail = f"{kind}tail_{port}"
            body = "0" if kind == "n" else "vdd"
            lines.append(f"vd{kind}_{device} {drain} 0 {drains[kind]}")
            for unit in range(units):
                instance = f"x{kind}_{device}_{unit}"
                lines.append(f"{instance} {drain} cm {tail} {body} {model} "
                             f"{size_text(kit, width / units, length, fingers)}")
                gm_saves.append(kit.op(instance, model, "gm"))
        lines.append("")
    currents = [f"i(vd{kind}_{device})" for device in PORT_DEVICES for kind in ("n", "p")]
    saves = currents + gm_saves
    start, stop = VCM_MARGIN, vdd - VCM_MARGIN
    rows = int(round((stop - start) / MISMATCH_STEP)) + 1
    text = template("port_mismatch.spice").format(
        seed=seed, library=kit.library, section=kit.section(section, mismatch=True),
        temperature=fmt(temperature), vdd=fmt(vdd), vcm_mid=fmt(vdd / 2), circuit="\n".join(lines),
        saves=" ".join(saves), vcm_start=fmt(start), vcm_stop=fmt(stop), vcm_step=fmt(MISMATCH_STEP),
        table="port_mismatch.txt", end_marker=ngspice.END_MARKER)
    table = ngspice.Table("port_mismatch.txt", ("v-sweep",) + tuple(saves), rows)
    meta = dict(seed=seed, corner=corner, vdd=vdd, units=(n_units, p_units))
    return ngspice.Run(f"mismatch_{corner}_seed{seed}", "port_mismatch.spice", text, tables=(table,),
                       seed=seed, meta=meta)


def port_offsets(table, units):
    """Offset of each port against VCM from its pair currents and gm.

    A pair of NMOS drain currents I_in and I_fb balances when V(in) - V(fb)
    is -(I_in - I_fb) / gm, a PMOS pair when it is +(|I_in| - |I_fb|) / gm.
    The folded branches add both pairs, so the port offset is their
    gm-weighted mean.
    """
    n_units, p_units = units
    currents = {}
    column = 1
    for device in PORT_DEVICES:
        for kind in ("n", "p"):
            currents[(kind, device)] = np.abs(table[:, column])
            column += 1
    gm = {}
    for device in PORT_DEVICES:
        for kind, units_of in (("n", n_units), ("p", p_units)):
            gm[(kind, device)] = np.abs(table[:, column:column + units_of]).sum(axis=1)
            column += units_of
    offsets = {}
    for port in ("a", "b"):
        inner, feedback = f"{port}_in", f"{port}_fb"
        gm_n = (gm[("n", inner)] + gm[("n", feedback)]) / 2
        gm_p = (gm[("p", inner)] + gm[("p", feedback)]) / 2
        unbalance_n = currents[("n", inner)] - currents[("n", feedback)]
        unbalance_p = currents[("p", inner)] - currents[("p", feedback)]
        offsets[port] = (unbalance_p - unbalance_n) / (gm_n + gm_p)
    return offsets


def mismatch_figures(table, vdd, units):
    """Offset and the CMRR that the NMOS to PMOS handover leaves, for one sample"""
    vcm = table[:, 0]
    offsets = port_offsets(table, units)
    offset = offsets["a"] - offsets["b"]
    middle = vdd / 2
    steps = int(round(SECANT_HALF_WIDTH / MISMATCH_STEP))

    def secant(index):
        return (offset[index + steps] - offset[index - steps]) / (vcm[index + steps] - vcm[index - steps])

    centre = int(np.argmin(np.abs(vcm - middle)))
    inside = [index for index in range(steps, vcm.size - steps)
              if abs(vcm[index] - middle) <= STEERING_WINDOW + 1e-9]
    slopes = [abs(secant(index)) for index in inside]
    worst = int(np.argmax(slopes))
    slope_middle = abs(secant(centre))
    return dict(offset_middle=offset[centre], slope_middle=slope_middle,
                slope_window=slopes[worst], worst_vcm=vcm[inside[worst]],
                cmrr_middle=cmrr_db(slope_middle), cmrr_window=cmrr_db(slopes[worst]))


# Study 1 figures

def run_name(kit, device, width, length, corner, units=1, fingers=1):
    name = f"device_{device_kind(kit, device)}_w{fmt(width)}_l{fmt(length)}_{corner}"
    if units > 1:
        name += f"_units{units}_nf{fingers}"
    return name.replace(".", "p")


def point(figures, current):
    return {key: figures[point_key(key, current)] for key in OP_KEYS}


def port_noise(nmos, pmos):
    """Both-port noise for the two cases of the budget"""
    only_n = 2.0 * nmos[CURRENTS[1]]["vn100k"]
    only_p = 2.0 * pmos[CURRENTS[1]]["vn100k"]
    gm_n, vn_n = nmos[CURRENTS[0]]["gm"], nmos[CURRENTS[0]]["vn100k"]
    gm_p, vn_p = pmos[CURRENTS[0]]["gm"], pmos[CURRENTS[0]]["vn100k"]
    both = 2.0 * math.hypot(gm_n * vn_n, gm_p * vn_p) / (gm_n + gm_p)
    return only_n, only_p, both


def choose_sizes(devices):
    best = None
    for n_size in NMOS_SIZES + NMOS_ADDED_SIZES:
        for p_size in PMOS_SIZES:
            nmos = devices[(NMOS, n_size, "ff85")]
            pmos = devices[(PMOS, p_size, "ff85")]
            only_n, only_p, both = port_noise(nmos, pmos)
            area = n_size[0] * n_size[1] + p_size[0] * p_size[1]
            meets = both <= PORT_BUDGET
            score = (not meets, area if meets else both, both)
            if best is None or score < best[0]:
                best = (score, n_size, p_size, (only_n, only_p, both), meets)
    return best[1:]


def choose_fingers(split_figures, variants, size):
    errors = {}
    whole = None
    for key, (width, length, label) in variants.items():
        if (width, length) == size and label == "whole_nf1":
            whole = split_figures[f"id_{key}"]
    for fingers in UNIT_FINGERS:
        for key, (width, length, label) in variants.items():
            if (width, length) == size and label == f"units_nf{fingers}":
                errors[fingers] = split_figures[f"id_{key}"] / whole - 1.0
    passing = [fingers for fingers in UNIT_FINGERS if abs(errors[fingers]) <= 0.01]
    pool = passing or list(UNIT_FINGERS)
    return min(pool, key=lambda fingers: abs(errors[fingers])), errors


# Study 2 figures

def pair_figures(table, vdd, offset_sigma):
    columns = {column: index + 1 for index, column in enumerate(pair_columns())}
    vcm = table[:, 0]

    def column(device, quantity):
        return np.abs(table[:, columns[(device, quantity)]])

    gm_n = column("xna", "gm") + column("xnb", "gm")
    gm_p = column("xpa", "gm") + column("xpb", "gm")
    gm_v = column("xva", "gm") + column("xvb", "gm")
    total = gm_n + gm_p
    fraction = np.divide(gm_n, total, out=np.zeros_like(total), where=total > 0)
    slope = np.gradient(fraction, vcm)
    middle = vdd / 2
    at_middle = int(np.argmin(np.abs(vcm - middle)))
    window = np.abs(vcm - middle) <= STEERING_WINDOW + 1e-9

    def onset_rising(gm):
        above = np.nonzero(gm > 0.1 * gm.max())[0]
        return vcm[above[0]]

    def onset_falling(gm):
        above = np.nonzero(gm > 0.1 * gm.max())[0]
        return vcm[above[-1]]

    def last_saturated(device, rising):
        margin = column(device, "vds") - column(device, "vdsat")
        good = np.nonzero(margin > 0)[0]
        if good.size == 0:
            return float("nan")
        return vcm[good[0]] if rising else vcm[good[-1]]

    def window_edge(gm, rising):
        share = np.nonzero(gm > 0.9 * gm.max())[0]
        return vcm[share[0]] if rising else vcm[share[-1]]

    slope_middle = abs(slope[at_middle])
    slope_window = np.abs(slope[window]).max()
    worst_vcm = vcm[window][np.argmax(np.abs(slope[window]))]
    figures = dict(
        vcm=vcm, gm_n=gm_n, gm_p=gm_p, gm_v=gm_v, fraction=fraction,
        n_on=onset_rising(gm_n), p_on=onset_falling(gm_p), v_on=onset_rising(gm_v),
        n_full=window_edge(gm_n, True), p_full=window_edge(gm_p, False),
        n_tail_sat=last_saturated("xnt", True), p_tail_sat=last_saturated("xpt", False),
        v_tail_sat=last_saturated("xvt", True),
        n_pair_sat=last_saturated("xna", False), p_pair_sat=last_saturated("xpa", True),
        v_pair_sat=last_saturated("xva", False),
        fraction_middle=fraction[at_middle], slope_middle=slope_middle,
        slope_window=slope_window, worst_vcm=worst_vcm,
        gm_n_middle=gm_n[at_middle], gm_p_middle=gm_p[at_middle],
        gm_v_middle=gm_v[at_middle],
        gm_v_window=(gm_v[window].min(), gm_v[window].max()),
        n_vgs=vcm[at_middle] - column("xnt", "vds")[at_middle],
        p_vgs=vdd - column("xpt", "vds")[at_middle] - vcm[at_middle],
        v_vgs=vcm[at_middle] - column("xvt", "vds")[at_middle],
        n_tail_vdsat=column("xnt", "vdsat")[at_middle],
        p_tail_vdsat=column("xpt", "vdsat")[at_middle],
        sum_ratio=total[window].max() / total[window].min(),
    )
    for label, value in (("cmrr_middle", slope_middle), ("cmrr_window", slope_window)):
        figures[label] = cmrr_db(value * offset_sigma)
    return figures


# Report

def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


DEVICE_HEADER = ["run", "device", "W/L (um)", "form", "corner", "ID (uA)", "VGS (V)",
                 "VDSAT (V)", "gm (uS)", "gm/ID (1/V)", "gds (nS)", "CGG (fF)",
                 "vn 1 kHz (nV/rtHz)", "vn 100 kHz (nV/rtHz)"]


def device_rows(results, names):
    rows = []
    for name in names:
        result = results[name]
        meta = result.run.meta
        kind = {"nmos": "nfet", "pmos": "pfet", "native": "native"}[meta["kind"]]
        form = "whole, nf=1" if meta["units"] == 1 else f"{meta['units']} units, nf={meta['fingers']}"
        for current in CURRENTS:
            op = point(result.figures, current)
            rows.append([
                name, kind, f"{fmt(meta['w'])}/{fmt(meta['l'])}", form, meta["corner"],
                f"{op['id'] * 1e6:.1f}", f"{op['vgs']:.3f}", f"{op['vdsat']:.3f}",
                f"{op['gm'] * 1e6:.0f}", f"{op['gm'] / op['id']:.1f}",
                f"{op['gds'] * 1e9:.0f}", f"{op['cgg'] * 1e15:.0f}",
                f"{op['vn1k'] * 1e9:.0f}", f"{op['vn100k'] * 1e9:.2f}"])
    return rows


def noise_rows(devices, n_sizes, p_sizes, corner="ff85"):
    rows = []
    for n_size in n_sizes:
        for p_size in p_sizes:
            only_n, only_p, both = port_noise(devices[(NMOS, n_size, corner)],
                                              devices[(PMOS, p_size, corner)])
            worst = max(only_n, only_p, both)
            rows.append([f"{fmt(n_size[0])}/{fmt(n_size[1])}",
                         f"{fmt(p_size[0])}/{fmt(p_size[1])}",
                         fmt(n_size[0] * n_size[1] + p_size[0] * p_size[1]),
                         f"{only_n * 1e9:.2f}", f"{only_p * 1e9:.2f}", f"{both * 1e9:.2f}",
                         f"{worst * 1e9:.2f}", "yes" if both <= PORT_BUDGET else "no"])
    return rows


NOISE_HEADER = ["NMOS W/L", "PMOS W/L", "gate area N + P (um2)", "NMOS pairs only",
                "PMOS pairs only", "both pairs, 25 uA a device", "worst", "both pairs meet 15"]


def split_rows(results, names):
    rows = []
    for name in names:
        result = results[name]
        variants = result.run.meta["variants"]
        wholes = {}
        for key, (width, length, label) in variants.items():
            if label == "whole_nf1":
                wholes[(width, length)] = result.figures[f"id_{key}"]
        for key, (width, length, label) in variants.items():
            if label == "whole_nf1":
                continue
            current = result.figures[f"id_{key}"]
            error = current / wholes[(width, length)] - 1.0
            shape, fingers = label.split("_nf")
            form = (f"{ARRAY_UNITS} units of {fmt(width / ARRAY_UNITS)}, nf={fingers}" if shape == "units"
                    else f"whole, nf={fingers}")
            rows.append([name, f"{fmt(width)}/{fmt(length)}", form,
                         f"{current * 1e6:.2f}", f"{error * 100:+.2f}",
                         "yes" if abs(error) <= 0.01 else "no"])
    return rows


def handover_rows(sweeps):
    rows = []
    for name, (vdd, figures) in sweeps.items():
        rows.append([name, fmt(vdd), f"{figures['n_on']:.2f}", f"{figures['n_full']:.2f}",
                     f"{figures['p_on']:.2f}", f"{figures['p_full']:.2f}",
                     f"{figures['fraction_middle']:.2f}", f"{figures['slope_middle']:.2f}",
                     f"{figures['slope_window']:.2f} at {figures['worst_vcm']:.2f}",
                     f"{figures['cmrr_middle']:.0f}", f"{figures['cmrr_window']:.0f}",
                     f"{figures['sum_ratio']:.2f}"])
    return rows


HANDOVER_HEADER = ["run", "VDD (V)", "NMOS on above (V)", "NMOS 90 % above (V)",
                   "PMOS on below (V)", "PMOS 90 % below (V)", "fN at VDD/2",
                   "dfN/dVCM at VDD/2 (1/V)", "max dfN/dVCM in VDD/2 +- 0.45 V (1/V)",
                   "CMRR at VDD/2 (dB)", "CMRR worst in window (dB)",
                   "gmN + gmP max/min in window"]


def headroom_rows(sweeps):
    rows = []
    for name, (vdd, figures) in sweeps.items():
        rows.append([name, f"{figures['n_vgs']:.3f}", f"{figures['n_tail_vdsat']:.3f}",
                     f"{figures['n_tail_sat']:.2f}", f"{figures['n_pair_sat']:.2f}",
                     f"{figures['p_vgs']:.3f}", f"{figures['p_tail_vdsat']:.3f}",
                     f"{figures['p_tail_sat']:.2f}", f"{figures['p_pair_sat']:.2f}"])
    return rows


HEADROOM_HEADER = ["run", "NMOS VGS at VDD/2 (V)", "NMOS tail VDSAT (V)",
                   "NMOS tail saturated above (V)", "NMOS pair saturated below (V)",
                   "PMOS VSG at VDD/2 (V)", "PMOS tail VDSAT (V)",
                   "PMOS tail saturated below (V)", "PMOS pair saturated above (V)"]


def native_rows(sweeps):
    rows = []
    for name, (vdd, figures) in sweeps.items():
        low, high = figures["gm_v_window"]
        rows.append([name, f"{figures['v_on']:.2f}", f"{figures['v_vgs']:.3f}",
                     f"{figures['v_tail_sat']:.2f}", f"{figures['v_pair_sat']:.2f}",
                     f"{figures['gm_v_middle'] * 1e6:.0f}", f"{high / low:.3f}"])
    return rows


NATIVE_HEADER = ["run", "native pair on above (V)", "native VGS at VDD/2 (V)",
                 "tail saturated above (V)", "native pair saturated below (V)",
                 "pair gm at VDD/2 (uS)", "pair gm max/min in window"]


def mismatch_lines(sample_figures, pair, handover_sigma):
    seeds = sorted(sample_figures)
    figures = [sample_figures[seed] for seed in seeds]
    offsets = np.array([figure["offset_middle"] for figure in figures])
    slopes = np.array([figure["slope_middle"] for figure in figures])
    worst_middle = min(seeds, key=lambda seed: sample_figures[seed]["cmrr_middle"])
    worst_window = min(seeds, key=lambda seed: sample_figures[seed]["cmrr_window"])
    estimate = pair["slope_middle"] * handover_sigma
    rms_slope = math.sqrt(np.mean(slopes ** 2))
    passing = sum(figure["cmrr_middle"] >= CMRR_ROW for figure in figures)
    lines = [f"Seeds {seeds[0]} to {seeds[-1]}, one run folder each. The offset is "
             "V(INP) - V(FBP) less V(INN) - V(FBN) at which both ports balance. Each CMRR "
             f"takes a secant of the offset over +- {fmt(SECANT_HALF_WIDTH)} V of common "
             "mode and leaves out every other cause.", ""]
    rows = [[f"{seed}", f"{sample_figures[seed]['offset_middle'] * 1e3:.3f}",
             f"{sample_figures[seed]['slope_middle'] * 1e3:.3f}",
             f"{sample_figures[seed]['cmrr_middle']:.1f}",
             f"{sample_figures[seed]['cmrr_window']:.1f} at {sample_figures[seed]['worst_vcm']:.2f}"]
            for seed in seeds]
    lines += table_lines(["seed", "offset at VDD/2 (mV)", "offset slope at VDD/2 (mV/V)",
                          "CMRR at VDD/2 (dB)", "worst CMRR in VDD/2 +- 0.45 V (dB at V)"], rows)
    lines += ["", "| figure | value |", "|---|---|",
              f"| offset sigma at VDD/2 (mV) | {offsets.std(ddof=1) * 1e3:.3f} |",
              f"| rms offset slope at VDD/2 (mV/V) | {rms_slope * 1e3:.3f} |",
              f"| the same from the Pelgrom estimate, dfN/dVCM x {handover_sigma * 1e3:.2f} mV "
              f"(mV/V) | {estimate * 1e3:.3f} |",
              f"| worst CMRR at VDD/2 (dB), seed {worst_middle} | "
              f"{sample_figures[worst_middle]['cmrr_middle']:.1f} |",
              f"| worst CMRR in the window (dB), seed {worst_window} | "
              f"{sample_figures[worst_window]['cmrr_window']:.1f} |",
              f"| samples at or above {fmt(CMRR_ROW)} dB at VDD/2 | {passing} of {len(seeds)} |", ""]
    return lines


def trace_rows(sweeps):
    rows = []
    for vcm in np.arange(0.3, 3.3001, 0.1):
        row = [f"{vcm:.1f}"]
        for _, figures in sweeps.values():
            index = np.nonzero(np.abs(figures["vcm"] - vcm) < 1e-6)[0]
            if index.size:
                i = index[0]
                row.append(f"{figures['gm_n'][i] * 1e6:.0f} / {figures['gm_p'][i] * 1e6:.0f}"
                           f" / {figures['fraction'][i]:.2f} / {figures['gm_v'][i] * 1e6:.0f}")
            else:
                row.append("")
        rows.append(row)
    return rows


# Port devices at the array sizes

def array_sizes(path=ARRAY_POINT):
    """W and L in um, units and fingers a unit of the SKY130 port arrays, by polarity."""
    data = read_toml(path)
    sizes = {}
    for side in ("n", "p"):
        table = data.get(f"quad_{side}")
        if not isinstance(table, dict):
            raise DesignError(f"{path}: missing table [quad_{side}]")
        values = []
        for key in ("w", "l", "units", "fingers"):
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise DesignError(f"{path}: '{key}' in [quad_{side}] must be a positive number, not {value!r}")
            if key in ("units", "fingers") and not float(value).is_integer():
                raise DesignError(f"{path}: '{key}' in [quad_{side}] must be a whole number, not {value!r}")
            values.append(value)
        width, length, units, fingers = values
        sizes[side] = (float(width), float(length), int(units), int(fingers))
    return sizes


def array_runs(kit, sizes):
    """The device bench of the kit's two port devices at the array sizes, at each array corner."""
    runs = []
    for device, side in zip(port_devices(kit), ("n", "p")):
        width, length, units, fingers = sizes[side]
        for corner in ARRAY_CORNERS:
            name = run_name(kit, device, width, length, corner, units, fingers)
            runs.append(device_run(kit, name, device, width, length, corner, units, fingers))
    return runs


ARRAY_HEADER = ["run", "device", "corner", "gm/ID at 25 uA (1/V)", "gm/ID at 50 uA (1/V)", "VTH at 50 uA (V)",
                "VGS at 25 uA (V)", "VGS at 50 uA (V)", "vn 100 kHz at 25 uA (nV/rtHz)",
                "vn 100 kHz at 50 uA (nV/rtHz)"]


def array_rows(results):
    rows = []
    for name, result in results.items():
        meta = result.run.meta
        section, temperature, vdd = CORNERS[meta["corner"]]
        low, high = (point(result.figures, current) for current in CURRENTS)
        rows.append([name, meta["device"], f"{section}, {fmt(temperature)} C, {fmt(vdd)} V",
                     f"{low['gm'] / low['id']:.2f}", f"{high['gm'] / high['id']:.2f}", f"{high['vth']:.3f}",
                     f"{low['vgs']:.3f}", f"{high['vgs']:.3f}",
                     f"{low['vn100k'] * 1e9:.2f}", f"{high['vn100k'] * 1e9:.2f}"])
    return rows


def arrays_study(kit, run_root, workers, command):
    """Run the device bench on the kit's port devices at the SKY130 array sizes and return the report."""
    sizes = array_sizes()
    runs = array_runs(kit, sizes)
    print(f"arrays: {len(runs)} device runs on {kit.name}", flush=True)
    started = time.monotonic()
    results = ngspice.run_all(kit, runs, run_root, workers, progress)
    elapsed = time.monotonic() - started

    width, length, units, fingers = sizes["n"]
    unit = f"{units} units of {fmt(width / units)} um with {kit.fingers_parameter}={fingers}"
    if sizes["p"] != sizes["n"]:
        p_width, _, p_units, p_fingers = sizes["p"]
        unit += (f" for the NMOS and {p_units} units of {fmt(p_width / p_units)} um with "
                 f"{kit.fingers_parameter}={p_fingers} for the PMOS")
    lines = [f"# Port devices of {kit.name} at the SKY130 array sizes", "",
             f"Made by `{command}`. Each run name is its folder under {run_root}.", "",
             f"Each device is drawn as the SKY130 port arrays are, W/L = {fmt(width)}/{fmt(length)} as {unit}, "
             f"in the device bench (deck device_point.spice) at VDS = {fmt(STUDY_VDS)} V with source and body "
             "at ground. The PMOS rows give VSG and the magnitude of VTH. The noise is referred to the gate. "
             "The corner's supply voltage does not enter the bench.", ""]
    lines += table_lines(ARRAY_HEADER, array_rows(results)) + [""]
    workers_used = ngspice.workers_for(workers, len(runs))
    lines += [f"Wall time {elapsed:.0f} s with {workers_used} workers and {len(results)} ngspice runs.", ""]
    return "\n".join(lines)


# Full study

def progress(result, done, total):
    print(f"[{done:2d}/{total}] {result.run.name} done in {result.seconds:.1f} s", flush=True)


def full_study(kit, run_root, workers, command):
    """Run the four stages of the SKY130 study and return the report."""
    if kit.name != STUDY_KIT:
        raise DesignError(f"the full study runs on {STUDY_KIT} only, not {kit.name}; "
                          "--arrays runs the port devices on any kit")
    for device in (NMOS, PMOS):
        kit.device(device)
    started = time.monotonic()
    stages = []
    nmos_sizes = NMOS_SIZES + NMOS_ADDED_SIZES

    def run_stage(label, deck, runs):
        stage_started = time.monotonic()
        results = ngspice.run_all(kit, runs, run_root, workers, progress)
        stages.append((label, deck, len(runs), time.monotonic() - stage_started))
        return results

    # Run the reference point and the candidates
    print("stage 1: reference and candidate devices", flush=True)
    device_runs = []
    for device in (NMOS, PMOS):
        width, length = REFERENCE_SIZE
        device_runs.append(device_run(kit, run_name(kit, device, width, length, "tt27"),
                                      device, width, length, "tt27"))
    for device, sizes in ((NMOS, nmos_sizes), (PMOS, PMOS_SIZES)):
        for width, length in sizes:
            for corner in ("tt27", "ff85"):
                device_runs.append(device_run(kit, run_name(kit, device, width, length, corner),
                                              device, width, length, corner))
    results = run_stage("1", "device_point.spice", device_runs)
    devices = {}
    for result in results.values():
        meta = result.run.meta
        devices[(meta["device"], (meta["w"], meta["l"]), meta["corner"])] = {
            current: point(result.figures, current) for current in CURRENTS}

    # Check the unit split at the 50 uA gate voltage
    print("stage 2: unit split check", flush=True)
    split_runs = []
    for device, sizes, kind in ((NMOS, nmos_sizes, "nmos"), (PMOS, PMOS_SIZES, "pmos")):
        gates = [devices[(device, size, "tt27")][CURRENTS[1]]["vgs"] for size in sizes]
        split_runs.append(split_run(kit, f"split_{kind}_tt27", device, sizes, gates))
    results.update(run_stage("2", "unit_split.spice", split_runs))

    # Pick the sizes and fingers
    n_size, p_size, noise, meets = choose_sizes(devices)
    n_split, p_split = results["split_nmos_tt27"], results["split_pmos_tt27"]
    n_fingers, _ = choose_fingers(n_split.figures, n_split.run.meta["variants"], n_size)
    p_fingers, _ = choose_fingers(p_split.figures, p_split.run.meta["variants"], p_size)
    print(f"chosen NMOS {fmt(n_size[0])}/{fmt(n_size[1])} as {ARRAY_UNITS} units of nf={n_fingers}, "
          f"PMOS {fmt(p_size[0])}/{fmt(p_size[1])} as {ARRAY_UNITS} units of nf={p_fingers}", flush=True)

    # Run the array form, the native device and the pair sweeps
    print("stage 3: array form, native device and pair sweeps", flush=True)
    native_size = (n_size[0], max(n_size[1], 0.9))
    array_names = {}
    final_runs = []
    for device, size, fingers in ((NMOS, n_size, n_fingers), (PMOS, p_size, p_fingers)):
        for corner in ("tt27", "ff85"):
            name = run_name(kit, device, *size, corner, ARRAY_UNITS, fingers)
            array_names[(device, corner)] = name
            final_runs.append(device_run(kit, name, device, *size, corner, ARRAY_UNITS, fingers))
    native_names = [run_name(kit, NATIVE, *native_size, corner, ARRAY_UNITS, n_fingers) for corner in CORNERS]
    for name, corner in zip(native_names, CORNERS):
        final_runs.append(device_run(kit, name, NATIVE, *native_size, corner, ARRAY_UNITS, n_fingers))
    for corner in CORNERS:
        final_runs.append(pair_run(kit, f"pair_{corner}", corner,
                                   (*n_size, ARRAY_UNITS * n_fingers), (*p_size, ARRAY_UNITS * p_fingers),
                                   (*native_size, ARRAY_UNITS * n_fingers)))
    results.update(run_stage("3", "device_point.spice, pair_sweep.spice", final_runs))
    arrays = {}
    for (device, corner), name in array_names.items():
        size = n_size if device == NMOS else p_size
        arrays[(device, size, corner)] = {current: point(results[name].figures, current) for current in CURRENTS}
    array_noise = port_noise(arrays[(NMOS, n_size, "ff85")], arrays[(PMOS, p_size, "ff85")])

    # Read the mismatch coefficients
    areas = {NMOS: n_size[0] * n_size[1], PMOS: p_size[0] * p_size[1],
             NATIVE: native_size[0] * native_size[1]}
    coefficients = {device: kit.vt_coefficient(device) for device in (NMOS, PMOS, NATIVE)}
    sigmas = {device: math.sqrt(2) * value / math.sqrt(areas[device])
              for device, (_, value) in coefficients.items()}

    # Refer the NMOS less PMOS offset of both ports to the input
    handover_sigma = math.sqrt(2) * math.hypot(sigmas[NMOS], sigmas[PMOS])

    # Sample the kit mismatch of both ports
    print(f"stage 4: {MISMATCH_SAMPLES} mismatch samples of both ports at {MISMATCH_CORNER}", flush=True)
    mismatch_runs = [port_mismatch_run(kit, seed, (*n_size, ARRAY_UNITS, n_fingers),
                                       (*p_size, ARRAY_UNITS, p_fingers))
                     for seed in range(1, MISMATCH_SAMPLES + 1)]
    samples = run_stage("4", "port_mismatch.spice", mismatch_runs)
    sample_figures = {}
    for result in samples.values():
        meta = result.run.meta
        sample_figures[meta["seed"]] = mismatch_figures(result.tables["port_mismatch.txt"], meta["vdd"],
                                                        meta["units"])
    results.update(samples)

    sweeps = {}
    for corner in CORNERS:
        result = results[f"pair_{corner}"]
        sweeps[result.run.name] = (result.run.meta["vdd"],
                                   pair_figures(result.tables["pair_sweep.txt"], result.run.meta["vdd"],
                                                handover_sigma))

    # Write the report
    lines = ["# Hand sizing results", "",
             f"Made by `{command}`. Each run name is its folder under {run_root}.", ""]

    lines += ["## Reference point, deck device_point.spice, W/L = 40/1, tt, 27 C", ""]
    reference = [run_name(kit, device, *REFERENCE_SIZE, "tt27") for device in (NMOS, PMOS)]
    lines += table_lines(DEVICE_HEADER, device_rows(results, reference)) + [""]

    lines += ["## Candidates, deck device_point.spice, VDS = 1.0 V", ""]
    candidates = [run_name(kit, device, *size, corner)
                  for device, sizes in ((NMOS, NMOS_SIZES), (PMOS, PMOS_SIZES))
                  for size in sizes for corner in ("tt27", "ff85")]
    lines += table_lines(DEVICE_HEADER, device_rows(results, candidates)) + [""]

    lines += ["## Added NMOS sizes, deck device_point.spice, VDS = 1.0 V", ""]
    added = [run_name(kit, NMOS, *size, corner) for size in NMOS_ADDED_SIZES for corner in ("tt27", "ff85")]
    lines += table_lines(DEVICE_HEADER, device_rows(results, added)) + [""]

    lines += ["## Port noise at 100 kHz, ff, 85 C, both ports (nV/rtHz)", ""]
    lines += table_lines(NOISE_HEADER, noise_rows(devices, nmos_sizes, PMOS_SIZES)) + [""]

    lines += ["## Unit split, deck unit_split.spice, tt, 27 C, VGS for 50 uA whole", ""]
    lines += table_lines(["run", "W/L (um)", "form", "ID (uA)", "against whole, nf=1 (%)",
                          "within 1 %"], split_rows(results, [n_split.run.name, p_split.run.name])) + [""]

    verdict = "meets" if meets else "misses"
    lines += ["## Recommended sizes", "",
              f"NMOS {fmt(n_size[0])}/{fmt(n_size[1])} as {ARRAY_UNITS} units of "
              f"{fmt(n_size[0] / ARRAY_UNITS)}/{fmt(n_size[1])} with nf={n_fingers}, and PMOS "
              f"{fmt(p_size[0])}/{fmt(p_size[1])} as {ARRAY_UNITS} units of "
              f"{fmt(p_size[0] / ARRAY_UNITS)}/{fmt(p_size[1])} with nf={p_fingers}. "
              f"Whole devices give {noise[2] * 1e9:.2f} nV/rtHz with both pairs on at ff "
              f"and 85 C, which {verdict} 15 nV/rtHz, and {noise[0] * 1e9:.2f} nV/rtHz with "
              f"the NMOS pairs alone. The array form gives "
              f"{array_noise[0] * 1e9:.2f} (NMOS pairs only), {array_noise[1] * 1e9:.2f} "
              f"(PMOS pairs only) and {array_noise[2] * 1e9:.2f} nV/rtHz (both pairs).", ""]
    lines += table_lines(DEVICE_HEADER, device_rows(results, list(array_names.values()))) + [""]

    lines += ["## Native NMOS at the NMOS size, deck device_point.spice", ""]
    lines += table_lines(DEVICE_HEADER, device_rows(results, native_names)) + [""]

    tails = (f"Tails are {fmt(NMOS_TAIL[0])}/{fmt(NMOS_TAIL[1])} NMOS and "
             f"{fmt(PMOS_TAIL[0])}/{fmt(PMOS_TAIL[1])} PMOS mirror devices at "
             f"{fmt(TAIL_CURRENT * 1e6)} uA, NMOS pair drains at VDD - "
             f"{fmt(NMOS_DRAIN_BELOW_VDD)} V, PMOS pair drains at {fmt(PMOS_DRAIN)} V.")
    lines += ["## Handover, deck pair_sweep.spice", "", tails, ""]
    lines += table_lines(HANDOVER_HEADER, handover_rows(sweeps)) + [""]
    lines += ["## Headroom, deck pair_sweep.spice", ""]
    lines += table_lines(HEADROOM_HEADER, headroom_rows(sweeps)) + [""]
    lines += ["## Native NMOS pair alone, deck pair_sweep.spice", ""]
    lines += table_lines(NATIVE_HEADER, native_rows(sweeps)) + [""]
    lines += ["## Pair gm against VCM: gmN / gmP (uS) / fN / native gm (uS)", ""]
    lines += table_lines(["VCM (V)"] + list(sweeps), trace_rows(sweeps)) + [""]

    lines += ["## Mismatch coefficients read from the kit model text", ""]
    rows = [[device, parameter, f"{value * 1e3:.1f}", fmt(areas[device]), f"{sigmas[device] * 1e3:.2f}"]
            for device, (parameter, value) in coefficients.items()]
    lines += table_lines(["device", "parameter", "A_VT per device (mV um)", "area (um2)",
                          "sigma of the pair VT difference (mV)"], rows) + [""]
    lines += [f"The CMRR columns of the handover table take {handover_sigma * 1e3:.2f} mV as "
              "the sigma of the input offset that the NMOS to PMOS split moves, from the NMOS "
              "and PMOS pairs of both ports.", ""]

    lines += [f"## Mismatch samples of both ports, deck port_mismatch.spice, {MISMATCH_CORNER}", ""]
    lines += mismatch_lines(sample_figures, sweeps[f"pair_{MISMATCH_CORNER}"][1], handover_sigma)

    elapsed = time.monotonic() - started
    lines += ["## Runs", ""]
    lines += table_lines(["stage", "deck", "runs", "wall time (s)"],
                         [[label, deck, count, f"{seconds:.0f}"] for label, deck, count, seconds in stages]) + [""]
    workers_used = ngspice.workers_for(workers, max(count for _, _, count, _ in stages))
    lines += [f"Wall time {elapsed:.0f} s with up to {workers_used} workers and {len(results)} ngspice runs.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default=STUDY_KIT, help=f"kit description kits/KIT.toml (default {STUDY_KIT})")
    parser.add_argument("--arrays", action="store_true",
                        help="run only the port devices at the SKY130 array sizes, on any kit")
    parser.add_argument("--runs", help="folder of the run folders, outside the repository or under build/ "
                                       "(default build/hand_sizing/KIT/runs)")
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default: one a usable core)")
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser.parse_args(argv)
    command = " ".join(["benches/device/hand_sizing.py"] + argv)
    try:
        kit = kits.load(arguments.kit)
        run_root = Path(arguments.runs or BUILD / kit.name / "runs").absolute()
        if arguments.arrays:
            report, out = arrays_study(kit, run_root, arguments.workers, command), BUILD / kit.name / "arrays.md"
        else:
            report, out = full_study(kit, run_root, arguments.workers, command), BUILD / kit.name / "results.md"
    except DesignError as error:
        sys.exit(f"FAILED {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report)
    print(report)
    print(f"wrote {out}", flush=True)


if __name__ == "__main__":
    main()
