#!/usr/bin/env python3

import argparse
import math
import sys

import numpy as np

# a dead core's tank still rings on the seeded noise, so every figure is refused
# below this differential peak amplitude or with a drifting envelope
DEFAULT_FLOOR = 0.2
DEFAULT_STEADY = 0.05
MIN_CYCLES = 3


class MeasurementError(Exception):
    pass


def read_waveform(path, names, until=None):
    """Return (time, [column for each name]) from a wrdata file.

    until is the end of the latest window the caller will measure; the file
    must reach it.
    """
    try:
        with open(path, "r", encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None

    if not text.strip():
        raise MeasurementError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means the file
    # was cut inside a row, possibly inside a number that still parses
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: truncated mid-line")

    lines = text.splitlines()
    header = lines[0].split()
    lowered = [name.lower() for name in header]
    indices = []
    for name in names:
        if name.lower() not in lowered:
            raise MeasurementError(f"{path}: no column {name}")
        indices.append(lowered.index(name.lower()))

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} values, {len(header)} expected")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric value") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        rows.append(values)

    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")

    data = np.array(rows)
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        number = int(np.argmax(steps <= 0)) + 3
        raise MeasurementError(f"{path}:{number}: time does not increase")

    if until is not None and time[-1] < until * (1 - 1e-9):
        raise MeasurementError(
            f"{path}: ends at {time[-1]:.6g} s, before the window end {until:.6g} s")

    return time, [data[:, index] for index in indices]


def _check_window(t, window):
    start, stop = window
    if not start < stop:
        raise MeasurementError(f"empty window {start:.6g} to {stop:.6g} s")
    if t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is outside the data "
            f"({t[0]:.6g} to {t[-1]:.6g} s)")


def rising_crossings(t, v):
    """Times of rising zero crossings, interpolated linearly between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def envelope(t, v):
    """Per-cycle times (cycle midpoints) and amplitudes (half peak-to-peak)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    crossings = rising_crossings(t, v)
    times = []
    amplitudes = []
    starts = np.searchsorted(t, crossings, side="right")
    for k in range(crossings.size - 1):
        first, last = crossings[k], crossings[k + 1]
        inside = v[starts[k]:np.searchsorted(t, last, side="left")]
        if inside.size == 0:
            continue
        times.append(0.5 * (first + last))
        amplitudes.append(0.5 * (inside.max() - inside.min()))
    return np.array(times), np.array(amplitudes)


def _steady_cycles(t, v, window, floor, steady, label):
    _check_window(t, window)
    start, stop = window
    inside = (t >= start) & (t <= stop)
    crossings = rising_crossings(t[inside], v[inside])
    if crossings.size < MIN_CYCLES + 1:
        raise MeasurementError(
            f"{label}: {max(crossings.size - 1, 0)} cycles in the window, "
            f"{MIN_CYCLES} needed")

    _, amplitudes = envelope(t[inside], v[inside])
    mean = amplitudes.mean()
    if mean < floor:
        raise MeasurementError(
            f"{label}: amplitude {mean:.4g} V is below the floor of {floor:.4g} V")
    spread = (amplitudes.max() - amplitudes.min()) / mean
    if spread > steady:
        raise MeasurementError(
            f"{label}: envelope not steady, amplitude varies by {100 * spread:.3g}%")
    return crossings, mean


def amplitude(t, v, window, floor=DEFAULT_FLOOR, steady=DEFAULT_STEADY):
    """Mean per-cycle amplitude (half peak-to-peak) in the window."""
    _, mean = _steady_cycles(t, v, window, floor, steady, "signal")
    return mean


def frequency(t, v, window, floor=DEFAULT_FLOOR, steady=DEFAULT_STEADY):
    """Frequency in Hz from the first to the last rising crossing in the window."""
    crossings, _ = _steady_cycles(t, v, window, floor, steady, "signal")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def settling_error(t, v, early, late, floor=DEFAULT_FLOOR, steady=DEFAULT_STEADY):
    """Frequency in the early window against the late one, |f_early / f_late - 1| in percent."""
    final = frequency(t, v, late, floor, steady)
    return 100 * abs(frequency(t, v, early, floor, steady) / final - 1)


def wrap_degrees(angle):
    """Wrap to (-180, 180]."""
    wrapped = math.fmod(angle, 360.0)
    if wrapped > 180.0:
        wrapped -= 360.0
    elif wrapped <= -180.0:
        wrapped += 360.0
    return wrapped


def iq_phase(t, i, q, window, floor=DEFAULT_FLOOR, steady=DEFAULT_STEADY,
             match=1e-3):
    """Phase of Q against I in degrees, positive when Q lags I."""
    i_crossings, _ = _steady_cycles(t, i, window, floor, steady, "I")
    q_crossings, _ = _steady_cycles(t, q, window, floor, steady, "Q")

    i_frequency = (i_crossings.size - 1) / (i_crossings[-1] - i_crossings[0])
    q_frequency = (q_crossings.size - 1) / (q_crossings[-1] - q_crossings[0])
    if abs(q_frequency / i_frequency - 1) > match:
        raise MeasurementError(
            f"I at {i_frequency / 1e9:.6g} GHz and Q at {q_frequency / 1e9:.6g} GHz "
            "are not locked")

    # each Q crossing against the I cycle that holds it, averaged on the circle
    angles = []
    for crossing in q_crossings:
        k = np.searchsorted(i_crossings, crossing, side="right") - 1
        if k < 0 or k + 1 >= i_crossings.size:
            continue
        period = i_crossings[k + 1] - i_crossings[k]
        angles.append(2 * math.pi * (crossing - i_crossings[k]) / period)
    if not angles:
        raise MeasurementError("no Q crossing inside an I cycle")
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    return wrap_degrees(math.degrees(mean))


