"""The sahel command."""

import argparse
import sys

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

    arguments = parser.parse_args(argv)
    try:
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


if __name__ == "__main__":
    sys.exit(main())
