"""Lookup-table build speed."""

import argparse
import os
import platform
import sys
import time
from pathlib import Path

from sahel_gmid import kit as kits
from sahel_gmid import lut, ngspice, rawfile
from sahel_gmid.design import ROOT

# Single-point runs a kit, enough to average the model load
SINGLE_RUNS = 12


def single_point_deck(kit, device, length, grid):
    """One operating point of one unit in a deck of its own, saving what a table point holds."""
    info = kit.device(device)
    names = sorted({term.lstrip("-") for terms in kit.recipes.values() for term in terms})
    saves = " ".join(kit.op("x0", device, name) for name in names)
    return "\n".join([
        f"* sahel bench: one point of {device}",
        f".lib {kit.library} {kit.section('tt')}",
        ".temp 27",
        f"vg g 0 dc {info.sign * 1.2:g}",
        f"vd d 0 dc {info.sign * 1.5:g}",
        "vb b 0 dc 0",
        f"x0 d g 0 b {device} w={kit.size(grid.fingers * grid.finger_width)} l={kit.size(length)} "
        f"{kit.fingers_parameter}={grid.fingers}",
        ".control",
        f"save {saves}",
        "op",
        "write op.raw",
        f"echo \"{ngspice.END_MARKER}\"",
        ".endc",
        ".end",
        "",
    ])


def single_points(kit, grid, folder):
    """Run one point a process, one process at a time, and return the seconds a point takes."""
    device = next(iter(grid.lengths))
    lengths = grid.lengths[device]
    started = time.monotonic()
    for index in range(SINGLE_RUNS):
        deck = single_point_deck(kit, device, lengths[index % lengths.size], grid)
        result = ngspice.execute(kit, ngspice.Run(f"point_{index}", "point.spice", deck), folder)
        plots = rawfile.read(result.folder / "op.raw")
        if len(plots) != 1:
            raise ngspice.RunError(result.folder, f"op.raw holds {len(plots)} plots")
        print(f"lut speed: {kit.name} single point {index + 1}/{SINGLE_RUNS}", flush=True)
    return (time.monotonic() - started) / SINGLE_RUNS


def processor():
    """The processor's model name, where the system tells it."""
    cpuinfo = Path("/proc/cpuinfo")
    if cpuinfo.is_file():
        for line in cpuinfo.read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    return platform.processor() or platform.machine()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the default lookup tables against one point a process.")
    parser.add_argument("--kits", nargs="+", default=["sky130", "sg13g2"])
    parser.add_argument("--workers", type=int, default=ngspice.default_workers())
    parser.add_argument("--out", default=str(ROOT / "build" / "bench" / "lut"))
    arguments = parser.parse_args(argv)

    rows = []
    for name in arguments.kits:
        kit = kits.load(name)
        grid = lut.load_grid(kit)
        out = Path(arguments.out) / name
        _, elapsed, busy = lut.build(kit, grid, out, workers=arguments.workers,
                                     command="bench/lut_speed.py")
        points = sum(grid.points(device) for device in grid.lengths) * len(grid.corners) * len(grid.temperatures)
        batched = points / busy
        single = 1.0 / single_points(kit, grid, out / "single")
        rows.append((name, points, elapsed, batched, single, batched / single))

    print()
    print(f"Machine: {processor()}, {os.cpu_count()} cores, {arguments.workers} workers, "
          f"Python {platform.python_version()}, {ngspice.version()}")
    words = [Path(sys.executable), Path(sys.argv[0]).resolve()]
    words = [str(word.relative_to(ROOT)) if word.is_relative_to(ROOT) else str(word) for word in words]
    print(f"Command: {' '.join(words + sys.argv[1:])}")
    print()
    print("| kit | points | whole build (s) | batched points/s a core | single points/s a core | ratio |")
    print("|---|---|---|---|---|---|")
    for name, points, elapsed, batched, single, ratio in rows:
        print(f"| {name} | {points} | {elapsed:.1f} | {batched:.0f} | {single:.2f} | {ratio:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
