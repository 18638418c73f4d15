"""Lookup tables, read and interpolated without ngspice."""

import json
import math
import re
import shutil

import numpy as np
import pytest

from sahel_gmid import kit as kits
from sahel_gmid import lut
from sahel_gmid.design import ROOT, DesignError
from sahel_gmid.lutcheck import AC_LIMITS, DIRECT_LIMITS, compare

CASES = ROOT / "tests" / "cases" / "lut"
TINY = CASES / "tiny" / "sky130_fd_pr__nfet_g5v0d10v5_tt_t27.npz"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
THERMAL_UT = BOLTZMANN * KELVIN / 1.602176634e-19

# Synthetic device: an EKV-like drain current with a body effect, so that
# every table value has a closed form to hold the interpolation to
AXES = {
    "l": [1.0, 1.5, 2.0, 3.0],
    "vgs": [round(0.05 * step, 9) for step in range(33)],
    "vds": [0.5, 0.75, 1.0, 1.25, 1.5],
    "vsb": [0.0, 0.3, 0.6, 0.9],
}
NOISE_AXES = {"l": AXES["l"], "vgs": [0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6], "vds": [0.5, 1.0, 1.5], "vsb": [0.0, 0.6]}
SLOPE = 1.3
GAMMA = 2.0 / 3.0
FLICKER = 1e-12


def drain_current(l, vgs, vds, vsb, leakage=0.0):
    threshold = 0.6 + 0.4 * (np.sqrt(0.8 + vsb) - math.sqrt(0.8))
    x = (vgs - threshold) / (2 * SLOPE * THERMAL_UT)
    return 4e-5 * np.log1p(np.exp(x)) ** 2 * (1 + 0.05 * vds) / l + leakage


def transconductance(l, vgs, vds, vsb):
    threshold = 0.6 + 0.4 * (np.sqrt(0.8 + vsb) - math.sqrt(0.8))
    x = (vgs - threshold) / (2 * SLOPE * THERMAL_UT)
    return 4e-5 * 2 * np.log1p(np.exp(x)) / (1 + np.exp(-x)) / (2 * SLOPE * THERMAL_UT) * (1 + 0.05 * vds) / l


def write_synthetic(path, leakage=0.0, thermal_nan=False):
    """Write a table of the synthetic device in the tool's own format."""
    grids = {name: np.array(values) for name, values in AXES.items()}
    mesh = np.meshgrid(*(grids[name] for name in ("l", "vgs", "vds", "vsb")), indexing="ij")
    current = drain_current(*mesh, leakage=leakage)
    gm = transconductance(*mesh)
    arrays = {
        "id": current, "gm": gm, "gds": 0.05 * current / (1 + 0.05 * mesh[2]), "gmb": 0.2 * gm,
        "vth": 0.6 + 0.4 * (np.sqrt(0.8 + mesh[3]) - math.sqrt(0.8)), "vdsat": 0.1 + 0 * mesh[0],
        "cgg": 2e-15 * mesh[0], "cgs": 1.4e-15 * mesh[0], "cgd": 0.3e-15 + 0 * mesh[0], "cdd": 0.5e-15 + 0 * mesh[0],
        "cdg": 0.6e-15 * mesh[0],
    }
    noise_grids = [np.array(NOISE_AXES[name]) for name in ("l", "vgs", "vds", "vsb")]
    noise_mesh = np.meshgrid(*noise_grids, indexing="ij")
    noise_gm = transconductance(*noise_mesh)
    noise_gds = 0.05 * drain_current(*noise_mesh) / (1 + 0.05 * noise_mesh[2])
    thermal = 4 * BOLTZMANN * KELVIN * GAMMA * (noise_gm + noise_gds)
    if thermal_nan:
        thermal[:, 0, 0, 0] = np.nan
    noise = {"thermal": thermal, "flicker_1hz": FLICKER * noise_gm ** 2 / noise_mesh[0],
             "flicker_100khz": FLICKER * noise_gm ** 2 / noise_mesh[0] / 1e5}
    header = {"format": lut.FORMAT, "kit": "sky130", "device": "synthetic", "polarity": "n", "corner": "tt",
              "temperature": KELVIN - 273.15, "finger_width": 4.0, "fingers": 2, "length_bins": [],
              "grid": AXES, "noise_grid": NOISE_AXES}
    lut.write_table(path, header, arrays, noise)
    return lut.Table(path)


@pytest.fixture
def table(tmp_path):
    return write_synthetic(tmp_path / "synthetic.npz")


# Interpolation

