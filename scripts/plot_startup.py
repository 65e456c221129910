#!/usr/bin/env python3
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_common as common
import vcomeasure as measure

TANKS = {
    "I": ["v(xdut.i_tp)", "v(xdut.i_tn)"],
    "Q": ["v(xdut.q_tp)", "v(xdut.q_tn)"],
}


def main():
    parser = argparse.ArgumentParser(description="Plot the tank envelopes of a start-up run.")
    parser.add_argument("waveform")
    parser.add_argument("png")
    parser.add_argument("--enable", type=float, default=2e-9, help="time of the en step (s)")
    parser.add_argument("--limit", type=float, default=20e-9, help="start-up limit after enable (s)")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    names = [node for pair in TANKS.values() for node in pair]
    try:
        t, columns = measure.read_waveform(arguments.waveform, names)
    except measure.MeasurementError as error:
        print(f"plot_startup.py: {error}", file=sys.stderr)
        return 1
    signals = dict(zip(names, columns))

    figure, axes = common.new_figure(width=6, height=3)
    axis = axes[0][0]
    nanoseconds = (t - arguments.enable) * 1e9
    tank_i = signals[TANKS["I"][0]] - signals[TANKS["I"][1]]
    axis.plot(nanoseconds, tank_i, color="0.8", linewidth=0.3, label="I tank, differential")
    for (label, (positive, negative)), style in zip(TANKS.items(), ("-", "--")):
        times, amplitudes = measure.envelope(t, signals[positive] - signals[negative])
        if times.size == 0:
            print(f"plot_startup.py: {arguments.waveform}: the {label} tank never crosses zero",
                  file=sys.stderr)
            return 1
        axis.plot((times - arguments.enable) * 1e9, amplitudes, style, linewidth=1.2,
                  label=f"{label} tank envelope")
    axis.axvline(0, color="black", linewidth=0.8, linestyle=":")
    axis.axvline(arguments.limit * 1e9, color="tab:red", linewidth=0.8, linestyle="--",
                 label="start-up limit")
    axis.set_xlabel("time after en rises (ns)")
    axis.set_ylabel("tank voltage (V)")
    axis.set_title(arguments.title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.tick_params(labelsize=8)
    axis.legend(loc="lower left", fontsize=7)
    common.save(figure, arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
