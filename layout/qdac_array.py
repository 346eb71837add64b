"""qdac_array: 16 x 16 switched rppd units in rows of one bit, inside a ring of dummy bodies."""

import sys
from collections import defaultdict

import klayout.db as db

import kit

# Floorplan: rows from south to north. None marks the row of bits 3 to 0, whose
# columns follow LOW_ROW; its None is the dummy unit.
ROW_BITS = [7, 7, 7, 7, 6, 6, 5, 4, None, 5, 6, 6, 7, 7, 7, 7]
LOW_ROW = [3, 2, 3, 1, 3, 2, 3, 0, None, 3, 2, 3, 1, 3, 2, 3]
ROWS = COLUMNS = 16

# rppd unit: one folded device, leff = 15 * 13.655 + 14 * (2 / 1.85 * 0.506 + 0.18) = 215 um
RPPD = {"w": "0.5u", "l": "13.655u", "b": 14, "ps": "0.18u"}
PMOS = {"w": "1.4u", "l": "0.13u", "ng": 1}
NMOS = {"w": "0.95u", "l": "0.13u", "ng": 1}

PITCH_X = 11.0
PITCH_Y = 24.4

# unit cell, in um from its south-west corner
VSS_RAIL = (0.2, 0.7)            # Metal1
VDD_RAIL = (0.95, 1.45)          # Metal2
TRACK_Y0, TRACK_PITCH, TRACK_WIDTH = 1.75, 0.44, 0.22
ACTIVE_Y = 5.9
PTAP_X, NMOS_X, PMOS_X, NTAP_X = 0.35, 1.25, 2.8, 4.05
RPPD_X, RPPD_Y = 2.2, 8.6
VREFL_STRIPE = (1.1, 1.7)        # Metal3, over the NMOS source
VREFH_STRIPE = (3.16, 3.76)      # Metal3, over the PMOS source
VREFL_STRAP = (12.0, 13.0)       # Metal4, over the bodies
VREFH_STRAP = (17.0, 18.0)
BB_LINE = (23.66, 24.06)         # Metal2, north of the bodies

# west straps, one per gate line and supply
STRAP_X0, STRAP_PITCH, STRAP_WIDTH = -9.8, 1.2, 0.3
WEST_STRAPS = ["VSS", "VDD"] + [f"{kind}{bit}" for bit in range(7, -1, -1) for kind in ("gn", "gp")]

# BB spine on TopMetal1 over the east ring, 8 um wide: 366 um between the first and last
# row at 18 mOhm/sq is 0.82 Ohm. Its east edge is the array's, so the bank's west strap
# abuts it along the bank's height.
SPINE_X = (COLUMNS * PITCH_X + 4.6, COLUMNS * PITCH_X + 12.6)
SPINE_Y = (-PITCH_Y + RPPD_Y - 0.6, ROWS * PITCH_Y + RPPD_Y + 15.6)
STACK_X = (SPINE_X[0] + 1.0, SPINE_X[1] - 1.0)
STACK_HALF = 0.5

# contact heads of a ring body, and the east end of the VSS rails that reach the ring
SOUTH_HEAD = (RPPD_X + 0.25, RPPD_Y - 0.28)
NORTH_HEAD = (RPPD_X + 9.77, RPPD_Y + 15.265)
RAIL_EAST = COLUMNS * PITCH_X + RPPD_X + 10.0
TIE_WIDTH = 0.3

# The driver's slice of each bit lies west of the straps (layout/qdac_driver.py), and its two lines
# run straight east to them. Bits 4 to 0 have straps one row long, so their straps, and bit 5's,
# also reach over their own slice: bottom of each bit's slice, and the slices' pitch.
DRIVER_SLICE_Y = {7: 97.0, 6: 113.0, 5: 145.0, 4: 161.0, 0: 177.0, 1: 193.0, 2: 209.0, 3: 225.0}
DRIVER_SLICE_PITCH = 16.0

VIA = 0.19
SALBLOCK = (28, 0)


class LayoutRuleError(RuntimeError):
    """The drawn array breaks one of its own layout rules."""


def bit_at(row, column):
    """Bit of the unit at (row, column), or None for the dummy unit."""
    bit = ROW_BITS[row]
    return LOW_ROW[column] if bit is None else bit


