"""Hand-sizing study figures."""

import dataclasses
import importlib.util
import math
import re

import numpy as np
import pytest

from sahel_gmid import kit as kits
from sahel_gmid import ngspice
from sahel_gmid.design import ROOT, DesignError

SPEC = importlib.util.spec_from_file_location("hand_sizing", ROOT / "benches" / "device" / "hand_sizing.py")
hand_sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(hand_sizing)

LOW, HIGH = hand_sizing.CURRENTS


def device(gm_low, noise_low, noise_high=None):
    """A device record with gm and noise at the two study currents"""
    return {LOW: {"gm": gm_low, "vn100k": noise_low},
            HIGH: {"gm": 2 * gm_low, "vn100k": noise_high or noise_low}}


# Port noise

def test_port_noise_matches_a_hand_sum():
    nmos = device(400e-6, 10e-9, 9e-9)
    pmos = device(300e-6, 8e-9, 7e-9)
    only_n, only_p, both = hand_sizing.port_noise(nmos, pmos)

    # Sum the two pairs by hand, 2 sqrt((gN vN)^2 + (gP vP)^2) / (gN + gP)
    hand = 2 * math.sqrt((400e-6 * 10e-9) ** 2 + (300e-6 * 8e-9) ** 2) / 700e-6
    print(f"both pairs {both * 1e9:.3f} nV/rtHz, by hand {hand * 1e9:.3f} nV/rtHz")
    assert both == pytest.approx(13.328e-9, rel=1e-3)
    assert both == pytest.approx(hand, rel=1e-12)
    assert only_n == pytest.approx(18e-9)
    assert only_p == pytest.approx(14e-9)


# Size choice

def study(monkeypatch, nmos):
    """Patch the candidates to the given NMOS sizes and one quiet PMOS size.

    With equal gm and a noiseless PMOS pair, the both-pairs figure equals
    the NMOS device density, so each case sets that figure directly.
    """
    pmos_size = (96.0, 2.0)
    monkeypatch.setattr(hand_sizing, "NMOS_SIZES", [size for size, _ in nmos])
    monkeypatch.setattr(hand_sizing, "NMOS_ADDED_SIZES", [])
    monkeypatch.setattr(hand_sizing, "PMOS_SIZES", [pmos_size])
    devices = {(hand_sizing.PMOS, pmos_size, "ff85"): device(1e-3, 0.0)}
    for size, both in nmos:
        devices[(hand_sizing.NMOS, size, "ff85")] = device(1e-3, both)
    return devices


@pytest.mark.parametrize("order", [1, -1])
def test_least_area_wins_among_meeting_sizes(monkeypatch, order):
    nmos = [((128.0, 2.0), 14.0e-9), ((320.0, 2.0), 12.0e-9)][::order]
    n_size, _, noise, meets = hand_sizing.choose_sizes(study(monkeypatch, nmos))
    print(f"order {order}: chose {n_size}, {noise[2] * 1e9:.2f} nV/rtHz")
    assert n_size == (128.0, 2.0)
    assert meets


