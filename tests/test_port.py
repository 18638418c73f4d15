"""Port benches on SKY130."""

import math
import shutil

import numpy as np
import pytest

from sahel_gmid import ngspice, port
from benches import cut_copy, run_benches
from pending import miss_marks
from sahel_gmid.design import ROOT, DesignError

BUILD = ROOT / "build" / "tests" / "port"

# Hold the hand figures within these fractions of the benches' own
FRACTION_LIMIT = 0.2
SLOPE_LIMIT = 0.25


@pytest.fixture(scope="module")
def design():
    return port.load_design("sky130")


@pytest.fixture(scope="module")
def corners():
    return port.corners("sky130")


@pytest.fixture(scope="module")
def bench(design, corners):
    """Every run of the SKY130 port bench, once."""
    runs = port.plan(design, corners)
    results = run_benches(design.kit, runs, BUILD / "sky130")
    rows, details = port.judge(design, corners, results)
    for row in rows:
        print(port.row_line(row))
    return runs, results, rows, details


# Bounds

@pytest.mark.parametrize("figure", [pytest.param(figure, marks=miss_marks(f"port_{figure}")) for figure in port.BOUNDS])
def test_each_bound_holds_at_every_corner(bench, figure):
    _, _, rows, _ = bench
    judged = [row for row in rows if row.figure == figure]
    for row in judged:
        print(port.row_line(row))
    assert judged, f"no {figure} row"
    assert all(row.met for row in judged), [port.row_line(row) for row in judged if not row.met]


def test_every_corner_gives_its_rows(bench):
    _, _, rows, _ = bench
    given = {(row.figure, row.corner) for row in rows}
    wanted = {(figure, corner) for corner in port.CORNERS for figure in ("handover_slope", "flatness", "edge_gm")}
    wanted |= {("cmrr", corner) for corner in port.MISMATCH_CORNERS}
    wanted |= {("noise", port.NOISE_CORNER), ("pmos_match", port.MATCH_CORNER)}
    wanted |= {("current", corner) for corner in ("ff_cold", "ff_hot")}
    print(f"{len(given)} rows")
    assert given == wanted


# Second methods

def test_nmos_share_against_the_pair_currents(bench, design):
    """fN where both pairs conduct, from the pair currents and each pair's gm/ID at its full tail."""
    _, results, _, _ = bench
    table = results["sweep_tt"].tables["sweep.txt"]
    vcm, curves = port.port_curves(table, design.units_n, design.units_p)
    a = curves["a"]
    fraction = a["gm_n"] / (a["gm_n"] + a["gm_p"])
    index = int(np.argmin(np.abs(fraction - 0.5)))
    full_n = int(np.argmax(a["current_n"]))
    full_p = int(np.argmax(a["current_p"]))
    efficiency_n = a["gm_n"][full_n] / (a["current_n"][full_n] / 2)
    efficiency_p = a["gm_p"][full_p] / (a["current_p"][full_p] / 2)
    share_n = a["current_n"][index] * efficiency_n
    hand = share_n / (share_n + a["current_p"][index] * efficiency_p)
    print(f"at {vcm[index]:.2f} V: fN {fraction[index]:.4f} from the sweep, {hand:.4f} from the currents "
          f"{1e6 * a['current_n'][index]:.2f} and {1e6 * a['current_p'][index]:.2f} uA and gm/ID of "
          f"{efficiency_n:.2f} and {efficiency_p:.2f} 1/V")
    assert hand == pytest.approx(fraction[index], rel=FRACTION_LIMIT)


def handover_slope_by_hand(vcm, curves, nominal_vcm, nominal_curves, where):
    """The offset slope that the handover gives, (Vos_N - Vos_P) dfN/dVCM, port A less port B."""
    slope = 0.0
    for port_name, sign in (("a", 1), ("b", -1)):
        curve = curves[port_name]
        offset_n = -np.interp(where, vcm, curve["unbalance_n"] / curve["gm_n"])
        offset_p = np.interp(where, vcm, curve["unbalance_p"] / curve["gm_p"])
        nominal = nominal_curves[port_name]
        fraction = nominal["gm_n"] / (nominal["gm_n"] + nominal["gm_p"])
        gradient = np.interp(where, nominal_vcm, np.gradient(fraction, nominal_vcm))
        slope += sign * (offset_n - offset_p) * gradient
    return slope


