"""The sahel command."""

import argparse
import sys
from pathlib import Path

from .design import ROOT, DesignError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sahel", description="gm/ID sizing of low-noise instrumentation front ends")
    commands = parser.add_subparsers(dest="command", required=True)

    quad = commands.add_parser("quad", help="write the port arrays' netlists and Magic layouts")
    quad.add_argument("--kit", required=True)
    quad.add_argument("--design", help="design point (default design/cfia_KIT.toml)")
    quad.add_argument("--netlist-dir", help="default netlist/KIT")
    quad.add_argument("--layout-dir", help="draw the layouts into this folder")
    quad.add_argument("--no-netlist", action="store_true", help="draw the layouts only")

    lut = commands.add_parser("lut", help="build the gm/ID lookup tables of a kit")
    lut.add_argument("--kit", required=True)
    lut.add_argument("--grid", help="a TOML file whose [lut] table replaces the kit's default grid")
    lut.add_argument("--out", help="default build/lut/KIT")
    lut.add_argument("--runs", help="folder of the run folders (default OUT/runs)")
    lut.add_argument("--workers", type=int, help="ngspice runs at once (default: one a core)")
    lut.add_argument("--check", action="store_true",
                     help="compare the grid's check points with direct ngspice runs after the build")
    lut.add_argument("--no-build", action="store_true", help="use the tables already in the folder")
    lut.add_argument("--verbose", action="store_true", help="print every compared figure")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "lut":
            return run_lut(arguments)
        if arguments.command == "quad":
            from .design import load_kit
            from .quad import write_layouts, write_netlists

            load_kit(arguments.kit)
            design = arguments.design or ROOT / "design" / f"cfia_{arguments.kit}.toml"
            if not arguments.no_netlist:
                write_netlists(design, arguments.netlist_dir or ROOT / "netlist" / arguments.kit)
            if arguments.layout_dir:
                write_layouts(design, arguments.layout_dir)
    except DesignError as error:
        print(f"sahel: error: {error}", file=sys.stderr)
        return 1
    return 0


def run_lut(arguments):
    from . import kit as kits
    from . import lut

    kit = kits.load(arguments.kit)
    grid = lut.load_grid(kit, arguments.grid)
    out = arguments.out or lut.default_folder(kit.name)
    if arguments.workers is not None and arguments.workers < 1:
        raise DesignError("--workers must be at least 1")
    if not arguments.no_build:
        lut.build(kit, grid, out, workers=arguments.workers, runs=arguments.runs)
    if not arguments.check:
        return 0
    from .lutcheck import check_tables

    rows = check_tables(kit, grid, lut.open_tables(out), Path(arguments.runs or Path(out) / "runs"),
                        progress=lut.say)
    failed = [(label, row) for label, row in rows if not row.passed]
    for label, row in (rows if arguments.verbose else failed):
        print(f"lut check: {label}: {row.name} against the {row.against}, table {row.table:.5g}, "
              f"ngspice {row.ngspice:.5g}, error {100 * row.error:+.2f} %, limit {100 * row.limit:g} %")
    print(f"lut check: {len(rows) - len(failed)} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
