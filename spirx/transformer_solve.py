"""Field solves of the drawn transformer: PyPEEC for its windings, Palace for its substrate and capacitance."""

import argparse
import math
import sys
from pathlib import Path

import numpy

from .transformer_drawing import PORTS, VIAS, WINDINGS, SolveError, merged_vias, read_drawing, read_stack

FREQUENCY = 2.44e9
COARSE_VOXEL = 1.0  # the regression test's grid
# Full solves every 2 GHz for the self-resonance. Palace's adaptive sweep from 1 to 40 GHz took
# about 50 minutes here, and one of its solves stopped short of the tolerance. The drawn pair
# resonates near 25 GHz.
SRF_SWEEP = (4e9, 32e9, 2e9)


# PEEC
def _layer_stack(drawing, stack, voxel):
    """Voxel layers from the lowest drawn level to the highest. Each level is rounded to whole
    voxels from the top down, so that the thick top metals and the gap between them keep their
    heights and the thin levels below give way where a voxel is more than they are."""
    used = sorted((stack[name] for name in drawing.polygons), key=lambda level: level.top, reverse=True)
    floor = min(level.bottom for level in used)
    spans, below = {}, None
    for level in used:
        top = round((level.top - floor) / voxel)
        if below is not None:
            top = min(top, below)
        bottom = min(round((level.bottom - floor) / voxel), top - 1)
        spans[level.name] = (bottom, top)
        below = bottom
    lowest = min(bottom for bottom, _ in spans.values())
    layers, z = [], lowest
    for name, (bottom, top) in sorted(spans.items(), key=lambda item: item[1]):
        if bottom > z:
            layers.append({"n_layer": bottom - z, "tag_layer": f"below_{name}"})
        layers.append({"n_layer": top - bottom, "tag_layer": name})
        z = top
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


# GENERATED VALUES
def terminal_share(l1, l2, k, c1, c2, cm, resonance):
    """The share of the electrostatic capacitances that, placed at the terminals as the lumped model
    places them, gives the driven solve's self-resonance. The windings' capacitance is spread along
    them, and the lumped model's Eq. (1) sees all of it at full terminal voltage."""
    from .transformer import Transformer

    def lumped(share):
        return Transformer(l1=l1, l2=l2, k=k, c1=share * c1, c2=share * c2, cm=share * cm).self_resonance()

    if not resonance > 0:
        raise SolveError(f"no self-resonance to match ({resonance})")
    if lumped(1.0) >= resonance:
        return 1.0
    low, high = 1e-3, 1.0
    if lumped(low) <= resonance:
        raise SolveError(f"the lumped model cannot reach {resonance / 1e9:.2f} GHz with these coils")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if lumped(middle) > resonance else (low, middle)
    return (low + high) / 2


