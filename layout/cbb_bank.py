"""cbb_bank: 8 x 8 grid of 1 pF cmim tiles with the trim switches in a strip on the east side."""

import klayout.db as db

from kit import layer, new_layout, pcell, um

TILE = 25.77  # 1.000 pF at cap_typ with the sidewall term
PITCH = 27.6  # Metal5 plates 0.63 um apart (Mn.f asks 0.6 for wide metal)

# Tile map, north row first: F fixed, 0 to 4 trim step. The outer ring is fixed, so every
# trim tile sees the same neighbours. Each step pairs tiles about the centre, so a linear
# gradient moves every step alike, and the pairs also give the steps nearly the same
# spread (mean square distance from the centre 4.5 to 6.5 pitch squared). Step 0 has one
# tile, so its partner across the centre is fixed.
TILE_MAP = """
F F F F F F F F
F 4 3 4 2 F 4 F
F F F 3 4 1 3 F
F 2 4 4 4 3 4 F
F 4 3 4 4 4 2 F
F 3 1 4 3 0 F F
F 4 F 2 4 3 4 F
F F F F F F F F
"""

SWITCH_W = 2.0  # um of bottom-plate switch a tile
KEEPER_W = 0.5  # um of keeper a tile
TRACK_W = 1.0
TRUNK_W = 0.8
TRUNK_PITCH = 1.6
BAR_W = 1.0
BB_STRAP = (-8.0, -2.0)  # TopMetal1 along the west edge, abutting the array's BB spine


def tile_grid():
    """Rows south first, as lists of 'F' or the step number."""
    rows = [line.split() for line in TILE_MAP.strip().splitlines()][::-1]
    grid = [[cell if cell == "F" else int(cell) for cell in row] for row in rows]

    # tile counts and point symmetry of the map
    cells = [cell for row in grid for cell in row]
    if len(grid) != 8 or any(len(row) != 8 for row in grid) or cells.count("F") != 33:
        raise ValueError("the tile map must be 8 x 8 with 33 fixed tiles")
    for step in range(5):
        if cells.count(step) != 2 ** step:
            raise ValueError(f"step {step} must have {2 ** step} tiles")
    for row in range(8):
        for column in range(8):
            step = grid[row][column]
            if step not in ("F", 0) and grid[7 - row][7 - column] != step:
                raise ValueError(f"step {step} is not point-symmetric at row {row}, column {column}")
    return grid


class Drawing:
    def __init__(self):
        self.layout = new_layout()
        self.top = self.layout.create_cell("cbb_bank")

    def box(self, name, x1, y1, x2, y2, purpose="drawing"):
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.top.shapes(layer(self.layout, name, purpose)).insert(box)

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))

    def label(self, name, text, x1, y1, x2, y2):
        self.box(name, x1, y1, x2, y2, "pin")
        self.top.shapes(layer(self.layout, name, "text")).insert(
            db.Text(text, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))

    def vias(self, cut, x1, y1, x2, y2, size=0.19, space=0.29, margin=0.06):
        """An array of cuts on layer `cut` inside the box, centred."""
        pitch = size + space
        nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch) + 1)
        ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch) + 1)
        x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
        y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(cut, x, y, x + size, y + size)

    def stack(self, low, high, x, y, half=0.2):
        """Vias from metal `low` up to metal `high` (1 to 5) on square pads centred at (x, y)."""
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        cuts = ["Via1", "Via2", "Via3", "Via4"]
        for level in range(low, high + 1):
            self.box(metals[level - 1], x - half, y - half, x + half, y + half)
        for level in range(low, high):
            self.vias(cuts[level - 1], x - half, y - half, x + half, y + half)


