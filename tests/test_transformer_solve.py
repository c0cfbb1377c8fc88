import importlib
import math
import sys

import gdstk
import pytest

from spirx import transformer_solve
from spirx.transformer_solve import SolveError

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
    stack = transformer_solve.read_stack()
    assert stack["TopMetal1"].bottom == pytest.approx(6.83)
    assert stack["TopMetal2"].bottom == pytest.approx(11.63)
    assert stack["TopMetal2"].top - stack["TopMetal2"].bottom == pytest.approx(3.0)
    assert stack["TopMetal2"].resistivity == pytest.approx(3.3e-8)
    assert stack["TopMetal1"].resistivity == pytest.approx(3.6e-8)
    assert stack["TopVia2"].bottom == pytest.approx(stack["TopMetal1"].top)


def test_garbled_stack_fails(tmp_path):
    path = tmp_path / "stack.itf"
    path.write_text("TECHNOLOGY = nokit\n")
    with pytest.raises(SolveError, match="no layers"):
        transformer_solve.read_stack(path)


# KNOWN ANSWER
def test_square_loop_against_grover(tmp_path):
    """A 200 um turn, 4 um wide and 3 um thick, at 1 MHz where the current is uniform. Grover's square
    loop of rectangular section: L = (2 mu0 a / pi) (ln(a / (w + t)) + 0.2235 (w + t) / a + 0.726)."""
    side, width, thickness = 200.0, 4.0, 3.0
    drawing = transformer_solve.read_drawing(square_loop(tmp_path / "loop.gds", side, width))
    result = transformer_solve.peec(drawing, voxel=1.0, frequency=1e6)
    a, section = side * 1e-6, (width + thickness) * 1e-6
    grover = 2 * MU0 * a / math.pi * (math.log(a / section) + 0.2235 * section / a + 0.726)
    assert result["l1"] == pytest.approx(grover, rel=0.03)
    assert result["r1"] == pytest.approx(0.011 * 4 * side / width, rel=0.1)


# BAD DRAWINGS
def test_missing_gds_fails(tmp_path):
    with pytest.raises(SolveError, match="no such GDS file"):
        transformer_solve.read_drawing(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    with pytest.raises(SolveError, match="not a readable GDS file"):
        transformer_solve.read_drawing(path)


def test_drawing_without_a_port_fails(tmp_path):
    path = square_loop(tmp_path / "loop.gds", 100.0, 6.0, labels=("d1", "s1", "s2"))
    with pytest.raises(SolveError, match="no labelled port d2"):
        transformer_solve.read_drawing(path)


# DRAWN TRANSFORMER
def test_drawn_transformer_matches_its_solve(tmp_path, layout):
    """The drawing solved again on 1 um voxels against the generated file's 0.5 um solve."""
    path = tmp_path / "transformer.gds"
    layout.write(path)
    solved = transformer_solve.read_values(ROOT / "lumped" / "transformer_drawn.sp")
    result = transformer_solve.peec(transformer_solve.read_drawing(path), voxel=1.0)
    assert math.copysign(1, result["k"]) == math.copysign(1, solved["peec_k"]), \
        f"k changed sign: {result['k']:.3f} against {solved['peec_k']:.3f}"
    assert result["k"] == pytest.approx(solved["peec_k"], rel=0.03)
    assert result["l1"] == pytest.approx(solved["peec_l1"], rel=0.03)
    assert result["l2"] == pytest.approx(solved["peec_l2"], rel=0.03)
