"""Picture of the drawn transformer for the datasheet, one colour a metal."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch, Polygon  # noqa: E402

from .transformer_drawing import SolveError, read_drawing  # noqa: E402

STYLE = {  # stack name: colour, opacity, drawing order
    "Metal4": ("#7f7f7f", 0.8, 1),
    "Metal5": ("#2ca02c", 0.8, 2),
    "TopVia1": ("#000000", 1.0, 5),
    "TopMetal1": ("#1f77b4", 0.55, 3),
    "TopMetal2": ("#ff7f0e", 0.55, 4),
    "TopVia2": ("#000000", 1.0, 6),
}


def render(gds, png, label):
    drawing = read_drawing(gds)
    figure, axes = plt.subplots(figsize=(6.4, 6.8))
    for name, polygons in drawing.polygons.items():
        colour, alpha, order = STYLE.get(name, ("#bbbbbb", 0.5, 0))
        for points in polygons:
            axes.add_patch(Polygon(points, closed=True, facecolor=colour, alpha=alpha, edgecolor="none", zorder=order))
    for port, (_, points) in drawing.ports.items():
        x, y = points[:, 0].mean(), points[:, 1].min()
        axes.annotate(port, (x, y), xytext=(0, -12), textcoords="offset points", ha="center", fontsize=9)
    axes.autoscale()
    axes.set_aspect("equal")
    axes.margins(0.04)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(label, fontsize=9)
    handles = [Patch(facecolor=STYLE[name][0], alpha=STYLE[name][1], label=name) for name in STYLE
               if name in drawing.polygons and not name.startswith("TopVia")]
    axes.legend(handles=handles, loc="upper right", fontsize=8, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--label", default="")
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.png, args.label)
    except SolveError as error:
        print(f"transformer_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
