"""Lookup tables built with ngspice and held to direct runs."""

import dataclasses
import shutil

import numpy as np
import pytest

from sahel_gmid import kit as kits
from sahel_gmid import lut, ngspice, rawfile
from sahel_gmid.design import ROOT
from sahel_gmid.lutcheck import AC_LIMITS, DIRECT_LIMITS, Point, check_tables, simulate

CASES = ROOT / "tests" / "cases" / "lut"
BUILD = ROOT / "build" / "tests" / "lut"
POINT_GRID = CASES / "point_sg13g2.toml"

# The SG13G2 model's own noise densities against .noise, at one point
SECOND_METHOD_LIMIT = 0.10


@pytest.fixture(scope="session", params=["sky130", "sg13g2"])
def small(request):
    """Build the small grid of a kit once a session."""
    kit = kits.load(request.param)
    grid = lut.load_grid(kit, CASES / f"small_{request.param}.toml")
    out = BUILD / f"small_{request.param}"
    lut.build(kit, grid, out, command=f"tests: small grid of {request.param}")
    return kit, grid, lut.open_tables(out), out


@pytest.fixture
def point_run(tmp_path):
    """Run the one-batch SG13G2 grid without its reader, which would delete the raw files the parser tests need."""
    kit = kits.load("sg13g2")
    grid = lut.load_grid(kit, POINT_GRID)
    batch = lut.Batch("sg13_hv_nmos", "tt", 27.0)
    run = dataclasses.replace(lut.batch_run(kit, grid, batch), reader=None)
    result = ngspice.execute(kit, run, tmp_path)
    print(f"{result.folder.name}: ran in {result.seconds:.1f} s")
    return kit, grid, batch, result.folder, 0


def read_batch(kit, grid, batch, folder, status):
    """Read a batch as the pool worker does: the log first, then the raw files."""
    ngspice.read(folder, lut.batch_run(kit, grid, batch), status)
    return lut.read_batch(kit, grid, batch, folder)


# Against ngspice

def test_tables_hold_to_direct_runs(small):
    kit, grid, tables, out = small
    rows = check_tables(kit, grid, tables, out / "runs")
    failed = [f"{label}: {row.name} against the {row.against} {100 * row.error:+.2f} %, limit {100 * row.limit:g} %"
              for label, row in rows if not row.passed]
    label, worst = max(rows, key=lambda item: abs(item[1].error) / item[1].limit)
    print(f"{kit.name}: {len(rows)} figures, closest to its limit {label} {worst.name} against the "
          f"{worst.against} {100 * worst.error:+.2f} %, limit {100 * worst.limit:g} %")
    assert not failed, "\n".join(failed)
    assert len(rows) == len(grid.lengths) * 2 * len(grid.checks) * (len(DIRECT_LIMITS) + len(AC_LIMITS))


def test_one_unit_is_the_table_width(small, tmp_path):
    """A device of the table's W and fingers gives the table's ID; the same fingers at half W does not."""
    kit, grid, tables, _ = small
    for device in grid.lengths:
        table = tables[(device, "tt", 27.0)]
        l, vgs, vds, vsb = 1.5, 1.8, 1.5, 0.4
        expected = table.at(l, vgs, vds, vsb)["id"]
        points = [Point(l, 1, grid.fingers, grid.finger_width, vgs, vds, vsb),
                  Point(l, 1, grid.fingers, grid.finger_width / 2, vgs, vds, vsb)]
        whole, half = simulate(kit, device, "tt", 27.0, points, tmp_path / device)
        print(f"{device}: table {expected:.6g} A, one unit {whole['id']:.6g} A, half-width fingers {half['id']:.6g} A")
        assert whole["id"] == pytest.approx(expected, rel=1e-4)
        assert expected / half["id"] > 1.8