@pytest.mark.parametrize("small, large, chosen", [
    (15.01e-9, 14.99e-9, (320.0, 2.0)),
    (14.99e-9, 15.01e-9, (128.0, 2.0)),
])
def test_budget_edge(monkeypatch, small, large, chosen):
    nmos = [((128.0, 2.0), small), ((320.0, 2.0), large)]
    n_size, _, noise, meets = hand_sizing.choose_sizes(study(monkeypatch, nmos))
    print(f"128/2 at {small * 1e9:.2f}, 320/2 at {large * 1e9:.2f} nV/rtHz: chose {n_size}")
    assert n_size == chosen
    assert meets
    assert noise[2] == pytest.approx(14.99e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_no_size_meets_gives_the_quietest(monkeypatch, order):
    nmos = [((128.0, 2.0), 18e-9), ((320.0, 2.0), 16e-9)][::order]
    n_size, _, noise, meets = hand_sizing.choose_sizes(study(monkeypatch, nmos))
    assert n_size == (320.0, 2.0)
    assert not meets
    assert noise[2] == pytest.approx(16e-9)


# Finger choice

def split_values(errors):
    variants, values = {}, {}
    size = (128.0, 2.0)
    variants["0_whole_nf1"] = (*size, "whole_nf1")
    values["id_0_whole_nf1"] = 50e-6
    for fingers, error in errors.items():
        key = f"0_units_nf{fingers}"
        variants[key] = (*size, f"units_nf{fingers}")
        values[f"id_{key}"] = 50e-6 * (1 + error)
    return values, variants, size


@pytest.mark.parametrize("errors, chosen", [
    ({2: 0.005, 4: 0.003}, 4),
    ({2: 0.003, 4: 0.005}, 2),
    ({2: 0.0101, 4: -0.02}, 2),
    ({2: -0.02, 4: 0.0101}, 4),
])
def test_fingers_with_the_least_split_error(errors, chosen):
    fingers, measured = hand_sizing.choose_fingers(*split_values(errors))
    print(f"split errors {errors}: chose nf={fingers}")
    assert fingers == chosen
    assert measured == pytest.approx(errors)


# Handover figures

def pair_table(vdd, gm_n, gm_p):
    vcm = np.round(np.arange(hand_sizing.VCM_MARGIN, vdd - hand_sizing.VCM_MARGIN + 1e-9,
                             hand_sizing.VCM_STEP), 6)
    columns = hand_sizing.pair_columns()
    table = np.zeros((vcm.size, 1 + len(columns)))
    table[:, 0] = vcm
    for index, (name, quantity) in enumerate(columns, start=1):
        value = {"id": 25e-6, "gm": 1e-3, "vds": 1.0, "vdsat": 0.1}[quantity]
        table[:, index] = value
        if quantity == "gm" and name in ("xna", "xnb"):
            table[:, index] = gm_n(vcm) / 2
        if quantity == "gm" and name in ("xpa", "xpb"):
            table[:, index] = gm_p(vcm) / 2
    return table


def test_handover_slope_and_cmrr_match_a_hand_derivative():
    # NMOS share 2v / (3 + v) has the slope 6 / (3 + v)^2
    table = pair_table(3.0, lambda v: 2e-3 * v, lambda v: 1e-3 * (3 - v))
    figures = hand_sizing.pair_figures(table, 3.0, 2e-3)
    slope_middle = 6 / 4.5 ** 2
    cmrr_middle = 20 * math.log10(1 / (slope_middle * 2e-3))
    print(f"slope {figures['slope_middle']:.4f}/V against {slope_middle:.4f}/V, "
          f"CMRR {figures['cmrr_middle']:.2f} dB against {cmrr_middle:.2f} dB")
    assert figures["fraction_middle"] == pytest.approx(2 / 3, abs=1e-6)
    assert figures["slope_middle"] == pytest.approx(slope_middle, rel=1e-3)
    assert figures["cmrr_middle"] == pytest.approx(cmrr_middle, abs=0.01)
    assert figures["sum_ratio"] == pytest.approx(4.95 / 4.05, rel=1e-6)


@pytest.mark.parametrize("gm_n, gm_p, worst_vcm", [
    (lambda v: 2e-3 * v, lambda v: 1e-3 * (3 - v), 1.05),
    (lambda v: 2e-3 * (3 - v), lambda v: 1e-3 * v, 1.95),
])
def test_worst_slope_is_found_at_either_window_edge(gm_n, gm_p, worst_vcm):
    figures = hand_sizing.pair_figures(pair_table(3.0, gm_n, gm_p), 3.0, 2e-3)
    print(f"worst slope {figures['slope_window']:.4f}/V at {figures['worst_vcm']:.2f} V")
    assert figures["worst_vcm"] == pytest.approx(worst_vcm, abs=1e-6)
    assert figures["slope_window"] == pytest.approx(6 / 4.05 ** 2, rel=2e-3)
    assert figures["cmrr_window"] < figures["cmrr_middle"]


# Runs of the study

@pytest.fixture(scope="module")
def sky130():
    return kits.load("sky130")


@pytest.fixture(scope="module")
def sg13g2():
    return kits.load("sg13g2")


def echoed_keys(text):
    """The figure names that a deck echoes, with $target in place of the current."""
    return re.findall(r'echo "sahel: (\S+) \$&', text)


def test_the_device_run_expects_what_its_deck_echoes(sky130):
    run = hand_sizing.device_run(sky130, "point", hand_sizing.NMOS, 40.0, 1.0, "tt27")
    keys = echoed_keys(run.text)
    print(f"the deck echoes {keys}; the run expects {len(run.figures)} figures, first {run.figures[0]}")
    assert keys == [f"{key}_$target" for key in hand_sizing.OP_KEYS]
    assert set(run.figures) == {f"{key}_{current:g}" for key in hand_sizing.OP_KEYS for current in (LOW, HIGH)}
    assert "id_2.5e-05" in run.figures
    assert all(" " not in key for key in run.figures)
    assert f'echo "{ngspice.END_MARKER}"' in run.text
    assert "rndseed" not in run.text and "num_threads" not in run.text


def test_the_split_run_expects_what_its_deck_echoes(sky130):
    run = hand_sizing.split_run(sky130, "split", hand_sizing.PMOS, [(96.0, 2.0)], [1.2])
    keys = echoed_keys(run.text)
    print(f"the deck echoes {keys}")
    assert keys == list(run.figures)
    assert "id_0_units_nf2" in keys
    assert "x0_units_nf2_3 d0_units_nf2 g0 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 nf=2" in run.text


def test_the_pair_run_expects_its_table(sky130):
    run = hand_sizing.pair_run(sky130, "pair_ss_cold", "ss_cold", (128.0, 2.0, 8), (96.0, 2.0, 8), (128.0, 2.0, 8))
    table, = run.tables
    print(f"{table.file}: {table.rows} rows of {len(table.columns)} columns")
    assert table.file == "pair_sweep.txt"
    assert table.rows == 241
    assert table.columns[0] == "v-sweep"
    assert table.columns[1] == "@m.xna.msky130_fd_pr__nfet_g5v0d10v5[id]"
    assert len(table.columns) == 1 + len(hand_sizing.pair_columns())
    assert f"wrdata pair_sweep.txt {' '.join(table.columns[1:])}" in run.text
    assert ".lib /" in run.text and " ss\n" in run.text


def test_the_device_bench_gives_the_reference_point(sky130, tmp_path):
    """The SKY130 NMOS of 40/1 at 50 uA and tt, through the run layer, against doc/hand_sizing.md."""
    run = hand_sizing.device_run(sky130, "device_nmos_w40_l1_tt27", hand_sizing.NMOS, 40.0, 1.0, "tt27")
    result = ngspice.execute(sky130, run, tmp_path)
    point = hand_sizing.point(result.figures, HIGH)
    print(f"{result.folder.name}: gm/ID {point['gm'] / point['id']:.2f} /V, "
          f"{point['vn100k'] * 1e9:.2f} nV/rtHz at 100 kHz in {result.seconds:.1f} s")
    assert point["id"] == pytest.approx(HIGH, rel=1e-4)
    assert point["gm"] / point["id"] == pytest.approx(12.3, abs=0.05)
    assert point["vn100k"] == pytest.approx(22.47e-9, abs=0.005e-9)


# Port devices at the array sizes

def test_the_array_sizes_are_the_sky130_arrays():
    sizes = hand_sizing.array_sizes()
    print(f"array sizes {sizes}")
    assert sizes == {"n": (1024.0, 1.0, 16, 16), "p": (1024.0, 1.0, 16, 16)}


@pytest.mark.parametrize("text, message", [
    ("[quad_n]\nw = 1024.0\nl = 1.0\nunits = 16\nfingers = 16\n", r"missing table \[quad_p\]"),
    ("[quad_n]\nw = 1024.0\nl = 1.0\nunits = 16\n[quad_p]\n", r"'fingers' in \[quad_n\] must be a positive number"),
    ("[quad_n]\nw = 1024.0\nl = 1.0\nunits = 16\nfingers = 15.5\n[quad_p]\n",
     r"'fingers' in \[quad_n\] must be a whole number"),
])
def test_a_design_point_without_array_sizes_fails(tmp_path, text, message):
    path = tmp_path / "cfia.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=message) as error:
        hand_sizing.array_sizes(path)
    print(error.value)


@pytest.mark.parametrize("kit_name, nmos, pmos, instance, value", [
    ("sky130", "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "w=64 l=1 nf=16",
     "@m.xdut0.msky130_fd_pr__nfet_g5v0d10v5[gm]"),
    ("sg13g2", "sg13_hv_nmos", "sg13_hv_pmos", "w=64u l=1u ng=16", "@n.xdut0.nsg13_hv_nmos[gm]"),
])
def test_the_array_runs_follow_the_kit(kit_name, nmos, pmos, instance, value):
    kit = kits.load(kit_name)
    runs = hand_sizing.array_runs(kit, hand_sizing.array_sizes())
    print(f"{kit_name}: {[run.name for run in runs]}")
    assert hand_sizing.port_devices(kit) == (nmos, pmos)
    assert [(run.meta["device"], run.meta["corner"]) for run in runs] == [
        (device, corner) for device in (nmos, pmos) for corner in ("tt27", "ss_cold", "ff85")]
    assert runs[0].name == "device_nmos_w1024_l1_tt27_units16_nf16"
    first = runs[0].text
    assert first.count(f" {nmos} {instance}") == 16
    assert value in first
    assert f".lib {kit.library} {kit.section('tt')}" in first
    assert f".lib {kit.library} {kit.section('ss')}\n.temp -40" in runs[1].text

    # Hold each model value to the kit's recipe, overlaps included
    cgg = [line for line in first.splitlines() if line.strip().startswith("let cgg")][0]
    for term in kit.recipes["cgg"]:
        assert kit.op("xdut15", nmos, term.lstrip("-")) in cgg


def test_a_kit_with_two_devices_of_one_polarity_fails(sky130):
    nmos = sky130.device(hand_sizing.NMOS)
    second = dataclasses.replace(nmos, name="second")
    doubled = dataclasses.replace(sky130, devices={**sky130.devices, "second": second})
    with pytest.raises(DesignError, match="2 devices of polarity n") as error:
        hand_sizing.port_devices(doubled)
    print(error.value)


def test_an_sg13g2_array_device_runs(sg13g2, tmp_path):
    sizes = hand_sizing.array_sizes()
    run = hand_sizing.array_runs(sg13g2, sizes)[0]
    result = ngspice.execute(sg13g2, run, tmp_path)
    low, high = (hand_sizing.point(result.figures, current) for current in (LOW, HIGH))
    print(f"{result.folder.name}: gm/ID {low['gm'] / low['id']:.2f} and {high['gm'] / high['id']:.2f} /V, "
          f"VGS {low['vgs']:.3f} and {high['vgs']:.3f} V in {result.seconds:.1f} s")
    assert low["id"] == pytest.approx(LOW, rel=1e-4) and high["id"] == pytest.approx(HIGH, rel=1e-4)
    assert 0 < low["vgs"] < high["vgs"] < 1.5
    assert 5 < high["gm"] / high["id"] < 40
    row, = hand_sizing.array_rows({result.run.name: result})
    assert row[:3] == [run.name, "sg13_hv_nmos", "tt, 27 C, 3.3 V"]


def refuse(*arguments, **keywords):
    raise AssertionError("the run layer was reached")


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--kit", "nokit", "--arrays"], "unknown kit 'nokit'"),
    (["--kit", "sg13g2"], "the full study runs on sky130 only, not sg13g2"),
])
def test_the_study_fails_before_the_run_layer(monkeypatch, arguments, message):
    monkeypatch.setattr(ngspice, "run_all", refuse)
    monkeypatch.setattr(ngspice, "execute", refuse)
    with pytest.raises(SystemExit, match=f"FAILED .*{message}") as error:
        hand_sizing.main(arguments)
    print(error.value)


