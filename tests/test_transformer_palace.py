import math
import sys

import numpy
import pytest

import spirx.transformer_palace as palace
from spirx.transformer_palace import PalaceError
from spirx.transformer_drawing import Drawing, read_stack

ITF = """
TECHNOLOGY = test
DIELECTRIC air          {THICKNESS=5.0 ER=1.0}
DIELECTRIC passivation  {THICKNESS=0.5 ER=7.0}
DIELECTRIC oxTop        {THICKNESS=3.0 ER=4.0}
CONDUCTOR TopMetal2     {THICKNESS=3.0 WMIN=2.0 SMIN=2.0 RPSQ=0.01}
DIELECTRIC oxMid        {THICKNESS=4.0 ER=4.0}
CONDUCTOR TopMetal1     {THICKNESS=2.0 WMIN=1.5 SMIN=1.5 RPSQ=0.02}
DIELECTRIC ox1          {THICKNESS=5.0 ER=4.0}
DIELECTRIC field        {THICKNESS=1.0 ER=8.0}
VIA TopVia2             {FROM=TopMetal1 TO=TopMetal2 AREA=0.81 RPV=1.1}
"""
FREQUENCY = 2.44e9


@pytest.fixture
def itf(tmp_path):
    path = tmp_path / "test.itf"
    path.write_text(ITF)
    return path


# STACK
def test_dielectrics_stack_up_from_the_substrate(itf):
    layers = palace.read_itf(itf)
    assert [layer.name for layer in layers.dielectrics] == ["field", "ox1", "oxMid", "oxTop", "passivation", "air"]
    assert layers.dielectrics[2].bottom == pytest.approx(6.0)
    assert layers.dielectrics[4].top == pytest.approx(13.5)
    assert layers.dielectrics[4].permittivity == 7.0
    assert layers.vias == {"TopVia2": ("TopMetal1", "TopMetal2")}
    assert palace.passivation_top(layers.dielectrics) == pytest.approx(13.5)


def test_slab_permittivity_is_in_series(itf):
    dielectrics = palace.read_itf(itf).dielectrics
    assert palace.slab_permittivity(dielectrics, 0.0, 6.0) == pytest.approx(6 / (1 / 8 + 5 / 4))
    assert palace.slab_permittivity(dielectrics, 6.0, 10.0) == pytest.approx(4.0)
    with pytest.raises(PalaceError):
        palace.slab_permittivity(dielectrics, 0.0, 30.0)


def test_close_slabs_merge(itf):
    dielectrics = palace.read_itf(itf).dielectrics
    slabs = palace.merged_slabs(dielectrics, [0.0, 1.0, 8.0, 10.0, 13.5], spread=0.05)
    assert [(slab["bottom"], slab["top"]) for slab in slabs] == [(0.0, 1.0), (1.0, 10.0), (10.0, 13.5)]
    assert [slab["permittivity"] for slab in slabs] == pytest.approx([8.0, 4.0, 3.5 / (3 / 4 + 0.5 / 7)])


def test_sheets_face_each_other(itf):
    heights = palace.sheet_heights(["TopMetal1", "TopMetal2"], read_stack(itf))
    assert heights == {"TopMetal1": pytest.approx(8.0), "TopMetal2": pytest.approx(10.0)}


def test_unreadable_itf_fails(tmp_path):
    with pytest.raises(PalaceError):
        palace.read_itf(tmp_path / "absent.itf")
    (tmp_path / "empty.itf").write_text("TECHNOLOGY = none\n")
    with pytest.raises(PalaceError):
        palace.read_itf(tmp_path / "empty.itf")


# DRAWING
def ring(half, lead, width=1.0):
    """Square ring of one turn whose leads run down to y = -20 at x = +-lead."""
    import gdstk

    points = [(lead, -20), (lead, -half), (half, -half), (half, half), (-half, half), (-half, -half), (-lead, -half),
              (-lead, -20)]
    return gdstk.FlexPath(points, width).to_polygons()[0].points


def pin(x):
    return numpy.array([(x - 0.5, -20.0), (x + 0.5, -20.0), (x + 0.5, -19.0), (x - 0.5, -19.0)])


