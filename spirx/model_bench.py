"""Model bench: block simulations of the extracted core at one corner, the model, and the
whole amplifier in transistors for comparison.

signoff runs it once for each corner and sample with $SIGNOFF_HEADER and $SIGNOFF_NETLIST set.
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
MODEL_NODES = ("rfin", "gate", "drain", "source", "vdd", "rfout", "pbias")
GROUND = ("vss", "0")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# ports of each block, in the order in which the block deck drives them
BLOCK_PORTS = {
    "wiring": ("rfin", "gate", "drain", "source", "vdd", "rfout"),
    "buffer": ("drain", "rfout", "vdd", "pbias"),
    "feed": ("gate", "vdd", "pbias"),
    "bias": ("pbias", "vdd"),
    "decap": ("vdd",),
    "ct": ("drain", "vdd"),
    "rd": ("drain", "vdd"),
    "cin": ("gate", "rfin"),
    "cex": ("gate", "source"),
}
OP_VARIABLES = ("ids", "vgs", "vds", "vsb", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cdg", "cdb", "csb",
                "cgsol", "cgdol", "cjs", "cjd", "sid")
NODE_VOLTAGES = ("gate", "drain", "source", "vdd", "pbias", "xbuf_gate", "xbuf_drain")


class BenchError(RuntimeError):
    pass


# NETLIST

class Element:
    def __init__(self, line):
        self.line = line
        fields = line.split()
        self.name = fields[0]
        kind = self.name[0].lower()
        if kind == "x":
            positional = [field for field in fields[1:] if "=" not in field]
            self.model = positional[-1]
            self.nets = positional[:-1]
        elif kind in "cr":
            self.model = kind
            self.nets = fields[1:3]
        else:
            raise BenchError(f"cannot place {self.name} in a block")

    def renamed(self, name):
        return " ".join([name] + self.line.split()[1:])

    def grounded(self):
        """The line with vss made the global ground, for a block cut out of the core."""
        fields = self.line.split()
        count = len(self.nets)
        return " ".join(fields[:1] + ["0" if net == "vss" else net for net in fields[1:1 + count]] + fields[1 + count:])


def read_core(path):
    text = Path(path).read_text()
    lines, inside = [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            raise BenchError(f"{path}: continuation lines are not read")
        if fields[0].lower() == ".subckt" and fields[1] == "spirx_core":
            inside = True
            ports = fields[2:]
            continue
        if fields[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside:
            lines.append(line)
    if not lines:
        raise BenchError(f"{path}: no spirx_core subcircuit")
    if tuple(ports) != ("rfin", "drain", "source", "rfout", "vdd", "vss"):
        raise BenchError(f"{path}: spirx_core ports are {ports}")
    return [Element(line) for line in lines]


def one(devices, description, test):
    found = [device for device in devices if test(device)]
    if len(found) != 1:
        raise BenchError(f"expected one {description} in the core, found {len(found)}; "
                         "the model bench reads the flat extracted netlist")
    return found[0]


def partition(devices):
    """The core's devices sorted into the model's parts and blocks."""
    amplifier = one(devices, "amplifying device", lambda d: d.model == "sg13_lv_nmos" and d.nets[1] == "gate"
                    and {d.nets[0], d.nets[2]} == {"drain", "source"})
    buffer_device = one(devices, "buffer device", lambda d: d.model == "sg13_lv_nmos" and d.nets[1] == "xbuf_gate")
    named = {
        "cex": one(devices, "Cex", lambda d: d.model == "sg13_lv_nmos" and d.nets[1] == "gate" and d.nets[0] == d.nets[2] == "source"),
        "ct": one(devices, "tank capacitor", lambda d: d.model == "cap_cmim" and set(d.nets) == {"drain", "vdd"}),
        "rd": one(devices, "tank resistor", lambda d: d.model == "rppd" and set(d.nets[:2]) == {"drain", "vdd"}),
        "cin": one(devices, "input capacitor", lambda d: d.model == "cap_cmim" and set(d.nets) == {"gate", "rfin"}),
    }
    blocks = {name: [device] for name, device in named.items()}
    for name in ("wiring", "buffer", "feed", "decap", "bias", "floating"):
        blocks[name] = []
    taken = {id(amplifier), id(buffer_device)} | {id(device) for device in named.values()}
    for device in devices:
        if id(device) in taken:
            continue
        nets = set(device.nets)
        if any(net.startswith("net_") for net in nets):
            blocks["floating"].append(device)
        elif any(net.startswith("xbuf_") for net in nets):
            blocks["buffer"].append(device)
        elif any(net.startswith("xfeed_") for net in nets):
            blocks["feed"].append(device)
        elif any(net.startswith("xdecap_") for net in nets) or nets <= {"vdd", "vss"}:
            blocks["decap"].append(device)
        elif any(net.startswith("xbias_") for net in nets) or "pbias" in nets:
            blocks["bias"].append(device)
        elif nets <= set(MODEL_NODES) | set(GROUND):
            blocks["wiring"].append(device)
        else:
            raise BenchError(f"{device.name} on {sorted(nets)} belongs to no block")
    blocks["buffer"].append(buffer_device)
    return amplifier, buffer_device, blocks


# GENERATED NETLISTS

def block_subcircuit(name, devices, ports, voltages):
    """A block cut from the core, with every outside net it touches held at its operating point."""
    inner = {net for device in devices for net in device.nets}
    extra = " xbuf_drain xbuf_gate" if name == "buffer" else ""
    lines = [f".subckt block_{name} {' '.join(ports)}{extra}"]
    for net in sorted(inner):
        if net in ports or net in GROUND or net.startswith(("xbuf_", "xfeed_", "xdecap_", "xbias_")):
            continue
        if net not in voltages:
            raise BenchError(f"block {name} touches {net}, whose operating point is not known")
        lines.append(f"vhold_{net} {net} 0 dc {voltages[net]:.9g}")
    lines += [device.grounded() for device in devices]
    lines.append(f".ends block_{name}")
    return "\n".join(lines)


def write_core(devices, amplifier, buffer_device, path):
    lines = [".subckt spirx_core rfin drain source rfout vdd vss"]
    for device in devices:
        if device is amplifier:
            lines.append(device.renamed("xm1"))
        elif device is buffer_device:
            lines.append(device.renamed("xmbuf"))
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

SWEEPS = ("band", "difference", "second")
RUNS = 7  # the most ports of any block, then the buffer's probe current


def block_vectors():
    return [f"i(v{name}_{port})" for name, ports in BLOCK_PORTS.items() for port in ports] + ["v(buffer_gate)"]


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


def blocks_and_buffer(folder):
    """Y matrices of the blocks, and the buffer device's gate and drive, at each sweep."""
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
            blocks[name][sweep] = complex_entry(matrix)
        buffer_ports = BLOCK_PORTS["buffer"]
        gate = numpy.stack([runs[column]["v(buffer_gate)"] for column in range(len(buffer_ports))]
                           + [runs[RUNS - 1]["v(buffer_gate)"]], axis=1)
        drive = numpy.stack([runs[RUNS - 1][f"i(vbuffer_{port})"] for port in buffer_ports], axis=1)
        internal[sweep] = {"gate_real": gate.real.tolist(), "gate_imag": gate.imag.tolist(),
                           "drive_real": drive.real.tolist(), "drive_imag": drive.imag.tolist()}
    return frequencies, blocks, internal


