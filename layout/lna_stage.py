import math

import gdstk

from kit import CONT, GATPOLY, METAL, box, kit_device, pin, ptap, snap, via_array, via_stack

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
