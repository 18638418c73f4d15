"""Least-current sizing on synthetic tables."""

import math
import shutil
from dataclasses import dataclass

import numpy as np
import pytest

from sahel_gmid import cli, kit as kits, lut, point, sizing
from sahel_gmid.design import ROOT, DesignError

CASES = ROOT / "tests" / "cases" / "sizing"
LIMITS = CASES / "limits.toml"
SEARCH = CASES / "search.toml"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Synthetic devices: an EKV-like current with corner and temperature shifts,
# wide enough in VGS, VDS and VSB for every bias the sizing asks for
AXES = {
    "l": [0.5, 1.0, 2.0, 4.0],
    "vgs": [round(0.1 * step, 9) for step in range(37)],
    "vds": [round(0.1 + 0.25 * step, 9) for step in range(15)],
    "vsb": [round(0.25 * step, 9) for step in range(9)],
}
NOISE_AXES = {
    "l": AXES["l"],
    "vgs": [round(0.2 * step, 9) for step in range(1, 19)],
    "vds": [0.1, 0.6, 1.1, 1.6, 2.1, 2.6, 3.1, 3.6],
    "vsb": [0.0, 0.5, 1.0, 1.5, 2.0],
}
SHIFT = {"tt": 0.0, "ss": 0.08, "ff": -0.08}
STRENGTH = {"n": 4e-5, "p": 1.6e-5}
CONDITIONS = [("tt", 27.0), ("ss", 85.0), ("ff", -40.0)]


def synthetic_arrays(axes, polarity, corner, temperature):
    mesh = np.meshgrid(*(np.array(axes[name]) for name in ("l", "vgs", "vds", "vsb")), indexing="ij")
    l, vgs, vds, vsb = mesh
    kelvin = temperature + 273.15
    thermal_voltage = BOLTZMANN * kelvin / CHARGE
    threshold = 0.7 + SHIFT[corner] - 1e-3 * (temperature - 27) + 0.4 * (np.sqrt(0.8 + vsb) - math.sqrt(0.8))
    slope = 1.3
    x = (vgs - threshold) / (2 * slope * thermal_voltage)
    strength = STRENGTH[polarity] * (kelvin / 300.15) ** -1.5 / l
    saturation = 1 - np.exp(-vds / (2 * thermal_voltage + 0.5 * np.log1p(np.exp(x)) * 2 * thermal_voltage))
    modulation = 1 + 0.05 * vds / l
    softplus = np.log1p(np.exp(x))
    current = strength * softplus ** 2 * saturation * modulation + 1e-15
    gm = strength * 2 * softplus / (1 + np.exp(-x)) / (2 * slope * thermal_voltage) * saturation * modulation
    gds = current * 0.05 / l / modulation + 1e-12
    return mesh, kelvin, {
        "id": current, "gm": gm, "gds": gds, "gmb": 0.2 * gm, "vth": threshold,
        "vdsat": 0.05 + 2 * slope * thermal_voltage * softplus,
        "cgg": 2.5e-15 * l + 0.5e-15, "cgs": 1.8e-15 * l + 0.2e-15, "cgd": 0.3e-15 + 0 * l,
        "cdd": 0.8e-15 + 0 * l, "cdg": 0.5e-15 * l + 0.3e-15,
    }


def write_synthetic(folder, polarity, corner, temperature):
    _, kelvin, arrays = synthetic_arrays(AXES, polarity, corner, temperature)
    noise_mesh, _, noise_arrays = synthetic_arrays(NOISE_AXES, polarity, corner, temperature)
    thermal = 4 * BOLTZMANN * kelvin * (2 / 3) * (noise_arrays["gm"] + noise_arrays["gds"])
    flicker = 2e-11 * noise_arrays["gm"] ** 2 / noise_mesh[0]
    noise = {"thermal": thermal, "flicker_1hz": flicker, "flicker_100khz": flicker / 1e5 ** 0.9}
    device = f"synthetic_{polarity}fet"
    header = {"format": lut.FORMAT, "kit": "sky130", "device": device, "polarity": polarity, "corner": corner,
              "temperature": temperature, "finger_width": 4.0, "fingers": 2, "length_bins": [],
              "grid": AXES, "noise_grid": NOISE_AXES, "command": "tests/test_sizing.py", "ngspice": "none"}
    lut.write_table(folder / f"{device}_{corner}_t{temperature:g}.npz", header, arrays, noise)


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synthetic_tables")
    print(f"writing synthetic tables into {folder}")
    for corner, temperature in CONDITIONS:
        for polarity in ("n", "p"):
            write_synthetic(folder, polarity, corner, temperature)
    return folder


