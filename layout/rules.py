# usage: $PYTHON_EXE layout/rules.py GDS CELL

import math
import sys

import klayout.db as db

# kit layers (sg13g2.map and the DRC deck's layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_REACH = 20.0

# layer, rule, line wider than, parallel run above, minimum space (um)
WIDE_SPACING = [
    ("Metal1", (8, 0), "M1.e", 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), "M1.f", 10.0, 10.0, 0.6),
]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    WIDE_SPACING += [
        (f"Metal{number}", layer, f"M{number}.e", 0.39, 1.0, 0.24),
        (f"Metal{number}", layer, f"M{number}.f", 10.0, 10.0, 0.6),
    ]
WIDE_SPACING.append(("TopMetal2", (134, 0), "TM2.bR", 5.0, 50.0, 5.0))


class CannotRun(Exception):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CannotRun(f"{path} has no cell {cell_name}")
    checked = {ACTIV} | {layer for _, layer, *_ in WIDE_SPACING}
    if all(shapes(layout, cell, layer).is_empty() for layer in checked):
        raise CannotRun(f"cell {cell_name} in {path} has no shapes on Activ or the metals")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disc(radius, points=64):
    # the corners sit on the circle, so the reach falls short of the radius
    # by at most 0.12 % between them and errs towards a violation
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / points)),
                 round(radius * math.sin(2 * math.pi * step / points)))
        for step in range(points)])


def latchup(layout, cell):
    def layer(numbers):
        return shapes(layout, cell, numbers)

    activ = layer(ACTIV)
    pwell = db.Region(cell.bbox()) - layer(NWELL) - layer(PWELL_BLOCK)
    nplus = (activ - layer(PSD) - layer(NSD_BLOCK)) & pwell
    ties = activ & layer(PSD) & pwell

    reach = ties.minkowski_sum(disc(LATCHUP_REACH / layout.dbu))
    far = nplus - reach
    return [("LU.b", "Activ", polygon.bbox()) for polygon in far.each_merged()]


def wide_spacing(layout, cell):
    found = []
    inductors = shapes(layout, cell, IND)
    for name, layer, rule, width, run, space in WIDE_SPACING:
        metal = shapes(layout, cell, layer)
        if metal.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        lines = metal - inductors if name == "TopMetal2" else metal
        wide = lines.sized(-half).sized(half)
        # unshielded, because every wide line is also part of the metal and
        # its own coincident edge would otherwise hide the neighbour
        pairs = wide.separation_check(
            metal, round(space / layout.dbu), metrics=db.Region.Projection,
            min_projection=round(run / layout.dbu) + 1, shielded=False)
        gaps = pairs.polygons()
        found += [(rule, name, polygon.bbox()) for polygon in gaps.each_merged()]
    return found


def main(arguments):
    if len(arguments) != 2:
        raise CannotRun("usage: rules.py GDS CELL")
    layout, cell = load(*arguments)

    violations = latchup(layout, cell) + wide_spacing(layout, cell)
    for rule, layer, box in violations:
        box = box.to_dtype(layout.dbu)
        print(f"{rule} {layer} box {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} um")
    print(f"rules: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CannotRun as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception as error:
        print(f"rules: stopped: {error!r}", file=sys.stderr)
        sys.exit(2)
