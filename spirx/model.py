"""Model of spirx's gain, noise, supply coupling and linearity.

The amplifier is solved as a nodal network of admittances. M1 and the coupled coils are
written out from their equations; every other block enters as the admittance matrix that
the model bench measured at its ports, at the same corner. The reference node is the
board's ground, so the chip's grounds and supplies are nodes and the package's bonds are
branches. The coils follow "Monolithic Transformers for High Frequency Bulk CMOS Circuits"
(Section II, Fig. 1) with the series resistances of their Q added.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy

from .transformer import PARAM, TransformerError, netlist_lines, parse_value

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0
CENTRE = 2.44e9
GROUND = "ground"  # the board's ground, node 0 of the benches
NODES = ("port", "rfin", "gate", "source", "drain", "rfout", "pbias", "vdd", "vdd_stage", "vss", "vss_stage", "vss_buf")
BLOCKS = ("wiring", "buffer", "feed", "bias", "decap", "stage_supply", "ct", "rd", "cin", "cex", "shunt")
BUFFER_PORTS = ("drain", "rfout", "vdd", "pbias", "vss", "vss_buf")
BENCH_SUPPLY = "bench"  # the net of the model bench's supply source
PACKAGE_DECK = Path("benches/model/amplifier.sp")
EXTRA_FREQUENCIES = ("difference", "second")
FIT_SPAN = 0.06  # volts either side of the bias for the power series
DEVICES = ("m1", "buffer", "pmos")  # M1, the buffer's nMOS and its pMOS
GRIDS = {"m1": "m1", "buffer": "mbuf", "pmos": "mbufp"}  # device -> its grid in the parameter file
# The grids reach the peak swing of two tones of -30 dBm each, about 60 mV of vgs and 100 mV
# of vds, so the fitted series holds over the voltages that the intercept is measured at.
GATE_SPAN = 0.06  # volts of vgs either side of the bias on the grids
DRAIN_SPAN = 0.1  # volts of vds
GRID_DEGREE = 7
GRID_RESIDUAL = 1e-5  # rms misfit of a grid over the range of its current
SLOPE_TOLERANCE = 0.02  # the grid's g1 and gds against the operating point's gm and gds
NOISE_SOURCE = 1e3  # the block deck's source resistance for the buffer's input noise


class ModelError(ValueError):
    pass


# PARAMETERS

@dataclass(frozen=True)
class Device:
    """Small-signal M1 in saturation, source-referred, bulk on the substrate."""
    gm: float
    gmb: float
    gds: float
    cgs: float  # intrinsic and overlap
    cgd: float
    cgb: float
    cdb: float
    csb: float
    cm: float = 0.0  # transcapacitance cdg - cgd, a lag of gm
    sid: float = 0.0  # drain current noise, A^2/Hz


@dataclass(frozen=True)
class Coils:
    l1: float  # drain coil, drain to vdd_stage
    l2: float  # source coil, source to vss_stage
    k: float
    r1: float
    r2: float
    c1: float = 0.0
    c2: float = 0.0
    cm: float = 0.0

    @property
    def mutual(self):
        return self.k * math.sqrt(self.l1 * self.l2)


@dataclass(frozen=True)
class Match:
    lg: float
    rg: float
    cp: float


@dataclass(frozen=True)
class Bond:
    """A bond of the package, in series from a chip node to the board."""
    name: str
    chip: str
    board: str  # GROUND, or BENCH_SUPPLY for the supply's bond
    inductance: float
    resistance: float
    mutual: tuple = ()  # (other bond's name, mutual inductance) for each neighbour it couples to

    def impedance(self, omega):
        return self.resistance + 1j * omega * self.inductance


@dataclass(frozen=True)
class PowerSeries:
    """Drain current about the bias against the gate step alone, for the describing functions."""
    g1: float
    g2: float
    g3: float
    step: tuple = ()
    current: tuple = ()


@dataclass(frozen=True)
class DrainSeries:
    """Drain current about the bias in vgs (u) and vds (w), to third order.

    For two equal tones at f1 and f2, the methods give the current's phasor at f1 - f2, at
    2 f1 and at 2 f1 - f2 from the phasors of vgs and vds at the tone and at those frequencies.
    """
    g1: float
    gds: float
    g2: float = 0.0
    x11: float = 0.0
    gd2: float = 0.0
    g3: float = 0.0
    x21: float = 0.0
    x12: float = 0.0
    gd3: float = 0.0

    def difference(self, u, w):
        return (self.g2 * u * numpy.conj(u) + self.x11 * (u * numpy.conj(w) + numpy.conj(u) * w) / 2
                + self.gd2 * w * numpy.conj(w))

    def second(self, u, w):
        return (self.g2 * u ** 2 + self.x11 * u * w + self.gd2 * w ** 2) / 2

    def third(self, u, w, u_difference, w_difference, u_second, w_second):
        """Current at 2 f1 - f2: the cubic terms, then the square terms mixing the tone again."""
        cubic = (0.75 * self.g3 * u ** 2 * numpy.conj(u)
                 + self.x21 * (u ** 2 * numpy.conj(w) + 2 * u * numpy.conj(u) * w) / 4
                 + self.x12 * (2 * u * w * numpy.conj(w) + numpy.conj(u) * w ** 2) / 4
                 + 0.75 * self.gd3 * w ** 2 * numpy.conj(w))
        mixed = (self.g2 * (u * u_difference + numpy.conj(u) * u_second)
                 + self.x11 * (u * w_difference + numpy.conj(u) * w_second + w * u_difference + numpy.conj(w) * u_second) / 2
                 + self.gd2 * (w * w_difference + numpy.conj(w) * w_second))
        return cubic + mixed


SERIES_TERMS = {"g1": (1, 0), "gds": (0, 1), "g2": (2, 0), "x11": (1, 1), "gd2": (0, 2),
                "g3": (3, 0), "x21": (2, 1), "x12": (1, 2), "gd3": (0, 3)}  # name -> powers of vgs, vds


@dataclass
class Amplifier:
    frequency: numpy.ndarray
    temperature: float
    m1: Device
    coils: Coils
    match: Match
    package: tuple  # Bond
    blocks: dict  # name -> {"ports": tuple, frequency key -> matrix}
    buffer_noise: numpy.ndarray  # short-circuit noise current PSD at (drain, rfout), per frequency
    buffer_gate: dict  # frequency key -> (gate voltage per port voltage, per internal current)
    buffer_pgate: dict  # frequency key -> the same for the pMOS gate
    buffer_drain: dict  # frequency key -> the same for the devices' drain
    buffer_drive: dict  # frequency key -> short-circuit port currents per internal current
    m1_series: PowerSeries
    buffer_series: PowerSeries
    drain_series: dict  # DEVICES -> DrainSeries
    extra: dict = field(default_factory=dict)  # frequency key -> frequency for difference and second


def lumped_values(path, names):
    """Plain numeric .param values of a lumped netlist."""
    values = {}
    try:
        lines = list(netlist_lines(path))
    except TransformerError as error:
        raise ModelError(str(error)) from None
    for _, _, line in lines:
        match = PARAM.match(line.split(";")[0])
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = parse_value(match.group(2))
            except TransformerError as error:
                raise ModelError(f"{path}: {error}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return values


def coils_from(path, settings=None):
    """The transformer of the lumped file, with the run's own k, q1, l1 and l2 where it set them."""
    values = lumped_values(path, ("l1", "l2", "k", "q1", "q2", "fq", "c1", "c2", "cm"))
    values.update({name: float(value) for name, value in (settings or {}).items() if name in ("k", "q1", "l1", "l2")})
    omega = 2 * math.pi * values["fq"]
    return Coils(l1=values["l1"], l2=values["l2"], k=values["k"], r1=omega * values["l1"] / values["q1"],
                 r2=omega * values["l2"] / values["q2"], c1=values["c1"], c2=values["c2"], cm=values["cm"])