def test_no_workers_fails_before_any_run(monkeypatch):
    monkeypatch.setattr(ngspice, "execute", refuse)
    with pytest.raises(SystemExit, match="FAILED the number of workers must be a whole number of at least 1, not 0"):
        hand_sizing.main(["--arrays", "--workers", "0"])
    print("--workers 0 fails before any run")


# Kit mismatch text

def kit_tree(tmp_path, fets, globals_text):
    models = tmp_path / "libs.tech" / "combined" / "continuous"
    models.mkdir(parents=True)
    (models / "models_fet.spice").write_text(fets)
    (models / "models_global.spice").write_text(globals_text)
    return models / "models_fet.spice", models / "models_global.spice"


FET = (".subckt  sky130_fd_pr__nfet_g5v0d10v5 d g s b\n"
       "+ delvto = {0.01 + sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH"
       "*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n"
       ".model nmos\n")
GLOBALS = ".param sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 0.0082\n"


def test_mismatch_coefficient_is_read(tmp_path):
    parameter, value = kits.vt_coefficient(*kit_tree(tmp_path, FET, GLOBALS), hand_sizing.NMOS)
    assert parameter == "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"
    assert value == pytest.approx(0.0082)


@pytest.mark.parametrize("fets, globals_text, message", [
    (FET, ".param other = 1\n", "no value of sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"),
    (FET.replace("delvto", "* delvto"), GLOBALS, "has no VT mismatch term"),
    (FET.replace("/sqrt(l*w*mult)", ""), GLOBALS, "has no VT mismatch term"),
    ("", GLOBALS, "no subcircuit sky130_fd_pr__nfet_g5v0d10v5"),
])
def test_missing_mismatch_coefficient_fails(tmp_path, fets, globals_text, message):
    with pytest.raises(DesignError, match=message) as error:
        kits.vt_coefficient(*kit_tree(tmp_path, fets, globals_text), hand_sizing.NMOS)
    print(error.value)


