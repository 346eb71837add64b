"""qdac_driver: eleven retiming slices beside qdac_array's gate-line straps, sized from the schematic."""

import math
import sys
from collections import defaultdict, deque
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

import kit
import qdac_array
from schematic import Schematic

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "spice" / "qdac_driver.spice"
TOP = "qdac_driver"
BITS = range(8)
PORTS = (["VDD", "VSS", "CLK", "RSTN"] + [f"D{bit}" for bit in BITS] + ["SGN", "RSTI", "STBI"]
         + [f"gp{bit}" for bit in BITS] + [f"gn{bit}" for bit in BITS] + ["RST", "STB"])

# Slices and the ports that seed them. Instances that no seed reaches (the reset inverter) join
# the sign slice, which also holds the clock buffer.
SEEDS = {f"bit{bit}": [f"D{bit}", f"gp{bit}", f"gn{bit}"] for bit in BITS}
SEEDS.update({"sign": ["SGN"], "clock": ["CLK"], "rsti": ["RSTI", "RST"], "stbi": ["STBI", "STB"]})
SLICE_OF_GROUP = {"clock": "sign", "common": "sign"}
SHARED = ("clock", "common")
DRIVER_TAP = ".driver"

# Each bit's slice sits where qdac_array's straps of that bit reach (DRIVER_SLICE_Y). The other
# slices take the free places of the same pitch, south to north, so RSTI and STBI end up at the
# north edge, where RST and STB leave for the reset switch and the comparator at the BB exit.
OTHER_SLICES = ["sign", "rsti", "stbi"]
SLICE_GAP = 0.6

# gate lines and outputs that leave their slice on the east, and the part of the channel they leave from
OUTPUTS = {f"gp{bit}": "p" for bit in BITS} | {f"gn{bit}": "n" for bit in BITS} | {"RST": "p", "STB": "p"}

# device slots, in um
MIN_FINGER, MIN_LENGTH = 0.15e-6, 0.13e-6
# Widest finger, tried in this order for each slice until the slice fits its pitch. Every
# finger is one device in the extracted netlist, so wide fingers keep the simulations cheap.
FINGER_LIMITS = (3.0e-6, 2.5e-6, 2.0e-6)
GRID = 0.005
WIDTH_TOLERANCE = 0.005 # half of LVS's
GATE_GAP = 0.5          # gate contact column to the device's first diffusion strip
SLOT_GAP = 0.5          # last diffusion strip to the next device's gate contact column
STUB_W = 0.22
PAD_W, PAD_H = 0.22, 0.30
TRACK_W, TRACK_PITCH = 0.24, 0.46
TRACK_END = 0.17        # track past its outermost via
PART_GAP = 0.1          # between the two parts of the channel, where NMOS and PMOS stubs meet end to end
RISER_W, RISER_SPACE = 0.22, 0.5
TAP_CLEARANCE = 0.65    # riser to a spine's tap, whose Metal3 pad is 0.6 um wide
VIA = 0.19
VIA_END = VIA / 2 + 0.05

# slice section heights, from the bottom
RAIL_H = 0.6
N_ROW_Y = 1.05
BAR_GAP = 0.10
WELL_DOWN = 0.45

# columns of the west spine region and the east end, from the west edge
SPINE_PITCH = 1.5
INNER_SPINE_MIN, INNER_SPINE_GAP = 10.0, 1.0
STRAP_W = 1.0
SPINE_W = 0.4
EAST_GAP = 1.0          # core's east edge to the westmost strap of the array
RUN_W = 0.3


class LayoutError(RuntimeError):
    """The schematic holds something that this script cannot place or route."""


def box(x1, y1, x2, y2):
    return db.Box(kit.um(min(x1, x2)), kit.um(min(y1, y2)), kit.um(max(x1, x2)), kit.um(max(y1, y2)))


def snap(value):
    """To the kit's 5 nm drawing grid."""
    return round(round(value / GRID) * GRID, 3)


def centred(x, y, width, height=None):
    height = width if height is None else height
    return box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


@dataclass
class Pin:
    net: str
    x: float
    row: str            # "n" or "p"


@dataclass
class Placed:
    device: object
    cell: object
    x0: float
    gate_x: float
    strips: list        # (x, bottom, top, net) in slice coordinates once the rows are set
    fingers: list       # GatPoly boxes in cell coordinates