@pytest.fixture(scope="module")
def process():
    kit = kits.load("sky130")
    return sizing.Process("sky130", "synthetic_nfet", "synthetic_pfet", {"n": 8e-3, "p": 12e-3},
                          kit.resistor, kit.capacitor)


def make_model(process, folder):
    search = sizing.load_search(SEARCH, "sky130")
    devices = sizing.Devices({"n": process.nmos, "p": process.pmos}, lut.open_tables(folder))
    return sizing.Model(process, devices, search)


def run(process, folder, limits=LIMITS, margin=0.1):
    corners, rows = sizing.load_specification(limits)
    return sizing.size(make_model(process, folder), corners, rows, margin)


@pytest.fixture(scope="module")
def result(process, tables):
    print("sizing the synthetic design")
    return run(process, tables)


def limits_with(tmp_path, row, key, value):
    text = LIMITS.read_text()
    start = text.index(f'name = "{row}"')
    end = text.index("\n\n", start) if "\n\n" in text[start:] else len(text)
    block = text[start:end]
    lines = [line for line in block.splitlines() if not line.startswith(("max =", "min ="))]
    lines.insert(2, f"{key} = {value!r}")
    path = tmp_path / "limits.toml"
    path.write_text(text[:start] + "\n".join(lines) + text[end:])
    return path


# Rows and corners

def row(maximum=None, minimum=None):
    return sizing.Row("row", "power.idd_ma", minimum, maximum, False, "mA")


def test_row_just_past_each_bound_fails():
    assert row(maximum=1.0).meets(1.0)
    assert not row(maximum=1.0).meets(1.0001)
    assert row(minimum=55.0).meets(55.0)
    assert not row(minimum=55.0).meets(54.999)
    assert row(maximum=1.0).meets(0.9, margin=0.1)
    assert not row(maximum=1.0).meets(0.9001, margin=0.1)
    assert row(minimum=55.0).meets(60.5, margin=0.1)
    assert not row(minimum=55.0).meets(60.49, margin=0.1)
    assert not row(maximum=1.0).meets(math.inf)


@pytest.mark.parametrize("values, worst", [
    ({"tt": 0.5, "ff_hot": 0.8}, "ff_hot"),
    ({"tt": 0.8, "ff_hot": 0.5}, "tt"),
    ({"tt": 0.8, "ff_hot": 0.8}, "tt"),
])
def test_worst_corner_of_a_maximum_in_either_order(values, worst):
    assert sizing.worst_corner(row(maximum=1.0), values) == worst


@pytest.mark.parametrize("values, worst", [({"tt": 70.0, "ss": 60.0}, "ss"), ({"tt": 60.0, "ss": 70.0}, "tt")])
def test_worst_corner_of_a_minimum_in_either_order(values, worst):
    assert sizing.worst_corner(row(minimum=55.0), values) == worst


@pytest.mark.parametrize("values", [{}, {"tt": 0.5, "ss": None}, {"tt": float("nan")}])
def test_worst_corner_without_figures_fails(values):
    with pytest.raises(sizing.SizingError):
        sizing.worst_corner(row(maximum=1.0), values)


def entry(name, margin, required=True, figure="noise.vn_100khz_nv"):
    return {"row": name, "figure": figure, "margin": margin, "required": required}


@pytest.mark.parametrize("summary, binding", [
    ([entry("input_noise", 0.05), entry("thd_1mhz", 0.2)], "input_noise"),
    ([entry("thd_1mhz", 0.2), entry("input_noise", 0.05)], "input_noise"),
    ([entry("thd_1mhz", 0.2), entry("input_noise", 0.01, required=False)], "thd_1mhz"),
    ([entry("supply_current", 0.0, figure="power.idd_ma"), entry("thd_1mhz", 0.3)], "thd_1mhz"),
])
def test_binding_row_is_the_least_margin_in_either_order(summary, binding):
    assert sizing.binding_row(summary) == binding