def test_units_scale_where_fingers_do_not(tmp_path):
    """Eight units of 2 fingers are eight times one unit; one device of 16 fingers is not."""
    kit = kits.load("sg13g2")
    grid = lut.load_grid(kit, CASES / "small_sg13g2.toml")
    l, vgs, vds, vsb = 1.5, 1.2, 1.5, 0.4
    points = [Point(l, 1, grid.fingers, grid.finger_width, vgs, vds, vsb),
              Point(l, 8, grid.fingers, grid.finger_width, vgs, vds, vsb),
              Point(l, 1, 8 * grid.fingers, grid.finger_width, vgs, vds, vsb)]
    one, units, fingers = simulate(kit, "sg13_hv_nmos", "tt", 27.0, points, tmp_path)
    for name in ("cgd_ac", "cdd_ac", "id"):
        print(f"{name}: 8 units {units[name] / one[name]:.4f} times one unit, "
              f"one device of 16 fingers {fingers[name] / one[name]:.4f} times")
    for name in ("cgd_ac", "cdd_ac", "gm", "id"):
        assert units[name] == pytest.approx(8 * one[name], rel=1e-3), name
    assert fingers["cgd_ac"] < 0.9 * units["cgd_ac"]


def test_sg13g2_noise_by_a_second_method(tmp_path):
    """Hold .noise to the PSP103 model's own noise densities at one operating point."""
    kit = kits.load("sg13g2")
    grid = lut.load_grid(kit)
    point = Point(1.5, 4, grid.fingers, grid.finger_width, 1.1, 1.5, 0.4)
    values = simulate(kit, "sg13_hv_nmos", "tt", 27.0, [point], tmp_path)[0]
    flicker = values["noise_flicker_1hz"] / values["op_flicker"] - 1
    thermal = values["noise_thermal"] / values["op_thermal"] - 1
    print(f"flicker at 1 Hz: .noise {values['noise_flicker_1hz']:.4g}, sfl {values['op_flicker']:.4g} A^2/Hz "
          f"({100 * flicker:+.2f} %); white: .noise {values['noise_thermal']:.4g}, "
          f"sid {values['op_thermal']:.4g} A^2/Hz ({100 * thermal:+.2f} %)")
    assert abs(flicker) <= SECOND_METHOD_LIMIT
    assert abs(thermal) <= SECOND_METHOD_LIMIT


# Environment and missing files

@pytest.mark.parametrize("pdk", ["sky130A", None], ids=["PDK of the other kit", "PDK unset"])
def test_sg13g2_runs_whatever_pdk_says(tmp_path, monkeypatch, pdk):
    if pdk is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", pdk)
    kit = kits.load("sg13g2")
    written, _, _ = lut.build(kit, lut.load_grid(kit, POINT_GRID), tmp_path, workers=1, command="tests")
    assert [path.name for path in written] == ["sg13_hv_nmos_tt_t27.npz"]
    assert lut.Table(written[0]).at(1.5, 0.8, 0.75, 0.25)["id"] > 0


