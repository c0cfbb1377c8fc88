"""Draws the spirx core on SG13G2 and writes build/gds/spirx_core.gds."""

import gdstk

from cgm_bias import draw_bias
from decap import draw_decap
from kit import METAL, OUT, box, pin, place, via_array, via_stack
from lna_stage import draw_stage
from out_buffer import draw_buffer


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
