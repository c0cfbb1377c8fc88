"""Draws the spirx core on SG13G2 and writes build/gds/spirx_core.gds."""

import gdstk

from cgm_bias import draw_bias
from decap import draw_decap
from kit import METAL, OUT, box, pin, place, snap, via_array, via_stack
from lna_stage import draw_low_gain, draw_stage
from mode_drivers import draw_feed_switches, draw_modes
from out_buffer import draw_buffer


# CORE
# The stage runs along the top edge: Cin at the left with rfin on the left edge, M1 and its tank,
# then the six plates of the stage supply, so that source, drain, vdd_stage and vss_stage leave the
# top edge side by side for the transformer. The bias and the buffer sit under the plates, the
# buffer against the right edge with vss_buf; its output plates run down the strip between the
# decoupling array and the right edge to rfout. The decoupling array fills the bottom, where vdd and
# vss enter.
DECAP_AT = (30.0, 0.0)
BIAS_Y = 302.0  # the buffer shares this baseline, so the bias's Metal5 vdd rail runs on into it
BUFFER_GAP = 6.0  # bias to buffer, room for the load's drain
PLATES_CLEAR = 408.0  # lowest edge of the stage's plates, above the bias, the buffer and the low-gain shunt
MODES_AT = (-6.0, 276.0)  # beside the supply entry, with enable and low_gain on the left edge
FEED_SWITCHES_AT = (-12.26, 326.0)  # from the bias's left edge, under the gate feed's Metal4 run
LOW_GAIN_AT = (-131.2, 338.0)  # from the buffer's left edge, under the stage's plates, beside Cc
CORE_LEFT = -8.0
EDGE = 4.0  # plates to the right edge


def port_at(ports, net, origin, index=0):
    level, x0, y0, x1, y1 = ports[net][index]
    return level, x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1]


