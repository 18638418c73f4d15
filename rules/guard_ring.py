"""Guard-ring rule for the CFIA port arrays."""

import argparse
import gzip
import os
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "licon1": (66, 44),
}

RING_TYPES = {
    "p": "p+ tap ring (tap & psdm, outside nwell)",
    "n": "n+ tap ring (tap & nsdm, inside nwell)",
}

GDS_HEADER = b"\x00\x06\x00\x02"

EXIT_PASS = 0
EXIT_FAIL = 1
EXIT_ERROR = 2

DESCRIPTION = """\
Check that each CELL carries a contacted tap guard ring of TYPE around all
of its transistor gates. TYPE p asks for a p+ tap ring outside n-well, for
NMOS arrays. TYPE n asks for an n+ tap ring inside n-well, for PMOS arrays.
The ring may have rungs, so a cell passes when one merged tap polygon has
holes, every gate lies in one of those holes, and the polygon carries licon1.
"""

EPILOG = """\
exit status: 0 when every cell passes, 1 when a cell fails, 2 on a bad
argument or a file that is not GDS. The last line of stdout is
"guard ring: PASS", "guard ring: FAIL (N cells)" or "guard ring: FAIL (error)".
"""


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def parse_target(argument):
    cell, colon, kind = argument.rpartition(":")
    if not colon or not cell or not kind:
        raise argparse.ArgumentTypeError(f"bad argument {argument!r}: expected CELL:TYPE with TYPE p or n")
    if kind not in RING_TYPES:
        raise argparse.ArgumentTypeError(f"bad argument {argument!r}: unknown ring TYPE {kind!r} (use p or n)")
    return cell, kind


def is_gds(path):
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head[:2] == b"\x1f\x8b":
        with gzip.open(path, "rb") as stream:
            head = stream.read(4)
    return head == GDS_HEADER


def load_layout(path):
    if not os.path.exists(path):
        raise UsageError(f"{path}: no such file")
    if not os.path.isfile(path):
        raise UsageError(f"{path}: not a regular file")

    # Read the header first
    try:
        gds = is_gds(path)
    except OSError as error:
        raise UsageError(f"{path}: cannot read: {error}") from error

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise UsageError(f"{path}: not a readable GDS file: {error}") from error

    # KLayout also reads OASIS, CIF and DXF, so refuse anything without a GDSII header.
    if not gds:
        raise UsageError(f"{path}: not a GDS file (no GDSII HEADER record)")
    return layout


def layer_region(layout, cell, name):
    index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def ring_tap(layout, cell, kind):
    tap = layer_region(layout, cell, "tap")
    nwell = layer_region(layout, cell, "nwell")
    if kind == "p":
        return (tap & layer_region(layout, cell, "psdm")) - nwell
    return tap & layer_region(layout, cell, "nsdm") & nwell


def holes_of(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def min_enclosure(holes, gates, dbu):
    """Return the smallest gate to ring spacing in um, hole by hole."""
    distances = []
    for hole in holes:
        box = hole.bbox()
        limit = max(box.width(), box.height()) + 1
        hole = db.Region(hole)
        pairs = hole.enclosing_check(gates.inside(hole), limit)
        distances += [pair.distance() for pair in pairs.each()]
    if not distances:
        return None
    return min(distances) * dbu


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def check_cell(layout, path, cell_name, kind):
    label = f"{cell_name}:{kind}"
    cell = layout.cell(cell_name)
    if cell is None:
        return False, f"{label}: FAIL: cell {cell_name!r} not in {path}"

    # Find the gates
    gates = (layer_region(layout, cell, "poly") & layer_region(layout, cell, "diff")).merged()
    gate_count = gates.count()
    if gate_count == 0:
        return False, f"{label}: FAIL: no transistor gates (poly & diff) in cell {cell_name!r} of {path}"

    # Merge the tap
    tap = ring_tap(layout, cell, kind).merged()
    licon = layer_region(layout, cell, "licon1")
    head = f"{label}: {gate_count} gates; {RING_TYPES[kind]}:"
    if tap.is_empty():
        return False, f"{head} none found -> FAIL"

    # Rank the polygons with holes
    best = None
    polygon_count = 0
    for polygon in tap.each_merged():
        polygon_count += 1
        if polygon.holes() == 0:
            continue
        holes = holes_of(polygon)
        inside = gates.inside(db.Region(holes)).count()
        contacts = licon.overlapping(db.Region(polygon)).count()
        rank = (inside == gate_count and contacts > 0, inside, contacts)
        if best is None or rank > best[0]:
            best = (rank, holes, inside, contacts)

    if best is None:
        return False, f"{head} not closed ({polygon_count} tap polygon(s), none forms a loop) -> FAIL"

    # Describe the best ring
    _, holes, inside, contacts = best
    parts = ["closed"]
    ok = True
    if inside == gate_count:
        parts.append(f"encloses {inside}/{gate_count} gates")
    else:
        ok = False
        parts.append(f"encloses only {inside}/{gate_count} gates ({gate_count - inside} outside)")
    parts.append(plural(len(holes), "hole"))
    if ok:
        enclosure = min_enclosure(holes, gates, layout.dbu)
        if enclosure is not None:
            parts.append(f"min enclosure {enclosure:.3f} um")
    if contacts > 0:
        parts.append(f"contacted ({contacts} licon1)")
    else:
        ok = False
        parts.append("not contacted (no licon1 on ring)")
    return ok, f"{head} {', '.join(parts)} -> {'OK' if ok else 'FAIL'}"


def main(argv):
    parser = Parser(prog="guard_ring.py", description=DESCRIPTION, epilog=EPILOG,
                    formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("layout", metavar="LAYOUT.gds", help="GDS file, plain or gzipped")
    parser.add_argument("targets", metavar="CELL:TYPE", nargs="*", type=parse_target,
                        help="cell to check and the ring it needs, p or n")

    # Parse and load
    try:
        arguments = parser.parse_args(argv)
        if not arguments.targets:
            raise UsageError("need a layout file and at least one CELL:TYPE")
        layout = load_layout(arguments.layout)
    except UsageError as error:
        print(f"guard_ring.py: error: {error}", file=sys.stderr)
        print(parser.format_usage(), end="", file=sys.stderr)
        print("guard ring: FAIL (error)")
        return EXIT_ERROR

    # Check each cell
    print(f"guard ring: checking {arguments.layout}")
    failed = 0
    for cell_name, kind in arguments.targets:
        ok, message = check_cell(layout, arguments.layout, cell_name, kind)
        print(message)
        if not ok:
            failed += 1

    if failed:
        print(f"guard ring: FAIL ({failed} cells)")
        return EXIT_FAIL
    print("guard ring: PASS")
    return EXIT_PASS


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
