import math

import gdstk

from kit import CONT, GATPOLY, METAL, add_ports, box, kit_device, mim_array, pin, ptap, shield, snap, via_array, via_stack

FINGER = 2.5
M1_FINGERS = 80  # xm1, in M1_ROWS rows of an even count each
M1_ROWS = 2
REPLICA_FINGERS = 31  # xmrep of the gate feed, drawn beside M1 with its finger width, length and orientation
CEX_FINGERS = 40  # xcex
CEX_LENGTH = 0.3
CT_SIDE = 20.5  # xct
CT_ROOM = 24.7  # Ct may shrink in this room without moving the plates and the ports
RD_LENGTH = 23.0  # xrd, 4 um wide
RFILT = (8.0, 3.9)  # xrfilt, width and length
CIN_SIDE = 50.0  # xcin of spirx_core, drawn here beside the gate
CIN_MARGIN = 10.0  # shield beyond Cin's edges, which takes its top plate's fringe
MIM_MAX_AREA = 5625.0  # um2 of one MIM device (MIM.g)
# xcin is one device in the schematic. A side over 75 um would break MIM.g, so a larger Cin is
# drawn as the fewest parallel plates of CIN_SIDE by CIN_SIDE / CIN_PLATES that keep within it,
# whose areas LVS adds. At 50 um it is one plate.
CIN_PLATES = math.ceil(CIN_SIDE ** 2 / MIM_MAX_AREA - 1e-9)
PLATE = 75.0  # xcstage1 to xcstage6, in three columns and two rows
PLATE_PITCH = 79.2  # 3 um between the Metal5 bottom plates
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
def stage_row(place, l, fingers, roles, dummies=True, gate_pad=True, gate_reach=None, drop=BAR_DROP):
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
    place.box(GATPOLY, center(first) - 0.15, -0.48 - drop, center(last) + 0.15, -0.18 - drop)
    for index in range(first, last + 1):
        if drop:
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
    """The stage with Cin beside its gate and its six supply plates beside its drain.

    y = 0 is the bottom of the band that Cin sets; the plates hang below it.
    """
    cell = gdstk.Cell("stage")
    ports = {}

    m1_fingers = M1_FINGERS // M1_ROWS
    if M1_ROWS % 2 or M1_FINGERS % M1_ROWS or m1_fingers % 2:
        raise ValueError("M1 needs an even count of rows, each with an even count of fingers")
    cex_fingers = CEX_FINGERS

    m1_width = row_width(0.13, m1_fingers)
    replica_width = row_width(0.13, REPLICA_FINGERS)
    cex_width = row_width(CEX_LENGTH, cex_fingers, dummies=False)
    array_width = max(m1_width, cex_width, replica_width)

    # OUTLINE
    cin_side = CIN_SIDE
    cin_length = snap(cin_side / CIN_PLATES)
    cin_pitch = snap(cin_length + 1.2)  # the Metal5 bottom plates touch
    cin_height = snap(cin_side + (CIN_PLATES - 1) * 1.2)
    cin_origin = (CIN_MARGIN, CIN_MARGIN)
    height = snap(cin_origin[1] + cin_height + CIN_MARGIN)
    shield_strap = (height - 2.0, height - 0.5)

    x0 = snap(cin_origin[0] + cin_side + CIN_MARGIN + 4.6)
    gate_column = (x0 - 6.4, x0 - 4.6)  # outside the vss ring, over the shield
    ring_left = (x0 - 3.6, x0 - 3.0)
    ring_right = (x0 + array_width + 0.9, x0 + array_width + 1.5)
    collector = (x0 + array_width + 2.3, x0 + array_width + 5.3)
    plate = (x0 + 1.2, x0 + m1_width - 0.3)

    # ROW HEIGHTS
    top_ring = snap(height - 3.0)
    cex_y = snap(top_ring - 0.6 - 3.0)
    row_y = []
    y = cex_y - (DOWN_GAP + SOURCE_BUS + DOWN_GAP)
    for _ in range(M1_ROWS // 2):
        upper = y
        lower = snap(upper - (2 * UP_GAP + DRAIN_BUS))
        row_y = [lower, upper] + row_y
        y = snap(lower - (DOWN_GAP + SOURCE_BUS + DOWN_GAP))
    replica_y = snap(row_y[0] - (UP_GAP + REPLICA_BUS + 0.25 + SOURCE_BUS + DOWN_GAP + 0.05))
    bottom_ring = (replica_y - DOWN_GAP - 0.05 - 1.9, replica_y - DOWN_GAP - 0.05)

    # M1 ROWS
    source_buses = {}
    drain_buses = []
    gate_pads = []
    roles = alternate(m1_fingers + 3, "down", "up")
    for index, y in enumerate(row_y):
        flip = index % 2 == 1
        place = Place(cell, x0, y, flip)
        stage_row(place, 0.13, m1_fingers, roles)
        gate_pads.append(place.rect(GATE_PAD[0], -0.54 - BAR_DROP, GATE_PAD[1], -0.12 - BAR_DROP))
        if flip:
            source_buses[snap(y + DOWN_GAP)] = m1_width
        else:
            source_buses[snap(y - DOWN_GAP - SOURCE_BUS)] = m1_width
            drain_buses.append((y + UP_GAP, y + UP_GAP + DRAIN_BUS))

    # CEX ROW
    place = Place(cell, x0, cex_y)
    # Cex has no drain strips, so its bar sits against the channel, without the poly risers whose
    # fringe to the substrate would load vss.
    stage_row(place, CEX_LENGTH, cex_fingers, ["down"] * (cex_fingers + 1), dummies=False, drop=0.0)
    gate_pads.append(place.rect(GATE_PAD[0], -0.54, GATE_PAD[1], -0.12))
    source_buses[snap(cex_y - DOWN_GAP - SOURCE_BUS)] = array_width
    source_buses = [(y0, snap(y0 + SOURCE_BUS), width) for y0, width in sorted(source_buses.items())]

    # REPLICA ROW
    replica_roles = alternate(REPLICA_FINGERS + 3, "down", "up")
    jog = (x0 + replica_width + 0.22, x0 + replica_width + 0.52)
    stage_row(Place(cell, x0, replica_y), 0.13, REPLICA_FINGERS, replica_roles, gate_pad=False,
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
    vss_strap = (x0 + 6.0, x0 + 8.0)
    box(cell, METAL[2], vss_strap[0], 0, vss_strap[1], bottom_ring[1])
    ports["vss"] = [(2, vss_strap[0], 0, vss_strap[1], 1.0)]

    # SOURCE PLATE
    for y0, y1, width in source_buses:
        box(cell, METAL[2], x0, y0, x0 + width, y1)
        via_stack(cell, 2, 6, plate[0], y0, plate[1], y1)
    box(cell, METAL[6], plate[0], source_buses[0][0], plate[1], height)
    ports["source"] = [(6, plate[0], height - 3.0, plate[1], height)]

    # GATE COLLECTOR
    # Metal2 stubs from each row's pad cross the vss ring to a column outside it.
    for px0, py0, px1, py1 in gate_pads:
        box(cell, METAL[2], gate_column[0], py0, px1, py1)
    gate_low = min(rect[1] for rect in gate_pads)
    gate_high = max(rect[3] for rect in gate_pads)
    via_array(cell, 2, gate_column[0], gate_low, gate_column[1], gate_high)
    gate_tap = snap((gate_low + gate_high) / 2)
    gate_tap = (snap(gate_tap - 1.5), snap(gate_tap + 1.5))
    via_stack(cell, 3, 6, gate_column[0], gate_tap[0], gate_column[1], gate_tap[1])

    # INPUT CAPACITOR
    cin_plate = kit_device("cmim", w=f"{cin_side}u", l=f"{cin_length}u")
    for index in range(CIN_PLATES):
        y = cin_origin[1] + index * cin_pitch
        cell.add(gdstk.Reference(cin_plate, (cin_origin[0], y)))
        if index + 1 < CIN_PLATES:
            for x in (0.2, 0.5, 0.8):
                x = cin_origin[0] + x * cin_side
                box(cell, METAL[6], x - 5.0, y + cin_length - 1.0, x + 5.0, y + cin_pitch + 1.0)
    box(cell, METAL[6], cin_origin[0] + cin_side - 3.47, gate_tap[0], gate_column[1], gate_tap[1])
    rfin_port = (snap(cin_origin[1] + cin_height / 2 - 4.0), snap(cin_origin[1] + cin_height / 2 + 4.0))
    box(cell, METAL[5], 0, rfin_port[0], cin_origin[0], rfin_port[1])
    ports["rfin"] = [(5, 0, rfin_port[0], 1.0, rfin_port[1])]
    # The gate feed reaches Cin's top plate along its lower edge, where the core drops a tab to it.
    ports["gate"] = [(6, cin_origin[0] + 1.0, cin_origin[1] + 0.5, cin_origin[0] + cin_side - 1.0, cin_origin[1] + 2.0)]

    # VSS_STAGE SHIELD
    # Magic puts every wire's capacitance to the substrate on vss, whose pad bounces with the supply
    # and the digital core. This Metal1 comb under Cin's bottom plate (rfin), the gate strap and the
    # gate collector takes that capacitance to vss_stage, the quiet return of M1's own loop; the
    # strap along the top edge joins it to the plates' bottom plates. It touches no substrate tie.
    shield_right = snap(x0 - 4.2)  # 0.6 um short of the vss ring (M1.f), under the gate column and stubs
    shield(cell, 0, 0, shield_right, shield_strap[1], "top")
    ports["shield"] = [(1, 0, 0, shield_right, 1.0)]

    # DRAIN COLLECTOR
    drain_low = snap(min(y0 for y0, _ in drain_buses) - 2.0)
    drain_high = snap(max(y1 for _, y1 in drain_buses) + 2.0)
    for y0, y1 in drain_buses:
        via_array(cell, 1, x0 + 0.9, y0, x0 + m1_width, y1)
        via_array(cell, 2, x0 + 0.9, y0, collector[0], y1)
    via_array(cell, 2, collector[0], drain_low, collector[1], drain_high)
    via_stack(cell, 3, 6, collector[0], drain_low, collector[1], drain_high)

    # TANK
    ct_side = CT_SIDE
    ct_origin = (snap(collector[1] + 3.0), snap(height - 5.0 - ct_side))
    cell.add(gdstk.Reference(kit_device("cmim", w=f"{ct_side}u", l=f"{ct_side}u"), ct_origin))
    box(cell, METAL[6], collector[0], drain_low, ct_origin[0] + 3.0, drain_high)
    ports["drain_tap"] = [(6, collector[0], drain_low, ct_origin[0] + 3.0, drain_high)]
    stub = min(5.0, ct_side / 2 - 1.0)
    drain_stub = (snap(ct_origin[0] + ct_side / 2 - stub), snap(ct_origin[0] + ct_side / 2 + stub))
    box(cell, METAL[6], drain_stub[0], ct_origin[1] + ct_side - 3.0, drain_stub[1], height)
    ports["drain"] = [(6, drain_stub[0], height - 3.0, drain_stub[1], height)]

    # Rd lies under Ct, its body along x; the drain head faces the collector.
    rd_y = snap(ct_origin[1] - 0.6 - 1.5 - 4.0)
    rd_x = snap(ct_origin[0] + RD_LENGTH)
    cell.add(gdstk.Reference(kit_device("rppd", w="4u", l=f"{RD_LENGTH}u", b=0), (rd_x, rd_y), rotation=math.pi / 2))
    drain_head = rotated_rect(rd_x, rd_y, (0.02, RD_LENGTH + 0.13, 3.98, RD_LENGTH + 0.43))
    stage_head = rotated_rect(rd_x, rd_y, (0.02, -0.43, 3.98, -0.13))
    via_array(cell, 1, *drain_head)
    box(cell, METAL[2], collector[0], drain_head[1], drain_head[2], drain_head[3])
    box(cell, METAL[2], collector[0], drain_head[1], collector[1], drain_low)
    via_array(cell, 1, *stage_head)

    # VDD_STAGE SPINE
    # TopMetal1 down the plates' left edge; Ct's bottom plate, Rd, xrfilt and the top plates meet on it.
    spine_x = snap(max(ct_origin[0] + max(ct_side, CT_ROOM) + 0.6, stage_head[2]) + 2.5)
    spine = (spine_x, snap(spine_x + 6.0))
    block_x = snap(spine[1] + 3.0)
    plate_top = snap(height - 5.0)
    block_y = snap(plate_top - PLATE - PLATE_PITCH)
    spine_low = snap(block_y + PLATE / 2 - 10.0)
    box(cell, METAL[6], spine[0], spine_low, spine[1], height)
    ports["vdd_stage"] = [(6, spine[0], height - 3.0, spine[1], height)]

    ct_tab = (snap(ct_origin[1] + ct_side / 2 - 2.0), snap(ct_origin[1] + ct_side / 2 + 2.0))
    box(cell, METAL[5], ct_origin[0] + ct_side, ct_tab[0], spine[1], ct_tab[1])
    via_array(cell, 5, spine[0], ct_tab[0], spine[1], ct_tab[1])
    box(cell, METAL[2], stage_head[0], stage_head[1], spine[1], stage_head[3])
    via_stack(cell, 2, 6, spine[0], stage_head[1], spine[1], stage_head[3])

    # STAGE SUPPLY PLATES
    # The plates close M1's loop (vdd_stage, drain coil, M1, source coil, vss_stage) on chip, so
    # they sit against the drain, source and vdd_stage ports.
    mim_array(cell, block_x, block_y, 3, 2, PLATE, PLATE_PITCH)
    for row in range(2):
        y = block_y + row * PLATE_PITCH
        box(cell, METAL[6], spine[0], y + PLATE / 2 - 10.0, block_x + 1.0, y + PLATE / 2 + 10.0)
    band = (snap(height - 3.5), snap(height - 0.5))
    block_right = snap(block_x + 2 * PLATE_PITCH + PLATE + 0.6)
    band_left = snap(spine[0] - 4.0)
    box(cell, METAL[5], band_left, band[0], block_right, band[1])
    for column in range(3):
        x = block_x + column * PLATE_PITCH
        box(cell, METAL[5], x + 8.0, plate_top, x + PLATE - 8.0, band[0])
    via_stack(cell, 1, 5, band_left, shield_strap[0], band_left + 3.0, shield_strap[1])
    box(cell, METAL[1], shield_right - 1.0, shield_strap[0], band_left + 3.0, shield_strap[1])
    pad = (snap(block_x + 10.0), snap(block_x + 22.0))
    via_array(cell, 5, pad[0], band[0], pad[1], band[1])
    ports["vss_stage"] = [(6, pad[0], band[0], pad[1], band[1])]

    # SUPPLY FILTER
    # xrfilt stands at the foot of the spine, its vdd head towards the bias below.
    rfilt_w, rfilt_l = RFILT
    rf_x = snap(spine[0] - 2.0 - rfilt_w)
    rf_y = snap(block_y + PLATE / 2 - 5.0)
    cell.add(gdstk.Reference(kit_device("rppd", w=f"{rfilt_w}u", l=f"{rfilt_l}u", b=0), (rf_x, rf_y)))
    top_head = (rf_x + 0.02, rf_y + rfilt_l + 0.13, rf_x + rfilt_w - 0.02, rf_y + rfilt_l + 0.43)
    foot_head = (rf_x + 0.02, rf_y - 0.43, rf_x + rfilt_w - 0.02, rf_y - 0.13)
    via_array(cell, 1, *top_head)
    box(cell, METAL[2], top_head[0], top_head[1], spine[1], top_head[1] + 2.0)
    via_stack(cell, 2, 6, spine[0], top_head[1], spine[1], top_head[1] + 2.0)
    via_array(cell, 1, *foot_head)
    vdd_pad = (foot_head[0], snap(foot_head[3] - 2.6), foot_head[2], foot_head[3])
    box(cell, METAL[2], *vdd_pad)
    via_stack(cell, 2, 6, vdd_pad[0], vdd_pad[1], vdd_pad[2], snap(foot_head[1] - 0.05))
    ports["vdd"] = [(6, vdd_pad[0], vdd_pad[1], vdd_pad[2], snap(foot_head[1] - 0.05))]
    ports["outline"] = [(0, 0, block_y - 0.6, block_right, height)]

    ports = {net: [(level, *(snap(value) for value in rect)) for level, *rect in rects] for net, rects in ports.items()}
    if labels:
        for net, rects in ports.items():
            for level, *rect in rects:
                if level:
                    pin(cell, level, net, *rect)
    return cell, ports


# LOW-GAIN SHUNT
LG_PLATE = (26.5, 126.0)  # xclg1 and xclg2, drawn lying along x
LG_GAP = 3.5  # between the two plates


def draw_low_gain(labels=False):
    """xclg1 and xclg2 one above the other, their top plates (drain) joined on TopMetal1 and their
    bottom plates (lgx) on Metal5, with xmlg above them.

    y = 0 is the lower plate's bottom edge; xmlg's sources rise into the stage plates' bottom
    plates (vss_stage) above it.
    """
    cell = gdstk.Cell("low_gain")
    ports = {}

    # PLATES
    side, length = LG_PLATE
    plate = kit_device("cmim", w=f"{side}u", l=f"{length}u")
    upper = snap(side + LG_GAP)
    for y in (0.0, upper):
        cell.add(gdstk.Reference(plate, (length, y), rotation=math.pi / 2))
    for x in (10.0, 58.0, 106.0):
        box(cell, METAL[6], x, side - 1.0, x + 10.0, upper + 1.0)
    for x in (34.0, 82.0):
        box(cell, METAL[5], x, side, x + 10.0, upper)
    ports["drain"] = [(6, length - 1.0, 7.0, length, 22.0)]

    # SWITCH
    mx, my = 6.0, snap(upper + side + 4.0)
    switch = kit_device("nmos", w="100u", l="0.13u", ng=20)
    cell.add(gdstk.Reference(switch, (mx, my)))
    finger, pitch = 5.0, 0.51
    drain_bus = (my - 2.5, my - 1.1)
    source_bus = (my + finger + 0.6, my + finger + 2.6)
    for index in range(21):
        x0 = mx + index * pitch
        box(cell, METAL[1], x0, my, x0 + 0.30, my + finger)
        if index % 2:
            via_array(cell, 1, x0, my + 0.05, x0 + 0.30, my + finger - 0.05)
            box(cell, METAL[2], x0, drain_bus[0], x0 + 0.30, my + finger - 0.05)
        else:
            box(cell, METAL[1], x0, my + finger, x0 + 0.30, source_bus[0])
    right = snap(mx + 20 * pitch + 0.30)
    box(cell, METAL[2], mx, drain_bus[0], right, drain_bus[1])
    via_stack(cell, 2, 5, mx, drain_bus[0], right, drain_bus[1])
    box(cell, METAL[5], mx, upper + side, right, drain_bus[1])
    box(cell, METAL[1], mx, source_bus[0], right, source_bus[1])
    via_stack(cell, 1, 5, mx, source_bus[0], right, source_bus[1])
    ports["vss_stage"] = [(5, mx, source_bus[0], right, source_bus[1])]

    # GATE
    bar = (my - 0.48, my - 0.18)
    first, last = mx + 0.34 + 0.065, mx + 0.34 + 19 * pitch + 0.065
    box(cell, GATPOLY, first - 0.15, bar[0], last + 0.15, bar[1])
    for index in range(20):
        center = mx + 0.34 + index * pitch + 0.065
        box(cell, CONT, center - 0.08, bar[0] + 0.07, center + 0.08, bar[0] + 0.23)
    gate_pad = (mx - 3.0, my - 1.0, mx - 2.0, my + 0.4)
    box(cell, METAL[1], gate_pad[0], bar[0] + 0.02, last + 0.13, bar[1] - 0.02)
    via_stack(cell, 1, 4, *gate_pad)
    ports["lg_on"] = [(4, *gate_pad)]

    # SUBSTRATE TIE
    # xmlg's body is vss, which a Metal2 track takes to the bias's substrate tie below the plates.
    tie = (right + 1.5, my, right + 3.5, my + finger)
    ptap(cell, *tie)
    via_array(cell, 1, *tie)
    box(cell, METAL[2], tie[0], my + 1.0, length - 0.5, my + 2.0)
    ports["vss"] = [(2, length - 1.5, my + 1.0, length - 0.5, my + 2.0)]
    ports["outline"] = [(0, 0.0, 0.0, length, source_bus[1])]
    return add_ports(cell, ports, labels)