def match_from(path):
    values = lumped_values(path, ("lg", "cp", "qg", "fq"))
    return Match(lg=values["lg"], rg=2 * math.pi * values["fq"] * values["lg"] / values["qg"], cp=values["cp"])


def subcircuit_lines(path, name):
    """Ports and element lines of one subcircuit of a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    ports, lines, inside = None, [], False
    for line in path.read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            ports, inside = [field.lower() for field in fields[2:]], True
        elif keyword.startswith(".ends"):
            inside = False
        elif inside:
            lines.append(fields)
    if ports is None or not lines:
        raise ModelError(f"{path}: no subcircuit {name}")
    return ports, lines


def instance_nets(path, name):
    """The nets of the one instance of subcircuit `name` in a deck, in the order of its ports."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    found = [line.split() for line in path.read_text().splitlines()
             if line.split() and line.split()[0].lower().startswith("x") and line.split()[-1].lower() == name]
    if len(found) != 1:
        raise ModelError(f"{path}: {len(found)} instances of {name}")
    return [net.lower() for net in found[0][1:-1]]


def package_from(path, deck):
    """The bonds of the package subcircuit in `path`, placed as its instance in `deck` places them.

    Every bond is a chain of inductors and resistors in series between two terminals, each
    a port of the subcircuit or node 0. A chain that branches or ends on an inner node fails.
    """
    ports, lines = subcircuit_lines(path, "package")
    nets = instance_nets(deck, "package")
    if len(nets) != len(ports):
        raise ModelError(f"{deck}: the package has {len(ports)} ports, its instance {len(nets)} nets")
    placed = {**dict(zip(ports, nets)), "0": "0"}

    elements, couplings = [], []
    for fields in lines:
        if len(fields) != 4 or fields[0][0].lower() not in "lrk":
            raise ModelError(f"{path}: {' '.join(fields)} is not a bond's inductor, resistor or coupling")
        value = bond_value(path, fields[3])
        if fields[0][0].lower() == "k":
            couplings.append((fields[1].lower(), fields[2].lower(), value))
        else:
            elements.append((fields[0].lower(), fields[1].lower(), fields[2].lower(), value))
    at = {}
    for number, (_, a, b, _) in enumerate(elements):
        at.setdefault(a, []).append(number)
        at.setdefault(b, []).append(number)

    bonds, used, owner = [], set(), {}
    for start in ports:
        if start not in at:
            raise ModelError(f"{path}: no bond at {start}")
        for first in at[start]:
            if first in used:
                continue
            node, number, values = start, first, {"l": 0.0, "r": 0.0}
            while True:
                used.add(number)
                name, a, b, value = elements[number]
                values[name[0]] += value
                owner[name] = (start, value)
                node = b if node == a else a
                if node in placed:
                    break
                onward = [other for other in at[node] if other != number]
                if len(onward) != 1:
                    raise ModelError(f"{path}: the bond from {start} ends or branches at {node}")
                number = onward[0]
            bonds.append(package_bond(path, start, node, placed, values))
    if len(used) != len(elements):
        raise ModelError(f"{path}: elements outside any bond")
    if sum(bond.board == BENCH_SUPPLY for bond in bonds) != 1:
        raise ModelError(f"{path}: no single bond to the bench supply")

    mutual = {bond.name: [] for bond in bonds}
    for first, second, coupling in couplings:
        if first not in owner or second not in owner or first[0] != "l" or second[0] != "l":
            raise ModelError(f"{path}: a coupling joins {first} and {second}, which are not two bonds' inductors")
        (bond_a, l_a), (bond_b, l_b) = owner[first], owner[second]
        if bond_a == bond_b or not -1 < coupling < 1:
            raise ModelError(f"{path}: the coupling of {first} and {second} is {coupling}")
        value = coupling * math.sqrt(l_a * l_b)
        mutual[bond_a].append((bond_b, value))
        mutual[bond_b].append((bond_a, value))
    return tuple(replace(bond, mutual=tuple(mutual[bond.name])) for bond in bonds)