def quadrature_error(phase):
    """Distance of the phase from +90 degrees on the circle, 0 to 180."""
    return abs(wrap_degrees(phase - 90.0))


def iq_error(t, i, q, window, floor=DEFAULT_FLOOR, steady=DEFAULT_STEADY):
    """Quadrature error in degrees, 0 to 180.

    Where either signal stays under the floor, or both oscillate without settling
    into one steady, locked phase, there is no quadrature and the error reads 180
    degrees, so a dead or unlocked pair always fails and never reads as a phase.
    """
    try:
        return quadrature_error(iq_phase(t, i, q, window, floor, steady))
    except MeasurementError:
        return 180.0


def t90(t, v, t_enable, window_final, floor=DEFAULT_FLOOR, steady=DEFAULT_STEADY):
    """Seconds from t_enable until the envelope reaches and stays at 90% of final."""
    final = amplitude(t, v, window_final, floor, steady)
    times, amplitudes = envelope(t, v)
    after = times >= t_enable
    times = times[after]
    amplitudes = amplitudes[after]

    below = np.nonzero(amplitudes < 0.9 * final)[0]
    if below.size == 0:
        first = 0
    else:
        first = below[-1] + 1
    if first >= times.size:
        raise MeasurementError("envelope never settles at 90% of its final value")
    if first == 0:
        return times[0] - t_enable

    # interpolate between the last cycle below and the first one above
    level = 0.9 * final
    t_low, t_high = times[first - 1], times[first]
    a_low, a_high = amplitudes[first - 1], amplitudes[first]
    return t_low + (level - a_low) * (t_high - t_low) / (a_high - a_low) - t_enable


def coverage(bands):
    """Span and least overlap of a band plan.

    bands[b] holds the frequencies in Hz at vtune 0 and 1.2 V for code b, with
    code 0 the highest band. Returns low_ghz, high_ghz and overlap_mhz, where a
    negative overlap is a gap.

    Code b + 1 must lie below code b at both edges. Where it does not, the band plan
    is out of order there, and the overlap reads as the lesser of the two edge steps,
    zero or negative, even where the two ranges meet.
    """
    return {
        "low_ghz": min(min(pair) for pair in bands) / 1e9,
        "high_ghz": max(max(pair) for pair in bands) / 1e9,
        "overlap_mhz": min(band_overlaps(bands)) / 1e6,
    }


def band_overlaps(bands):
    """Overlap of each code with the next, in the units of bands, in the terms of coverage()."""
    if len(bands) < 2:
        raise MeasurementError("coverage needs at least two band codes")
    lows = [min(pair) for pair in bands]
    highs = [max(pair) for pair in bands]
    overlaps = []
    for b in range(len(bands) - 1):
        order = min(lows[b] - lows[b + 1], highs[b] - highs[b + 1])
        overlaps.append(highs[b + 1] - lows[b] if order > 0 else order)
    return overlaps


def worst_case(cases):
    """(name, value) of the case with the largest value."""
    cases = list(cases)
    if not cases:
        raise MeasurementError("no case to rank")
    return max(cases, key=lambda case: case[1])


def tuning_slopes(points):
    """df/dvtune in Hz/V between adjacent points of one curve of (vtune, frequency) pairs."""
    points = sorted(points)
    if len(points) < 2:
        raise MeasurementError("a tuning curve needs at least two points")
    slopes = []
    for (v_low, f_low), (v_high, f_high) in zip(points, points[1:]):
        if not v_high > v_low:
            raise MeasurementError(f"vtune {v_low:.6g} V appears twice in one curve")
        slopes.append((f_high - f_low) / (v_high - v_low))
    return slopes


def tuning(curves):
    """Largest signed slope and least and largest gain in MHz/V over tuning curves.

    The frequency falls as vtune rises, so the gain is -df/dvtune and any
    positive slope is a fold.
    """
    curves = list(curves)
    if not curves:
        raise MeasurementError("no tuning curve")
    slopes = [slope for curve in curves for slope in tuning_slopes(curve)]
    return {
        "wrong_slope_mhz_v": max(slopes) / 1e6,
        "least_gain_mhz_v": -max(slopes) / 1e6,
        "largest_gain_mhz_v": -min(slopes) / 1e6,
    }


def peak(t, v, window):
    """Largest magnitude of v inside the window."""
    _check_window(t, window)
    inside = (t >= window[0]) & (t <= window[1])
    if not inside.any():
        raise MeasurementError("no sample in the window")
    return float(np.max(np.abs(np.asarray(v, dtype=float)[inside])))


