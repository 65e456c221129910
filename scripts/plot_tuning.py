#!/usr/bin/env python3
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import plot_common as common
import post
import vcomeasure as measure

CODES = range(8)
TUNING_CODES = (0, 7)


def read_curves(path):
    """Model curves from `curve code K vtune V freq_ghz F` lines, as {code: [(vtune, GHz)]}."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise common.PlotError(f"cannot read {path}: {error}") from None
    curves = {}
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens or tokens[0] != "curve":
            continue
        if len(tokens) != 7 or tokens[1::2] != ["code", "vtune", "freq_ghz"]:
            raise common.PlotError(f"{path}:{number}: garbled curve line")
        try:
            code, vtune, frequency = int(tokens[2]), float(tokens[4]), float(tokens[6])
        except ValueError:
            raise common.PlotError(f"{path}:{number}: non-numeric curve value") from None
        curves.setdefault(code, []).append((vtune, frequency))
    for code in CODES:
        if len(curves.get(code, [])) < 2:
            raise common.PlotError(f"{path}: fewer than two curve points for code {code}")
    return {code: sorted(points) for code, points in curves.items()}


def tuning_points(folder):
    """Tank frequencies of the tuning bench's runs in one corner's folder, measured as its post does."""
    os.environ["SIGNOFF_DIR"] = folder
    points = {}
    for code in TUNING_CODES:
        names = [f"tuning{code}v{control}.txt" for control in post.TUNING_POINTS]
        try:
            frequencies, _ = post.sweep(names)
        except measure.MeasurementError as error:
            raise common.PlotError(f"{folder}: {error}") from None
        points[code] = [(float(control), frequency / 1e9)
                        for control, frequency in zip(post.TUNING_POINTS, frequencies)]
    return points


def model_bench_points(path, pattern):
    figures = common.read_figures(path)
    return {code: common.figure_of(figures, pattern.format(code=code), path) for code in CODES}


def curve_parser(description, output, tuning_required):
    """Arguments shared with the tuning table: the output file, model curves and tuning folders."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument(output)
    parser.add_argument("--curves", action="append", required=True, metavar="CORNER=FILE",
                        help="output of the model report run with +curves")
    parser.add_argument("--tuning", action="append", required=tuning_required, metavar="CORNER=DIR",
                        help="run folder of the tuning bench")
    return parser


def main():
    parser = curve_parser("Frequency against vtune: model curves with the transistor points that exist.",
                          "png", False)
    parser.add_argument("--points", action="append", metavar="CORNER=FILE",
                        help="log of the model bench, with the transistor frequency at vtune 0.6 V")
    parser.add_argument("--point-name", default="code{code}_transistor_ghz",
                        help="name of that figure, with {code} for the band code")
    arguments = parser.parse_args()

    try:
        curve_files = common.corner_paths(arguments.curves, "--curves")
        tuning_folders = common.corner_paths(arguments.tuning, "--tuning")
        point_files = common.corner_paths(arguments.points, "--points")
        for corner in list(tuning_folders) + list(point_files):
            if corner not in curve_files:
                raise common.PlotError(f"corner {corner} has transistor points but no curves")
        curves = {corner: read_curves(path) for corner, path in curve_files.items()}
        tuning = {corner: tuning_points(folder) for corner, folder in tuning_folders.items()}
        points = {corner: model_bench_points(path, arguments.point_name)
                  for corner, path in point_files.items()}
    except common.PlotError as error:
        print(f"plot_tuning.py: {error}", file=sys.stderr)
        return 1

    figure, axes = common.corner_panels(curves, 2.9, 3.4)
    for axis, (corner, bands) in zip(axes, curves.items()):
        for code, curve in bands.items():
            vtune, frequency = zip(*curve)
            axis.plot(vtune, frequency, color=common.band_colour(code), linewidth=1,
                      label="model, 8 bands" if code == 0 else None)
            axis.annotate(str(code), (vtune[0], frequency[0]), xytext=(-8, -3),
                          textcoords="offset points", fontsize=7)
        for code, curve in tuning.get(corner, {}).items():
            vtune, frequency = zip(*curve)
            axis.plot(vtune, frequency, "o", markersize=4, markerfacecolor="none", color="black",
                      label="transistors, tuning bench, bands 0 and 7" if code == TUNING_CODES[0] else None)
        if corner in points:
            axis.plot([0.6] * len(points[corner]), list(points[corner].values()), "s",
                      markersize=4, color="tab:red", label="transistors, model bench, vtune 0.6 V")
        axis.axhspan(5.6, 6.2, color="0.9", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vtune (V)")
        axis.set_xlim(-0.1, 1.25)
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("frequency (GHz)")
    common.save(figure, arguments.png, common.legend_below(figure, axes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
