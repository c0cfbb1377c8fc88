import hashlib
import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk

KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path.append(str(KLAYOUT_TECH / "python"))
sys.path.append(str(KLAYOUT_TECH / "python/pycell4klayout-api/source/python"))

# The PCell library writes preprocessed modules under one fixed name in the temporary folder,
# so drawings that run side by side take a temporary folder each.
tempfile.tempdir = tempfile.mkdtemp(prefix="spirx_pcells_")

import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCell library

OUT = Path("build/gds")

# LAYERS
ACTIV = 1
GATPOLY = 5
CONT = 6
NSD = 7
PSD = 14
NWELL = 31
MIM = 36
VMIM = 129
EXTBLOCK = 111
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126, 7: 134}  # 6 TopMetal1, 7 TopMetal2
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125, 6: 133}  # VIA[n] joins METAL[n] and METAL[n + 1]

# size, space, enclosure below, enclosure above
VIA_RULES = {
    1: (0.19, 0.22, 0.05, 0.05),
    2: (0.19, 0.22, 0.05, 0.05),
    3: (0.19, 0.22, 0.05, 0.05),
    4: (0.19, 0.22, 0.05, 0.05),
    5: (0.42, 0.42, 0.10, 0.42),
    6: (0.90, 1.06, 0.50, 0.50),
}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# KIT DEVICES
_devices = {}


def kit_device(name, **params):
    """One of the kit's PCells, written alone to GDS and read back flat, without its pins and texts."""
    params = {key: str(value) for key, value in params.items()}
    key = name + "".join(f"_{k}{v}" for k, v in sorted(params.items()))
    if key in _devices:
        return _devices[key]

    layout = kdb.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("top")
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans()))
    top.flatten(True)
    path = OUT / "pcells" / (hashlib.sha1(key.encode()).hexdigest()[:12] + ".gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))

    cell = gdstk.Cell(f"{name}_{len(_devices)}")
    for polygon in gdstk.read_gds(str(path)).top_level()[0].polygons:
        if polygon.datatype != 2:
            cell.add(polygon)
    _devices[key] = cell
    return cell


# SHAPES
def box(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=datatype))


def via_array(cell, level, x0, y0, x1, y1):
    """Vias of one level filling a rectangle, with both metals drawn over it.

    Fields of Via1 to Via4 larger than three by three are spaced at 0.29 um (V1.b1 to V4.b1).
    """
    size, space, below, above = VIA_RULES[level]
    margin = max(below, above)
    box(cell, METAL[level], x0, y0, x1, y1)
    box(cell, METAL[level + 1], x0, y0, x1, y1)

    def count(length, space):
        return int((length - 2 * margin + space + 1e-9) // (size + space))

    columns, rows = count(x1 - x0, space), count(y1 - y0, space)
    if level <= 4 and columns > 3 and rows > 3:
        space = 0.29
        columns, rows = count(x1 - x0, space), count(y1 - y0, space)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a via{level} in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    start_x = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    start_y = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = snap(start_x + column * (size + space))
            y = snap(start_y + row * (size + space))
            box(cell, VIA[level], x, y, x + size, y + size)


def via_stack(cell, lower, upper, x0, y0, x1, y1):
    """Vias from metal `lower` up to metal `upper` over one rectangle."""
    for level in range(lower, upper):
        via_array(cell, level, x0, y0, x1, y1)


def pin(cell, level, name, x0, y0, x1, y1):
    """A labelled port on metal `level`."""
    box(cell, METAL[level], x0, y0, x1, y1)
    box(cell, METAL[level], x0, y0, x1, y1, datatype=2)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=METAL[level], texttype=2))


def place(cell, device, x, y):
    cell.add(gdstk.Reference(device, (snap(x), snap(y))))


def add_ports(cell, ports, labels):
    if labels:
        for net, rectangles in ports.items():
            for level, x0, y0, x1, y1 in rectangles:
                pin(cell, level, net, x0, y0, x1, y1)
    return cell, ports


