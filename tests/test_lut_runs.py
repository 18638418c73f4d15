"""Lookup tables built with ngspice and held to direct runs."""

import dataclasses
import math
import shutil

import numpy as np
import pytest

from sahel_gmid import kit as kits
from sahel_gmid import lut, ngspice, rawfile
from sahel_gmid.design import ROOT
from sahel_gmid.lutcheck import AC_LIMITS, DIRECT_LIMITS, Point, Row, check_tables, simulate

CASES = ROOT / "tests" / "cases" / "lut"
BUILD = ROOT / "build" / "tests" / "lut"
POINT_GRID = CASES / "point_sg13g2.toml"

# The SG13G2 model's own noise densities against .noise, at one point
SECOND_METHOD_LIMIT = 0.10

# The SKY130 second methods run one unit at a point of the small grid and of
# the committed tiny grid, on the fine grid and on the noise grid of both
SKY130_POINT = {"l": 1.5, "vgs": 1.6, "vds": 1.5, "vsb": 0.4}
SKY130_NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
SKY130_PMOS = "sky130_fd_pr__pfet_g5v0d10v5"

# Table against the second methods. A factor of 2 or a swapped split lies far outside.
SPLIT_LIMIT = 0.05
VTH_LIMIT = 0.03
VDSAT_LIMIT = 0.10

# Read a spectrum as white noise and one power law only where that model
# holds every point within FIT_LIMIT, each part holds FLOOR_SHARE of the
# density at its end of the sweep, and the fit has settled
FIT_LIMIT = 0.02
FLOOR_SHARE = 0.9
FIT_ROUNDS = 20
FLICKER_EXPONENTS = (0.5, 2.0)

# The sweeps of the second-method deck
SPECTRUM = {"start": 1.0, "stop": 1e9, "per_decade": 2}
TRANSFER = {"vds": 0.05, "stop": 3.0, "step": 0.01}
OUTPUT = {"stop": 0.3, "step": 0.005, "window": 0.06}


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
    """Hold the sized tables to direct runs of the same devices.

    Both sides read the model through the same [spice] recipes of the kit,
    so these rows check the interpolation and the scaling by units only. A
    wrong recipe for VTH or VDSAT or a wrong white and flicker split passes
    here, and the second methods below catch it.
    """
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


# Second methods on SKY130

