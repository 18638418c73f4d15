"""Guard-ring test case generator."""

import os
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)
LICON1 = (66, 44)
LI1 = (67, 20)

UNIT_DIFF = db.Box(0, 0, 1500, 1000)
UNIT_POLY = db.Box(500, -300, 1000, 1300)
UNIT_PITCH = 2000
IMPLANT_GROW = 125
NWELL_GROW = 400
RING_WIDTH = 340
LICON_SIZE = 170
LICON_PITCH = 1000

# Keep the ring 1 um clear of the units, so rows are one hole plus one rung apart.
HOLE = db.Box(-1000, -1300, 4 * UNIT_PITCH - 500 + 1000, 2300)
ROW_PITCH = HOLE.height() + RING_WIDTH


def ring_boxes(hole, width):
    left, bottom, right, top = hole.left, hole.bottom, hole.right, hole.top
    return [
        db.Box(left - width, bottom - width, right + width, bottom),
        db.Box(left - width, top, right + width, top + width),
        db.Box(left - width, bottom, left, top),
        db.Box(right, bottom, right + width, top),
    ]


def rung_boxes(hole, rows):
    bottoms = [HOLE.top + row * ROW_PITCH for row in range(rows - 1)]
    return [db.Box(hole.left, y, hole.right, y + RING_WIDTH) for y in bottoms]


def licon_line(x0, x1, y):
    half = LICON_SIZE // 2
    return [db.Box(x - half, y - half, x + half, y + half) for x in range(x0, x1 - half + 1, LICON_PITCH)]


def ring_licons(hole, width):
    return licon_line(hole.left, hole.right, hole.bottom - width // 2) \
        + licon_line(hole.left, hole.right, hole.top + width // 2)


def rung_licons(rungs):
    return [box for rung in rungs for box in licon_line(rung.left, rung.right, rung.center().y)]


class Builder:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {}
        self.units = {}

    def layer(self, number):
        if number not in self.layers:
            self.layers[number] = self.layout.layer(db.LayerInfo(*number))
        return self.layers[number]

    def add(self, cell, number, shapes):
        for shape in shapes:
            cell.shapes(self.layer(number)).insert(shape)

    def unit(self, device):
        """Return the unit transistor cell, NMOS for n and PMOS for p."""
        if device not in self.units:
            cell = self.layout.create_cell(f"cfia_unit_{device}")
            self.add(cell, DIFF, [UNIT_DIFF])
            self.add(cell, POLY, [UNIT_POLY])
            self.add(cell, NSDM if device == "n" else PSDM, [UNIT_DIFF.enlarged(IMPLANT_GROW, IMPLANT_GROW)])

            # Contact the source and drain, which the rule must not count as ring contacts
            self.add(cell, LICON1, [db.Box(165, 415, 335, 585), db.Box(1165, 415, 1335, 585)])
            self.units[device] = cell
        return self.units[device]

    def array(self, name, device, columns=(0, 1, 2, 3), rows=1, hole=None, ring="right",
              outer=True, gap=None, contacts=True, nwell_covers_ring=True, gates=True):
        """Draw an array cell of units with a tap ring.

        ring is "right" for the tap the device needs, "wrong" for the other
        implant, or None. Rows past the first get a rung below them. outer
        False leaves out the outer ring, and gap is a box cut out of the tap.
        """
        cell = self.layout.create_cell(name)
        if hole is None:
            hole = db.Box(HOLE.left, HOLE.bottom, HOLE.right, HOLE.top + (rows - 1) * ROW_PITCH)

        # Place the units
        if gates:
            unit = self.unit(device)
            for row in range(rows):
                for column in columns:
                    cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(column * UNIT_PITCH, row * ROW_PITCH)))

        # Draw the wells
        outline = hole.enlarged(RING_WIDTH + IMPLANT_GROW, RING_WIDTH + IMPLANT_GROW)
        self.add(cell, HVI, [outline.enlarged(200, 200)])
        if device == "p" and nwell_covers_ring:
            self.add(cell, NWELL, [outline.enlarged(NWELL_GROW, NWELL_GROW)])
        elif device == "p":
            self.add(cell, NWELL, [hole.enlarged(-200, -200)])
        if ring is None:
            return cell

        # Draw the tap
        rungs = rung_boxes(hole, rows)
        taps = (ring_boxes(hole, RING_WIDTH) if outer else []) + rungs
        if gap is not None:
            taps = list((db.Region(taps) - db.Region(gap)).each())
        self.add(cell, TAP, taps)
        self.add(cell, LI1, taps)

        # Cover the tap with implant, which stays closed across a gap
        implant = db.Region([rung.enlarged(IMPLANT_GROW, IMPLANT_GROW) for rung in rungs])
        if outer:
            implant += db.Region(outline) - db.Region(hole.enlarged(-IMPLANT_GROW, -IMPLANT_GROW))
        right_implant = PSDM if device == "n" else NSDM
        wrong_implant = NSDM if device == "n" else PSDM
        self.add(cell, right_implant if ring == "right" else wrong_implant, implant.merged().each())

        # Contact the tap
        if contacts:
            self.add(cell, LICON1, (ring_licons(hole, RING_WIDTH) if outer else []) + rung_licons(rungs))
        return cell

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_libname = "GUARD_RING_CASES"

        # Leave out timestamps so that every run writes the same bytes
        options.gds2_write_timestamps = False
        self.layout.write(path, options)