def draw():
    drawing = Drawing()
    layout = drawing.layout
    grid = tile_grid()
    tile = pcell(layout, "cmim", w=f"{TILE}u", l=f"{TILE}u")
    plate = 0.6  # Metal5 around MIM in the PCell
    low, high = -plate, 7 * PITCH + TILE + plate

    # tiles
    for row in range(8):
        for column in range(8):
            drawing.place(tile, column * PITCH, row * PITCH)

    # fixed tiles: bottom plates joined on Metal5 to their neighbours
    for row in range(8):
        for column in range(8):
            if grid[row][column] != "F":
                continue
            x, y = column * PITCH, row * PITCH
            if column < 7 and grid[row][column + 1] == "F":
                drawing.box("Metal5", x + TILE, y + 8, x + PITCH, y + TILE - 8)
            if row < 7 and grid[row + 1][column] == "F":
                drawing.box("Metal5", x + 8, y + TILE, x + TILE - 8, y + PITCH)

    # strip columns, west to east
    trunk_x = [high + 1.5 + TRUNK_PITCH * step for step in range(5)]
    switch_x = trunk_x[-1] + 2.0
    ptap_x = switch_x + 0.81 + 0.5
    well_x = ptap_x + 0.5 + 1.2
    ntap_x = well_x + 0.5
    keeper_x = ntap_x + 1.0 + 0.7
    bb_x = keeper_x + 2.0
    east_edge = bb_x + 2.2

    # top plates: TopMetal1 mesh, the west strap and the east bar
    west, strap_east = BB_STRAP
    drawing.box("TopMetal1", west, low, strap_east, high)
    drawing.box("TopMetal1", bb_x - 1.5, low, bb_x + 1.5, high)
    for index in range(8):
        centre = index * PITCH + TILE / 2
        drawing.box("TopMetal1", west, centre - 1.5, bb_x + 1.5, centre + 1.5)
        drawing.box("TopMetal1", centre - 1.5, low, centre + 1.5, high)
    drawing.label("TopMetal1", "BB", west, low, strap_east, high)

    # trim bottom plates: a Metal4 track a step and row, under the tiles, to its trunk
    track_ends = {step: [] for step in range(5)}
    for row in range(8):
        steps = sorted({cell for cell in grid[row] if cell != "F"})
        for slot, step in enumerate(steps):
            y = row * PITCH + 4.0 + 5.0 * slot
            first = min(column for column in range(8) if grid[row][column] == step)
            drawing.box("Metal4", first * PITCH + 1.0, y, trunk_x[step] + TRUNK_W / 2, y + TRACK_W)
            for column in range(8):
                if grid[row][column] == step:
                    x = column * PITCH
                    drawing.vias("Via4", x + 10.0, y, x + 16.0, y + TRACK_W)
            drawing.vias("Via3", trunk_x[step] - TRUNK_W / 2, y, trunk_x[step] + TRUNK_W / 2, y + TRACK_W)
            track_ends[step].append(y + TRACK_W / 2)

    # switch bands centred on the grid, step 4 at the bottom
    bands = {}
    y = (high + low - SWITCH_W * 31 - 3.5 * 5) / 2
    for step in (4, 3, 2, 1, 0):
        bands[step] = y
        y += SWITCH_W * 2 ** step + 3.5
    band_top = y

    # trunks from the tracks to the bands
    for step in range(5):
        ends = track_ends[step] + [bands[step] - 0.45]
        drawing.box("Metal3", trunk_x[step] - TRUNK_W / 2, min(ends) - 0.5,
                    trunk_x[step] + TRUNK_W / 2, max(ends) + 0.5)

    # supply bars: VSS over the substrate ties, VDD over the well tie, BB east of the keepers
    bottom, top = bands[4] - 1.5, band_top
    drawing.box("Metal3", ptap_x + 0.25 - BAR_W / 2, bottom, ptap_x + 0.25 + BAR_W / 2, top)
    drawing.box("Metal3", ntap_x + 0.5 - BAR_W / 2, bottom, ntap_x + 0.5 + BAR_W / 2, top)
    drawing.box("Metal3", bb_x - BAR_W / 2, bottom, bb_x + BAR_W / 2, top)
    drawing.label("Metal3", "VSS", ptap_x + 0.25 - BAR_W / 2, top - 1.0, ptap_x + 0.25 + BAR_W / 2, top)
    drawing.label("Metal3", "VDD", ntap_x + 0.5 - BAR_W / 2, top - 1.0, ntap_x + 0.5 + BAR_W / 2, top)

    # VSS: fixed plates of the east column down to the VSS bar
    vss_x = ptap_x + 0.25
    drawing.box("Metal5", vss_x - 1.0, bottom, vss_x + 1.0, high)
    for row in range(8):
        if grid[row][7] == "F":
            y = row * PITCH + TILE / 2
            drawing.box("Metal5", 7 * PITCH + TILE, y + 4.0, vss_x + 1.0, y + 8.0)
    for y in (bottom + 0.5, top - 0.5):
        drawing.stack(3, 5, vss_x, y, half=0.45)

    # BB: top plates down to the BB bar
    for y in (bottom + 0.5, (bottom + top) / 2, top - 0.5):
        drawing.box("Metal5", bb_x - 1.0, y - 1.0, bb_x + 1.0, y + 1.0)
        drawing.vias("TopVia1", bb_x - 0.9, y - 0.9, bb_x + 0.9, y + 0.9, size=0.42, space=0.42, margin=0.1)
        drawing.stack(3, 5, bb_x, y, half=0.45)

    # NWell with its tie along the keepers
    drawing.box("NWell", well_x, bottom, keeper_x + 0.81 + 0.8, top)
    drawing.place(pcell(layout, "ntap1", w="1u", l=f"{top - bottom - 1.0:.2f}u"), ntap_x, bottom + 0.5)

    for step in range(5):
        draw_band(drawing, step, bands[step], trunk_x[step], switch_x, ptap_x, ntap_x, keeper_x, bb_x,
                  east_edge)

    return layout