def bond_value(path, text):
    """A number, or a global .param of the package's file named in braces."""
    name = text.strip().lower()
    if name.startswith("{") and name.endswith("}"):
        return lumped_values(path, (name[1:-1],))[name[1:-1]]
    try:
        return parse_value(text)
    except TransformerError as error:
        raise ModelError(f"{path}: {error}") from None


def bond_admittance(package, omega):
    """Branch admittances of the bonds, chip to board: the inverse of their impedance matrix."""
    index = {bond.name: number for number, bond in enumerate(package)}
    impedance = numpy.diag([bond.impedance(omega) for bond in package]).astype(complex)
    for number, bond in enumerate(package):
        for other, value in bond.mutual:
            impedance[number, index[other]] += 1j * omega * value
    return numpy.linalg.inv(impedance)


def package_bond(path, start, end, placed, values):
    ends = [placed[start], placed[end]]
    board = [net for net in ends if net in ("0", BENCH_SUPPLY)]
    chip = [net for net in ends if net in NODES and net != "port"]
    if len(board) != 1 or len(chip) != 1:
        raise ModelError(f"{path}: the bond from {start} to {end} joins {ends[0]} and {ends[1]}")
    if values["l"] <= 0 or values["r"] <= 0:
        raise ModelError(f"{path}: the bond from {start} has no inductance or no resistance")
    return Bond(name=start, chip=chip[0], board=GROUND if board[0] == "0" else BENCH_SUPPLY,
                inductance=values["l"], resistance=values["r"])


def finite(value, name):
    array = numpy.asarray(value, dtype=float)
    if array.size == 0 or not numpy.all(numpy.isfinite(array)):
        raise ModelError(f"{name} is empty or not finite")
    return array


def power_series(sweep, name):
    step = finite(sweep["vg"], f"{name} sweep")
    current = finite(sweep["id"], f"{name} sweep")
    if step.shape != current.shape or step.size < 20 or numpy.any(numpy.diff(step) <= 0):
        raise ModelError(f"{name} sweep is garbled")
    if not (step[0] < -FIT_SPAN and step[-1] > FIT_SPAN):
        raise ModelError(f"{name} sweep does not span the fit")
    near = numpy.abs(step) <= FIT_SPAN
    coefficients = numpy.polynomial.polynomial.polyfit(step[near], current[near], 5)
    return PowerSeries(g1=float(coefficients[1]), g2=float(coefficients[2]), g3=float(coefficients[3]),
                       step=tuple(step), current=tuple(current))


def drain_series(grid, name):
    """Least-squares fit of a grid of drain current against steps of vgs and vds from the bias.

    The polynomial holds every term up to GRID_DEGREE in all, so that the orders above the
    third over the grid's span do not leak into the third-order coefficients.
    """
    u = finite(grid["vgs"], f"{name} grid")
    w = finite(grid["vds"], f"{name} grid")
    current = finite(grid["id"], f"{name} grid")
    if u.ndim != 1 or u.shape != w.shape or u.shape != current.shape:
        raise ModelError(f"{name} grid is garbled")
    gate_steps, drain_steps = numpy.unique(u.round(6)), numpy.unique(w.round(6))
    if len(gate_steps) < 2 * GRID_DEGREE or len(drain_steps) < 2 * GRID_DEGREE \
            or len(gate_steps) * len(drain_steps) != u.size:
        raise ModelError(f"{name} grid is garbled or not a full grid")
    if not (gate_steps[0] <= -GATE_SPAN + 1e-6 and gate_steps[-1] >= GATE_SPAN - 1e-6
            and drain_steps[0] <= -DRAIN_SPAN + 1e-6 and drain_steps[-1] >= DRAIN_SPAN - 1e-6):
        raise ModelError(f"{name} grid does not span {GATE_SPAN} V of vgs and {DRAIN_SPAN} V of vds")

    near = (numpy.abs(u) <= GATE_SPAN + 1e-6) & (numpy.abs(w) <= DRAIN_SPAN + 1e-6)
    powers = [(i, j) for i in range(GRID_DEGREE + 1) for j in range(GRID_DEGREE + 1 - i)]
    terms = numpy.stack([u[near] ** i * w[near] ** j for i, j in powers], axis=1)
    coefficients, _, rank, _ = numpy.linalg.lstsq(terms, current[near], rcond=None)
    if rank < len(powers):
        raise ModelError(f"{name} grid leaves the fit short of rank")
    misfit = math.sqrt(numpy.mean((terms @ coefficients - current[near]) ** 2))
    span = numpy.ptp(current[near])
    if not span > 0 or misfit > GRID_RESIDUAL * span:
        raise ModelError(f"{name} grid misfit {misfit:.3g} A over a range of {span:.3g} A")
    fitted = dict(zip(powers, coefficients))
    return DrainSeries(**{term: float(fitted[power]) for term, power in SERIES_TERMS.items()})


