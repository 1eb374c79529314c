# huscal_array layout

import math
import sys
from pathlib import Path

import klayout.db as db

# Layers (number, datatype)
METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA2, VIA3, VIA4, TOPVIA1, MIM = (29, 0), (49, 0), (66, 0), (125, 0), (36, 0)
TEXT = {METAL2: (10, 25), TOPMETAL1: (126, 25)}

# Grid, in nm
# MIM.f needs 1.30 um2 a unit, so the side is 1.145 um, which the 5 nm grid puts 5 nm off centre.
# Metal5 encloses the MIM by 0.6 um (MIM.c), and 2.6 um leaves 0.255 um between plates (Mn.e).
PITCH = 2600
HALF_CELL = PITCH // 2
MIM_LOW, MIM_HIGH = -570, 575
PLATE_LOW, PLATE_HIGH = MIM_LOW - 600, MIM_HIGH + 600

# Each top-plate sheet ends at its cells' edge, and the next sheet starts TM1.b further on, so the
# cells on either side of a sheet boundary (dummies too) sit 4.24 um apart.
SHEET_GAP = 1640

# K plates sit beyond the guard row and a sheet gap, to keep K off the main nets
MAIN_TO_CA = 2 * PITCH + SHEET_GAP

# Track slots under a unit, in M3
# The slots spread as far as a landing pad may go, 0.215 um inside the M4 shield, because the
# coupling between neighbouring tracks is most of each bottom plate's wiring.
SLOTS = [-760, -255, 255, 760]
TRACK_WIDTH = 200
BUS_WIDTH, BUS_PITCH = 400, 800

# Shield overlap under each plate edge, against the fringe through the 0.255 um gap
SHIELD_MARGIN = 100

# One side: main array, CA block and cal strip
ROWS = COLUMNS = 32
CA_ROWS = CAL_ROWS = 3
UPPER_COLUMNS = range(3, 29)
MAIN_UNITS = {"B10": 512, "B9": 256, "B8": 128, "B7": 64, "B6": 32, "B5": 16, "B4": 8, "B3": 4,
              "B2": 2, "B1": 1, "B0": 1}
CAL_NETS = [f"C{index}" for index in range(19, -1, -1)]

# Left half of the main array, column by column: nets beside B10 and B9, with their units
# The right half is the left half turned by 180 degrees about the centre, so every capacitor
# has its centroid there. The bottom group sits in the four columns next to the centre.
LEFT_COLUMNS = [
    {"B8": 4, "B7": 4}, {"B8": 5, "B7": 4}, {"B8": 4, "B6": 4}, {"B8": 4, "B7": 4},
    {"B8": 4, "B7": 4}, {"B8": 5, "B6": 4}, {"B8": 4, "B7": 4}, {"B8": 4, "B7": 4},
    {"B8": 4, "B6": 4}, {"B8": 5, "B7": 4}, {"B8": 4, "B6": 4}, {"B8": 4, "B7": 4},
    {"B8": 4, "B5": 8}, {"B8": 5, "B4": 4}, {"B8": 4, "B3": 2}, {"B2": 1, "B1": 1},
]

# C0 (B1) sits next to the centre, and the cell across the centre holds the dummy Cd (B0)
MIRROR_NET = {"B1": "B0"}
CENTRE_ROW = ROWS // 2

# Dither block left of the cal strip, under a TopMetal1 sheet of its own (D)
# Plates of 4, 2 and 1 units step D, and one unit couples D to K. With about 8 units on D, the 1-unit plate
# weighs an eighth of a cal unit on K. Two columns by four rows, bottom row first and the column nearer the cal
# strip last. The tie brings D down to the track that reaches the coupling unit's bottom plate.
DITHER_UNITS = {"T2": 4, "T1": 2, "T0": 1}
DITHER_PLACE = {
    (0, 0): "T2", (0, 1): "T2",
    (1, 0): "T1", (1, 1): "T2",
    (2, 0): "T1", (2, 1): "D",
    (3, 0): "T0", (3, 1): "T2",
}
DITHER_NETS = list(DITHER_UNITS)
TIE_SLOT = len(SLOTS) - 1


def spread(counts, rows, column):
    """Spread each net's units evenly down a column, with a phase that changes from column to column."""
    marks = []
    for net, count in counts.items():
        step = rows / count
        phase = (column * 0.618 + len(net) * 0.3) % 1.0 * step
        marks += [(((j + 0.5) * step + phase) % rows, net) for j in range(count)]
    marks.sort()
    return [net for _, net in marks]