@dataclass
class Net:
    name: str
    pins: list = field(default_factory=list)
    spine: float = None
    west: bool = False
    exit: float = None
    exit_row: str = None
    riser: float = None
    attach: str = None
    tracks: dict = field(default_factory=dict)


class Slice:
    """One strip of devices with its own rails and channel, drawn into a cell of its own.

    NMOS sit on the VSS rail and PMOS hang from the VDD rail. Between them, NMOS terminals reach
    Metal2 tracks in the lower part of the channel and PMOS terminals tracks in the upper part, on
    Metal1 stubs, and a net with terminals in both rows joins its two tracks with a Metal3 riser.
    """

    def __init__(self, name, layout, devices, max_finger=FINGER_LIMITS[0]):
        self.name = name
        self.max_finger = max_finger
        self.layout = layout
        self.devices = devices
        self.placed = []
        self.split = []
        self.nets = {}
        self.height = None

    # placement

    def place(self, x_start, cells):
        cursor = {"n": x_start, "p": x_start}
        for group in self.groups():
            x = max(cursor.values())
            for kind in ("n", "p"):
                x_kind = x
                for device in (d for d in group if d.kind == kind):
                    placed = self.place_device(device, x_kind, cells)
                    x_kind = placed.strips[-1][0] + SLOT_GAP
                    cursor[kind] = x_kind
        self.end = max(cursor.values())

    def shift(self, dx):
        for placed in self.placed:
            placed.x0 += dx
            placed.gate_x += dx
            placed.strips = [(x + dx, bottom, top, net) for x, bottom, top, net in placed.strips]
        self.end += dx

    def pin_xs(self, net):
        return [x for placed in self.placed for x, _, _, name in placed.strips if name == net] + \
            [placed.gate_x for placed in self.placed if placed.device.gate == net]

    def groups(self):
        groups, order = defaultdict(list), []
        for device in self.devices:
            key = device.path[:-1]
            if key not in groups:
                order.append(key)
            groups[key].append(device)
        # the last stages go to the east end, next to their exits
        last = [key for key in order if any({device.drain, device.source} & set(OUTPUTS) for device in groups[key])]
        return [groups[key] for key in order if key not in last] + [groups[key] for key in last]

    def place_device(self, device, gate_x, cells):
        finger = device.w / device.ng
        if finger < MIN_FINGER - 1e-12 or device.l < MIN_LENGTH - 1e-12:
            raise LayoutError(f"{self.name}: {device.name} has fingers of {finger * 1e6:.3f} um by "
                              f"{device.l * 1e6:.3f} um, under the kit's minimum")

        # A finger wider than the rows allow is split into whole fingers of the same device, so
        # the slices keep their height whatever the sizes; W and L stay the schematic's.
        fingers = device.ng * math.ceil(finger / self.max_finger - 1e-9)
        if fingers != device.ng:
            self.split.append(f"{device.name} {device.ng} to {fingers}")

        # The PCell cuts each finger down to the 5 nm grid; rounding it here keeps the total nearer.
        finger_um = round(device.w * 1e6 / fingers / GRID) * GRID
        params = {"w": f"{finger_um * fingers:.4f}u", "l": f"{device.l * 1e6:.4f}u", "ng": fingers}
        key = ("nmos" if device.kind == "n" else "pmos", tuple(sorted(params.items())))
        if key not in cells:
            cells[key] = kit.pcell(self.layout, key[0], **params)
        cell = cells[key]
        strips = sorted({(shape.box.left, shape.box.right, shape.box.bottom, shape.box.top)
                         for shape in cell.shapes(kit.layer(self.layout, "Metal1")).each()})
        gates = [shape.box for shape in cell.shapes(kit.layer(self.layout, "GatPoly")).each()]
        gates = sorted({(b.left, b.bottom, b.right, b.top) for b in gates})
        if len(strips) != fingers + 1 or len(gates) != fingers:
            raise LayoutError(f"{self.name}: the PCell of {device.name} ({finger_um:.3f} um fingers) "
                              f"drew {len(strips)} strips and {len(gates)} gates")
        drawn = self.drawn_width(cell) * fingers
        if abs(drawn - device.w * 1e6) > WIDTH_TOLERANCE * device.w * 1e6:
            raise LayoutError(f"{self.name}: {device.name} is drawn {drawn:.3f} um wide against "
                              f"{device.w * 1e6:.3f} um in the schematic, because its {fingers} fingers "
                              f"must each be a whole number of {GRID * 1000:.0f} nm")

        supply = "VSS" if device.kind == "n" else "VDD"
        other = "VDD" if device.kind == "n" else "VSS"
        if device.bulk != supply:
            raise LayoutError(f"{self.name}: {device.name} has its bulk on {device.bulk}, not {supply}")
        if other in (device.drain, device.source, device.gate) or device.gate == supply:
            raise LayoutError(f"{self.name}: {device.name} ties a terminal to a supply that its row has no rail for")
        even, odd = (device.drain, device.source) if device.drain == supply else (device.source, device.drain)

        x0 = gate_x + GATE_GAP - (strips[0][0] + strips[0][1]) / 2000
        columns = [(x0 + (left + right) / 2000, bottom / 1000, top / 1000, even if index % 2 == 0 else odd)
                   for index, (left, right, bottom, top) in enumerate(strips)]
        placed = Placed(device, cell, x0, gate_x, columns, gates)
        self.placed.append(placed)
        return placed

    def drawn_width(self, cell):
        active = db.Region(cell.shapes(kit.layer(self.layout, "Activ")))
        gates = db.Region(cell.shapes(kit.layer(self.layout, "GatPoly"))) & active
        return min(polygon.bbox().height() for polygon in gates.each()) / 1000 if not gates.is_empty() else 0.0

    # routing

    def route(self, spines, exits, west_ports):
        """Pins of every net, risers and tracks; spines, exits and west ports are columns outside the devices."""
        self.row_height = {}
        for kind in ("n", "p"):
            heights = [self.active_box(placed).height() / 1000 for placed in self.placed if placed.device.kind == kind]
            if not heights:
                raise LayoutError(f"{self.name}: no {'NMOS' if kind == 'n' else 'PMOS'} to place")
            self.row_height[kind] = max(heights)

        nets = {}
        for placed in self.placed:
            kind = placed.device.kind
            supply = "VSS" if kind == "n" else "VDD"
            for x, bottom, top, net in placed.strips:
                if net != supply:
                    nets.setdefault(net, Net(net)).pins.append(Pin(net, x, kind))
            nets.setdefault(placed.device.gate, Net(placed.device.gate)).pins.append(
                Pin(placed.device.gate, placed.gate_x, kind))

        for name, net in nets.items():
            if name in spines:
                net.spine = spines[name]
            if name in exits:
                net.exit, net.exit_row = exits[name]
            if name in west_ports:
                net.west = True
            external = net.spine is not None or net.exit is not None or net.west
            if len(net.pins) < 2 and not external:
                raise LayoutError(f"{self.name}: net {name} reaches only one terminal")
        self.nets = nets

        # risers, away from each other and from the spines' taps
        risers = [(x, TAP_CLEARANCE) for x in spines.values()]
        for net in sorted(nets.values(), key=lambda net: min(pin.x for pin in net.pins)):
            rows = {pin.row for pin in net.pins}
            if rows != {"n", "p"}:
                continue
            xs = {row: [pin.x for pin in net.pins if pin.row == row] for row in rows}
            low = max(min(xs["n"]), min(xs["p"]))
            high = min(max(xs["n"]), max(xs["p"]))
            centre = (low + high) / 2 if low <= high else (min(xs["n"] + xs["p"]) + max(xs["n"] + xs["p"])) / 2
            net.riser = self.free_column(centre, risers)
            risers.append((net.riser, RISER_SPACE))

        # Track intervals in each part of the channel. A net with terminals in both rows reaches its
        # spine or west port from the part that is less crowded on the way there.
        segments = {"n": {}, "p": {}}
        for net in nets.values():
            for row in {pin.row for pin in net.pins}:
                xs = [pin.x for pin in net.pins if pin.row == row]
                segments[row][net.name] = xs + ([net.riser] if net.riser is not None else [])
        def reach(net):
            ends = [x for x in (net.spine, TRACK_END if net.west else None) if x is not None]
            return (min(ends) if ends else float("inf"), net.name)

        for net in sorted(nets.values(), key=reach):
            rows = sorted({pin.row for pin in net.pins})
            if net.exit_row in rows:
                net.attach = net.exit_row
            elif len(rows) == 1:
                net.attach = rows[0]
            else:
                west = min(x for x in (net.spine, TRACK_END if net.west else None) if x is not None) \
                    if net.spine is not None or net.west else None
                if west is None:
                    net.attach = "n"
                else:
                    # The clock buffer's own tap is left out, so the flop beside it is tapped as the others.
                    def crowd(row):
                        reach = (west, min(segments[row][net.name]))
                        return sum(1 for name, xs in segments[row].items()
                                   if min(xs) < reach[1] and max(xs) > reach[0] and not name.endswith(DRIVER_TAP))
                    net.attach = min(rows, key=crowd)
            extra = [x for x in (net.spine, net.exit, TRACK_END if net.west else None) if x is not None]
            segments[net.attach][net.name] += extra

        # Left-edge assignment, track 0 outermost: the bottom one in the NMOS part, the top one in
        # the PMOS part. A gate line takes track 0 of its part, so the two lines of a bit lie far apart.
        self.tracks = {}
        for row in ("n", "p"):
            ends = []
            order = sorted(segments[row].items(), key=lambda item: (nets[item[0]].exit_row != row,
                                                                     item[0].endswith(DRIVER_TAP), min(item[1])))
            for name, xs in order:
                start, stop = min(xs) - TRACK_END, max(xs) + TRACK_END
                if stop - start < 0.7:
                    stop = start + 0.7
                spans = ends if nets[name].exit_row != row else []
                for index, taken in enumerate(spans):
                    if all(start - high >= 0.3 or low - stop >= 0.3 for low, high in taken):
                        taken.append((start, stop))
                        break
                else:
                    index = len(ends)
                    ends.append([(start, stop)])
                nets[name].tracks[row] = (index, start, stop)
            self.tracks[row] = len(ends)

    def free_column(self, centre, taken):
        centre = snap(centre)
        for step in range(400):
            for x in (centre + step * 0.05, centre - step * 0.05):
                if all(abs(x - other) >= space for other, space in taken):
                    return snap(x)
        raise LayoutError(f"{self.name}: no room for a riser near x = {centre:.2f} um")

    def active_box(self, placed):
        return db.Region(placed.cell.shapes(kit.layer(self.layout, "Activ"))).bbox()

    # vertical plan, in slice coordinates

    def plan(self):
        n_top = N_ROW_Y + self.row_height["n"]
        self.n_band = n_top + BAR_GAP
        first = self.n_band + PAD_H + 0.25
        self.track_y = {"n": [first + index * TRACK_PITCH for index in range(self.tracks["n"])]}
        last = first + (self.tracks["n"] + self.tracks["p"] - 1) * TRACK_PITCH + PART_GAP
        self.track_y["p"] = [last - index * TRACK_PITCH for index in range(self.tracks["p"])]
        self.p_band = last + 0.25 + PAD_H
        self.p_bottom = self.p_band + BAR_GAP
        self.p_top = self.p_bottom + self.row_height["p"]
        self.vdd_rail = (self.p_top + 0.5, self.p_top + 1.3)
        self.height = self.p_top + 1.6

    def y_of(self, net, row):
        return self.track_y[row][net.tracks[row][0]]

    # drawing

    def draw(self, width):
        layout = self.layout
        cell = layout.create_cell(f"{TOP}_{self.name}")
        self.cell = cell

        def shape(layer, item):
            cell.shapes(kit.layer(layout, layer)).insert(item)

        # rails and ties along the whole strip
        shape("Metal1", box(0, 0, width, RAIL_H))
        tap = kit.pcell(layout, "ptap1", w=f"{width - 0.4:.3f}u", l="0.3u")
        cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(kit.um(0.2), kit.um(0.15))))
        shape("Metal1", box(0, self.vdd_rail[0], width, self.vdd_rail[1]))
        tie = kit.pcell(layout, "ntap1", w=f"{width - 0.4:.3f}u", l="0.6u")
        cell.insert(db.CellInstArray(tie.cell_index(), db.Trans(kit.um(0.2), kit.um(self.p_top + 0.6))))
        shape("NWell", box(0, self.p_bottom - WELL_DOWN, width, self.p_top + 1.6))

        for placed in self.placed:
            self.draw_device(shape, placed)

        for net in self.nets.values():
            self.draw_net(shape, net)

    def draw_device(self, shape, placed):
        kind = placed.device.kind
        active = self.active_box(placed)
        if kind == "n":
            dy = N_ROW_Y - active.bottom / 1000
        else:
            dy = self.p_top - active.top / 1000
        self.cell.insert(db.CellInstArray(placed.cell.cell_index(), db.Trans(kit.um(placed.x0), kit.um(dy))))

        # gate: fingers out to a poly bar, a contact at the gate column
        x0 = placed.x0
        if kind == "n":
            bar = (self.n_band, self.n_band + 0.15)
            pad = (self.n_band, self.n_band + PAD_H)
        else:
            bar = (self.p_band - 0.15, self.p_band)
            pad = (self.p_band - PAD_H, self.p_band)
        for left, bottom, right, top in placed.fingers:
            if kind == "n":
                shape("GatPoly", box(x0 + left / 1000, dy + top / 1000 - 0.01, x0 + right / 1000, bar[1]))
            else:
                shape("GatPoly", box(x0 + left / 1000, bar[0], x0 + right / 1000, dy + bottom / 1000 + 0.01))
        last = x0 + placed.fingers[-1][2] / 1000
        gx = placed.gate_x
        shape("GatPoly", box(gx - 0.15, bar[0], last, bar[1]))
        shape("GatPoly", box(gx - 0.15, pad[0], gx + 0.15, pad[1]))
        shape("Cont", centred(gx, sum(pad) / 2, 0.16))
        shape("Metal1", box(gx - PAD_W / 2, pad[0], gx + PAD_W / 2, pad[1]))

        # strips on the row's supply go to its rail
        supply = "VSS" if kind == "n" else "VDD"
        for x, bottom, top, net in placed.strips:
            if net != supply:
                continue
            if kind == "n":
                shape("Metal1", box(x - STUB_W / 2, RAIL_H / 2, x + STUB_W / 2, dy + top))
            else:
                shape("Metal1", box(x - STUB_W / 2, dy + bottom, x + STUB_W / 2, sum(self.vdd_rail) / 2))
        placed.dy = dy

    def draw_net(self, shape, net):
        # stubs from every terminal to the net's track in its row
        for placed in self.placed:
            kind = placed.device.kind
            terminals = [(x, bottom, top) for x, bottom, top, name in placed.strips if name == net.name]
            if placed.device.gate == net.name:
                if kind == "n":
                    terminals.append((placed.gate_x, None, self.n_band + PAD_H - placed.dy))
                else:
                    terminals.append((placed.gate_x, self.p_band - PAD_H - placed.dy, None))
            for x, bottom, top in terminals:
                y = self.y_of(net, kind)
                if kind == "n":
                    shape("Metal1", box(x - STUB_W / 2, placed.dy + top - 0.05, x + STUB_W / 2, y + VIA_END))
                else:
                    shape("Metal1", box(x - STUB_W / 2, y - VIA_END, x + STUB_W / 2, placed.dy + bottom + 0.05))
                shape("Via1", centred(x, y, VIA))

        for row, (index, start, stop) in net.tracks.items():
            y = self.track_y[row][index]
            shape("Metal2", box(start, y - TRACK_W / 2, stop, y + TRACK_W / 2))

        if net.riser is not None:
            low, high = self.y_of(net, "n"), self.y_of(net, "p")
            shape("Metal3", box(net.riser - RISER_W / 2, low - VIA_END, net.riser + RISER_W / 2, high + VIA_END))
            shape("Via2", centred(net.riser, low, VIA))
            shape("Via2", centred(net.riser, high, VIA))

    def external_y(self, net):
        """Track of the net that reaches its spine, exit or west port."""
        return self.y_of(net, net.attach)


