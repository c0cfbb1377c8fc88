"""Model bench: block simulations of the core at one corner, the model, and the whole
amplifier in transistors for comparison.

signoff runs it once for each corner and sample with $SIGNOFF_HEADER and $SIGNOFF_NETLIST set.
The netlist is the flat extraction or the hierarchical schematic, which is flattened here.
Every simulation runs in $SIGNOFF_DIR, and any failure ends the bench with a non-zero status.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

from . import model, rf
from .transformer import parse_value

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
BAND_POINTS = 9
RF_PORTS = ("rfin", "drain", "source", "rfout", "vdd", "vdd_stage", "vss", "vss_stage", "vss_buf")
CORE_PORTS = RF_PORTS + ("enable", "low_gain")
MODEL_NODES = RF_PORTS + ("gate", "pbias")
# Static mode nets, held at their operating point in the block decks and left out of the model.
CONTROLS = ("enable", "low_gain", "enable_b", "low_gain_b", "lg_on")
CONTROL_PORTS = {"feed": ("enable_b", "lg_on"), "bias": ("enable", "enable_b"), "decap": ("enable_b",), "shunt": ("lg_on",)}
STAGE_SUPPLY = ("vdd", "vdd_stage", "vss", "vss_stage")
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rhigh", "rsil")

# ports of each block, in the order in which the block deck drives them
BLOCK_PORTS = {
    "wiring": ("rfin", "gate", "drain", "source", "rfout", "pbias", "vdd", "vdd_stage", "vss", "vss_stage", "vss_buf"),
    "buffer": ("drain", "rfout", "vdd", "pbias", "vss", "vss_buf"),
    "feed": ("gate", "vdd", "pbias", "vss"),
    "bias": ("pbias", "vdd", "vss"),
    "decap": ("vdd", "vss"),
    "stage_supply": STAGE_SUPPLY,
    "ct": ("drain", "vdd_stage"),
    "rd": ("drain", "vdd_stage", "vss"),
    "cin": ("gate", "rfin"),
    "cex": ("gate", "source", "vss"),
    "shunt": ("drain", "vss_stage", "vss"),
}
OP_VARIABLES = ("ids", "vgs", "vds", "vsb", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cdg", "cdb", "csb",
                "cgsol", "cgdol", "cjs", "cjd", "sid")
NODE_VOLTAGES = MODEL_NODES + ("xbuf_gate", "xbuf_pgate", "xbuf_drain", "enable", "enable_b", "lg_on")
GRIDS = tuple(model.GRIDS.values())

# Each block run covers the band, the 1 MHz tone difference and the second harmonic.
SWEEPS = {"band": f"ac lin {BAND_POINTS} 2.40g 2.48g", "difference": "ac lin 1 1meg 1meg", "second": "ac lin 1 4.88g 4.88g"}
RUNS = max(len(ports) for ports in BLOCK_PORTS.values()) + 1  # then the buffer's probe current


class BenchError(RuntimeError):
    pass


# NETLIST

class Element:
    """A device line: name, nets, model (c or r for a bare capacitor or resistor) and the rest."""

    def __init__(self, name, nets, model, tail):
        self.name, self.nets, self.model, self.tail = name, list(nets), model, list(tail)

    @classmethod
    def parse(cls, fields):
        name, kind = fields[0], fields[0][0].lower()
        if "=" in fields:
            raise BenchError(f"{name}: write parameters as name=value")
        if kind == "x":
            count = next((number for number, field in enumerate(fields) if "=" in field), len(fields))
            positional = fields[:count]
            if len(positional) < 3 or any("=" not in field for field in fields[count:]):
                raise BenchError(f"{name}: garbled instance {' '.join(fields)}")
            return cls(name, [net.lower() for net in positional[1:-1]], positional[-1].lower(),
                       fields[len(positional):])
        if kind in "cr":
            if len(fields) < 4:
                raise BenchError(f"{name}: garbled {' '.join(fields)}")
            return cls(name, [net.lower() for net in fields[1:3]], kind, fields[3:])
        raise BenchError(f"cannot place {name} in a block")

    @property
    def line(self):
        model = [self.model] if self.name[0].lower() == "x" else []
        return " ".join([self.name] + self.nets + model + self.tail)

    def renamed(self, name):
        return Element(name, self.nets, self.model, self.tail)


def read_subcircuits(path):
    """Every subcircuit of a netlist file: name -> (ports, element fields)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise BenchError(f"{path}:{number}: continuation of nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))

    subcircuits, name = {}, None
    for number, text in lines:
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise BenchError(f"{path}:{number}: .subckt inside {name}")
            if len(fields) < 2 or any("=" in field or field.lower() == "params:" for field in fields):
                raise BenchError(f"{path}:{number}: garbled or parameterised .subckt")
            name = fields[1].lower()
            if name in subcircuits:
                raise BenchError(f"{path}:{number}: {name} is defined twice")
            subcircuits[name] = ([port.lower() for port in fields[2:]], [])
        elif keyword == ".global":
            raise BenchError(f"{path}:{number}: global nets are not flattened")
        elif keyword.startswith(".ends"):
            if name is None:
                raise BenchError(f"{path}:{number}: .ends outside a subcircuit")
            name = None
        elif name is not None:
            if keyword.startswith("."):
                raise BenchError(f"{path}:{number}: {fields[0]} inside {name}")
            subcircuits[name][1].append(fields)
        elif not keyword.startswith("."):
            raise BenchError(f"{path}:{number}: {fields[0]} outside any subcircuit")
    if name is not None:
        raise BenchError(f"{path}: {name} has no .ends")
    return subcircuits


def flatten(subcircuits, top, parents=()):
    """The devices of `top` with the project's subcircuits expanded and kit devices kept.

    An inner net of instance xbias is named xbias_NET, as Magic's extraction names it, and
    the instance's devices take its name as a prefix.
    """
    devices = []
    for fields in subcircuits[top][1]:
        element = Element.parse(fields)
        if element.name[0].lower() != "x" or element.model in KIT_DEVICES:
            devices.append(element)
            continue
        if element.model not in subcircuits:
            raise BenchError(f"{element.name} in {top}: no subcircuit {element.model}, and not a kit device")
        if element.model in parents + (top,):
            raise BenchError(f"{element.name} in {top}: {element.model} instantiates itself")
        if element.tail:
            raise BenchError(f"{element.name} in {top}: parameters of {element.model} are not flattened")
        inner_ports = subcircuits[element.model][0]
        if len(element.nets) != len(inner_ports):
            raise BenchError(f"{element.name} in {top}: {len(element.nets)} nets for the "
                             f"{len(inner_ports)} ports of {element.model}")
        outer = dict(zip(inner_ports, element.nets))
        prefix = element.name.lower()
        for device in flatten(subcircuits, element.model, parents + (top,)):
            nets = [outer.get(net, net if net == "0" else f"{prefix}_{net}") for net in device.nets]
            name = f"{prefix}_{device.name}"
            if name[0] != device.name[0].lower():
                name = device.name[0] + name
            devices.append(Element(name, nets, device.model, device.tail))
    return devices


def read_core(path):
    """The flat device list of spirx_core, from a flat or a hierarchical netlist."""
    subcircuits = read_subcircuits(path)
    if "spirx_core" not in subcircuits:
        raise BenchError(f"{path}: no spirx_core subcircuit")
    ports = subcircuits["spirx_core"][0]
    if tuple(ports) != CORE_PORTS:
        raise BenchError(f"{path}: spirx_core ports are {ports}")
    devices = flatten(subcircuits, "spirx_core")
    if not devices:
        raise BenchError(f"{path}: spirx_core is empty")
    names = [device.name.lower() for device in devices]
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: device names repeat once flattened")
    return devices


def one(devices, description, test):
    found = [device for device in devices if test(device)]
    if len(found) != 1:
        raise BenchError(f"expected one {description} in the core, found {len(found)}")
    return found[0]


INNER_PREFIXES = {"xbuf": "buffer", "xfeed": "feed", "xdecap": "decap", "xbias": "bias", "xstage": "shunt"}


def crosses_blocks(nets):
    """Whether a wire joins the inner nets of two blocks, or a block's inner net to a node that is not its port."""
    inner = [net for net in nets if net not in MODEL_NODES and net not in CONTROLS]
    owners = {INNER_PREFIXES.get(net.split("_")[0]) for net in inner}
    if not inner or None in owners:
        return False
    if len(owners) > 1:
        return True
    block = owners.pop()
    return any(net not in BLOCK_PORTS[block] for net in nets if net in MODEL_NODES)


def partition(devices):
    """The core's devices sorted into the model's parts and blocks."""
    amplifier = one(devices, "amplifying device", lambda d: d.model == "sg13_lv_nmos" and d.nets[1] == "gate"
                    and {d.nets[0], d.nets[2]} == {"drain", "source"})
    # The buffer device is found by its drain and source, because its gate sits behind a stopper.
    buffer_device = one(devices, "buffer device", lambda d: d.model == "sg13_lv_nmos"
                        and {d.nets[0], d.nets[2]} == {"xbuf_drain", "vss_buf"})
    named = {
        "cex": one(devices, "Cex", lambda d: d.model == "sg13_lv_nmos" and d.nets[1] == "gate" and d.nets[0] == d.nets[2] == "source"),
        "ct": one(devices, "tank capacitor", lambda d: d.model == "cap_cmim" and set(d.nets) == {"drain", "vdd_stage"}),
        "rd": one(devices, "tank resistor", lambda d: d.model == "rppd" and set(d.nets[:2]) == {"drain", "vdd_stage"}),
    }
    # Cin is drawn as parallel plates, because one MIM may not exceed 75 um square.
    plates = [device for device in devices if device.model == "cap_cmim" and set(device.nets) == {"gate", "rfin"}]
    if not plates:
        raise BenchError("expected the input capacitor's plates in the core, found none")
    if set(amplifier.nets) != {"drain", "gate", "source", "vss"}:
        raise BenchError(f"the amplifying device {amplifier.name} is on {amplifier.nets}, not on vss")
    blocks = {name: [device] for name, device in named.items()}
    blocks["cin"] = plates
    for name in ("wiring", "buffer", "feed", "decap", "bias", "stage_supply", "shunt", "floating", "crossing", "modes"):
        blocks[name] = []
    taken = {id(amplifier), id(buffer_device)} | {id(device) for device in [*named.values(), *plates]}
    for device in devices:
        if id(device) in taken:
            continue
        nets = set(device.nets)
        if any(net.startswith("net_") for net in nets):
            blocks["floating"].append(device)
        elif any(net.startswith("xmodes_") for net in nets) or nets & set(CONTROLS) and (
                nets <= set(CONTROLS) | {"vdd", "vss"} or device.model == "c"):
            # The pins' inverters and the wiring of the static mode nets, which the model holds at
            # AC ground, are left out; their wiring's total is recorded.
            blocks["modes"].append(device)
        elif device.model == "c" and crosses_blocks(nets):
            # Wiring between a block's inner net and another block (2 fF at most each, on the
            # bias's and the buffer's inner nets) would cut a block in two or need another port, so
            # it is left out and its total recorded.
            blocks["crossing"].append(device)
        elif device.model in "cr" and nets <= set(MODEL_NODES):
            blocks["wiring"].append(device)
        elif any(net.startswith("xbuf_") for net in nets):
            blocks["buffer"].append(device)
        elif any(net.startswith("xfeed_") for net in nets):
            blocks["feed"].append(device)
        elif any(net.startswith("xdecap_") for net in nets) or nets <= {"vdd", "vss"}:
            blocks["decap"].append(device)
        elif any(net.startswith("xbias_") for net in nets) or "pbias" in nets:
            blocks["bias"].append(device)
        elif any(net.startswith("xstage_") for net in nets):
            blocks["shunt"].append(device)
        elif nets <= set(STAGE_SUPPLY):
            blocks["stage_supply"].append(device)
        elif nets <= set(MODEL_NODES):
            blocks["wiring"].append(device)
        else:
            raise BenchError(f"{device.name} on {sorted(nets)} belongs to no block")
    blocks["buffer"].append(buffer_device)

    # An inner net shared by two blocks would be cut in two.
    owner = {}
    for name, members in blocks.items():
        if name in ("floating", "crossing", "modes"):
            continue
        for net in {net for device in members for net in device.nets} - set(MODEL_NODES) - set(CONTROLS):
            if net.startswith("xmodes_"):
                continue
            if owner.setdefault(net, name) != name:
                raise BenchError(f"{net} lies in blocks {owner[net]} and {name}")
    return amplifier, buffer_device, blocks


def buffer_pmos(blocks):
    """The buffer's pMOS, from its drain to vdd with its bulk on vdd, gated by a net of the buffer's own."""
    pmos = one(blocks["buffer"], "buffer pMOS", lambda d: d.model == "sg13_lv_pmos"
               and {d.nets[0], d.nets[2]} == {"xbuf_drain", "vdd"})
    gate = pmos.nets[1]
    if not gate.startswith("xbuf_") or gate == "xbuf_drain" or set(pmos.nets) != {"xbuf_drain", gate, "vdd"}:
        raise BenchError(f"the buffer pMOS {pmos.name} is on {pmos.nets}, not gated inside the buffer with its bulk on vdd")
    return pmos


# GENERATED NETLISTS

def block_subcircuit(name, devices, ports, buffer_gate="xbuf_gate", pmos_gate="xbuf_pgate"):
    """A block cut from the core, with every model node it touches as a port."""
    for net in sorted({net for device in devices for net in device.nets}):
        if net == "0":
            raise BenchError(f"block {name} touches the global ground")
        if net in MODEL_NODES and net not in ports:
            raise BenchError(f"block {name} touches {net}, which is not one of its ports")
        if net in CONTROLS and net not in CONTROL_PORTS.get(name, ()):
            raise BenchError(f"block {name} touches the mode net {net}")
    extra = f" xbuf_drain {buffer_gate} {pmos_gate}" if name == "buffer" else ""
    extra += "".join(f" {net}" for net in CONTROL_PORTS.get(name, ()))
    lines = [f".subckt block_{name} {' '.join(ports)}{extra}"]
    lines += [device.line for device in devices]
    lines.append(f".ends block_{name}")
    return "\n".join(lines)


def block_run_deck(voltages):
    """Port sources, block instances and one .ac run a port, for the block deck.

    Every port sits at its operating point. Run n drives the n-th port of every block
    that has one, and the last run drives the buffer's probe current, from its device's
    drain to its source.
    """
    vectors = " ".join(block_vectors())
    lines = ["* PORT SOURCES AND BLOCKS"]
    for name, ports in BLOCK_PORTS.items():
        for port in ports:
            lines.append(f"v{name}_{port} {name}_{port} 0 dc {{v_{port}}} ac 0")
        extra = " buffer_probe buffer_gate buffer_pgate" if name == "buffer" else ""
        # A mode net rides on the rail that its driver connects it to, so its current returns
        # through the block's own port.
        for net in CONTROL_PORTS.get(name, ()):
            rail = "vdd" if "vdd" in ports and voltages[net] > voltages["vdd"] / 2 else "vss"
            lines.append(f"v{name}_{net} {name}_{net} {name}_{rail} dc {{v_{net} - v_{rail}}}")
            extra += f" {name}_{net}"
        lines.append(f"x{name} {' '.join(f'{name}_{port}' for port in ports)}{extra} block_{name}")
    lines.append("ibuffer_probe buffer_probe buffer_vss_buf dc 0 ac 0")
    lines += ["", ".control"]
    previous = []
    for run in range(RUNS):
        lines += [f"alter {source}[acmag]=0" for source in previous]
        if run < RUNS - 1:
            previous = [f"@v{name}_{ports[run]}" for name, ports in BLOCK_PORTS.items() if run < len(ports)]
        else:
            previous = ["@ibuffer_probe"]
        lines += [f"alter {source}[acmag]=1" for source in previous]
        for sweep, analysis in SWEEPS.items():
            lines += [analysis, f"wrdata blocks_{run + 1}_{sweep}.txt {vectors}"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def write_core(devices, amplifier, buffer_device, pmos, path):
    renamed = {id(amplifier): "xm1", id(buffer_device): "xmbuf", id(pmos): "xmbufp"}
    lines = [f".subckt spirx_core {' '.join(CORE_PORTS)}"]
    for device in devices:
        if id(device) in renamed:
            lines.append(device.renamed(renamed[id(device)]).line)
        else:
            lines.append(device.line)
    lines.append(".ends spirx_core")
    Path(path).write_text("\n".join(lines) + "\n")


# NGSPICE

def osdi_init(folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    libraries = sorted(models.glob("*.osdi"))
    if not libraries:
        raise BenchError(f"no OSDI models under {models}")
    (folder / ".spiceinit").write_text("".join(f"osdi {library}\n" for library in libraries))


def run_deck(folder, deck, outputs):
    target = folder / deck.name
    shutil.copyfile(deck, target)
    result = subprocess.run(["ngspice", "-b", target.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    failed = result.returncode != 0 or re.search(r"^\s*(error|fatal)", log, re.IGNORECASE | re.MULTILINE) \
        or "simulation interrupted" in log.lower() or "timestep too small" in log.lower()
    missing = [name for name in outputs if not (folder / name).is_file()]
    if failed or missing:
        raise BenchError(f"{deck.name} failed (see {deck.stem}.log)" + (f", missing {', '.join(missing)}" if missing else ""))
    return log


def echoed(log, names, prefix=""):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(prefix + name)} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{prefix}{name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{prefix}{name} = {found[0]} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{prefix}{name} is not finite")
    return values


# BLOCK MEASUREMENTS

def block_vectors():
    return ([f"i(v{name}_{port})" for name, ports in BLOCK_PORTS.items() for port in ports]
            + ["v(buffer_gate)", "v(buffer_pgate)", "v(buffer_probe)"])


def block_runs(folder, sweep):
    runs, scale = [], None
    for run in range(RUNS):
        frequency, vectors = rf.read_complex(folder / f"blocks_{run + 1}_{sweep}.txt", len(block_vectors()))
        if scale is not None and (frequency.shape != scale.shape or not numpy.allclose(frequency, scale)):
            raise BenchError(f"blocks_{run + 1}_{sweep}.txt: frequencies differ between runs")
        scale = frequency
        runs.append(dict(zip(block_vectors(), vectors)))
    return scale, runs


def complex_entry(array):
    array = numpy.asarray(array)
    return {"real": array.real.tolist(), "imag": array.imag.tolist()}


def closed_on_ports(name, sweep, matrix):
    """Fails unless every current that a port drives returns through the block's own ports."""
    leak = numpy.abs(matrix.sum(axis=1)).max(initial=0.0)
    if leak > 1e-6 * numpy.abs(matrix).max(initial=0.0):
        raise BenchError(f"block {name} returns {leak:.3g} A/V to the global ground at the {sweep} sweep")


def blocks_and_buffer(folder):
    """Y matrices of the blocks, and the buffer devices' gates, the drain and the drive, at each sweep."""
    blocks = {name: {"ports": list(ports)} for name, ports in BLOCK_PORTS.items()}
    internal, frequencies = {}, {}
    for sweep in SWEEPS:
        frequency, runs = block_runs(folder, sweep)
        frequencies[sweep] = frequency
        for name, ports in BLOCK_PORTS.items():
            matrix = numpy.zeros((len(frequency), len(ports), len(ports)), dtype=complex)
            for column in range(len(ports)):
                for row, port in enumerate(ports):
                    # the current into a block is minus the current through its port's source
                    matrix[:, row, column] = -runs[column][f"i(v{name}_{port})"]
            closed_on_ports(name, sweep, matrix)
            blocks[name][sweep] = complex_entry(matrix)
        buffer_ports = BLOCK_PORTS["buffer"]
        inner = {}
        for node in ("gate", "pgate", "probe"):
            inner[node] = numpy.stack([runs[column][f"v(buffer_{node})"] for column in range(len(buffer_ports))]
                                      + [runs[RUNS - 1][f"v(buffer_{node})"]], axis=1)
        drive = numpy.stack([runs[RUNS - 1][f"i(vbuffer_{port})"] for port in buffer_ports], axis=1)
        internal[sweep] = {"gate_real": inner["gate"].real.tolist(), "gate_imag": inner["gate"].imag.tolist(),
                           "pgate_real": inner["pgate"].real.tolist(), "pgate_imag": inner["pgate"].imag.tolist(),
                           "drain_real": inner["probe"].real.tolist(), "drain_imag": inner["probe"].imag.tolist(),
                           "drive_real": drive.real.tolist(), "drive_imag": drive.imag.tolist()}
    return frequencies, blocks, internal


def drain_sweep(folder, filename):
    voltage, (current,) = rf.read_real(folder / filename, 1)
    return voltage, -current


def drain_grid(folder, filename):
    """Steps of vgs and vds from the bias and the current into the drain, from a nested DC sweep."""
    try:
        _, data = rf.read_wrdata(folder / filename, 4)
    except rf.MeasurementError as error:
        raise BenchError(str(error)) from None
    return {"vgs": data[:, 1].tolist(), "vds": data[:, 2].tolist(), "id": (-data[:, 3]).tolist()}


def pins(low_gain):
    """benches/pins.sp with the mode set, for the amplifier deck."""
    text = (ROOT / "benches/pins.sp").read_text()
    if ".param low_gain_on=0\n" not in text:
        raise BenchError("benches/pins.sp does not set low_gain_on=0")
    return text.replace(".param low_gain_on=0\n", f".param low_gain_on={int(low_gain)}\n")


def measure(folder, low_gain=False):
    """Every parameter of the model at this corner and mode, from simulations in `folder`."""
    folder.mkdir(exist_ok=True)
    osdi_init(folder)
    devices = read_core(os.environ["SIGNOFF_NETLIST"])
    amplifier, buffer_device, blocks = partition(devices)
    pmos = buffer_pmos(blocks)
    write_core(devices, amplifier, buffer_device, pmos, folder / "core.spice")
    header = os.environ["SIGNOFF_HEADER"]
    coupling = transformer_settings(header)
    (folder / "setup.spice").write_text("".join(f".include {path}\n" for path in (
        header, folder / "core.spice", ROOT / "lumped/input_match.sp", ROOT / "lumped/transformer.sp",
        ROOT / "lumped/package.sp", ROOT / "netlist/spirx.sp", folder / "pins.spice"))
        + "".join(f".param {name}={value!r}\n" for name, value in coupling.items()))
    (folder / "pins.spice").write_text(pins(low_gain))

    # whole amplifier: operating point, transistor figures
    log = run_deck(folder, DECKS / "amplifier.sp", ["amplifier_forward.txt", "amplifier_reverse.txt",
                                                    "amplifier_supply.txt", "amplifier_noise.txt"])
    voltages = echoed(log, NODE_VOLTAGES, "v_")
    m1 = echoed(log, OP_VARIABLES, "m1_")
    buffer_op = echoed(log, ("ids", "vgs", "vds", "gm", "gds"), "mbuf_")
    pmos_op = echoed(log, ("ids", "vgs", "vds", "gm", "gds"), "mbufp_")

    # blocks at the same operating point
    subcircuits = [block_subcircuit(name, blocks[name], BLOCK_PORTS[name], buffer_device.nets[1], pmos.nets[1])
                   for name in BLOCK_PORTS]
    subcircuits.append(f".subckt m1_alone drain gate source vss\n{amplifier.line}\n.ends m1_alone")
    subcircuits.append(f".subckt mbuf_alone xbuf_drain {buffer_device.nets[1]} vss_buf vss\n{buffer_device.line}\n.ends mbuf_alone")
    subcircuits.append(f".subckt mbufp_alone xbuf_drain {pmos.nets[1]} vdd\n{pmos.line}\n.ends mbufp_alone")
    (folder / "blocks.spice").write_text("\n".join(subcircuits) + "\n")
    (folder / "bias.spice").write_text("".join(f".param v_{name}={value:.9g}\n" for name, value in voltages.items()))
    (folder / "setup_blocks.spice").write_text(f".include {header}\n.include blocks.spice\n.include bias.spice\n")
    (folder / "block_runs.spice").write_text(block_run_deck(voltages))
    run_deck(folder, DECKS / "blocks.sp", [f"blocks_{run + 1}_{sweep}.txt" for run in range(RUNS) for sweep in SWEEPS]
             + ["buffer_noise_output.txt", "buffer_noise_input.txt", "m1_sweep.txt", "mbuf_sweep.txt"]
             + [f"{name}_grid.txt" for name in GRIDS])

    frequency, _ = rf.read_complex(folder / "amplifier_forward.txt", 2)
    frequencies, blocks_y, internal = blocks_and_buffer(folder)
    if not numpy.allclose(frequencies["band"], frequency):
        raise BenchError("the blocks' band differs from the amplifier's")
    _, (buffer_output_noise,) = rf.read_real(folder / "buffer_noise_output.txt", 1)
    _, (buffer_input_noise,) = rf.read_real(folder / "buffer_noise_input.txt", 1)
    m1_gate, m1_current = drain_sweep(folder, "m1_sweep.txt")
    buffer_gate, buffer_current = drain_sweep(folder, "mbuf_sweep.txt")

    wires = {}
    for device in blocks["wiring"]:
        if device.model == "c":
            pair = "_".join(sorted(device.nets))
            wires[pair] = wires.get(pair, 0.0) + parse_value(device.tail[0])

    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temperature_c": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "frequency_hz": frequency.tolist(),
        "extra_frequency_hz": {sweep: float(frequencies[sweep][0]) for sweep in list(SWEEPS)[1:]},
        "voltages": voltages,
        "m1": m1,
        "buffer_op": buffer_op,
        "wires_f": wires,
        "blocks": blocks_y,
        "buffer_internal": internal,
        "buffer_noise": {"output_v2": (buffer_output_noise ** 2).tolist(), "input_v2": (buffer_input_noise ** 2).tolist()},
        "m1_sweep": {"vg": m1_gate.tolist(), "id": m1_current.tolist()},
        "buffer_sweep": {"vg": buffer_gate.tolist(), "id": buffer_current.tolist()},
        "pmos_op": pmos_op,
        "grids": {name: drain_grid(folder, f"{name}_grid.txt") for name in GRIDS},
        "transformer": coupling,
        "floating_elements_dropped": len(blocks["floating"]),
        "crossing_wiring_dropped_f": sum(parse_value(device.line.split()[3]) for device in blocks["crossing"]),
        "mode_wiring_dropped_f": sum(parse_value(device.line.split()[3]) for device in blocks["modes"] if device.model == "c"),
    }


def transformer_settings(header):
    """The transformer's global k, q1, l1 and l2 where the run sets them (signoff sim --at), so that
    they follow the lumped file, which would otherwise set them back."""
    settings = {}
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\s*\.param\s+(k|q1|l1|l2)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            settings[match.group(1).lower()] = parse_value(match.group(2))
    return settings


# TRANSISTOR FIGURES

def transistor_figures(folder, frequency_target=model.CENTRE):
    frequency, forward = rf.read_complex(folder / "amplifier_forward.txt", 2)
    _, reverse = rf.read_complex(folder / "amplifier_reverse.txt", 2)
    _, (supply_out,) = rf.read_complex(folder / "amplifier_supply.txt", 1)
    noise_frequency, (inoise,) = rf.read_real(folder / "amplifier_noise.txt", 1)
    network = rf.two_port(frequency, forward, reverse)
    s21 = rf.db20(network.s[:, 1, 0])
    ratio = rf.db20(supply_out / forward[1])
    return {
        "s21_db": rf.value_at(frequency, s21, frequency_target),
        "s11_db": rf.value_at(frequency, rf.db20(network.s[:, 0, 0]), frequency_target),
        "s12_db": rf.value_at(frequency, rf.db20(network.s[:, 0, 1]), frequency_target),
        "nf_db": rf.value_at(noise_frequency, rf.noise_figure_db(inoise), frequency_target),
        "tone_ratio_db": rf.value_at(frequency, ratio, frequency_target),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            print(f"model bench: {name} is not set", file=sys.stderr)
            return 1
    if not args.folder:
        print("model bench: no run folder", file=sys.stderr)
        return 1
    folder = Path(args.folder)
    try:
        parameters = measure(folder)
        (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))
        amplifier = model.read_parameters(folder / "model_parameters.json", ROOT)
        figures = model.figures(amplifier)
        transistors = transistor_figures(folder)

        # LOW-GAIN MODE
        low = folder / "low_gain"
        (low / "model_parameters.json").write_text(json.dumps(measure(low, low_gain=True), indent=1))
        low_s21 = model.s21_db(model.read_parameters(low / "model_parameters.json", ROOT))
        low_transistors = transistor_figures(low)
    except (BenchError, rf.MeasurementError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    figures["s21_error_db"] = abs(figures["s21_db"] - transistors["s21_db"])
    figures["s21_low_db"] = low_s21
    figures["s21_low_error_db"] = abs(low_s21 - low_transistors["s21_db"])
    transistors["s21_low_db"] = low_transistors["s21_db"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in transistors.items():
        print(f"transistor_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
