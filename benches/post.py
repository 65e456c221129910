#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import vcomeasure as measure

TANK_I = ["v(xdut.i_tp)", "v(xdut.i_tn)"]
TANK_Q = ["v(xdut.q_tp)", "v(xdut.q_tn)"]
OUT_I = ["v(i_p)", "v(i_n)"]
OUT_Q = ["v(q_p)", "v(q_n)"]
SUPPLY = ["i(vsupply)"]

# the tank floor rejects a dead core; the buffer outputs swing less, so theirs is lower
TANK_FLOOR = 0.2
OUTPUT_FLOOR = 0.1


def load(name, stop):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    names = TANK_I + TANK_Q + OUT_I + OUT_Q + SUPPLY
    t, columns = measure.read_waveform(path, names, until=stop)
    signals = dict(zip(names, columns))
    return t, {
        "tank_i": signals[TANK_I[0]] - signals[TANK_I[1]],
        "tank_q": signals[TANK_Q[0]] - signals[TANK_Q[1]],
        "out_i": signals[OUT_I[0]] - signals[OUT_I[1]],
        "out_q": signals[OUT_Q[0]] - signals[OUT_Q[1]],
        "supply": -signals[SUPPLY[0]],
    }


def stop_time(supply=None):
    """Run length of the sweeps, the rule of t_stop in fixture.spice."""
    if supply is None:
        supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    return 28e-9 if supply < 1.15 else 20e-9


def last(stop, length=3e-9):
    return (stop - length, stop)


def tank_frequency(t, signals, window):
    return measure.frequency(t, signals["tank_i"], window, floor=TANK_FLOOR)


def tank_amplitude(t, signals, window):
    return min(measure.amplitude(t, signals[name], window, floor=TANK_FLOOR)
               for name in ("tank_i", "tank_q"))


def output_phase(t, signals, window):
    return measure.iq_phase(t, signals["out_i"], signals["out_q"], window, floor=OUTPUT_FLOOR)


def qvco():
    stop = 25e-9
    window = last(stop, 5e-9)
    t, signals = load("qvco.txt", stop)
    swing = min(2 * measure.amplitude(t, signals[name], window, floor=OUTPUT_FLOOR)
                for name in ("out_i", "out_q"))
    inside = (t >= window[0]) & (t <= window[1])
    current = measure.np.trapezoid(signals["supply"][inside], t[inside]) / (window[1] - window[0])
    return [
        ("freq_ghz", tank_frequency(t, signals, window) / 1e9),
        ("out_vpp", swing),
        ("idd_ma", current * 1e3),
        ("phase_deg", output_phase(t, signals, window)),
        ("tank_v", tank_amplitude(t, signals, window)),
    ]


def sweep(names, stops):
    """Tank frequency of each run, and the least tank amplitude over all of them."""
    frequencies = []
    amplitudes = []
    for name, stop in zip(names, stops):
        window = last(stop)
        t, signals = load(name, stop)
        frequencies.append(tank_frequency(t, signals, window))
        amplitudes.append(tank_amplitude(t, signals, window))
    return frequencies, min(amplitudes)


def coverage():
    names = [f"coverage{code}v{control}.txt" for code in range(8) for control in ("0", "1.2")]
    frequencies, least = sweep(names, [stop_time()] * len(names))
    bands = [frequencies[k:k + 2] for k in range(0, len(frequencies), 2)]
    summary = measure.coverage(bands)
    return [(name, summary[name]) for name in ("low_ghz", "high_ghz", "overlap_mhz")] + [
        ("least_tank_v", least)]


def pushing():
    levels = ("1.08", "1.32")
    names = [f"pushing{code}v{level}.txt" for code in (0, 4, 7) for level in levels]
    frequencies, least = sweep(names, [stop_time(float(level)) for level in levels] * 3)
    pairs = [frequencies[k:k + 2] for k in range(0, len(frequencies), 2)]
    return [("shift_mhz", measure.pushing_shift(pairs)), ("least_tank_v", least)]


def startup():
    stop = 32e-9
    enable = 2e-9
    t, signals = load("startup.txt", stop)
    times = [measure.t90(t, signals[name], enable, last(stop, 4e-9), floor=OUTPUT_FLOOR)
             for name in ("out_i", "out_q")]
    return [("t90_ns", max(times) * 1e9)]


def iq():
    stop = stop_time()
    window = last(stop)
    figures = []
    for kick in ("0", "2m"):
        for code in (0, 4, 7):
            t, signals = load(f"iq{code}k{kick}.txt", stop)
            error = measure.iq_error(t, signals["out_i"], signals["out_q"], window,
                                     floor=OUTPUT_FLOOR)
            label = "wrong_start" if kick != "0" else "error"
            figures.append((f"{label}_band{code}_deg", error))
            if kick == "0" and code == 4 and error < 180:
                figures.append(("phase_deg", output_phase(t, signals, window)))
    worst = measure.worst_error(value for name, value in figures if name != "phase_deg")
    return [("error_deg", worst)] + figures


def detune():
    stop = 25e-9
    window = last(stop, 5e-9)
    added = 2e-15
    phases = []
    for tank in ("i", "q"):
        t, signals = load(f"detune_{tank}.txt", stop)
        phases.append(output_phase(t, signals, window))
        frequency = tank_frequency(t, signals, window)

    # the tank capacitance that resonates 1 nH at the measured frequency
    tank = 1 / ((2 * measure.math.pi * frequency) ** 2 * 1e-9)
    per_added = abs(phases[1] - phases[0]) / 2
    return [
        ("deg_per_0p1pct", per_added * 2 * 1e-3 * tank / added),
        ("phase_i_detuned_deg", phases[0]),
        ("phase_q_detuned_deg", phases[1]),
    ]


BENCHES = {
    "qvco": qvco,
    "coverage": coverage,
    "pushing": pushing,
    "startup": startup,
    "iq": iq,
    "detune": detune,
}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return measure.report(f"post.py {sys.argv[1]}", BENCHES[sys.argv[1]])


if __name__ == "__main__":
    sys.exit(main())
