"""Predictions against ngspice on the schematic."""

import copy
import shutil

import pytest

from sahel_gmid import check, ngspice, point
from sahel_gmid import kit as kits
from sahel_gmid.design import ROOT

BUILD = ROOT / "build" / "tests" / "predictions"
KITS = [name for name in ("sky130", "sg13g2") if check.design_path(name).is_file()]
GAIN_LIMIT = 0.01


@pytest.fixture(scope="module", params=KITS)
def checked(request):
    """Run the four benches of a kit's design point once, side by side."""
    kit = kits.load(request.param)
    data = point.load(check.design_path(kit.name))
    runs = check.render(kit, data)
    figures, errors = check.simulate(kit, runs, BUILD / kit.name)
    assert not errors, "\n".join(f"{bench}: {error}" for bench, error in errors.items())
    rows, conditions = check.judge(data, figures)
    for line in check.report_lines(check.Report(rows, conditions, errors)):
        print(f"{kit.name}: {line}")
    return kit, data, runs, figures


def test_the_design_points_are_there():
    print(f"checking the design points of {', '.join(KITS)}")
    assert KITS


# Against ngspice

@pytest.mark.parametrize("bench", check.BENCHES)
def test_each_prediction_is_within_20_percent(checked, bench):
    kit, data, _, figures = checked
    rows = check.compare(bench, data["prediction"][bench], figures[bench], check.FIGURES[bench])
    for row in rows:
        print(f"{kit.name} {bench}: {row.figure} predicted {row.predicted:.5g}, ngspice {row.ngspice:.5g}, "
              f"ratio {row.ratio:.4f}")
    assert all(row.passed for row in rows), [row for row in rows if not row.passed]


def test_the_loop_bench_sits_at_its_operating_point(checked):
    kit, data, _, figures = checked
    _, conditions = check.judge(data, {"loop": figures["loop"]})
    for condition in conditions:
        print(f"{kit.name}: {condition.text}, {'pass' if condition.passed else 'FAIL'}")
    assert all(condition.passed for condition in conditions)

    # Show the port currents against their design current
    design = data["device"]["port_n"]["current"]
    for name in ("a_in", "b_fb", "load_n"):
        current = figures["loop"][f"current_{name}"]
        print(f"{kit.name}: {name} carries {current * 1e6:.3f} uA, design {design * 1e6:.3f} uA")


def test_the_gain_from_the_resistors(checked):
    """(1 + R2/R1) T/(1 + T) from the design point's resistors and the measured DC loop gain."""
    kit, data, _, figures = checked
    passive = data["passive"]
    r1 = passive["r1"] * passive["r1_units"]
    r2 = passive["r2"] * passive["r2_units"]
    loop_gain = figures["loop"]["dc_gain"]
    gain = (1 + r2 / r1) * loop_gain / (1 + loop_gain)
    tool = data["prediction"]["loop"]["gain"]
    closed = figures["loop"]["gain"]
    print(f"{kit.name}: R1 = {r1:.0f} Ohm, R2 = {r2:.0f} Ohm, T = {loop_gain:.5g}, gain {gain:.6f}, "
          f"tool {tool:.6f}, ngspice closed loop {closed:.6f}")
    assert gain == pytest.approx(tool, rel=GAIN_LIMIT)
    assert gain == pytest.approx(closed, rel=GAIN_LIMIT)


def test_a_wrong_prediction_fails_the_report(checked):
    kit, data, _, figures = checked
    wrong = copy.deepcopy(data)
    wrong["prediction"]["network_noise"]["density"] *= 1.3
    rows, conditions = check.judge(wrong, figures)
    report = check.Report(rows, conditions, {})
    failed = [row for row in rows if not row.passed]
    print(f"{kit.name}: density 1.3 times too high gives {len(failed)} failed row, ratio {failed[0].ratio:.3f}")
    assert not report.passed
    assert [(row.bench, row.figure) for row in failed] == [("network_noise", "density")]


def test_a_failed_run_fails_the_report(tmp_path):
    """A deck that ngspice can't run is reported with its folder, and the report fails."""
    kit = kits.load("sg13g2")
    broken = ngspice.Run("network_noise", "network_noise.spice", "* Broken deck\nr1 a 0\n.end\n",
                         figures=check.FIGURES["network_noise"])
    figures, errors = check.simulate(kit, {"network_noise": broken}, tmp_path)
    print(f"broken deck: {errors.get('network_noise')}")
    assert not figures and set(errors) == {"network_noise"}
    assert str(tmp_path / "network_noise") in str(errors["network_noise"])
    assert not check.Report([], [], errors).passed


# Logs

@pytest.mark.parametrize("bench", check.BENCHES)
def test_a_truncated_log_fails(checked, bench, tmp_path):
    """A real log cut just before the end marker holds every figure and must still fail."""
    kit, _, runs, _ = checked
    folder = tmp_path / bench
    shutil.copytree(BUILD / kit.name / bench, folder)
    log = folder / ngspice.LOG
    lines = log.read_text().splitlines(keepends=True)
    end = next(index for index, line in enumerate(lines) if line.strip() == ngspice.END_MARKER)
    log.write_text("".join(lines[:end]))
    with pytest.raises(ngspice.RunError, match="stops before") as error:
        ngspice.read(folder, runs[bench], 0)
    print(f"{kit.name} {bench}: {error.value}")


@pytest.mark.parametrize("bench", check.BENCHES)
def test_a_log_without_a_figure_fails(checked, bench, tmp_path):
    kit, _, runs, _ = checked
    figure = check.FIGURES[bench][0]
    folder = tmp_path / bench
    shutil.copytree(BUILD / kit.name / bench, folder)
    log = folder / ngspice.LOG
    kept = [line for line in log.read_text().splitlines(keepends=True) if not line.startswith(f"sahel: {figure} ")]
    log.write_text("".join(kept))
    with pytest.raises(ngspice.RunError, match=f"missing figure '{figure}'") as error:
        ngspice.read(folder, runs[bench], 0)
    print(f"{kit.name} {bench}: {error.value}")


# Comparison

@pytest.mark.parametrize("ratio, passed", [
    (0.7999, False), (0.8001, True), (1.1999, True), (1.2001, False),
])
def test_the_ratio_limits(ratio, passed):
    rows = check.compare("gm", {"gm": ratio}, {"gm": 1.0}, ("gm",))
    print(f"ratio {rows[0].ratio:.4f}: {'pass' if rows[0].passed else 'FAIL'}")
    assert rows[0].passed is passed


@pytest.mark.parametrize("predicted, measured", [
    ({}, {"density": 1e-8}),
    ({"density": 1e-8}, {}),
])
def test_a_missing_figure_fails(predicted, measured):
    with pytest.raises(check.CheckError, match="no density") as error:
        check.compare("port_noise", predicted, measured, ("density",))
    print(error.value)


@pytest.mark.parametrize("measured", [0.0, float("nan"), float("inf")])
def test_a_figure_that_is_not_a_number_fails(measured):
    row = check.compare("loop", {"ugf": 1e7}, {"ugf": measured}, ("ugf",))[0]
    print(f"ngspice {measured}: ratio {row.ratio}, {'pass' if row.passed else 'FAIL'}")
    assert not row.passed
