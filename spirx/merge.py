"""Merges the parallel MOS fingers of an extracted netlist into one device each.

Magic writes every finger of a multi-finger transistor as a device of its own, which makes a
transient of the extracted core fifty times slower than the schematic. Fingers of one model
and length whose terminals join the same nets (source and drain either way round) become one
device with the summed width and finger count, and their junction areas and perimeters are
summed on the net that each one faces. Every other line, the capacitors among them, is kept
as it is.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkg])?$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(RuntimeError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    number, suffix = match.groups()
    return float(number) * (SUFFIX[suffix.lower()] if suffix else 1.0)


def merge(text):
    """The netlist with parallel fingers merged, and the counts of devices before and after."""
    output, groups = [], OrderedDict()
    fingers = 0
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if fields and fields[0].startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        if len(fields) < 6 or fields[0][0] not in "xX" or fields[5] not in MOS_MODELS:
            output.append(line)
            continue

        drain, gate, source, body, model = fields[1:6]
        parameters = {}
        for field in fields[6:]:
            name, equals, text_value = field.partition("=")
            if not equals:
                raise NetlistError(f"line {number}: {field} is not name=value")
            parameters[name.lower()] = text_value
        for name in ("w", "l"):
            if name not in parameters:
                raise NetlistError(f"line {number}: no {name}")
        count = int(value(parameters.pop("ng", "1")))
        fingers += count

        channel = tuple(sorted((drain, source)))
        others = tuple(sorted((name, text_value) for name, text_value in parameters.items()
                              if name not in JUNCTIONS + ("w",)))
        key = (model, gate, body, channel, others)
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "w": 0.0, "ng": 0,
                           "area": {}, "perimeter": {}}
            output.append(key)
        group = groups[key]
        group["w"] += value(parameters["w"])
        group["ng"] += count
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(parameters.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(parameters.get(perimeter, "0"))

    lines = []
    for index, item in enumerate(output):
        if isinstance(item, str):
            lines.append(item)
            continue
        model, gate, body, _, others = item
        group = groups[item]
        drain, source = group["drain"], group["source"]
        # A device with source and drain on one net takes half of that net's junction on each
        # side, because the kit's model recomputes both junctions from ng when as is zero.
        if source == drain:
            drain_area = source_area = group["area"][drain] / 2
            drain_perimeter = source_perimeter = group["perimeter"][drain] / 2
        else:
            drain_area, source_area = group["area"][drain], group["area"][source]
            drain_perimeter, source_perimeter = group["perimeter"][drain], group["perimeter"][source]
        fields = [f"Xmerged{index}", drain, gate, source, body, model,
                  f"w={group['w']:.6g}", f"ng={group['ng']}",
                  f"ad={drain_area:.6g}", f"as={source_area:.6g}",
                  f"pd={drain_perimeter:.6g}", f"ps={source_perimeter:.6g}"]
        fields += [f"{name}={text_value}" for name, text_value in others]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n", fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    source = Path(args.extracted)
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: missing")
        text, before, after = merge(source.read_text())
        if after == 0:
            raise NetlistError(f"{source}: no MOS device")
    except NetlistError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    Path(args.merged).write_text(text)
    print(f"merge: {before} fingers into {after} devices, {args.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