@pytest.fixture
def drawing():
    pytest.importorskip("gdstk")
    return Drawing(
        polygons={"TopMetal2": [ring(10.0, 1.0)], "TopMetal1": [ring(6.0, 3.0)]},
        ports={"d1": ("TopMetal2", pin(1.0)), "d2": ("TopMetal2", pin(-1.0)),
               "s1": ("TopMetal1", pin(-3.0)), "s2": ("TopMetal1", pin(3.0))},
    )


def test_ports_bridge_the_lead_gaps(drawing, itf):
    model = palace.build_model(drawing, read_stack(itf), palace.read_itf(itf))
    primary, secondary = model["ports"]
    assert primary["rectangle"] == pytest.approx([-0.5, -20.0, 0.5, -19.0])
    assert primary["direction"] == [-1.0, 0.0, 0.0]
    assert primary["z"] == pytest.approx(10.0)
    assert secondary["rectangle"] == pytest.approx([-2.5, -20.0, 2.5, -19.0])
    assert secondary["direction"] == [1.0, 0.0, 0.0]
    assert {(sheet["layer"], sheet["winding"]) for sheet in model["sheets"]} == {
        ("TopMetal2", "primary"), ("TopMetal1", "secondary")}
    assert model["sheets"][0]["rs"] == pytest.approx(0.01)


def test_open_winding_fails(drawing, itf):
    import gdstk

    slot = gdstk.rectangle((-0.5, 8.0), (0.5, 12.0))
    pieces = gdstk.boolean(gdstk.Polygon(drawing.polygons["TopMetal2"][0]), slot, "not")
    drawing.polygons["TopMetal2"] = [piece.points for piece in pieces]
    with pytest.raises(PalaceError, match="primary is open"):
        palace.build_model(drawing, read_stack(itf), palace.read_itf(itf))


# FIGURES
def two_port(l1, l2, k, r1, r2, frequency=FREQUENCY):
    omega = 2 * math.pi * frequency
    m = k * math.sqrt(l1 * l2)
    return numpy.array([[r1 + 1j * omega * l1, 1j * omega * m], [1j * omega * m, r2 + 1j * omega * l2]])


def s_from_z(z, reference=50.0):
    identity = numpy.eye(len(z))
    return (z - reference * identity) @ numpy.linalg.inv(z + reference * identity)


@pytest.mark.parametrize("k", [-0.7, 0.45])
def test_figures_from_z(k):
    z = palace.z_from_s(s_from_z(two_port(1.8e-9, 0.3e-9, k, 2.5, 1.2)))
    figures = palace.winding_figures(FREQUENCY, z)
    omega = 2 * math.pi * FREQUENCY
    assert figures["l1"] == pytest.approx(1.8e-9, rel=1e-9)
    assert figures["l2"] == pytest.approx(0.3e-9, rel=1e-9)
    assert figures["k"] == pytest.approx(k, rel=1e-9)
    assert figures["q1"] == pytest.approx(omega * 1.8e-9 / 2.5, rel=1e-9)
    assert figures["q2"] == pytest.approx(omega * 0.3e-9 / 1.2, rel=1e-9)


def test_lossless_or_capacitive_winding_fails():
    with pytest.raises(PalaceError):
        palace.winding_figures(FREQUENCY, two_port(1.8e-9, 0.3e-9, -0.7, 0.0, 1.2))
    capacitive = two_port(1.8e-9, 0.3e-9, -0.7, 2.5, 1.2)
    capacitive[0, 0] = capacitive[0, 0].conjugate()
    with pytest.raises(PalaceError):
        palace.winding_figures(FREQUENCY, capacitive)


def test_capacitances_from_maxwell_matrix():
    figures = palace.capacitances(numpy.array([[40e-15, -18e-15], [-18e-15, 33e-15]]))
    assert figures["c1"] == pytest.approx(22e-15)
    assert figures["c2"] == pytest.approx(15e-15)
    assert figures["cm"] == pytest.approx(18e-15)


# SELF-RESONANCE
def tank(frequency, inductance=2e-9, capacitance=80e-15, resistance=3.0):
    omega = 2 * math.pi * numpy.asarray(frequency, dtype=float)
    return 1 / (1 / (resistance + 1j * omega * inductance) + 1j * omega * capacitance)


def test_self_resonance_between_coarse_samples():
    low, high = 10e9, 15e9
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if tank(middle).imag > 0 else (low, middle)
    frequencies = numpy.arange(1e9, 30e9, 1e9)
    assert palace.self_resonance(frequencies, tank(frequencies)) == pytest.approx(low, rel=2e-3)