def bias_current(current, floor):
    """Current of the first sample, which must be at least floor.

    A sweep run starts from the operating point, and an operating point that
    failed leaves the bias off at the first sample.
    """
    current = np.asarray(current, dtype=float)
    if current.size == 0:
        raise MeasurementError("no current sample")
    first = abs(current[0])
    if first < floor:
        raise MeasurementError(
            f"bias current {first:.4g} A at the first sample is below {floor:.4g} A")
    return first


def spread(values):
    """Mean and one-sigma spread (sample standard deviation) of a set of positive values."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2:
        raise MeasurementError(f"{values.size} values, a spread needs at least two")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("a spread needs finite values above zero")
    return float(values.mean()), float(values.std(ddof=1))


def pushing_shift(pairs):
    """Largest |f(vdd high) - f(vdd low)| in MHz over (f_low_vdd, f_high_vdd) pairs in Hz."""
    pairs = list(pairs)
    if not pairs:
        raise MeasurementError("no band to rank")
    return max(abs(high - low) for low, high in pairs) / 1e6


def _signal(columns, names):
    if len(names) == 2:
        return columns[0] - columns[1]
    return columns[0]


def _parser():
    parser = argparse.ArgumentParser(
        prog="vcomeasure.py",
        description="Measure frequency, I/Q phase, amplitude and t90 from ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)

    def common(command, windowed=True):
        command.add_argument("file")
        if windowed:
            command.add_argument("--window", nargs=2, type=float, required=True,
                                 metavar=("START", "STOP"))
        command.add_argument("--floor", type=float, default=DEFAULT_FLOOR,
                             help="least differential peak amplitude in V")
        command.add_argument("--steady", type=float, default=DEFAULT_STEADY,
                             help="largest relative spread of cycle amplitudes")
        command.add_argument("--name", help="printed figure name")

    command = commands.add_parser("frequency", help="print freq_ghz")
    common(command)
    command.add_argument("--signal", nargs="+", required=True, metavar="NAME")

    command = commands.add_parser("amplitude", help="print the peak-to-peak swing as vpp")
    common(command)
    command.add_argument("--signal", nargs="+", required=True, metavar="NAME")

    command = commands.add_parser("iq", help="print phase_deg and error_deg")
    common(command)
    command.add_argument("--i", nargs="+", required=True, metavar="NAME")
    command.add_argument("--q", nargs="+", required=True, metavar="NAME")

    command = commands.add_parser(
        "bias", help="print the first-sample current, summed over the columns, as bias_ma")
    command.add_argument("file")
    command.add_argument("--signal", nargs="+", required=True, metavar="NAME")
    command.add_argument("--floor", type=float, required=True, help="least current in A")
    command.add_argument("--name", help="printed figure name")

    command = commands.add_parser("t90", help="print t90_ns")
    common(command, windowed=False)
    command.add_argument("--signal", nargs="+", required=True, metavar="NAME")
    command.add_argument("--enable", type=float, required=True, metavar="TIME")
    command.add_argument("--final", nargs=2, type=float, required=True,
                         metavar=("START", "STOP"))
    return parser


def run(arguments):
    for names in (getattr(arguments, key, None) for key in ("signal", "i", "q")):
        if arguments.command != "bias" and names is not None and len(names) > 2:
            raise MeasurementError("a signal is one column or a pair P N")

    if arguments.command == "bias":
        t, columns = read_waveform(arguments.file, arguments.signal)
        current = bias_current(sum(columns), arguments.floor)
        return [(arguments.name or "bias_ma", current * 1e3)]

    limits = {"floor": arguments.floor, "steady": arguments.steady}

    if arguments.command == "iq":
        names = arguments.i + arguments.q
        t, columns = read_waveform(arguments.file, names, until=arguments.window[1])
        i = _signal(columns[:len(arguments.i)], arguments.i)
        q = _signal(columns[len(arguments.i):], arguments.q)
        phase = iq_phase(t, i, q, arguments.window, **limits)
        return [("phase_deg", phase), (arguments.name or "error_deg", quadrature_error(phase))]

    if arguments.command == "t90":
        t, columns = read_waveform(arguments.file, arguments.signal, until=arguments.final[1])
        v = _signal(columns, arguments.signal)
        seconds = t90(t, v, arguments.enable, arguments.final, **limits)
        return [(arguments.name or "t90_ns", seconds * 1e9)]

    t, columns = read_waveform(arguments.file, arguments.signal, until=arguments.window[1])
    v = _signal(columns, arguments.signal)
    if arguments.command == "frequency":
        return [(arguments.name or "freq_ghz", frequency(t, v, arguments.window, **limits) / 1e9)]
    return [(arguments.name or "vpp", 2 * amplitude(t, v, arguments.window, **limits))]


def report(label, measurement):
    """Print the figures that measurement() returns, or its failure; return the exit status."""
    try:
        figures = measurement()
    except MeasurementError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    arguments = _parser().parse_args(argv)
    return report(f"vcomeasure.py {arguments.command}", lambda: run(arguments))


if __name__ == "__main__":
    sys.exit(main())