def drain_sweep(folder, filename):
    voltage, (current,) = rf.read_real(folder / filename, 1)
    return voltage, -current


def measure(folder):
    """Every parameter of the model at this corner, from simulations in `folder`."""
    osdi_init(folder)
    devices = read_core(os.environ["SIGNOFF_NETLIST"])
    amplifier, buffer_device, blocks = partition(devices)
    write_core(devices, amplifier, buffer_device, folder / "core.spice")
    header = os.environ["SIGNOFF_HEADER"]
    (folder / "setup.spice").write_text("".join(f".include {path}\n" for path in (
        header, folder / "core.spice", ROOT / "lumped/input_match.sp", ROOT / "lumped/transformer.sp",
        ROOT / "netlist/spirx.sp")))

    # whole amplifier: operating point, transistor figures
    log = run_deck(folder, DECKS / "amplifier.sp", ["amplifier_forward.txt", "amplifier_reverse.txt",
                                                    "amplifier_supply.txt", "amplifier_noise.txt"])
    voltages = {"rfin": 0.0, "rfout": 0.0, **echoed(log, NODE_VOLTAGES, "v_")}
    m1 = echoed(log, OP_VARIABLES, "m1_")
    buffer_op = echoed(log, ("ids", "vgs", "vds", "gm"), "mbuf_")

    # blocks at the same operating point
    subcircuits = [block_subcircuit(name, blocks[name], BLOCK_PORTS[name], voltages) for name in BLOCK_PORTS]
    subcircuits.append(f".subckt m1_alone drain gate source vss\n{amplifier.line}\n.ends m1_alone")
    subcircuits.append(f".subckt mbuf_alone xbuf_drain xbuf_gate vss\n{buffer_device.line}\n.ends mbuf_alone")
    (folder / "blocks.spice").write_text("\n".join(subcircuits) + "\n")
    bias = {f"v_{name}": value for name, value in voltages.items() if name not in ("rfin", "rfout")}
    (folder / "bias.spice").write_text("".join(f".param {name}={value:.9g}\n" for name, value in bias.items()))
    (folder / "setup_blocks.spice").write_text(f".include {header}\n.include blocks.spice\n.include bias.spice\n")
    run_deck(folder, DECKS / "blocks.sp", [f"blocks_{run + 1}_{sweep}.txt" for run in range(RUNS) for sweep in SWEEPS]
             + ["buffer_noise_output.txt", "buffer_noise_input.txt", "m1_sweep.txt", "mbuf_sweep.txt"])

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
            pair = "_".join(sorted(net if net not in GROUND else "vss" for net in device.nets))
            wires[pair] = wires.get(pair, 0.0) + parse_value(device.line.split()[3])

    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temperature_c": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "frequency_hz": frequency.tolist(),
        "extra_frequency_hz": {sweep: float(frequencies[sweep][0]) for sweep in SWEEPS[1:]},
        "voltages": voltages,
        "m1": m1,
        "buffer_op": buffer_op,
        "wires_f": wires,
        "blocks": blocks_y,
        "buffer_internal": internal,
        "buffer_noise": {"output_v2": (buffer_output_noise ** 2).tolist(), "input_v2": (buffer_input_noise ** 2).tolist()},
        "m1_sweep": {"vg": m1_gate.tolist(), "id": m1_current.tolist()},
        "buffer_sweep": {"vg": buffer_gate.tolist(), "id": buffer_current.tolist()},
        "floating_elements_dropped": len(blocks["floating"]),
    }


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
    except (BenchError, rf.MeasurementError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    figures["s21_error_db"] = abs(figures["s21_db"] - transistors["s21_db"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in transistors.items():
        print(f"transistor_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