def slices_of(devices):
    """Top-level instances of each slice, reached from its seed ports over nets with two ends."""
    instances, nets_of = [], defaultdict(set)
    for device in devices:
        top = device.path[0]
        if top not in instances:
            instances.append(top)
        for net in (device.drain, device.gate, device.source):
            if net not in ("VDD", "VSS"):
                nets_of[top].add(net)
    users = defaultdict(set)
    for top, nets in nets_of.items():
        for net in nets:
            users[net].add(top)

    owner = {}
    for group, seeds in SEEDS.items():
        queue = deque()
        for seed in seeds:
            if seed not in users:
                raise LayoutError(f"port {seed} reaches no device")
            if len(users[seed]) > 2:
                some = ", ".join(sorted(users[seed])[:4])
                raise LayoutError(f"port {seed} reaches {len(users[seed])} instances ({some}, ...), where a slice's "
                                  f"port reaches one or two; is it a net of another name?")
            queue.extend(users[seed])
        while queue:
            top = queue.popleft()
            if top in owner:
                if owner[top] != group:
                    raise LayoutError(f"{top} belongs to both {owner[top]} and {group}")
                continue
            owner[top] = group
            for net in nets_of[top]:
                if len(users[net]) <= 2:
                    queue.extend(users[net])
    for top in instances:
        owner.setdefault(top, "common")

    # Within a slice, groups in the order of SEEDS, and each group's instances from its input port
    # on, so that every flop sits at the west end of its slice, where the clock spine taps it.
    depth = {}
    for group, seeds in SEEDS.items():
        queue = deque((top, 0) for top in users[seeds[0]])
        while queue:
            top, level = queue.popleft()
            if top in depth or owner[top] != group:
                continue
            depth[top] = level
            for net in nets_of[top]:
                if len(users[net]) <= 2:
                    queue.extend((other, level + 1) for other in users[net])
    group_order = list(SEEDS) + ["common"]
    order = {top: index for index, top in enumerate(instances)}

    slices = defaultdict(list)
    for device in devices:
        group = owner[device.path[0]]
        slices[SLICE_OF_GROUP.get(group, group)].append(device)
    for members in slices.values():
        members.sort(key=lambda device: (group_order.index(owner[device.path[0]]),
                                         depth.get(device.path[0], len(instances)), order[device.path[0]]))
    missing = ({f"bit{bit}" for bit in BITS} | set(OTHER_SLICES)) - set(slices)
    if missing:
        raise LayoutError(f"no devices for slices {sorted(missing)}")
    return dict(slices), owner