# Port mismatch samples

def mismatch_table(gm_n, gm_p, offsets, units=(2, 2), vdd=3.0):
    """Pair currents and unit gm for given NMOS and PMOS pair offsets of each port"""
    step = hand_sizing.MISMATCH_STEP
    vcm = np.round(np.arange(hand_sizing.VCM_MARGIN, vdd - hand_sizing.VCM_MARGIN + 1e-9, step), 6)
    current = np.full(vcm.size, 25e-6)
    columns = [vcm]
    for device in hand_sizing.PORT_DEVICES:
        port, role = device.split("_")
        sign = 1 if role == "in" else -1
        offset_n, offset_p = offsets[port]
        columns.append(current - sign * gm_n(vcm) * offset_n / 2)
        columns.append(-(current + sign * gm_p(vcm) * offset_p / 2))
    for device in hand_sizing.PORT_DEVICES:
        for gm, count in ((gm_n, units[0]), (gm_p, units[1])):
            columns += [gm(vcm) / count] * count
    return np.column_stack(columns)


def test_port_offset_matches_a_hand_sum():
    # Port A has NMOS +1 mV and PMOS -1 mV, so its offset is -1 mV + 2 mV x 2v / (3 + v)
    table = mismatch_table(lambda v: 2e-3 * v, lambda v: 1e-3 * (3 - v),
                           {"a": (1e-3, -1e-3), "b": (0.0, 0.0)})
    figures = hand_sizing.mismatch_figures(table, 3.0, (2, 2))
    slope = 2e-3 * 6 / 4.5 ** 2
    print(f"offset {figures['offset_middle'] * 1e3:.4f} mV, slope {figures['slope_middle'] * 1e3:.4f} "
          f"mV/V against {slope * 1e3:.4f}, CMRR {figures['cmrr_middle']:.2f} dB")
    assert figures["offset_middle"] == pytest.approx(1e-3 / 3, rel=1e-6)
    assert figures["slope_middle"] == pytest.approx(slope, rel=2e-3)
    assert figures["cmrr_middle"] == pytest.approx(20 * math.log10(1 / slope), abs=0.02)


