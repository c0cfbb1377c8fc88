"""Draws the spirx core on SG13G2 and writes build/gds/spirx_core.gds."""

import hashlib
import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk

KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path.append(str(KLAYOUT_TECH / "python"))
sys.path.append(str(KLAYOUT_TECH / "python/pycell4klayout-api/source/python"))

# The PCell library writes preprocessed modules under one fixed name in the temporary folder,
# so drawings that run side by side take a temporary folder each.
tempfile.tempdir = tempfile.mkdtemp(prefix="spirx_pcells_")

import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCell library

OUT = Path("build/gds")

# LAYERS
ACTIV = 1
GATPOLY = 5
CONT = 6
NSD = 7
PSD = 14
NWELL = 31
MIM = 36
VMIM = 129
EXTBLOCK = 111
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126, 7: 134}  # 6 TopMetal1, 7 TopMetal2
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125, 6: 133}  # VIA[n] joins METAL[n] and METAL[n + 1]

# size, space, enclosure below, enclosure above
VIA_RULES = {
    1: (0.19, 0.22, 0.05, 0.05),
    2: (0.19, 0.22, 0.05, 0.05),
    3: (0.19, 0.22, 0.05, 0.05),
    4: (0.19, 0.22, 0.05, 0.05),
    5: (0.42, 0.42, 0.10, 0.42),
    6: (0.90, 1.06, 0.50, 0.50),
}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# KIT DEVICES
_devices = {}


def kit_device(name, **params):
    """One of the kit's PCells, written alone to GDS and read back flat, without its pins and texts."""
    params = {key: str(value) for key, value in params.items()}
    key = name + "".join(f"_{k}{v}" for k, v in sorted(params.items()))
    if key in _devices:
        return _devices[key]

    layout = kdb.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("top")
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans()))
    top.flatten(True)
    path = OUT / "pcells" / (hashlib.sha1(key.encode()).hexdigest()[:12] + ".gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))

    cell = gdstk.Cell(f"{name}_{len(_devices)}")
    for polygon in gdstk.read_gds(str(path)).top_level()[0].polygons:
        if polygon.datatype != 2:
            cell.add(polygon)
    _devices[key] = cell
    return cell


# SHAPES
def box(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=datatype))


def via_array(cell, level, x0, y0, x1, y1):
    """Vias of one level filling a rectangle, with both metals drawn over it.

    Fields of Via1 to Via4 larger than three by three are spaced at 0.29 um (V1.b1 to V4.b1).
    """
    size, space, below, above = VIA_RULES[level]
    margin = max(below, above)
    box(cell, METAL[level], x0, y0, x1, y1)
    box(cell, METAL[level + 1], x0, y0, x1, y1)

    def count(length, space):
        return int((length - 2 * margin + space + 1e-9) // (size + space))

    columns, rows = count(x1 - x0, space), count(y1 - y0, space)
    if level <= 4 and columns > 3 and rows > 3:
        space = 0.29
        columns, rows = count(x1 - x0, space), count(y1 - y0, space)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a via{level} in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    start_x = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    start_y = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = snap(start_x + column * (size + space))
            y = snap(start_y + row * (size + space))
            box(cell, VIA[level], x, y, x + size, y + size)


def via_stack(cell, lower, upper, x0, y0, x1, y1):
    """Vias from metal `lower` up to metal `upper` over one rectangle."""
    for level in range(lower, upper):
        via_array(cell, level, x0, y0, x1, y1)


def pin(cell, level, name, x0, y0, x1, y1):
    """A labelled port on metal `level`."""
    box(cell, METAL[level], x0, y0, x1, y1)
    box(cell, METAL[level], x0, y0, x1, y1, datatype=2)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=METAL[level], texttype=2))


def place(cell, device, x, y):
    cell.add(gdstk.Reference(device, (snap(x), snap(y))))


def add_ports(cell, ports, labels):
    if labels:
        for net, rectangles in ports.items():
            for level, x0, y0, x1, y1 in rectangles:
                pin(cell, level, net, x0, y0, x1, y1)
    return cell, ports


def ptap(cell, x0, y0, x1, y1):
    """A substrate tie with Metal1 over its whole Activ."""
    device = kit_device("ptap1", w=f"{snap(x1 - x0)}u", l=f"{snap(y1 - y0)}u")
    cell.add(gdstk.Reference(device, (snap(x0), snap(y0))))
    box(cell, METAL[1], x0, y0, x1, y1)


# TRANSISTORS
_mos_count = [0]


class Mos:
    """A kit nmos or pmos with its gate fingers joined by a poly bar above (or below) the channel.

    strips: x0, x1 of each source/drain Metal1 strip, left to right, widened to 0.30 um so that
    a Via1 fits; the PCell alternates source and drain starting with the source.
    gate: the Metal1 bar over the poly contacts.
    """

    def __init__(self, kind, w, l, ng, gate="top"):
        self.finger = w / ng
        self.pitch = l + 0.38
        _mos_count[0] += 1
        self.cell = gdstk.Cell(f"mos_{_mos_count[0]}")
        self.cell.add(gdstk.Reference(kit_device(kind, w=f"{w}u", l=f"{l}u", ng=ng)))

        self.strips = []
        for index in range(ng + 1):
            x0 = index * self.pitch
            box(self.cell, METAL[1], x0, 0, x0 + 0.30, self.finger)
            self.strips.append((snap(x0), snap(x0 + 0.30)))

        if gate == "top":
            y0 = self.finger + 0.18
            poly = (y0, y0 + 0.30)
            metal = (y0 + 0.02, y0 + 0.28)
        else:
            y1 = -0.18
            poly = (y1 - 0.30, y1)
            metal = (y1 - 0.28, y1 - 0.02)
        first = 0.34 + l / 2
        last = 0.34 + (ng - 1) * self.pitch + l / 2
        box(self.cell, GATPOLY, first - 0.15, poly[0], last + 0.15, poly[1])
        for index in range(ng):
            center = 0.34 + index * self.pitch + l / 2
            box(self.cell, CONT, center - 0.08, poly[0] + 0.07, center + 0.08, poly[0] + 0.23)
        box(self.cell, METAL[1], first - 0.13, metal[0], last + 0.13, metal[1])
        self.gate = (snap(first - 0.13), snap(metal[0]), snap(last + 0.13), snap(metal[1]))
        self.width = snap(ng * self.pitch + 0.30)


FINGER = 2.5
CEX_FINGERS = 36  # xcex
CEX_LENGTH = 0.3
CT_SIDE = 39.0  # xct
RD_LENGTH = 4.5  # xrd, 4 um wide
DRAIN_BUS = 1.6  # shared by the two rows of a pair
SOURCE_BUS = 2.0  # wide enough for one TopVia1 row
REPLICA_BUS = 0.8
BAR_DROP = 0.3  # gate bar pushed off the channel, away from the drain strip ends
UP_GAP = 3.2  # finger top to the bus its drain strips rise into
DOWN_GAP = snap(0.7 + BAR_DROP)  # finger bottom to the bus its source strips fall into
GATE_PAD = (-1.0, -0.6)  # Via1 landing left of the row for the gate collector


