import math

import gdstk

from kit import CONT, GATPOLY, METAL, NWELL, Mos, add_ports, box, kit_device, snap, via_array, via_stack

# The gate feed's devices are drawn in this block, except its replica xmrep, which is a row of the stage.

# PMOS ROW
PMOS_FINGER = 2.0
PMOS_LENGTH = 0.3
PMOS_GROUPS = [("pbias", 2), ("nbias", 2), ("replica", 14), ("bufdrain", 94)]  # xmpref, xmpmir, xmmir, xmp
# xmp, the buffer's amplifying pMOS, has a gate of its own (pgate): a dummy finger splits the bar before it.
PGATE_RESISTOR = 11.0  # xrp, rhigh 0.5 um wide, from the mirror's bar to xmp's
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
def bias_row(cell, kind, finger, length, strip_nets, dummy, x, y, gate_side="top", bar_width=0.26, narrow=()):
    """One kit MOS with one poly bar per run of active fingers and a shorted pad on each dummy.

    strip_nets names the net of every source/drain strip, left to right. A dummy finger gets its
    gate contacted on the side away from the bar and joined on Metal1 to its two strips, which
    must carry one net. The Metal1 of the bar may be widened away from the channel. Strips of the
    nets in narrow keep the PCell's 0.16 um Metal1, the others are widened to 0.30 um. Returns the
    0.30 um slot (x0, x1) of every strip and the gate bar's Metal1 extent.
    """
    count = len(dummy)
    pitch = length + 0.38
    device = kit_device(kind, w=f"{snap(finger * count)}u", l=f"{length}u", ng=count)
    cell.add(gdstk.Reference(device, (x, y)))

    strips = []
    for index in range(count + 1):
        x0 = x + index * pitch
        if strip_nets[index] not in narrow:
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
    rail_top = 2.9  # 0.9 um below the pMOS row, away from the drain strip ends
    pmos_y = 3.8
    nmos_y = 14.0
    tap_y = 20.2
    band_y = 23.0

    # PMOS ROW
    pmos_x = 2.0
    pmos_nets = ["vdd"] * (PMOS_DUMMIES + 1)
    pmos_dummy = [True] * PMOS_DUMMIES
    for net, fingers in PMOS_GROUPS:
        if net == "bufdrain":
            pmos_nets.append("vdd")
            pmos_dummy.append(True)
        for _ in range(fingers // 2):
            pmos_nets += [net, "vdd"]
            pmos_dummy += [False, False]
    pmos_nets += ["vdd"] * PMOS_DUMMIES
    pmos_dummy += [True] * PMOS_DUMMIES
    # The strips of vdd and of the load's drain keep the PCell's narrow Metal1, and the drain strips
    # widen only under their two rows of Via1, because every drain strip stands between two vdd
    # strips and their sidewall capacitance is most of the drain's to vdd.
    pmos_strips, pmos_bar = bias_row(
        cell, "pmos", PMOS_FINGER, PMOS_LENGTH, pmos_nets, pmos_dummy, pmos_x, pmos_y, "top", bar_width=1.0,
        narrow=("vdd", "bufdrain"))
    pmos_end = pmos_strips[-1][1]
    track = (pmos_y + 0.3, pmos_y + PMOS_FINGER - 0.3)
    drain_track = (pmos_y + 0.3, pmos_y + 1.3)

    for (x0, x1), net in zip(pmos_strips, pmos_nets):
        if net == "vdd":
            box(cell, METAL[1], x0 + 0.07, rail_top - 0.5, x1 - 0.07, pmos_y)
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
    strip_vias(cell, pmos_strips, pmos_nets, "bufdrain", *drain_track)
    via_array(cell, 2, replica_strips[0][0], track[0], replica_strips[-1][1], track[1])
    via_array(cell, 2, drain_strips[0][0], drain_track[0], drain_strips[-1][1], drain_track[1])

    # PGATE
    # xrp lies across the split, its body along x 2.6 um above the bars: its left head drops to the
    # mirror's bar (pbias), its right head to xmp's. A Metal2 track takes pgate to the right edge.
    first = pmos_nets.index("bufdrain") - 1  # xmp's first finger
    xmp_left = pmos_x + 0.34 + first * (PMOS_LENGTH + 0.38) + PMOS_LENGTH / 2
    bar_top = pmos_bar[3]
    rxp, ryp = snap(xmp_left), snap(bar_top + 1.6)
    cell.add(gdstk.Reference(kit_device("rhigh", w="0.5u", l=f"{PGATE_RESISTOR}u", b=0), (rxp, ryp), rotation=math.pi / 2))
    box(cell, METAL[1], rxp - PGATE_RESISTOR - 0.41, bar_top - 0.3, rxp - PGATE_RESISTOR - 0.15, ryp + 0.48)
    box(cell, METAL[1], rxp + 0.15, bar_top - 0.3, rxp + 0.41, ryp + 0.48)
    xmp_right = [strip for strip, name in zip(pmos_strips, pmos_nets) if name == "bufdrain"][-1][0]
    pgate_via = (snap(xmp_right - 2.0), pmos_bar[1], snap(xmp_right), bar_top)
    via_array(cell, 1, *pgate_via)
    pgate_track = (snap(bar_top + 2.6), snap(bar_top + 3.6))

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
    pull_tie_y = pull_y + 1.6
    cell.add(gdstk.Reference(kit_device("ntap1", w="4u", l="1u"), (pull_x, pull_tie_y)))
    box(cell, NWELL, pull_x - 0.31, pull_y - 0.31, pull_drain[1] + 0.31, pull_tie_y + 1.24)
    box(cell, METAL[1], pull_source[0], pull_y, pull_source[1], pull_tie_y + 0.1)
    box(cell, METAL[1], pull_drain[0], pull_y, pull_drain[1], pull_y + 1.2)
    via_stack(cell, 1, 3, pull_drain[0], pull_y + 0.4, pull_drain[1], pull_y + 1.2)
    via_stack(cell, 1, 5, pull_x + 0.03, pull_tie_y + 0.03, pull_x + 3.97, pull_tie_y + 0.97)

    # POWER-DOWN
    # xmpull's gate and xmshold's take enable_b from a pad below the pull device, which a Metal4
    # track joins to the right edge.
    pull_middle = (pull_gate[0] + pull_gate[2]) / 2
    hold_pad = (snap(pull_middle - 0.6), tap_y + 2.3, snap(pull_middle + 0.5), tap_y + 4.3)
    box(cell, METAL[1], *hold_pad)
    via_stack(cell, 1, 4, *hold_pad)
    box(cell, METAL[1], pull_gate[0], hold_pad[3] - 0.1, pull_gate[2], pull_gate[3])
    hold_x, hold_y = snap(pull_middle + 1.9), tap_y + 2.6
    hold = Mos("nmos", 1.0, 0.13, 1, gate="top")
    cell.add(gdstk.Reference(hold.cell, (hold_x, hold_y)))
    box(cell, METAL[1], hold_x, tap_y + 0.9, hold_x + 0.30, hold_y)
    box(cell, METAL[1], hold_pad[2] - 0.1, hold_y + 1.2, hold_x + 0.535, hold_pad[3])
    via_array(cell, 1, hold_x + 0.51, hold_y + 0.05, hold_x + 0.81, hold_y + 0.95)
    box(cell, METAL[2], hold_x + 0.51, hold_y + 0.1, sense_strip[1], hold_y + 0.9)
    via_array(cell, 2, sense_strip[0], hold_y + 0.1, sense_strip[1], hold_y + 0.9)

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
    # The stack from Metal1 to Metal5 keeps to the lower half of the rail, 2.4 um below the load's
    # drain track, because its Metal2 and Metal3 couple the track to vdd along the whole row.
    box(cell, METAL[1], 0, 0, width, rail_top)
    via_stack(cell, 1, 5, 0.3, 0.2, width - 4.0, 1.7)
    box(cell, METAL[5], 0, 0, width, 2.4)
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
    # Only as tall as the drain's track, because over the gate bar and the vdd strips it couples the
    # output's swing into pbias and vdd, whose bounce reaches the input through the substrate.
    bus = (drain_strips[0][0], drain_track[0], width, drain_track[1])
    box(cell, METAL[3], *bus)
    ports["bufdrain"] = [(3, width - 1.0, bus[1], width, bus[3])]
    box(cell, METAL[2], pgate_via[0], pgate_via[1], pgate_via[2], pgate_track[1])
    box(cell, METAL[2], pgate_via[0], pgate_track[0], width, pgate_track[1])
    ports["pgate"] = [(2, width - 1.0, pgate_track[0], width, pgate_track[1])]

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

    box(cell, METAL[4], hold_pad[0], hold_pad[1], width, hold_pad[1] + 1.0)
    ports["enable_b"] = [(4, width - 1.0, hold_pad[1], width, hold_pad[1] + 1.0)]
    ports["pbias"] = [(3, pbias_strip[0], track[0], pbias_strip[1], pbias_track[1])]
    ports["nbias"] = [(3, nbias_strip[0], track[0], nbias_strip[1], nmos_bar[0])]
    ports["vdd"] = [(5, 0, 0, width, 2.4)]
    ports["vss"] = [(2, 0, tap_y, 1.0, tap_y + 1.0), (2, width - 1.0, tap_y, width, tap_y + 1.0)]

    return add_ports(cell, ports, labels)