def mim_array(cell, x, y, columns, rows, side=75.0, pitch=79.2):
    """Square MIM plates in columns and rows from (x, y), their top plates joined on TopMetal1 and
    their bottom plates on Metal5 across each gap."""
    plate = kit_device("cmim", w=f"{side}u", l=f"{side}u")
    for column in range(columns):
        for row in range(rows):
            place(cell, plate, x + column * pitch, y + row * pitch)
    middle = (side / 2 - 10.0, side / 2 + 10.0)
    for column in range(columns):
        for row in range(rows):
            px, py = x + column * pitch, y + row * pitch
            if column + 1 < columns:
                box(cell, METAL[6], px + side - 1.0, py + middle[0], px + pitch + 1.0, py + middle[1])
                for offset in (8.0, side - 18.0):
                    box(cell, METAL[5], px + side, py + offset, px + pitch, py + offset + 10.0)
            if row + 1 < rows:
                box(cell, METAL[6], px + middle[0], py + side - 1.0, px + middle[1], py + pitch + 1.0)
                for offset in (8.0, side - 18.0):
                    box(cell, METAL[5], px + offset, py + side, px + offset + 10.0, py + pitch)


def shield(cell, x0, y0, x1, y1, bar, strip=20.0, gap=0.8):
    """A Metal1 shield over a rectangle: strips along y, joined by a 2 um bar on the top or bottom edge.

    Metal1 30 um wide needs slits (Slt.c), so the shield is a comb of narrow strips; being a comb it
    also closes no loop.
    """
    count = max(1, math.ceil((x1 - x0 + gap) / (strip + gap)))
    width = (x1 - x0 - (count - 1) * gap) / count
    for index in range(count):
        left = x0 + index * (width + gap)
        box(cell, METAL[1], left, y0, left + width, y1)
    if bar == "top":
        box(cell, METAL[1], x0, y1 - 2.0, x1, y1)
    else:
        box(cell, METAL[1], x0, y0, x1, y0 + 2.0)


def ptap(cell, x0, y0, x1, y1):
    """A substrate tie with Metal1 over its whole Activ."""
    device = kit_device("ptap1", w=f"{snap(x1 - x0)}u", l=f"{snap(y1 - y0)}u")
    cell.add(gdstk.Reference(device, (snap(x0), snap(y0))))
    box(cell, METAL[1], x0, y0, x1, y1)


# TRANSISTORS
_mos_count = [0]


class Mos:
    """A kit nmos or pmos with its gate fingers joined by a poly bar above (or below) the channel.

    strips: x0, x1 of each source/drain Metal1 strip, left to right, widened to 0.30 um so that
    a Via1 fits; the PCell alternates source and drain starting with the source.
    gate: the Metal1 bar over the poly contacts.
    """

    def __init__(self, kind, w, l, ng, gate="top"):
        self.finger = w / ng
        self.pitch = l + 0.38
        _mos_count[0] += 1
        self.cell = gdstk.Cell(f"mos_{_mos_count[0]}")
        self.cell.add(gdstk.Reference(kit_device(kind, w=f"{w}u", l=f"{l}u", ng=ng)))

        self.strips = []
        for index in range(ng + 1):
            x0 = index * self.pitch
            box(self.cell, METAL[1], x0, 0, x0 + 0.30, self.finger)
            self.strips.append((snap(x0), snap(x0 + 0.30)))

        if gate == "top":
            y0 = self.finger + 0.18
            poly = (y0, y0 + 0.30)
            metal = (y0 + 0.02, y0 + 0.28)
        else:
            y1 = -0.18
            poly = (y1 - 0.30, y1)
            metal = (y1 - 0.28, y1 - 0.02)
        first = 0.34 + l / 2
        last = 0.34 + (ng - 1) * self.pitch + l / 2
        box(self.cell, GATPOLY, first - 0.15, poly[0], last + 0.15, poly[1])
        for index in range(ng):
            center = 0.34 + index * self.pitch + l / 2
            box(self.cell, CONT, center - 0.08, poly[0] + 0.07, center + 0.08, poly[0] + 0.23)
        box(self.cell, METAL[1], first - 0.13, metal[0], last + 0.13, metal[1])
        self.gate = (snap(first - 0.13), snap(metal[0]), snap(last + 0.13), snap(metal[1]))
        self.width = snap(ng * self.pitch + 0.30)