def floorplan():
    """South edge of every slice in the array's frame."""
    origin = {f"bit{bit}": y for bit, y in qdac_array.DRIVER_SLICE_Y.items()}
    pitch = qdac_array.DRIVER_SLICE_PITCH
    start = min(origin.values())
    taken = {round((y - start) / pitch) for y in origin.values()}
    free = (index for index in range(len(origin) + len(OTHER_SLICES)) if index not in taken)
    for name in OTHER_SLICES:
        origin[name] = start + next(free) * pitch
    return origin


def draw(schematic=SCHEMATIC):
    limits = {}
    while True:
        layout, tall = draw_with(schematic, limits)
        if not tall:
            return layout
        for name, height in tall.items():
            index = FINGER_LIMITS.index(limits.get(name, FINGER_LIMITS[0])) + 1
            if index == len(FINGER_LIMITS):
                raise LayoutError(f"slice {name} is {height:.2f} um tall with fingers of at most "
                                  f"{FINGER_LIMITS[-1] * 1e6:g} um, more than its pitch allows")
            limits[name] = FINGER_LIMITS[index]


def draw_with(schematic, limits):
    """The layout with each slice's widest finger from limits, or None and the slices that are too tall."""
    netlist = Schematic.read(schematic)
    top = netlist.subcircuits.get(TOP)
    if top is None:
        raise LayoutError(f"{schematic} has no subcircuit {TOP}")
    if [port.lower() for port in top.ports] != [port.lower() for port in PORTS]:
        raise LayoutError(f"{TOP}'s ports are {' '.join(top.ports)}, not {' '.join(PORTS)}")
    devices = netlist.flatten(TOP)

    layout = kit.new_layout()
    cell_cache = {}
    members, owner = slices_of(devices)

    # spines: nets shared by slices, RSTN first so that its pin can run west
    seen = defaultdict(set)
    for name, group in members.items():
        for device in group:
            for net in (device.drain, device.gate, device.source):
                seen[net].add(name)
    spine_nets = sorted((net for net, where in seen.items() if len(where) > 1 and net not in ("VDD", "VSS")),
                        key=lambda net: (net != "RSTN", net))

    # The clock buffer and the reset inverter reach their spines on taps of their own, so the
    # flop beside them is tapped like the other ten.
    clock = {device.drain for device in devices if owner[device.path[0]] == "clock"} & set(spine_nets)
    shared = {net for device in devices if owner[device.path[0]] in SHARED
              for net in (device.drain, device.gate, device.source)} & set(spine_nets)
    for group in members.values():
        for index, device in enumerate(group):
            if owner[device.path[0]] in SHARED:
                group[index] = replace(device, **{terminal: getattr(device, terminal) + DRIVER_TAP
                                                  for terminal in ("drain", "gate", "source")
                                                  if getattr(device, terminal) in shared})
    slices = {name: Slice(name, layout, group, limits.get(name, FINGER_LIMITS[0])) for name, group in members.items()}
    for piece in slices.values():
        piece.place(0.0, cell_cache)

    # Spines whose terminals all lie well inside the slices (the sign spine) run north just west
    # of their first terminal, so their tracks stay short. The others run in the west region,
    # where the clock spine lies between the two supply straps, which shield it.
    first = {net: min(x for piece in slices.values() for x in piece.pin_xs(net)) for net in spine_nets}
    inner = {net: x - INNER_SPINE_GAP for net, x in first.items() if x > INNER_SPINE_MIN and net != "RSTN"}
    columns = [net for net in spine_nets if net not in clock and net not in inner] + ["VSS"] + sorted(clock) + ["VDD"]
    position = {net: 1.0 + index * SPINE_PITCH for index, net in enumerate(columns)}
    west_straps = {net: position.pop(net) for net in ("VSS", "VDD")}
    x_devices = west_straps["VDD"] + STRAP_W / 2 + 1.5
    spines = position | {net: x + x_devices for net, x in inner.items()}
    spines |= {net + DRIVER_TAP: spines[net] for net in shared}
    for piece in slices.values():
        piece.shift(x_devices)

    x_end = max(piece.end for piece in slices.values())
    east_straps = {"VSS": x_end + 1.5}
    east_straps["VDD"] = east_straps["VSS"] + STRAP_W + 1.0
    x_exit = east_straps["VDD"] + STRAP_W / 2 + 1.0
    x_stb, x_rst = x_exit + 1.2, x_exit + 2.4
    width = x_rst + 1.0

    west_ports = {"CLK", "RSTN", "SGN", "RSTI", "STBI"} | {f"D{bit}" for bit in BITS}
    for piece in slices.values():
        piece.route(spines, {net: (x_exit, row) for net, row in OUTPUTS.items()}, west_ports - set(spines))
        piece.plan()
    tall = {name: piece.height for name, piece in slices.items()
            if piece.height > qdac_array.DRIVER_SLICE_PITCH - SLICE_GAP}
    if tall:
        return None, tall
    for piece in slices.values():
        piece.draw(width)

    # the core in the array's frame: east edge one gap west of the westmost strap
    west_strap = min(qdac_array.strap_x(name)[0] for name in qdac_array.WEST_STRAPS)
    x_origin = west_strap - EAST_GAP - width

    # slices from south to north
    origin = floorplan()
    cell = layout.create_cell(TOP)
    for name, y in origin.items():
        cell.insert(db.CellInstArray(slices[name].cell.cell_index(), db.Trans(kit.um(x_origin), kit.um(y))))
    south = min(origin.values())
    north = max(y + slices[name].height for name, y in origin.items())

    def shape(layer, item, purpose="drawing"):
        cell.shapes(kit.layer(layout, layer, purpose)).insert(item)

    def pin(layer, item, name):
        shape(layer, item)
        shape(layer, item, "pin")
        shape(layer, db.Text(name, db.Trans(item.center())), "text")

    def stack(x, y, low, high, pad=(0.62, 0.24)):
        """Vias from Metal`low` up to Metal`high` at (x, y), with pads on the metals between."""
        for level in range(low, high):
            shape(["Via1", "Via2", "Via3", "Via4"][level - 1], centred(x, y, VIA))
        for level in range(low + 1, high):
            shape(f"Metal{level}", centred(x, y, *pad))

    # spines: taps on the tracks of every slice that uses them
    for net, x in spines.items():
        taps = []
        for name, piece in slices.items():
            if net in piece.nets:
                y_tap = origin[name] + piece.external_y(piece.nets[net])
                stack(x_origin + x, y_tap, 2, 4)
                taps.append(y_tap)
        low, high = min(taps) - 0.3, max(taps) + 0.3
        if net == "RSTN":
            y_pin = snap((low + high) / 2)
            shape("Metal4", box(x_origin + x - SPINE_W / 2, low, x_origin + x + SPINE_W / 2, high))
            pin("Metal4", box(x_origin, y_pin - 0.2, x_origin + x, y_pin + 0.2), net)
        else:
            shape("Metal4", box(x_origin + x - SPINE_W / 2, low, x_origin + x + SPINE_W / 2, high))

    # supply straps over every slice's rails
    for net, x in list(west_straps.items()) + list(east_straps.items()):
        for name, piece in slices.items():
            rail = (0, RAIL_H) if net == "VSS" else piece.vdd_rail
            y_rail = origin[name] + sum(rail) / 2
            for level in (1, 2, 3):
                for dx in (-0.25, 0.25):
                    shape(f"Via{level}", centred(x_origin + x + dx, y_rail, VIA))
            for level in (2, 3):
                shape(f"Metal{level}", centred(x_origin + x, y_rail, 0.9, 0.5))
        shape("Metal4", box(x_origin + x - STRAP_W / 2, south, x_origin + x + STRAP_W / 2, north))
    for net in ("VSS", "VDD"):
        x = west_straps[net]
        pin("Metal4", box(x_origin + x - STRAP_W / 2, north - 2.0, x_origin + x + STRAP_W / 2, north), net)

    # west ports on their tracks
    for name, piece in slices.items():
        for net in piece.nets.values():
            if net.west and net.name not in spines:
                y_port = origin[name] + piece.external_y(net)
                pin("Metal2", box(x_origin, y_port - TRACK_W / 2, x_origin + 0.6, y_port + TRACK_W / 2), net.name)

    # gate lines east to their straps, RST and STB north
    for name, piece in slices.items():
        for net in piece.nets.values():
            if net.exit is None:
                continue
            y_run = origin[name] + piece.external_y(net)
            x_start = x_origin + net.exit
            stack(x_start, y_run, 2, 4)
            if net.name in ("RST", "STB"):
                x_turn = x_origin + (x_rst if net.name == "RST" else x_stb)
                shape("Metal4", box(x_start - 0.3, y_run - RUN_W / 2, x_turn + RUN_W / 2, y_run + RUN_W / 2))
                shape("Metal4", box(x_turn - RUN_W / 2, y_run - RUN_W / 2, x_turn + RUN_W / 2, north))
                pin("Metal4", box(x_turn - RUN_W / 2, north - 1.0, x_turn + RUN_W / 2, north), net.name)
                continue
            left, right = qdac_array.strap_x(net.name)
            bottom, top = qdac_array.strap_span(net.name)
            if not bottom + 0.3 <= y_run <= top - 0.3:
                raise LayoutError(f"{net.name} leaves its slice at y = {y_run:.2f} um, outside its strap "
                                  f"({bottom:.2f} to {top:.2f} um)")
            centre = (left + right) / 2
            shape("Metal4", box(x_start - 0.3, y_run - RUN_W / 2, centre + 0.16, y_run + RUN_W / 2))
            shape("Via3", centred(centre, y_run, VIA))
            pin("Metal3", box(left, y_run - 0.3, right, y_run + 0.3), net.name)

    split = [f"{entry} ({piece.max_finger * 1e6:g} um)" for piece in slices.values() for entry in piece.split]
    if split:
        print("qdac_driver: fingers over each slice's widest split, ng from the schematic's to the drawn: "
              + ", ".join(split), file=sys.stderr)
    return layout, {}


if __name__ == "__main__":
    draw(sys.argv[2] if len(sys.argv) > 2 else SCHEMATIC).write(sys.argv[1] if len(sys.argv) > 1 else "qdac_driver.gds")
