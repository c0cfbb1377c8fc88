import importlib
import math
import re
import sys

import gdstk
import pytest

from spirx import transformer_drawing, transformer_solve
from spirx.transformer_drawing import SolveError

from conftest import ROOT

MU0 = 4e-7 * math.pi
TM2 = 134


@pytest.fixture(scope="module")
def layout():
    sys.path.insert(0, str(ROOT / "layout"))
    try:
        yield importlib.import_module("transformer")
    finally:
        sys.path.remove(str(ROOT / "layout"))


def labelled(cell, name, x0, y0, x1, y1, layer=TM2):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=2))
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=2))


def write(cell, path):
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def square_loop(path, side, width, labels=("d1", "d2", "s1", "s2")):
    """One TopMetal2 turn between d1 and d2, and a small far loop between s1 and s2."""
    cell = gdstk.Cell("loop")
    half, gap, lead = side / 2, 2.0, 4.0
    left, right = -gap / 2 - width / 2, gap / 2 + width / 2
    points = [(right, -half - lead), (right, -half), (half, -half), (half, half), (-half, half), (-half, -half),
              (left, -half), (left, -half - lead)]
    cell.add(*gdstk.FlexPath(points, width, layer=TM2).to_polygons())
    far = [(half + 40, 0), (half + 40, 10), (half + 50, 10), (half + 50, 0)]
    cell.add(*gdstk.FlexPath(far, 2, layer=TM2).to_polygons())
    ports = {"d1": (right, -half - lead), "d2": (left, -half - lead), "s1": (half + 40, 0), "s2": (half + 50, 0)}
    for name in labels:
        x, y = ports[name]
        size = width / 2 if name.startswith("d") else 1.0
        labelled(cell, name, x - size, y, x + size, y + 1.0)
    return write(cell, path)


# STACK
def test_stack_from_the_kit():
    stack = transformer_drawing.read_stack()
    assert stack["TopMetal1"].bottom == pytest.approx(6.83)
    assert stack["TopMetal2"].bottom == pytest.approx(11.63)
    assert stack["TopMetal2"].top - stack["TopMetal2"].bottom == pytest.approx(3.0)
    assert stack["TopMetal2"].resistivity == pytest.approx(3.3e-8)
    assert stack["TopMetal1"].resistivity == pytest.approx(3.6e-8)
    assert stack["TopVia2"].bottom == pytest.approx(stack["TopMetal1"].top)