def split_spectrum(frequency, density):
    """Split a drain noise spectrum into a white floor and a flicker law K f^-a by its shape alone.

    The flicker law is fitted to the three lowest frequencies less the
    floor, and the floor is the two highest less the flicker law, in turn
    for a fixed number of rounds. Raises ValueError on a spectrum that this
    model does not describe.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 8:
        raise ValueError(f"a spectrum needs 8 or more frequencies with a density each, not {density.shape}")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.diff(frequency) > 0)
            and frequency[0] > 0):
        raise ValueError("the spectrum holds a density that is not positive, or its frequencies do not ascend")
    low, high = slice(0, 3), slice(-2, None)
    white = 0.0
    for _ in range(FIT_ROUNDS):
        flicker = density[low] - white
        if not np.all(flicker > 0):
            raise ValueError("the lowest frequencies hold no flicker noise above the white floor")
        slope, intercept = np.polyfit(np.log(frequency[low]), np.log(flicker), 1)
        exponent, coefficient = -slope, math.exp(intercept)
        previous, white = white, float(np.mean(density[high] - coefficient * frequency[high] ** -exponent))
        if not white > 0:
            raise ValueError("the highest frequencies hold no white floor above the flicker law")
    if not FLICKER_EXPONENTS[0] <= exponent <= FLICKER_EXPONENTS[1]:
        raise ValueError(f"the low frequencies fall as f^-{exponent:.3g}, not as flicker noise")
    if abs(white / previous - 1) > 1e-6:
        raise ValueError(f"the fit has not settled after {FIT_ROUNDS} rounds")

    # Check the model at every frequency and the share of each part at its end
    model = white + coefficient * frequency ** -exponent
    misfit = float(np.max(np.abs(model / density - 1)))
    if misfit > FIT_LIMIT:
        raise ValueError(f"white noise and one power law miss the spectrum by {100 * misfit:.2f} %")
    if white / density[-1] < FLOOR_SHARE:
        raise ValueError(f"the spectrum does not reach its white floor by {frequency[-1]:g} Hz")
    if coefficient * frequency[0] ** -exponent / density[0] < FLOOR_SHARE:
        raise ValueError(f"flicker noise does not dominate at {frequency[0]:g} Hz")
    return {"thermal": white, "flicker_1hz": coefficient, "flicker_100khz": coefficient * 1e5 ** -exponent,
            "exponent": exponent, "misfit": misfit}


def threshold_by_extrapolation(vgs, current, vds):
    """VTH by extrapolating ID in the linear region from the peak of gm: VGS - ID/gm - VDS/2 there."""
    vgs, current = np.abs(np.asarray(vgs, dtype=float)), np.abs(np.asarray(current, dtype=float))
    if vgs.ndim != 1 or vgs.shape != current.shape or vgs.size < 5:
        raise ValueError(f"a transfer sweep needs 5 or more points, not {current.shape}")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(vgs)) and np.all(np.diff(vgs) > 0)):
        raise ValueError("the transfer sweep holds a value that is not a number, or VGS does not ascend")
    gm = np.gradient(current, vgs, edge_order=2)
    peak = int(np.argmax(gm))
    if peak in (0, vgs.size - 1) or not gm[peak] > 0:
        raise ValueError(f"gm peaks at the end of the sweep, VGS = {vgs[peak]:g} V")
    return float(vgs[peak] - current[peak] / gm[peak] - vds / 2)


def saturation_by_extrapolation(vds, current, window):
    """VDSAT as the VDS where the current stops rising, by extrapolating gds over the first window to zero."""
    vds, current = np.abs(np.asarray(vds, dtype=float)), np.abs(np.asarray(current, dtype=float))
    if vds.ndim != 1 or vds.shape != current.shape:
        raise ValueError(f"an output sweep needs a current at each VDS, not {current.shape}")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(vds)) and np.all(np.diff(vds) > 0)):
        raise ValueError("the output sweep holds a value that is not a number, or VDS does not ascend")
    inside = vds <= window + 1e-12
    if np.count_nonzero(inside) < 5 or vds.size <= np.count_nonzero(inside):
        raise ValueError(f"the output sweep needs 5 or more points within {window:g} V and some beyond")
    gds = np.gradient(current, vds, edge_order=2)
    slope, intercept = np.polyfit(vds[inside], gds[inside], 1)
    if not (slope < 0 and intercept > 0):
        raise ValueError("gds does not fall with VDS in the linear region")
    return float(-intercept / slope)


def second_method_run(kit, grid, device, point):
    """One unit at the point: a .noise spectrum, a linear-region VGS sweep and a VDS sweep of the linear region."""
    sign = kit.device(device).sign
    decades = round(math.log10(SPECTRUM["stop"] / SPECTRUM["start"]))
    transfer_rows = round(TRANSFER["stop"] / TRANSFER["step"]) + 1
    output_rows = round(OUTPUT["stop"] / OUTPUT["step"]) + 1
    text = "\n".join([
        f"* sahel tests: second methods for {device} at tt, 27 C",
        f".lib {kit.library} {kit.section('tt')}",
        ".temp 27",
        "",
        f"vg g 0 dc {sign * point['vgs']:.9g} ac 1",
        f"vd d 0 dc {sign * point['vds']:.9g} ac 0",
        "vs s 0 dc 0 ac 0",
        f"vb b 0 dc {-sign * point['vsb']:.9g} ac 0",
        "hsense sense 0 vd 1",
        f"x0 d g s b {device} w={kit.size(grid.fingers * grid.finger_width)} l={kit.size(point['l'])} "
        f"{kit.fingers_parameter}={grid.fingers}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* Write the whole circuit's output noise, which names no generator",
        f"noise v(sense) vg dec {SPECTRUM['per_decade']} {SPECTRUM['start']:g} {SPECTRUM['stop']:g} 1",
        "setplot noise1",
        "wrdata spectrum.txt onoise_spectrum",
        "destroy all",
        "",
        "* Sweep VGS in the linear region",
        f"alter vd dc = {sign * TRANSFER['vds']:g}",
        f"dc vg 0 {sign * TRANSFER['stop']:g} {sign * TRANSFER['step']:g}",
        "wrdata transfer.txt i(vd)",
        "destroy all",
        "",
        "* Sweep VDS at the point's VGS",
        f"dc vd 0 {sign * OUTPUT['stop']:g} {sign * OUTPUT['step']:g}",
        "wrdata output.txt i(vd)",
        "",
        f"echo \"{ngspice.END_MARKER}\"",
        ".endc",
        ".end",
        "",
    ])
    tables = (ngspice.Table("spectrum.txt", ("frequency", "onoise_spectrum"), decades * SPECTRUM["per_decade"] + 1),
              ngspice.Table("transfer.txt", ("v-sweep", "i(vd)"), transfer_rows),
              ngspice.Table("output.txt", ("v-sweep", "i(vd)"), output_rows))
    return ngspice.Run(f"second_{device}", "second.spice", text, tables=tables, meta={"device": device})


@pytest.fixture(scope="module")
def second_methods(tmp_path_factory):
    """Run the second-method deck of both SKY130 devices side by side, one folder each."""
    kit = kits.load("sky130")
    grid = lut.load_grid(kit, CASES / "small_sky130.toml")
    runs = [second_method_run(kit, grid, device, SKY130_POINT) for device in (SKY130_NMOS, SKY130_PMOS)]
    results = ngspice.run_all(kit, runs, tmp_path_factory.mktemp("second_methods"), workers=2)
    figures = {}
    for result in results.values():
        spectrum, transfer, output = (result.tables[name] for name in ("spectrum.txt", "transfer.txt", "output.txt"))
        values = split_spectrum(spectrum[:, 0], spectrum[:, 1] ** 2)
        values["vth"] = threshold_by_extrapolation(transfer[:, 0], transfer[:, 1], TRANSFER["vds"])
        values["vdsat"] = saturation_by_extrapolation(output[:, 0], output[:, 1], OUTPUT["window"])
        print(f"{result.folder.name}: ran in {result.seconds:.1f} s, white {values['thermal']:.4g} A^2/Hz, "
              f"flicker {values['flicker_1hz']:.4g} A^2/Hz at 1 Hz with exponent {values['exponent']:.3f}, "
              f"fit within {100 * values['misfit']:.2f} %, VTH {values['vth']:.4f} V, VDSAT {values['vdsat']:.4f} V")
        figures[result.run.meta["device"]] = values
    return figures


def table_figures(table, point):
    """The table's noise columns at a point of its noise grid, read without interpolation, with VTH and VDSAT."""
    index = []
    for name in ("l", "vgs", "vds", "vsb"):
        match = np.nonzero(np.abs(table.noise_axes[name] - point[name]) < 1e-9)[0]
        assert match.size == 1, f"{table.path.name}: {name} = {point[name]:g} is not a point of the noise grid"
        index.append(int(match[0]))
    values = {name: float(table.noise[name][tuple(index)]) for name in lut.NOISE_QUANTITIES}
    values.update({name: table.at(**point)[name] for name in ("vth", "vdsat")})
    return values