def track(row, kind, bit):
    """Track index of a gate line: gn on tracks 0 to 3 and gp on 4 to 7, by bit in the row of bits 3 to 0."""
    slot = bit if ROW_BITS[row] is None else 3
    return slot + (4 if kind == "gp" else 0)


def track_y(index):
    bottom = TRACK_Y0 + index * TRACK_PITCH
    return bottom, bottom + TRACK_WIDTH


def strap_x(name):
    left = STRAP_X0 - WEST_STRAPS.index(name) * STRAP_PITCH
    return left - STRAP_WIDTH, left


def strap_span(name):
    """Bottom and top of a west strap: over every row that its line or supply reaches."""
    rows = [row for row in range(ROWS) if name in ("VSS", "VDD")
            or any(f"{kind}{bit_at(row, column)}" == name for column in range(COLUMNS) for kind in ("gp", "gn"))]
    if name in ("VSS", "VDD"):
        rail = VSS_RAIL if name == "VSS" else VDD_RAIL
        span = (rows[0] * PITCH_Y + rail[0], rows[-1] * PITCH_Y + rail[1])
    else:
        kind, bit = name[:2], int(name[2:])
        ys = [row * PITCH_Y + y for row in rows for y in track_y(track(row, kind, bit))]
        ys += [DRIVER_SLICE_Y[bit] + 0.5, DRIVER_SLICE_Y[bit] + DRIVER_SLICE_PITCH - 0.5]
        span = (min(ys), max(ys))
    return span[0] - 0.1, span[1] + 0.1


def box(x1, y1, x2, y2):
    return db.Box(kit.um(min(x1, x2)), kit.um(min(y1, y2)), kit.um(max(x1, x2)), kit.um(max(y1, y2)))


def centred(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Drawing:
    """The top cell, with every drawn metal shape kept by net for the coupling rule."""

    def __init__(self):
        self.layout = kit.new_layout()
        self.top = self.layout.create_cell("qdac_array")
        self.nets = defaultdict(db.Region)
        self.bodies = db.Region()

    def shape(self, layer, shape, net=None):
        self.top.shapes(kit.layer(self.layout, layer)).insert(shape)
        if net is not None and layer.startswith(("Metal", "TopMetal")):
            self.nets[net].insert(shape)

    def via(self, name, x, y, net, landing=True):
        """A single cut, with square landings on the metals above and below unless a wire covers them."""
        lower, upper = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
                        "Via3": ("Metal3", "Metal4")}[name]
        self.shape(name, centred(x, y, VIA))
        if landing:
            self.shape(lower, centred(x, y, 0.29), net)
            self.shape(upper, centred(x, y, 0.29), net)

    def cuts(self, name, x1, y1, x2, y2, size=VIA, space=0.29, margin=0.06):
        """An array of cuts on layer `name`, centred in the box."""
        pitch = size + space
        nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch) + 1)
        ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch) + 1)
        left = (x1 + x2 - (nx - 1) * pitch) / 2
        bottom = (y1 + y2 - (ny - 1) * pitch) / 2
        for i in range(nx):
            for j in range(ny):
                self.shape(name, centred(left + i * pitch, bottom + j * pitch, size))

    def pin(self, layer, shape, name):
        self.shape(layer, shape, name)
        self.top.shapes(kit.layer(self.layout, layer, "pin")).insert(shape)
        self.top.shapes(kit.layer(self.layout, layer, "pin")).insert(db.Text(name, db.Trans(shape.center())))


def pcell_shapes(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, layer)))


def dummy_body(layout, rppd):
    """A copy of the unit's rppd with its body as plain poly: no resistor layers, so no device.

    Both heads keep their contacts, so the body is a wire that the ring ties to VSS.
    """
    cell = layout.create_cell("qdac_array_dummy")
    body = pcell_shapes(layout, rppd, "PolyRes")
    cell.shapes(kit.layer(layout, "GatPoly")).insert(body + pcell_shapes(layout, rppd, "GatPoly"))
    for name in ("pSD", "Cont", "Metal1"):
        cell.shapes(kit.layer(layout, name)).insert(pcell_shapes(layout, rppd, name))
    cell.shapes(layout.layer(*SALBLOCK)).insert(db.Region(rppd.begin_shapes_rec(layout.layer(*SALBLOCK))))
    return cell, body


