"""Plots for the documents, drawn from the wrdata files that the benches leave in their run folders."""

import argparse
import io
import sys
from pathlib import Path

import matplotlib
import numpy
from PIL import Image, PngImagePlugin

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from . import post, rf, touchstone  # noqa: E402

TEMPERATURES = ("-20", "85")
RAMP_END = 100e-6
HOLD_END = 120e-6
SUPPLY_SWEEP = (0.1e9, 10e9)


# RUN FOLDERS

def corner_folder(folder, name):
    path = Path(folder) / name
    if not path.is_dir():
        raise rf.MeasurementError(f"{path}: no run folder")
    return path


def noise_band(folder):
    frequency, (inoise,) = rf.read_real(Path(folder) / "noise_band.txt", 1)
    mask = rf.band(frequency, *post.BAND)
    return frequency[mask], rf.noise_figure_db(inoise[mask])


def supply_ratio(folder):
    """Output from a tone on the bench supply over the output from the same EMF at the RF input, in dB."""
    folder = Path(folder)
    frequency, (from_supply,) = rf.read_complex(folder / "supply_from_supply.txt", 1)
    input_frequency, (from_input,) = rf.read_complex(folder / "supply_from_input.txt", 1)
    if input_frequency.shape != frequency.shape or not numpy.allclose(input_frequency, frequency):
        raise rf.MeasurementError(f"{folder}: supply sweeps differ in frequency")
    mask = rf.band(frequency, *SUPPLY_SWEEP)
    if not numpy.all(numpy.abs(from_input[mask]) > 0):
        raise rf.MeasurementError(f"{folder}: no output from the RF input")
    return frequency[mask], rf.db20(from_supply[mask]) - rf.db20(from_input[mask])


def startup_currents(folder):
    """Time and the supply currents of the ramped and the held copies, over the whole ramp and hold."""
    path = Path(folder) / "startup_currents.txt"
    time, (ramp, held) = rf.read_real(path, 2)
    rf.window(time, 0.0, HOLD_END)
    return time, ramp, held


# FIGURES

def save(figure, output, description):
    # The figure is reduced to a 64-colour palette, which keeps each committed PNG near 20 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    pyplot.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    information = PngImagePlugin.PngInfo()
    information.add_text("Description", description)
    image.save(output, optimize=True, pnginfo=information, dpi=(80, 80))


def sparam_corners_figure(folder, corners, output, label, description):
    networks = {corner: touchstone.wide_network(corner_folder(folder, corner)) for corner in corners}
    figure, axes = pyplot.subplots(2, 3, figsize=(9, 5), sharex=True, constrained_layout=True)
    panels = (("S21", (1, 0)), ("S11", (0, 0)), ("S22", (1, 1)), ("S12", (0, 1)))
    for axis, (name, (row, column)) in zip(axes.flat, panels):
        for corner, network in networks.items():
            axis.semilogx(network.f / 1e9, rf.db20(network.s[:, row, column]), label=corner)
        axis.set_title(name, fontsize=9)
        axis.set_ylabel("dB")
    mu_axis = axes.flat[4]
    for corner, network in networks.items():
        mu_axis.semilogx(network.f / 1e9, rf.mu_factor(network), label=corner)
    mu_axis.axhline(1.0, color="black", linewidth=0.8)
    mu_axis.set_ylim(bottom=0.8)
    mu_axis.set_title("mu", fontsize=9)
    for axis in axes.flat[:5]:
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=8)
    axes[0, 2].tick_params(labelbottom=True)
    for axis in (axes[1, 0], axes[1, 1], axes[0, 2]):
        axis.set_xlabel("frequency (GHz)", fontsize=9)
    legend_axis = axes.flat[5]
    legend_axis.axis("off")
    legend_axis.legend(*axes.flat[0].get_legend_handles_labels(), loc="center", title="corner")
    figure.suptitle(label, fontsize=10)
    save(figure, output, description)


def nf_corners_figure(folder, corners, output, label, description):
    figure, axis = pyplot.subplots(figsize=(6.4, 3.8), constrained_layout=True)
    for corner in corners:
        frequency, noise_figure = noise_band(corner_folder(folder, corner))
        axis.plot(frequency / 1e9, noise_figure, label=corner)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(label, fontsize=9)
    save(figure, output, description)


