"""The drawn transformer's metal, vias and ports, and the kit's stack, as both field solvers read them."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

ITF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"

# GDS layer to the stack's names
CONDUCTORS = {134: "TopMetal2", 126: "TopMetal1", 67: "Metal5", 50: "Metal4"}
VIAS = {133: "TopVia2", 125: "TopVia1", 66: "Via4"}
PORTS = ("d1", "d2", "s1", "s2")
WINDINGS = {"primary": ("d1", "d2"), "secondary": ("s1", "s2")}


class SolveError(RuntimeError):
    pass


# STACK
@dataclass(frozen=True)
class Level:
    name: str
    bottom: float  # um above the substrate
    top: float
    resistivity: float  # ohm m


def read_stack(path=ITF):
    """Heights and resistivities of the conductors and vias from the kit's itf file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SolveError(f"cannot read the stack: {error}") from error
    entries = []
    for kind, name, body in re.findall(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        values = dict(re.findall(r"(\w+)\s*=\s*([\w.+-]+)", body))
        entries.append((kind, name, values))
    if not entries:
        raise SolveError(f"{path}: no layers found")

    # Conductors sit on the dielectrics listed after them, which lie below.
    levels, height = {}, 0.0
    for kind, name, values in reversed(entries):
        if kind == "DIELECTRIC":
            height += float(values["THICKNESS"])
        elif kind == "CONDUCTOR":
            thickness = float(values["THICKNESS"])
            levels[name] = Level(name, height, height + thickness, float(values["RPSQ"]) * thickness * 1e-6)
    for kind, name, values in entries:
        if kind == "VIA":
            lower, upper = levels[values["FROM"]], levels[values["TO"]]
            height = upper.bottom - lower.top
            resistivity = float(values["RPV"]) * float(values["AREA"]) * 1e-12 / (height * 1e-6)
            levels[name] = Level(name, lower.top, upper.bottom, resistivity)
    return levels


# DRAWING
@dataclass
class Drawing:
    polygons: dict  # stack name: list of (n, 2) arrays in um
    ports: dict  # port: (stack name, (n, 2) array)


def read_drawing(path):
    """Metal, vias and labelled ports of the top cell of a GDS file."""
    import gdstk

    path = Path(path)
    if not path.is_file():
        raise SolveError(f"{path}: no such GDS file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise SolveError(f"{path}: not a readable GDS file ({error})") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise SolveError(f"{path}: expected one top cell, found {len(tops)}")
    cell = tops[0].flatten()

    polygons = {}
    for polygon in cell.polygons:
        name = CONDUCTORS.get(polygon.layer) or VIAS.get(polygon.layer)
        if name and polygon.datatype == 0:
            polygons.setdefault(name, []).append(polygon.points)
    if not polygons:
        raise SolveError(f"{path}: no TopMetal2, TopMetal1, Metal5, Metal4 or via shapes in {cell.name}")

    ports = {}
    for label in cell.labels:
        name = CONDUCTORS.get(label.layer)
        if label.text not in PORTS or not name:
            continue
        for polygon in cell.polygons:
            if polygon.layer == label.layer and polygon.datatype == 2 and polygon.contain(label.origin):
                ports[label.text] = (name, polygon.points)
                break
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise SolveError(f"{path}: no labelled port {', '.join(missing)} (a label on a metal's pin shape, texttype 2)")
    return Drawing(polygons, ports)


def merged_vias(points_list):
    """Via arrays as solid blocks, so that voxels larger than one via still see them."""
    import gdstk

    pieces = [gdstk.Polygon(points) for points in points_list]
    blocks = gdstk.offset(gdstk.offset(pieces, 0.6, join="miter"), -0.6, join="miter")
    area = sum(piece.area() for piece in pieces)
    return [block.points for block in blocks], area / sum(block.area() for block in blocks)
