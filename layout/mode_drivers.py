import gdstk

from kit import METAL, NWELL, Mos, add_ports, box, kit_device, place, ptap, snap, via_array, via_stack

# The bias's power-down holds on pbias and nbias (xmhold, xmnhold) stand in this block's last
# column, and the gate feed's switches (xmfhold, xrlg, xmlg) are drawn by draw_feed_switches.

# ROWS
NMOS_Y = 2.0
PMOS_Y = 8.0
NTAP_Y = 13.0
COLUMN = 4.0
FIRST = 3.0
INVERTERS = [  # input, output, nMOS and pMOS width, in column order
    ("low_gain", "low_gain_b", 1.0, 2.0),  # xnlgb, xplgb
    ("low_gain_b", "lg_on", 2.0, 4.0),  # xnlg, xplg
    ("enable", "enable_b", 2.0, 4.0),  # xnen, xpen
]
HOLD_WIDTH = 1.0  # xmhold and xmnhold
RIGHT = 36.0  # right end of the block's tracks
RAIL_RIGHT = 42.0  # the rails run on to the core's vss column and vdd strip


def single(kind, width, gate):
    mos = Mos(kind, width, 0.13, 1, gate=gate)
    return mos


def pair(cell, x, nmos_width, pmos_width):
    """An nMOS over a pMOS in one column, their sources strapped to the tie rails."""
    place(cell, single("nmos", nmos_width, "top").cell, x, NMOS_Y)
    place(cell, single("pmos", pmos_width, "bottom").cell, x, PMOS_Y)
    box(cell, METAL[1], x, 0.9, x + 0.30, NMOS_Y)
    box(cell, METAL[1], x, PMOS_Y + pmos_width, x + 0.30, NTAP_Y + 0.1)


def gate_tab(cell, x, y0, y1, left=True):
    """A Metal1 tab from a single finger's gate column, with a Via1 pad at its end."""
    if left:
        box(cell, METAL[1], x - 1.0, y0, x + 0.535, y1)
        via_array(cell, 1, x - 0.95, y0, x - 0.55, y1)
        return (snap(x - 0.95), y0, snap(x - 0.55), y1)
    box(cell, METAL[1], x + 0.275, y0, x + 1.8, y1)
    via_array(cell, 1, x + 1.35, y0, x + 1.75, y1)
    return (snap(x + 1.35), y0, snap(x + 1.75), y1)


def draw_modes(labels=False):
    cell = gdstk.Cell("modes")
    ports = {}
    columns = [FIRST + index * COLUMN for index in range(len(INVERTERS) + 1)]

    # RAILS
    ptap(cell, 1.0, 0.0, columns[-1] + 3.0, 1.0)
    box(cell, METAL[1], columns[-1] + 3.0, 0.0, RAIL_RIGHT, 1.0)
    place(cell, kit_device("ntap1", w=f"{snap(columns[-1] + 2.0)}u", l="1u"), 1.0, NTAP_Y)
    box(cell, METAL[1], 1.0, NTAP_Y, RAIL_RIGHT, NTAP_Y + 1.0)
    box(cell, NWELL, 0.69, PMOS_Y - 0.31, columns[-1] + 3.31, NTAP_Y + 1.24)

    # INVERTERS
    pads, drains = {}, {}
    for x, (net_in, net_out, wn, wp) in zip(columns, INVERTERS):
        pair(cell, x, wn, wp)
        box(cell, METAL[1], x + 0.275, NMOS_Y + wn + 0.20, x + 0.535, PMOS_Y - 0.20)
        pads[net_in] = gate_tab(cell, x, 5.7, 6.3)
        # drains joined on Metal2
        via_array(cell, 1, x + 0.51, NMOS_Y + 0.05, x + 0.81, NMOS_Y + wn - 0.05)
        via_array(cell, 1, x + 0.51, PMOS_Y + 0.05, x + 0.81, PMOS_Y + wp - 0.05)
        box(cell, METAL[2], x + 0.51, NMOS_Y + 0.05, x + 0.81, PMOS_Y + wp - 0.05)
        drains[net_out] = (snap(x + 0.51), snap(x + 0.81))

    # HOLDS
    x = columns[-1]
    pair(cell, x, HOLD_WIDTH, HOLD_WIDTH)
    nhold_gate = gate_tab(cell, x, NMOS_Y + HOLD_WIDTH + 0.20, NMOS_Y + HOLD_WIDTH + 0.80, left=False)
    box(cell, METAL[1], x - 1.0, 7.0, x + 0.535, PMOS_Y - 0.20)
    via_array(cell, 1, x - 0.95, 7.0, x - 0.55, 7.6)
    via_array(cell, 1, x + 0.51, NMOS_Y + 0.05, x + 0.81, NMOS_Y + HOLD_WIDTH - 0.05)
    via_array(cell, 1, x + 0.51, PMOS_Y + 0.05, x + 0.81, PMOS_Y + HOLD_WIDTH - 0.05)
    nbias = (snap(NMOS_Y + 0.1), snap(NMOS_Y + 0.8))
    pbias = (snap(PMOS_Y + 0.2), snap(PMOS_Y + 0.8))
    box(cell, METAL[2], x + 0.51, nbias[0], RIGHT - 1.0, nbias[1])
    box(cell, METAL[2], x + 0.51, pbias[0], RIGHT - 1.8, pbias[1])
    ports["nbias"] = [(2, RIGHT - 2.0, nbias[0], RIGHT - 1.0, nbias[1])]
    ports["pbias"] = [(2, RIGHT - 2.8, pbias[0], RIGHT - 1.8, pbias[1])]

    # LOW_GAIN AND LOW_GAIN_B
    low_gain = (-2.0, 4.0, 2.0, 8.0)
    via_stack(cell, 2, 7, *low_gain)
    box(cell, METAL[2], 2.0, 5.7, pads["low_gain"][2], 6.3)
    ports["low_gain"] = [(7, *low_gain)]
    box(cell, METAL[2], drains["low_gain_b"][0], 5.7, pads["low_gain_b"][2], 6.3)

    # ENABLE
    # A Metal3 track under the substrate tie to the inverter and to xmhold's gate.
    enable = (-2.0, -5.0, 2.0, -1.0)
    track = (-3.4, -2.8)
    via_stack(cell, 3, 7, *enable)
    box(cell, METAL[3], 2.0, track[0], x - 0.55, track[1])
    for pad_x0, pad_x1, top in ((pads["enable"][0], pads["enable"][2], 6.3), (x - 0.95, x - 0.55, 7.6)):
        via_array(cell, 2, pad_x0, track[0], pad_x1, track[1])
        box(cell, METAL[2], pad_x0, track[0], pad_x1, top)
    ports["enable"] = [(7, *enable)]

    # ENABLE_B
    drain = drains["enable_b"]
    enable_b = (3.2, 3.8)
    via_array(cell, 2, drain[0], enable_b[0], drain[1], enable_b[1])
    box(cell, METAL[3], drain[0], enable_b[0], RIGHT - 2.7, enable_b[1])
    via_array(cell, 2, nhold_gate[0], enable_b[0], nhold_gate[2], enable_b[1])
    ports["enable_b"] = [(3, RIGHT - 3.5, enable_b[0], RIGHT - 2.7, enable_b[1])]

    # LG_ON
    drain = drains["lg_on"]
    lg_on = (6.6, 7.2)
    via_array(cell, 2, drain[0], lg_on[0], drain[1], lg_on[1])
    box(cell, METAL[3], drain[0], lg_on[0], RIGHT - 6.6, lg_on[1])
    ports["lg_on"] = [(3, RIGHT - 7.4, lg_on[0], RIGHT - 6.6, lg_on[1])]

    ports["vss"] = [(1, RAIL_RIGHT - 1.0, 0.0, RAIL_RIGHT, 1.0)]
    ports["vdd"] = [(1, RAIL_RIGHT - 1.0, NTAP_Y, RAIL_RIGHT, NTAP_Y + 1.0)]
    return add_ports(cell, ports, labels)


