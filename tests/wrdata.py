"""Writes files in the layout of ngspice's wrdata, for the measurement tests."""

import numpy as np


def write(path, axis, columns, first="time"):
    """A header of padded names, then one row a sample: the axis and each column."""
    names = [first, *columns]
    table = np.column_stack([axis, *columns.values()])
    body = "".join(" " + "  ".join(f"{value:.10e}" for value in row) + " \n" for row in table)
    path.write_text(" " + " ".join(f"{name:<16}" for name in names) + "\n" + body)
    return str(path)