def test_binding_row_needs_a_required_row():
    with pytest.raises(sizing.SizingError):
        sizing.binding_row([entry("thd_1mhz", 0.1, required=False)])


@dataclass
class Found:
    objective: float


@pytest.mark.parametrize("objectives, least", [((0.3, 0.2), 1), ((0.2, 0.3), 0), ((0.2, 0.2), 0), ((None, 0.4), 1)])
def test_least_current_in_either_order(objectives, least):
    results = [None if value is None else Found(value) for value in objectives]
    assert sizing.least_current(results) is results[least]


# Specification and search files

def test_locked_limits_load_with_every_row():
    for kit in ("sky130", "sg13g2"):
        corners, rows = sizing.load_specification(ROOT / "signoff" / f"cfia_{kit}.limits.toml")
        print(f"{kit}: {len(corners)} corners, {len(rows)} rows")
        assert [corner.name for corner in corners] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
        assert len(rows) == 10


@pytest.mark.parametrize("edit", [
    lambda text: text.replace('figure = "noise.vn_100khz_nv"', 'figure = "noise.vn_1mhz_nv"'),
    lambda text: text.replace("max = 40.0", ""),
    lambda text: text.replace("max = 40.0", 'max = "forty"'),
    lambda text: text.replace("[[corner]]", "[[notcorner]]"),
    lambda text: text.replace('process = "ss"', ""),
    lambda text: text[: len(text) // 2] + " = [",
])
def test_garbled_specification_fails(tmp_path, edit):
    path = tmp_path / "limits.toml"
    path.write_text(edit(LIMITS.read_text()))
    with pytest.raises(DesignError):
        sizing.load_specification(path)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(DesignError):
        sizing.load_specification(tmp_path / "absent.toml")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("port_units = [16, 32]", "port_units = [16, 30]"),
    lambda text: text.replace("tail = [20e-6, 40e-6, 80e-6]", "tail = [40e-6, 20e-6]"),
    lambda text: text.replace("miller = [1e-12, 2e-12, 4e-12]", "miller = [1e-12, -2e-12]"),
    lambda text: text.replace("headroom = 0.15\n", ""),
    lambda text: text.replace("[kit.sky130]", "[kit.nokit]"),
    lambda text: text.replace("bias_legs = 6", "bias_legs = 6.5"),
])
def test_garbled_search_fails(tmp_path, edit):
    path = tmp_path / "search.toml"
    path.write_text(edit(SEARCH.read_text()))
    with pytest.raises(DesignError):
        sizing.load_search(path, "sky130")


def test_project_search_loads_for_both_kits():
    for kit in ("sky130", "sg13g2"):
        assert sizing.load_search(ROOT / "design" / "search.toml", kit).port_lengths


# Sizing

def test_sizing_meets_every_required_row_with_the_margin(result):
    print(f"chosen: {result.candidate}, {1e3 * result.objective:.4f} mA, {result.binding} binds")
    required = [entry for entry in result.rows if entry["required"]]
    assert [entry["row"] for entry in required] == ["gain_error", "input_noise", "phase_margin", "supply_current"]
    for entry in required:
        assert entry["met"] and entry["margin"] >= 0.1
    assert result.binding in {entry["row"] for entry in required}
    stretch = next(entry for entry in result.rows if entry["row"] == "thd_5mhz")
    assert not stretch["required"]


def test_sizing_is_deterministic(process, tables, result):
    again = run(process, tables)
    assert again.candidate == result.candidate
    assert again.objective == result.objective


def test_no_cheaper_lattice_point_meets_the_rows(process, tables, result):
    """Every current set below the chosen one, tried alone, must miss a row."""
    model = make_model(process, tables)
    corners, rows = sizing.load_specification(LIMITS)
    sizer = sizing.Sizer(model, corners, rows, 0.1, progress=lambda text: None)
    required = [row for row in rows if not row.stretch]
    s = model.search
    cheaper = [(tail, fold) for tail in s.tail for fold in s.fold
               if sizer.nominal_current((tail, fold, s.output[0], s.sense[0])) < result.objective]
    print(f"{len(cheaper)} cheaper tail and fold pairs")
    for tail, fold in cheaper:
        found = sizer.run_pair(tail, fold, required, None)
        assert found is None or found.objective >= result.objective