# GATE FEED SWITCHES
# y = 0 is the bottom of xmfhold's channel. xmlg's drain rises into xrlg's lower head; xrlg's
# upper head goes up to the feed's Metal4 run on Metal3, outside the vss_stage shield.
def draw_feed_switches(labels=False):
    cell = gdstk.Cell("feed_switches")
    ports = {}

    # FILTER HOLD
    hx = 4.0
    hold = single("nmos", 1.0, "top")
    place(cell, hold.cell, hx, 0.0)
    via_stack(cell, 1, 4, hx, 0.1, hx + 0.30, 0.9)
    box(cell, METAL[4], hx, 0.1, hx + 0.30, 7.0)
    via_array(cell, 1, hx + 0.51, 0.05, hx + 0.81, 0.95)
    box(cell, METAL[2], hx + 0.51, 0.1, 10.5, 0.9)
    box(cell, METAL[1], hx + 0.275, 1.2, 7.3, 1.8)
    via_stack(cell, 1, 3, 6.5, 1.2, 7.3, 1.8)

    # SUBSTRATE TIE
    ptap(cell, 0.0, 3.0, 4.0, 4.0)
    via_array(cell, 1, 0.0, 3.0, 4.0, 4.0)
    box(cell, METAL[2], 0.0, 3.1, 10.5, 3.9)

    # LOW-GAIN SWITCH
    lx, ly = 0.0, 6.0
    switch = single("nmos", 4.0, "bottom")
    place(cell, switch.cell, lx, ly)
    via_stack(cell, 1, 4, lx, ly + 0.1, lx + 0.30, ly + 0.9)
    box(cell, METAL[1], lx + 0.275, ly - 0.8, lx + 3.4, ly - 0.2)
    via_stack(cell, 1, 3, lx + 2.6, ly - 0.8, lx + 3.4, ly - 0.2)

    # FILTER
    box(cell, METAL[4], lx - 0.1, ly, 18.0, ly + 1.0)

    # GATE SHUNT
    rx, ry = 0.0, ly + 4.0 + 2.6
    place(cell, kit_device("rhigh", w="1u", l="1.4u", b=0), rx, ry)
    box(cell, METAL[1], lx + 0.51, ly + 4.0, lx + 0.81, ry - 0.13)
    box(cell, METAL[1], rx + 0.02, ry - 0.43, rx + 0.98, ry - 0.13)
    head = (rx + 0.02, ry + 1.4 + 0.13, rx + 0.98, ry + 1.4 + 0.43)
    via_stack(cell, 1, 3, *head)

    ports["filter"] = [(4, 17.0, ly, 18.0, ly + 1.0)]
    ports["vss"] = [(2, 9.5, 0.1, 10.5, 0.9), (2, 9.5, 3.1, 10.5, 3.9)]
    ports["enable_b"] = [(3, 6.5, 1.2, 7.3, 1.8)]
    ports["lg_on"] = [(3, lx + 2.6, ly - 0.8, lx + 3.4, ly - 0.2)]
    ports["gate"] = [(3, *head)]
    return add_ports(cell, ports, labels)