def noise_split_rows(table, second):
    return [Row(name, "spectrum fit", table[name], second[name], SPLIT_LIMIT) for name in lut.NOISE_QUANTITIES]


def threshold_rows(table, second):
    return [Row("vth", "linear-region extrapolation", table["vth"], second["vth"], VTH_LIMIT),
            Row("vdsat", "gds extrapolation", table["vdsat"], second["vdsat"], VDSAT_LIMIT)]


def failures(label, rows):
    """Print every row and return the names of those that fail."""
    for row in rows:
        print(f"{label}: {row.name} table {row.table:.4g}, {row.against} {row.ngspice:.4g}, "
              f"ratio {row.table / row.ngspice:.4f} ({100 * row.error:+.2f} %, limit {100 * row.limit:g} %), "
              f"{'pass' if row.passed else 'FAIL'}")
    return sorted(row.name for row in rows if not row.passed)


@pytest.mark.parametrize("small", ["sky130"], indirect=True)
def test_sky130_noise_split_by_a_second_method(small, second_methods):
    """Hold the table's white and flicker columns to a fit of the whole .noise spectrum from 1 Hz to 1 GHz."""
    _, _, tables, _ = small
    for device in (SKY130_NMOS, SKY130_PMOS):
        table = table_figures(tables[(device, "tt", 27.0)], SKY130_POINT)
        assert failures(device, noise_split_rows(table, second_methods[device])) == []