def test_self_resonance_needs_a_crossing():
    frequencies = numpy.arange(1e9, 8e9, 1e9)
    with pytest.raises(PalaceError):
        palace.self_resonance(frequencies, tank(frequencies))
    with pytest.raises(PalaceError):
        palace.self_resonance(frequencies, -tank(frequencies))


# PALACE OUTPUT
def write_s(path, frequencies, s):
    header = ["f (GHz)"]
    for i in range(2):
        for j in range(2):
            header += [f"|S[{i + 1}][{j + 1}]| (dB)", f"arg(S[{i + 1}][{j + 1}]) (deg.)"]
    rows = [", ".join(f"{name:>26}" for name in header)]
    for frequency, matrix in zip(frequencies, s):
        cells = [frequency / 1e9]
        for i in range(2):
            for j in range(2):
                cells += [20 * math.log10(abs(matrix[i, j])), math.degrees(numpy.angle(matrix[i, j]))]
        rows.append(", ".join(f"{cell:+.12e}" for cell in cells))
    path.write_text("\n".join(rows) + "\n")


def test_reads_port_s(tmp_path):
    s = s_from_z(two_port(1.8e-9, 0.3e-9, -0.7, 2.5, 1.2))
    write_s(tmp_path / "port-S.csv", [FREQUENCY], [s])
    frequencies, read = palace.read_s(tmp_path / "port-S.csv")
    assert frequencies == pytest.approx([FREQUENCY])
    assert palace.winding_figures(FREQUENCY, palace.z_from_s(read)[0])["k"] == pytest.approx(-0.7, rel=1e-6)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("|S[2][1]| (dB)", "|S[2][3]| (dB)"),
    lambda text: text.rsplit("\n", 2)[0],
    lambda text: text.replace("e-", "x-", 1),
    lambda text: text.replace(text.split("\n")[1].split(",")[2], " nan", 1),
])
def test_garbled_port_s_fails(tmp_path, garble):
    s = s_from_z(two_port(1.8e-9, 0.3e-9, -0.7, 2.5, 1.2))
    write_s(tmp_path / "port-S.csv", [FREQUENCY], [s])
    path = tmp_path / "port-S.csv"
    path.write_text(garble(path.read_text()))
    with pytest.raises(PalaceError):
        palace.read_s(path)


def test_missing_or_garbled_capacitance_fails(tmp_path):
    path = tmp_path / "terminal-C.csv"
    with pytest.raises(PalaceError):
        palace.read_capacitance(path)
    header = "        i,                C[i][1] (F),                C[i][2] (F)\n"
    path.write_text(header + " 1.0e+00, +4.0e-14, -1.8e-14\n 2.0e+00, -1.8e-14, +3.3e-14\n")
    assert palace.read_capacitance(path)[0, 1] == pytest.approx(-1.8e-14)
    path.write_text(header + " 1.0e+00, +4.0e-14, -1.8e-14\n 2.0e+00, -0.8e-14, +3.3e-14\n")
    with pytest.raises(PalaceError):
        palace.read_capacitance(path)


# MISSING TOOLS
def test_missing_palace_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(palace, "FIELDS", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PalaceError, match="Palace is not installed"):
        palace.solve(None, tmp_path / "run")


def test_missing_gmsh_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(palace, "FIELDS", tmp_path)
    monkeypatch.setitem(sys.modules, "gmsh", None)
    with pytest.raises(PalaceError, match="gmsh is not installed"):
        palace._mesher()


def test_palace_exit_fails(tmp_path):
    fake = tmp_path / "palace"
    fake.write_text("#!/bin/sh\necho 'Error: mesh file not found'\nexit 3\n")
    fake.chmod(0o755)
    with pytest.raises(PalaceError, match="exited with 3.*mesh file not found"):
        palace.run_palace({}, tmp_path, "driven", palace=str(fake))


def test_unconverged_solve_fails(tmp_path):
    fake = tmp_path / "palace"
    fake.write_text("#!/bin/sh\necho 'Linear solver did not converge, norm(Ax-b)/norm(b) = 1.419e-05 (norm(b) = 6.2e+03)!'\n")
    fake.chmod(0o755)
    with pytest.raises(PalaceError, match="1 linear solves stopped short.*1.4e-05"):
        palace.run_palace({}, tmp_path, "driven", palace=str(fake))
