import gdstk

from kit import METAL, NWELL, Mos, add_ports, box, kit_device, mim_array, place, snap, via_array, via_stack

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
    columns, rows = 4, 3
    mim_array(cell, PLATE_X, PLATE_Y, columns, rows, PLATE, PLATE_PITCH)

    # BOTTOM SUPPLY ENTRY
    box(cell, METAL[6], 0.0, 0.0, 155.0, 8.0)
    for column in (0, 1):
        x = PLATE_X + column * PLATE_PITCH
        box(cell, METAL[6], x + 10.0, 6.0, x + 65.0, PLATE_Y + 5.0)
    via_array(cell, 5, 175.0, 0.0, DECAP_WIDTH, 8.0)
    box(cell, METAL[5], 175.0, 0.0, DECAP_WIDTH, PLATE_Y)

    array_top = PLATE_Y + (rows - 1) * PLATE_PITCH + PLATE

    # DAMPING SWITCH
    # xsw stands in the corner left of the damping bus, under the vdd strip that its sources rise to.
    # Its drains fall on Metal2 over the gate bar and run right into the bus.
    resistor_y = array_top + 6.0  # the bus's old baseline, which the rows above keep
    switch_x, switch_y = 4.0, array_top + 6.0
    switch = Mos("pmos", 240, 0.13, 48, gate="bottom")
    switch.cell.name = "decap_switch"
    place(cell, switch.cell, switch_x, switch_y)
    source_bus = (switch_y + switch.finger + 0.6, switch_y + switch.finger + 2.6)
    drain_bus = (switch_y - 2.4, switch_y - 1.0)
    for index, (x0, x1) in enumerate(switch.strips):
        x0, x1 = switch_x + x0, switch_x + x1
        if index % 2 == 0:
            box(cell, METAL[1], x0, switch_y + switch.finger, x1, source_bus[0])
        else:
            via_array(cell, 1, x0, switch_y + 0.05, x1, switch_y + switch.finger - 0.05)
            box(cell, METAL[2], x0, drain_bus[0], x1, switch_y + switch.finger - 0.05)
    switch_right = switch_x + switch.width
    place(cell, kit_device("ntap1", w=f"{switch.width}u", l="1u"), switch_x, source_bus[0] + 0.4)
    box(cell, NWELL, switch_x - 0.31, switch_y - 0.31, switch_right + 0.31, source_bus[0] + 1.64)
    box(cell, METAL[1], switch_x, source_bus[0], switch_right, source_bus[1])
    via_stack(cell, 1, 6, switch_x, source_bus[0], switch_right, source_bus[1])
    box(cell, METAL[2], switch_x, drain_bus[0], 36.8, drain_bus[1])
    box(cell, METAL[2], 31.0, drain_bus[0], 36.8, resistor_y + 2.0)
    gate_x0, gate_y0, _, gate_y1 = switch.gate
    gate_pad = (1.0, switch_y - 1.0, 2.0, switch_y + 0.4)
    box(cell, METAL[1], gate_pad[0], switch_y + gate_y0, switch_x + gate_x0 + 0.5, switch_y + gate_y1)
    via_stack(cell, 1, 3, *gate_pad)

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
        "vss": [(6, 175.0, 0.0, DECAP_WIDTH, 8.0), (6, 60.0, top, 270.0, DECAP_HEIGHT),
                (2, strip_x0, top, strip_x1, DECAP_HEIGHT)],
        "enable_b": [(3, *gate_pad)],
    }
    return add_ports(cell, ports, labels)
