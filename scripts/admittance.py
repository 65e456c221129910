#!/usr/bin/env python3

import argparse
import cmath
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vcomeasure as measure  # noqa: E402

MeasurementError = measure.MeasurementError

# a driven run is read over its last 10 periods, and its two halves must agree
DEFAULT_PERIODS = 10
DEFAULT_STEADY = 2e-3

# each core tail must be on at the first sample of a run with en high
TAIL_FLOOR = 2e-3

TANKS = {
    tank: {
        "p": f"v(xdut.{tank}_tp)",
        "n": f"v(xdut.{tank}_tn)",
        "source": f"i(bdrive_{tank})",
        "lp": f"l.xdut.xinductor_{tank}.lp#branch",
        "ln": f"l.xdut.xinductor_{tank}.ln#branch",
    }
    for tank in ("i", "q")
}
OUTPUT = ["v(i_p)", "v(i_n)"]
SUPPLY = "i(vsupply)"

# whole-circuit runs at vtune 0.6 V: 6 ns, frequency over the last 3 ns (coverage bench)
SWEEP_STOP = 6e-9
SWEEP_WINDOW = (3e-9, 6e-9)
TANK_FLOOR = 0.2
CODES = range(8)


def fundamental(t, x, frequency, window):
    """Complex peak of the component of x at frequency over the window.

    x(t) = A sin(w t + phi) gives A exp(j (phi - pi/2)), so a ratio of two
    fundamentals is the ratio of phasors.
    """
    start, stop = window
    if not start < stop:
        raise MeasurementError(f"empty window {start:.6g} to {stop:.6g} s")
    if t[0] > start * (1 + 1e-9) or t[-1] < stop * (1 - 1e-9):
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is outside the data "
            f"({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    phasor = np.exp(-2j * math.pi * frequency * times)
    return 2 * np.trapezoid(values * phasor, times) / (stop - start)