def test_grid_points_come_back_exactly(table):
    for l, vgs, vds, vsb in ((1.5, 1.0, 0.75, 0.3), (3.0, 1.6, 1.5, 0.9), (1.0, 0.4, 0.5, 0.0)):
        values = table.at(l, vgs, vds, vsb)
        print(f"L = {l}, VGS = {vgs}: ID {values['id']:.6g} A")
        assert values["id"] == pytest.approx(drain_current(l, vgs, vds, vsb), rel=1e-6)
        assert values["gm"] == pytest.approx(transconductance(l, vgs, vds, vsb), rel=1e-6)


@pytest.mark.parametrize("point", [(1.3, 1.013, 0.9, 0.45), (2.4, 0.77, 1.3, 0.1), (1.1, 1.47, 0.6, 0.8)])
def test_off_grid_points_match_the_closed_form(table, point):
    values = table.at(*point)
    current, gm = drain_current(*point), transconductance(*point)
    print(f"{point}: ID {values['id']:.5g} against {current:.5g}, gm {values['gm']:.5g} against {gm:.5g}")
    assert values["id"] == pytest.approx(current, rel=5e-3)
    assert values["gm"] == pytest.approx(gm, rel=5e-3)
    assert values["gm_id"] == pytest.approx(gm / current, rel=5e-3)


@pytest.mark.parametrize("name, point", [
    ("L", (0.999, 1.0, 1.0, 0.3)), ("L", (3.001, 1.0, 1.0, 0.3)),
    ("VGS", (1.5, -0.001, 1.0, 0.3)), ("VGS", (1.5, 1.601, 1.0, 0.3)),
    ("VDS", (1.5, 1.0, 0.499, 0.3)), ("VDS", (1.5, 1.0, 1.501, 0.3)),
    ("VSB", (1.5, 1.0, 1.0, -0.001)), ("VSB", (1.5, 1.0, 1.0, 0.901)),
])
def test_a_point_just_outside_the_grid_fails(table, name, point):
    with pytest.raises(lut.TableError, match=f"{name} = .* is outside the table's"):
        table.at(*point)


def test_the_grid_edges_themselves_answer(table):
    assert table.at(1.0, 0.0, 0.5, 0.0)["id"] > 0
    assert table.at(3.0, 1.6, 1.5, 0.9)["id"] > 0


def test_lengths_of_a_binned_model_stay_inside_one_bin():
    axes = {"l": np.array([0.5, 0.6, 0.8, 1.0, 2.0]), "vgs": np.array([0.0, 1.0]),
            "vds": np.array([1.0, 2.0]), "vsb": np.array([0.0, 1.0])}
    point = {"l": 0.7, "vgs": 0.5, "vds": 1.5, "vsb": 0.5}
    stencil, _ = lut._weights(axes, point, bins=(0.5, 0.6, 0.8, 1.0, 2.0))[0]
    assert axes["l"][stencil].tolist() == [0.6, 0.8]
    stencil, _ = lut._weights(axes, point)[0]
    assert axes["l"][stencil].tolist() == [0.5, 0.6, 0.8, 1.0]


# gm/ID and sizing

@pytest.mark.parametrize("leakage", [0.0, 1e-9], ids=["peak at the first VGS", "peak inside the sweep"])
def test_gm_id_inverts_on_the_strong_inversion_side(tmp_path, leakage):
    table = write_synthetic(tmp_path / "synthetic.npz", leakage=leakage)
    vgs = table.vgs_for_gm_id(1.5, 10.0, 1.0, 0.3)
    values = table.at(1.5, vgs, 1.0, 0.3)
    print(f"leakage {leakage:g} A: gm/ID = 10 /V at VGS = {vgs:.5f} V")
    assert values["gm_id"] == pytest.approx(10.0, rel=1e-9)

    # Bisect the closed form by hand on the far side of its peak
    low, high = 0.7, 1.6
    for _ in range(60):
        middle = (low + high) / 2
        ratio = transconductance(1.5, middle, 1.0, 0.3) / drain_current(1.5, middle, 1.0, 0.3, leakage)
        low, high = (middle, high) if ratio > 10.0 else (low, middle)
    assert vgs == pytest.approx(low, abs=2e-3)


def test_a_gm_id_above_the_peak_fails(table):
    with pytest.raises(lut.TableError, match="gm/ID = 40 /V is outside"):
        table.vgs_for_gm_id(1.5, 40.0, 1.0, 0.3)


def test_a_gm_id_below_the_last_vgs_fails(table):
    with pytest.raises(lut.TableError, match="gm/ID = 0.5 /V is outside"):
        table.vgs_for_gm_id(1.5, 0.5, 1.0, 0.3)


