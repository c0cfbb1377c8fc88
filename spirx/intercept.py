"""The two-tone bench's intercept at two tone levels at every corner, and the products' slope between them."""

import argparse
import sys
from pathlib import Path

from . import post, rf


def level_record(folder, level):
    """Figures of one run, which must have been driven at `level` dBm a tone."""
    folder = Path(folder)
    driven = post.two_tone_level(folder)
    if abs(driven - level) > 1e-6:
        raise rf.MeasurementError(f"{folder}: driven at {driven:g} dBm, not {level:g} dBm")
    figures = post.two_tone(folder)
    return {**figures, "im3_dbm": max(figures["im3_low_dbm"], figures["im3_high_dbm"])}


def table(runs, corners, levels):
    """One line a corner; the folders are named as signoff sim names them under --at tone_dbm."""
    high, low = sorted(levels, reverse=True)
    lines = [f"| Corner | IIP3 at {high:g} dBm (dBm) | IIP3 at {low:g} dBm (dBm) | Difference (dB) "
             f"| IM3 slope (dB/dB) |", "|---|---|---|---|---|"]
    for corner in corners:
        strong, weak = (level_record(Path(runs) / f"{corner}_tone_dbm_{level:.1f}", level) for level in (high, low))
        slope = (strong["im3_dbm"] - weak["im3_dbm"]) / (high - low)
        lines.append(f"| {corner} | {strong['iip3_dbm']:.2f} | {weak['iip3_dbm']:.2f} "
                     f"| {weak['iip3_dbm'] - strong['iip3_dbm']:+.2f} | {slope:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of the two-tone bench's run folders")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--levels", nargs=2, type=float, default=[-30.0, -40.0], help="dBm a tone")
    args = parser.parse_args(argv)
    if args.levels[0] == args.levels[1]:
        parser.error("the two levels must differ")
    try:
        print(table(args.runs, args.corners, args.levels))
    except rf.MeasurementError as error:
        print(f"intercept: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