def test_port_b_offset_enters_with_the_other_sign():
    table = mismatch_table(lambda v: 2e-3 * v, lambda v: 1e-3 * (3 - v),
                           {"a": (0.0, 0.0), "b": (1e-3, -1e-3)})
    figures = hand_sizing.mismatch_figures(table, 3.0, (2, 2))
    assert figures["offset_middle"] == pytest.approx(-1e-3 / 3, rel=1e-6)


@pytest.mark.parametrize("gm_n, gm_p, worst_vcm", [
    (lambda v: 2e-3 * v, lambda v: 1e-3 * (3 - v), 1.05),
    (lambda v: 2e-3 * (3 - v), lambda v: 1e-3 * v, 1.95),
])
def test_worst_mismatch_slope_at_either_window_edge(gm_n, gm_p, worst_vcm):
    table = mismatch_table(gm_n, gm_p, {"a": (1e-3, -1e-3), "b": (0.0, 0.0)})
    figures = hand_sizing.mismatch_figures(table, 3.0, (2, 2))
    print(f"worst slope {figures['slope_window'] * 1e3:.4f} mV/V at {figures['worst_vcm']:.2f} V")
    assert figures["worst_vcm"] == pytest.approx(worst_vcm, abs=1e-6)
    assert figures["cmrr_window"] < figures["cmrr_middle"]