def test_a_run_without_its_osdi_model_names_its_folder_and_writes_nothing(tmp_path, monkeypatch, pdk_without):
    real = kits.load("sg13g2")
    grid = lut.load_grid(real, POINT_GRID)
    out = tmp_path / "tables"
    lut.build(real, grid, out, workers=1, command="tests")
    before = {path.name: path.read_bytes() for path in out.glob("*.npz")}

    # Load the kit from a copy of the PDK, then take PSP103 away as if it were lost after the check
    root = pdk_without("ihp-sg13g2", "libs.tech/ngspice/osdi/psp103.osdi")
    osdi = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    osdi.symlink_to(real.root / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi")
    monkeypatch.setenv("PDK_ROOT", str(root))
    broken = dataclasses.replace(kits.load("sg13g2"), osdi=())
    osdi.unlink()
    with pytest.raises(ngspice.RunError, match=r"runs/sg13_hv_nmos_tt_t27: ngspice exited with 1") as error:
        lut.build(broken, grid, out, workers=1, command="tests")
    print(error.value)
    assert {path.name: path.read_bytes() for path in out.glob("*.npz")} == before


# Reading a run

def test_a_finished_run_reads(point_run):
    kit, grid, batch, folder, status = point_run
    arrays, noise = read_batch(kit, grid, batch, folder, status)
    print(f"{folder.name}: ID {arrays['id'].min():.3g} to {arrays['id'].max():.3g} A")
    assert arrays["id"].shape == (2, 3, 2, 2)
    assert noise["thermal"].shape == (2, 2, 2, 2)
    assert np.all(np.isfinite(noise["thermal"]))


def corrupt(point_run, tmp_path, change):
    """Copy the run folder, damage the copy and return a reader of it; change may return an exit status."""
    kit, grid, batch, folder, status = point_run
    copy = tmp_path / "corrupt" / folder.name
    shutil.copytree(folder, copy)
    changed = change(copy)
    return lambda: read_batch(kit, grid, batch, copy, changed if isinstance(changed, int) else status)


def truncate(path, keep):
    data = path.read_bytes()
    path.write_bytes(data[:int(len(data) * keep)])


def rename_vector(path, old, new):
    """Rename a vector in every plot header of a raw file."""
    path.write_bytes(path.read_bytes().replace(old.encode(), new.encode()))


@pytest.mark.parametrize("change, message", [
    (lambda folder: truncate(folder / "sweep_1.raw", 0.8), "sweep_1.raw.* is truncated"),
    (lambda folder: (folder / "sweep_0.raw").unlink(), "sweep_0.raw is missing"),
    (lambda folder: truncate(folder / "noise.raw", 0.6), "noise.raw"),
    (lambda folder: rename_vector(folder / "sweep_0.raw", "[gm]", "[gx]"), r"vector .*\[gm\] is missing"),
    (lambda folder: rename_vector(folder / "sweep_0.raw", "No. Points", "No. Pointz"), "unparsed header line"),
    (lambda folder: rename_vector(folder / "noise.raw", "_flicker", "_flickex"), "no flicker generator"),
    (lambda folder: 1, "ngspice exited with 1"),
])
def test_a_damaged_run_fails_naming_its_folder(point_run, tmp_path, change, message):
    read = corrupt(point_run, tmp_path, change)
    with pytest.raises(ngspice.RunError, match=f"corrupt/sg13_hv_nmos_tt_t27: .*{message}") as error:
        read()
    print(error.value)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:text.index(ngspice.END_MARKER)], "the log stops before"),
    (lambda text: text + "sahel: gm not-a-number\n", "unparsed line 'sahel: gm not-a-number'"),
    (lambda text: text + "sahel: half a line\n", "unparsed line"),
    (lambda text: text + "Error: no such vector\n", "Error: no such vector"),
])
def test_a_damaged_log_fails_naming_its_folder(point_run, tmp_path, edit, message):
    def change(folder):
        log = folder / ngspice.LOG
        log.write_text(edit(log.read_text()))

    read = corrupt(point_run, tmp_path, change)
    with pytest.raises(ngspice.RunError, match=f"corrupt/sg13_hv_nmos_tt_t27: {message}") as error:
        read()
    print(error.value)


def test_a_complex_plot_is_refused(point_run, tmp_path):
    _, _, _, folder, _ = point_run
    path = tmp_path / "complex.raw"
    path.write_bytes((folder / "sweep_0.raw").read_bytes().replace(b"Flags: real", b"Flags: complex", 1))
    with pytest.raises(rawfile.RawError, match="only real data is read"):
        rawfile.read(path)


# The committed table

def test_the_committed_table_is_what_the_tool_makes(tmp_path):
    kit = kits.load("sky130")
    grid = lut.load_grid(kit, CASES / "tiny_sky130.toml")
    written, _, _ = lut.build(kit, grid, tmp_path, workers=1, command="tests")
    fresh = lut.Table(written[0])
    committed = lut.Table(CASES / "tiny" / written[0].name)
    for name in fresh.arrays:
        assert np.allclose(fresh.arrays[name], committed.arrays[name], rtol=1e-6, atol=0), name
    for name in fresh.noise:
        assert np.allclose(fresh.noise[name], committed.noise[name], rtol=1e-9, atol=0, equal_nan=True), name
    for key in ("grid", "noise_grid", "models", "ngspice", "finger_width", "fingers", "length_bins"):
        assert fresh.header[key] == committed.header[key], key