def test_size_scales_units_to_the_current(table):
    sized = table.size(1.5, 1.0, 0.3, 50e-6, gm_id=10.0)
    unit = table.at(1.5, sized["vgs"], 1.0, 0.3)
    print(f"50 uA at gm/ID 10: {sized['units']:.3f} units, W = {sized['w']:.3f} um")
    assert sized["id"] == pytest.approx(50e-6, rel=1e-9)
    assert sized["gm"] == pytest.approx(500e-6, rel=1e-9)
    assert sized["units"] == pytest.approx(50e-6 / unit["id"], rel=1e-9)
    assert sized["w"] == pytest.approx(sized["units"] * 8.0)
    assert sized["cgg"] == pytest.approx(sized["units"] * unit["cgg"])
    assert sized["vth"] == pytest.approx(unit["vth"])


@pytest.mark.parametrize("arguments, message", [
    (dict(drain_current=50e-6), "either gm_id or vgs"),
    (dict(drain_current=50e-6, gm_id=10.0, vgs=1.0), "either gm_id or vgs"),
    (dict(drain_current=0.0, gm_id=10.0), "drain current must be positive"),
])
def test_size_refuses_a_bad_request(table, arguments, message):
    with pytest.raises(lut.TableError, match=message):
        table.size(1.5, 1.0, 0.3, **arguments)


# Noise

def test_noise_matches_a_hand_calculation(table):
    point = (1.3, 1.1, 0.9, 0.2)
    noise = table.noise_at(*point, frequency=1e3)
    values = table.at(*point)

    # Write out 4kT gamma (gm + gds) and K gm^2 / (L f) by hand
    thermal = 4 * BOLTZMANN * KELVIN * GAMMA * (values["gm"] + values["gds"])
    flicker = FLICKER * values["gm"] ** 2 / 1.3 / 1e3
    print(f"thermal {noise['thermal']:.4g} against {thermal:.4g}, flicker {noise['flicker']:.4g} "
          f"against {flicker:.4g} A^2/Hz")
    assert noise["thermal"] == pytest.approx(thermal, rel=1e-3)
    assert noise["flicker"] == pytest.approx(flicker, rel=2e-2)
    assert noise["flicker_exponent"] == pytest.approx(1.0, abs=1e-6)

    sized = table.scaled(*point, units=4, frequency=1e3)
    assert sized["noise_total"] == pytest.approx(4 * (noise["thermal"] + noise["flicker"]), rel=1e-9)
    assert sized["input_noise"] == pytest.approx(math.sqrt(sized["noise_total"]) / (4 * values["gm"]), rel=1e-9)


def test_noise_where_the_model_gave_none_fails(tmp_path):
    table = write_synthetic(tmp_path / "synthetic.npz", thermal_nan=True)
    with pytest.raises(lut.TableError, match="gives no channel noise"):
        table.noise_at(1.0, 0.45, 0.5, 0.0)
    assert table.noise_at(3.0, 1.5, 1.5, 0.6)["thermal"] > 0


def test_noise_outside_its_coarser_grid_fails(table):
    assert table.at(1.5, 0.2, 1.0, 0.3)["id"] > 0
    with pytest.raises(lut.TableError, match="VGS = 0.2 V is outside the table's 0.4 to 1.6 V"):
        table.noise_at(1.5, 0.2, 1.0, 0.3)


# Table files

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(lut.TableError, match="no such table"):
        lut.Table(tmp_path / "none.npz")


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(lut.TableError, match="not a lookup table"):
        lut.Table(path)


def test_a_table_without_an_array_fails(tmp_path):
    table = write_synthetic(tmp_path / "synthetic.npz")
    with np.load(table.path) as data:
        kept = {name: data[name] for name in data.files if name != "gds"}
    np.savez(tmp_path / "short.npz", **kept)
    with pytest.raises(lut.TableError, match="not a lookup table"):
        lut.Table(tmp_path / "short.npz")


def shorten_vds(header):
    header["grid"]["vds"] = header["grid"]["vds"][:-1]


def drop_finger_width(header):
    del header["finger_width"]


@pytest.mark.parametrize("edit, message", [
    (shorten_vds, "do not match the grid"),
    (drop_finger_width, "header without 'finger_width'"),
])
def test_a_table_with_a_bent_header_fails(tmp_path, edit, message):
    table = write_synthetic(tmp_path / "synthetic.npz")
    with np.load(table.path) as data:
        kept = {name: data[name] for name in data.files}
    header = json.loads(kept["header"].tobytes().decode())
    edit(header)
    kept["header"] = np.frombuffer(json.dumps(header).encode(), dtype=np.uint8)
    np.savez(tmp_path / "bent.npz", **kept)
    with pytest.raises(lut.TableError, match=message):
        lut.Table(tmp_path / "bent.npz")


