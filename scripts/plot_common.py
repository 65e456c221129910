import io
import os
import re

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def read_figures(path):
    """Every `name = number` line of a bench log, as a dict."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
    return figures


def figure_of(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path}: no figure {name}")
    return figures[name]


def corner_paths(entries, option):
    """CORNER=PATH arguments as an ordered dict."""
    paths = {}
    for entry in entries or []:
        corner, separator, path = entry.partition("=")
        if not separator or not corner or not path:
            raise PlotError(f"{option} takes CORNER=PATH, not {entry}")
        paths[corner] = path
    return paths


def new_figure(columns=1, width=6.0, height=3.0):
    return plt.subplots(1, columns, figsize=(width, height), dpi=90, squeeze=False, sharey=True)


def corner_panels(corners, panel_width, height):
    """One panel a corner side by side, sharing the y axis."""
    figure, axes = new_figure(len(corners), panel_width * len(corners) + 0.5, height)
    return figure, axes[0]


def band_colour(code):
    return plt.get_cmap("viridis")(code / 8)


def legend_below(figure, axes):
    """One legend under the panels, with each label once."""
    labelled = {}
    for axis in axes:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            labelled.setdefault(label, handle)
    figure.legend(list(labelled.values()), list(labelled), loc="lower center",
                  ncol=len(labelled), fontsize=7, frameon=False)
    return 0.08


def save(figure, png, bottom=0.0):
    """Write a small PNG: the plot quantized to 64 colours, which the line plots do not miss."""
    from PIL import Image

    figure.tight_layout(rect=(0, bottom, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(64, method=Image.Quantize.FASTOCTREE).save(png, optimize=True)
    print(f"wrote {png}")