def draw_unit(drawing, cells, row, column):
    """One unit: taps, switches, switch node, rppd, source vias and gate stubs."""
    layout = drawing.layout
    x0, y0 = column * PITCH_X, row * PITCH_Y
    bit = bit_at(row, column)
    switch = f"sw_r{row:02d}c{column:02d}"

    def at(x, y):
        return db.Trans(db.Vector(kit.um(x0 + x), kit.um(y0 + y)))

    def b(x1, y1, x2, y2):
        return box(x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    # devices
    drawing.top.insert(db.CellInstArray(cells["ptap1"].cell_index(), at(PTAP_X, ACTIVE_Y + 0.2)))
    drawing.top.insert(db.CellInstArray(cells["nmos"].cell_index(), at(NMOS_X, ACTIVE_Y)))
    drawing.top.insert(db.CellInstArray(cells["pmos"].cell_index(), at(PMOS_X, ACTIVE_Y)))
    drawing.top.insert(db.CellInstArray(cells["rppd"].cell_index(), at(RPPD_X, RPPD_Y)))
    drawing.bodies.insert(cells["rppd_body"].transformed(at(RPPD_X, RPPD_Y)))

    # n-well tap beside the PMOS, in one well with it
    drawing.shape("NWell", b(PMOS_X - 0.31, ACTIVE_Y - 0.31, NTAP_X + 0.74, ACTIVE_Y + 1.71))
    drawing.shape("Activ", b(NTAP_X, ACTIVE_Y + 0.1, NTAP_X + 0.5, ACTIVE_Y + 0.6))
    drawing.shape("Cont", centred(x0 + NTAP_X + 0.25, y0 + ACTIVE_Y + 0.35, 0.16))
    drawing.shape("Metal1", b(NTAP_X + 0.15, VDD_RAIL[0], NTAP_X + 0.35, ACTIVE_Y + 0.5), "VDD")
    drawing.via("Via1", x0 + NTAP_X + 0.25, y0 + sum(VDD_RAIL) / 2, "VDD")

    # substrate tap down to the VSS rail
    drawing.shape("Metal1", b(PTAP_X + 0.15, VSS_RAIL[0], PTAP_X + 0.35, ACTIVE_Y + 0.6), "VSS")

    # switch node: both drains, a bar above them and up to the rppd's south head
    nmos_drain, pmos_drain = NMOS_X + 0.58, PMOS_X + 0.07
    bar = (ACTIVE_Y + 1.55, ACTIVE_Y + 1.75)
    drawing.shape("Metal1", b(nmos_drain, ACTIVE_Y, nmos_drain + 0.16, bar[1]), switch)
    drawing.shape("Metal1", b(pmos_drain, ACTIVE_Y, pmos_drain + 0.16, bar[1]), switch)
    drawing.shape("Metal1", b(nmos_drain, bar[0], pmos_drain + 0.16, bar[1]), switch)
    drawing.shape("Metal1", b(RPPD_X + 0.1, bar[0], RPPD_X + 0.4, RPPD_Y - 0.13), switch)
    drawing.shape("Metal1", b(RPPD_X + 0.02, RPPD_Y - 0.43, RPPD_X + 0.48, RPPD_Y - 0.13), switch)
    label = db.Text(switch, at(RPPD_X + 0.25, bar[1] + 0.2))
    drawing.top.shapes(kit.layer(layout, "Metal1", "text")).insert(label)

    # sources up to the reference stripes
    for source_x, y, net in ((NMOS_X + 0.15, ACTIVE_Y + 0.45, "VREFL"), (PMOS_X + 0.66, ACTIVE_Y + 0.6, "VREFH")):
        drawing.shape("Metal1", b(source_x - 0.13, y - 0.175, source_x + 0.13, y + 0.175), net)
        drawing.shape("Via1", centred(x0 + source_x, y0 + y, VIA))
        drawing.shape("Metal2", b(source_x - 0.15, y - 0.25, source_x + 0.15, y + 0.25), net)
        drawing.shape("Via2", centred(x0 + source_x, y0 + y, VIA))

    # BB head north to the row's BB line
    drawing.shape("Metal1", b(RPPD_X + 9.54, RPPD_Y + 15.115, RPPD_X + 10.0, RPPD_Y + 15.415), "BB")
    drawing.via("Via1", x0 + RPPD_X + 9.77, y0 + RPPD_Y + 15.265, "BB")

    # gates: poly down to a contact, then Metal1 down to the gate line or supply
    if bit is None:
        targets = {"gn": "VSS", "gp": "VDD"}
    else:
        targets = {"gn": f"gn{bit}", "gp": f"gp{bit}"}
    for kind, gate_x in (("gn", NMOS_X + 0.405), ("gp", PMOS_X + 0.405)):
        net = targets[kind]
        drawing.shape("GatPoly", b(gate_x - 0.065, ACTIVE_Y - 0.55, gate_x + 0.065, ACTIVE_Y))
        drawing.shape("GatPoly", b(gate_x - 0.15, ACTIVE_Y - 0.55, gate_x + 0.15, ACTIVE_Y - 0.25))
        drawing.shape("Cont", centred(x0 + gate_x, y0 + ACTIVE_Y - 0.4, 0.16))
        if net == "VSS":
            bottom = VSS_RAIL[0]
        elif net == "VDD":
            bottom = VDD_RAIL[0]
            drawing.via("Via1", x0 + gate_x, y0 + sum(VDD_RAIL) / 2, net)
        else:
            low, high = track_y(track(row, kind, bit))
            bottom = low - 0.04
            drawing.via("Via1", x0 + gate_x, y0 + (low + high) / 2, net, landing=False)
        drawing.shape("Metal1", b(gate_x - 0.13, bottom, gate_x + 0.13, ACTIVE_Y - 0.27), net)


def draw_row(drawing, row):
    """Rails, gate lines, reference straps and the BB line of one row."""
    y0 = row * PITCH_Y
    east = COLUMNS * PITCH_X

    drawing.shape("Metal1", box(strap_x("VSS")[0], y0 + VSS_RAIL[0], RAIL_EAST, y0 + VSS_RAIL[1]), "VSS")
    drawing.via("Via1", sum(strap_x("VSS")) / 2, y0 + sum(VSS_RAIL) / 2, "VSS", landing=False)
    drawing.via("Via2", sum(strap_x("VSS")) / 2, y0 + sum(VSS_RAIL) / 2, "VSS", landing=False)
    drawing.shape("Metal2", box(strap_x("VSS")[0], y0 + VSS_RAIL[0], strap_x("VSS")[1], y0 + VSS_RAIL[1]), "VSS")
    drawing.shape("Metal2", box(strap_x("VDD")[0], y0 + VDD_RAIL[0], east, y0 + VDD_RAIL[1]), "VDD")
    drawing.via("Via2", sum(strap_x("VDD")) / 2, y0 + sum(VDD_RAIL) / 2, "VDD")

    # gate lines from the west strap to the row's last unit of that bit
    lines = {}
    for column in range(COLUMNS):
        bit = bit_at(row, column)
        if bit is None:
            continue
        for kind, gate_x in (("gn", NMOS_X + 0.405), ("gp", PMOS_X + 0.405)):
            lines[(kind, bit)] = column * PITCH_X + gate_x + 0.3
    for (kind, bit), end in lines.items():
        name = f"{kind}{bit}"
        low, high = track_y(track(row, kind, bit))
        drawing.shape("Metal2", box(strap_x(name)[0], y0 + low, end, y0 + high), name)
        drawing.via("Via2", sum(strap_x(name)) / 2, y0 + (low + high) / 2, name, landing=False)

    # reference grid: Metal3 stripes of every column meet the row's Metal4 straps
    for strap, stripe, net in ((VREFL_STRAP, VREFL_STRIPE, "VREFL"), (VREFH_STRAP, VREFH_STRIPE, "VREFH")):
        drawing.shape("Metal4", box(0, y0 + strap[0], east, y0 + strap[1]), net)
        for column in range(COLUMNS):
            drawing.shape("Via3", centred(column * PITCH_X + sum(stripe) / 2, y0 + sum(strap) / 2, VIA))

    # BB line east to a stack of vias up to the spine
    drawing.shape("Metal2", box(RPPD_X + 9.4, y0 + BB_LINE[0], STACK_X[1], y0 + BB_LINE[1]), "BB")
    centre = y0 + sum(BB_LINE) / 2
    low, high = centre - STACK_HALF, centre + STACK_HALF
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        drawing.shape(metal, box(STACK_X[0], low, STACK_X[1], high), "BB")
    for cut in ("Via2", "Via3", "Via4"):
        drawing.cuts(cut, STACK_X[0], low, STACK_X[1], high)
    drawing.cuts("TopVia1", STACK_X[0], low, STACK_X[1], high, size=0.42, space=0.42, margin=0.1)


def draw():
    drawing = Drawing()
    layout = drawing.layout

    # kit cells, each made once
    cells = {
        "ptap1": kit.pcell(layout, "ptap1", w="0.5u", l="0.5u"),
        "nmos": kit.pcell(layout, "nmos", **NMOS),
        "pmos": kit.pcell(layout, "pmos", **PMOS),
        "rppd": kit.pcell(layout, "rppd", **RPPD),
    }
    cells["rppd_body"] = pcell_shapes(layout, cells["rppd"], "PolyRes")
    dummy, dummy_poly = dummy_body(layout, cells["rppd"])

    for row in range(ROWS):
        draw_row(drawing, row)
        for column in range(COLUMNS):
            draw_unit(drawing, cells, row, column)

    draw_ring(drawing, dummy, dummy_poly)

    # reference stripes, full height
    top = (ROWS - 1) * PITCH_Y + VREFH_STRAP[1]
    for column in range(COLUMNS):
        for stripe, net in ((VREFL_STRIPE, "VREFL"), (VREFH_STRIPE, "VREFH")):
            x = column * PITCH_X
            drawing.shape("Metal3", box(x + stripe[0], ACTIVE_Y, x + stripe[1], top), net)

    # west straps, each one port
    for name in WEST_STRAPS:
        left, right = strap_x(name)
        bottom, top = strap_span(name)
        drawing.pin("Metal3", box(left, bottom, right, top), name)

    # BB spine on the east, and the reference ports on the north row's straps
    drawing.pin("TopMetal1", box(SPINE_X[0], SPINE_Y[0], SPINE_X[1], SPINE_Y[1]), "BB")
    east = COLUMNS * PITCH_X
    for strap, net in ((VREFL_STRAP, "VREFL"), (VREFH_STRAP, "VREFH")):
        y = (ROWS - 1) * PITCH_Y
        drawing.pin("Metal4", box(0, y + strap[0], east, y + strap[1]), net)

    check_coupling(drawing)
    return layout


def draw_ring(drawing, dummy, dummy_poly):
    """Dummy bodies one pitch out on every side, each joined to a VSS rail by Metal1.

    The south row reaches up from its north heads to row 0's rail, the north row down from its
    south heads to a rail of its own, and the west and east columns down to their row's rail.
    """
    # north rail, joined to row 15's just east of the west straps
    west = STRAP_X0 + 0.1
    drawing.shape("Metal1", box(west, ROWS * PITCH_Y + VSS_RAIL[0], RAIL_EAST, ROWS * PITCH_Y + VSS_RAIL[1]), "VSS")
    drawing.shape("Metal1", box(west, (ROWS - 1) * PITCH_Y + VSS_RAIL[0], west + 2 * TIE_WIDTH,
                                ROWS * PITCH_Y + VSS_RAIL[1]), "VSS")

    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            if 0 <= row < ROWS and 0 <= column < COLUMNS:
                continue
            x0, y0 = column * PITCH_X, row * PITCH_Y
            place = db.Trans(db.Vector(kit.um(x0 + RPPD_X), kit.um(y0 + RPPD_Y)))
            drawing.top.insert(db.CellInstArray(dummy.cell_index(), place))
            drawing.bodies.insert(dummy_poly.transformed(place))

            if row < 0:
                x, y, rail = x0 + NORTH_HEAD[0], y0 + NORTH_HEAD[1], sum(VSS_RAIL) / 2
            else:
                x, y, rail = x0 + SOUTH_HEAD[0], y0 + SOUTH_HEAD[1], y0 + sum(VSS_RAIL) / 2
            drawing.shape("Metal1", box(x - TIE_WIDTH / 2, y, x + TIE_WIDTH / 2, rail), "VSS")


def check_coupling(drawing):
    """No gate line or switch node may lie over an rppd body or the BB spine, on any metal."""
    switching = db.Region()
    for net, region in drawing.nets.items():
        if net.startswith(("gp", "gn", "sw_")):
            switching += region
    forbidden = drawing.bodies + drawing.nets["BB"]
    overlap = switching & forbidden
    if not overlap.is_empty():
        where = overlap.bbox()
        raise LayoutRuleError(f"a switching net lies over an rppd body or the BB spine near "
                              f"({where.left / 1000:.2f}, {where.bottom / 1000:.2f}) um")


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else "qdac_array.gds")