def test_an_empty_table_folder_fails(tmp_path):
    with pytest.raises(lut.TableError, match="no lookup tables"):
        lut.open_tables(tmp_path)


def test_the_committed_table_has_its_header():
    table = lut.Table(TINY)
    header = table.header
    print(f"{TINY.name}: made by `{header['command']}` with {header['ngspice']}")
    assert (header["kit"], header["device"], header["corner"], header["temperature"]) == \
        ("sky130", "sky130_fd_pr__nfet_g5v0d10v5", "tt", 27.0)
    assert header["command"].startswith("sahel lut --kit sky130 --grid tests/cases/lut/tiny_sky130.toml")
    assert header["ngspice"].startswith("ngspice-")
    assert header["models"][0]["path"] == "sky130A/libs.tech/combined/sky130.lib.spice"
    assert all(len(entry["sha256"]) == 64 for entry in header["models"])
    assert header["grid"]["l"] == [1.0, 1.5, 2.0]


def test_the_committed_table_gives_a_thick_oxide_nmos():
    table = lut.Table(TINY)
    sized = table.size(1.5, 1.0, 0.0, 25e-6, gm_id=12.0)
    print(f"25 uA at gm/ID 12, L = 1.5 um: VGS {sized['vgs']:.3f} V, {sized['units']:.2f} units, "
          f"VTH {sized['vth']:.3f} V, {1e9 * sized['input_noise']:.1f} nV/rtHz at 100 kHz")
    assert 0.6 < sized["vth"] < 1.0
    assert sized["vgs"] > sized["vth"] - 0.2
    assert 1 < sized["units"] < 50


# Grids

def kit():
    return kits.load("sky130")


def grid_text(replace=None, drop=None):
    text = (CASES / "tiny_sky130.toml").read_text()
    lines = []
    for line in text.splitlines():
        key = line.split("=")[0].strip()
        if drop and key == drop:
            continue
        if replace and key in replace:
            line = f"{key} = {replace[key]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("replace, drop, message", [
    (None, "finger_width", "'finger_width' must be a number above 0"),
    ({"fingers": "0"}, None, "'fingers' must be a whole number"),
    ({"fingers": "2.5"}, None, "'fingers' must be a whole number"),
    ({"corners": '["tt", "xx"]'}, None, "no corner 'xx'"),
    ({"vgs": "{ start = 0.0, stop = 1.6, step = 0.07 }"}, None, "does not reach 1.6"),
    ({"vgs": "[0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.3, 1.4, 1.6]"}, None, "'vgs' must have equal steps"),
    ({"vds": "[1.0, 0.5]"}, None, "two or more ascending values"),
    ({"vds": "[0.0, 0.5]"}, None, "VDS above 0 V"),
    ({"noise_vds": "[0.5, 0.75]"}, None, "0.75 V is not a point of the fine grid"),
    ({"sky130_fd_pr__nfet_g5v0d10v5": "[0.45, 1.0]"}, None, "below the kit's minimum 0.5 um"),
    ({"sky130_fd_pr__nfet_g5v0d10v5": "[0.7, 1.2]"}, None, "L = 0.8 um, a bin edge"),
    ({"finger_width": "0.4"}, None, "a finger of 0.4 um is below"),
])
def test_a_bad_grid_fails(tmp_path, replace, drop, message):
    path = tmp_path / "grid.toml"
    path.write_text(grid_text(replace, drop))
    with pytest.raises(DesignError, match=message):
        lut.load_grid(kit(), path)


