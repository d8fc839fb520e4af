import re
import sys
from pathlib import Path

import pya

NETLIST = globals().get("netlist", "spice/multivibrator.spice")
OUTPUT = globals().get("gds", "build/gds/multivibrator.gds")
CELL = "multivibrator"
GROUND, SUPPLY = "VSS", "VDDA"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
KINDS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "cap_cmim": "cmim"}
IGNORED = {"cparasitic"}

# sizes in nm
MAX_FINGER = 8000
PITCH = 800
GAP = 800
STUB = 300
PAD = 400
VIA = 190
TRACK, SUPPLY_TRACK, TRACK_SPACE, PLATE_SPACE = 300, 800, 320, 1200
UNIT_PITCH = 9500
BUS = 2000
RISER_PITCH = 4000


def fail(message):
    print(f"multivibrator.py: {message}", file=sys.stderr)
    sys.exit(1)


def nanometres(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(u|n|m)?", text.lower())
    if not match:
        fail(f"can't read the size {text!r}")
    value = float(match[1]) * {"u": 1e3, "n": 1, "m": 1e6, None: 1e9}[match[2]]
    if abs(value - round(value, -1)) > 1e-6:
        fail(f"{text} is not on the 10 nm grid")
    return int(round(value))


def read_netlist(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    ports, devices, inside = None, [], False
    for line in text.splitlines():
        words = re.split(r"\s+[$;]", line.strip())[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside:
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = nodes.pop()
            if model in IGNORED:
                continue
            if not words[0].lower().startswith("x") or model not in KINDS:
                fail(f"{words[0]}: no placement for the device kind {model}")
            devices.append({"name": words[0], "kind": KINDS[model], "nodes": nodes, "values": values})
    if ports is None:
        fail(f"{path} holds no .subckt {name}")
    return ports, devices


ports, devices = read_netlist(NETLIST, CELL)
for port in (GROUND, SUPPLY):
    if port not in ports:
        fail(f"the supply port {port} is missing")
transistors = {"nmosHV": [], "pmosHV": []}
capacitors = []
for device in devices:
    if device["kind"] == "cmim":
        if len(device["nodes"]) != 2 or device["nodes"][1] != GROUND:
            fail(f"{device['name']}: every MIM unit needs its bottom plate on {GROUND}, since the array shares one plate net")
        device["size"] = (nanometres(device["values"]["w"]), nanometres(device["values"]["l"]))
        capacitors.append(device)
        continue
    if len(device["nodes"]) != 4:
        fail(f"{device['name']}: a transistor takes d g s b")
    body = GROUND if device["kind"] == "nmosHV" else SUPPLY
    if device["nodes"][3] != body:
        fail(f"{device['name']}: its body is {device['nodes'][3]}, and this floorplan ties every {device['kind']} body to {body}")
    device["w"], device["l"] = nanometres(device["values"]["w"]), nanometres(device["values"]["l"])
    transistors[device["kind"]].append(device)
if not capacitors or len({device["size"] for device in capacitors}) != 1:
    fail("the MIM array takes units of one size")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(CELL)
index = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}
drawn = {}
variants = {}


def rect(layer, x1, y1, x2, y2, net=None):
    box = pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(index[layer]).insert(box)
    if net:
        drawn.setdefault(layer, {}).setdefault(net, pya.Region()).insert(box)


def square(layer, x, y, side, net=None):
    rect(layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2, net)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            fail(f"the kit has no PCell {name}; is KLAYOUT_PATH set to the kit's klayout folder?")
        variants[key] = cell
    return variants[key]


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))


def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(index[layer])).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)


def microns(value):
    return f"{value / 1000:g}u"


# transistors

def fingers(width):
    for count in range(1, 65):
        if width % (10 * count) == 0 and width // count <= MAX_FINGER:
            return count
    fail(f"no finger count splits {width} nm into fingers of at most {MAX_FINGER} nm on the 10 nm grid")


def build_transistor(device):
    count = fingers(device["w"])
    cell = pcell(device["kind"], w=microns(device["w"]), l=microns(device["l"]), ng=count)
    active = pya.Region(cell.begin_shapes_rec(index["Activ"])).bbox()
    columns = boxes(cell, "Metal1")
    gates = boxes(cell, "GatPoly")
    if len(columns) != count + 1 or len(gates) != count:
        fail(f"{device['name']}: the PCell drew {len(columns)} contact columns and {len(gates)} gates for {count} fingers")
    finger = device["w"] // count
    drain_x = active.left + 250
    source_x = drain_x + PITCH
    gate_x = max(active.right + 450, source_x + PITCH)
    return {
        "device": device, "cell": cell, "active": active, "columns": columns, "gates": gates, "finger": finger,
        "drain": (drain_x, finger + 950), "source": (source_x, -450), "gate": (gate_x, finger + 350),
        "width": gate_x + 180 - active.left,
    }


