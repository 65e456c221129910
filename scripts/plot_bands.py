#!/usr/bin/env python3
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_common as common
import vcomeasure as measure

CODES = range(8)


def band_edges(path):
    """(low, high) in GHz of each band code from a coverage bench's figures."""
    figures = common.read_figures(path)
    edges = []
    for code in CODES:
        low = common.figure_of(figures, f"band{code}_low_ghz", path)
        high = common.figure_of(figures, f"band{code}_high_ghz", path)
        if not low < high:
            raise common.PlotError(f"{path}: band {code} runs from {low} to {high} GHz")
        edges.append((low, high))
    return edges


def overlaps(edges):
    """Overlap of each band with the next in MHz, as the band_overlap row reads it."""
    return [overlap * 1e3 for overlap in measure.band_overlaps(edges)]


def table(corners):
    """The band edges and overlaps as an RST simple table."""
    header = ["Band"] + list(corners)
    rows = [[str(code)] + [f"{edges[code][0]:.3f} to {edges[code][1]:.3f}"
                           for edges in corners.values()] for code in CODES]
    rows += [[f"{code}/{code + 1}"] + [f"{overlaps(edges)[code]:.0f}" for edges in corners.values()]
             for code in range(len(CODES) - 1)]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
              for row in rows]
    return "\n".join(lines + [rule])


def main():
    parser = argparse.ArgumentParser(
        description="Band edges of the coverage bench at each corner: a plot and an RST table.")
    parser.add_argument("png")
    parser.add_argument("logs", nargs="+", metavar="CORNER=FILE",
                        help="figures printed by post.py coverage (its post.log)")
    arguments = parser.parse_args()

    try:
        corners = {corner: band_edges(path)
                   for corner, path in common.corner_paths(arguments.logs, "a log").items()}
    except common.PlotError as error:
        print(f"plot_bands.py: {error}", file=sys.stderr)
        return 1

    figure, axes = common.corner_panels(corners, 2.3, 3.0)
    for axis, (corner, edges) in zip(axes, corners.items()):
        for code, (low, high) in enumerate(edges):
            axis.barh(code, high - low, left=low, height=0.7, color=common.band_colour(code))
        axis.axvline(5.6, color="black", linewidth=0.8, linestyle="--")
        axis.axvline(6.2, color="black", linewidth=0.8, linestyle="--")
        axis.set_title(f"{corner}, least overlap {min(overlaps(edges)):.0f} MHz", fontsize=8)
        axis.set_xlabel("frequency (GHz)", fontsize=8)
        axis.grid(True, axis="x", alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("band code")
    axes[0].set_yticks(list(CODES))
    common.save(figure, arguments.png)
    print(table(corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