@pytest.mark.parametrize("small", ["sky130"], indirect=True)
def test_sky130_vth_and_vdsat_by_a_second_method(small, second_methods):
    """Hold the table's VTH and VDSAT to the extrapolated linear-region current of a VGS and a VDS sweep."""
    _, _, tables, _ = small
    for device in (SKY130_NMOS, SKY130_PMOS):
        table = table_figures(tables[(device, "tt", 27.0)], SKY130_POINT)
        assert failures(device, threshold_rows(table, second_methods[device])) == []


def swap(values, first, second):
    return {**values, first: values[second], second: values[first]}


@pytest.mark.parametrize("small", ["sky130"], indirect=True)
@pytest.mark.parametrize("bug, caught", [
    (lambda noise: swap(noise, "thermal", "flicker_100khz"), ["flicker_100khz", "thermal"]),
    (lambda noise: {**noise, "flicker_1hz": 2 * noise["flicker_1hz"], "flicker_100khz": 2 * noise["flicker_100khz"]},
     ["flicker_100khz", "flicker_1hz"]),
    (lambda noise: {**noise, "thermal": 0.5 * noise["thermal"]}, ["thermal"]),
    (lambda noise: swap(noise, "flicker_1hz", "flicker_100khz"), ["flicker_100khz", "flicker_1hz"]),
], ids=["white and flicker swapped", "flicker doubled", "white halved", "flicker frequencies swapped"])
def test_the_noise_split_check_catches_a_wrong_table_column(small, second_methods, monkeypatch, bug, caught):
    _, _, tables, _ = small
    table = tables[(SKY130_NMOS, "tt", 27.0)]
    monkeypatch.setattr(table, "noise", bug(table.noise))
    found = failures(f"{SKY130_NMOS} with the bug", noise_split_rows(table_figures(table, SKY130_POINT),
                                                                    second_methods[SKY130_NMOS]))
    assert found == caught


@pytest.mark.parametrize("recipe, noise_caught, threshold_caught", [
    (lambda kit: dataclasses.replace(kit, flicker="id"), ["flicker_100khz", "flicker_1hz", "thermal"], []),
    (lambda kit: dataclasses.replace(kit, recipes=swap(kit.recipes, "vth", "vdsat")), [], ["vdsat", "vth"]),
], ids=["flicker read from the channel generator", "vth and vdsat recipes swapped"])
def test_the_second_methods_catch_a_wrong_kit_recipe(second_methods, tmp_path, recipe, noise_caught,
                                                     threshold_caught):
    """The committed tiny table passes both second methods, and a tiny table built with a wrong recipe fails."""
    kit = kits.load("sky130")
    grid = lut.load_grid(kit, CASES / "tiny_sky130.toml")
    second = second_methods[SKY130_NMOS]
    committed = table_figures(lut.Table(CASES / "tiny" / f"{SKY130_NMOS}_tt_t27.npz"), SKY130_POINT)
    assert failures("committed tiny table", noise_split_rows(committed, second) + threshold_rows(committed, second)) == []

    written, _, _ = lut.build(recipe(kit), grid, tmp_path, workers=1, command="tests: a wrong recipe")
    broken = table_figures(lut.Table(written[0]), SKY130_POINT)
    assert failures("tiny table of the wrong recipe", noise_split_rows(broken, second)) == noise_caught
    assert failures("tiny table of the wrong recipe", threshold_rows(broken, second)) == threshold_caught