def bottom_gap(x0, x1):
    return db.Box(x0, HOLE.bottom - RING_WIDTH, x1, HOLE.bottom)


def left_gap(row):
    y = row * ROW_PITCH
    return db.Box(HOLE.left - RING_WIDTH, y, HOLE.left, y + 400)


def flat(builder, cell):
    builder.layout.flatten(cell.cell_index(), -1, True)


CASES = {
    "n_ring_ok": lambda b: b.array("cfia_quad_n", "n"),
    "p_ring_ok": lambda b: b.array("cfia_quad_p", "p"),
    "n_ring_ok_flat": lambda b: flat(b, b.array("cfia_quad_n", "n")),
    "n_rungs_ok": lambda b: b.array("cfia_quad_n", "n", rows=3),
    "p_rungs_ok": lambda b: b.array("cfia_quad_p", "p", rows=3),
    "n_no_ring": lambda b: b.array("cfia_quad_n", "n", ring=None),
    "n_ring_gap": lambda b: b.array("cfia_quad_n", "n", gap=bottom_gap(2000, 2400)),
    "n_rungs_gap": lambda b: b.array("cfia_quad_n", "n", rows=3, gap=left_gap(1)),
    "n_rungs_only": lambda b: b.array("cfia_quad_n", "n", rows=3, outer=False),
    "n_ring_wrong_implant": lambda b: b.array("cfia_quad_n", "n", ring="wrong"),
    "p_ring_wrong_implant": lambda b: b.array("cfia_quad_p", "p", ring="wrong"),
    "p_ring_no_nwell": lambda b: b.array("cfia_quad_p", "p", nwell_covers_ring=False),
    "n_ring_partial": lambda b: b.array(
        "cfia_quad_n", "n", columns=(0, 1, 2, 4),
        hole=db.Box(HOLE.left, HOLE.bottom, HOLE.right - UNIT_PITCH, HOLE.top)),
    "n_ring_floating": lambda b: b.array("cfia_quad_n", "n", contacts=False),
    "n_no_gates": lambda b: b.array("cfia_quad_n", "n", gates=False),
    "two_cells": lambda b: (b.array("cfia_quad_n", "n"),
                            b.array("cfia_quad_p", "p", gap=bottom_gap(2000, 2400))),
}


def main(argv):
    if len(argv) != 1:
        print("usage: make_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = argv[0]
    os.makedirs(folder, exist_ok=True)

    # Write each case
    for name, draw in CASES.items():
        builder = Builder()
        draw(builder)
        path = os.path.join(folder, f"{name}.gds")
        builder.write(path)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
