import math

import gdstk

from kit import METAL, Mos, add_ports, box, kit_device, place, shield, snap, via_array, via_stack

CC_SIDE = 29.3  # xcc
RF_LENGTH = 28.0  # xrf, 1 um wide
STOP_WIDTH = 8.0  # xrstop, 0.5 um long
RUP_LENGTH = 45.0  # xrup
RUP_WIDTH = 0.5
CO_SIDE = 60.0  # xco
HEIGHT = 70.0


# OUTPUT BUFFER
# y = 0 lines up with the bias's bottom, whose Metal5 vdd rail runs on into the buffer's left edge.
def draw_buffer(labels=False):
    cell = gdstk.Cell("buffer")

    # LEVEL SHIFT RESISTOR
    # xrup stands at the left edge: vdd at its foot on the rail, the gate at its head beside Cc.
    rup_x, rup_y = 1.0, 4.6
    place(cell, kit_device("rppd", w=f"{RUP_WIDTH}u", l=f"{RUP_LENGTH}u", b=0), rup_x, rup_y)
    box(cell, METAL[5], 0, 0, rup_x + 1.5, 3.4)
    box(cell, METAL[1], rup_x + 0.02, 0.3, rup_x + 0.98, rup_y - 0.13)
    via_stack(cell, 1, 5, rup_x + 0.02, 0.3, rup_x + 0.98, 3.1)
    rup_top = rup_y + RUP_LENGTH
    box(cell, METAL[1], rup_x + 0.02, rup_top + 0.13, rup_x + 0.98, rup_top + 2.4)
    via_stack(cell, 1, 5, rup_x + 0.02, rup_top + 0.4, rup_x + 0.98, rup_top + 2.4)

    # INPUT COUPLING CC
    # Its top plate is the stage's drain, which arrives from above on TopMetal2.
    cc_origin = (4.0, snap(HEIGHT - 2.0 - CC_SIDE))
    place(cell, kit_device("cmim", w=f"{CC_SIDE}u", l=f"{CC_SIDE}u"), *cc_origin)
    box(cell, METAL[5], rup_x + 0.02, rup_top + 0.4, cc_origin[0] + 1.0, rup_top + 2.4)
    cc_middle = cc_origin[0] + CC_SIDE / 2
    drain_tap = (snap(cc_middle - 4.0), snap(cc_origin[1] + CC_SIDE - 7.0), snap(cc_middle + 4.0),
                 snap(cc_origin[1] + CC_SIDE - 1.0))

    # COMMON SOURCE
    # The gate bar sits below the channel, so the source straps cross it rather than the drain straps.
    mos_x, mos_y = 6.5, 8.0
    mos = Mos("nmos", 125, 0.13, 50, gate="bottom")
    mos.cell.name = "buffer_nmos"
    place(cell, mos.cell, mos_x, mos_y)
    for index, (x0, x1) in enumerate(mos.strips):
        x0, x1 = mos_x + x0, mos_x + x1
        via_array(cell, 1, x0, mos_y, x1, mos_y + mos.finger)
        if index % 2 == 0:
            box(cell, METAL[2], x0, 4.0, x1, mos_y + mos.finger)
        else:
            box(cell, METAL[2], x0, mos_y, x1, 11.3)
    right = mos_x + mos.width

    # GATE NODE
    # Cc's bottom plate runs down on Metal5 to a stack beside the gate bar's left end.
    gate_x0, gate_y0, _, gate_y1 = mos.gate
    gate_pad = (2.8, 6.4, 5.55, 9.0)
    box(cell, METAL[1], *gate_pad)
    via_stack(cell, 1, 5, *gate_pad)
    box(cell, METAL[5], gate_pad[0], gate_pad[1], gate_pad[2], cc_origin[1])

    # GATE STOPPER
    # xrstop stands between the pad and the gate bar, its body along x. The body and the gate head
    # lie under the pad's Metal1 to keep xmn close to the pad.
    stop_x = snap(gate_pad[2] + 0.1)
    stop_y = snap(mos_y + (gate_y0 + gate_y1) / 2 - STOP_WIDTH / 2)
    stop = kit_device("rppd", w=f"{STOP_WIDTH}u", l="0.5u", b=0)
    cell.add(gdstk.Reference(stop, (stop_x, stop_y), rotation=math.pi / 2))
    box(cell, METAL[1], stop_x - 0.93, stop_y + 0.02, gate_pad[2], stop_y + STOP_WIDTH - 0.02)
    box(cell, METAL[1], stop_x + 0.13, mos_y + gate_y0, mos_x + gate_x0 + 0.5, mos_y + gate_y1)

    # FEEDBACK RESISTOR
    # xrf lies under Cc, its body along x: the gate head on the left, the drain head on the right.
    rf_y = 18.0
    rf_x = snap(mos_x + 0.5 + RF_LENGTH)
    cell.add(gdstk.Reference(kit_device("rppd", w="1u", l=f"{RF_LENGTH}u", b=0), (rf_x, rf_y), rotation=math.pi / 2))
    gate_head = (rf_x - RF_LENGTH - 0.43, rf_y + 0.02, rf_x - RF_LENGTH - 0.13, rf_y + 0.98)
    drain_head = (rf_x + 0.13, rf_y + 0.02, rf_x + 0.43, rf_y + 0.98)
    box(cell, METAL[1], gate_pad[0], gate_head[1], gate_head[2], gate_head[3])
    via_stack(cell, 1, 5, gate_pad[0], gate_head[1], gate_pad[2], gate_head[3])
    via_array(cell, 1, *drain_head)
    box(cell, METAL[2], rf_x, 13.5, rf_x + 0.6, drain_head[3])

    # DRAIN BUS TO CO
    # The load's drain comes in on Metal3 at the left edge from the bias's pMOS row.
    co_x, co_y = 44.0, 7.5
    drain_bus = (11.2, 14.2)
    via_array(cell, 2, 0, drain_bus[0], co_x - 2.0, drain_bus[1])
    via_stack(cell, 2, 6, 36.0, drain_bus[0], co_x - 2.0, drain_bus[1])
    box(cell, METAL[6], 36.0, drain_bus[0], co_x + 3.0, drain_bus[1])

    # OUTPUT COUPLING CO
    place(cell, kit_device("cmim", w=f"{CO_SIDE}u", l=f"{CO_SIDE}u"), co_x, co_y)
    width = snap(co_x + CO_SIDE + 6.0)
    rfout = (snap(co_y + CO_SIDE / 2 - 12.0), snap(co_y + CO_SIDE / 2 + 12.0))
    box(cell, METAL[5], co_x + CO_SIDE, rfout[0], width, rfout[1])

    # SUBSTRATE TIE
    # The tie is vss, the substrate; it drops to the decoupling array's Metal2 collector below.
    place(cell, kit_device("ptap1", w=f"{mos.width}u", l="1u"), mos_x, 1.0)
    box(cell, METAL[1], mos_x, 0.6, right, 2.4)
    via_array(cell, 1, mos_x, 0.6, mos_x + 10.0, 2.4)

    # VSS_BUF SHIELD
    # Magic puts every wire's capacitance to the substrate on vss, whose pad bounces with the supply
    # and the digital core. This Metal1 comb, on the source's own return vss_buf, lies under Co's
    # bottom plate (rfout), the drain bus from the common source to Co and the rfout tab, so their
    # capacitance returns where the output current does. It touches no substrate tie.
    shield_x = 36.0
    shield(cell, shield_x, 0.5, width, HEIGHT - 0.5, "bottom")

    # SOURCE RETURN
    # The source bus runs on Metal2 to TopMetal1 under Co's lower edge to the vss_buf port, so the
    # 5 mA of the output stage does not flow in the shield.
    box(cell, METAL[2], mos_x, 4.0, shield_x + 1.0, 6.0)
    via_array(cell, 1, shield_x, 0.8, width, 5.3)
    via_stack(cell, 2, 6, snap(right + 1.0), 0.8, width, 5.3)
    vss_buf = (width - 4.0, 0.8, width, 5.3)

    ports = {
        "drain": [(6, *drain_tap)],
        "bufdrain": [(3, 0.0, drain_bus[0], 1.0, drain_bus[1])],
        "rfout": [(5, width - 4.0, rfout[0], width, rfout[1])],
        "vss_buf": [(6, *vss_buf)],
        "vdd": [(5, 0.0, 0.0, 1.0, 3.4)],
        "vss": [(2, mos_x, 0.6, mos_x + 10.0, 2.4)],
    }
    return add_ports(cell, ports, labels)