def draw_transistor(shape, x, y):
    """x, y: lower left corner of the active area."""
    device, active, finger = shape["device"], shape["active"], shape["finger"]
    drain, gate, source, _ = device["nodes"]
    place(shape["cell"], x - active.left, y - active.bottom)
    dx, dy = x - active.left, y - active.bottom
    sources = shape["columns"][0::2]
    drains = shape["columns"][1::2]
    for column in sources:
        rect("Metal1", dx + column.left, dy - 450, dx + column.right, dy + column.bottom + 10, source)
    for column in drains:
        rect("Metal1", dx + column.left, dy + column.top - 10, dx + column.right, dy + finger + 950, drain)
    source_x, drain_x, gate_x = shape["source"][0], shape["drain"][0], shape["gate"][0]
    rect("Metal1", dx + sources[0].left, dy - 650, dx + max(sources[-1].right, source_x + 200), dy - 250, source)
    rect("Metal1", dx + min(drains[0].left, drain_x - 200), dy + finger + 750, dx + drains[-1].right, dy + finger + 1150, drain)
    rect("GatPoly", dx + shape["gates"][0].left, dy + finger + 170, dx + gate_x + 180, dy + finger + 530)
    rect("Cont", dx + gate_x - 80, dy + finger + 270, dx + gate_x + 80, dy + finger + 430)
    rect("Metal1", dx + gate_x - 180, dy + finger + 170, dx + gate_x + 180, dy + finger + 530, gate)
    return [(net, dx + shape[role][0], dy + shape[role][1]) for role, net in (("drain", drain), ("source", source), ("gate", gate))]


# capacitor array