def values_text(peec_figures, coarse_figures, palace_figures, gds):
    """The lumped model's drawn values, with every solved figure beside them."""
    p, c, f = peec_figures, coarse_figures, palace_figures
    omega = 2 * math.pi * p["frequency"]
    share = terminal_share(p["l1"], p["l2"], f["k"], f["c1"], f["c2"], f["cm"], f["srf"])
    lines = [
        "* Generated by make transformer-solve (python3 -m spirx.transformer_solve) from the drawing of",
        f"* layout/transformer.py ({Path(gds).name}); rerun the target rather than editing.",
        f"* PyPEEC, {p['voxel_um']:g} um voxels, {p['frequency'] / 1e9:g} GHz: L1 {p['l1'] * 1e9:.4f} nH, L2 {p['l2'] * 1e9:.4f} nH,",
        f"* M {p['m'] * 1e9:.4f} nH, k {p['k']:.4f}, R1 {p['r1']:.4f} ohm, R2 {p['r2']:.4f} ohm"
        f" (Q1 {omega * p['l1'] / p['r1']:.2f}, Q2 {omega * p['l2'] / p['r2']:.2f} without the substrate).",
        f"* Palace driven, {f['mesh_um']:g} um mesh on the metal, order {f['order']}: L1 {f['l1'] * 1e9:.4f} nH, L2 {f['l2'] * 1e9:.4f} nH, k {f['k']:.4f},",
        f"* Q1 {f['q1']:.2f}, Q2 {f['q2']:.2f}, self-resonance {f['srf'] / 1e9:.2f} GHz ({f['srf_method']}).",
        f"* Palace electrostatic: C1 {f['c1'] * 1e15:.2f} fF, C2 {f['c2'] * 1e15:.2f} fF, Cm {f['cm'] * 1e15:.2f} fF.",
        "",
        "* LUMPED MODEL",
        "* Inductances from PyPEEC, the secondary's Q from Palace. The capacitances are Palace's",
        f"* electrostatic ones times {share:.3f}, the share that puts Eq. (1)'s self-resonance with the drawn",
        "* k at the driven solve's, because the model places at its terminals what lies along the windings.",
        f".param l1={p['l1'] * 1e9:.4f}n",
        f".param l2={p['l2'] * 1e9:.4f}n",
        f".param q2={f['q2']:.3f}",
        f".param c1={share * f['c1'] * 1e15:.2f}f",
        f".param c2={share * f['c2'] * 1e15:.2f}f",
        f".param cm={share * f['cm'] * 1e15:.2f}f",
        "",
        "* ELECTROSTATIC CAPACITANCES",
        f".param c1_total={f['c1'] * 1e15:.2f}f",
        f".param c2_total={f['c2'] * 1e15:.2f}f",
        f".param cm_total={f['cm'] * 1e15:.2f}f",
        f".param terminal_share={share:.4f}",
        f".param srf_drawn={f['srf'] / 1e9:.3f}g",
        "",
        "* DRAWN COUPLING AND PRIMARY Q",
        "* The specification's k and Q1 stay in the model; these are the drawing's own (make drawn-transformer).",
        f".param k_drawn={f['k']:.4f}",
        f".param q1_drawn={f['q1']:.3f}",
        "",
        "* PALACE INDUCTANCES",
        "* make drawn-transformer runs a second time with these in place of PyPEEC's l1 and l2.",
        f".param palace_l1={f['l1'] * 1e9:.4f}n",
        f".param palace_l2={f['l2'] * 1e9:.4f}n",
        "",
        "* PYPEEC FIGURES",
        f"* The solve above, and one on {c['voxel_um']:g} um voxels for the regression test, which repeats it.",
        f".param peec_l1={p['l1'] * 1e9:.5f}n",
        f".param peec_l2={p['l2'] * 1e9:.5f}n",
        f".param peec_k={p['k']:.5f}",
        f".param peec_r1={p['r1']:.5f}",
        f".param peec_r2={p['r2']:.5f}",
        f".param coarse_l1={c['l1'] * 1e9:.5f}n",
        f".param coarse_l2={c['l2'] * 1e9:.5f}n",
        f".param coarse_k={c['k']:.5f}",
    ]
    return "\n".join(lines) + "\n"


def read_values(path):
    """Every plain .param of a generated file, in SI units."""
    from .transformer import PARAM, TransformerError, parse_value

    path = Path(path)
    if not path.is_file():
        raise SolveError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        match = PARAM.match(line)
        if match:
            try:
                values[match.group(1).lower()] = parse_value(match.group(2))
            except TransformerError as error:
                raise SolveError(f"{path}: {error}") from None
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--voxel", type=float, default=0.5)
    parser.add_argument("--threads", type=int, default=2)
    parser.add_argument("--out", help="write the lumped model's values here (runs Palace too)")
    parser.add_argument("--palace", default="build/palace", help="Palace's run folder")
    parser.add_argument("--processes", type=int, default=4, help="Palace's MPI processes")
    args = parser.parse_args(argv)
    try:
        drawing = read_drawing(args.gds)
        if not args.out:
            result = peec(drawing, voxel=args.voxel, threads=args.threads)
            print(" ".join(f"{name}={value:.6g}" for name, value in result.items()))
            return 0

        # The fine PyPEEC solve takes as long as Palace's, so it runs beside it in a process of
        # its own (about 6 GB against Palace's 8).
        from concurrent.futures import ProcessPoolExecutor

        from . import transformer_palace

        with ProcessPoolExecutor(max_workers=1) as pool:
            fine = pool.submit(peec, drawing, None, args.voxel, FREQUENCY, args.threads)
            fields = transformer_palace.solve(drawing, Path(args.palace), processes=args.processes,
                                              sweep=SRF_SWEEP, adaptive_tol=0)
            result = fine.result()
        coarse = peec(drawing, voxel=COARSE_VOXEL, threads=args.threads)
        for name, figures in (("fine", result), ("coarse", coarse), ("palace", fields)):
            print(name, " ".join(f"{key}={value:.6g}" if isinstance(value, float) else f"{key}={value}"
                                 for key, value in figures.items()))
        Path(args.out).write_text(values_text(result, coarse, fields, args.gds))
        print(f"wrote {args.out}")
    except SolveError as error:
        print(f"transformer_solve: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