def windows(t, frequency, periods):
    """The last whole periods of the run, and its two halves."""
    stop = t[-1]
    start = stop - periods / frequency
    middle = stop - (periods // 2) / frequency
    return (start, stop), (start, middle), (middle, stop)


def read_columns(path, names):
    t, columns = measure.read_waveform(path, names)
    return t, dict(zip(names, columns))


def tails_on(path, signals, floor=TAIL_FLOOR):
    for tank, names in TANKS.items():
        try:
            measure.bias_current(signals[names["lp"]] + signals[names["ln"]], floor)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: tail {tank}: {error}") from None


def driven(path, frequency, periods=DEFAULT_PERIODS, steady=DEFAULT_STEADY):
    """Differential amplitude and admittance of both tank networks of one driven run.

    The current into a network is the drive's current plus the inductor's, so the
    inductor is left out of the admittance. Returns (amplitude, admittance) with
    both tanks averaged.
    """
    names = [name for tank in TANKS.values() for name in tank.values()]
    t, signals = read_columns(path, names)
    tails_on(path, signals)
    whole, first, second = windows(t, frequency, periods)

    amplitudes = []
    admittances = []
    for tank, column in TANKS.items():
        voltage = signals[column["p"]] - signals[column["n"]]
        current = -signals[column["source"]] + (signals[column["lp"]] - signals[column["ln"]]) / 2
        halves = [fundamental(t, current, frequency, window) / fundamental(t, voltage, frequency, window)
                  for window in (first, second)]
        swing = fundamental(t, voltage, frequency, whole)
        admittance = fundamental(t, current, frequency, whole) / swing
        if abs(halves[1] - halves[0]) > steady * abs(admittance):
            raise MeasurementError(
                f"{path}: tank {tank} not steady, admittance moves by "
                f"{100 * abs(halves[1] - halves[0]) / abs(admittance):.3g}% over the window")
        amplitudes.append(abs(swing))
        admittances.append(admittance)
    return sum(amplitudes) / 2, sum(admittances) / 2


def split(lagging, leading):
    """Self and coupling admittance from the drives with Q lagging and leading I.

    Y(Q lagging) = Y_self - j Y_c and Y(Q leading) = Y_self + j Y_c.
    """
    own = (lagging + leading) / 2
    coupling = (leading - lagging) / 2j
    return own, coupling


def driven_pair(path, other_path, frequency, periods, labels):
    """Amplitude and both admittances of two runs that must share their drive amplitude."""
    amplitude, admittance = driven(path, frequency, periods)
    other, other_admittance = driven(other_path, frequency, periods)
    if abs(other / amplitude - 1) > 1e-2:
        raise MeasurementError(
            f"drive amplitudes differ: {amplitude:.4g} V {labels[0]}, {other:.4g} V {labels[1]}")
    return amplitude, admittance, other_admittance


def tank_row(lagging_path, leading_path, frequency, periods=DEFAULT_PERIODS):
    amplitude, lagging, leading = driven_pair(lagging_path, leading_path, frequency, periods,
                                              ("lagging", "leading"))
    own, coupling = split(lagging, leading)
    return {
        "amp_v": amplitude,
        "freq_hz": frequency,
        "c_f": own.imag / (2 * math.pi * frequency),
        "g_s": own.real,
        "yc_s": abs(coupling),
        "lag_deg": -math.degrees(cmath.phase(coupling)),
    }


def capacitance_change(path, reference_path, frequency, periods=DEFAULT_PERIODS):
    """Amplitude and change of the tank's capacitance against the reference run."""
    amplitude, admittance, reference = driven_pair(path, reference_path, frequency, periods,
                                                   ("in the run", "in the reference"))
    return amplitude, (admittance - reference).imag / (2 * math.pi * frequency)


def buffer_row(path, frequency, periods=DEFAULT_PERIODS):
    names = [TANKS["i"]["p"], TANKS["i"]["n"], *OUTPUT]
    t, signals = read_columns(path, names)
    whole, _, _ = windows(t, frequency, periods)
    tank = signals[names[0]] - signals[names[1]]
    output = signals[OUTPUT[0]] - signals[OUTPUT[1]]
    inside = (t >= whole[0]) & (t <= whole[1])
    common = (signals[OUTPUT[0]] + signals[OUTPUT[1]])[inside] / 2
    return {
        "amp_in_v": abs(fundamental(t, tank, frequency, whole)),
        "amp_out_v": abs(fundamental(t, output, frequency, whole)),
        "vcm_v": np.trapezoid(common, t[inside]) / (t[inside][-1] - t[inside][0]),
    }


def bias_row(path, enabled, settle=0.2e-9, floor=TAIL_FLOOR):
    """Tail current of one core and the supply current, the mean over the end of the run."""
    names = [TANKS[tank][leg] for tank in TANKS for leg in ("lp", "ln")] + [SUPPLY]
    t, signals = read_columns(path, names)
    if t[-1] - t[0] < 2 * settle:
        raise MeasurementError(f"{path}: run of {t[-1] - t[0]:.3g} s is too short")
    inside = t >= t[-1] - settle

    def mean(values):
        return np.trapezoid(values[inside], t[inside]) / settle

    tails = [mean(signals[TANKS[tank]["lp"]] + signals[TANKS[tank]["ln"]]) for tank in TANKS]
    for tank, tail in zip(TANKS, tails):
        if enabled and tail < floor:
            raise MeasurementError(f"{path}: tail {tank} {tail:.4g} A with en high, below {floor:.4g} A")
        if not enabled and abs(tail) > floor:
            raise MeasurementError(f"{path}: tail {tank} {tail:.4g} A with en low, above {floor:.4g} A")
    return {"i_tail_a": sum(tails) / 2, "i_supply_a": -mean(signals[SUPPLY])}


def read_ac(path, names):
    t, columns = read_columns(path, names)
    return t, [columns[name] for name in names]


def interpolate(path, frequency, names):
    f, columns = read_ac(path, names)
    if not f[0] <= frequency <= f[-1]:
        raise MeasurementError(
            f"{path}: {frequency:.6g} Hz is outside the sweep ({f[0]:.6g} to {f[-1]:.6g} Hz)")
    return [float(np.interp(frequency, f, column)) for column in columns]


def inductor_row(path, frequency):
    """Series inductance and resistance from the impedance of a 1 A drive."""
    resistance, reactance = interpolate(path, frequency, ["r", "x"])
    if not reactance > 0:
        raise MeasurementError(f"{path}: reactance {reactance:.4g} ohm is not inductive")
    return {"freq_hz": frequency, "l_h": reactance / (2 * math.pi * frequency), "rs_ohm": resistance}


def resonance(path):
    """Frequency where the susceptance of tank and inductor crosses zero, rising.

    The conductance there must be negative: a tank with no small-signal gain
    has a core that is off.
    """
    f, (g, b) = read_ac(path, ["g", "b"])
    rising = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if rising.size != 1:
        raise MeasurementError(f"{path}: {rising.size} resonances in the sweep, 1 expected")
    k = rising[0]
    share = -b[k] / (b[k + 1] - b[k])
    frequency = f[k] + share * (f[k + 1] - f[k])
    conductance = g[k] + share * (g[k + 1] - g[k])
    if not conductance < 0:
        raise MeasurementError(
            f"{path}: conductance {conductance:.4g} S at {frequency:.6g} Hz, no small-signal gain")
    return frequency


def loss(path, frequency):
    conductance, = interpolate(path, frequency, ["g"])
    if not conductance > 0:
        raise MeasurementError(f"{path}: tank loss {conductance:.4g} S is not positive")
    return conductance


def read_report(path):
    """Figures of a 'name = number' report; any other line is refused."""
    figures = {}
    try:
        with open(path, "r", encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not equals or not name.strip() or not math.isfinite(figure):
            raise MeasurementError(f"{path}:{number}: not 'name = number': {line.strip()}")
        figures[name.strip()] = figure
    return figures


def model_figure(figures, name):
    if name not in figures:
        raise MeasurementError(f"the model printed no {name}")
    return figures[name]


def transistor_frequency(path):
    names = [TANKS["i"]["p"], TANKS["i"]["n"], TANKS["i"]["lp"], TANKS["i"]["ln"],
             TANKS["q"]["lp"], TANKS["q"]["ln"]]
    t, columns = measure.read_waveform(path, names, until=SWEEP_STOP)
    signals = dict(zip(names, columns))
    tails_on(path, signals)
    return measure.frequency(t, signals[names[0]] - signals[names[1]], SWEEP_WINDOW,
                             floor=TANK_FLOOR)


def agreement(report_path, sweep_paths):
    """Model against the whole circuit at vtune 0.6 V, one run for each band code."""
    figures = read_report(report_path)
    if len(sweep_paths) != len(CODES):
        raise MeasurementError(f"{len(sweep_paths)} runs, one for each of {len(CODES)} codes expected")

    rows = []
    for code, path in zip(CODES, sweep_paths):
        transistors = transistor_frequency(path)
        model = model_figure(figures, f"code{code}_freq_ghz") * 1e9
        nolag = model_figure(figures, f"code{code}_nolag_ghz") * 1e9
        if not model > 0:
            raise MeasurementError(f"the model does not oscillate at code {code}")
        rows.append((code, transistors, model, nolag))

    bands = [[model_figure(figures, f"code{code}_vt0_ghz") * 1e9,
              model_figure(figures, f"code{code}_vt1p2_ghz") * 1e9] for code in CODES]
    lags = [model_figure(figures, f"code{code}_lag_deg") for code in CODES]

    def worst(column):
        return max(abs(row[column] - row[1]) / row[1] for row in rows) * 100

    results = [
        ("freq_error_pct", worst(2)),
        ("overlap_mhz", measure.coverage(bands)["overlap_mhz"]),
        ("nolag_error_pct", worst(3)),
        ("largest_lag_deg", max(lags)),
    ]
    for code, transistors, model, _ in rows:
        results.append((f"code{code}_transistor_ghz", transistors / 1e9))
        results.append((f"code{code}_model_ghz", model / 1e9))
    return results


def _parser():
    parser = argparse.ArgumentParser(
        prog="admittance.py",
        description="Tables of the VCO model from ngspice wrdata files, and the model's agreement.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("tank", help="one row of tank.tbl from the two rotations")
    command.add_argument("lagging")
    command.add_argument("leading")
    command.add_argument("--freq", type=float, required=True)

    command = commands.add_parser("varactor", help="amp_v and dc_f against a reference run")
    command.add_argument("file")
    command.add_argument("reference")
    command.add_argument("--freq", type=float, required=True)

    command = commands.add_parser("buffer", help="one row of buffer.tbl from a driven run")
    command.add_argument("file")
    command.add_argument("--freq", type=float, required=True)

    command = commands.add_parser("bias", help="tail and supply current of a short transient")
    command.add_argument("file")
    command.add_argument("--en", type=int, choices=(0, 1), required=True)

    command = commands.add_parser("inductor", help="inductance and resistance from an AC run")
    command.add_argument("file")
    command.add_argument("--freq", type=float, required=True)

    command = commands.add_parser("resonance", help="small-signal frequency of tank and inductor")
    command.add_argument("file")

    command = commands.add_parser("loss", help="tank conductance at a frequency from an AC run")
    command.add_argument("file")
    command.add_argument("--freq", type=float, required=True)

    command = commands.add_parser("agreement", help="model report against the whole-circuit runs")
    command.add_argument("report")
    command.add_argument("sweeps", nargs="+")
    return parser


def run(arguments):
    if arguments.command == "tank":
        return list(tank_row(arguments.lagging, arguments.leading, arguments.freq).items())
    if arguments.command == "varactor":
        amplitude, change = capacitance_change(arguments.file, arguments.reference, arguments.freq)
        return [("amp_v", amplitude), ("dc_f", change)]
    if arguments.command == "buffer":
        return list(buffer_row(arguments.file, arguments.freq).items())
    if arguments.command == "bias":
        return list(bias_row(arguments.file, arguments.en == 1).items())
    if arguments.command == "inductor":
        return list(inductor_row(arguments.file, arguments.freq).items())
    if arguments.command == "resonance":
        return [("freq_hz", resonance(arguments.file))]
    if arguments.command == "loss":
        return [("g_tank_s", loss(arguments.file, arguments.freq))]
    return agreement(arguments.report, arguments.sweeps)


def main(argv=None):
    arguments = _parser().parse_args(argv)
    return measure.report(f"admittance.py {arguments.command}", lambda: run(arguments))


if __name__ == "__main__":
    sys.exit(main())
