"""Palace solve of the drawn transformer, with the substrate's loss and the windings' capacitances."""

import argparse
import csv
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from spirx.transformer import TransformerError, coupling_from_z
from spirx.transformer_drawing import ITF, VIAS, WINDINGS, SolveError, merged_vias, read_drawing, read_stack

FREQUENCY = 2.44e9
FIELDS = Path(os.environ.get("SPIRX_FIELDS", Path(__file__).resolve().parent.parent / "build" / "fields"))  # venv with gmsh and Palace
ROOT = Path(__file__).resolve().parent.parent

SUBSTRATE = {"permittivity": 11.9, "conductivity": 5.0, "thickness": 250.0}  # p-type, 20 ohm cm
MARGIN = 150.0  # drawing to the side walls, um
AIR = 200.0  # passivation to the lid, um
FAR_MESH = 40.0  # element size far from the metal, um
GROWTH = 1.0  # element size added per um away from the metal
SPREAD = 0.05  # permittivities closer than this share one slab
PORT_OHMS = 50.0
SWEEP = (1e9, 40e9, 0.05e9)  # start, stop, step of the sweep for the self-resonance
ADAPTIVE_TOL = 1e-4
SOLVER = "MUMPS"  # coarse solver of the driven multigrid, about 1 GB below Palace's default SuperLU
MEMORY_GB = 8.0
UNCONVERGED = re.compile(r"Linear solver did not converge, norm\(Ax-b\)/norm\(b\) = ([-+.\de]+)")


class PalaceError(SolveError):
    pass


# STACK
@dataclass(frozen=True)
class Dielectric:
    name: str
    bottom: float  # um above the substrate
    top: float
    permittivity: float


@dataclass
class Itf:
    dielectrics: list  # Dielectric, from the substrate up
    vias: dict  # via: (lower metal, upper metal)


def read_itf(path=ITF):
    """Dielectrics and via ends of the kit's itf file; read_stack gives the conductors."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PalaceError(f"cannot read the stack: {error}") from error
    entries = []
    for kind, name, body in re.findall(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        entries.append((kind, name, dict(re.findall(r"(\w+)\s*=\s*([\w.+-]+)", body))))

    dielectrics, height = [], 0.0
    vias = {}
    try:
        for kind, name, values in reversed(entries):
            if kind == "DIELECTRIC":
                thickness = float(values["THICKNESS"])
                dielectrics.append(Dielectric(name, height, height + thickness, float(values["ER"])))
                height += thickness
            elif kind == "VIA":
                vias[name] = (values["FROM"], values["TO"])
    except (KeyError, ValueError) as error:
        raise PalaceError(f"{path}: cannot read a layer ({error})") from error
    if not dielectrics:
        raise PalaceError(f"{path}: no dielectrics found")
    return Itf(dielectrics, vias)


def passivation_top(dielectrics):
    """Top of the highest dielectric denser than air; the itf's own air layer joins the air box."""
    solid = [layer for layer in dielectrics if layer.permittivity > 1.0]
    if not solid:
        raise PalaceError("the stack has no dielectric other than air")
    return max(layer.top for layer in solid)


def slab_permittivity(dielectrics, bottom, top):
    """Permittivity of the layers between two heights taken in series, as a plate above them sees it."""
    thickness, elastance = 0.0, 0.0
    for layer in dielectrics:
        overlap = min(top, layer.top) - max(bottom, layer.bottom)
        if overlap > 0:
            thickness += overlap
            elastance += overlap / layer.permittivity
    if top - bottom <= 0 or abs(thickness - (top - bottom)) > 1e-6:
        raise PalaceError(f"the stack does not cover {bottom:g} to {top:g} um")
    return thickness / elastance


def merged_slabs(dielectrics, planes, spread=SPREAD):
    """Slabs of the oxide between the planes. Neighbours within the spread of each other's permittivity are
    merged, because every plane between slabs spans the whole box and fills the mesh with thin elements."""
    slabs = []
    for bottom, top in zip(planes, planes[1:]):
        permittivity = slab_permittivity(dielectrics, bottom, top)
        if slabs and abs(permittivity / slabs[-1]["permittivity"] - 1) < spread:
            bottom = slabs.pop()["bottom"]
            permittivity = slab_permittivity(dielectrics, bottom, top)
        slabs.append({"bottom": bottom, "top": top, "permittivity": permittivity})
    return slabs


def sheet_heights(names, stack):
    """Height of each drawn metal's sheet. The highest metal is drawn at its bottom face and the others at
    their top face, so that the gap between the two top metals, which sets Cm, is the kit's."""
    metals = sorted(names, key=lambda name: stack[name].bottom)
    heights = {name: round(stack[name].top, 6) for name in metals}
    heights[metals[-1]] = round(stack[metals[-1]].bottom, 6)
    return heights


