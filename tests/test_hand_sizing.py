"""Hand-sizing study figures."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sahel_gmid import kit as kits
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
    values["0_whole_nf1 id"] = 50e-6
    for fingers, error in errors.items():
        key = f"0_units_nf{fingers}"
        variants[key] = (*size, f"units_nf{fingers}")
        values[f"{key} id"] = 50e-6 * (1 + error)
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


# Run folders

def write_run(folder, log, table=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ngspice.log").write_text(log)
    if table is not None:
        (folder / "pair_sweep.txt").write_text(table)


GOOD_LOG = "Circuit: test\nRESULT 5e-05 gm 6.16e-04\nRESULT 5e-05 id 5.0e-05\n"
POINT = hand_sizing.Run("point", "device_point.spice", "", expected=("5e-05 gm", "5e-05 id"))
SWEEP = hand_sizing.Run("sweep", "pair_sweep.spice", "", table="pair_sweep.txt", rows=2,
                        header=("v-sweep", "a", "b"))
GOOD_TABLE = " v-sweep a b\n 0.3 1 2\n 0.31 1 2\n"


def test_a_good_run_is_read(tmp_path):
    write_run(tmp_path / "point", GOOD_LOG)
    values, table = hand_sizing.read_run(tmp_path / "point", POINT, 0)
    assert values == {"5e-05 gm": 6.16e-4, "5e-05 id": 5e-5}
    assert table is None
    write_run(tmp_path / "sweep", "", GOOD_TABLE)
    _, table = hand_sizing.read_run(tmp_path / "sweep", SWEEP, 0)
    assert table.shape == (2, 3)


@pytest.mark.parametrize("log, status, message", [
    (GOOD_LOG, 1, "ngspice exited with 1"),
    (GOOD_LOG + "Error: no such vector vgfound\n", 0, "no such vector"),
    ("RESULT 5e-05 gm 6.16e-04\n", 0, "missing figure '5e-05 id'"),
    (GOOD_LOG + "RESULT 5e-05 gds\n", 0, "unparsed line"),
    (GOOD_LOG + "RESULT 5e-05 gds nan\n", 0, "unparsed line"),
    (GOOD_LOG + "RESULT 5e-05 gds 1.0e-06x\n", 0, "unparsed line"),
])
def test_bad_logs_fail(tmp_path, log, status, message):
    write_run(tmp_path / "point", log)
    with pytest.raises(hand_sizing.RunError, match=message) as error:
        hand_sizing.read_run(tmp_path / "point", POINT, status)
    assert "point" in str(error.value)


def test_missing_log_fails(tmp_path):
    (tmp_path / "point").mkdir()
    with pytest.raises(hand_sizing.RunError, match="missing ngspice.log"):
        hand_sizing.read_run(tmp_path / "point", POINT, 0)


@pytest.mark.parametrize("table, message", [
    (None, "missing table"),
    (" v-sweep a b\n 0.3 1 2\n", "is 1 by 3, expected 2"),
    (" v-sweep a b\n 0.3 1 2\n 0.31 1 nan\n", "finite rows"),
    (" v-sweep a c\n 0.3 1 2\n 0.31 1 2\n", "header"),
    ("", "header"),
    (" v-sweep a b\n 0.3 1 2\n 0.31 1\n", "unparsed table"),
])
def test_bad_tables_fail(tmp_path, table, message):
    write_run(tmp_path / "sweep", "", table)
    with pytest.raises(hand_sizing.RunError, match=message):
        hand_sizing.read_run(tmp_path / "sweep", SWEEP, 0)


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


def test_mismatch_deck_draws_each_device_as_units():
    run = hand_sizing.port_mismatch_run(Path("/kit/sky130.lib.spice"), 7, (128.0, 2.0, 4, 2),
                                        (96.0, 2.0, 4, 2))
    devices = [line for line in run.text.splitlines() if line.startswith(("xn_", "xp_"))]
    assert len(devices) == 2 * 4 * 4
    assert all("w=32 l=2 nf=2" in line for line in devices if line.startswith("xn_"))
    assert all("w=24 l=2 nf=2" in line for line in devices if line.startswith("xp_"))
    assert all(line.split()[4] == "vdd" for line in devices if line.startswith("xp_"))
    assert " m=" not in run.text
    assert ".option seed=7" in run.text
    assert "ss_mm" in run.text
    assert run.rows == 49
    assert len(run.header) == 1 + 8 + 32
