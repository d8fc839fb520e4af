# writes the layouts of tests/rules.test into the folder given, one top cell TOP each
# usage: $PYTHON_EXE make_rules_cases.py FOLDER

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self, cell="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def ring(self, layer, left, bottom, right, top, width):
        outer = db.Region(db.DBox(left, bottom, right, top).to_itype(self.layout.dbu))
        inner = db.Region(db.DBox(left + width, bottom + width, right - width, top - width)
                          .to_itype(self.layout.dbu))
        self.top.shapes(self.layout.layer(*layer)).insert(outer - inner)

    def write(self, folder, name):
        self.layout.write(str(Path(folder) / f"{name}.gds"))


# latch-up spots, 100 um apart so that no tie reaches another spot

def tie(case, x, y):
    case.box(ACTIV, x, y, x + 2, y + 2)
    case.box(PSD, x, y, x + 2, y + 2)


def tie_ring(case, x, y, size):
    case.ring(ACTIV, x, y, x + size, y + size, 1)
    case.ring(PSD, x, y, x + size, y + size, 1)


def latchup_cases(folder):
    clean = Case()
    # farthest corners 20 um away along the axis and 19.94 um on the diagonal
    tie(clean, 0, 0)
    clean.box(ACTIV, 17, 0, 22, 2)
    tie(clean, 100, 0)
    clean.box(ACTIV, 115.1, 15.1, 116.1, 16.1)
    # N+ inside NWell is a well tie and is not checked
    tie(clean, 200, 0)
    clean.box(NWELL, 240, -5, 260, 10)
    clean.box(ACTIV, 250, 0, 252, 2)
    # centre of a ring tie 18.5 um from its inner edge
    tie_ring(clean, 300, 0, 40)
    clean.box(ACTIV, 319.5, 19.5, 320.5, 20.5)
    clean.write(folder, "latchup_clean")

    failing = Case()
    # 5 nm beyond 20 um along the axis, nearest corner 20.08 um away on the diagonal
    tie(failing, 0, 0)
    failing.box(ACTIV, 17, 0, 22.005, 2)
    tie(failing, 100, 0)
    failing.box(ACTIV, 116.2, 16.2, 117.2, 17.2)
    # pSD Activ inside NWell is no substrate tie
    failing.box(NWELL, 199, -1, 203, 3)
    failing.box(ACTIV, 200, 0, 202, 2)
    failing.box(PSD, 200, 0, 202, 2)
    failing.box(ACTIV, 207, 0, 209, 2)
    # centre of a ring tie 28.5 um from its inner edge
    tie_ring(failing, 300, 0, 60)
    failing.box(ACTIV, 329.5, 29.5, 330.5, 30.5)
    failing.write(folder, "latchup_failing")


# wide line and a narrow neighbour above it, the run centred on the wide line

def line_pair(case, layer, x, y, width, space, run, neighbour):
    case.box(layer, x, y, x + run + 2, y + width)
    case.box(layer, x + 1, y + width + space, x + 1 + run, y + width + space + neighbour)


def spots(case, layer, spacing, neighbour, pairs, y=0):
    for width, space, run in pairs:
        line_pair(case, layer, 0, y, width, space, run, neighbour)
        y += spacing
    return y


def metal1_cases(folder):
    clean = Case()
    spots(clean, METAL[1], 50, 0.2, [
        (0.3, 0.2, 2), (0.5, 0.22, 2), (0.5, 0.2, 1),
        (10, 0.3, 20), (20, 0.6, 20), (20, 0.3, 10)])
    # narrow branch and narrow continuation of a wide line are no neighbours
    clean.box(METAL[1], 0, 300, 5, 300.5)
    clean.box(METAL[1], 2.4, 300.5, 2.6, 303.5)
    clean.box(METAL[1], 0, 310, 5, 310.5)
    clean.box(METAL[1], 5, 310.15, 8, 310.35)
    clean.write(folder, "metal1_clean")

    failing = Case()
    spots(failing, METAL[1], 50, 0.2, [
        (0.305, 0.2, 2), (0.5, 0.215, 2), (0.5, 0.2, 1.005),
        (10.005, 0.3, 20), (20, 0.595, 20), (20, 0.3, 10.005)])
    # two wide lines share one gap
    line_pair(failing, METAL[1], 0, 300, 0.5, 0.2, 2, 0.5)
    failing.write(folder, "metal1_failing")


def metaln_cases(folder):
    clean = Case()
    y = spots(clean, METAL[3], 50, 0.2, [
        (0.39, 0.22, 2), (0.5, 0.24, 2), (0.5, 0.22, 1),
        (10, 0.3, 20), (20, 0.6, 20), (20, 0.3, 10)])
    for number in (2, 4, 5):
        y = spots(clean, METAL[number], 50, 0.2, [(0.5, 0.24, 2)], y)
    clean.write(folder, "metaln_clean")

    failing = Case()
    y = spots(failing, METAL[3], 50, 0.2, [
        (0.395, 0.22, 2), (0.5, 0.235, 2), (0.5, 0.22, 1.005),
        (10.005, 0.3, 20), (20, 0.595, 20), (20, 0.3, 10.005)])
    for number in (2, 4, 5):
        y = spots(failing, METAL[number], 50, 0.2, [(0.5, 0.22, 2)], y)
    failing.write(folder, "metaln_failing")


def topmetal2_cases(folder):
    clean = Case()
    y = spots(clean, TOPMETAL2, 100, 2, [(5, 3, 60), (6, 5, 60), (6, 3, 50)])
    # a wide line inside an inductor is exempt
    spots(clean, TOPMETAL2, 100, 2, [(6, 3, 60)], y)
    clean.box(IND, -1, y - 1, 63, y + 7)
    clean.write(folder, "topmetal2_clean")

    failing = Case()
    spots(failing, TOPMETAL2, 100, 2, [(5.005, 3, 60), (6, 4.995, 60), (6, 3, 50.005)])
    failing.write(folder, "topmetal2_failing")


def broken_cases(folder):
    other = Case("OTHER")
    other.box(METAL[1], 0, 0, 1, 1)
    other.write(folder, "other_cell")

    Case().write(folder, "empty_cell")

    unchecked = Case()
    unchecked.box((63, 0), 0, 0, 10, 10)
    unchecked.write(folder, "unchecked_layers")

    (Path(folder) / "not_gds.gds").write_text("no stream data here\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_rules_cases.py FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for make in (latchup_cases, metal1_cases, metaln_cases, topmetal2_cases, broken_cases):
        make(folder)