# PLACEMENT
class Place:
    """Maps a row's own coordinates into the block, mirrored about y when flip is set."""

    def __init__(self, cell, x, y, flip=False):
        self.cell, self.x, self.y, self.flip = cell, x, y, flip

    def rect(self, x0, y0, x1, y1):
        if self.flip:
            y0, y1 = -y1, -y0
        return self.x + x0, self.y + y0, self.x + x1, self.y + y1

    def box(self, layer, *rect):
        box(self.cell, layer, *self.rect(*rect))

    def vias(self, level, *rect):
        via_array(self.cell, level, *self.rect(*rect))

    def device(self, device):
        self.cell.add(gdstk.Reference(device, (self.x, self.y), x_reflection=self.flip))


# FINGER ROW
def stage_row(place, l, fingers, roles, dummies=True, gate_pad=True, gate_reach=None):
    """One row of 2.5 um nmos fingers with its gate bar below the channel.

    roles gives each source/drain strip "up" (Metal1 rising into the bus above) or "down"
    (Metal2 falling over the gate bar into the bus below). With dummies, the end fingers are
    cut off the gate bar and tied through a poly contact above the channel to their outer strip.
    """
    total = fingers + (2 if dummies else 0)
    pitch = l + 0.38
    place.device(kit_device("nmos", w=f"{snap(total * FINGER)}u", l=f"{l}u", ng=total))

    def center(index):
        return 0.34 + index * pitch + l / 2

    # STRIPS
    for index, role in enumerate(roles):
        x0 = index * pitch
        if role == "up":
            # Drain strips keep the PCell's 0.16 um Metal1, which sits further from the poly.
            place.box(METAL[1], x0 + 0.07, FINGER, x0 + 0.23, UP_GAP + 0.05)
            continue
        place.box(METAL[1], x0, 0, x0 + 0.30, FINGER)
        if role == "down":
            place.vias(1, x0, 0.05, x0 + 0.30, FINGER - 0.05)
            place.box(METAL[2], x0, -DOWN_GAP - 0.05, x0 + 0.30, FINGER - 0.05)

    # GATE BAR
    first = 1 if dummies else 0
    last = total - 2 if dummies else total - 1
    drop = BAR_DROP
    place.box(GATPOLY, center(first) - 0.15, -0.48 - drop, center(last) + 0.15, -0.18 - drop)
    for index in range(first, last + 1):
        place.box(GATPOLY, center(index) - l / 2, -0.18 - drop, center(index) + l / 2, -0.18)
        place.box(CONT, center(index) - 0.08, -0.41 - drop, center(index) + 0.08, -0.25 - drop)
    left = GATE_PAD[0] if gate_pad else center(first) - 0.13
    right = gate_reach if gate_reach is not None else center(last) + 0.13
    place.box(METAL[1], left, -0.46 - drop, right, -0.20 - drop)
    if gate_pad:
        place.vias(1, GATE_PAD[0], -0.54 - drop, GATE_PAD[1], -0.12 - drop)

    # DUMMY TIES
    if dummies:
        for index, strip, inner in ((0, 0, 1), (total - 1, total, total - 1)):
            c = center(index)
            x0 = strip * pitch
            reach = [x0, x0 + 0.30, c - 0.13, c + 0.13]
            if roles[inner] == "up":
                reach += [inner * pitch + 0.07, inner * pitch + 0.23]  # closes the notch to a drain strip on the same net
            place.box(GATPOLY, c - 0.15, FINGER + 0.18, c + 0.15, FINGER + 0.48)
            place.box(CONT, c - 0.08, FINGER + 0.25, c + 0.08, FINGER + 0.41)
            place.box(METAL[1], min(reach), FINGER + 0.20, max(reach), FINGER + 0.46)
            place.box(METAL[1], x0, FINGER, x0 + 0.30, FINGER + 0.46)

    return row_width(l, fingers, dummies)


def row_width(l, fingers, dummies=True):
    return snap((fingers + (2 if dummies else 0)) * (l + 0.38) + 0.30)


def alternate(strips, odd, even, dummies=True):
    """Strip roles for a row whose main fingers alternate source and drain."""
    roles = [odd if index % 2 else even for index in range(strips)]
    if dummies:
        roles[0] = roles[1]
        roles[-1] = roles[-2]
    return roles


# RESISTOR
def rotated_rect(x, y, rect):
    """A rectangle of a device placed at (x, y) with a quarter turn anticlockwise."""
    x0, y0, x1, y1 = rect
    return x - y1, y + x0, x - y0, y + x1


