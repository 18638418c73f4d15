"""Guard-ring rule tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
RULE = ROOT / "rules" / "guard_ring.py"
GENERATOR = ROOT / "tests" / "cases" / "guard_ring" / "make_cases.py"
CASES = ROOT / "build" / "tests" / "guard_ring"

PASS_LINE = "guard ring: PASS"


@pytest.fixture(scope="session", autouse=True)
def cases():
    """Write the GDS cases once a session, since the project commits no GDS"""
    shutil.rmtree(CASES, ignore_errors=True)
    proc = subprocess.run([sys.executable, str(GENERATOR), str(CASES)],
                          capture_output=True, text=True, timeout=60)
    print(proc.stdout, proc.stderr)
    assert proc.returncode == 0, "make_cases.py failed"
    return CASES


def run_rule(*args, python=None):
    cmd = [python or sys.executable, str(RULE), *map(str, args)]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=60)
    print(f"$ {' '.join(cmd[1:])}\n-> exit {proc.returncode}\n{proc.stdout}{proc.stderr}")
    return proc


def last_line(proc):
    lines = proc.stdout.strip().splitlines()
    return lines[-1] if lines else ""


# Passing rings

@pytest.mark.parametrize("gds, target, ring", [
    ("n_ring_ok.gds", "cfia_quad_n:p", "p+ tap ring"),
    ("n_ring_ok_flat.gds", "cfia_quad_n:p", "p+ tap ring"),
    ("p_ring_ok.gds", "cfia_quad_p:n", "n+ tap ring"),
])
def test_ring_present_passes(gds, target, ring):
    proc = run_rule(CASES / gds, target)
    assert proc.returncode == 0
    assert last_line(proc) == PASS_LINE
    cell_line = next(l for l in proc.stdout.splitlines() if l.startswith(target))
    assert "4 gates" in cell_line
    assert ring in cell_line
    assert "closed" in cell_line
    assert "encloses 4/4 gates" in cell_line
    assert "min enclosure 1.300 um" in cell_line
    assert "contacted" in cell_line and "not contacted" not in cell_line
    assert cell_line.endswith("-> OK")


@pytest.mark.parametrize("gds, target", [
    ("n_rungs_ok.gds", "cfia_quad_n:p"),
    ("p_rungs_ok.gds", "cfia_quad_p:n"),
])
def test_ring_with_rungs_passes(gds, target):
    proc = run_rule(CASES / gds, target)
    assert proc.returncode == 0
    assert last_line(proc) == PASS_LINE
    assert "encloses 12/12 gates, 3 holes" in proc.stdout


def test_same_cell_twice_passes():
    proc = run_rule(CASES / "n_ring_ok.gds", "cfia_quad_n:p", "cfia_quad_n:p")
    assert proc.returncode == 0
    assert last_line(proc) == PASS_LINE


def test_runs_under_eda_python():
    python = os.environ.get("PYTHON_EXE", "")
    assert python and os.path.exists(python), f"PYTHON_EXE names no EDA Python with klayout: {python!r}"
    print(f"running the rule under {python}")
    proc = run_rule(CASES / "n_ring_ok.gds", "cfia_quad_n:p", python=python)
    assert proc.returncode == 0
    assert last_line(proc) == PASS_LINE


# Failing rings

@pytest.mark.parametrize("gds, target, why", [
    ("n_no_ring.gds", "cfia_quad_n:p", "none found"),
    ("n_ring_gap.gds", "cfia_quad_n:p", "not closed"),
    ("n_rungs_gap.gds", "cfia_quad_n:p", "encloses only 8/12 gates (4 outside)"),
    ("n_rungs_only.gds", "cfia_quad_n:p", "not closed"),
    # n+ implant ring around NMOS: not a p+ ring.
    ("n_ring_wrong_implant.gds", "cfia_quad_n:p", "none found"),
    # ... and not an n+ ring either, since it is not in n-well.
    ("n_ring_wrong_implant.gds", "cfia_quad_n:n", "none found"),
    # p+ implant ring around PMOS: not an n+ ring.
    ("p_ring_wrong_implant.gds", "cfia_quad_p:n", "none found"),
    # ... and not a p+ ring either, since it lies in n-well.
    ("p_ring_wrong_implant.gds", "cfia_quad_p:p", "none found"),
    # n+ tap ring outside the n-well.
    ("p_ring_no_nwell.gds", "cfia_quad_p:n", "none found"),
    ("n_ring_partial.gds", "cfia_quad_n:p", "encloses only 3/4 gates (1 outside)"),
    ("n_ring_floating.gds", "cfia_quad_n:p", "not contacted (no licon1 on ring)"),
    ("n_no_gates.gds", "cfia_quad_n:p", "no transistor gates"),
    # Right file, wrong ring type asked for.
    ("n_ring_ok.gds", "cfia_quad_n:n", "none found"),
    ("p_ring_ok.gds", "cfia_quad_p:p", "none found"),
])
def test_bad_ring_fails(gds, target, why):
    proc = run_rule(CASES / gds, target)
    assert proc.returncode == 1
    assert last_line(proc) == "guard ring: FAIL (1 cells)"
    cell_line = next(l for l in proc.stdout.splitlines() if l.startswith(target))
    assert why in cell_line
    assert "FAIL" in cell_line
    assert PASS_LINE not in proc.stdout


def test_floating_ring_is_otherwise_good():
    """The floating case fails only for the missing contacts."""
    proc = run_rule(CASES / "n_ring_floating.gds", "cfia_quad_n:p")
    assert "closed, encloses 4/4 gates" in proc.stdout
    assert proc.returncode == 1


@pytest.mark.parametrize("targets", [
    ("cfia_quad_n:p", "cfia_quad_p:n"),
    ("cfia_quad_p:n", "cfia_quad_n:p"),
])
def test_two_cells_one_failing_fails_in_both_orders(targets):
    proc = run_rule(CASES / "two_cells.gds", *targets)
    assert proc.returncode == 1
    assert last_line(proc) == "guard ring: FAIL (1 cells)"
    lines = proc.stdout.splitlines()
    n_line = next(l for l in lines if l.startswith("cfia_quad_n:p"))
    p_line = next(l for l in lines if l.startswith("cfia_quad_p:n"))
    assert n_line.endswith("-> OK")
    assert "not closed" in p_line and p_line.endswith("-> FAIL")
    # Each cell reported once, in the order given.
    assert [l.split(":")[0] + ":" + l.split(":")[1] for l in lines if l.startswith("cfia_")] \
        == list(targets)


def test_two_failing_cells_counted():
    proc = run_rule(CASES / "n_ring_gap.gds", "cfia_quad_n:p", "no_such_cell:n")
    assert proc.returncode == 1
    assert last_line(proc) == "guard ring: FAIL (2 cells)"


def test_cell_not_in_file_fails():
    gds = CASES / "n_ring_ok.gds"
    proc = run_rule(gds, "cfia_quad_p:n")
    assert proc.returncode == 1
    assert "cell 'cfia_quad_p' not in" in proc.stdout
    assert str(gds) in proc.stdout
    assert last_line(proc) == "guard ring: FAIL (1 cells)"


# Input errors

def assert_error(proc, *words):
    assert proc.returncode == 2
    assert last_line(proc) == "guard ring: FAIL (error)"
    assert PASS_LINE not in proc.stdout
    for word in words:
        assert word in proc.stderr


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "missing.gds"
    assert_error(run_rule(missing, "cfia_quad_n:p"), str(missing), "no such file")


def test_text_file_fails(tmp_path):
    text = tmp_path / "notes.gds"
    text.write_text("this is not a layout\n")
    assert_error(run_rule(text, "cfia_quad_n:p"), str(text), "not a readable GDS")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert_error(run_rule(empty, "cfia_quad_n:p"), str(empty))


def test_truncated_gds_fails(tmp_path):
    cut = tmp_path / "cut.gds"
    cut.write_bytes((CASES / "n_ring_ok.gds").read_bytes()[:300])
    assert_error(run_rule(cut, "cfia_quad_n:p"), str(cut), "not a readable GDS")


def test_other_layout_format_fails(tmp_path):
    """KLayout reads CIF happily; the rule still wants GDS."""
    cif = tmp_path / "quad.cif"
    cif.write_text("DS 1 1 1;\n9 cfia_quad_n;\nL TAP;\nB 10 10 0 0;\nDF;\nC 1;\nE\n")
    assert_error(run_rule(cif, "cfia_quad_n:p"), str(cif), "not a GDS file")


def test_directory_fails():
    assert_error(run_rule(CASES, "cfia_quad_n:p"), str(CASES))


@pytest.mark.parametrize("args, word", [
    (("cfia_quad_n",), "expected CELL:TYPE"),          # no colon
    (("cfia_quad_n:x",), "unknown ring TYPE 'x'"),     # unknown type
    (("cfia_quad_n:P",), "unknown ring TYPE 'P'"),     # types are lower case
    (("cfia_quad_n:",), "expected CELL:TYPE"),         # empty type
    ((":p",), "expected CELL:TYPE"),                   # empty cell
    (("cfia_quad_n:p", "oops"), "expected CELL:TYPE"), # one bad among good
    ((), "need a layout file"),                        # no CELL:TYPE at all
])
def test_bad_arguments_fail(args, word):
    assert_error(run_rule(CASES / "n_ring_ok.gds", *args), word)


def test_no_arguments_fail():
    assert_error(run_rule(), "usage")


# Case generator

def layout_shapes(path):
    """{cell: {(layer, datatype): merged Region}} over every cell, recursively."""
    layout = db.Layout()
    layout.read(str(path))
    out = {}
    for cell in layout.each_cell():
        per_layer = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            region = db.Region(cell.begin_shapes_rec(index)).merged()
            if not region.is_empty():
                per_layer[(info.layer, info.datatype)] = region
        out[cell.name] = per_layer
    return out, layout


def test_generator_is_repeatable(tmp_path):
    proc = subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)],
                          capture_output=True, text=True, timeout=60)
    print(proc.stdout, proc.stderr)
    assert proc.returncode == 0
    fresh = sorted(p.name for p in tmp_path.glob("*.gds"))
    first = sorted(p.name for p in CASES.glob("*.gds"))
    assert fresh == first and len(first) == 16
    for name in first:
        old, old_layout = layout_shapes(CASES / name)
        new, new_layout = layout_shapes(tmp_path / name)
        assert sorted(old) == sorted(new), f"{name}: cells differ"
        for cell in old:
            assert sorted(old[cell]) == sorted(new[cell]), f"{name}/{cell}: layers differ"
            for ld, region in old[cell].items():
                xor = region ^ new[cell][ld]
                assert xor.is_empty(), f"{name}/{cell} layer {ld}: shapes differ"
        same = db.LayoutDiff().compare(old_layout, new_layout, db.LayoutDiff.Silent)
        assert same, f"{name}: LayoutDiff reports a difference"
        print(f"repeatable: {name}")
