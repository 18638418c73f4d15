"""Open-loop core benches on SKY130."""

import math

import pytest

from benches import cut_copy, run_benches
from pending import miss_marks
from sahel_gmid import core, ngspice
from sahel_gmid.design import ROOT
from sahel_gmid.port import corners as kit_corners

BUILD = ROOT / "build" / "tests" / "core"

# Hold each prediction within this factor of the bench's figure
PREDICTION_FACTOR = 2.0

# CI runs the operating points at every corner, the loop and the distortion at tt
LOOP_CORNERS = ("tt",)
DISTORTION_CORNERS = ("tt",)


@pytest.fixture(scope="module")
def design():
    return core.load_design("sky130")


@pytest.fixture(scope="module")
def bench(design):
    """The short form of the SKY130 core benches, once."""
    corners = kit_corners("sky130")
    ops = core.CORNERS["sky130"]
    runs = core.plan(design, corners, ops, LOOP_CORNERS, DISTORTION_CORNERS)
    results = run_benches(design.kit, runs, BUILD / "sky130")
    rows, details = core.judge(design, results, ops)
    for row in rows:
        print(core.row_line(row))
    compared = core.comparisons(design, results, ops, LOOP_CORNERS, DISTORTION_CORNERS)
    for comparison in compared:
        print(core.comparison_line(comparison))
    return runs, results, rows, details, compared


# Bounds

@pytest.mark.parametrize("figure", [pytest.param(figure, marks=miss_marks(f"core_{figure}"))
                                    for figure in core.BOUNDS])
def test_each_bound_holds_at_every_corner(bench, figure):
    _, _, rows, _, _ = bench
    judged = [row for row in rows if row.figure == figure]
    for row in judged:
        print(core.row_line(row))
    assert {row.corner for row in judged} == set(core.CORNERS["sky130"])
    assert all(row.met for row in judged), [core.row_line(row) for row in judged if not row.met]


# Predictions

@pytest.mark.parametrize("kind", [pytest.param(kind, marks=miss_marks(f"core_prediction_{kind}"))
                                  for kind in core.KINDS])
def test_each_prediction_within_a_factor_of_two(bench, kind):
    _, _, _, _, compared = bench
    at_tt = [comparison for comparison in compared if comparison.kind == kind and comparison.corner == "tt"]
    assert at_tt, f"no {kind} at tt"
    for comparison in at_tt:
        print(core.comparison_line(comparison))
        assert 1 / PREDICTION_FACTOR <= comparison.ratio <= PREDICTION_FACTOR


# Second methods

def test_supply_current_is_the_sum_of_its_branches(bench, design):
    """The supply at VDD/2 against the PMOS devices from VDD and the IBIAS reference, at tt."""
    _, _, _, details, _ = bench
    op = details["tt"]["middle"]
    sources = [device for device in design.devices if device.polarity == "p" and device.source == "vdd"]
    branches = sum(op["devices"][device.key][0] for device in sources) + 10e-6
    print(f"supply {op['supply'] * 1e6:.2f} uA, {len(sources)} PMOS groups from VDD and IBIAS "
          f"{branches * 1e6:.2f} uA")
    assert branches == pytest.approx(op["supply"], rel=0.02)


def test_top_node_current_balances(bench, design):
    """Each top folding source against the two NMOS port devices and the cascode on its node, at tt."""
    _, _, _, details, _ = bench
    devices = details["tt"]["middle"]["devices"]
    for side, members in (("p", ("qn_a_in", "qn_b_fb")), ("n", ("qn_a_fb", "qn_b_in"))):
        source = devices[f"fold_fp{side}"][0]
        drawn = sum(devices[member][0] for member in members) + devices[f"fold_qp{side}"][0]
        print(f"top {side}: source {source * 1e6:.2f} uA, ports and cascode {drawn * 1e6:.2f} uA")
        assert drawn == pytest.approx(source, rel=0.02)


def test_headroom_within_the_drain_source_voltage(bench):
    """The folding devices of OUTP's side: headroom below VDS by at most 0.5 V, in the sense of each polarity."""
    _, _, _, details, _ = bench
    vdd = kit_corners("sky130")["tt"].vdd
    for state in core.states(vdd):
        entry = details["tt"][state]
        nodes = entry["nodes"]
        for key, vds in (("fold_fpp", vdd - nodes["topp"]), ("fold_fnp", nodes["botp"])):
            headroom = entry["devices"][key][1]
            print(f"{state} {key}: VDS {vds:.3f} V, headroom {headroom:.3f} V")
            assert vds - 0.5 < headroom < vds


def test_loop_gain_is_the_open_loop_gain_times_the_feedback(bench):
    _, results, _, _, _ = bench
    figures = results["loop_tt"].figures
    product = figures["open_loop_gain"] * figures["feedback"]
    print(f"open loop {figures['open_loop_gain']:.4g} times feedback {figures['feedback']:.4g} is {product:.4g}, "
          f"loop gain {figures['dc_loop_gain']:.4g}")
    assert figures["feedback"] == pytest.approx(0.5, rel=0.02)
    assert product == pytest.approx(figures["dc_loop_gain"], rel=0.05)


def test_distortion_drive_reaches_the_full_swing(bench):
    _, results, _, _, _ = bench
    fundamental = results["distortion_tt"].figures["h1"]
    print(f"fundamental {fundamental:.4f} V between the outputs")
    assert fundamental == pytest.approx(2 * core.OUTPUT_SWING, rel=0.05)


# Broken logs