def checked_slopes(series, gm, gds, name):
    """Fails unless the fit's g1 and gds agree with the operating point's, so the grid sat at the bias."""
    for fitted, expected, label in ((series.g1, gm, "gm"), (series.gds, gds, "gds")):
        if abs(fitted - expected) > SLOPE_TOLERANCE * abs(expected):
            raise ModelError(f"{name} grid gives {label} {fitted:.4g}, the operating point {expected:.4g}")
    return series


def read_parameters(path, root="."):
    """The model of one corner from the parameter file that the model bench writes."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    try:
        return build(data, Path(root))
    except (KeyError, TypeError, IndexError) as error:
        raise ModelError(f"{path}: garbled or incomplete ({error!r})") from None


def matrix(entry, name, size):
    real = finite(entry["real"], name)
    imaginary = finite(entry["imag"], name)
    if real.shape != imaginary.shape or real.shape[1:] != (size, size):
        raise ModelError(f"{name} has shape {real.shape}")
    return real + 1j * imaginary


def build(data, root):
    frequency = finite(data["frequency_hz"], "frequency")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise ModelError("frequencies do not rise")
    m1 = {name: float(finite(data["m1"][name], f"m1 {name}")) for name in (
        "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cdg", "cdb", "csb", "cgsol", "cgdol", "cjs", "cjd", "sid", "ids")}
    device = Device(gm=m1["gm"], gmb=m1["gmb"], gds=m1["gds"], cgs=m1["cgs"] + m1["cgsol"],
                    cgd=m1["cgd"] + m1["cgdol"], cgb=m1["cgb"], cdb=m1["cdb"] + m1["cjd"],
                    csb=m1["csb"] + m1["cjs"], cm=m1["cdg"] - m1["cgd"], sid=m1["sid"])

    extra = {}
    for key in EXTRA_FREQUENCIES:
        extra[key] = float(finite(data["extra_frequency_hz"][key], key))
    blocks = {}
    for name in BLOCKS:
        entry = data["blocks"][name]
        ports = tuple(entry["ports"])
        if not set(ports) <= set(NODES):
            raise ModelError(f"block {name} has unknown ports {ports}")
        blocks[name] = {"ports": ports}
        for key in ("band",) + EXTRA_FREQUENCIES:
            values = matrix(entry[key], f"block {name} {key}", len(ports))
            expected = len(frequency) if key == "band" else 1
            if values.shape[0] != expected:
                raise ModelError(f"block {name} {key} has {values.shape[0]} points")
            blocks[name][key] = values
    if blocks["buffer"]["ports"] != BUFFER_PORTS:
        raise ModelError(f"the buffer's ports must be {', '.join(BUFFER_PORTS)}")

    noise = data["buffer_noise"]
    output_v2 = finite(noise["output_v2"], "buffer output noise")
    input_v2 = finite(noise["input_v2"], "buffer input noise")
    if output_v2.shape != frequency.shape or input_v2.shape != frequency.shape:
        raise ModelError("buffer noise does not match the frequencies")
    # short-circuit noise currents from the noise voltages across the deck's terminations
    buffer_y = blocks["buffer"]["band"]
    buffer_noise = numpy.stack([input_v2 * abs(buffer_y[:, 0, 0] + 1 / NOISE_SOURCE) ** 2,
                                output_v2 * abs(buffer_y[:, 1, 1] + 1 / Z0) ** 2], axis=1)

    buffer_gate, buffer_pgate, buffer_drain, buffer_drive = {}, {}, {}, {}
    for key in ("band",) + EXTRA_FREQUENCIES:
        entry = data["buffer_internal"][key]
        for name, store, size in (("gate", buffer_gate, len(BUFFER_PORTS) + 1),
                                  ("pgate", buffer_pgate, len(BUFFER_PORTS) + 1),
                                  ("drain", buffer_drain, len(BUFFER_PORTS) + 1),
                                  ("drive", buffer_drive, len(BUFFER_PORTS))):
            real = finite(entry[f"{name}_real"], f"buffer {name}")
            imaginary = finite(entry[f"{name}_imag"], f"buffer {name}")
            expected = len(frequency) if key == "band" else 1
            if real.shape != imaginary.shape or real.shape != (expected, size):
                raise ModelError(f"buffer {name} {key} has shape {real.shape}")
            store[key] = real + 1j * imaginary

    grids = data["grids"]
    slopes = {"m1": (m1["gm"], m1["gds"]), "buffer": (data["buffer_op"]["gm"], data["buffer_op"]["gds"]),
              "pmos": (data["pmos_op"]["gm"], data["pmos_op"]["gds"])}
    series = {name: checked_slopes(drain_series(grids[GRIDS[name]], name), *slopes[name], name) for name in DEVICES}

    return Amplifier(
        frequency=frequency,
        temperature=float(data["temperature_c"]) + 273.15,
        m1=device,
        coils=coils_from(root / "lumped" / "transformer.sp", data.get("transformer", {})),
        match=match_from(root / "lumped" / "input_match.sp"),
        package=package_from(root / "lumped" / "package.sp", root / PACKAGE_DECK),
        blocks=blocks,
        buffer_noise=buffer_noise,
        buffer_gate=buffer_gate,
        buffer_pgate=buffer_pgate,
        buffer_drain=buffer_drain,
        buffer_drive=buffer_drive,
        m1_series=power_series(data["m1_sweep"], "M1"),
        buffer_series=power_series(data["buffer_sweep"], "buffer device"),
        drain_series=series,
        extra=extra,
    )


# NETWORK

class Network:
    """Nodal admittance matrix; GROUND is the reference and is never a row."""

    def __init__(self, nodes=NODES):
        self.nodes = tuple(nodes)
        self.index = {name: number for number, name in enumerate(self.nodes)}
        self.y = numpy.zeros((len(self.nodes), len(self.nodes)), dtype=complex)

    def row(self, node):
        return None if node == GROUND else self.index[node]

    def add(self, row, column, value):
        i, j = self.row(row), self.row(column)
        if i is not None and j is not None:
            self.y[i, j] += value

    def admittance(self, a, b, value):
        self.add(a, a, value)
        self.add(b, b, value)
        self.add(a, b, -value)
        self.add(b, a, -value)

    def transconductance(self, drain, source, positive, negative, value):
        """A current value (v(positive) - v(negative)) drawn from drain and returned at source."""
        for node, sign in ((drain, 1), (source, -1)):
            self.add(node, positive, sign * value)
            self.add(node, negative, -sign * value)

    def branches(self, pairs, admittance_matrix):
        """Coupled branches, pairs[p] = (from, to), with their branch admittance matrix."""
        for p, (a, b) in enumerate(pairs):
            for q, (c, d) in enumerate(pairs):
                value = admittance_matrix[p, q]
                self.add(a, c, value)
                self.add(a, d, -value)
                self.add(b, c, -value)
                self.add(b, d, value)

    def block(self, ports, admittance_matrix):
        for p, a in enumerate(ports):
            for q, b in enumerate(ports):
                self.add(a, b, admittance_matrix[p, q])

    def vector(self, currents):
        """Currents injected into nodes, as a vector."""
        injected = numpy.zeros(len(self.nodes), dtype=complex)
        for node, value in currents.items():
            if node != GROUND:
                injected[self.index[node]] += value
        return injected

    def solve(self, currents):
        return dict(zip(self.nodes, numpy.linalg.solve(self.y, self.vector(currents))))

    def transfer_to(self, node):
        """Voltage at `node` per unit current injected at each node (the adjoint solution)."""
        unit = numpy.zeros(len(self.nodes), dtype=complex)
        unit[self.index[node]] = 1
        return numpy.linalg.solve(self.y.T, unit)


# NEUTRALISED STAGE

def coil_admittance(omega, coils):
    """Branch admittances of the drain and source coils: the inverse of their impedance matrix."""
    mutual = 1j * omega * coils.mutual
    impedance = numpy.array([[coils.r1 + 1j * omega * coils.l1, mutual],
                             [mutual, coils.r2 + 1j * omega * coils.l2]])
    return numpy.linalg.inv(impedance)


def stamp_stage(network, omega, device, coils, gm=None, supply="vdd_stage", ground="vss_stage", bulk="vss"):
    """M1 with its bulk on `bulk`, the drain coil from drain to `supply` and the source coil
    from source to `ground`. C1 and C2 return to the source coil's cold end, as in the
    transformer's subcircuit."""
    gm = device.gm if gm is None else gm

    # M1
    network.transconductance("drain", "source", "gate", "source", gm - 1j * omega * device.cm)
    network.transconductance("drain", "source", bulk, "source", device.gmb)
    network.admittance("drain", "source", device.gds)
    network.admittance("gate", "source", 1j * omega * device.cgs)
    network.admittance("gate", "drain", 1j * omega * device.cgd)
    network.admittance("gate", bulk, 1j * omega * device.cgb)
    network.admittance("drain", bulk, 1j * omega * device.cdb)
    network.admittance("source", bulk, 1j * omega * device.csb)

    # COUPLED COILS
    network.branches((("drain", supply), ("source", ground)), coil_admittance(omega, coils))
    network.admittance("drain", ground, 1j * omega * coils.c1)
    network.admittance("source", ground, 1j * omega * coils.c2)
    network.admittance("drain", "source", 1j * omega * coils.cm)