# The second methods' own arithmetic

FREQUENCIES = 10 ** np.arange(0, 9.25, 0.5)


def spectrum(white=7e-24, coefficient=7.2e-18, exponent=0.89):
    return white + coefficient * FREQUENCIES ** -exponent


def test_a_spectrum_splits_into_its_white_floor_and_flicker_law():
    found = split_spectrum(FREQUENCIES, spectrum())
    print(f"white {found['thermal']:.6g}, flicker {found['flicker_1hz']:.6g} at 1 Hz, exponent {found['exponent']:.6f}")
    assert found["thermal"] == pytest.approx(7e-24, rel=1e-6)
    assert found["flicker_1hz"] == pytest.approx(7.2e-18, rel=1e-6)
    assert found["flicker_100khz"] == pytest.approx(7.2e-18 * 1e5 ** -0.89, rel=1e-6)


def bump(density, changes):
    density = density.copy()
    for index, factor in changes:
        density[index] *= factor
    return density


@pytest.mark.parametrize("frequency, density, message", [
    (FREQUENCIES, bump(spectrum(), [(9, math.nan)]), "not positive"),
    (FREQUENCIES, bump(spectrum(), [(9, 0.0)]), "not positive"),
    (FREQUENCIES[::-1], spectrum()[::-1], "do not ascend"),
    (FREQUENCIES[:7], spectrum()[:7], "8 or more frequencies"),
    (FREQUENCIES, spectrum()[:-1], "8 or more frequencies"),
    (FREQUENCIES, spectrum(coefficient=0.0), "not as flicker noise"),
    (FREQUENCIES, spectrum(exponent=2.1), "not as flicker noise"),
    (FREQUENCIES, spectrum(white=1e-26), "does not reach its white floor"),
    (FREQUENCIES, spectrum(white=1e-18), "does not dominate at 1 Hz"),
    (FREQUENCIES, bump(spectrum(), [(9, 1.021)]), "miss the spectrum by 2.06 %"),
    (FREQUENCIES, bump(spectrum(), [(6, 1.03), (12, 1.01)]), "miss the spectrum by 2.91 %"),
    (FREQUENCIES, bump(spectrum(), [(6, 1.01), (12, 1.03)]), "miss the spectrum by 2.91 %"),
], ids=["not a number", "zero", "descending", "too few points", "unequal lengths", "no flicker", "too steep",
        "no white floor", "no flicker at 1 Hz", "just past the fit limit", "larger miss first",
        "larger miss last"])
def test_a_spectrum_that_is_not_white_and_flicker_fails(frequency, density, message):
    with pytest.raises(ValueError, match=message) as error:
        split_spectrum(frequency, density)
    print(error.value)


def test_a_spectrum_just_inside_the_fit_limit_splits():
    found = split_spectrum(FREQUENCIES, bump(spectrum(), [(9, 1.019)]))
    print(f"a point 1.9 % high: fit within {100 * found['misfit']:.2f} %")
    assert found["misfit"] == pytest.approx(1 - 1 / 1.019, rel=1e-6)


def linear_region(vgs, threshold=0.95, vds=0.05, smoothing=0.03, degradation=0.3):
    """A linear-region current with a smooth threshold and mobility degradation."""
    overdrive = smoothing * np.log1p(np.exp((vgs - threshold - vds / 2) / smoothing))
    return 1e-4 * vds * overdrive / (1 + degradation * overdrive)