@pytest.mark.parametrize("name", ["op_tt", "loop_tt", "distortion_tt"])
def test_a_truncated_log_fails(bench, name, tmp_path):
    runs, _, _, _, _ = bench
    run = next(run for run in runs if run.name == name)
    folder = cut_copy(BUILD / "sky130" / name, tmp_path / name, 0.5)
    with pytest.raises(ngspice.RunError) as error:
        ngspice.read(folder, run, 0)
    print(error.value)


def test_a_missing_figure_fails(bench, design):
    _, results, _, _, _ = bench
    figures = dict(results["op_tt"].figures)
    del figures["window_fold_qnp_hr"]
    with pytest.raises(core.CoreError, match="reported no window_fold_qnp_hr"):
        core.op_figures(design, figures, "op_tt")


def test_a_missing_node_fails(bench, design, tmp_path):
    """A deck that reaches a net that cfia_ol lacks fails, where ngspice would make a new node."""
    runs, _, _, _, _ = bench
    run = next(run for run in runs if run.name == "op_tt")
    broken = ngspice.Run("op_tt", run.deck, run.text.replace("v(xdut.vcp)", "v(xdut.vcq)"), figures=run.figures,
                         meta=run.meta)
    with pytest.raises(ngspice.RunError) as error:
        ngspice.run_all(design.kit, [broken], tmp_path, 1, lambda *arguments: None)
    print(error.value)


# Judging

def op_of(devices, states=core.SMALL_SIGNAL):
    """A made-up set of operating points: each state's device groups as (current, headroom)."""
    return {state: {"devices": dict(devices.get(state, devices["middle"]))} for state in states}


@pytest.mark.parametrize("figure, inside, outside", [
    ("headroom", 0.0501, 0.0499),
    ("branch", 0.199, 0.201),
    ("supply", 1.499e-3, 1.501e-3),
    ("powerdown", 0.999e-6, 1.001e-6),
])
def test_each_bound_just_either_side(figure, inside, outside):
    assert core.meets(figure, inside)
    assert not core.meets(figure, outside)
    assert not core.meets(figure, math.nan)


@pytest.mark.parametrize("figure, values, expected", [
    ("headroom", (0.08, 0.06), 0.06), ("headroom", (0.06, 0.08), 0.06),
    ("supply", (0.4e-3, 0.5e-3), 0.5e-3), ("supply", (0.5e-3, 0.4e-3), 0.5e-3),
])
def test_the_worst_in_either_order(figure, values, expected):
    rows = [core.Row(figure, f"corner{index}", value) for index, value in enumerate(values)]
    assert core.worst(figure, rows).value == expected


def test_no_values_fail():
    with pytest.raises(core.CoreError, match="no value of headroom"):
        core.worst("headroom", [core.Row("supply", "tt", 1e-3)])


def test_the_least_headroom_in_either_order():
    for first, second in ((0.07, 0.03), (0.03, 0.07)):
        op = {"middle": {"devices": {"a": (10e-6, first), "b": (10e-6, second)}}}
        assert core.headroom_rows(op)[0][0] == 0.03


def test_a_device_without_current_is_not_judged():
    op = {"middle": {"devices": {"a": (0.1e-6, -0.2), "b": (10e-6, 0.1)}}}
    assert [row[2] for row in core.headroom_rows(op)] == ["b"]
    with pytest.raises(core.CoreError, match="no device group conducts"):
        core.headroom_rows({"middle": {"devices": {"a": (0.1e-6, 0.2)}}})


def test_the_greatest_branch_change_in_either_order():
    middle = {key: (40e-6, 0.1) for key in core.CASCODES}
    for low, high in ((0.7, 1.1), (1.1, 0.7)):
        op = op_of({"middle": middle,
                    "low": {**middle, "fold_qnp": (40e-6 * low, 0.1)},
                    "high": {**middle, "fold_qnp": (40e-6 * high, 0.1)}})
        change, state, key = core.branch_spread(op)
        assert (round(change, 6), state, key) == (-0.3, "low" if low == 0.7 else "high", "fold_qnp")


def test_a_cascode_without_current_fails():
    middle = {key: (40e-6, 0.1) for key in core.CASCODES}
    middle["fold_qpn"] = (0.0, 0.1)
    with pytest.raises(core.CoreError, match="fold_qpn carries no current"):
        core.branch_spread(op_of({"middle": middle}))


def test_distortion_without_a_fundamental_fails():
    with pytest.raises(core.CoreError, match="no fundamental"):
        core.thd({"h1": 0.0, "h2": 0.0, "h3": 0.0, "h4": 0.0, "h5": 0.0})
    with pytest.raises(core.CoreError, match="reported no h3"):
        core.thd({"h1": 1.6, "h2": 0.0, "h4": 0.0, "h5": 0.0})


def test_distortion_of_known_harmonics():
    total, ratios = core.thd({"h1": 1.6, "h2": 0.016, "h3": 0.0048, "h4": 0.0, "h5": 0.0016})
    assert ratios[2] == pytest.approx(0.01)
    assert total == pytest.approx(100 * math.hypot(0.003, 0.001))


def test_the_quiescent_spread_in_either_order():
    for currents in ((20e-6, 30e-6), (30e-6, 20e-6)):
        ops = {corner: {"middle": {"devices": {f"out_o{polarity}{side}": (current, 0.1)
                                               for side in "pn" for polarity in "pn"}}}
               for corner, current in zip(("ss_cold", "ff_hot"), currents)}
        spread = core.quiescent_spread(ops)
        (least, low), (greatest, high) = spread["p_p"]
        assert (least, greatest) == (20e-6, 30e-6)
        assert (low, high) == (("ss_cold", "ff_hot") if currents[0] < currents[1] else ("ff_hot", "ss_cold"))