def placement():
    """{(row, column): net} of one side's main array."""
    fill = [ROWS - sum(extra.values()) for extra in LEFT_COLUMNS]

    # Share B10 and B9 out 2 to 1 over each column's free rows, by largest remainder
    half_b9 = MAIN_UNITS["B9"] // 2
    exact = [free * half_b9 / sum(fill) for free in fill]
    b9 = [math.floor(value) for value in exact]
    for index in sorted(range(len(exact)), key=lambda i: exact[i] - b9[i], reverse=True)[:half_b9 - sum(b9)]:
        b9[index] += 1

    place = {}
    for column, extra in enumerate(LEFT_COLUMNS):
        order = spread({"B10": fill[column] - b9[column], "B9": b9[column], **extra}, ROWS, column)
        if "B1" in order:
            here = order.index("B1")
            order[here], order[CENTRE_ROW] = order[CENTRE_ROW], order[here]
        for row, net in enumerate(order):
            place[row, column] = net
            place[ROWS - 1 - row, COLUMNS - 1 - column] = MIRROR_NET.get(net, net)
    return place


def cal_placement():
    """{(row, column): net} of one side's cal strip; in each cal array the largest bit takes every other slot."""
    place = {}
    for array in range(5):
        for i in range(1, 16):
            slot = 15 * array + i - 1
            bit = {1: 3, 2: 2, 4: 1, 8: 0}[i & -i]
            place[slot % CAL_ROWS, UPPER_COLUMNS[slot // CAL_ROWS]] = CAL_NETS[4 * array + 3 - bit]
    place[75 % CAL_ROWS, UPPER_COLUMNS[75 // CAL_ROWS]] = "TIE"
    return place


def check_units(place, cal_place):
    counts = {}
    for net in list(place.values()) + list(cal_place.values()):
        counts[net] = counts.get(net, 0) + 1
    wanted = MAIN_UNITS | {net: 2 ** (int(net[1:]) % 4) for net in CAL_NETS} | {"TIE": 1}
    if counts != wanted:
        raise SystemExit(f"placement gives {counts}, the schematic {wanted}")
    dither = {net: list(DITHER_PLACE.values()).count(net) for net in DITHER_PLACE.values()}
    if dither != DITHER_UNITS | {"D": 1}:
        raise SystemExit(f"dither block gives {dither}, the schematic {DITHER_UNITS}")


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def via_square(x, y, size=190):
    return box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def cell(self, name, shapes, children=()):
        cell = self.layout.create_cell(name)
        for spec, shape in shapes:
            cell.shapes(self.layer(spec)).insert(shape)
        for child in children:
            cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))
        return cell


def leaf_cells(drawing):
    """Unit, landing pads, dummy and ties."""
    plate = box(PLATE_LOW, PLATE_LOW, PLATE_HIGH, PLATE_HIGH)
    unit = drawing.cell("huscal_cu", [
        (METAL5, plate),
        (MIM, box(MIM_LOW, MIM_LOW, MIM_HIGH, MIM_HIGH)),
        (TOPVIA1, box(-210, -210, 210, 210)),
    ])

    # Landing pad a slot: Via4 up to the plate, Via3 down to the track
    pads = [drawing.cell(f"huscal_pad{index}", [
        (METAL4, box(x - 100, -400, x + 100, 400)),
        (VIA4, via_square(x, 200)),
        (VIA3, via_square(x, -200)),
    ]) for index, x in enumerate(SLOTS)]

    # Edge dummy: both plates on VSS, the bottom one through solid M4
    solid = [(METAL4, box(-HALF_CELL, -HALF_CELL, HALF_CELL, HALF_CELL)), (VIA4, via_square(0, 0))]
    dummy = drawing.cell("huscal_cu_dummy", solid, [unit])

    # Plate with no MIM, joining TopMetal1 to Metal5
    topvias = [(TOPVIA1, box(x - 210, y - 210, x + 210, y + 210)) for x in (-420, 420) for y in (-420, 420)]
    tie = drawing.cell("huscal_tie", [(METAL5, plate)] + topvias)
    vss_tie = drawing.cell("huscal_tie_vss", solid, [tie])

    # Guard: bare plate on VSS, since a MIM there would load X by 2.4 fF a place
    guard = drawing.cell("huscal_guard", [(METAL5, plate)] + solid)

    # Small tie of D, just covering its TopVia1 and the last slot's Via4
    # A whole plate coupled 0.5 fF into each dither plate beside it, which made the 1-unit plate the lightest
    # per unit by 10%.
    small_tie = drawing.cell("huscal_tie_dither", [
        (METAL5, box(-310, -310, SLOTS[-1] + 200, 400)),
        (TOPVIA1, box(-210, -210, 210, 210)),
    ])
    return {"unit": unit, "pads": pads, "dummy": dummy, "tie": tie, "vss_tie": vss_tie, "guard": guard,
            "small_tie": small_tie}


def draw_side(drawing, name, cells, place, cal_place):
    """One side in its own coordinates: (cell, label points {net: (layer, x, y)}, outline)."""
    side = drawing.layout.create_cell(f"huscal_side_{name.lower()}")

    def put(cell, x, y):
        side.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    # Cell centres
    xs = [c * PITCH for c in range(COLUMNS)]
    ys = [r * PITCH for r in range(ROWS)]
    ca_ys = [ys[-1] + MAIN_TO_CA + r * PITCH for r in range(CA_ROWS)]
    cal_ys = [ca_ys[-1] + PITCH + SHEET_GAP + r * PITCH for r in range(CAL_ROWS)]
    guard_x = [xs[0] - PITCH, xs[-1] + PITCH]
    guard_y = [ys[0] - PITCH, ys[-1] + PITCH]
    ring_x = [guard_x[0] - PITCH - SHEET_GAP, guard_x[1] + PITCH + SHEET_GAP]
    ring_y = [guard_y[0] - PITCH - SHEET_GAP, cal_ys[-1] + PITCH + SHEET_GAP]

    # Main array: B nets on four slots a column, tracks down to the buses below
    pads = {}
    for column, x in enumerate(xs):
        nets = list(dict.fromkeys(place[row, column] for row in range(ROWS)))
        if len(nets) > len(SLOTS):
            raise SystemExit(f"column {column} holds {len(nets)} nets, the slots {len(SLOTS)}")
        for row, y in enumerate(ys):
            net = place[row, column]
            put(cells["unit"], x, y)
            put(cells["pads"][nets.index(net)], x, y)
            pads.setdefault((column, nets.index(net), net), []).append(y)

    # CA block and cal strip: K on slot 0 of every column, the cal nets on the others
    for column in UPPER_COLUMNS:
        slot_of = {"K": 0}
        for row, y in enumerate(ca_ys):
            put(cells["unit"], xs[column], y)
            put(cells["pads"][0], xs[column], y)
            pads.setdefault((column, 0, "K"), []).append(y)
        for row, y in enumerate(cal_ys):
            net = cal_place.get((row, column))
            if net is None:
                continue
            net = "K" if net == "TIE" else net
            slot_of.setdefault(net, len(slot_of))
            put(cells["unit"] if net != "K" else cells["tie"], xs[column], y)
            put(cells["pads"][slot_of[net]], xs[column], y)
            pads.setdefault((column, slot_of[net], net), []).append(y)

    # Dither block: plates on their own slots a column, the tie on the last slot
    dither_x = [guard_x[0], xs[0]]
    dither_ys = [cal_ys[0] - PITCH] + cal_ys
    dither_pads = {}
    for (row, column), net in DITHER_PLACE.items():
        x, y = dither_x[column], dither_ys[row]
        if net == "D":
            put(cells["small_tie"], x, y)
            put(cells["pads"][TIE_SLOT], x, y)
            tie = (x + SLOTS[TIE_SLOT], y)
            continue
        here = {name for (_, other), name in DITHER_PLACE.items() if other == column}
        slot = [name for name in DITHER_NETS if name in here].index(net)
        put(cells["unit"], x, y)
        put(cells["pads"][slot], x, y)
        dither_pads.setdefault((x + SLOTS[slot], net), []).append(y)

    # Coupling unit of D: K on top, D below, left of the cal strip
    # It sits as far left as the K sheet may reach, one sheet gap from D's sheet, so that its bottom plate keeps
    # 1.2 um from the nearest cal plate. At the cal strip's pitch, a plate of C9 coupled 0.47 fF into D.
    coupling_x, coupling_y = dither_x[-1] + HALF_CELL + SHEET_GAP + HALF_CELL, cal_ys[1]
    put(cells["unit"], coupling_x, coupling_y)
    put(cells["pads"][0], coupling_x, coupling_y)
    link_y = tie[1] - 200
    side.shapes(drawing.layer(METAL3)).insert(
        box(tie[0] - 200, link_y - TRACK_WIDTH // 2, coupling_x + SLOTS[0] + 200, link_y + TRACK_WIDTH // 2))

    # Guard plates around the main array at its own pitch, under the X sheet
    # Every main plate then has a plate 0.255 um away on each side with X above the gap. An edge unit
    # without one saw 6 aF less of X, and the top row saw 60 aF more through the sheet over the CA gap.
    guard_columns = [guard_x[0]] + xs + [guard_x[1]]
    for x in guard_columns:
        for y in guard_y:
            put(cells["guard"], x, y)
    for x in guard_x:
        for y in ys:
            put(cells["guard"], x, y)

    # Edge dummies, with plain ties at the corners
    ring_columns = [ring_x[0]] + guard_columns + [ring_x[1]]
    for x in ring_columns:
        for y in ring_y:
            put(cells["vss_tie"] if x in ring_x else cells["dummy"], x, y)
    for x in ring_x:
        for y in guard_y + ys + ca_ys + cal_ys:
            put(cells["dummy"], x, y)
    outline = box(ring_x[0] - HALF_CELL, ring_y[0] - HALF_CELL, ring_x[1] + HALF_CELL, ring_y[1] + HALF_CELL)
    for x in ring_x:
        side.shapes(drawing.layer(METAL4)).insert(box(x - HALF_CELL, outline.bottom, x + HALF_CELL, outline.top))
    for y in ring_y:
        side.shapes(drawing.layer(METAL4)).insert(box(outline.left, y - HALF_CELL, outline.right, y + HALF_CELL))

    # M4 shield on VSS under every gap that a main track crosses, so no track sees a top plate
    shield = db.Region()
    low, high = ring_y[0] - HALF_CELL, guard_y[1] + HALF_CELL
    for left, right in zip(ring_columns, ring_columns[1:]):
        shield.insert(box(left + PLATE_HIGH - SHIELD_MARGIN, low, right + PLATE_LOW + SHIELD_MARGIN, high))
    rows = [ring_y[0]] + guard_y[:1] + ys + guard_y[1:]
    for lower, upper in zip(rows, rows[1:]):
        shield.insert(box(ring_x[0], lower + PLATE_HIGH - SHIELD_MARGIN, ring_x[1], upper + PLATE_LOW + SHIELD_MARGIN))
    side.shapes(drawing.layer(METAL4)).insert(shield.merged().decompose_trapezoids_to_region())

    # Top plates: one X sheet over the main array and CA, one K sheet, the VSS ring
    upper_low, upper_high = xs[UPPER_COLUMNS[0]] - HALF_CELL, xs[UPPER_COLUMNS[-1]] + HALF_CELL
    x_sheet = db.Region(box(guard_x[0] - HALF_CELL, guard_y[0] - HALF_CELL, guard_x[1] + HALF_CELL, guard_y[1] + HALF_CELL))
    x_sheet.insert(box(upper_low, guard_y[1], upper_high, ca_ys[-1] + HALF_CELL))
    k_sheet = db.Region(box(upper_low, cal_ys[0] - HALF_CELL, upper_high, cal_ys[-1] + HALF_CELL))
    k_sheet.insert(box(coupling_x - HALF_CELL, coupling_y - HALF_CELL, upper_low, coupling_y + HALF_CELL))
    d_sheet = box(dither_x[0] - HALF_CELL, dither_ys[0] - HALF_CELL, dither_x[-1] + HALF_CELL, dither_ys[-1] + HALF_CELL)
    hole = box(guard_x[0] - HALF_CELL - SHEET_GAP, guard_y[0] - HALF_CELL - SHEET_GAP,
               guard_x[1] + HALF_CELL + SHEET_GAP, cal_ys[-1] + HALF_CELL + SHEET_GAP)
    top = side.shapes(drawing.layer(TOPMETAL1))
    top.insert(x_sheet.merged())
    top.insert(k_sheet.merged())
    top.insert(d_sheet)
    top.insert(db.Region(outline) - db.Region(hole))

    # Buses: main nets below the ring, cal nets above it
    below = [f"B{index}" for index in range(10, -1, -1)]
    bus_y = {net: outline.bottom - BUS_PITCH * (i + 1) for i, net in enumerate(below)}
    bus_y |= {net: outline.top + BUS_PITCH * (i + 1) for i, net in enumerate(CAL_NETS)}
    bus_low, bus_high = xs[0] - HALF_CELL, xs[-1] + HALF_CELL
    labels = {}
    for net, y in bus_y.items():
        side.shapes(drawing.layer(METAL2)).insert(box(bus_low, y - BUS_WIDTH // 2, bus_high, y + BUS_WIDTH // 2))
        labels[net] = (METAL2, bus_low + 200, y)

    # K collects in the gap under the cal strip
    # A K line beside a cal track or bus couples that cal bit straight into K, which made the
    # 8-unit bit of C9 weigh 3.06 LSB in place of 2.
    collector = ca_ys[-1] + (PLATE_HIGH + PITCH + SHEET_GAP + PLATE_LOW) // 10 * 5
    bus_y["K"] = collector
    k_x = [xs[column] + SLOTS[0] for column in UPPER_COLUMNS]
    side.shapes(drawing.layer(METAL2)).insert(box(k_x[0] - 300, collector - BUS_WIDTH // 2, k_x[-1] + 300, collector + BUS_WIDTH // 2))

    # Tracks from the pads to their bus
    for (column, slot, net), pad_ys in pads.items():
        x, y = xs[column] + SLOTS[slot], bus_y[net]
        if net == "K":
            start, end = min(pad_ys) - 400, max(y + BUS_WIDTH // 2, max(pad_ys))
        elif net in below:
            start, end = max(pad_ys), y - BUS_WIDTH // 2
        else:
            start, end = min(pad_ys) - 400, y + BUS_WIDTH // 2
        side.shapes(drawing.layer(METAL3)).insert(box(x - TRACK_WIDTH // 2, start, x + TRACK_WIDTH // 2, end))
        side.shapes(drawing.layer(VIA2)).insert(via_square(x, y))

    # Dither buses beyond the cal buses, over the block's own columns only
    dither_low = min(x for x, _ in dither_pads) - 300
    dither_high = max(x for x, _ in dither_pads) + 300
    for i, net in enumerate(DITHER_NETS):
        y = outline.top + BUS_PITCH * (len(CAL_NETS) + 1 + i)
        side.shapes(drawing.layer(METAL2)).insert(box(dither_low, y - BUS_WIDTH // 2, dither_high, y + BUS_WIDTH // 2))
        labels[net] = (METAL2, dither_low + 200, y)
        bus_y[net] = y
    for (x, net), pad_ys in dither_pads.items():
        y = bus_y[net]
        side.shapes(drawing.layer(METAL3)).insert(box(x - TRACK_WIDTH // 2, min(pad_ys) - 400, x + TRACK_WIDTH // 2, y + BUS_WIDTH // 2))
        side.shapes(drawing.layer(VIA2)).insert(via_square(x, y))

    labels["X"] = (TOPMETAL1, xs[COLUMNS // 2], ys[ROWS // 2])
    labels["K"] = (TOPMETAL1, xs[COLUMNS // 2], cal_ys[1])
    labels["D"] = (TOPMETAL1, dither_x[0], dither_ys[0])
    labels["VSS"] = (TOPMETAL1, ring_x[0], ring_y[0])
    return side, labels, outline


def build(path):
    drawing = Drawing()
    top = drawing.layout.create_cell("huscal_array")
    cells = leaf_cells(drawing)
    place, cal_place = placement(), cal_placement()
    check_units(place, cal_place)

    # P side as drawn, N side mirrored beside it so that the two rings touch
    p_side, labels, outline = draw_side(drawing, "P", cells, place, cal_place)
    n_side, _, _ = draw_side(drawing, "N", cells, dict(place), cal_place)
    sides = {"P": (p_side, db.Trans()), "N": (n_side, db.Trans(db.Trans.M90, 2 * outline.right, 0))}

    # Instances and port labels, all in the top cell
    for name, (cell, trans) in sides.items():
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        for net, (spec, x, y) in labels.items():
            if net == "VSS" and name == "N":
                continue
            text = net if net == "VSS" else net[0] + name + net[1:]
            top.shapes(drawing.layer(TEXT[spec])).insert(db.Text(text, trans * db.Trans(x, y)))

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(path)
    size = top.dbbox()
    print(f"huscal_array: {size.width():.2f} um x {size.height():.2f} um, {size.area() / 1e6:.5f} mm2")
    print(f"wrote {path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/huscal_array.gds")