# MODEL
def _points(points):
    """Vertices without repeats, as OpenCASCADE rejects edges of zero length."""
    kept = []
    for x, y in numpy.asarray(points, dtype=float).round(6):
        if not kept or math.hypot(x - kept[-1][0], y - kept[-1][1]) > 1e-4:
            kept.append((float(x), float(y)))
    if math.hypot(kept[0][0] - kept[-1][0], kept[0][1] - kept[-1][1]) <= 1e-4:
        kept.pop()
    return kept


def _touch(first, second):
    import gdstk

    return bool(gdstk.boolean(gdstk.offset(first, 0.005), second, "and"))


def _nets(drawing, vias):
    """Winding of every drawn shape, found by connection from the labelled ports."""
    import gdstk

    shapes = [(name, gdstk.Polygon(points)) for name, polygons in drawing.polygons.items() for points in polygons]
    boxes = [polygon.bounding_box() for _, polygon in shapes]
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i, (first_name, first) in enumerate(shapes):
        for j in range(i + 1, len(shapes)):
            second_name, second = shapes[j]
            same = first_name == second_name
            joined = first_name in vias.get(second_name, ()) or second_name in vias.get(first_name, ())
            (ax0, ay0), (ax1, ay1) = boxes[i]
            (bx0, by0), (bx1, by1) = boxes[j]
            near = ax0 <= bx1 + 0.01 and bx0 <= ax1 + 0.01 and ay0 <= by1 + 0.01 and by0 <= ay1 + 0.01
            if (same or joined) and near and _touch(first, second):
                parent[root(i)] = root(j)

    ports = {}
    for port, (name, points) in drawing.ports.items():
        centre = tuple(numpy.mean(points, axis=0))
        found = [index for index, (shape_name, polygon) in enumerate(shapes)
                 if shape_name == name and polygon.contain(centre)]
        if not found:
            raise PalaceError(f"port {port} lies on no {name} shape")
        ports[port] = root(found[0])

    windings = {}
    for winding, (start, end) in WINDINGS.items():
        if ports[start] != ports[end]:
            raise PalaceError(f"the {winding} is open: {start} and {end} are not connected")
        windings[ports[start]] = winding
    if len(windings) != len(WINDINGS):
        raise PalaceError("the primary and the secondary are shorted together")

    nets = []
    for index, (name, polygon) in enumerate(shapes):
        winding = windings.get(root(index))
        if winding is None:
            x, y = polygon.points.mean(axis=0)
            raise PalaceError(f"a {name} shape near ({x:.1f}, {y:.1f}) um belongs to neither winding")
        nets.append((name, winding, polygon.points))
    return nets


def _port(drawing, index, winding, layer_polygons, height):
    """The gap between the two lead ends of a winding, with its direction from the positive to the negative lead."""
    import gdstk

    positive, negative = WINDINGS[winding]
    (layer, first), (other, second) = drawing.ports[positive], drawing.ports[negative]
    if layer != other:
        raise PalaceError(f"{positive} is on {layer} but {negative} is on {other}")
    low, high = numpy.min(first, axis=0), numpy.max(first, axis=0)
    other_low, other_high = numpy.min(second, axis=0), numpy.max(second, axis=0)

    axis = None
    for candidate in (0, 1):
        if high[candidate] <= other_low[candidate] or other_high[candidate] <= low[candidate]:
            axis = candidate
    if axis is None:
        raise PalaceError(f"{positive} and {negative} overlap")
    across = 1 - axis
    start, stop = max(low[across], other_low[across]), min(high[across], other_high[across])
    if stop - start <= 0:
        raise PalaceError(f"{positive} and {negative} do not face each other")
    sign = 1.0 if low[axis] < other_low[axis] else -1.0
    gap = sorted([high[axis], other_low[axis]] if sign > 0 else [other_high[axis], low[axis]])

    corners = [0.0, 0.0, 0.0, 0.0]
    corners[axis], corners[axis + 2] = gap
    corners[across], corners[across + 2] = start, stop
    rectangle = gdstk.rectangle((corners[0], corners[1]), (corners[2], corners[3]))
    metal = [gdstk.Polygon(points) for points in layer_polygons]
    if any(piece.area() > 1e-6 for piece in gdstk.boolean(rectangle, metal, "and")):
        raise PalaceError(f"metal lies in the gap between {positive} and {negative}")
    for lead in (first, second):
        if not _touch(gdstk.Polygon(lead), rectangle):
            raise PalaceError(f"the gap between {positive} and {negative} does not reach both leads")
    direction = [0.0, 0.0, 0.0]
    direction[axis] = sign
    return {"index": index, "winding": winding, "z": height, "rectangle": [round(float(value), 6) for value in corners],
            "direction": direction}


