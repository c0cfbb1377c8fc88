"""Two-port Touchstone files from the wide sweeps of sparam runs."""

import argparse
import sys
from pathlib import Path

import numpy

from . import rf

WIDE = (0.1e9, 20e9)


def wide_network(folder):
    folder = Path(folder)
    frequency, forward = rf.read_complex(folder / "sparam_wide_forward.txt", 2)
    reverse_frequency, reverse = rf.read_complex(folder / "sparam_wide_reverse.txt", 2)
    if reverse_frequency.shape != frequency.shape or not numpy.allclose(reverse_frequency, frequency):
        raise rf.MeasurementError(f"{folder}: wide sweeps differ in frequency")
    mask = rf.band(frequency, *WIDE)
    return rf.two_port(frequency[mask], [vector[mask] for vector in forward], [vector[mask] for vector in reverse])


def write(folder, output, comment):
    network = wide_network(folder)
    network.comments = comment
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(output.stem, dir=output.parent, skrf_comment=False, form="ri",
                             format_spec_freq="{:.10g}", format_spec_A="{:.9g}", format_spec_B="{:.9g}")
    return network


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the sparam bench's folder, holding one run folder per corner")
    parser.add_argument("output", type=Path)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--comment", default="spirx, signoff sim sparam")
    args = parser.parse_args(argv)
    try:
        for corner in args.corners:
            path = args.output / f"spirx_{corner}.s2p"
            write(args.folder / corner, path, f"{args.comment}, corner {corner}, {args.folder / corner}")
            print(f"wrote {path}")
    except rf.MeasurementError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