def draw_core():
    core = gdstk.Cell("spirx_core")
    cells = {name: draw() for name, draw in (("decap", draw_decap), ("bias", draw_bias),
                                               ("stage", draw_stage), ("buffer", draw_buffer),
                                               ("modes", draw_modes), ("feed", draw_feed_switches),
                                               ("low_gain", draw_low_gain))}

    # ORIGINS
    _, _, outline_y0, outline_x1, outline_y1 = cells["stage"][1]["outline"][0]
    stage_at = (0.0, snap(PLATES_CLEAR - outline_y0))
    core_top = snap(stage_at[1] + outline_y1)
    core_right = snap(outline_x1 + EDGE)
    buffer_width = cells["buffer"][0].bounding_box()[1][0]
    bias_width = cells["bias"][0].bounding_box()[1][0]
    buffer_at = (snap(core_right - buffer_width), BIAS_Y)
    bias_at = (snap(buffer_at[0] - BUFFER_GAP - bias_width), BIAS_Y)
    # The feed's switches meet the bias's filter pad, so they move with the bias when the stage widens.
    feed_at = (snap(bias_at[0] + FEED_SWITCHES_AT[0]), FEED_SWITCHES_AT[1])
    low_gain_at = (snap(buffer_at[0] + LOW_GAIN_AT[0]), LOW_GAIN_AT[1])
    origins = {"decap": DECAP_AT, "bias": bias_at, "stage": stage_at, "buffer": buffer_at,
               "modes": MODES_AT, "feed": feed_at, "low_gain": low_gain_at}
    blocks = {}
    for name, (cell, ports) in cells.items():
        place(core, cell, *origins[name])
        blocks[name] = (ports, origins[name])

    def at(block, net, index=0):
        ports, origin = blocks[block]
        return port_at(ports, net, origin, index)

    bx = bias_at[0]
    stage_y = stage_at[1]

    # GATE FEED TO CIN
    # A TopMetal1 tab drops from the left end of Cin's lower edge; the feed runs down on Metal2 and
    # crosses to the bias's gate head on Metal4, over the vss drop on Metal2 and the replica's Metal3.
    _, _, gy0, _, _ = at("bias", "gate")
    _, ex0, _, _, ey1 = at("stage", "gate")
    tab = (ex0, snap(ex0 + 2.0))
    run = (snap(ex0 - 3.0), snap(ex0 - 2.0))
    head = (snap(bx + 0.1), gy0, snap(bx + 1.1), snap(gy0 + 1.0))
    box(core, METAL[6], tab[0], stage_y + 0.4, tab[1], ey1)
    via_stack(core, 2, 6, tab[0], stage_y + 0.4, tab[1], stage_y + 3.4)
    box(core, METAL[2], run[0], stage_y + 0.4, tab[1], stage_y + 3.4)
    box(core, METAL[2], run[0], head[1], run[1], stage_y + 3.4)
    via_stack(core, 2, 4, run[0], head[1], run[1], head[3])
    box(core, METAL[4], run[0], head[1], head[2], head[3])
    via_stack(core, 1, 4, *head)
    # vss_stage under the feed, for the reason given at the stage's shield. The run keeps 7.5 um of
    # shield on each side and stays well clear of the vss drop, because the fringe past a narrow
    # shield and the sidewall to the drop both land on vss. The shield joins only the first strip
    # of the stage's comb.
    box(core, METAL[1], CORE_LEFT + 8.0, gy0 - 3.0, tab[1] + 3.5, stage_y + 1.0)
    box(core, METAL[1], CORE_LEFT + 8.0, gy0 - 3.0, bx - 1.0, head[3] + 3.0)

    # REPLICA
    _, rx0, _, rx1, _ = at("stage", "replica")
    _, _, ry0, _, ry1 = at("bias", "replica")
    channel = snap(stage_y - 8.0)
    box(core, METAL[3], rx0, channel - 1.0, rx1, stage_y + 1.0)
    box(core, METAL[3], bx - 1.8, channel - 1.0, rx1, channel)
    box(core, METAL[3], bx - 1.8, ry0, bx - 0.8, channel)
    box(core, METAL[3], bx - 1.8, ry0, bx + 0.5, ry1)

    # VSS OF THE STAGE AND THE BIAS
    # The ring of M1 and the bias's left tie join on Metal2 and drop to the decoupling array's
    # Metal2 collector under the bias.
    _, sx0, _, sx1, _ = at("stage", "vss")
    _, _, vy0, _, vy1 = at("bias", "vss")
    collector = at("decap", "vss", 2)
    channel = snap(stage_y - 12.0)
    box(core, METAL[2], sx0, channel - 1.5, sx1, stage_y + 1.0)
    box(core, METAL[2], bx - 3.0, channel - 1.5, sx1, channel)
    box(core, METAL[2], bx - 3.0, collector[4] - 1.0, bx - 2.0, channel)
    box(core, METAL[2], bx - 3.0, vy0, bx + 0.5, vy1)
    box(core, METAL[2], bx - 3.0, collector[4] - 1.0, max(bx - 2.0, collector[1] + 6.0), BIAS_Y - 2.5)

    # VDD OF THE BIAS
    _, ux0, uy0, ux1, _ = at("decap", "vdd", 1)
    _, _, ry0, _, ry1 = at("bias", "vdd")
    reach = max(ux1, bx + 8.5)
    box(core, METAL[6], ux0, uy0, ux1, ry1 - 0.2)
    box(core, METAL[6], ux0, ry0 + 0.2, reach, ry1 - 0.2)
    via_array(core, 5, bx + 0.5, ry0 + 0.2, reach, ry1 - 0.2)

    # VDD OF THE STAGE
    # A TopMetal2 riser from the bias's rail to xrfilt's foot.
    _, fx0, fy0, fx1, fy1 = at("stage", "vdd")
    via_array(core, 5, fx0, ry0 + 0.2, fx1, ry1 - 0.2)
    via_array(core, 6, fx0, ry0 + 0.2, fx1, ry1 - 0.2)
    via_array(core, 6, fx0, fy0, fx1, fy1)
    box(core, METAL[7], fx0, ry0 + 0.2, fx1, fy1)

    # BUFFER PMOS DRAIN
    # Up the gap on Metal3 from the bias's row to the buffer's drain bus.
    _, lx0, ly0, lx1, ly1 = at("bias", "bufdrain")
    _, dx0, dy0, dx1, dy1 = at("buffer", "bufdrain")
    gap = (snap(lx1 + 1.0), snap(lx1 + 3.0))
    box(core, METAL[3], lx0, ly0, gap[1], ly1)
    box(core, METAL[3], gap[0], ly0, gap[1], dy1)
    box(core, METAL[3], gap[0], dy0, dx1, dy1)
    # The buffer's pMOS gate (pgate) leaves the bias's row on Metal2 and rises to Metal4 in the gap.
    _, gx0, gy0, gx1, gy1 = at("bias", "pgate")
    _, hx0, hy0, hx1, hy1 = at("buffer", "pgate")
    riser = (snap(gap[1] + 0.4), snap(gap[1] + 1.4))
    box(core, METAL[2], gx0, gy0, riser[1], gy1)
    via_stack(core, 2, 4, riser[0], gy0, riser[1], gy1)
    box(core, METAL[4], riser[0], gy0, riser[1], hy1)
    box(core, METAL[4], riser[0], hy0, hx1, hy1)
    # The buffer's substrate tie drops to the collector's right end, along the gap above the array.
    _, wx0, wy0, wx1, wy1 = at("buffer", "vss")
    landing = min(wx0, snap(collector[3] - 6.0))
    box(core, METAL[2], wx0, collector[4] + 0.6, wx1, wy1)
    box(core, METAL[2], landing, collector[4] + 0.6, wx1, BIAS_Y - 3.0)
    box(core, METAL[2], landing, collector[4] - 1.0, landing + 4.0, BIAS_Y - 3.0)

    # DRAIN TO THE BUFFER
    # TopMetal2 from the collector over the vdd_stage plates, then down onto Cc's top plate.
    _, tx0, ty0, tx1, ty1 = at("stage", "drain_tap")
    _, cx0, cy0, cx1, cy1 = at("buffer", "drain")
    via_array(core, 6, tx0, ty0, tx1, ty1)
    via_array(core, 6, cx0, cy0, cx1, cy1)
    box(core, METAL[7], tx0, ty0, cx1, ty1)
    box(core, METAL[7], cx0, cy0, cx1, ty1)

    # TOP EDGE: SOURCE, DRAIN, VDD_STAGE, VSS_STAGE
    for net in ("source", "drain", "vdd_stage", "vss_stage"):
        _, x0, y0, x1, y1 = at("stage", net)
        via_array(core, 6, x0, y0, x1, y1)
        pin(core, 7, net, x0, y0, x1, core_top)

    # INPUT AND OUTPUT PORTS
    _, ax0, ay0, ax1, ay1 = at("stage", "rfin")
    box(core, METAL[5], CORE_LEFT, ay0, ax1, ay1)
    via_stack(core, 5, 7, CORE_LEFT, ay0, ax0 - 1.0, ay1)
    pin(core, 7, "rfin", CORE_LEFT, ay0, ax0 - 1.0, ay1)
    # vss_stage under the rfin lead, joined to the stage's shield
    box(core, METAL[1], CORE_LEFT, ay0 - 2.0, ax0 + 0.5, ay1 + 2.0)
    _, ox0, oy0, ox1, oy1 = at("buffer", "rfout")
    via_stack(core, 5, 7, ox0, oy0, ox1, oy1)
    pin(core, 7, "rfout", ox0, oy0, ox1, oy1)
    _, ox0, oy0, ox1, oy1 = at("buffer", "vss_buf")
    via_stack(core, 5, 7, ox0, oy0, ox1, oy1)
    pin(core, 7, "vss_buf", ox0, oy0, ox1, oy1)

    # SUPPLY ENTRY
    for net in ("vdd", "vss"):
        _, x0, y0, x1, y1 = at("decap", net, 0)
        via_array(core, 6, x0, y0, x1, y1)
        pin(core, 7, net, x0, y0, x1, y1)

    # MODE PINS AND DRIVER SUPPLIES
    for net in ("enable", "low_gain"):
        pin(core, 7, net, *at("modes", net)[1:])
    # The tie rail joins the vss drop, carried down to it, and the well tie rail rises to the
    # decoupling array's vdd strip.
    _, tx0, ty0, _, ty1 = at("modes", "vss")
    box(core, METAL[1], tx0, ty0, bx - 2.0, ty1)
    via_array(core, 1, bx - 3.0, ty0, bx - 2.0, ty1)
    box(core, METAL[2], bx - 3.0, ty0, bx - 2.0, collector[4])
    _, _, ny0, nx1, ny1 = at("modes", "vdd")
    via_stack(core, 1, 6, nx1 - 5.0, ny0 - 0.5, ux0 + 2.0, ny1 + 0.5)

    # ENABLE_B
    # A Metal3 column from the damping switch's gate past the drivers to the filter hold, and a
    # Metal4 track in the gap above the decoupling array to the bias's start-up.
    _, column, _, column_right, _ = at("modes", "enable_b")
    _, gx0, gy0, gx1, gy1 = at("decap", "enable_b")
    _, hx0, hold_bottom, hx1, hold_top = at("feed", "enable_b")
    box(core, METAL[3], column, gy0, gx1, gy1)
    box(core, METAL[3], column, gy0, column_right, hold_top)
    box(core, METAL[3], min(column, hx0), hold_bottom, max(column_right, hx1), hold_top)
    trunk = (snap(collector[4] + 1.0), snap(collector[4] + 2.6))
    via_array(core, 3, column, trunk[0], column_right, trunk[1])
    _, ex0, ey0, ex1, ey1 = at("bias", "enable_b")
    box(core, METAL[4], column, trunk[0], ex1, trunk[1])
    box(core, METAL[4], ex0, trunk[0], ex1, ey1)

    # PBIAS AND NBIAS HOLDS
    # Metal2 up beside the vss drop, then Metal4 over it onto the bias's columns.
    for net, width, y0 in (("pbias", 0.6, 309.5), ("nbias", 0.55, 312.0)):
        _, _, py0, px1, _ = at("modes", net)
        x0 = snap(px1 - width)
        _, cx0, _, cx1, _ = at("bias", net)
        box(core, METAL[2], x0, py0, px1, y0 + 1.0)
        via_stack(core, 2, 4, x0, y0, px1, y0 + 1.0)
        box(core, METAL[4], x0, y0, cx1, y0 + 1.0)
        via_array(core, 3, cx0, y0, cx1, y0 + 1.0)

    # LG_ON
    # A Metal3 column past the feed's switch, then Metal4 under the stage to xmlg's gate.
    _, lx0, ly0, lx1, _ = at("modes", "lg_on")
    _, sx0, sy0, sx1, sy1 = at("low_gain", "lg_on")
    box(core, METAL[3], lx0, ly0, lx1, sy1)
    _, kx0, ky0, kx1, ky1 = at("feed", "lg_on")
    box(core, METAL[3], min(lx0, kx0), ky0, max(lx1, kx1), ky1)
    via_array(core, 3, lx0, sy0, lx1, sy1)
    box(core, METAL[4], lx0, sy0, sx1, sy1)

    # GATE FEED SWITCHES
    _, fx0, fy0, fx1, _ = at("feed", "gate")
    box(core, METAL[3], fx0, fy0, fx1, head[3])
    via_array(core, 3, fx0, head[1], fx1, head[3])

    # LOW-GAIN SHUNT
    # The plates' top plates join Cc's (the drain) on TopMetal1; xmlg's sources rise into the
    # stage plates' bottom plates, and its body tie drops to the bias's substrate tie.
    _, dx0, dy0, _, dy1 = at("low_gain", "drain")
    box(core, METAL[6], dx0, dy0, buffer_at[0] + 2.5, dy1)
    _, vx0, vy0, vx1, _ = at("low_gain", "vss_stage")
    box(core, METAL[5], vx0, vy0, vx1, PLATES_CLEAR + 1.5)
    _, wx0, wy0, wx1, wy1 = at("low_gain", "vss")
    _, bvx0, bvy0, _, _ = at("bias", "vss", 1)
    box(core, METAL[2], bvx0 + 0.3, bvy0, bvx0 + 1.3, wy1)
    box(core, METAL[2], wx0, wy0, bvx0 + 1.3, wy1)
    return core


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    core = draw_core()
    library = gdstk.Library("spirx_core")
    library.add(core, *core.dependencies(True))
    library.write_gds(str(OUT / "spirx_core.gds"))


if __name__ == "__main__":
    main()