def build_model(drawing, stack=None, itf=None, mesh_um=2.0):
    """Plain description of the geometry for the mesher: sheets, via walls, ports, slabs and the box."""
    stack = stack or read_stack()
    itf = itf or read_itf()
    via_names = set(itf.vias) | set(VIAS.values())
    unknown = [name for name in drawing.polygons if name not in stack]
    if unknown:
        raise PalaceError(f"{', '.join(unknown)} not in the stack")
    metals = [name for name in drawing.polygons if name not in via_names]
    heights = sheet_heights(metals, stack)

    nets = _nets(drawing, itf.vias)
    sheets = {}
    for name, winding, points in nets:
        if name in heights:
            level = stack[name]
            sheet = sheets.setdefault((name, winding), {
                "layer": name, "winding": winding, "z": heights[name], "polygons": [],
                "rs": level.resistivity / ((level.top - level.bottom) * 1e-6)})
            sheet["polygons"].append(_points(points))

    # Via arrays become blocks whose walls carry the array's resistance.
    walls = []
    for name in drawing.polygons:
        if name in heights:
            continue
        if name not in itf.vias:
            raise PalaceError(f"{name}: no via ends in the itf")
        lower, upper = itf.vias[name]
        if lower not in heights or upper not in heights:
            raise PalaceError(f"{name} joins {lower} and {upper}, which are not both drawn")
        bottom, top = heights[lower], heights[upper]
        if top <= bottom:
            raise PalaceError(f"{name}: the sheets of {lower} and {upper} are not in order")
        level = stack[name]
        cuts = [(winding, points) for via, winding, points in nets if via == name]
        blocks, _ = merged_vias([points for _, points in cuts])
        for block in blocks:
            inside = [(winding, points) for winding, points in cuts
                      if _inside(block, numpy.mean(points, axis=0))]
            if not inside or len({winding for winding, _ in inside}) != 1:
                x, y = numpy.mean(block, axis=0)
                raise PalaceError(f"a {name} block near ({x:.1f}, {y:.1f}) um joins both windings or none")
            area = sum(_area(points) for _, points in inside)
            resistance = level.resistivity * (level.top - level.bottom) * 1e-6 / (area * 1e-12)
            perimeter = sum(math.dist(block[k - 1], block[k]) for k in range(len(block)))
            walls.append({"layer": name, "winding": inside[0][0], "bottom": bottom, "top": top,
                          "polygon": _points(block), "rs": resistance * perimeter / (top - bottom)})

    ports = []
    for index, winding in enumerate(WINDINGS, start=1):
        layer = drawing.ports[WINDINGS[winding][0]][0]
        if layer not in heights:
            raise PalaceError(f"the {winding}'s port is on {layer}, which has no sheet")
        ports.append(_port(drawing, index, winding, drawing.polygons[layer], heights[layer]))

    every = numpy.vstack([points for polygons in drawing.polygons.values() for points in polygons])
    low, high = every.min(axis=0) - MARGIN, every.max(axis=0) + MARGIN
    top = passivation_top(itf.dielectrics)
    planes = sorted({0.0, round(top, 6), *heights.values()})
    if planes[-1] != round(top, 6):
        raise PalaceError("a metal lies above the passivation")
    slabs = merged_slabs(itf.dielectrics, planes)
    return {
        "sheets": list(sheets.values()),
        "walls": walls,
        "ports": ports,
        "slabs": slabs,
        "box": {"x": [float(low[0]), float(high[0])], "y": [float(low[1]), float(high[1])],
                "bottom": -SUBSTRATE["thickness"], "top": top + AIR},
        "mesh": {"metal": mesh_um, "far": FAR_MESH, "growth": GROWTH},
    }


def _inside(points, point):
    import gdstk

    return gdstk.inside([tuple(point)], gdstk.Polygon(points))[0]


def _area(points):
    x, y = numpy.asarray(points, dtype=float).T
    return abs(numpy.dot(x, numpy.roll(y, -1)) - numpy.dot(y, numpy.roll(x, -1))) / 2


