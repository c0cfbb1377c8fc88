"""Field solves of the drawn transformer: PyPEEC for its windings, Palace for its substrate and capacitance."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

FREQUENCY = 2.44e9
ITF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"

# GDS layer to the stack's names
CONDUCTORS = {134: "TopMetal2", 126: "TopMetal1", 67: "Metal5"}
VIAS = {133: "TopVia2", 125: "TopVia1"}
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
        raise SolveError(f"{path}: no TopMetal2, TopMetal1, Metal5 or via shapes in {cell.name}")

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


# PEEC
def _layer_stack(drawing, stack, voxel):
    """Voxel layers from the lowest drawn level to the highest, each level rounded to whole voxels."""
    used = sorted((stack[name] for name in drawing.polygons), key=lambda level: level.bottom)
    floor = used[0].bottom
    layers, z = [], 0
    for level in used:
        start = round((level.bottom - floor) / voxel)
        if start > z:
            layers.append({"n_layer": start - z, "tag_layer": f"below_{level.name}"})
            z = start
        count = max(1, round((level.top - floor) / voxel) - z)
        layers.append({"n_layer": count, "tag_layer": level.name})
        z += count
    return layers


def _polygon(points):
    return {"buffer": 0.0, "coord_shell": [[float(x) * 1e-6, float(y) * 1e-6] for x, y in points], "coord_holes": []}


def peec(drawing, stack=None, voxel=0.5, frequency=FREQUENCY, threads=2):
    """L1, L2, M, k, R1 and R2 of the two windings from a PyPEEC solve."""
    import pypeec
    from pypeec.utils import matrix

    stack = stack or read_stack()
    layers = _layer_stack(drawing, stack, voxel)
    thickness = {layer["tag_layer"]: layer["n_layer"] * voxel for layer in layers}

    shapes, resistivity = {}, {}
    for name, polygons in drawing.polygons.items():
        fill = 1.0
        if name in VIAS.values():
            polygons, fill = merged_vias(polygons)
        level = stack[name]
        # Whole voxels change the thickness, so the resistivity keeps the kit's sheet resistance.
        resistivity[name] = level.resistivity * thickness[name] / (level.top - level.bottom) / fill
        shapes[name] = [{"shape_layer": [name], "shape_operation": "add", "shape_type": "polygon", "shape_data": _polygon(points)}
                        for points in polygons]
    for port, (name, points) in drawing.ports.items():
        shapes[port] = [{"shape_layer": [name], "shape_operation": "add", "shape_type": "polygon", "shape_data": _polygon(points)}]

    geometry = {
        "mesh_type": "shape",
        "data_voxelize": {
            "param": {"dx": voxel * 1e-6, "dy": voxel * 1e-6, "dz": voxel * 1e-6, "cz": 0.0, "simplify": 1e-8,
                      "construct": None, "xy_min": None, "xy_max": None},
            "layer_stack": layers,
            "geometry_shape": shapes,
        },
        "data_point": {"check_cloud": False, "filter_cloud": False, "pts_cloud": []},
        "data_resampling": {"use_reduce": False, "use_resample": False, "resampling_factor": [1, 1, 1]},
        "data_conflict": {"resolve_rules": True, "resolve_random": False,
                          "conflict_rules": [{"domain_resolve": list(drawing.polygons), "domain_keep": list(PORTS)}]},
        "data_integrity": {
            "check_integrity": True,
            "domain_connected": {
                winding: {"domain_group": [[start], [end]], "connected": True} for winding, (start, end) in WINDINGS.items()
            } | {"insulation": {"domain_group": [list(WINDINGS["primary"]), list(WINDINGS["secondary"])], "connected": False}},
            "domain_adjacent": {},
        },
    }

    material_def = {name: {"domain_list": [name], "material_type": "electric", "orientation_type": "isotropic", "var_type": "lumped"}
                    for name in drawing.polygons}
    material_def["ports"] = {"domain_list": list(PORTS), "material_type": "electric", "orientation_type": "isotropic", "var_type": "lumped"}
    port_resistivity = {port: resistivity[drawing.ports[port][0]] for port in PORTS}
    materials = {name: {"rho_re": value, "rho_im": 0.0} for name, value in resistivity.items()}
    materials["ports"] = {"rho_re": min(port_resistivity.values()), "rho_im": 0.0}

    sources = {}
    for start, end in WINDINGS.values():
        sources[start] = {"domain_list": [start], "source_type": "current", "var_type": "lumped"}
        sources[end] = {"domain_list": [end], "source_type": "voltage", "var_type": "lumped"}

    def excitation(driven):
        values = {}
        for winding, (start, end) in WINDINGS.items():
            values[start] = {"I_re": 1.0 if winding == driven else 0.0, "I_im": 0.0, "Y_re": 0.0, "Y_im": 0.0}
            values[end] = {"V_re": 0.0, "V_im": 0.0, "Z_re": 0.0, "Z_im": 0.0}
        return values

    problem = {
        "material_def": material_def,
        "source_def": sources,
        "sweep_solver": {
            winding: {"init": None, "param": {"freq": frequency, "material_val": materials, "source_val": excitation(winding)}}
            for winding in WINDINGS
        },
    }

    tolerance = _tolerance(threads)
    data_voxel = pypeec.run_mesher_data(data_geometry=geometry)
    if not data_voxel.get("status", True):
        raise SolveError("PyPEEC's mesher failed")
    solution = pypeec.run_solver_data(data_voxel=data_voxel, data_problem=problem, data_tolerance=tolerance)
    if not solution.get("status", True):
        raise SolveError("PyPEEC's solver failed")
    for sweep, data in solution["data_sweep"].items():
        flags = data["data_status"] if "data_status" in data else data
        for flag in ("solution_ok", "solver_ok", "condition_ok"):
            if not flags.get(flag, True):
                raise SolveError(f"PyPEEC sweep {sweep}: {flag} is false")

    terminals = [{"src": start, "sink": end} for start, end in WINDINGS.values()]
    extracted = matrix.get_extract(solution, list(WINDINGS), terminals)
    result = matrix.get_matrix(extracted)
    inductance, resistance = result["L_mat"], result["R_mat"]
    l1, l2, m = inductance[0, 0], inductance[1, 1], inductance[0, 1]
    return {"l1": l1, "l2": l2, "m": m, "k": m / math.sqrt(l1 * l2), "r1": resistance[0, 0], "r2": resistance[1, 1],
            "voxel_um": voxel, "frequency": frequency}


def _tolerance(threads):
    import pypeec
    import scisave

    path = Path(pypeec.__file__).parent / "data" / "tolerance.yaml"
    if path.exists():
        tolerance = scisave.load_config(str(path))
    else:
        import tarfile
        import tempfile

        with tarfile.open(Path(pypeec.__file__).parent / "data" / "examples.tar.xz") as archive, tempfile.TemporaryDirectory() as folder:
            archive.extract("config/tolerance.yaml", folder, filter="data")
            tolerance = scisave.load_config(str(Path(folder) / "config/tolerance.yaml"))
    tolerance["parallel_sweep"] = {"n_jobs": 0, "n_threads": threads}
    tolerance["dense_options"]["fft_options"]["scipy_worker"] = threads
    return tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--voxel", type=float, default=0.5)
    parser.add_argument("--threads", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        drawing = read_drawing(args.gds)
        result = peec(drawing, voxel=args.voxel, threads=args.threads)
    except SolveError as error:
        print(f"transformer_solve: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