def test_a_device_that_the_kit_lacks_fails(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text(grid_text() + "sg13_hv_nmos = [1.0, 2.0]\n")
    with pytest.raises(DesignError, match="kit sky130: no device sg13_hv_nmos"):
        lut.load_grid(kit(), path)


def test_a_check_point_needs_every_key(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text(grid_text() + "\n[[lut.check]]\nl = 1.3\nvgs = 1.2\nvds = 1.0\nvsb = 0.2\n")
    with pytest.raises(DesignError, match="needs l, vgs, vds, vsb and units"):
        lut.load_grid(kit(), path)


def test_the_default_grids_read():
    for name in ("sky130", "sg13g2"):
        grid = lut.load_grid(kits.load(name))
        counts = {device: grid.points(device) for device in grid.lengths}
        print(f"{name}: {len(grid.corners)} corners, {len(grid.temperatures)} temperatures, {counts}")
        assert grid.corners == ("tt", "ss", "ff", "sf", "fs")
        assert grid.temperatures == (-40.0, 27.0, 85.0)
        assert len(grid.checks) == 3


# Comparison with ngspice

@pytest.mark.parametrize("sign", [1, -1], ids=["table above", "table below"])
def test_a_figure_just_past_its_limit_fails(sign):
    for name, limit in list(DIRECT_LIMITS.items()) + list(AC_LIMITS.items()):
        inside = compare({name: 1.0 + sign * 0.999 * limit}, {name: 1.0}, {name: limit}, "test")[0]
        outside = compare({name: 1.0 + sign * 1.001 * limit}, {name: 1.0}, {name: limit}, "test")[0]
        assert inside.passed and not outside.passed, name


def test_a_figure_that_is_not_a_number_fails():
    assert not compare({"gm": math.nan}, {"gm": 1.0}, {"gm": 0.02}, "test")[0].passed
    assert not compare({"gm": 1.0}, {"gm": math.inf}, {"gm": 0.02}, "test")[0].passed
    assert not compare({"gm": 1.0}, {"gm": 0.0}, {"gm": 0.02}, "test")[0].passed


@pytest.mark.parametrize("table, measured", [({}, {"gm": 1.0}), ({"gm": 1.0}, {})])
def test_a_missing_figure_fails(table, measured):
    with pytest.raises(DesignError, match="no gm from the"):
        compare(table, measured, {"gm": 0.02}, "test")


# Kits

def test_an_unknown_kit_fails_and_writes_nothing(tmp_path, capsys):
    from sahel_gmid.cli import main
    with pytest.raises(DesignError, match="unknown kit 'nokit'.*known kits: sg13g2, sky130"):
        kits.load("nokit")
    assert main(["lut", "--kit", "nokit", "--out", str(tmp_path / "tables")]) == 1
    assert "kits/nokit.toml" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()


@pytest.mark.parametrize("name, pdk, missing, message", [
    ("sky130", "sky130A", "libs.tech/combined/sky130.lib.spice", "models file .*sky130.lib.spice is missing"),
    ("sky130", "sky130A", "libs.tech/ngspice/spinit", "spice_init file .*spinit is missing"),
    ("sg13g2", "ihp-sg13g2", "libs.tech/ngspice/osdi/psp103.osdi", "OSDI file .*psp103.osdi is missing"),
])
def test_a_missing_kit_file_fails_and_writes_nothing(tmp_path, monkeypatch, pdk_without, name, pdk, missing,
                                                     message):
    root = pdk_without(pdk, missing)
    monkeypatch.setenv("PDK_ROOT", str(root))
    out = tmp_path / "tables"
    from sahel_gmid.cli import main
    assert main(["lut", "--kit", name, "--out", str(out)]) == 1
    with pytest.raises(DesignError, match=message):
        kits.load(name)
    assert not out.exists()


def test_a_missing_included_model_file_fails(monkeypatch, pdk_without):
    root = pdk_without("sky130A", "libs.tech/combined/continuous/models_fet.spice")
    monkeypatch.setenv("PDK_ROOT", str(root))
    sky130 = kits.load("sky130")
    with pytest.raises(DesignError, match="models_fet.spice, included by .*sky130.lib.spice, is missing"):
        lut.model_files(sky130, sky130.section("tt"))


def test_a_corner_that_the_library_lacks_fails(tmp_path, monkeypatch):
    kits_copy = tmp_path / "kits"
    shutil.copytree(ROOT / "kits", kits_copy)
    text = (kits_copy / "sky130.toml").read_text().replace('ss = "ss"', 'ss = "ss_missing"')
    (kits_copy / "sky130.toml").write_text(text)
    monkeypatch.setattr("sahel_gmid.design.kit_path", lambda name: kits_copy / f"{name}.toml")
    sky130 = kits.load("sky130")
    with pytest.raises(DesignError, match="has no section 'ss_missing' for corner 'ss'"):
        lut.load_grid(sky130)


def test_the_length_bins_are_the_models_own():
    """Read the lmin and lmax edges of the binned models and hold the kit description to them."""
    sky130 = kits.load("sky130")
    for device in sky130.devices.values():
        path = sky130.root / "libs.ref" / "sky130_fd_pr" / "spice" / f"{device.name}__tt.pm3.spice"
        text = path.read_text()
        edges = {round(float(value) * 1e6, 6) for value in
                 re.findall(r"\bl(?:min|max)\s*=\s*([0-9.eE+-]+)", text)}
        print(f"{device.name}: bin edges {sorted(edges)} um")
        assert sorted(edges) == list(device.length_bins)