def stage_two_port(frequency, device, coils):
    """Y parameters of the stage from gate to drain, with both coils and the bulk grounded."""
    omega = 2 * math.pi * frequency
    network = Network(("gate", "drain", "source"))
    stamp_stage(network, omega, device, coils, supply=GROUND, ground=GROUND, bulk=GROUND)
    y = network.y
    outer, inner = [0, 1], [2]
    return y[numpy.ix_(outer, outer)] - y[numpy.ix_(outer, inner)] @ numpy.linalg.solve(
        y[numpy.ix_(inner, inner)], y[numpy.ix_(inner, outer)])


def y_to_s(y, impedance=Z0):
    identity = numpy.eye(2)
    scaled = impedance * y
    return (identity - scaled) @ numpy.linalg.inv(identity + scaled)


# WHOLE AMPLIFIER

def frequency_of(amplifier, key, index):
    return amplifier.frequency[index] if key == "band" else amplifier.extra[key]


def network(amplifier, key="band", index=0, coils=None, gm=None, buffer_extra=0.0):
    """The linear amplifier at one frequency. buffer_extra adds to the buffer device's gm."""
    omega = 2 * math.pi * frequency_of(amplifier, key, index)
    match = amplifier.match
    net = Network()

    # PORTS AND MATCH
    net.admittance("port", GROUND, 1 / Z0 + 1j * omega * match.cp)
    net.admittance("port", "rfin", 1 / (match.rg + 1j * omega * match.lg))
    net.admittance("rfout", GROUND, 1 / Z0)

    # STAGE AND BLOCKS
    stamp_stage(net, omega, amplifier.m1, coils or amplifier.coils, gm=gm)
    for name in BLOCKS:
        block = amplifier.blocks[name]
        net.block(block["ports"], block[key][index])

    # PACKAGE
    # The bench supply is an ideal source, so its bond returns to the reference too.
    net.branches([(bond.chip, GROUND) for bond in amplifier.package], bond_admittance(amplifier.package, omega))

    # BUFFER DEVICE BEYOND ITS SMALL-SIGNAL GM
    if buffer_extra:
        vgs = buffer_vgs_row(amplifier, key, index)
        drive = amplifier.buffer_drive[key][index]
        effective = buffer_extra / (1 - buffer_extra * vgs[-1])
        for p, a in enumerate(BUFFER_PORTS):
            for q, b in enumerate(BUFFER_PORTS):
                net.add(a, b, -drive[p] * effective * vgs[q])
    return net


