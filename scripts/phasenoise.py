#!/usr/bin/env python3

import argparse
import math
import sys

import numpy as np

import vcomeasure as measure

TANK_I = ["v(xdut.i_tp)", "v(xdut.i_tn)"]
CORE_I = ["l.xdut.xinductor_i.lp#branch", "l.xdut.xinductor_i.ln#branch"]
CORE_Q = ["l.xdut.xinductor_q.lp#branch", "l.xdut.xinductor_q.ln#branch"]
SPECTRUM = "onoise_spectrum"


def density_at(path, offset):
    """Noise density of an ngspice noise spectrum at offset, interpolated on log-log axes."""
    frequency, (density,) = measure.read_waveform(path, [SPECTRUM])
    if not frequency[0] <= offset <= frequency[-1]:
        raise measure.MeasurementError(
            f"{path}: {offset:.6g} Hz lies outside the spectrum "
            f"({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise measure.MeasurementError(f"{path}: a frequency or density is not positive")
    return float(np.exp(np.interp(math.log(offset), np.log(frequency), np.log(density))))


def sweep_point(path, gates, window, floor=measure.DEFAULT_FLOOR):
    """Frequency of a kicked run, with the mean gate voltage and mean core tail of its first sample.

    The first sample of a sweep run is its operating point.
    """
    names = TANK_I + CORE_I + CORE_Q + list(gates)
    t, columns = measure.read_waveform(path, names, until=window[1])
    frequency = measure.frequency(t, columns[0] - columns[1], window, floor=floor)
    tails = [abs(columns[2][0] + columns[3][0]), abs(columns[4][0] + columns[5][0])]
    gate = float(np.mean([column[0] for column in columns[6:]]))
    return {"freq_hz": frequency, "gate_v": gate, "tail_a": float(np.mean(tails))}


def gain(first, second, key):
    """Change of frequency over the change of key between two sweep points."""
    change = second[key] - first[key]
    if abs(change) < 1e-12:
        raise measure.MeasurementError(f"the two runs share their {key}, so no gain can be read")
    return (second["freq_hz"] - first["freq_hz"]) / change


def fm_noise(gain_hz, density, offset):
    """L(offset) in dBc/Hz of a frequency modulation gain_hz * density, narrowband."""
    spectrum = (gain_hz * density) ** 2 / (2 * offset ** 2)
    if not spectrum > 0:
        raise measure.MeasurementError("no frequency noise to express in dBc/Hz")
    return 10 * math.log10(spectrum)


def correlated_fm(gate_gain, tail_gain, gate, tail, combined, weight):
    """Frequency noise density in Hz/rtHz of both terms with their correlation counted.

    combined is the density of gate + weight * tail, which with the two alone gives the real
    part of their cross spectrum. Returns the density and the coherence of gate and tail.
    """
    cross = (combined ** 2 - gate ** 2 - (weight * tail) ** 2) / (2 * weight)
    coherence = cross / (gate * tail)
    if abs(coherence) > 1.02:
        raise measure.MeasurementError(
            f"gate and tail noise give a coherence of {coherence:.3g}, outside -1 to 1")
    power = (gate_gain * gate) ** 2 + (tail_gain * tail) ** 2 + 2 * gate_gain * tail_gain * cross
    return math.sqrt(max(power, 0.0)), coherence


def power_sum(levels):
    """Sum of uncorrelated terms given in dB."""
    levels = list(levels)
    if not levels:
        raise measure.MeasurementError("no term to sum")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def estimate(arguments):
    window = tuple(arguments.window)
    low, high = (sweep_point(path, arguments.gates, window) for path in arguments.tuning)
    trim_low, trim_high = (sweep_point(path, arguments.gates, window) for path in arguments.trim)

    gate_gain = gain(low, high, "gate_v")
    tail_gain = gain(trim_low, trim_high, "tail_a")
    gate_noise = density_at(arguments.gate_noise, arguments.offset)
    tail_noise = density_at(arguments.tail_noise, arguments.offset)

    gate_term = fm_noise(gate_gain, gate_noise, arguments.offset)
    tail_term = fm_noise(tail_gain, tail_noise, arguments.offset)
    figures = [
        ("pn_total_dbc_hz", power_sum([arguments.leeson, gate_term, tail_term])),
        ("pn_gate_dbc_hz", gate_term),
        ("pn_tail_dbc_hz", tail_term),
        ("gate_noise_nv_rthz", gate_noise * 1e9),
        ("tail_noise_pa_rthz", tail_noise * 1e12),
        ("gate_gain_mhz_v", gate_gain / 1e6),
        ("tail_gain_mhz_ma", tail_gain / 1e9),
        ("sweep_freq_ghz", trim_low["freq_hz"] / 1e9),
        ("sweep_gate_v", trim_low["gate_v"]),
        ("sweep_tail_ma", trim_low["tail_a"] * 1e3),
    ]
    if arguments.combined_noise:
        path, weight = arguments.combined_noise
        combined = density_at(path, arguments.offset)
        density, coherence = correlated_fm(gate_gain, tail_gain, gate_noise, tail_noise,
                                           combined, float(weight))
        figures.append(("gate_tail_coherence", coherence))
        figures.append(("pn_correlated_dbc_hz",
                        power_sum([arguments.leeson, fm_noise(1.0, density, arguments.offset)])))
    if arguments.vtune_step:
        figures.append(("vtune_gain_mhz_v", (high["freq_hz"] - low["freq_hz"]) / arguments.vtune_step / 1e6))
    return figures


def _parser():
    parser = argparse.ArgumentParser(
        prog="phasenoise.py",
        description="Add the frequency noise of the varactor gates and the tails to a Leeson estimate.")
    parser.add_argument("--leeson", type=float, required=True, metavar="DBC_HZ")
    parser.add_argument("--gate-noise", required=True, metavar="FILE",
                        help="noise spectrum of the mean varactor gate, V/rtHz")
    parser.add_argument("--tail-noise", required=True, metavar="FILE",
                        help="noise spectrum of the mean core tail, A/rtHz as V at 1 V/A")
    parser.add_argument("--tuning", nargs=2, required=True, metavar=("LOW", "HIGH"),
                        help="sweep runs at two vtune levels")
    parser.add_argument("--combined-noise", nargs=2, metavar=("FILE", "WEIGHT"),
                        help="noise spectrum of the gate mean plus WEIGHT (V/A) times the tail mean")
    parser.add_argument("--trim", nargs=2, required=True, metavar=("LOW", "HIGH"),
                        help="sweep runs at two trim codes")
    parser.add_argument("--gates", nargs=4, required=True, metavar="NAME")
    parser.add_argument("--vtune-step", type=float, help="vtune between the tuning runs, V")
    parser.add_argument("--offset", type=float, default=1e6, help="offset frequency, Hz")
    parser.add_argument("--window", nargs=2, type=float, default=[7e-9, 10e-9],
                        metavar=("START", "STOP"))
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    return measure.report("phasenoise.py", lambda: estimate(arguments))


if __name__ == "__main__":
    sys.exit(main())
