import gdstk

from kit import METAL, Mos, add_ports, box, kit_device, place, shield, snap, via_array, via_stack

# The buffer's pMOS (xmp) and its bias resistor (xrp) are drawn in the bias's pMOS row.
CC_SIDE = 68.0  # xcc
CP_SIZE = (36.0, 44.5)  # xcp, w and l
CG_SIZE = (23.4, 24.0)  # xcg
CO_SIZE = (26.5, 126.0)  # xco1 and xco2, one MIM device holds at most 5625 um2
RF_SIZE = (2.0, 1.4)  # xrf, w and l
HEIGHT = 72.0
WIDTH = 110.0


# OUTPUT BUFFER
# y = 0 lines up with the bias's bottom. Cc fills the left, with the nMOS and Rf under it (Cc's
# bottom plate is the gate); Cp and Cg stand in a column on the right; Co's two plates run down
# the strip between the decoupling array and the core's right edge.
def draw_buffer(labels=False):
    cell = gdstk.Cell("buffer")

    # INPUT COUPLING CC
    # Its top plate is the stage's drain, which arrives from above on TopMetal2.
    cc_origin = (1.5, 3.0)
    place(cell, kit_device("cmim", w=f"{CC_SIDE}u", l=f"{CC_SIDE}u"), *cc_origin)
    cc_middle = cc_origin[0] + CC_SIDE / 2
    cc_top = cc_origin[1] + CC_SIDE
    drain_tap = (snap(cc_middle - 4.0), snap(cc_top - 7.0), snap(cc_middle + 4.0), snap(cc_top - 1.0))

    # COMMON SOURCE NMOS
    # The gate bar sits below the channel, so the source straps cross it rather than the drain straps.
    mos_x, mos_y = 6.5, 8.0
    mos = Mos("nmos", 250, 0.13, 50, gate="bottom")
    mos.cell.name = "buffer_nmos"
    place(cell, mos.cell, mos_x, mos_y)
    drain_bus = (14.0, 17.0)
    for index, (x0, x1) in enumerate(mos.strips):
        x0, x1 = mos_x + x0, mos_x + x1
        via_array(cell, 1, x0, mos_y, x1, mos_y + mos.finger)
        if index % 2 == 0:
            box(cell, METAL[2], x0, 4.0, x1, mos_y + mos.finger)
        else:
            box(cell, METAL[2], x0, mos_y, x1, drain_bus[0] + 0.5)
    right = mos_x + mos.width

    # GATE NODE
    # A stack from the gate bar's left end up to Cc's bottom plate.
    gate_x0, gate_y0, _, gate_y1 = mos.gate
    gate_pad = (2.8, 6.4, 5.55, 9.0)
    box(cell, METAL[1], *gate_pad)
    via_stack(cell, 1, 5, *gate_pad)
    box(cell, METAL[1], gate_pad[2] - 0.1, mos_y + gate_y0, mos_x + gate_x0 + 0.5, mos_y + gate_y1)

    # DRAIN BUS
    # Metal2 and Metal3 over the drain straps; the pMOS's drain comes in on Metal3 at the left edge,
    # and a Metal3 column at the right takes the drain down to Co.
    drain_column = (73.5, 76.5)
    via_array(cell, 2, 0, drain_bus[0], drain_column[1], drain_bus[1])

    # FEEDBACK RESISTOR
    # xrf stands above the drain bus: its lower head on the drain, its upper head stacked to Cc's
    # bottom plate (the gate).
    rf_x, rf_y = 36.0, 19.0
    rf_w, rf_l = RF_SIZE
    place(cell, kit_device("rppd", w=f"{rf_w}u", l=f"{rf_l}u", b=0), rf_x, rf_y)
    via_array(cell, 1, rf_x + 0.02, rf_y - 0.43, rf_x + rf_w - 0.02, rf_y - 0.13)
    box(cell, METAL[2], rf_x + 0.02, drain_bus[1] - 0.5, rf_x + rf_w - 0.02, rf_y - 0.13)
    head = rf_y + rf_l + 0.13
    box(cell, METAL[1], rf_x + 0.02, head, rf_x + rf_w - 0.02, head + 1.2)
    via_stack(cell, 1, 5, rf_x + 0.02, head + 0.3, rf_x + rf_w - 0.02, head + 1.2)

    # CP AND CG
    # Both top plates are the gate, joined on TopMetal1 and dropped to a Metal5 tab of Cc's bottom
    # plate. Cp's bottom plate is pgate, Cg's is vss_buf.
    cp_origin = (72.5, 27.5)
    place(cell, kit_device("cmim", w=f"{CP_SIZE[0]}u", l=f"{CP_SIZE[1]}u"), *cp_origin)
    cg_origin = (82.0, 0.8)
    place(cell, kit_device("cmim", w=f"{CG_SIZE[0]}u", l=f"{CG_SIZE[1]}u"), *cg_origin)
    box(cell, METAL[5], 69.0, 11.0, 80.0, 16.5)
    via_array(cell, 5, 73.0, 11.5, 79.5, 16.0)
    box(cell, METAL[6], 72.6, 11.5, 90.0, 29.5)

    # PGATE
    # From the bias's row on Metal4 at the left edge, under Cc, to Cp's bottom plate.
    pgate = (30.0, 31.0)
    box(cell, METAL[4], 0, pgate[0], 76.0, pgate[1])
    via_array(cell, 4, 73.0, pgate[0] - 0.5, 76.0, pgate[1] + 0.5)

    # SOURCE RETURN
    # The source bus runs on Metal2 to a stack up to Metal5, which joins Cg's bottom plate and the
    # vss_buf port at the right edge, so the output current does not flow in the shield.
    box(cell, METAL[2], mos_x, 4.0, 84.0, 6.0)
    via_stack(cell, 1, 5, 79.5, 0.5, 84.0, 6.0)
    box(cell, METAL[5], 79.5, 0.5, WIDTH, 6.0)
    vss_buf = (WIDTH - 2.5, 0.8, WIDTH, 6.0)

    # OUTPUT COUPLING CO
    # Two plates in the strip below, top plates (drain) joined on TopMetal1, bottom plates (rfout)
    # on Metal5. The drain column drops beside Cg and rises to TopMetal1 above the first plate.
    co_x = 82.5
    co_w, co_l = CO_SIZE
    co1_y = snap(-2.0 - co_l)
    co2_y = snap(co1_y - 2.5 - co_l)
    plate = kit_device("cmim", w=f"{co_w}u", l=f"{co_l}u")
    place(cell, plate, co_x, co1_y)
    place(cell, plate, co_x, co2_y)
    box(cell, METAL[3], drain_column[0], -4.2, drain_column[1], drain_bus[1])
    via_stack(cell, 3, 6, drain_column[0], -4.2, 80.5, -1.2)
    box(cell, METAL[6], drain_column[0], -4.2, 95.0, -1.2)
    box(cell, METAL[6], co_x + 1.5, co1_y - 3.0, co_x + co_w - 1.5, co1_y + 1.0)
    box(cell, METAL[5], co_x - 0.5, co2_y + co_l, co_x + co_w + 0.5, co1_y)
    rfout = (snap(WIDTH - 10.0), snap(co2_y - 9.0), WIDTH, snap(co2_y - 4.0))
    box(cell, METAL[5], co_x + 5.0, rfout[1], WIDTH, co2_y)

    # SUBSTRATE TIE
    # The tie is vss, the substrate; it drops to the decoupling array's Metal2 collector below.
    place(cell, kit_device("ptap1", w=f"{mos.width}u", l="1u"), mos_x, 1.0)
    box(cell, METAL[1], mos_x, 0.6, right, 2.4)
    via_array(cell, 1, mos_x, 0.6, mos_x + 10.0, 2.4)

    # VSS_BUF SHIELD
    # Magic puts every wire's capacitance to the substrate on vss, whose pad bounces with the supply
    # and the digital core. This Metal1 comb, on the source's own return vss_buf, lies under Co's
    # plates, so their capacitance returns where the output current does. It touches no substrate tie.
    shield(cell, 81.5, rfout[1], WIDTH, -1.5, "top")
    box(cell, METAL[1], 81.5, -3.5, 84.0, 6.0)

    ports = {
        "drain": [(6, *drain_tap)],
        "bufdrain": [(3, 0.0, drain_bus[0], 1.0, drain_bus[1])],
        "pgate": [(4, 0.0, pgate[0], 1.0, pgate[1])],
        "rfout": [(5, *rfout)],
        "vss_buf": [(5, *vss_buf)],
        "vss": [(2, mos_x, 0.6, mos_x + 10.0, 2.4)],
    }
    return add_ports(cell, ports, labels)