def supply_ratio_figure(folder, corners, output, label, description):
    figure, axis = pyplot.subplots(figsize=(6.4, 3.8), constrained_layout=True)
    for corner in corners:
        frequency, ratio = supply_ratio(corner_folder(folder, corner))
        axis.semilogx(frequency / 1e9, ratio, label=corner)
    axis.axvline(post.CENTRE / 1e9, color="black", linewidth=0.8, linestyle=":")
    axis.annotate(f"{post.CENTRE / 1e9:g} GHz", (post.CENTRE / 1e9, 0.02), xycoords=("data", "axes fraction"),
                  xytext=(-3, 0), textcoords="offset points", ha="right", fontsize=8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("supply ratio (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(label, fontsize=9)
    save(figure, output, description)


def startup_ramp_figure(folder, corners, output, label, description):
    columns = len(corners) if len(corners) <= 3 else 2
    rows = (len(corners) + columns - 1) // columns
    figure, axes = pyplot.subplots(rows, columns, figsize=(3.3 * columns, 2.8 * rows + 0.4), sharex=True, sharey=True,
                                   constrained_layout=True, squeeze=False)
    for axis, corner in zip(axes.flat, corners):
        for temperature, colour in zip(TEMPERATURES, ("tab:blue", "tab:red")):
            time, ramp, held = startup_currents(corner_folder(folder, f"{corner}_temp_{temperature}"))
            axis.plot(time * 1e6, ramp * 1e3, color=colour, label=f"ramped, {temperature} C")
            axis.plot(time * 1e6, held * 1e3, color=colour, linestyle="--", linewidth=0.9, label=f"held, {temperature} C")
        axis.axvline(RAMP_END * 1e6, color="black", linewidth=0.8, linestyle=":")
        axis.set_title(corner, fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=8)
    for axis in axes.flat[len(corners):]:
        axis.axis("off")
    for axis in axes[-1]:
        axis.set_xlabel("time (us)")
    for axis in axes[:, 0]:
        axis.set_ylabel("supply current (mA)")
    axes.flat[0].legend(fontsize=7, loc="upper left")
    figure.suptitle(label, fontsize=10)
    save(figure, output, description)


def wake_up_figure(folder, corners, output, label, description):
    """Gain of the -40 dBm tone against time from each rising edge of enable, both cycles."""
    figure, axis = pyplot.subplots(figsize=(6.5, 3.4), constrained_layout=True)
    for corner, colour in zip(corners, pyplot.rcParams["axes.prop_cycle"].by_key()["color"]):
        run = corner_folder(folder, corner)
        time, (output_voltage,) = rf.read_real(run / "wake_up.txt", 1)
        for (rise, fall), style in zip(post.wake_edges(run), ("-", "--")):
            starts = numpy.arange(rise, fall - post.WAKE_WINDOW, post.WAKE_STEP)
            gain = [rf.db20(2 * rf.tone_amplitude(time, output_voltage, post.CENTRE, start, start + post.WAKE_WINDOW)
                            / rf.available_power_emf(post.AMPLIFY_DBM)) for start in starts]
            axis.plot((starts - rise) * 1e6, gain, style, color=colour, linewidth=1.0,
                      label=corner if style == "-" else None)
    axis.set_xlabel("time from enable's rising edge (us)")
    axis.set_ylabel("gain at 2.44 GHz (dB)")
    axis.set_ylim(-10, 16)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower right", title="solid first cycle, dashed second", title_fontsize=7)
    figure.suptitle(label, fontsize=10)
    save(figure, output, description)


CORNER_FIGURES = {
    "sparam-corners": sparam_corners_figure,
    "nf-corners": nf_corners_figure,
    "supply-ratio": supply_ratio_figure,
    "startup-ramp": startup_ramp_figure,
    "wake-up": wake_up_figure,
}


def sparam_figure(folder, output, label):
    wide_frequency, wide_forward = rf.read_complex(folder / "sparam_wide_forward.txt", 2)
    _, wide_reverse = rf.read_complex(folder / "sparam_wide_reverse.txt", 2)
    wide = rf.two_port(wide_frequency, wide_forward, wide_reverse)
    frequency, forward = rf.read_complex(folder / "sparam_band_forward.txt", 2)
    _, reverse = rf.read_complex(folder / "sparam_band_reverse.txt", 2)
    _, uncoupled = rf.read_complex(folder / "sparam_band_uncoupled.txt", 2)
    network = rf.two_port(frequency, forward, reverse)
    reference = rf.two_port(frequency, forward, uncoupled)

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 3.6), constrained_layout=True)
    gigahertz = wide_frequency / 1e9
    for (row, column), name in (((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22"), ((0, 1), "S12")):
        left.semilogx(gigahertz, rf.db20(wide.s[:, row, column]), label=name)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("dB")
    left.set_ylim(-100, 25)
    left.grid(True, which="both", alpha=0.3)
    left.legend(loc="lower left", fontsize=8)

    band = frequency / 1e9
    right.plot(band, rf.db20(network.s[:, 1, 0]), label="S21")
    right.plot(band, rf.db20(network.s[:, 0, 0]), label="S11")
    right.plot(band, rf.db20(network.s[:, 0, 1]) + 50, label="S12 + 50 dB")
    right.plot(band, rf.db20(reference.s[:, 0, 1]) + 50, "--", label="S12 + 50 dB, k = 0")
    right.set_xlabel("frequency (GHz)")
    right.grid(True, alpha=0.3)
    right.legend(loc="lower left", fontsize=8)
    figure.suptitle(label, fontsize=10)
    figure.savefig(output, dpi=90, metadata={"Description": f"generated by python3 -m spirx.plots from {folder}"})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a sparam run folder, or for a corner figure the bench's folder")
    parser.add_argument("output", type=Path)
    parser.add_argument("--label", default="spirx S-parameters, schematic")
    parser.add_argument("--figure", choices=["sparam", *CORNER_FIGURES], default="sparam")
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--made-by", default="python3 -m spirx.plots")
    args = parser.parse_args(argv)
    if args.figure != "sparam" and not args.corners:
        parser.error(f"--figure {args.figure} needs --corners")
    try:
        if args.figure == "sparam":
            sparam_figure(args.folder, args.output, args.label)
        else:
            description = f"generated by {args.made_by} (python3 -m spirx.plots --figure {args.figure}) from {args.folder}"
            CORNER_FIGURES[args.figure](args.folder, args.corners, args.output, args.label, description)
    except rf.MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