# MESH
def write_mesh(model, path, threads=4):
    """Tetrahedral mesh of the model in Gmsh 2.2 format; returns the physical groups by name."""
    import gmsh

    gmsh.initialize(["-noenv"], readConfigFiles=False)
    try:
        gmsh.option.setNumber("General.Terminal", 1)
        gmsh.option.setNumber("General.NumThreads", threads)
        gmsh.option.setNumber("Geometry.ToleranceBoolean", 1e-6)
        gmsh.model.add("transformer")
        occ = gmsh.model.occ
        box = model["box"]
        (x0, x1), (y0, y1) = box["x"], box["y"]
        levels = [box["bottom"]] + [slab["bottom"] for slab in model["slabs"]] + [model["slabs"][-1]["top"], box["top"]]
        layers = [occ.addBox(x0, y0, bottom, x1 - x0, y1 - y0, top - bottom) for bottom, top in zip(levels, levels[1:])]

        def surface(points, z):
            corners = [occ.addPoint(x, y, z) for x, y in points]
            lines = [occ.addLine(corners[k - 1], corners[k]) for k in range(len(corners))]
            return occ.addPlaneSurface([occ.addCurveLoop(lines)])

        tools, owners = [], []
        for index, sheet in enumerate(model["sheets"]):
            for points in sheet["polygons"]:
                tools.append((2, surface(points, sheet["z"])))
                owners.append(("sheet", index))
        for index, wall in enumerate(model["walls"]):
            base = surface(wall["polygon"], wall["bottom"])
            block = [tag for dim, tag in occ.extrude([(2, base)], 0, 0, wall["top"] - wall["bottom"]) if dim == 3]
            tools.append((3, block[0]))
            owners.append(("wall", index))
        for index, port in enumerate(model["ports"]):
            px0, py0, px1, py1 = port["rectangle"]
            tools.append((2, occ.addRectangle(px0, py0, port["z"], px1 - px0, py1 - py0)))
            owners.append(("port", index))

        objects = [(3, tag) for tag in layers]
        _, mapping = occ.fragment(objects, tools)
        occ.synchronize()

        # GROUPS
        found = {("sheet", k): set() for k in range(len(model["sheets"]))}
        found |= {("wall", k): set() for k in range(len(model["walls"]))}
        found |= {("port", k): set() for k in range(len(model["ports"]))}
        for owner, pieces in zip(owners, mapping[len(objects):]):
            if owner[0] == "wall":
                for dim, tag in pieces:
                    for _, face in gmsh.model.getBoundary([(dim, tag)], oriented=False):
                        bounds = gmsh.model.getBoundingBox(2, face)
                        if bounds[5] - bounds[2] > 1e-6:
                            found[owner].add(face)
            else:
                found[owner].update(tag for dim, tag in pieces if dim == 2)
        empty = [f"{kind} {index}" for (kind, index), faces in found.items() if not faces]
        if empty:
            raise PalaceError(f"the mesher lost {', '.join(empty)}")

        volumes = {"substrate": [], "air": [], **{f"slab{k}": [] for k in range(len(model["slabs"]))}}
        for _, tag in gmsh.model.getEntities(3):
            z = occ.getCenterOfMass(3, tag)[2]
            if z < 0:
                volumes["substrate"].append(tag)
            elif z > levels[-2]:
                volumes["air"].append(tag)
            else:
                slab = next(k for k, slab in enumerate(model["slabs"]) if slab["bottom"] <= z <= slab["top"])
                volumes[f"slab{slab}"].append(tag)

        faces = {"bottom": [], "outer": [], "silicon": []}
        tolerance = 1e-6
        for _, tag in gmsh.model.getEntities(2):
            bx0, by0, bz0, bx1, by1, bz1 = gmsh.model.getBoundingBox(2, tag)
            if bz1 - bz0 < tolerance and abs(bz0 - levels[0]) < tolerance:
                faces["bottom"].append(tag)
            elif (bx1 - bx0 < tolerance and min(abs(bx0 - x0), abs(bx0 - x1)) < tolerance
                  or by1 - by0 < tolerance and min(abs(by0 - y0), abs(by0 - y1)) < tolerance
                  or bz1 - bz0 < tolerance and abs(bz0 - levels[-1]) < tolerance):
                faces["outer"].append(tag)
            elif bz1 - bz0 < tolerance and abs(bz0) < tolerance:
                faces["silicon"].append(tag)

        groups = {}
        for name, tags in volumes.items():
            groups[name] = gmsh.model.addPhysicalGroup(3, tags, name=name)
        for name, tags in faces.items():
            groups[name] = gmsh.model.addPhysicalGroup(2, tags, name=name)
        for (kind, index), tags in found.items():
            name = f"{kind}{index}"
            groups[name] = gmsh.model.addPhysicalGroup(2, sorted(tags), name=name)

        # SIZES
        metal = [tag for (kind, _), tags in found.items() for tag in tags]
        curves = sorted({abs(tag) for _, tag in gmsh.model.getBoundary([(2, tag) for tag in metal], combined=False,
                                                                          oriented=False)})
        longest = max(gmsh.model.occ.getMass(1, tag) for tag in curves)
        sizes = model["mesh"]
        field = gmsh.model.mesh.field
        distance = field.add("Distance")
        field.setNumbers(distance, "CurvesList", curves)
        field.setNumber(distance, "Sampling", min(4000, math.ceil(2 * longest / sizes["metal"]) + 1))
        threshold = field.add("Threshold")
        field.setNumber(threshold, "InField", distance)
        field.setNumber(threshold, "SizeMin", sizes["metal"])
        field.setNumber(threshold, "SizeMax", sizes["far"])
        field.setNumber(threshold, "DistMin", sizes["metal"])
        field.setNumber(threshold, "DistMax", sizes["metal"] + (sizes["far"] - sizes["metal"]) / sizes["growth"])
        constant = field.add("Constant")
        field.setNumbers(constant, "SurfacesList", metal)
        field.setNumber(constant, "VIn", sizes["metal"])
        field.setNumber(constant, "VOut", sizes["far"])
        field.setNumber(constant, "IncludeBoundary", 1)
        smallest = field.add("Min")
        field.setNumbers(smallest, "FieldsList", [threshold, constant])
        field.setAsBackgroundMesh(smallest)
        gmsh.option.setNumber("Mesh.MeshSizeExtendFromBoundary", 0)
        gmsh.option.setNumber("Mesh.MeshSizeFromPoints", 0)
        gmsh.option.setNumber("Mesh.MeshSizeFromCurvature", 0)
        gmsh.option.setNumber("Mesh.Algorithm", 6)
        gmsh.option.setNumber("Mesh.Algorithm3D", 10)
        gmsh.option.setNumber("Mesh.Optimize", 1)

        gmsh.model.mesh.generate(3)
        gmsh.option.setNumber("Mesh.MshFileVersion", 2.2)
        gmsh.option.setNumber("Mesh.Binary", 1)
        gmsh.write(str(path))
        _, tags, _ = gmsh.model.mesh.getElements(3)
        groups["tetrahedra"] = int(sum(len(block) for block in tags))
        return groups
    finally:
        gmsh.finalize()