def test_sample_slope_against_its_pair_offsets(bench, design):
    """One sample's offset slope in the handover, from its secant and from its pair offsets."""
    _, results, _, _ = bench
    result = results["mismatch_tt_seed1"]
    table = result.tables["mismatch.txt"]
    vcm, curves = port.port_curves(table, design.units_n, design.units_p)
    nominal_vcm, nominal = port.port_curves(results["sweep_tt"].tables["sweep.txt"], design.units_n, design.units_p)
    fraction = nominal["a"]["gm_n"] / (nominal["a"]["gm_n"] + nominal["a"]["gm_p"])
    steepest = nominal_vcm[int(np.argmax(np.abs(np.gradient(fraction, nominal_vcm))))]
    where = vcm[int(np.argmin(np.abs(vcm - steepest)))]
    sampled = port.secant(vcm, port.sample_offsets(vcm, curves), where)
    hand = handover_slope_by_hand(vcm, curves, nominal_vcm, nominal, where)
    print(f"seed 1 at {where:.2f} V: offset slope {1e3 * sampled:.4f} mV/V from the secant, "
          f"{1e3 * hand:.4f} mV/V from the pair offsets, CMRR {port.cmrr_db(abs(sampled)):.1f} dB")
    assert hand == pytest.approx(sampled, rel=SLOPE_LIMIT)


def test_the_current_against_its_branches(bench, design):
    """The port current at VDD/2 at ff_hot is the tails, the steering pairs and the replica."""
    _, results, _, _ = bench
    table = results["sweep_ff_hot"].tables["sweep.txt"]
    middle, _ = port.sweep_current(table, 3.6)
    tails = np.abs(table[np.argmin(np.abs(table[:, 0] - 1.8)), 3:7]).sum()
    data = design
    steering = 2 * 10e-6
    replica = data.reference / data.reference_units
    hand = tails + steering + replica
    print(f"ff_hot: {1e6 * middle:.2f} uA measured, {1e6 * hand:.2f} uA from tails {1e6 * tails:.2f} uA, "
          f"steering {1e6 * steering:.0f} uA and replica {1e6 * replica:.0f} uA")
    assert middle == pytest.approx(hand, rel=0.05)


# Mismatch draws

@pytest.fixture(scope="module")
def draws(design, corners):
    """A deck of two samples, run twice with one seed."""
    runs = [port.mismatch_run(design, corners["tt"], samples=2, seed=3, name=f"draw_{take}") for take in (1, 2)]
    results = ngspice.run_all(design.kit, runs, BUILD / "draws", None)
    return {name: port.mismatch_figures(result.tables["mismatch.txt"], 3.3, design.units_n, design.units_p, 2)
            for name, result in results.items()}


def test_two_instances_draw_different_mismatch(draws):
    first, second = draws["draw_1"]
    print(f"offsets {1e3 * first['offset']:.4f} and {1e3 * second['offset']:.4f} mV")
    assert first["offset"] != pytest.approx(second["offset"], abs=1e-6)


def test_the_same_seed_draws_the_same_again(draws):
    again = draws["draw_2"]
    for sample, repeat in zip(draws["draw_1"], again):
        print(f"offset {1e3 * sample['offset']:.6f} and again {1e3 * repeat['offset']:.6f} mV")
        assert sample["offset"] == repeat["offset"]


# Logs and tables

@pytest.mark.parametrize("name", ["sweep_tt", "match_tt", "noise_ff_hot", "mismatch_tt_seed1"])
def test_a_truncated_log_fails(bench, name, tmp_path):
    runs, _, _, _ = bench
    run = next(run for run in runs if run.name == name)
    folder = cut_copy(BUILD / "sky130" / name, tmp_path / name)
    with pytest.raises(ngspice.RunError, match="stops before") as error:
        ngspice.read(folder, run, 0)
    print(error.value)


@pytest.mark.parametrize("name", ["sweep_tt", "mismatch_tt_seed1"])
def test_a_cut_table_fails(bench, name, tmp_path):
    runs, _, _, _ = bench
    run = next(run for run in runs if run.name == name)
    folder = tmp_path / name
    shutil.copytree(BUILD / "sky130" / name, folder)
    table = folder / run.tables[0].file
    lines = table.read_text().splitlines(keepends=True)
    table.write_text("".join(lines[:-3]))
    with pytest.raises(ngspice.RunError) as error:
        ngspice.read(folder, run, 0)
    print(error.value)


# Figures on made-up tables

def made_table(vcm, gm_n, gm_p, unbalance_n=None, unbalance_p=None):
    """A sweep table of two identical ports: v-sweep, v(thr), i(vdd), eight currents and eight unit gm."""
    rows = len(vcm)
    unbalance_n = np.zeros(rows) if unbalance_n is None else unbalance_n
    unbalance_p = np.zeros(rows) if unbalance_p is None else unbalance_p
    columns = [vcm, np.ones(rows), -20e-6 * np.ones(rows)]
    base = 50e-6 * np.ones(rows)
    columns += [base + unbalance_n, base, base, base]
    columns += [base + unbalance_p, base, base, base]
    columns += [gm_n] * 4 + [gm_p] * 4
    return np.column_stack(columns)