def test_the_threshold_is_the_extrapolated_linear_region_current():
    vgs = np.arange(0, 3.001, 0.01)
    found = threshold_by_extrapolation(vgs, linear_region(vgs), 0.05)
    print(f"threshold of the synthetic device 0.95 V, found {found:.4f} V")
    assert found == pytest.approx(0.95, abs=0.01)
    assert threshold_by_extrapolation(-vgs, -linear_region(vgs), 0.05) == found


@pytest.mark.parametrize("vgs, current, message", [
    (np.arange(0, 0.9, 0.01), linear_region(np.arange(0, 0.9, 0.01)), "gm peaks at the end"),
    (np.arange(0, 0.04, 0.01), linear_region(np.arange(0, 0.04, 0.01)), "5 or more points"),
    (np.arange(0, 3.001, 0.01), bump(linear_region(np.arange(0, 3.001, 0.01)), [(100, math.nan)]),
     "not a number"),
], ids=["below threshold", "too few points", "not a number"])
def test_a_transfer_sweep_without_a_threshold_fails(vgs, current, message):
    with pytest.raises(ValueError, match=message) as error:
        threshold_by_extrapolation(vgs, current, 0.05)
    print(error.value)


def square_law(vds, overdrive=0.48):
    """A square-law output curve, whose linear-region gds falls to zero at the overdrive."""
    vds = np.minimum(vds, overdrive)
    return 1e-3 * (overdrive * vds - vds ** 2 / 2)


def test_vdsat_is_where_the_linear_region_gds_falls_to_zero():
    vds = np.arange(0, 0.3001, 0.005)
    found = saturation_by_extrapolation(vds, square_law(vds), 0.06)
    print(f"VDSAT of the square-law device 0.48 V, found {found:.6f} V")
    assert found == pytest.approx(0.48, rel=1e-9)
    assert saturation_by_extrapolation(-vds, -square_law(vds), 0.06) == found


@pytest.mark.parametrize("vds, current, window, message", [
    (np.arange(0, 0.3001, 0.005), np.full(61, 1e-5), 0.06, "does not fall"),
    (np.arange(0, 0.3001, 0.005), square_law(np.arange(0, 0.3001, 0.005)), 0.015, "5 or more points"),
    (np.arange(0, 0.0601, 0.005), square_law(np.arange(0, 0.0601, 0.005)), 0.06, "some beyond"),
    (np.arange(0, 0.3001, 0.005), bump(square_law(np.arange(0, 0.3001, 0.005)), [(3, math.nan)]), 0.06,
     "not a number"),
], ids=["flat", "window too short", "sweep too short", "not a number"])
def test_an_output_sweep_without_a_linear_region_fails(vds, current, window, message):
    with pytest.raises(ValueError, match=message) as error:
        saturation_by_extrapolation(vds, current, window)
    print(error.value)


@pytest.mark.parametrize("rows, name, limit", [
    *[(noise_split_rows, name, SPLIT_LIMIT) for name in lut.NOISE_QUANTITIES],
    (threshold_rows, "vth", VTH_LIMIT), (threshold_rows, "vdsat", VDSAT_LIMIT),
])
def test_a_second_method_row_fails_just_past_its_limit(rows, name, limit):
    second = {key: 1.0 for key in (*lut.NOISE_QUANTITIES, "vth", "vdsat")}
    for sign in (1, -1):
        assert failures("just inside", rows({**second, name: 1 + sign * 0.99 * limit}, second)) == []
        assert failures("just past", rows({**second, name: 1 + sign * 1.01 * limit}, second)) == [name]
    assert failures("not a number", rows({**second, name: math.nan}, second)) == [name]
    with pytest.raises(KeyError):
        rows({key: value for key, value in second.items() if key != name}, second)


def test_a_point_off_the_noise_grid_is_refused():
    table = lut.Table(CASES / "tiny" / f"{SKY130_NMOS}_tt_t27.npz")
    with pytest.raises(AssertionError, match="vgs = 1.5 is not a point of the noise grid"):
        table_figures(table, {**SKY130_POINT, "vgs": 1.5})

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