def buffer_vgs_row(amplifier, key, index):
    """The buffer device's vgs per voltage of each port of the buffer and per current drawn at its drain."""
    row = amplifier.buffer_gate[key][index].copy()
    row[BUFFER_PORTS.index("vss_buf")] -= 1
    return row


def buffer_inner(amplifier, key, index, voltages, probe=0.0):
    """Voltages of the buffer's nMOS gate, pMOS gate and drain, from its ports and the current drawn at its drain."""
    ports = numpy.array([voltages[node] for node in BUFFER_PORTS] + [probe])
    return tuple(inner[key][index] @ ports for inner in (amplifier.buffer_gate, amplifier.buffer_pgate,
                                                           amplifier.buffer_drain))


def buffer_injection(amplifier, key, index, current):
    drive = amplifier.buffer_drive[key][index]
    return {node: drive[p] * current for p, node in enumerate(BUFFER_PORTS)}


def s_parameters(amplifier, coils=None):
    s = numpy.empty((len(amplifier.frequency), 2, 2), dtype=complex)
    for index in range(len(amplifier.frequency)):
        net = network(amplifier, "band", index, coils=coils)
        forward = net.solve({"port": 1 / Z0})
        reverse = net.solve({"rfout": 1 / Z0})
        s[index] = [[2 * forward["port"] - 1, 2 * reverse["port"]],
                    [2 * forward["rfout"], 2 * reverse["rfout"] - 1]]
    return s


def supply_ratio(amplifier):
    """Output from an EMF on the bench supply over the output from the same EMF at the RF source."""
    supply = next(number for number, bond in enumerate(amplifier.package) if bond.board == BENCH_SUPPLY)
    ratio = numpy.empty(len(amplifier.frequency), dtype=complex)
    for index, frequency in enumerate(amplifier.frequency):
        net = network(amplifier, "band", index)
        admittance = bond_admittance(amplifier.package, 2 * math.pi * frequency)
        ratio[index] = (net.solve(bond_injection(amplifier.package, admittance[:, supply]))["rfout"]
                        / net.solve({"port": 1 / Z0})["rfout"])
    return ratio


def bond_injection(package, column):
    """Currents into the chip's nodes from a unit EMF in one bond, given its column of the bonds' admittance."""
    currents = {}
    for bond, value in zip(package, column):
        currents[bond.chip] = currents.get(bond.chip, 0) + value
    return currents


def series_noise(temperature, resistance, impedance):
    """Norton current PSD of the thermal noise of a series branch of impedance `impedance`."""
    return 4 * BOLTZMANN * temperature * resistance / abs(impedance) ** 2


def noise_factor(output_noise, gain):
    """F from the output noise PSD and the output voltage per volt of source EMF behind Z0 at 290 K."""
    return 1 + output_noise / (abs(gain) ** 2 * 4 * BOLTZMANN * T0 * Z0)


def noise_sources(amplifier, index, net):
    """(PSD, injection vector) of every noise source at one band frequency."""
    omega = 2 * math.pi * amplifier.frequency[index]
    thermal = 4 * BOLTZMANN * amplifier.temperature
    sources = [(amplifier.m1.sid, net.vector({"drain": -1, "source": 1}))]

    match = amplifier.match
    sources.append((series_noise(amplifier.temperature, match.rg, match.rg + 1j * omega * match.lg),
                    net.vector({"port": 1, "rfin": -1})))

    # a coil's series noise voltage drives both coils' branches through their admittance matrix
    coils = amplifier.coils
    branch = coil_admittance(omega, coils)
    for column, resistance in enumerate((coils.r1, coils.r2)):
        sources.append((thermal * resistance, net.vector({"drain": branch[0, column], "vdd_stage": -branch[0, column],
                                                          "source": branch[1, column], "vss_stage": -branch[1, column]})))

    # a bond's noise voltage drives every coupled bond's branch
    admittance = bond_admittance(amplifier.package, omega)
    for column, bond in enumerate(amplifier.package):
        sources.append((thermal * bond.resistance, net.vector(bond_injection(amplifier.package, admittance[:, column]))))

    for port, node in enumerate(("drain", "rfout")):
        sources.append((amplifier.buffer_noise[index, port], net.vector({node: 1})))
    return sources