def gate_contact(drawing, x, y):
    """Poly pad with a contact at the top of a finger whose active ends at y; gives the Metal1 pad's centre."""
    gate = x + 0.34
    drawing.box("GatPoly", gate, y + 0.1, gate + 0.13, y + 0.3)
    drawing.box("GatPoly", gate - 0.085, y + 0.25, gate + 0.215, y + 0.55)
    drawing.box("Cont", gate - 0.015, y + 0.32, gate + 0.145, y + 0.48)
    drawing.box("Metal1", gate - 0.085, y + 0.25, gate + 0.215, y + 0.55)
    return gate + 0.065, y + 0.4


def drain_pad(drawing, x, y):
    """Metal1 of a finger's west diffusion taken below the active at y to a Via1 on the bp line."""
    drawing.box("Metal1", x + 0.07, y - 0.45, x + 0.23, y)
    drawing.stack(1, 2, x + 0.15, y - 0.45)


def draw_band(drawing, step, y, trunk, switch_x, ptap_x, ntap_x, keeper_x, bb_x, east_edge):
    layout = drawing.layout
    width = SWITCH_W * 2 ** step
    keeper = KEEPER_W * 2 ** step

    # bottom-plate switch and its substrate tie
    drawing.place(pcell(layout, "nmos", w=f"{width:g}u", l="0.13u", ng=1), switch_x, y)
    drawing.place(pcell(layout, "ptap1", w="0.5u", l=f"{width:g}u"), ptap_x, y)
    drawing.box("Metal1", switch_x + 0.58, y, ptap_x + 0.33, y + width)
    drawing.stack(1, 3, ptap_x + 0.25, y + width / 2)

    # keeper, source on BB
    drawing.place(pcell(layout, "pmos", w=f"{keeper:g}u", l="0.13u", ng=1), keeper_x, y)
    drawing.box("Metal1", keeper_x + 0.58, y, bb_x + 0.2, y + keeper)
    drawing.stack(1, 3, bb_x, y + keeper / 2 if keeper >= 0.4 else y + 0.2)

    # well tie to VDD
    drawing.stack(1, 3, ntap_x + 0.5, y + width / 2)

    # bp line from the trunk to both drains
    drain_pad(drawing, switch_x, y)
    drain_pad(drawing, keeper_x, y)
    drawing.box("Metal2", trunk - 0.4, y - 0.65, keeper_x + 0.35, y - 0.25)
    drawing.vias("Via2", trunk - 0.4, y - 0.65, trunk + 0.4, y - 0.25)

    # trim line: switch gate, keeper gate through a Metal3 jog, port at the east edge
    gx, gy = gate_contact(drawing, switch_x, y + width)
    drawing.stack(1, 2, gx, gy)
    drawing.box("Metal2", gx - 0.2, gy - 0.2, east_edge, gy + 0.2)
    kx, ky = gate_contact(drawing, keeper_x, y + keeper)
    drawing.stack(1, 2, kx, ky)
    if gy - ky > 0.01:
        drawing.stack(2, 3, kx, ky)
        drawing.stack(2, 3, kx, gy)
        drawing.box("Metal3", kx - 0.2, ky - 0.2, kx + 0.2, gy + 0.2)
    drawing.label("Metal2", f"t{step}", east_edge - 0.6, gy - 0.2, east_edge, gy + 0.2)
