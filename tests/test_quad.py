"""Port-array design points and layouts."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sahel_gmid.cli import main
from sahel_gmid.design import ROOT, DesignError, load_kit, load_quads
from sahel_gmid.quad import render_layout_params, write_layouts

DESIGN = ROOT / "design" / "cfia_sky130.toml"


def design_copy(tmp_path, section="", key="", value=None):
    """Copy the design point with one key of one table set, or dropped when value is None."""
    lines = DESIGN.read_text().splitlines(keepends=True)
    current = ""
    edited = []
    found = False
    for line in lines:
        header = re.match(r"\[(\w+)\]", line)
        if header:
            current = header.group(1)
        if key and current == section and re.match(rf"{key}\s*=", line):
            found = True
            if value is not None:
                edited.append(f"{key} = {value}\n")
            continue
        edited.append(line)
    assert found or not key, f"no key {key} in [{section}]"
    path = tmp_path / "cfia_sky130.toml"
    path.write_text("".join(edited))
    return path


def test_ports_and_tails():
    _, _, (quad_n, quad_p) = load_quads(DESIGN)
    assert quad_n.ports == ["INP", "FBP", "INN", "FBN", "A_IN_D", "A_FB_D", "B_IN_D", "B_FB_D",
                            "A_TAIL_N", "B_TAIL_N", "VSS"]
    assert quad_p.ports[-3:] == ["A_TAIL_P", "B_TAIL_P", "VDD"]
    sources = {device["name"]: device["source"] for device in quad_n.devices()}
    assert sources == {"A_IN": "A_TAIL_N", "A_FB": "A_TAIL_N", "B_IN": "B_TAIL_N", "B_FB": "B_TAIL_N"}


def test_layout_parameters_carry_the_sizes():
    kit, spacing, (quad_n, _) = load_quads(DESIGN)
    text = render_layout_params(quad_n, spacing)
    assert f"finger_w {quad_n.finger_w:g}\n" in text
    assert "ports {INP FBP INN FBN A_IN_D A_FB_D B_IN_D B_FB_D A_TAIL_N B_TAIL_N VSS}" in text
    assert "tap_type mvpsubdiff" in text


def test_unknown_kit_fails(capsys):
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        load_kit("nokit")
    assert main(["layout", "--kit", "nokit", "--out", "build/tests/nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


@pytest.mark.parametrize("section, key, value, message", [
    ("quad_p", "units", "8", "units must be 4, 16, 36"),
    ("quad_n", "fingers", "3", "even whole number"),
    ("quad_n", "l", "0.45", "below the kit's minimum"),
    ("quad_n", "w", '"wide"', "must be a number"),
    ("quad_n", "w", "-128.0", "must be positive"),
    ("quad_n", "device", '"sky130_fd_pr__pfet_g5v0d10v5"', "not of channel type n"),
    ("quad_n", "device", '"nokit_nfet"', "not in kit"),
    ("layout", "ring_gap", None, "missing key 'ring_gap'"),
    ("", "kit", '"nokit"', "unknown kit 'nokit'"),
])
def test_bad_design_points_fail(tmp_path, section, key, value, message):
    path = design_copy(tmp_path, section, key, value)
    print(f"setting [{section}] {key} to {value}, expecting: {message}")
    with pytest.raises(DesignError, match=message):
        load_quads(path)


def test_a_kit_without_layout_loads_but_draws_nothing(tmp_path):
    print("loading the SG13G2 arrays, which have no [layout] table")
    kit, spacing, quads = load_quads(ROOT / "design" / "cfia_sg13g2.toml")
    assert spacing is None
    assert [quad.body for quad in quads] == ["VSS", "VDD"]
    with pytest.raises(DesignError, match="kit sg13g2: no port-array layout script"):
        write_layouts(ROOT / "design" / "cfia_sg13g2.toml", tmp_path)


def test_missing_and_garbled_design_fail(tmp_path):
    with pytest.raises(DesignError, match="no such file"):
        load_quads(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = \"sky130\"\n[quad_n\nw = 1\n")
    with pytest.raises(DesignError, match="not valid TOML"):
        load_quads(garbled)


def test_layout_builds_and_passes_the_guard_ring_rule(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH"
    print("drawing both arrays with Magic into", tmp_path)
    result = subprocess.run(
        [sys.executable, "-m", "sahel_gmid.cli", "layout", "--kit", "sky130", "--out", str(tmp_path)],
        capture_output=True, text=True, cwd=ROOT, timeout=300,
    )
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    # Count the units of each array, a square of the design's units with a ring of dummies
    _, _, quads = load_quads(DESIGN)
    for quad in quads:
        side = 2 * math.isqrt(quad.units) + 2
        active = 4 * quad.units
        assert f"{quad.cell} " in result.stdout
        assert f"{side * side} units of which {side * side - active} dummies" in result.stdout
    for cell, ring in (("cfia_quad_n", "p"), ("cfia_quad_p", "n")):
        check = subprocess.run(
            [sys.executable, str(ROOT / "rules" / "guard_ring.py"), str(tmp_path / f"{cell}.gds"), f"{cell}:{ring}"],
            capture_output=True, text=True, timeout=120,
        )
        print(check.stdout)
        assert check.returncode == 0