def grid(count):
    """Columns and rows of the smallest array, dummy ring included, with an even number of rows and an even number
    of spare slots, which become dummies at the row ends."""
    shapes = [(-(-count // rows), rows) for rows in range(2, count + 1, 2)]
    shapes = [(columns, rows) for columns, rows in shapes if columns >= rows and (columns * rows - count) % 2 == 0]
    if not shapes:
        fail(f"{count} MIM units fit no array with an even number of rows")
    return min(shapes, key=lambda shape: ((shape[0] + 2) * (shape[1] + 2), shape[0] - shape[1]))


def arrange(units, columns, rows):
    """The lower rows hold the first large net from the left and the second from the right, with the small nets and
    the spare dummies at column 0. The upper rows are the lower ones turned by 180 degrees, so every net has its
    centroid at the centre."""
    order = sorted(units, key=lambda net: -len(units[net]))
    for net in order:
        if len(units[net]) % 2:
            fail(f"{net} has an odd number of MIM units, which a point-symmetric array can't hold")
    large, small = order[:2], order[2:]
    spares = (columns * rows - sum(map(len, units.values()))) // 2
    lower = list(range(rows // 2))
    assigned, free_rows = {}, lower[::-1]
    for net in small + [None]:
        for _ in range(len(units[net]) // 2 if net else spares):
            if not free_rows:
                fail(f"no row end is left for {net or 'a spare dummy'}")
            assigned[(0, free_rows.pop(0))] = net
    free = {row: [column for column in range(columns) if (column, row) not in assigned] for row in lower}
    total, first, taken, seen = sum(map(len, free.values())), len(units[large[0]]) // 2, 0, 0
    for row in lower:
        seen += len(free[row])
        count = round(first * seen / total) - taken
        taken += count
        for n, column in enumerate(free[row]):
            assigned[(column, row)] = large[0] if n < count else large[-1]
    for (column, row), net in list(assigned.items()):
        assigned[(columns - 1 - column, rows - 1 - row)] = net
    for net in order:
        if sum(1 for name in assigned.values() if name == net) != len(units[net]):
            fail(f"the array can't hold the {len(units[net])} units of {net}")
    return assigned, large


def exit_sides(assignment, large, columns, rows):
    """{(net, row): side} for the lane of each plate net in each row."""
    sides = {}
    for row in range(rows):
        for net in {assignment[(column, row)] for column in range(columns)} - {None}:
            places = [column for column in range(columns) if assignment[(column, row)] == net]
            middle = sum(places) / len(places) if net in large else places[0]
            sides[(net, row)] = "left" if middle < (columns - 1) / 2 else "right"
    return sides


def lanes(spans):
    """Two TopMetal2 lanes in each row; spans are (left, right, net)."""
    placed = [[], []]
    for left, right, net in sorted(spans):
        for lane in placed:
            if all(right + 2000 <= other_left or other_right + 2000 <= left for other_left, other_right, _ in lane):
                lane.append((left, right, net))
                break
        else:
            fail(f"a row of the MIM array needs more than two lanes for {net}")
    return placed


# floorplan

nmos = [build_transistor(device) for device in transistors["nmosHV"]]
pmos = [build_transistor(device) for device in transistors["pmosHV"]]
unit_w, unit_l = capacitors[0]["size"]
if unit_w + 1500 > UNIT_PITCH or unit_l + 1500 > UNIT_PITCH or min(unit_w, unit_l) < 4500:
    fail(f"the array pitch suits MIM units from 4.5 to 8 um, not {unit_w} x {unit_l} nm")
units = {}
for device in capacitors:
    units.setdefault(device["nodes"][0], []).append(device["name"])
columns, rows = grid(len(capacitors))
assignment, large = arrange(units, columns, rows)
sides = exit_sides(assignment, large, columns, rows)

# each side holds, from the array outwards, a TopMetal1 riser for each large net leaving there, lowest rows first,
# then one TopMetal2 riser for the small nets, whose lanes cross the others
risers = {}
for side in ("left", "right"):
    leaving = sorted({net for (net, row), where in sides.items() if where == side and net in large},
                     key=lambda net: min(row for (name, row), where in sides.items() if name == net and where == side))
    risers[side] = [(net, "TopMetal1") for net in leaving]
    risers[side] += [(net, "TopMetal2") for net in sorted({net for (net, row), where in sides.items() if where == side and net not in large})]
    if sum(layer == "TopMetal2" for _, layer in risers[side]) > 1:
        fail(f"more than one small plate net leaves the array on the {side}")

ring_width = 1200
edge = ring_width + 800
island = (220, unit_w - 220)
array_x = edge + RISER_PITCH * (len(risers["left"]) - 1) + BUS + 1420
array_y = ring_width + 1600
array_right = array_x + (columns + 1) * UNIT_PITCH + unit_w
rows_left = array_x
tap_slot = 1200
tap_x = rows_left + 500


def row_width(shapes):
    return tap_slot + sum(shape["width"] + GAP for shape in shapes)


rows_right = rows_left + max(row_width(nmos), row_width(pmos))
riser_x = {}
for n, (net, _) in enumerate(risers["left"]):
    riser_x[(net, "left")] = array_x - 1420 - BUS - RISER_PITCH * n
first_right = max(array_x + (columns + 1) * UNIT_PITCH + island[1] + 1640, rows_right + 1000)
for n, (net, _) in enumerate(risers["right"]):
    riser_x[(net, "right")] = first_right + RISER_PITCH * n
edge_right = first_right + RISER_PITCH * (len(risers["right"]) - 1) + BUS + 800

array_top = array_y + (rows + 1) * UNIT_PITCH + unit_l + 600
strip_y = array_top + 1000
nrow_y = strip_y + 1000 + 1700
terminals = []


def row(shapes, y, going):
    x = rows_left + tap_slot
    for shape in shapes:
        for net, tx, ty in draw_transistor(shape, x, y):
            terminals.append((net, tx, ty, going))
        x += shape["width"] + GAP
    return x - GAP


# nmos row and its substrate strip

nrow_right = row(nmos, nrow_y, "up")
nrow_top = nrow_y + max([shape["finger"] for shape in nmos], default=0) + 1150
rect("ThickGateOx", rows_left + tap_slot - 500, nrow_y - 1000, nrow_right + 500, nrow_top + 350)
strip = pcell("ptap1", w=microns(edge_right - ring_width), l="1u")
place(strip, ring_width, strip_y)
terminals.append((GROUND, tap_x, strip_y + 500, "up"))

# channel tracks, supplies at the outside, plate nets never side by side and kept further from their neighbours,
# since a fast edge on T coupled into the Schmitt trigger's inner nodes
nmos_nets = {net for shape in nmos for net in shape["device"]["nodes"][:3]}
pmos_nets = {net for shape in pmos for net in shape["device"]["nodes"][:3]}
nets = nmos_nets | pmos_nets | set(ports) | set(units) | {GROUND, SUPPLY}
order = sorted(nets, key=lambda net: (net == SUPPLY, net != GROUND, (net in pmos_nets) - (net in nmos_nets), net))
for n in range(1, len(order) - 1):
    if order[n] in units and order[n - 1] in units:
        later = next((m for m in range(n + 1, len(order) - 1) if order[m] not in units), None)
        if later is None:
            fail("too few tracks to keep the plate nets apart")
        order.insert(n, order.pop(later))
track_y, y = {}, nrow_top + 900
for n, net in enumerate(order):
    width = SUPPLY_TRACK if net in (GROUND, SUPPLY) else TRACK
    track_y[net] = y + width // 2
    apart = net in units or n + 1 < len(order) and order[n + 1] in units
    y += width + (PLATE_SPACE if apart else TRACK_SPACE)
channel_top = y

# pmos row in its well
prow_y = channel_top + 1300
prow_right = row(pmos, prow_y, "down")
prow_top = prow_y + max([shape["finger"] for shape in pmos], default=0) + 1150
rect("ThickGateOx", rows_left + tap_slot - 500, prow_y - 1000, prow_right + 500, prow_top + 350)
well_tap = pcell("ntap1", w=microns(prow_right + 500 - rows_left), l="1u")
ntap_y = prow_top + 900
place(well_tap, rows_left, ntap_y)
terminals.append((SUPPLY, tap_x, ntap_y + 500, "down"))
rect("NWell", rows_left - 1000, prow_y - 1300, prow_right + 1500, ntap_y + 1500)
rect("pSD", rows_left + tap_slot - 400, prow_y - 900, prow_right + 400, prow_top + 300)

# MIM units with a ring of dummies, all bottom plates on ground
cmim = pcell("cmim", w=microns(unit_w), l=microns(unit_l))
full_columns, full_rows = columns + 2, rows + 2


def slot(column, row_index):
    return array_x + column * UNIT_PITCH, array_y + row_index * UNIT_PITCH


for column in range(full_columns):
    for row_index in range(full_rows):
        place(cmim, *slot(column, row_index))
for row_index in range(full_rows):
    x, y = slot(0, row_index)
    rect("Metal5", x - 600, y - 600, array_right + 600, y + unit_l + 600, GROUND)
for column in (0, full_columns - 1):
    x, y = slot(column, 0)
    rect("Metal5", x - 600, y - 600, x + unit_w + 600, array_top, GROUND)

# dummy top plates joined in a ring
dummies = [(column, 0) for column in range(full_columns)] + [(full_columns - 1, row_index) for row_index in range(1, full_rows)]
dummies += [(column, full_rows - 1) for column in range(full_columns - 2, -1, -1)] + [(0, row_index) for row_index in range(full_rows - 2, 0, -1)]
for (column, row_index), (after_column, after_row) in zip(dummies, dummies[1:] + dummies[:1]):
    x, y = slot(min(column, after_column), min(row_index, after_row))
    if row_index == after_row:
        rect("TopMetal1", x + island[1] - 100, y + 2000, x + UNIT_PITCH + island[0] + 100, y + unit_l - 2000, GROUND)
    else:
        rect("TopMetal1", x + 2000, y + island[1] - 100, x + unit_w - 2000, y + UNIT_PITCH + island[0] + 100, GROUND)

# spare slots join the side dummies
for (column, row_index), net in assignment.items():
    if net is None:
        x, y = slot(column if column == 0 else column + 1, row_index + 1)
        rect("TopMetal1", x + island[1] - 100, y + 2000, x + UNIT_PITCH + island[0] + 100, y + unit_l - 2000, GROUND)

# below the corner unit the dummy top plates meet the bottom plate, which drops to the guard ring
x, y = slot(0, 0)
rect("Metal5", x - 600, y - 2700, x + unit_w + 600, y - 600, GROUND)
rect("TopMetal1", x + island[0], y - 2700, x + island[1], y + island[0] + 100, GROUND)
for via_x in range(x + 1000, x + unit_w - 1000, 1500):
    square("TopVia1", via_x, y - 1700, 420)
    for layer in ("Via4", "Via3", "Via2", "Via1"):
        square(layer, via_x, y - 2200, VIA)
    for layer in ("Metal4", "Metal3", "Metal2"):
        square(layer, via_x, y - 2200, PAD, GROUND)

# plate lanes on TopMetal2, to the risers at the sides
riser_lanes = {}
for row_index in range(rows):
    spans = []
    for net in units:
        places = [slot(column + 1, 0)[0] + unit_w // 2 for column in range(columns) if assignment[(column, row_index)] == net]
        if places:
            x = riser_x[(net, sides[(net, row_index)])]
            spans.append((x, max(places) + 1000, net) if sides[(net, row_index)] == "left" else (min(places) - 1000, x + BUS, net))
    for lane, taken in enumerate(lanes(spans)):
        lane_y = slot(0, row_index + 1)[1] + (2000 if lane == 0 else unit_l - 2000)
        for left, right, net in taken:
            rect("TopMetal2", left, lane_y - 1000, right, lane_y + 1000, net)
            for column in range(columns):
                x = slot(column + 1, 0)[0] + unit_w // 2
                if assignment[(column, row_index)] == net and left < x < right:
                    square("TopVia2", x, lane_y, 900)
            riser_lanes.setdefault((net, sides[(net, row_index)]), []).append(lane_y)

for side in ("left", "right"):
    for net, layer in risers[side]:
        x = riser_x[(net, side)]
        rect(layer, x, min(riser_lanes[(net, side)]) - 1000, x + BUS, track_y[net] + 1000, net)
        if layer == "TopMetal1":
            for lane_y in riser_lanes[(net, side)]:
                square("TopVia2", x + BUS // 2, lane_y, 900)
        else:
            square("TopVia2", x + BUS // 2, track_y[net], 900)
            square("TopMetal1", x + BUS // 2, track_y[net], BUS, net)
        terminals.append((net, x + BUS // 2, track_y[net], "stack"))

# tracks, stubs and stacks

for net in order:
    places = [x for name, x, *_ in terminals if name == net]
    if not places:
        fail(f"nothing in the layout connects to {net}")
    width = SUPPLY_TRACK if net in (GROUND, SUPPLY) else TRACK
    left, right = min(places) - 300, max(places) + 300
    if net in ports:
        if sum(places) / len(places) < (edge + edge_right) / 2:
            left, label_x = edge, edge + 300
        else:
            right, label_x = edge_right, edge_right - 300
        rect("Metal3.pin", label_x - 300, track_y[net] - width // 2, label_x + 300, track_y[net] + width // 2)
        top.shapes(index["Metal3.text"]).insert(pya.Text(net, pya.Trans(label_x, track_y[net])))
    rect("Metal3", left, track_y[net] - width // 2, right, track_y[net] + width // 2, net)

for net, x, y, going in terminals:
    level = track_y[net]
    if going == "down":
        square("Via1", x, y, VIA)
        square("Metal2", x, y, PAD, net)
        rect("Metal2", x - STUB // 2, level - 200, x + STUB // 2, y, net)
        square("Via2", x, level, VIA)
    elif going == "up":
        for layer in ("Via1", "Via2", "Via3"):
            square(layer, x, y, VIA)
        for layer in ("Metal2", "Metal3"):
            square(layer, x, y, PAD, net)
        rect("Metal4", x - STUB // 2, y - 200, x + STUB // 2, level + 200, net)
        square("Via3", x, level, VIA)
    else:
        square("Via3", x, level, VIA)
        square("Metal4", x, level, 600, net)
        square("Via4", x, level, VIA)
        square("Metal5", x, level, 1000, net)
        square("TopVia1", x, level, 420)

# guard ring

ring_top = ntap_y + 1000 + 1500 + 800
ring_across = pcell("ptap1", w=microns(edge_right + ring_width), l=microns(ring_width))
place(ring_across, 0, 0)
place(ring_across, 0, ring_top)
ring_side = pcell("ptap1", w=microns(ring_width), l=microns(ring_top - ring_width))
for x in (0, edge_right):
    place(ring_side, x, ring_width)

# The PCells end their Metal1 short of their ends, which leaves a notch at each corner of the
# ring, so one Metal1 band at the PCells' own inset runs the whole length of every side.
across_metal = boxes(ring_across, "Metal1")[0]
side_metal = boxes(ring_side, "Metal1")[0]
ring_right = edge_right + ring_width
for y in (0, ring_top):
    rect("Metal1", across_metal.left, y + across_metal.bottom, ring_right - across_metal.left, y + across_metal.top, GROUND)
for x in (0, edge_right):
    rect("Metal1", x + side_metal.left, across_metal.bottom, x + side_metal.right, ring_top + across_metal.top, GROUND)

# no two nets may touch on one layer
for layer, by_net in drawn.items():
    names = sorted(by_net)
    for n, first in enumerate(names):
        for second in names[n + 1:]:
            if not by_net[first].interacting(by_net[second]).is_empty():
                fail(f"{first} and {second} touch on {layer}")

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"multivibrator.py: {OUTPUT}, {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
      f"{len(nmos)} nmos, {len(pmos)} pmos, {len(capacitors)} MIM units in a {columns} x {rows} array with dummies")