def test_mismatch_deck_draws_each_device_as_units(sky130):
    run = hand_sizing.port_mismatch_run(sky130, 7, (128.0, 2.0, 4, 2), (96.0, 2.0, 4, 2))
    devices = [line for line in run.text.splitlines() if line.startswith(("xn_", "xp_"))]
    assert len(devices) == 2 * 4 * 4
    assert all("w=32 l=2 nf=2" in line for line in devices if line.startswith("xn_"))
    assert all("w=24 l=2 nf=2" in line for line in devices if line.startswith("xp_"))
    assert all(line.split()[4] == "vdd" for line in devices if line.startswith("xp_"))
    assert " m=" not in run.text
    assert ".option seed=7" in run.text
    assert run.seed == 7
    assert f".lib {sky130.library} ss_mm" in run.text
    table, = run.tables
    print(f"{run.name}: {len(devices)} devices, {table.rows} rows of {len(table.columns)} columns")
    assert table.rows == 49
    assert len(table.columns) == 1 + 8 + 32


def sample(cmrr_middle, cmrr_window):
    return dict(offset_middle=1e-3, slope_middle=1e-3, cmrr_middle=cmrr_middle, cmrr_window=cmrr_window,
                worst_vcm=1.75)


@pytest.mark.parametrize("low, high", [(3, 5), (5, 3)])
def test_the_worst_samples_are_named_whichever_seed_holds_them(low, high):
    samples = {low: sample(55.0, 52.0), high: sample(75.0, 48.0)}
    lines = hand_sizing.mismatch_lines(samples, {"slope_middle": 0.3}, 2e-3)
    named = [line for line in lines if line.startswith("| worst CMRR")]
    print("\n".join(named))
    assert f"| worst CMRR at VDD/2 (dB), seed {low} | 55.0 |" in lines
    assert f"| worst CMRR in the window (dB), seed {high} | 48.0 |" in lines
    assert "| samples at or above 70 dB at VDD/2 | 1 of 2 |" in lines