@pytest.mark.parametrize("voxel, top_metal1, gap", [(1.0, 2, 3), (0.5, 4, 5)])
def test_voxel_layers_keep_the_top_metals(voxel, top_metal1, gap):
    """Metal4 to TopMetal2, where the thin levels below TopMetal1 are each under one voxel."""
    names = ("Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
    drawing = transformer_drawing.Drawing({name: [] for name in names}, {})
    layers = {layer["tag_layer"]: layer["n_layer"] for layer in
              transformer_solve._layer_stack(drawing, transformer_drawing.read_stack(), voxel)}
    assert layers["TopMetal2"] * voxel == pytest.approx(3.0)
    assert layers["TopMetal1"] == top_metal1
    assert layers["TopVia2"] == gap
    assert min(layers.values()) >= 1


def test_garbled_stack_fails(tmp_path):
    path = tmp_path / "stack.itf"
    path.write_text("TECHNOLOGY = nokit\n")
    with pytest.raises(SolveError, match="no layers"):
        transformer_drawing.read_stack(path)


# KNOWN ANSWER
def test_square_loop_against_grover(tmp_path):
    """A 200 um turn, 4 um wide and 3 um thick, at 1 MHz where the current is uniform. Grover's square
    loop of rectangular section: L = (2 mu0 a / pi) (ln(a / (w + t)) + 0.2235 (w + t) / a + 0.726)."""
    side, width, thickness = 200.0, 4.0, 3.0
    drawing = transformer_drawing.read_drawing(square_loop(tmp_path / "loop.gds", side, width))
    result = transformer_solve.peec(drawing, voxel=1.0, frequency=1e6)
    a, section = side * 1e-6, (width + thickness) * 1e-6
    grover = 2 * MU0 * a / math.pi * (math.log(a / section) + 0.2235 * section / a + 0.726)
    assert result["l1"] == pytest.approx(grover, rel=0.03)
    assert result["r1"] == pytest.approx(0.011 * 4 * side / width, rel=0.1)


# BAD DRAWINGS
def test_missing_gds_fails(tmp_path):
    with pytest.raises(SolveError, match="no such GDS file"):
        transformer_drawing.read_drawing(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    with pytest.raises(SolveError, match="not a readable GDS file"):
        transformer_drawing.read_drawing(path)


def test_drawing_without_a_port_fails(tmp_path):
    path = square_loop(tmp_path / "loop.gds", 100.0, 6.0, labels=("d1", "s1", "s2"))
    with pytest.raises(SolveError, match="no labelled port d2"):
        transformer_drawing.read_drawing(path)


# DRAWN TRANSFORMER
def test_drawn_transformer_matches_its_solve(tmp_path, layout):
    """The drawing solved again on the coarse grid against the generated file, which holds the
    same coarse solve beside the fine one that the model takes."""
    path = tmp_path / "transformer.gds"
    layout.write(path)
    solved = transformer_solve.read_values(ROOT / "lumped" / "transformer_drawn.sp")
    result = transformer_solve.peec(transformer_drawing.read_drawing(path), voxel=transformer_solve.COARSE_VOXEL)
    assert math.copysign(1, result["k"]) == math.copysign(1, solved["coarse_k"]), \
        f"k changed sign: {result['k']:.3f} against {solved['coarse_k']:.3f}"
    assert result["k"] == pytest.approx(solved["coarse_k"], rel=0.03)
    assert result["l1"] == pytest.approx(solved["coarse_l1"], rel=0.03)
    assert result["l2"] == pytest.approx(solved["coarse_l2"], rel=0.03)
    assert solved["coarse_l2"] == pytest.approx(solved["peec_l2"], rel=0.05)


# GENERATED FILE
PEEC = {"l1": 1.76e-9, "l2": 0.26e-9, "m": -0.46e-9, "k": -0.68, "r1": 3.3, "r2": 1.0, "voxel_um": 0.5, "frequency": 2.44e9}
PALACE = {"l1": 1.75e-9, "l2": 0.25e-9, "k": -0.70, "q1": 7.5, "q2": 3.2, "srf": 15e9, "srf_method": "full solves",
          "c1": 80e-15, "c2": 40e-15, "cm": 120e-15, "mesh_um": 2.0, "order": 2}


def test_terminal_share_puts_the_lumped_resonance_at_the_solve():
    from spirx.transformer import Transformer

    share = transformer_solve.terminal_share(1.76e-9, 0.26e-9, -0.7, 80e-15, 40e-15, 120e-15, 15e9)
    assert 0 < share < 1
    lumped = Transformer(l1=1.76e-9, l2=0.26e-9, k=-0.7, c1=share * 80e-15, c2=share * 40e-15, cm=share * 120e-15)
    assert lumped.self_resonance() == pytest.approx(15e9, rel=1e-6)
    assert transformer_solve.terminal_share(1.76e-9, 0.26e-9, -0.7, 80e-15, 40e-15, 120e-15, 1e9) == 1.0


def test_generated_file_reads_back(tmp_path):
    path = tmp_path / "transformer_drawn.sp"
    path.write_text(transformer_solve.values_text(PEEC, dict(PEEC, voxel_um=1.0), PALACE, "transformer.gds"))
    values = transformer_solve.read_values(path)
    assert values["l1"] == pytest.approx(1.76e-9)
    assert values["q2"] == pytest.approx(3.2)
    assert values["cm"] == pytest.approx(values["terminal_share"] * 120e-15, rel=1e-3)
    assert values["k_drawn"] == pytest.approx(-0.70)
    assert values["palace_l1"] == pytest.approx(1.75e-9)
    assert values["palace_l2"] == pytest.approx(0.25e-9)
    assert values["coarse_k"] == pytest.approx(-0.68)
    assert path.read_text().startswith("* Generated by make transformer-solve")


def test_committed_file_carries_palace_inductances():
    """make drawn-transformer takes its second run's l1 and l2 from these params."""
    path = ROOT / "lumped" / "transformer_drawn.sp"
    values = transformer_solve.read_values(path)
    header = re.search(r"^\* Palace driven, .*: L1 (\S+) nH, L2 (\S+) nH,", path.read_text(), re.MULTILINE)
    assert header, "no Palace driven solve in the header"
    assert values["palace_l1"] == pytest.approx(float(header.group(1)) * 1e-9)
    assert values["palace_l2"] == pytest.approx(float(header.group(2)) * 1e-9)
    assert values["l1"] == pytest.approx(values["peec_l1"], rel=1e-4)