def test_flat_ports_meet_the_flatness():
    vcm = np.round(np.arange(0.3, 3.0 + 1e-9, 0.01), 6)
    figures = port.sweep_figures(made_table(vcm, np.full(vcm.size, 1e-5), np.zeros(vcm.size)), 3.3, 100, 100)
    print(figures)
    assert figures["flatness"] == pytest.approx(1.0)
    assert figures["fraction"] == pytest.approx(1.0)
    assert figures["handover_slope"] == pytest.approx(0.0, abs=1e-12)
    assert figures["edge_gm"] == pytest.approx(1.0)


@pytest.mark.parametrize("step", [1.1998, 1.2002])
def test_flatness_just_either_side_of_its_bound(step):
    """A gm that steps up by s above VDD/2 + 0.2 V gives Gm_A + Gm_B a greatest over least of (1 + s)/2."""
    vcm = np.round(np.arange(0.3, 3.0 + 1e-9, 0.01), 6)
    gm = np.where(vcm > 1.85 + 1e-9, step, 1.0) * 1e-5
    figures = port.sweep_figures(made_table(vcm, gm, np.zeros(vcm.size)), 3.3, 100, 100)
    print(f"step {step}: flatness {figures['flatness']:.5f}, {'met' if port.meets('flatness', figures['flatness']) else 'missed'}")
    assert figures["flatness"] == pytest.approx((1 + step) / 2)
    assert port.meets("flatness", figures["flatness"]) is (step < 1.2)


def test_a_sweep_short_of_the_window_fails():
    vcm = np.round(np.arange(1.3, 2.0 + 1e-9, 0.01), 6)
    with pytest.raises(port.PortError, match="does not cover"):
        port.sweep_figures(made_table(vcm, np.full(vcm.size, 1e-5), np.zeros(vcm.size)), 3.3, 100, 100)


def test_a_table_of_the_wrong_width_fails():
    with pytest.raises(port.PortError, match="columns"):
        port.port_curves(np.zeros((5, 9)), 100, 100)


@pytest.mark.parametrize("figure, inside, outside", [
    ("handover_slope", 0.0499, 0.0501), ("flatness", 1.0999, 1.1001), ("edge_gm", 0.5001, 0.4999),
    ("noise", 14.99e-9, 15.01e-9), ("cmrr", 70.01, 69.99), ("pmos_match", 0.0499, 0.0501),
    ("current", 229.9e-6, 230.1e-6),
])
def test_each_bound_just_either_side(figure, inside, outside):
    print(f"{figure}: {inside} met, {outside} missed")
    assert port.meets(figure, inside)
    assert not port.meets(figure, outside)
    assert not port.meets(figure, math.nan)


@pytest.mark.parametrize("figure, values, expected", [
    ("cmrr", [75.0, 71.0], 71.0), ("cmrr", [71.0, 75.0], 71.0),
    ("flatness", [1.02, 1.05], 1.05), ("flatness", [1.05, 1.02], 1.05),
])
def test_the_worst_in_either_order(figure, values, expected):
    assert port.worst(figure, values) == expected


def test_no_values_fail():
    with pytest.raises(port.PortError):
        port.worst("cmrr", [])


def test_a_sample_offset_follows_its_pairs():
    """An NMOS pair with 1 uA more on its input side balances at -1 uA/gm."""
    vcm = np.round(np.arange(0.3, 3.0 + 1e-9, 0.05), 6)
    gm = np.full(vcm.size, 1e-5)
    table = made_table(vcm, gm, np.zeros(vcm.size), unbalance_n=np.full(vcm.size, 1e-6))
    _, curves = port.port_curves(table, 100, 100)
    offset = port.sample_offsets(vcm, curves)
    print(f"offset {1e3 * offset[0]:.4f} mV against {-1e3 * 1e-6 / 1e-3:.4f} mV")
    assert offset[0] == pytest.approx(-1e-6 / 1e-3)


def test_a_design_point_without_a_port_key_fails(tmp_path):
    text = (ROOT / "design" / "cfia_sky130.toml").read_text()
    path = tmp_path / "cfia_sky130.toml"
    path.write_text(text.replace("\nreplica_units = ", "\nreplica_count = "))
    with pytest.raises(DesignError, match="missing replica_units") as error:
        port.load_design("sky130", path)
    print(error.value)


def test_a_missing_netlist_fails(tmp_path):
    for cell in port.CELLS[:-1]:
        (tmp_path / f"{cell}.spice").write_text((ROOT / "netlist" / "sky130" / f"{cell}.spice").read_text())
    with pytest.raises(port.PortError, match="cfia_threshold") as error:
        port.load_design("sky130", netlists=tmp_path)
    print(error.value)