def test_supply_bound_just_below_the_design_fails_naming_the_row(process, tables, result, tmp_path):
    limit = 1e3 * result.objective * 0.999 / 0.9
    path = limits_with(tmp_path, "supply_current", "max", limit)
    with pytest.raises(sizing.SizingError) as error:
        run(process, tables, limits=path)
    print(error.value)
    assert "supply_current" in str(error.value)


def test_noise_below_the_floor_fails_naming_the_row_and_best_figure(process, tables, tmp_path):
    path = limits_with(tmp_path, "input_noise", "max", 0.5)
    with pytest.raises(sizing.SizingError) as error:
        run(process, tables, limits=path)
    print(error.value)
    assert "input_noise" in str(error.value)
    assert "best figure reached" in str(error.value)


def test_missing_corner_table_fails(process, tables, tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(tables, folder)
    (folder / "synthetic_pfet_ss_t85.npz").unlink()
    with pytest.raises(sizing.SizingError) as error:
        run(process, folder)
    assert "synthetic_pfet at ss and 85 C" in str(error.value)


def test_garbled_table_fails(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    (folder / "synthetic_nfet_tt_t27.npz").write_bytes(b"not a table")
    status = cli.main(["size", "--kit", "sky130", "--tables", str(folder), "--out", str(tmp_path / "point.toml")])
    assert status == 1
    assert not (tmp_path / "point.toml").exists()


def test_every_row_stretch_needs_rows_named(process, tables, tmp_path):
    lines = [line for line in LIMITS.read_text().splitlines() if line != "stretch = true"]
    path = tmp_path / "limits.toml"
    path.write_text("\n".join(line + ("\nstretch = true" if line.startswith("unit =") else "") for line in lines))
    corners, rows = sizing.load_specification(path)
    assert all(row.stretch for row in rows)
    with pytest.raises(sizing.SizingError):
        sizing.size(make_model(process, tables), corners, rows, 0.1)
    named = sizing.size(make_model(process, tables), corners, rows, 0.1, ["input_noise", "supply_current"])
    assert named.required == ["input_noise", "supply_current"]


def test_negative_margin_fails(process, tables):
    corners, rows = sizing.load_specification(LIMITS)
    with pytest.raises(sizing.SizingError):
        sizing.size(make_model(process, tables), corners, rows, -0.1)


# Design point

def test_design_point_text_reads_back(process, tables, result, tmp_path):
    model = make_model(process, tables)
    header = next(iter(lut.open_tables(tables).values())).header
    text = point.render(result, model, "sky130", "sahel size --kit sky130", "tables", header,
                        "tests/cases/sizing/limits.toml", "tests/cases/sizing/search.toml", 0.1)
    path = tmp_path / "cfia.toml"
    point.write(path, text)
    data = point.load(path)
    assert data["generator"]["binding"] == result.binding
    assert data["device"]["port_n"]["units"] == result.candidate.port_units
    assert data["passive"]["c2"] == pytest.approx(result.candidate.bypass)
    assert set(data["row"]) == {"gain_error", "input_noise", "phase_margin", "supply_current", "thd_5mhz"}
    assert data["quad_n"]["w"] == pytest.approx(result.candidate.port_units * 8.0)
    assert set(data["prediction"]) == {"corner", "gm", "port_noise", "network_noise", "loop"}


@pytest.mark.parametrize("units, split", [(16, (4, 8)), (48, (4, 24)), (128, (16, 16)), (256, (16, 32)),
                                          (36, (4, 18)), (8, (4, 4))])
def test_array_split_of_port_devices(units, split):
    assert point.array_split(units) == split


def test_array_split_rejects_an_odd_device():
    with pytest.raises(DesignError):
        point.array_split(3)


def test_committed_design_points_read_back():
    for kit in ("sky130", "sg13g2"):
        data = point.load(ROOT / "design" / f"cfia_{kit}.toml")
        print(f"{kit}: {data['generator']['binding']} binds at "
              f"{1e3 * data['generator']['supply_current']:.4f} mA")
        assert data["kit"] == kit
        for entry in data["row"].values():
            if entry["required"]:
                assert entry["met"]