def _mesher():
    """Python that can import gmsh: this one, or the fields venv's."""
    try:
        import gmsh  # noqa: F401

        return sys.executable
    except ImportError:
        pass
    python = FIELDS / "bin" / "python"
    if python.exists() and subprocess.run([str(python), "-c", "import gmsh"], capture_output=True).returncode == 0:
        return str(python)
    raise PalaceError(f"gmsh is not installed here nor in {FIELDS} (set SPIRX_FIELDS to the venv that has it)")


def mesh(model, folder, threads=4):
    """Runs write_mesh in a Python that has gmsh; returns the physical groups."""
    folder = Path(folder)
    (folder / "model.json").write_text(json.dumps(model, indent=1))
    script = ("import json, sys; sys.path.insert(0, sys.argv[1]); from spirx.transformer_palace import write_mesh; "
              "groups = write_mesh(json.load(open('model.json')), 'transformer.msh', int(sys.argv[2])); "
              "json.dump(groups, open('groups.json', 'w'), indent=1)")
    with open(folder / "gmsh.log", "w") as log:
        result = subprocess.run([_mesher(), "-c", script, str(ROOT), str(threads)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise PalaceError(f"gmsh failed (exit {result.returncode}): {_last_error(folder / 'gmsh.log')}")
    try:
        return json.loads((folder / "groups.json").read_text())
    except (OSError, ValueError) as error:
        raise PalaceError(f"gmsh left no groups: {error}") from error


# PALACE
def _materials(model, groups):
    materials = [
        {"Attributes": [groups["substrate"]], "Permittivity": SUBSTRATE["permittivity"],
         "Conductivity": SUBSTRATE["conductivity"]},
        {"Attributes": [groups["air"]], "Permittivity": 1.0},
    ]
    for index, slab in enumerate(model["slabs"]):
        materials.append({"Attributes": [groups[f"slab{index}"]], "Permittivity": round(slab["permittivity"], 6)})
    return materials


def _winding_faces(model, groups, winding):
    return sorted([groups[f"sheet{k}"] for k, sheet in enumerate(model["sheets"]) if sheet["winding"] == winding]
                  + [groups[f"wall{k}"] for k, wall in enumerate(model["walls"]) if wall["winding"] == winding])


def driven_config(model, groups, frequency=FREQUENCY, order=2, sweep=SWEEP, adaptive_tol=ADAPTIVE_TOL, solver=SOLVER):
    impedance = [{"Attributes": [groups[f"sheet{k}"]], "Rs": sheet["rs"]} for k, sheet in enumerate(model["sheets"])]
    impedance += [{"Attributes": [groups[f"wall{k}"]], "Rs": wall["rs"]} for k, wall in enumerate(model["walls"])]
    ports = [{"Index": port["index"], "Attributes": [groups[f"port{k}"]], "Direction": port["direction"],
              "R": PORT_OHMS, "Excitation": port["index"]} for k, port in enumerate(model["ports"])]
    start, stop, step = (value / 1e9 for value in sweep)
    samples = [{"Type": "Point", "Freq": [frequency / 1e9], "AddToPROM": adaptive_tol > 0}]
    if stop > start:
        samples.append({"Type": "Linear", "MinFreq": start, "MaxFreq": stop, "FreqStep": step})
    return {
        "Problem": {"Type": "Driven", "Verbose": 2, "Output": "driven"},
        "Model": {"Mesh": "transformer.msh", "L0": 1e-6},
        "Domains": {"Materials": _materials(model, groups)},
        "Boundaries": {
            "PEC": {"Attributes": [groups["bottom"]]},
            "Absorbing": {"Attributes": [groups["outer"]], "Order": 1},
            "Impedance": impedance,
            "LumpedPort": ports,
        },
        "Solver": {
            "Order": order,
            "Driven": {"Samples": samples, "AdaptiveTol": adaptive_tol},
            # The adaptive sample near 11 GHz takes about 330 iterations of GMRES(100), and restarts every 40
            # iterations stalled there. 100 vectors take about 1 GB at a 2 um mesh.
            "Linear": {"Type": solver, "KSPType": "GMRES", "Tol": 1e-6, "MaxIts": 1000, "MaxSize": 100},
        },
    }


def electrostatic_config(model, groups, order=2):
    # The silicon surface is the ground. At 2.44 GHz the substrate carries about three times more conduction
    # than displacement current, so the windings see it as a resistive plate under the oxide.
    return {
        "Problem": {"Type": "Electrostatic", "Verbose": 2, "Output": "electrostatic"},
        "Model": {"Mesh": "transformer.msh", "L0": 1e-6},
        "Domains": {"Materials": _materials(model, groups)},
        "Boundaries": {
            "Ground": {"Attributes": [groups["silicon"], groups["bottom"]]},
            "ZeroCharge": {"Attributes": [groups["outer"]]},
            "Terminal": [{"Index": index, "Attributes": _winding_faces(model, groups, winding)}
                         for index, winding in enumerate(WINDINGS, start=1)],
        },
        "Solver": {"Order": order, "Electrostatic": {"Save": 0},
                   "Linear": {"Type": "Default", "KSPType": "CG", "Tol": 1e-10, "MaxIts": 1000}},
    }


def _palace():
    for candidate in (FIELDS / "bin" / "palace", shutil.which("palace")):
        if candidate and Path(candidate).exists():
            return str(candidate)
    raise PalaceError(f"Palace is not installed here nor in {FIELDS} (set SPIRX_FIELDS to the venv that has it)")


def _processes():
    """Parent and resident bytes of every process."""
    table = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                text = (entry / "stat").read_text()
            except OSError:
                continue
            fields = text[text.rindex(")") + 2:].split()
            table[int(entry.name)] = (int(fields[1]), int(fields[21]) * os.sysconf("SC_PAGE_SIZE"))
    return table


def _tree(root, table):
    """The root and its descendants. The launcher starts each rank in a session of its own, so a process
    group would miss them."""
    found, frontier = {root}, [root]
    while frontier:
        parent = frontier.pop()
        children = [pid for pid, (ppid, _) in table.items() if ppid == parent and pid not in found]
        found.update(children)
        frontier += children
    return found


def run_palace(config, folder, name, processes=4, memory_gb=MEMORY_GB, palace=None):
    """Runs one Palace solve in the folder; returns its wall time and the peak memory of its processes."""
    palace = palace or _palace()
    folder = Path(folder)
    (folder / f"{name}.json").write_text(json.dumps(config, indent=1))
    log_path = folder / f"{name}.log"
    start, peak, pids = time.monotonic(), 0, set()
    previous = signal.signal(signal.SIGTERM, _interrupt)
    with open(log_path, "w") as log:
        process = subprocess.Popen([palace, "-np", str(processes), f"{name}.json"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        try:
            while process.poll() is None:
                table = _processes()
                pids = _tree(process.pid, table) | (pids & table.keys())
                peak = max(peak, sum(table[pid][1] for pid in pids if pid in table))
                if peak > memory_gb * 1e9:
                    raise PalaceError(f"Palace {name} passed {memory_gb:g} GB and was stopped; coarsen the mesh")
                time.sleep(0.5)
        except BaseException:
            _stop(process, pids)
            raise
        finally:
            signal.signal(signal.SIGTERM, previous)
    if process.returncode != 0:
        raise PalaceError(f"Palace {name} exited with {process.returncode}: {_last_error(log_path)}")
    _check_solves(log_path)
    return {"seconds": time.monotonic() - start, "peak_gb": peak / 1e9}


def _check_solves(log_path):
    """Palace only warns when a linear solve or the adaptive sweep stops short of its tolerance."""
    text = Path(log_path).read_text(errors="replace")
    residuals = [float(value) for value in UNCONVERGED.findall(text)]
    if residuals:
        raise PalaceError(f"{len(residuals)} linear solves stopped short of the tolerance (worst residual "
                          f"{max(residuals):.1e}), see {log_path}")
    if "Adaptive sampling reached maximum" in text:
        raise PalaceError(f"the adaptive sweep used all its samples before reaching its tolerance, see {log_path}")


def _interrupt(number, frame):
    raise PalaceError("stopped by SIGTERM")


def _stop(process, pids):
    pids = pids | {process.pid}
    for sent in (signal.SIGTERM, signal.SIGKILL):
        for pid in pids:
            try:
                os.kill(pid, sent)
            except ProcessLookupError:
                pass
        deadline = time.monotonic() + 10
        while pids and time.monotonic() < deadline:
            process.poll()
            pids = {pid for pid in pids if _alive(pid)}
            time.sleep(0.2)
        if not pids:
            return


def _alive(pid):
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return text[text.rindex(")") + 2] != "Z"


def _last_error(log_path):
    lines = [line.strip() for line in Path(log_path).read_text(errors="replace").splitlines() if line.strip()]
    flagged = [line for line in lines if re.search(r"error[:!]|verification failed|abort", line, re.I)]
    return (flagged or lines or ["no output"])[-1] + f" (see {log_path})"


# RESULTS
def _table(path):
    path = Path(path)
    try:
        rows = list(csv.reader(path.read_text().splitlines()))
    except OSError as error:
        raise PalaceError(f"Palace wrote no {path.name}: {error}") from error
    if len(rows) < 2:
        raise PalaceError(f"{path}: no rows")
    header = [cell.strip() for cell in rows[0]]
    try:
        values = numpy.array([[float(cell) for cell in row] for row in rows[1:] if row], dtype=float)
    except ValueError as error:
        raise PalaceError(f"{path}: not a table of numbers ({error})") from error
    if values.ndim != 2 or values.shape[1] != len(header) or not numpy.all(numpy.isfinite(values)):
        raise PalaceError(f"{path}: rows do not match the header or hold non-finite numbers")
    return header, values


def _column(header, values, name, path):
    if name not in header:
        raise PalaceError(f"{path}: no column {name!r}")
    return values[:, header.index(name)]


def read_s(path, ports=2):
    """Frequencies in Hz and the S matrices of port-S.csv."""
    header, values = _table(path)
    frequencies = _column(header, values, "f (GHz)", path) * 1e9
    s = numpy.zeros((len(frequencies), ports, ports), dtype=complex)
    for i in range(ports):
        for j in range(ports):
            magnitude = _column(header, values, f"|S[{i + 1}][{j + 1}]| (dB)", path)
            phase = _column(header, values, f"arg(S[{i + 1}][{j + 1}]) (deg.)", path)
            s[:, i, j] = 10 ** (magnitude / 20) * numpy.exp(1j * numpy.radians(phase))
    return frequencies, s


def read_capacitance(path, terminals=2):
    """Maxwell capacitance matrix in F from terminal-C.csv."""
    header, values = _table(path)
    if values.shape[0] != terminals:
        raise PalaceError(f"{path}: {values.shape[0]} rows for {terminals} terminals")
    matrix = numpy.column_stack([_column(header, values, f"C[i][{j + 1}] (F)", path) for j in range(terminals)])
    if not numpy.allclose(matrix, matrix.T, rtol=1e-3, atol=1e-18) or numpy.any(numpy.diag(matrix) <= 0):
        raise PalaceError(f"{path}: not a Maxwell capacitance matrix")
    return matrix


def z_from_s(s, reference=PORT_OHMS):
    identity = numpy.eye(s.shape[-1])
    return reference * (identity + s) @ numpy.linalg.inv(identity - s)


def winding_figures(frequency, z):
    """L, M, k, R and Q of both windings from the 2 x 2 Z matrix at one frequency."""
    omega = 2 * math.pi * frequency
    try:
        k = coupling_from_z(frequency, z[0, 0], z[1, 0], z[1, 1])
    except TransformerError as error:
        raise PalaceError(f"at {frequency / 1e9:g} GHz: {error}") from error
    if z[0, 0].real <= 0 or z[1, 1].real <= 0:
        raise PalaceError(f"at {frequency / 1e9:g} GHz a winding has no loss (Z11 {z[0, 0]:.4g}, Z22 {z[1, 1]:.4g})")
    return {"l1": z[0, 0].imag / omega, "l2": z[1, 1].imag / omega, "m": z[1, 0].imag / omega, "k": k,
            "r1": z[0, 0].real, "r2": z[1, 1].real,
            "q1": z[0, 0].imag / z[0, 0].real, "q2": z[1, 1].imag / z[1, 1].real}


def self_resonance(frequencies, z11):
    """Lowest frequency where Im Z11 falls through zero. Between the two samples around it, f Im(1/Z11) is
    taken as linear in f^2, which is exact for a parallel LC and smooth through the resonance where Im Z11
    itself is not."""
    frequencies, z11 = numpy.asarray(frequencies, dtype=float), numpy.asarray(z11, dtype=complex)
    if len(frequencies) < 2 or numpy.any(numpy.diff(frequencies) <= 0):
        raise PalaceError("the sweep needs at least two rising frequencies")
    if z11[0].imag <= 0:
        raise PalaceError(f"Z11 is not inductive at the sweep's start ({frequencies[0] / 1e9:g} GHz)")
    falls = numpy.nonzero((z11.imag[:-1] > 0) & (z11.imag[1:] <= 0))[0]
    if not len(falls):
        raise PalaceError(f"Im Z11 does not cross zero below {frequencies[-1] / 1e9:g} GHz")
    below = falls[0]
    x = frequencies[below:below + 2] ** 2
    y = frequencies[below:below + 2] * (1 / z11[below:below + 2]).imag
    return math.sqrt(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0]))


def capacitances(matrix):
    """C1 and C2 to ground and Cm between the windings from the Maxwell matrix."""
    return {"c1": matrix[0, 0] + matrix[0, 1], "c2": matrix[1, 1] + matrix[1, 0], "cm": -matrix[0, 1]}


# SOLVE
def solve(drawing, folder, frequency=FREQUENCY, mesh_um=2.0, order=2, processes=4, sweep=SWEEP,
          adaptive_tol=ADAPTIVE_TOL, memory_gb=MEMORY_GB, solver=SOLVER):
    """Meshes the drawing, runs Palace driven and electrostatic in the folder and returns the figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    palace = _palace()
    _mesher()

    model = build_model(drawing, mesh_um=mesh_um)
    groups = mesh(model, folder, threads=processes)

    driven = run_palace(driven_config(model, groups, frequency, order, sweep, adaptive_tol, solver), folder,
                        "driven", processes, memory_gb, palace)
    frequencies, s = read_s(folder / "driven" / "port-S.csv")
    z = z_from_s(s)
    nearest = int(numpy.argmin(abs(frequencies - frequency)))
    if abs(frequencies[nearest] - frequency) > 1e-6 * frequency:
        raise PalaceError(f"port-S.csv has no row at {frequency / 1e9:g} GHz")
    result = {"frequency": frequency, **winding_figures(frequency, z[nearest])}
    result["srf"] = self_resonance(frequencies, z[:, 0, 0])
    start, stop, step = (value / 1e9 for value in sweep)
    how = f"adaptive fast sweep (AdaptiveTol {adaptive_tol:g})" if adaptive_tol > 0 else "full solves"
    result["srf_method"] = (f"{how} from {start:g} to {stop:g} GHz in {step:g} GHz steps, zero of f Im(1/Z11) "
                            "interpolated in f^2 between the two samples around the sign change of Im Z11")

    static = run_palace(electrostatic_config(model, groups, order), folder, "electrostatic", processes, memory_gb,
                        palace)
    result |= capacitances(read_capacitance(folder / "electrostatic" / "terminal-C.csv"))
    result["ground"] = "silicon surface under the oxide, and the substrate's back"
    result |= {"mesh_um": mesh_um, "order": order, "tetrahedra": groups["tetrahedra"],
               "driven_seconds": driven["seconds"], "driven_peak_gb": driven["peak_gb"],
               "electrostatic_seconds": static["seconds"], "electrostatic_peak_gb": static["peak_gb"]}
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


UNITS = {"l1": ("nH", 1e-9), "l2": ("nH", 1e-9), "m": ("nH", 1e-9), "r1": ("ohm", 1), "r2": ("ohm", 1),
         "srf": ("GHz", 1e9), "frequency": ("GHz", 1e9), "c1": ("fF", 1e-15), "c2": ("fF", 1e-15),
         "cm": ("fF", 1e-15), "driven_peak_gb": ("GB", 1), "electrostatic_peak_gb": ("GB", 1),
         "mesh_um": ("um", 1), "driven_seconds": ("s", 1), "electrostatic_seconds": ("s", 1)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--folder", required=True, help="run folder for the mesh, configurations and Palace output")
    parser.add_argument("--frequency", type=float, default=FREQUENCY)
    parser.add_argument("--mesh", type=float, default=2.0, help="element size on the metal, um")
    parser.add_argument("--order", type=int, default=2)
    parser.add_argument("--processes", type=int, default=4)
    parser.add_argument("--memory", type=float, default=MEMORY_GB, help="stop Palace above this many GB")
    parser.add_argument("--sweep", type=float, nargs=3, default=SWEEP, metavar=("START", "STOP", "STEP"),
                        help="sweep for the self-resonance, Hz")
    parser.add_argument("--adaptive-tol", type=float, default=ADAPTIVE_TOL, help="0 for full solves at every step")
    parser.add_argument("--solver", default=SOLVER, help="Palace's coarse solver for the driven run")
    args = parser.parse_args(argv)
    try:
        result = solve(read_drawing(args.gds), args.folder, args.frequency, args.mesh, args.order, args.processes,
                       tuple(args.sweep), args.adaptive_tol, args.memory, args.solver)
    except SolveError as error:
        print(f"transformer_palace: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, str):
            print(f"{name} {value}")
        else:
            unit, scale = UNITS.get(name, ("", 1))
            print(f"{name} {value / scale:.4g} {unit}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
