"""Long records from the model at every corner: the compression curve and the two-tone products.

Each corner's model is read from the parameter file that its model bench left. The gain at
-25 dBm is set beside the transient compression bench of the same corner, and the intercept
beside the two-tone bench's.
"""

import argparse
import sys
from pathlib import Path

import numpy

from . import model, post, rf

INPUT_DBM = numpy.arange(-45.0, 0.5, 1.0)
COMPARED_DBM = -25.0


def corner_record(model_folder, compression_folder, two_tone_folder):
    amplifier = model.read_parameters(Path(model_folder) / "model_parameters.json", Path(__file__).resolve().parent.parent)
    gains = model.compression(amplifier, INPUT_DBM)
    compared = int(numpy.flatnonzero(INPUT_DBM == COMPARED_DBM)[0])
    transient = post.compression(Path(compression_folder))
    transient_large = transient["gain_small_db"] + transient["gain_change_db"]
    two_tone = post.two_tone(Path(two_tone_folder))
    return {
        "gains": gains,
        "small_signal_db": float(gains[0]),
        "iip3_dbm": model.iip3_dbm(amplifier),
        "op1db_dbm": model.output_compression_dbm(INPUT_DBM, gains),
        "model_gain_25_db": float(gains[compared]),
        "model_change_25_db": float(gains[compared] - gains[0]),
        "transient_gain_25_db": float(transient_large),
        "transient_change_25_db": float(transient["gain_change_db"]),
        "two_tone_dbm": post.two_tone_level(Path(two_tone_folder)),
        "two_tone": two_tone,
    }


def printed_figures(folder):
    """The name = value lines that the model bench printed in its run folder."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise rf.MeasurementError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.replace("_", "").isalnum():
            try:
                figures[name] = float(value)
            except ValueError:
                raise rf.MeasurementError(f"{path}: {line!r} is not a figure") from None
    return figures


def agreement_table(model_runs, corners):
    """The model's figures beside the transistors' at each corner, as the model bench printed them."""
    lines = ["| Corner | S21, model / transistors (dB) | S12 (dB) | NF at 2.44 GHz (dB) | Supply ratio (dB) |",
             "|---|---|---|---|---|"]
    for corner in corners:
        figures = printed_figures(Path(model_runs) / corner)
        try:
            cells = [f"{figures[name]:.2f} / {figures['transistor_' + name]:.2f}"
                     for name in ("s21_db", "s12_db", "nf_db", "tone_ratio_db")]
        except KeyError as error:
            raise rf.MeasurementError(f"{corner}: the model bench printed no {error}") from None
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def table(records):
    lines = ["| Corner | Small-signal gain (dB) | Output P1dB (dBm) | IIP3, model (dBm) | OIP3, model (dBm) "
             "| IIP3, transistors (dBm) | Model less transistors (dB) "
             "| Gain at -25 dBm, model (dB) | Same, transient (dB) | Model less transient (dB) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, record in records.items():
        compressed = "not reached" if record["op1db_dbm"] is None else f"{record['op1db_dbm']:.1f}"
        transistors = record["two_tone"]["iip3_dbm"]
        lines.append(f"| {corner} | {record['small_signal_db']:.2f} | {compressed} | {record['iip3_dbm']:.1f} "
                     f"| {record['iip3_dbm'] + record['small_signal_db']:.1f} | {transistors:.1f} "
                     f"| {record['iip3_dbm'] - transistors:+.1f} | {record['model_gain_25_db']:.2f} "
                     f"| {record['transient_gain_25_db']:.2f} "
                     f"| {record['model_gain_25_db'] - record['transient_gain_25_db']:+.2f} |")
    return "\n".join(lines)


def figures(records, output_folder, description):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    from .plots import save

    figure, axis = pyplot.subplots(figsize=(5.2, 3.4), constrained_layout=True)
    for corner, record in records.items():
        line, = axis.plot(INPUT_DBM, record["gains"], label=corner)
        axis.plot([COMPARED_DBM], [record["transient_gain_25_db"]], "o", color=line.get_color(), markersize=4)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("spirx compression, model (dots: transient at -25 dBm)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, output_folder / "compression.png", description)

    figure, axis = pyplot.subplots(figsize=(5.2, 3.4), constrained_layout=True)
    for corner, record in records.items():
        fundamental = INPUT_DBM + record["gains"]
        third = 3 * INPUT_DBM - 2 * record["iip3_dbm"] + record["small_signal_db"]
        line, = axis.plot(INPUT_DBM, fundamental, label=f"{corner} tone")
        axis.plot(INPUT_DBM, third, "--", color=line.get_color(), label=f"{corner} 2f1 - f2")
        axis.plot(INPUT_DBM, INPUT_DBM + record["small_signal_db"], ":", color=line.get_color(), linewidth=0.8)
        measured = record["two_tone"]
        axis.plot([record["two_tone_dbm"]] * 2,
                  [(measured["fundamental_low_dbm"] + measured["fundamental_high_dbm"]) / 2,
                   max(measured["im3_low_dbm"], measured["im3_high_dbm"])],
                  "o", color=line.get_color(), markersize=4)
    axis.set_ylim(-120, 20)
    axis.set_xlabel("available input power per tone (dBm)")
    axis.set_ylabel("output power per tone (dBm)")
    axis.set_title("spirx two-tone products at 2.44 GHz, tones 1 MHz apart, model\n"
                   "(dotted: tone at small-signal gain; dots: transistors, tones 20 MHz apart)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, output_folder / "two_tone.png", description)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_runs", type=Path, help="folder of the model bench's corner folders")
    parser.add_argument("compression_runs", type=Path, help="folder of the compression bench's corner folders")
    parser.add_argument("two_tone_runs", type=Path, help="folder of the two-tone bench's corner folders")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--plots", type=Path, help="folder for compression.png and two_tone.png")
    parser.add_argument("--made-by", default="make records")
    args = parser.parse_args(argv)
    try:
        records = {corner: corner_record(args.model_runs / corner, args.compression_runs / corner,
                                         args.two_tone_runs / corner)
                   for corner in args.corners}
    except (model.ModelError, rf.MeasurementError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    try:
        agreement = agreement_table(args.model_runs, args.corners)
    except rf.MeasurementError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(table(records))
    print()
    print(agreement)
    if args.plots:
        figures(records, args.plots, f"generated by {args.made_by} (python3 -m spirx.records) from "
                                     f"{args.model_runs}, {args.compression_runs} and {args.two_tone_runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
