#!/usr/bin/env python3
import sys
import textwrap

import plot_common as common
import plot_tuning


def model_at(curve, vtune, corner, code):
    for point, frequency in curve:
        if abs(point - vtune) < 1e-6:
            return frequency
    raise common.PlotError(f"{corner}: the model curve of band {code} has no point at vtune {vtune:g} V")


def rows(curves, points, code):
    """One row per vtune point of the tuning bench: vtune, then transistors, model and error per corner."""
    corners = list(points)
    controls = [vtune for vtune, _ in points[corners[0]][code]]
    table = []
    for index, vtune in enumerate(controls):
        row = [f"{vtune:.1f}"]
        for corner in corners:
            measured_vtune, measured = points[corner][code][index]
            if abs(measured_vtune - vtune) > 1e-6:
                raise common.PlotError(f"{corner}: band {code} has other vtune points than {corners[0]}")
            model = model_at(curves[corner][code], vtune, corner, code)
            error = 100 * (model - measured) / measured
            row += [f"{measured:.4f}", f"{model:.4f}", f"{error:+.3f}"]
        table.append(row)
    return table


def worst(curves, points):
    errors = [abs(float(row[column]))
              for code in plot_tuning.TUNING_CODES
              for row in rows(curves, points, code)
              for column in range(3, len(row), 3)]
    return max(errors)


def render(curves, points, source):
    corners = list(points)
    widths = [9] + [12, 8, 9] * len(corners)
    rule = " ".join("=" * width for width in widths)
    group = " ".join(["-" * widths[0]] + ["-" * sum(widths[1:4]) + "--"] * len(corners))

    def line(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    lines = []
    for code in plot_tuning.TUNING_CODES:
        lines += [f"Band {code}, frequency in GHz and model error in %:", ""]
        lines += [rule,
                  line([""] + sum([[corner, "", ""] for corner in corners], [])),
                  group,
                  line(["vtune (V)"] + ["transistors", "model", "error"] * len(corners)),
                  rule]
        lines += [line(row) for row in rows(curves, points, code)]
        lines += [rule, ""]
    summary = (f"The largest error is {worst(curves, points):.3f}%. Transistors: the tuning bench on "
               f"the extracted qvco. Model: its curves on the model bench's tables of the same corner. "
               f"Both from {source}.")
    lines += textwrap.wrap(summary, 100)
    return "\n".join(lines) + "\n"


def main():
    parser = plot_tuning.curve_parser(
        "rst table of the model's curves against the tuning bench at bands 0 and 7.", "rst", True)
    parser.add_argument("--source", required=True, help="the run that made both, for the table's text")
    arguments = parser.parse_args()

    try:
        curve_files = common.corner_paths(arguments.curves, "--curves")
        tuning_folders = common.corner_paths(arguments.tuning, "--tuning")
        missing = [corner for corner in tuning_folders if corner not in curve_files]
        if missing:
            raise common.PlotError(f"no model curves for {', '.join(missing)}")
        curves = {corner: plot_tuning.read_curves(curve_files[corner]) for corner in tuning_folders}
        points = {corner: plot_tuning.tuning_points(folder) for corner, folder in tuning_folders.items()}
        text = render(curves, points, arguments.source)
    except common.PlotError as error:
        print(f"tuning_table.py: {error}", file=sys.stderr)
        return 1

    with open(arguments.rst, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