# BLOCK
def draw_stage(labels=False):
    cell = gdstk.Cell("stage")
    ports = {}

    m1_fingers = 44
    m1_rows = 4
    replica_fingers = 31
    cex_fingers = CEX_FINGERS

    m1_width = row_width(0.13, m1_fingers)
    replica_width = row_width(0.13, replica_fingers)
    cex_width = row_width(CEX_LENGTH, cex_fingers, dummies=False)
    array_width = max(m1_width, cex_width)

    # OUTLINE
    cin_side = 73.0
    cin_origin = (2.6, 2.6)
    height = snap(cin_origin[1] + cin_side + 0.6 + 2.3)

    x0 = snap(cin_origin[0] + cin_side + 0.6 + 2.3 + 3.6)  # left ring outside the Cin plate
    ring_left = (x0 - 3.6, x0 - 3.0)
    ring_right = (x0 + array_width + 0.9, x0 + array_width + 1.5)
    collector = (x0 + array_width + 2.3, x0 + array_width + 5.3)
    gate_column = (x0 - 2.4, x0 - 0.6)
    plate = (x0 + 1.2, x0 + m1_width - 0.3)

    # ROW HEIGHTS
    top_ring = height - 2.0
    cex_y = snap(top_ring - 0.6 - 3.0)
    row_y = []
    y = cex_y - (DOWN_GAP + SOURCE_BUS + DOWN_GAP)
    for _ in range(m1_rows // 2):
        upper = y
        lower = snap(upper - (2 * UP_GAP + DRAIN_BUS))
        row_y = [lower, upper] + row_y
        y = snap(lower - (DOWN_GAP + SOURCE_BUS + DOWN_GAP))
    replica_y = snap(row_y[0] - (UP_GAP + REPLICA_BUS + 0.25 + SOURCE_BUS + DOWN_GAP + 0.05))
    bottom_ring = (replica_y - DOWN_GAP - 0.05 - 1.9, replica_y - DOWN_GAP - 0.05)

    # M1 ROWS
    source_buses = {}
    drain_buses = []
    roles = alternate(m1_fingers + 3, "down", "up")
    for index, y in enumerate(row_y):
        flip = index % 2 == 1
        stage_row(Place(cell, x0, y, flip), 0.13, m1_fingers, roles)
        if flip:
            source_buses[snap(y + DOWN_GAP)] = m1_width
        else:
            source_buses[snap(y - DOWN_GAP - SOURCE_BUS)] = m1_width
            drain_buses.append((y + UP_GAP, y + UP_GAP + DRAIN_BUS))

    # CEX ROW
    stage_row(Place(cell, x0, cex_y), CEX_LENGTH, cex_fingers, ["down"] * (cex_fingers + 1), dummies=False)
    source_buses[snap(cex_y - DOWN_GAP - SOURCE_BUS)] = array_width
    source_buses = [(y0, snap(y0 + SOURCE_BUS), width) for y0, width in sorted(source_buses.items())]

    # REPLICA ROW
    replica_roles = alternate(replica_fingers + 3, "down", "up")
    jog = (x0 + replica_width + 0.22, x0 + replica_width + 0.52)
    stage_row(Place(cell, x0, replica_y), 0.13, replica_fingers, replica_roles, gate_pad=False,
               gate_reach=jog[1] - x0)
    replica_bus = (replica_y + UP_GAP, replica_y + UP_GAP + REPLICA_BUS)
    box(cell, METAL[1], x0 + 0.9, replica_bus[0], jog[1], replica_bus[1])
    box(cell, METAL[1], jog[0], replica_y - 0.46 - BAR_DROP, jog[1], replica_bus[1])
    replica_pad = (jog[1] + 0.3, jog[1] + 1.3)
    box(cell, METAL[1], jog[1], replica_bus[0], replica_pad[1], replica_bus[1])
    via_stack(cell, 1, 3, replica_pad[0], replica_bus[0], replica_pad[1], replica_bus[1])
    box(cell, METAL[3], replica_pad[0], 0, replica_pad[1], replica_bus[1])
    ports["replica"] = [(3, replica_pad[0], 0, replica_pad[1], 1.0)]

    # SUBSTRATE TIES
    vss_bus = (replica_y - DOWN_GAP - SOURCE_BUS, replica_y - DOWN_GAP)
    box(cell, METAL[2], x0, vss_bus[0], x0 + replica_width, vss_bus[1])
    via_array(cell, 1, x0, bottom_ring[0] + 0.1, x0 + replica_width, vss_bus[1])
    ptap(cell, ring_left[0], bottom_ring[0], ring_right[1], bottom_ring[1])
    ptap(cell, ring_left[0], top_ring - 0.6, ring_right[1], top_ring)
    ptap(cell, ring_left[0], bottom_ring[1], ring_left[1], top_ring - 0.6)
    ptap(cell, ring_right[0], bottom_ring[1], ring_right[1], top_ring - 0.6)
    for y0, y1, _ in source_buses:
        ptap(cell, ring_left[1], y0 + 0.05, ring_right[0], y1 - 0.05)
    vss_strap = (x0 + 6.0, x0 + 8.0)
    box(cell, METAL[2], vss_strap[0], 0, vss_strap[1], bottom_ring[1])
    ports["vss"] = [(2, vss_strap[0], 0, vss_strap[1], 1.0)]

    # SOURCE PLATE
    for y0, y1, width in source_buses:
        box(cell, METAL[2], x0, y0, x0 + width, y1)
        via_stack(cell, 2, 6, plate[0], y0, plate[1], y1)
    box(cell, METAL[6], plate[0], source_buses[0][0], plate[1], height)
    ports["source"] = [(6, plate[0], height - 1.0, plate[1], height)]

    # GATE COLLECTOR
    gate_low = min(y - 0.54 - BAR_DROP if index % 2 == 0 else y + 0.12 + BAR_DROP for index, y in enumerate(row_y))
    gate_high = cex_y - 0.12 - BAR_DROP
    via_array(cell, 2, gate_column[0], gate_low, gate_column[1], gate_high)
    gate_tap = snap((row_y[1] + row_y[2]) / 2)
    gate_tap = (snap(gate_tap - 1.5), snap(gate_tap + 1.5))
    via_stack(cell, 3, 6, gate_column[0], gate_tap[0], gate_column[1], gate_tap[1])
    gate_run = (x0 - 2.0, x0 - 1.0)
    box(cell, METAL[2], gate_run[0], 0, gate_run[1], gate_low + 0.5)
    ports["gate"] = [(2, gate_run[0], 0, gate_run[1], 1.0)]

    # INPUT CAPACITOR
    cell.add(gdstk.Reference(kit_device("cmim", w=f"{cin_side}u", l=f"{cin_side}u"), cin_origin))
    cin_plate = cin_side - 0.47
    box(cell, METAL[6], cin_origin[0] + cin_plate - 3.0, gate_tap[0], gate_column[1], gate_tap[1])
    rfin_port = (snap(cin_origin[1] + cin_side / 2 - 4.0), snap(cin_origin[1] + cin_side / 2 + 4.0))
    box(cell, METAL[5], 0, rfin_port[0], cin_origin[0], rfin_port[1])
    ports["rfin"] = [(5, 0, rfin_port[0], 1.0, rfin_port[1])]

    # DRAIN COLLECTOR
    drain_low = drain_buses[0][0]
    drain_high = drain_buses[-1][1]
    for y0, y1 in drain_buses:
        via_array(cell, 1, x0 + 0.9, y0, x0 + m1_width, y1)
        via_array(cell, 2, x0 + 0.9, y0, collector[0], y1)
    via_array(cell, 2, collector[0], drain_low, collector[1], drain_high)
    via_stack(cell, 3, 6, collector[0], drain_low, collector[1], drain_high)

    # TANK
    ct_side = CT_SIDE
    rd_x = collector[1] + 2.4 + RD_LENGTH  # body runs along x from rd_x - RD_LENGTH to rd_x
    rd_y = snap((drain_low + drain_high) / 2 - 2.0)
    cell.add(gdstk.Reference(kit_device("rppd", w="4u", l=f"{RD_LENGTH}u", b=0), (rd_x, rd_y), rotation=math.pi / 2))
    drain_head = rotated_rect(rd_x, rd_y, (0.02, RD_LENGTH + 0.13, 3.98, RD_LENGTH + 0.43))
    vdd_head = rotated_rect(rd_x, rd_y, (0.02, -0.43, 3.98, -0.13))
    via_array(cell, 1, *drain_head)
    box(cell, METAL[2], collector[0], drain_head[1], drain_head[2], drain_head[3])
    via_array(cell, 1, *vdd_head)
    vdd_pad = (vdd_head[0], vdd_head[1], vdd_head[0] + 1.6, vdd_head[3])
    box(cell, METAL[2], *vdd_pad)
    via_stack(cell, 2, 5, *vdd_pad)

    ct_origin = (snap(vdd_pad[2] + 2.6), snap(height - 3.1 - ct_side))
    cell.add(gdstk.Reference(kit_device("cmim", w=f"{ct_side}u", l=f"{ct_side}u"), ct_origin))
    box(cell, METAL[5], vdd_pad[0], vdd_pad[1], ct_origin[0], vdd_pad[3])
    box(cell, METAL[6], collector[0], drain_low, ct_origin[0] + 3.0, drain_high)
    drain_stub = (ct_origin[0] + ct_side / 2 - 5.0, ct_origin[0] + ct_side / 2 + 5.0)
    box(cell, METAL[6], drain_stub[0], ct_origin[1] + ct_side - 3.0, drain_stub[1], height)
    ports["drain"] = [(6, drain_stub[0], height - 1.0, drain_stub[1], height)]

    width = snap(ct_origin[0] + ct_side + 0.6 + 2.0)
    vdd_span = (snap(ct_origin[1] + ct_side / 2 - 5.0), snap(ct_origin[1] + ct_side / 2 + 5.0))
    box(cell, METAL[5], ct_origin[0] + ct_side, vdd_span[0], width, vdd_span[1])
    ports["vdd"] = [(5, width - 1.0, vdd_span[0], width, vdd_span[1])]

    ports = {net: [(level, *(snap(value) for value in rect)) for level, *rect in rects] for net, rects in ports.items()}
    if labels:
        for net, rects in ports.items():
            for level, *rect in rects:
                pin(cell, level, net, *rect)
    return cell, ports


# PMOS ROW
PMOS_FINGER = 2.0
PMOS_LENGTH = 0.3
PMOS_GROUPS = [("pbias", 2), ("nbias", 2), ("replica", 14), ("bufdrain", 200)]  # xmpref, xmpmir, xmmir, xmp
PMOS_DUMMIES = 2

# NMOS ROW
NMOS_FINGER = 5.0
NMOS_LENGTH = 1.0
ISLAND_GAP = 0.4
# xmnmir and xmndeg share neither source nor drain, so every four fingers take a diffusion of their own,
# between two dummies. Each group of five islands holds one xmnmir island in its middle, so the centroids
# agree and every finger of either device sits at the same place in an island of the same length.
NMOS_ISLANDS = [("degen", 4), ("degen", 4), ("mirror", 4), ("degen", 4), ("degen", 4)] * 5 + [("sense", 2)]
ISLAND_NETS = {"degen": ("degen", "pbias"), "mirror": ("vss", "nbias"), "sense": ("vss", "sense")}  # source, drain


# FINGER ROW
def bias_row(cell, kind, finger, length, strip_nets, dummy, x, y, gate_side="top", bar_width=0.26):
    """One kit MOS with one poly bar per run of active fingers and a shorted pad on each dummy.

    strip_nets names the net of every source/drain strip, left to right. A dummy finger gets its
    gate contacted on the side away from the bar and joined on Metal1 to its two strips, which
    must carry one net. The Metal1 of the bar may be widened away from the channel. Returns the
    strips (x0, x1) and the gate bar's Metal1 extent.
    """
    count = len(dummy)
    pitch = length + 0.38
    device = kit_device(kind, w=f"{snap(finger * count)}u", l=f"{length}u", ng=count)
    cell.add(gdstk.Reference(device, (x, y)))

    strips = []
    for index in range(count + 1):
        x0 = x + index * pitch
        box(cell, METAL[1], x0, y, x0 + 0.30, y + finger)
        strips.append((snap(x0), snap(x0 + 0.30)))

    if gate_side == "top":
        bar = (y + finger + 0.18, y + finger + 0.48)
        pad = (y - 0.48, y - 0.18)
        joint = (y - 0.46, y)
    else:
        bar = (y - 0.48, y - 0.18)
        pad = (y + finger + 0.18, y + finger + 0.48)
        joint = (y + finger, y + finger + 0.46)

    def center(index):
        return x + 0.34 + index * pitch + length / 2

    # GATE BARS
    if gate_side == "top":
        metal = (bar[0] + 0.02, bar[0] + 0.02 + bar_width)
    else:
        metal = (bar[1] - 0.02 - bar_width, bar[1] - 0.02)
    extent = None
    index = 0
    while index < count:
        if dummy[index]:
            index += 1
            continue
        first = index
        while index < count and not dummy[index]:
            index += 1
        last = index - 1
        box(cell, GATPOLY, center(first) - 0.15, bar[0], center(last) + 0.15, bar[1])
        for finger_index in range(first, last + 1):
            middle = center(finger_index)
            box(cell, CONT, middle - 0.08, bar[0] + 0.07, middle + 0.08, bar[0] + 0.23)
        box(cell, METAL[1], center(first) - 0.13, metal[0], center(last) + 0.13, metal[1])
        left, right = snap(center(first) - 0.13), snap(center(last) + 0.13)
        extent = (left, right) if extent is None else (min(extent[0], left), max(extent[1], right))

    # DUMMY PADS
    for index in range(count):
        if not dummy[index]:
            continue
        if strip_nets[index] != strip_nets[index + 1]:
            raise ValueError(f"dummy finger {index} joins {strip_nets[index]} and {strip_nets[index + 1]}")
        middle = center(index)
        box(cell, GATPOLY, middle - length / 2, pad[0], middle + length / 2, pad[1])
        box(cell, CONT, middle - 0.08, pad[0] + 0.07, middle + 0.08, pad[0] + 0.23)
        box(cell, METAL[1], strips[index][0], joint[0], strips[index + 1][1], joint[1])

    return strips, (extent[0], snap(metal[0]), extent[1], snap(metal[1]))


def strip_vias(cell, strips, nets, net, y0, y1):
    """Via1 from the strips of one net up to Metal2 between y0 and y1."""
    for (x0, x1), name in zip(strips, nets):
        if name == net:
            via_array(cell, 1, x0, y0, x1, y1)


def nmos_island(kind, fingers):
    """Strip nets and dummy flags of one island of the nMOS row, with a dummy at each end."""
    source, drain = ISLAND_NETS[kind]
    nets = [source] + [drain if index % 2 == 0 else source for index in range(1, fingers + 2)] + [source]
    dummy = [True] + [False] * fingers + [True]
    return nets, dummy


# BLOCK
def draw_bias(labels=False):
    cell = gdstk.Cell("bias")
    ports = {}

    # VERTICAL PLAN
    rail_top = 3.4
    pmos_y = 3.8
    nmos_y = 14.0
    tap_y = 20.2
    band_y = 23.0

    # PMOS ROW
    pmos_x = 2.0
    pmos_nets = ["vdd"] * (PMOS_DUMMIES + 1)
    pmos_dummy = [True] * PMOS_DUMMIES
    for net, fingers in PMOS_GROUPS:
        for _ in range(fingers // 2):
            pmos_nets += [net, "vdd"]
            pmos_dummy += [False, False]
    pmos_nets += ["vdd"] * PMOS_DUMMIES
    pmos_dummy += [True] * PMOS_DUMMIES
    pmos_strips, pmos_bar = bias_row(
        cell, "pmos", PMOS_FINGER, PMOS_LENGTH, pmos_nets, pmos_dummy, pmos_x, pmos_y, "top", bar_width=1.0)
    pmos_end = pmos_strips[-1][1]
    track = (pmos_y + 0.3, pmos_y + PMOS_FINGER - 0.3)

    for (x0, x1), net in zip(pmos_strips, pmos_nets):
        if net == "vdd":
            box(cell, METAL[1], x0, rail_top - 0.5, x1, pmos_y)
        elif net == "pbias":
            box(cell, METAL[1], x0, pmos_y + PMOS_FINGER, x1, pmos_bar[1] + 0.1)

    def group_strips(net):
        return [strip for strip, name in zip(pmos_strips, pmos_nets) if name == net]

    pbias_strip = group_strips("pbias")[0]
    nbias_strip = group_strips("nbias")[0]
    via_stack(cell, 1, 3, pbias_strip[0], track[0], pbias_strip[1], track[1])
    via_stack(cell, 1, 3, nbias_strip[0], track[0], nbias_strip[1], track[1])
    replica_strips = group_strips("replica")
    drain_strips = group_strips("bufdrain")
    strip_vias(cell, pmos_strips, pmos_nets, "replica", *track)
    strip_vias(cell, pmos_strips, pmos_nets, "bufdrain", *track)
    via_array(cell, 2, replica_strips[0][0], track[0], replica_strips[-1][1], track[1])
    via_array(cell, 2, drain_strips[0][0], track[0], drain_strips[-1][1], track[1])

    # WELL TIE
    well_tie = kit_device("ntap1", w=f"{snap(pmos_end - pmos_x)}u", l="1u")
    cell.add(gdstk.Reference(well_tie, (pmos_x, 1.2)))
    box(cell, NWELL, pmos_x - 0.31, 0.96, pmos_end + 0.31, pmos_y + PMOS_FINGER + 0.31)

    # NMOS ROW
    x = 2.0
    nmos_strips, nmos_nets = [], []
    bars = []
    for kind, fingers in NMOS_ISLANDS:
        nets, dummy = nmos_island(kind, fingers)
        if kind == "sense":
            x += 1.4  # the start-up sense device stands apart from the matched pair
        strips, bar = bias_row(
            cell, "nmos", NMOS_FINGER, NMOS_LENGTH, nets, dummy, x, nmos_y, "bottom")
        nmos_strips += strips
        nmos_nets += nets
        bars.append(bar)
        x = strips[-1][1] + ISLAND_GAP
    nmos_start, nmos_end = nmos_strips[0][0], nmos_strips[-1][1]
    nmos_bar = (bars[0][1], bars[0][3])
    box(cell, METAL[1], bars[0][0], nmos_bar[0], bars[-1][2], nmos_bar[1])

    degen_track = (nmos_y + 0.3, nmos_y + 1.3)
    sense_pad = (nmos_y + 1.9, nmos_y + 3.1)
    pbias_track = (nmos_y + 3.7, nmos_y + 4.7)
    for (x0, x1), net in zip(nmos_strips, nmos_nets):
        if net == "vss":
            box(cell, METAL[1], x0, nmos_y + NMOS_FINGER, x1, tap_y + 0.1)
        elif net == "nbias":
            box(cell, METAL[1], x0, nmos_bar[1] - 0.05, x1, nmos_y)
    strip_vias(cell, nmos_strips, nmos_nets, "degen", *degen_track)
    strip_vias(cell, nmos_strips, nmos_nets, "pbias", *pbias_track)
    sense_strip = nmos_strips[nmos_nets.index("sense")]
    via_stack(cell, 1, 3, sense_strip[0], sense_pad[0], sense_strip[1], sense_pad[1])

    # SUBSTRATE TIE
    substrate_tie = kit_device("ptap1", w=f"{snap(nmos_end - nmos_start)}u", l="1u")
    cell.add(gdstk.Reference(substrate_tie, (nmos_start, tap_y)))

    # START-UP
    sense_x = sense_strip[0]
    start_x = sense_x + 1.5
    (start_source, start_drain), start_gate = bias_row(
        cell, "nmos", 1.0, 0.5, ["vss", "pbias"], [False], start_x, band_y, "top")
    box(cell, METAL[1], start_source[0], tap_y + 0.9, start_source[1], band_y + 0.5)
    via_stack(cell, 1, 3, start_drain[0], band_y + 0.1, start_drain[1], band_y + 0.9)
    gate_middle = (start_gate[0] + start_gate[2]) / 2
    box(cell, METAL[1], gate_middle - 0.3, start_gate[1], gate_middle + 0.3, start_gate[3] + 0.8)
    via_stack(cell, 1, 3, gate_middle - 0.3, start_gate[3] + 0.1, gate_middle + 0.3, start_gate[3] + 0.8)

    pull_y = 28.0
    pull_x = sense_x - 10.38
    (pull_source, pull_drain), pull_gate = bias_row(
        cell, "pmos", 0.3, 10.0, ["vdd", "sense"], [False], pull_x, pull_y, "bottom")
    box(cell, METAL[1], pull_gate[0], tap_y + 0.9, pull_gate[2], pull_gate[3])
    pull_tie_y = pull_y + 1.6
    cell.add(gdstk.Reference(kit_device("ntap1", w="4u", l="1u"), (pull_x, pull_tie_y)))
    box(cell, NWELL, pull_x - 0.31, pull_y - 0.31, pull_drain[1] + 0.31, pull_tie_y + 1.24)
    box(cell, METAL[1], pull_source[0], pull_y, pull_source[1], pull_tie_y + 0.1)
    box(cell, METAL[1], pull_drain[0], pull_y, pull_drain[1], pull_y + 1.2)
    via_stack(cell, 1, 3, pull_drain[0], pull_y + 0.4, pull_drain[1], pull_y + 1.2)
    via_stack(cell, 1, 5, pull_x + 0.03, pull_tie_y + 0.03, pull_x + 3.97, pull_tie_y + 0.97)

    # SENSE NODE
    box(cell, METAL[3], sense_strip[0], sense_pad[0], sense_strip[1], pull_y + 1.2)
    box(cell, METAL[3], sense_strip[0], start_gate[3] + 0.1, gate_middle + 0.3, start_gate[3] + 0.8)
    box(cell, METAL[3], start_drain[0], pbias_track[0], start_drain[1], band_y + 0.9)
    via_array(cell, 2, start_drain[0] - 0.05, pbias_track[0], start_drain[1] + 0.05, pbias_track[1])

    # DEGENERATION RESISTOR
    resistor_x = pull_x - 5.0
    cell.add(gdstk.Reference(kit_device("rppd", w="2u", l="8.3u", b=0), (resistor_x, band_y)))
    box(cell, METAL[1], resistor_x + 0.02, tap_y + 0.1, resistor_x + 1.98, band_y - 0.13)
    via_stack(cell, 1, 3, resistor_x + 0.02, band_y + 8.43, resistor_x + 1.98, band_y + 8.73)
    box(cell, METAL[3], resistor_x + 0.02, degen_track[0], resistor_x + 1.98, band_y + 8.73)
    via_array(cell, 2, resistor_x + 0.02, degen_track[0], resistor_x + 1.98, degen_track[1])

    width = snap(start_drain[1] + 3.6)

    # NMOS TRACKS
    degen_end = max(x1 for (x0, x1), net in zip(nmos_strips, nmos_nets) if net == "degen")
    box(cell, METAL[2], nmos_start, degen_track[0], max(degen_end, resistor_x + 1.98), degen_track[1])
    # the pbias track starts clear of the left vss port
    box(cell, METAL[2], pbias_strip[0] - 0.4, pbias_track[0], start_drain[1] + 0.05, pbias_track[1])

    # RAILS
    box(cell, METAL[1], 0, 0, width, rail_top)
    via_stack(cell, 1, 5, 0.3, 0.2, width - 4.0, rail_top - 0.2)
    box(cell, METAL[5], 0, 0, width, rail_top)
    box(cell, METAL[1], 0, tap_y, width, tap_y + 1.0)
    via_array(cell, 1, 0, tap_y, width, tap_y + 1.0)

    # PMOS TO NMOS
    box(cell, METAL[3], pbias_strip[0], track[0], pbias_strip[1], pbias_track[1])
    via_array(cell, 2, pbias_strip[0] - 0.15, pbias_track[0], pbias_strip[1] + 0.15, pbias_track[1])
    nbias_pad = (nbias_strip[0] - 0.15, nmos_bar[0] - 0.8, nbias_strip[1] + 0.15, nmos_bar[1])
    box(cell, METAL[1], *nbias_pad)
    via_stack(cell, 1, 3, nbias_pad[0], nbias_pad[1], nbias_pad[2], nmos_bar[0])
    box(cell, METAL[3], nbias_strip[0], track[0], nbias_strip[1], nmos_bar[0])

    # BUFFER LOAD DRAIN
    bus = (drain_strips[0][0], track[0], width, pmos_y + 7.2)
    box(cell, METAL[3], *bus)
    ports["bufdrain"] = [(3, width - 1.0, bus[1], width, bus[3])]

    # FILTER AND GATE FEED
    column_x = 2.0
    filter_y = band_y + 4.0
    gate_y = filter_y + 4.5
    cell.add(gdstk.Reference(kit_device("rhigh", w="1u", l="2u", b=0), (column_x, filter_y)))
    cell.add(gdstk.Reference(kit_device("rhigh", w="1u", l="14.4u", b=0), (column_x, gate_y)))
    replica_y = band_y + 0.5
    box(cell, METAL[3], replica_strips[0][0] + 0.24, track[0], replica_strips[0][0] + 1.24, replica_y + 1.0)
    box(cell, METAL[3], 0, replica_y, replica_strips[0][0] + 1.24, replica_y + 1.0)
    box(cell, METAL[1], column_x + 0.02, replica_y, column_x + 0.98, filter_y - 0.13)
    via_stack(cell, 1, 3, column_x + 0.02, replica_y, column_x + 0.98, replica_y + 1.0)
    ports["replica"] = [(3, 0, replica_y, 1.0, replica_y + 1.0)]

    box(cell, METAL[1], column_x + 0.02, filter_y + 2.13, column_x + 0.98, gate_y - 0.13)
    filter_pad = (column_x + 1.4, filter_y + 2.2, column_x + 3.6, filter_y + 4.4)
    box(cell, METAL[1], column_x + 0.02, filter_pad[1], filter_pad[0] + 0.5, filter_pad[1] + 0.6)
    via_stack(cell, 1, 6, *filter_pad)

    gate_head = gate_y + 14.4 + 0.13
    box(cell, METAL[1], 0, gate_head, column_x + 0.98, gate_head + 0.3)
    ports["gate"] = [(1, 0, gate_head, 0.6, gate_head + 0.3)]

    # FILTER CAPACITOR
    filter_cap_x = filter_pad[2] + 1.8
    cell.add(gdstk.Reference(kit_device("cmim", w="36u", l="36u"), (filter_cap_x, band_y + 3.0)))
    box(cell, METAL[6], filter_pad[0], filter_pad[1], filter_cap_x + 1.0, filter_pad[3])
    tab_x = filter_cap_x + 14.0
    via_stack(cell, 2, 5, tab_x, tap_y + 0.05, tab_x + 4.0, tap_y + 0.95)
    box(cell, METAL[5], tab_x, tap_y + 0.05, tab_x + 4.0, band_y + 3.0)

    # PBIAS DECOUPLING
    decap_x = filter_cap_x + 36.0 + 2.4
    cell.add(gdstk.Reference(kit_device("cmim", w="40u", l="40u"), (decap_x, band_y + 3.0)))
    feed_x = decap_x + 1.0
    box(cell, METAL[3], feed_x, pbias_track[0], feed_x + 2.2, band_y + 1.0)
    via_array(cell, 2, feed_x, pbias_track[0], feed_x + 2.2, pbias_track[1])
    via_stack(cell, 3, 6, feed_x, band_y - 1.2, feed_x + 2.2, band_y + 1.0)
    box(cell, METAL[6], feed_x, band_y - 1.2, feed_x + 2.2, band_y + 4.0)
    strap_x = decap_x + 30.0
    box(cell, METAL[5], strap_x, 0, strap_x + 4.0, band_y + 3.0)

    # SUPPLY STRAP OF THE START-UP WELL
    box(cell, METAL[5], pull_x, 0, pull_x + 3.0, pull_tie_y + 0.97)

    ports["vdd"] = [(5, 0, 0, width, rail_top)]
    ports["vss"] = [(2, 0, tap_y, 1.0, tap_y + 1.0), (2, width - 1.0, tap_y, width, tap_y + 1.0)]

    return add_ports(cell, ports, labels)


# OUTPUT BUFFER
def draw_buffer(labels=False):
    cell = gdstk.Cell("buffer")

    # COMMON SOURCE
    # The gate bar sits below the channel, so the source straps cross it rather than the drain straps.
    mos_x, mos_y = 30.0, 6.0
    mos = Mos("nmos", 125, 0.13, 50, gate="bottom")
    mos.cell.name = "buffer_nmos"
    place(cell, mos.cell, mos_x, mos_y)
    for index, (x0, x1) in enumerate(mos.strips):
        x0, x1 = mos_x + x0, mos_x + x1
        via_array(cell, 1, x0, mos_y, x1, mos_y + mos.finger)
        if index % 2 == 0:
            box(cell, METAL[2], x0, 3.9, x1, mos_y + mos.finger)
        else:
            box(cell, METAL[2], x0, mos_y, x1, 9.3)
    right = mos_x + mos.width

    # SUBSTRATE TIE AND VSS BUS
    place(cell, kit_device("ptap1", w=f"{mos.width}u", l="1u"), mos_x, 1.5)
    box(cell, METAL[1], mos_x, 1.0, right, 3.0)
    via_array(cell, 1, mos_x, 1.0, right, 3.0)
    via_stack(cell, 2, 6, 28.0, 0.0, 58.0, 4.0)

    # DRAIN BUS TO CO
    box(cell, METAL[2], mos_x, 9.2, 58.5, 12.2)
    via_stack(cell, 2, 6, 44.0, 9.2, 58.5, 12.2)
    box(cell, METAL[6], 44.0, 9.2, 63.0, 12.2)

    # GATE NODE
    gate_x0, gate_y0, _, gate_y1 = mos.gate
    box(cell, METAL[1], 15.5, 4.6, 29.75, 7.9)
    box(cell, METAL[1], 29.0, mos_y + gate_y0, mos_x + gate_x0 + 0.5, mos_y + gate_y1)
    via_stack(cell, 1, 5, 15.5, 4.6, 20.5, 7.9)

    # FEEDBACK AND LEVEL SHIFT RESISTORS
    resistor_y = 8.4
    place(cell, kit_device("rppd", w="1u", l="15u", b=0), 26.0, resistor_y)
    place(cell, kit_device("rppd", w="1u", l="50u", b=0), 22.0, resistor_y)
    for x in (22.0, 26.0):
        box(cell, METAL[1], x + 0.02, 7.0, x + 0.98, resistor_y - 0.13)

    feedback_top = resistor_y + 15.0
    via_array(cell, 1, 26.02, feedback_top + 0.13, 26.98, feedback_top + 0.43)
    box(cell, METAL[2], 26.02, feedback_top + 0.13, 33.0, feedback_top + 0.93)
    box(cell, METAL[2], 32.0, 12.0, 33.0, feedback_top + 0.93)

    shift_top = resistor_y + 50.0
    box(cell, METAL[1], 21.0, shift_top + 0.13, 24.6, 62.5)
    via_stack(cell, 1, 6, 21.0, shift_top + 0.5, 24.6, 62.5)
    box(cell, METAL[6], 21.0, shift_top + 0.5, 24.6, 66.0)

    # INPUT COUPLING CC
    place(cell, kit_device("cmim", w="16u", l="16u"), 3.0, 20.0)
    box(cell, METAL[5], 15.5, 4.6, 19.6, 20.0)
    box(cell, METAL[6], 0.0, 24.0, 4.0, 32.0)

    # OUTPUT COUPLING CO
    place(cell, kit_device("cmim", w="60u", l="60u"), 62.0, 2.0)
    box(cell, METAL[5], 122.0, 20.0, 130.0, 44.0)
    via_array(cell, 5, 124.5, 20.0, 130.0, 44.0)
    box(cell, METAL[6], 84.0, 61.0, 100.0, 66.0)

    ports = {
        "drain": [(6, 0.0, 24.0, 4.0, 32.0)],
        "bufdrain": [(6, 84.0, 62.0, 100.0, 66.0)],
        "rfout": [(5, 126.0, 20.0, 130.0, 44.0), (6, 126.0, 20.0, 130.0, 44.0)],
        "vdd": [(6, 21.0, 62.0, 24.6, 66.0)],
        "vss": [(6, 28.0, 0.0, 58.0, 4.0)],
    }
    return add_ports(cell, ports, labels)


# SUPPLY DECOUPLING
DECAP_WIDTH = 330.0
DECAP_HEIGHT = 296.0
PLATE = 75.0
PLATE_PITCH = 79.2  # 3 um between the Metal5 bottom plates
PLATE_X = 8.7
PLATE_Y = 10.6


def draw_decap(labels=False):
    cell = gdstk.Cell("decap")

    # MIM ARRAY
    plate = kit_device("cmim", w=f"{PLATE}u", l=f"{PLATE}u")
    columns, rows = 4, 3
    for column in range(columns):
        for row in range(rows):
            place(cell, plate, PLATE_X + column * PLATE_PITCH, PLATE_Y + row * PLATE_PITCH)

    # PLATE STRAPS
    for column in range(columns):
        for row in range(rows):
            x = PLATE_X + column * PLATE_PITCH
            y = PLATE_Y + row * PLATE_PITCH
            if column + 1 < columns:
                box(cell, METAL[6], x + 74.0, y + 27.5, x + PLATE_PITCH + 1.0, y + 47.5)
                for offset in (8.0, 57.0):
                    box(cell, METAL[5], x + 75.0, y + offset, x + PLATE_PITCH, y + offset + 10.0)
            if row + 1 < rows:
                box(cell, METAL[6], x + 27.5, y + 74.0, x + 47.5, y + PLATE_PITCH + 1.0)
                for offset in (8.0, 57.0):
                    box(cell, METAL[5], x + offset, y + 75.0, x + offset + 10.0, y + PLATE_PITCH)

    # BOTTOM SUPPLY ENTRY
    box(cell, METAL[6], 0.0, 0.0, 155.0, 8.0)
    for column in (0, 1):
        x = PLATE_X + column * PLATE_PITCH
        box(cell, METAL[6], x + 10.0, 6.0, x + 65.0, PLATE_Y + 5.0)
    via_array(cell, 5, 175.0, 0.0, DECAP_WIDTH, 8.0)
    box(cell, METAL[5], 175.0, 0.0, DECAP_WIDTH, PLATE_Y)

    array_top = PLATE_Y + (rows - 1) * PLATE_PITCH + PLATE

    # DAMPING RESISTOR
    resistor_x, resistor_y = 144.5, array_top + 6.0
    place(cell, kit_device("rppd", w="41u", l="1u", b=0), resistor_x, resistor_y)
    box(cell, METAL[1], resistor_x + 0.02, array_top + 2.6, resistor_x + 40.98, resistor_y - 0.13)
    via_stack(cell, 1, 6, resistor_x + 0.02, array_top + 2.6, resistor_x + 40.98, resistor_y - 0.5)
    box(cell, METAL[6], resistor_x + 0.02, array_top - 1.0, resistor_x + 40.98, resistor_y - 0.5)

    # DAMPING BUS
    mos = Mos("nmos", 215, 1.0, 43, gate="top")
    mos.cell.name = "decap_nmos"
    mos_columns, mos_rows = 4, 4
    column_pitch = mos.width + 5.0
    row_pitch = 8.2
    strip_x0 = 35.8
    strip_x1 = strip_x0 + mos_columns * column_pitch + 3.4
    first_x = strip_x0 + 4.2
    damp_y0, damp_y1 = resistor_y + 1.13, resistor_y + 6.0
    first_y = damp_y1 + 3.1
    via_stack(cell, 1, 4, strip_x0, damp_y0, strip_x1, damp_y1)

    # MOS CAPACITOR ROWS
    tie = kit_device("ptap1", w=f"{mos.width}u", l="1u")
    riser_top = first_y + (mos_rows - 1) * row_pitch + mos.finger + 0.76
    for column in range(mos_columns):
        x = first_x + column * column_pitch
        for row in range(mos_rows):
            y = first_y + row * row_pitch
            place(cell, mos.cell, x, y)
            for x0, x1 in mos.strips:
                box(cell, METAL[1], x + x0, y - 0.6, x + x1, y)
            place(cell, tie, x, y - 2.0)
            box(cell, METAL[1], x, y - 2.1, x + mos.width, y - 0.5)
            via_array(cell, 1, x, y - 2.1, x + mos.width, y - 0.6)
            box(cell, METAL[1], x - 4.2, y + mos.finger + 0.2, x + 0.9, y + mos.finger + 0.76)
            box(cell, METAL[1], x + mos.width - 0.94, y + mos.finger + 0.2, x + mos.width + 4.2,
                y + mos.finger + 0.76)

        # VSS STRAPS OVER THE ROWS
        for strap in range(8):
            strap_x = x + 3.0 + strap * 7.5
            box(cell, METAL[2], strap_x, first_y - 2.1, strap_x + 2.0, DECAP_HEIGHT)

    # GATE RISERS
    for riser in range(mos_columns + 1):
        x1 = first_x + riser * column_pitch - 0.8
        for level in (1, 2, 3):
            box(cell, METAL[level], x1 - 3.4, damp_y1 - 0.5, x1, damp_y1 + 0.2)
        via_stack(cell, 1, 3, x1 - 3.4, damp_y1 + 0.2, x1, riser_top)

    # VSS COLLECTOR
    collector_y = riser_top + 0.74
    via_stack(cell, 2, 5, strip_x0, collector_y, strip_x1, DECAP_HEIGHT)
    via_array(cell, 5, 60.0, collector_y, 270.0, DECAP_HEIGHT)
    for x in (50.0, 100.0, 210.0, 260.0):
        box(cell, METAL[5], x, array_top, x + 20.0, DECAP_HEIGHT)

    # VDD TO THE TOP EDGE
    for x in (4.0, 300.0):
        box(cell, METAL[6], x, array_top - 1.0, x + 26.0, DECAP_HEIGHT)

    top = snap(collector_y)
    ports = {
        "vdd": [(6, 0.0, 0.0, 155.0, 8.0), (6, 4.0, top, 30.0, DECAP_HEIGHT), (6, 300.0, top, 326.0, DECAP_HEIGHT)],
        "vss": [(6, 175.0, 0.0, DECAP_WIDTH, 8.0), (6, 60.0, top, 270.0, DECAP_HEIGHT)],
    }
    return add_ports(cell, ports, labels)


# CORE
# Block origins. The bias sits under the stage with a channel on its left for the gate, replica
# and vss runs that rise into the stage's bottom edge; the buffer sits right of the stage so the
# drain run between them is short.
DECAP_AT = (30.0, 0.0)
BIAS_AT = (106.0, 302.0)
STAGE_AT = (0.0, 372.0)
BUFFER_GAP = 8.0  # stage to buffer, room for the stage's vdd riser
BUFFER_Y = 426.0
CORE_TOP = 500.0
CORE_LEFT = -8.0
CORE_RIGHT = 380.0


def port_at(ports, net, origin, index=0):
    level, x0, y0, x1, y1 = ports[net][index]
    return level, x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1]


def draw_core():
    core = gdstk.Cell("spirx_core")
    cells = {name: draw() for name, draw in (("decap", draw_decap), ("bias", draw_bias),
                                               ("stage", draw_stage), ("buffer", draw_buffer))}
    stage_width = cells["stage"][1]["vdd"][0][3]
    origins = {"decap": DECAP_AT, "bias": BIAS_AT, "stage": STAGE_AT,
               "buffer": (STAGE_AT[0] + stage_width + BUFFER_GAP, BUFFER_Y)}
    blocks = {}
    for name, (cell, ports) in cells.items():
        place(core, cell, *origins[name])
        blocks[name] = (ports, origins[name])

    def at(block, net, index=0):
        ports, origin = blocks[block]
        return port_at(ports, net, origin, index)

    # GATE FEED TO M1
    _, gx0, _, gx1, gy1 = at("stage", "gate")
    _, bx0, by0, _, by1 = at("bias", "gate")
    box(core, METAL[1], gx0, by0, bx0 + 0.5, by1)
    via_array(core, 1, gx0, by0 - 0.35, gx1, by1 + 0.35)
    box(core, METAL[2], gx0, by0 - 0.35, gx1, gy1)

    # REPLICA
    _, rx0, _, rx1, ry1 = at("stage", "replica")
    _, bx0, by0, _, by1 = at("bias", "replica")
    box(core, METAL[3], rx0, by0, bx0 + 0.5, by1)
    box(core, METAL[3], rx0, by0, rx1, ry1)

    # VSS OF THE STAGE AND THE BIAS
    _, sx0, _, sx1, sy1 = at("stage", "vss")
    _, bx0, by0, _, by1 = at("bias", "vss")
    decap_vss = at("decap", "vss", 1)
    box(core, METAL[2], sx0, 310.0, sx1, sy1)
    box(core, METAL[2], sx0, by0, bx0 + 0.5, by1)
    via_stack(core, 2, 6, sx0 - 2.0, 310.0, sx0 + 6.0, 318.0)
    box(core, METAL[6], decap_vss[1], decap_vss[2], sx0 + 6.0, 318.0)

    # VSS OF THE BUFFER
    # It drops over the bias, where Metal3 to TopMetal1 are free, and taps the bias's vss track.
    _, fx0, fy0, fx1, _ = at("buffer", "vss")
    box(core, METAL[6], fx0, decap_vss[2], fx1, fy0 + 1.0)
    track = BIAS_AT[1] + 20.2
    via_array(core, 2, fx0 + 4.0, track, fx1 - 4.0, track + 1.0)
    via_stack(core, 3, 6, fx0 + 4.0, track - 3.0, fx1 - 4.0, track + 4.0)

    # VDD OF THE BIAS AND THE STAGE
    _, vx0, vy0, vx1, vy1 = at("bias", "vdd")
    decap_vdd = at("decap", "vdd", 2)
    via_array(core, 5, 320.0, vy0, 336.0, vy1)
    box(core, METAL[6], 320.0, decap_vdd[2], 336.0, vy1)
    _, px0, py0, px1, py1 = at("stage", "vdd")
    riser = (px1 + 2.0, px1 + 6.0)
    box(core, METAL[5], px0, py0, riser[1], py1)
    via_stack(core, 5, 7, riser[0], py0, riser[1], py1)
    via_stack(core, 5, 7, riser[0], vy0, riser[1], vy1)
    box(core, METAL[7], riser[0], vy0, riser[1], 498.0)

    # VDD OF THE BUFFER
    _, ux0, uy0, ux1, uy1 = at("buffer", "vdd")
    via_array(core, 6, ux0, uy0, ux1, uy1)
    box(core, METAL[7], ux0, uy0, ux1, 498.0)
    box(core, METAL[7], riser[0], 494.0, ux1, 498.0)

    # DRAIN TO THE BUFFER
    _, dx0, dy0, dx1, dy1 = at("stage", "drain")
    _, ix0, iy0, ix1, iy1 = at("buffer", "drain")
    box(core, METAL[6], dx0, dy0, ix1, iy1)
    via_array(core, 6, dx0, dy1, dx1, iy1)
    box(core, METAL[7], dx0, dy1, dx1, CORE_TOP)
    pin(core, 7, "drain", dx0, CORE_TOP - 4.0, dx1, CORE_TOP)

    # SOURCE
    _, ox0, oy0, ox1, oy1 = at("stage", "source")
    box(core, METAL[6], ox0, oy0, ox1, oy1 + 6.0)
    via_array(core, 6, ox0, oy1, ox1, oy1 + 6.0)
    box(core, METAL[7], ox0, oy1, ox1, CORE_TOP)
    pin(core, 7, "source", ox0, CORE_TOP - 4.0, ox1, CORE_TOP)

    # BUFFER LOAD
    _, lx0, ly0, lx1, ly1 = at("buffer", "bufdrain")
    _, mx0, my0, mx1, my1 = at("bias", "bufdrain")
    box(core, METAL[6], lx0, ly0, lx1, 498.0)
    box(core, METAL[6], lx0, 492.0, 375.0, 498.0)
    box(core, METAL[6], 369.0, my0, 375.0, 498.0)
    box(core, METAL[3], mx0, my0, 350.0, my1)
    via_stack(core, 3, 6, mx1 + 0.5, my0, 350.0, my1)
    box(core, METAL[6], mx1 + 0.5, my0, 375.0, my1)

    # INPUT AND OUTPUT PORTS
    _, ax0, ay0, ax1, ay1 = at("stage", "rfin")
    box(core, METAL[5], CORE_LEFT, ay0, ax1, ay1)
    via_stack(core, 5, 7, CORE_LEFT, ay0, ax0 - 1.0, ay1)
    pin(core, 7, "rfin", CORE_LEFT, ay0, ax0 - 1.0, ay1)
    _, qx0, qy0, qx1, qy1 = at("buffer", "rfout")
    via_array(core, 6, qx0, qy0 + 7.0, qx1, qy1 - 7.0)
    box(core, METAL[7], qx0, qy0 + 7.0, CORE_RIGHT, qy1 - 7.0)
    pin(core, 7, "rfout", CORE_RIGHT - 4.0, qy0 + 7.0, CORE_RIGHT, qy1 - 7.0)

    # SUPPLY ENTRY
    for net in ("vdd", "vss"):
        _, x0, y0, x1, y1 = at("decap", net, 0)
        via_array(core, 6, x0, y0, x1, y1)
        pin(core, 7, net, x0, y0, x1, y1)
    return core


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    core = draw_core()
    library = gdstk.Library("spirx_core")
    library.add(core, *core.dependencies(True))
    library.write_gds(str(OUT / "spirx_core.gds"))


if __name__ == "__main__":
    main()