def passive_noise(amplifier, index, transfer, net):
    """Output noise of the measured passive blocks at their own temperature (Twiss)."""
    total = 0.0
    for name in BLOCKS:
        if name == "buffer":
            continue
        block = amplifier.blocks[name]
        y = block["band"][index]
        covariance = 2 * BOLTZMANN * amplifier.temperature * (y + y.conj().T)
        rows = [net.index[port] for port in block["ports"]]
        z = transfer[rows]
        total += float(numpy.real(z @ covariance @ z.conj()))
    return total


def noise_figure(amplifier):
    figure = numpy.empty(len(amplifier.frequency))
    for index in range(len(amplifier.frequency)):
        net = network(amplifier, "band", index)
        gain = net.solve({"port": 1 / Z0})["rfout"]
        transfer = net.transfer_to("rfout")
        output = sum(psd * abs(transfer @ vector) ** 2 for psd, vector in noise_sources(amplifier, index, net))
        output += passive_noise(amplifier, index, transfer, net)
        figure[index] = 10 * math.log10(noise_factor(output, gain))
    return figure


# LINEARITY

def centre_index(amplifier):
    index = int(numpy.argmin(abs(amplifier.frequency - CENTRE)))
    if abs(amplifier.frequency[index] - CENTRE) > 1e3:
        raise ModelError("the band points do not hold 2.44 GHz")
    return index


def controls(amplifier, key, index, voltages, probe=0.0):
    """(vgs, vds) of each device, from the node voltages and the current drawn at the buffer's drain."""
    gate, pgate, drain = buffer_inner(amplifier, key, index, voltages, probe)
    return {
        "m1": (voltages["gate"] - voltages["source"], voltages["drain"] - voltages["source"]),
        "buffer": (gate - voltages["vss_buf"], drain - voltages["vss_buf"]),
        "pmos": (pgate - voltages["vdd"], drain - voltages["vdd"]),
    }


def nonlinear_currents(amplifier, key, index, currents):
    """Node currents of each device's drain current, drawn at its drain and returned at its source,
    and the current drawn at the buffer's drain.

    The buffer block was measured with a probe from the drain to vss_buf, so the pMOS current
    is that probe and a current from vss_buf to vdd outside the block.
    """
    m1, buffer, pmos = (currents[name] for name in DEVICES)
    probe = buffer + pmos
    injected = {"drain": -m1, "source": m1, "vss_buf": -pmos, "vdd": pmos}
    for node, value in buffer_injection(amplifier, key, index, probe).items():
        injected[node] = injected.get(node, 0) + value
    return injected, probe


def intermodulation(series, first, second_order):
    """Third-order current of each device at 2 f1 - f2, by Volterra terms.

    series and first map each device to its DrainSeries and its (vgs, vds) at the tone.
    second_order(key, currents) gives each device's (vgs, vds) at the tone difference or at twice
    the tone, from the second-order drain currents at that frequency.
    """
    second = {}
    for key, order in (("difference", DrainSeries.difference), ("second", DrainSeries.second)):
        second[key] = second_order(key, {name: order(series[name], *first[name]) for name in series})
    return {name: series[name].third(*first[name], *second["difference"][name], *second["second"][name])
            for name in series}


def iip3_dbm(amplifier):
    """Two-tone input intercept, in dBm of available power per tone.

    Each device's drain current is a power series in its own vgs and vds. The second-order
    currents at the tone difference and at twice the tone are solved through the whole network
    and mix again with the tones, so the interaction of the square terms with the network is kept.
    """
    index = centre_index(amplifier)
    centre = network(amplifier, "band", index)
    linear = centre.solve({"port": 1 / Z0})

    def second_order(key, currents):
        injected, probe = nonlinear_currents(amplifier, key, 0, currents)
        return controls(amplifier, key, 0, network(amplifier, key, 0).solve(injected), probe)

    currents = intermodulation(amplifier.drain_series, controls(amplifier, "band", index, linear), second_order)
    injected, _ = nonlinear_currents(amplifier, "band", index, currents)
    product = centre.solve(injected)["rfout"]
    if product == 0:
        raise ModelError("no third-order product")
    emf_squared = abs(linear["rfout"]) / abs(product)
    return 10 * math.log10(emf_squared / (8 * Z0) / 1e-3)


def describing_gm(series, amplitude, hold_mean):
    """Fundamental transconductance of a device driven by amplitude about its bias.

    With hold_mean the gate's DC shifts until the mean current equals the bias current, as in
    the buffer, whose pMOS and feedback fix its current. M1's gate and source hold their DC.
    """
    if amplitude < 1e-4:
        return series.g1
    step, current = numpy.array(series.step), numpy.array(series.current)
    angle = numpy.linspace(0, 2 * math.pi, 256, endpoint=False)

    def drain(shift):
        voltage = shift + amplitude * numpy.cos(angle)
        inside = numpy.interp(voltage, step, current)
        slope_low = (current[1] - current[0]) / (step[1] - step[0])
        slope_high = (current[-1] - current[-2]) / (step[-1] - step[-2])
        below, above = voltage < step[0], voltage > step[-1]
        inside[below] = numpy.maximum(current[0] + slope_low * (voltage[below] - step[0]), 0)
        inside[above] = current[-1] + slope_high * (voltage[above] - step[-1])
        return inside

    shift = 0.0
    if hold_mean:
        low, high = step[0] - amplitude, step[-1]
        for _ in range(80):
            shift = (low + high) / 2
            if numpy.mean(drain(shift)) > numpy.interp(0.0, step, current):
                high = shift
            else:
                low = shift
    return float(2 * numpy.mean(drain(shift) * numpy.cos(angle)) / amplitude)


