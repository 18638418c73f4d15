"""Magic layouts of the CFIA port arrays."""

import os
import shutil
import subprocess
from pathlib import Path

from .design import ROOT, DesignError, kit_file, load_quads, relative

LAYOUT_SCRIPT = {"sky130": ROOT / "layout" / "sky130" / "cfia_quad.tcl"}


def fmt(value):
    """Print a size in um without float noise."""
    return f"{value:.6g}"


def render_layout_params(quad, spacing):
    """Write the Tcl array that layout/sky130/cfia_quad.tcl reads."""
    devices = quad.devices()
    letters = "ABCD"
    entries = {
        "cell": quad.cell,
        "device": quad.device,
        "diff_type": quad.diff_layer,
        "tap_type": quad.tap_layer,
        "tap_contact": quad.tap_contact,
        "well": "{" + quad.well + "}",
        "finger_w": fmt(quad.finger_w),
        "l": fmt(quad.l),
        "fingers": str(quad.fingers),
        "units": str(quad.units),
        "body": quad.body,
        "gate": "{" + " ".join(f"{letter} {d['gate']}" for letter, d in zip(letters, devices)) + "}",
        "drain": "{" + " ".join(f"{letter} {d['drain']}" for letter, d in zip(letters, devices)) + "}",
        "source": "{" + " ".join(f"{letter} {d['source']}" for letter, d in zip(letters, devices)) + "}",
        "ports": "{" + " ".join(quad.ports) + "}",
    }
    entries.update({key: fmt(value) for key, value in spacing.items()})
    lines = [f"# {quad.cell} layout parameters, written by `sahel layout` from the design point", "array set quad {"]
    lines += [f"    {key} {value}" for key, value in entries.items()]
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_layouts(design_path, layout_dir):
    """Draw each array with Magic and check that both views came out."""
    kit, spacing, quads = load_quads(design_path)
    script = LAYOUT_SCRIPT.get(kit["name"])
    if script is None:
        raise DesignError(f"kit {kit['name']}: no port-array layout script")
    if spacing is None:
        raise DesignError(f"{relative(design_path)}: missing table [layout]")
    magic = shutil.which("magic")
    if magic is None:
        raise DesignError("magic is not on PATH")
    magicrc = kit_file(kit, "magicrc")
    layout_dir = Path(layout_dir).resolve()
    layout_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for quad in quads:
        params = layout_dir / f"{quad.cell}.params.tcl"
        params.write_text(render_layout_params(quad, spacing))
        views = [layout_dir / f"{quad.cell}.mag", layout_dir / f"{quad.cell}.gds"]
        for view in views:
            view.unlink(missing_ok=True)
        log = layout_dir / f"{quad.cell}.magic.log"
        environment = {"QUAD_PARAMS": str(params), "QUAD_OUT": str(layout_dir)}
        print(f"sahel layout: drawing {quad.cell} with Magic")
        with log.open("w") as handle:
            result = subprocess.run(
                [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                cwd=layout_dir, env={**os.environ, **environment},
                stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT, timeout=600,
            )
        text = log.read_text()
        missing = [view for view in views if not view.is_file()]
        if result.returncode != 0 or missing or "Error" in text:
            raise DesignError(f"magic failed on {quad.cell} (exit {result.returncode}); see {relative(log)}")
        for line in text.splitlines():
            if line.startswith("cfia_quad:"):
                print(f"  {line}")
        written += views
    return written
