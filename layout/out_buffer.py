import gdstk

from kit import METAL, Mos, add_ports, box, kit_device, place, via_array, via_stack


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