def compression(amplifier, input_dbm):
    """Gain in dB at each available input power, from describing-function transconductances.

    The buffer's pMOS keeps its small-signal gm here. Its third-order term is at most a thirtieth
    of the nMOS's at the corners, and its gate swings about 0.8 times as far.
    """
    index = centre_index(amplifier)
    gains = []
    for dbm in input_dbm:
        emf = math.sqrt(8 * Z0 * 1e-3 * 10 ** (dbm / 10))
        gm_m1, gm_buffer = amplifier.m1_series.g1, amplifier.buffer_series.g1
        for _ in range(300):
            net = network(amplifier, "band", index, gm=amplifier.m1.gm + gm_m1 - amplifier.m1_series.g1,
                          buffer_extra=gm_buffer - amplifier.buffer_series.g1)
            voltages = net.solve({"port": emf / Z0})
            ports = numpy.array([voltages[node] for node in BUFFER_PORTS])
            vgs = buffer_vgs_row(amplifier, "band", index)
            extra = gm_buffer - amplifier.buffer_series.g1
            x_m1 = voltages["gate"] - voltages["source"]
            x_buffer = vgs[:-1] @ ports / (1 - extra * vgs[-1])
            new_m1 = describing_gm(amplifier.m1_series, abs(x_m1), hold_mean=False)
            new_buffer = describing_gm(amplifier.buffer_series, abs(x_buffer), hold_mean=True)
            change = max(abs(new_m1 - gm_m1) / abs(gm_m1), abs(new_buffer - gm_buffer) / abs(gm_buffer))
            gm_m1 += 0.5 * (new_m1 - gm_m1)
            gm_buffer += 0.5 * (new_buffer - gm_buffer)
            if change < 1e-7:
                break
        else:
            raise ModelError(f"compression at {dbm} dBm did not converge")
        gains.append(20 * math.log10(2 * abs(voltages["rfout"]) / emf))
    return numpy.array(gains)


def output_compression_dbm(input_dbm, gains):
    """Output power at which the gain has fallen 1 dB below its small-signal value, or None."""
    drop = gains - gains[0]
    below = numpy.flatnonzero(drop <= -1)
    if below.size == 0:
        return None
    last = below[0]
    if last == 0:
        raise ModelError("the first input level is already compressed")
    fraction = (-1 - drop[last - 1]) / (drop[last] - drop[last - 1])
    input_point = input_dbm[last - 1] + fraction * (input_dbm[last] - input_dbm[last - 1])
    return float(input_point + gains[0] - 1)


# FIGURES

COMPRESSION_DBM = numpy.arange(-45.0, 0.5, 1.0)


def series_value(amplifier, name):
    """Series capacitance or resistance of a named two-terminal part, at 2.44 GHz."""
    index = centre_index(amplifier)
    admittance = -amplifier.blocks[name]["band"][index][0, 1]
    if name == "rd":
        return 1 / admittance.real
    return admittance.imag / (2 * math.pi * amplifier.frequency[index])


def s21_db(amplifier):
    """S21 at the centre, for the low-gain mode, which needs no other figure."""
    return 20 * math.log10(abs(s_parameters(amplifier)[centre_index(amplifier), 1, 0]))


def figures(amplifier):
    index = centre_index(amplifier)
    s = s_parameters(amplifier)
    uncoupled = s_parameters(amplifier, coils=replace(amplifier.coils, k=0.0))
    s12, s12_uncoupled = abs(s[:, 0, 1]), abs(uncoupled[:, 0, 1])
    noise = noise_figure(amplifier)
    gains = compression(amplifier, COMPRESSION_DBM)
    large = int(numpy.flatnonzero(COMPRESSION_DBM == -25.0)[0])
    device, coils = amplifier.m1, amplifier.coils
    cex = series_value(amplifier, "cex")
    result = {
        "s21_db": 20 * math.log10(abs(s[index, 1, 0])),
        "s11_db": 20 * math.log10(abs(s[index, 0, 0])),
        "s12_db": 20 * math.log10(abs(s[index, 0, 1])),
        "s12_drop_db": float(numpy.min(20 * numpy.log10(s12_uncoupled / s12))),
        "nf_db": float(noise[index]),
        "nf_max_db": float(noise.max()),
        "tone_ratio_db": 20 * math.log10(abs(supply_ratio(amplifier)[index])),
        "iip3_dbm": iip3_dbm(amplifier),
        "gain_change_db": float(gains[large] - gains[0]),
        "gm_ms": 1e3 * device.gm,
        "cgs_ff": 1e15 * device.cgs,
        "cgd_ff": 1e15 * device.cgd,
        "cex_ff": 1e15 * cex,
        "ct_pf": 1e12 * series_value(amplifier, "ct"),
        "rd_ohm": series_value(amplifier, "rd"),
        "cin_pf": 1e12 * series_value(amplifier, "cin"),
        # n/|k| against (Cgs + Cex)/Cgd: equal at the neutralising point
        "turns_over_coupling": math.sqrt(coils.l1 / coils.l2) / abs(coils.k) if coils.k else math.inf,
        "capacitance_ratio": (device.cgs + cex) / device.cgd,
    }
    compressed = output_compression_dbm(COMPRESSION_DBM, gains)
    if compressed is not None:
        result["op1db_dbm"] = compressed
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the model from a parameter file of the model bench")
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--root", type=Path, default=Path("."))
    args = parser.parse_args(argv)
    try:
        amplifier = read_parameters(args.parameters, args.root)
        for name, value in figures(amplifier).items():
            print(f"{name} = {value:.6g}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
