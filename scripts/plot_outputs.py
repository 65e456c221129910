#!/usr/bin/env python3
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_common as common
import vcomeasure as measure

OUTPUTS = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"]


def main():
    parser = argparse.ArgumentParser(description="Plot the I and Q outputs of a qvco run.")
    parser.add_argument("waveform")
    parser.add_argument("png")
    parser.add_argument("--span", type=float, default=1e-9, help="seconds shown at the end")
    arguments = parser.parse_args()

    try:
        t, (i_p, i_n, q_p, q_n) = measure.read_waveform(arguments.waveform, OUTPUTS)
    except measure.MeasurementError as error:
        print(f"plot_outputs.py: {error}", file=sys.stderr)
        return 1

    shown = t >= t[-1] - arguments.span
    picoseconds = (t[shown] - t[shown][0]) * 1e12
    figure, axes = common.new_figure(width=6, height=3)
    axes = axes[0][0]
    axes.plot(picoseconds, (i_p - i_n)[shown], label="I (i_p - i_n)")
    axes.plot(picoseconds, (q_p - q_n)[shown], label="Q (q_p - q_n)")
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("differential output (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    common.save(figure, arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
