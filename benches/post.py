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
CORE_I = ["l.xdut.xinductor_i.lp#branch", "l.xdut.xinductor_i.ln#branch"]
CORE_Q = ["l.xdut.xinductor_q.lp#branch", "l.xdut.xinductor_q.ln#branch"]

# the tank floor rejects a dead core; the buffer outputs swing less, so theirs is lower
TANK_FLOOR = 0.2
OUTPUT_FLOOR = 0.1

# run length of a sweep run, t_sweep in coverage.sp, pushing.sp, tuning.sp and iq.sp; headroom.sp
# and crossings.sp keep the 10 ns of fixture.spice
SWEEP_STOP = 6e-9
IQ_STOP = 11e-9
FIXTURE_STOP = 10e-9

# each core tail must be on at the first sample of a sweep run
TAIL_FLOOR = 2e-3


def load(name, stop, sweep=False):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    names = TANK_I + TANK_Q + OUT_I + OUT_Q + SUPPLY + CORE_I + CORE_Q
    t, columns = measure.read_waveform(path, names, until=stop)
    signals = dict(zip(names, columns))
    tails = {
        "tail_i": signals[CORE_I[0]] + signals[CORE_I[1]],
        "tail_q": signals[CORE_Q[0]] + signals[CORE_Q[1]],
    }
    if sweep:
        for label, current in tails.items():
            try:
                measure.bias_current(current, TAIL_FLOOR)
            except measure.MeasurementError as error:
                raise measure.MeasurementError(f"{name}: {label}: {error}") from None
    return t, {
        "tank_i": signals[TANK_I[0]] - signals[TANK_I[1]],
        "tank_q": signals[TANK_Q[0]] - signals[TANK_Q[1]],
        "out_i": signals[OUT_I[0]] - signals[OUT_I[1]],
        "out_q": signals[OUT_Q[0]] - signals[OUT_Q[1]],
        "supply": -signals[SUPPLY[0]],
        **tails,
    }


def label(text):
    """A figure name with p for the decimal point, which signoff does not take in a name."""
    return text.replace(".", "p")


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


def sweep(names, stop=SWEEP_STOP):
    """Tank frequency of each run, and the least tank amplitude over all of them."""
    frequencies = []
    amplitudes = []
    window = last(stop)
    for name in names:
        t, signals = load(name, stop, sweep=True)
        frequencies.append(tank_frequency(t, signals, window))
        amplitudes.append(tank_amplitude(t, signals, window))
    return frequencies, min(amplitudes)


def coverage():
    names = [f"coverage{code}v{control}.txt" for code in range(8) for control in ("0", "1.2")]
    frequencies, least = sweep(names)
    bands = [frequencies[k:k + 2] for k in range(0, len(frequencies), 2)]
    summary = measure.coverage(bands)
    edges = []
    for code, pair in enumerate(bands):
        edges += [(f"band{code}_low_ghz", min(pair) / 1e9), (f"band{code}_high_ghz", max(pair) / 1e9)]
    return [(name, summary[name]) for name in ("low_ghz", "high_ghz", "overlap_mhz")] + [
        ("least_tank_v", least)] + edges


def pushing():
    names = [f"pushing{code}v{level}.txt" for code in (0, 4, 7) for level in ("1.08", "1.32")]
    frequencies, least = sweep(names)
    pairs = [frequencies[k:k + 2] for k in range(0, len(frequencies), 2)]
    return [("shift_mhz", measure.pushing_shift(pairs)), ("least_tank_v", least)]


TUNING_POINTS = ("0", "0.1", "0.2", "0.3", "0.4", "0.6", "0.8", "1.0", "1.2")


def tuning():
    curves = []
    least = []
    for code in (0, 7):
        names = [f"tuning{code}v{control}.txt" for control in TUNING_POINTS]
        frequencies, amplitude = sweep(names)
        curves.append([(float(control), frequency)
                       for control, frequency in zip(TUNING_POINTS, frequencies)])
        least.append(amplitude)
    summary = measure.tuning(curves)
    figures = [(name, summary[name])
               for name in ("wrong_slope_mhz_v", "least_gain_mhz_v", "largest_gain_mhz_v")]
    for code, curve in zip((0, 7), curves):
        figures.append((f"band{code}_wrong_slope_mhz_v", max(measure.tuning_slopes(curve)) / 1e6))
    return figures + [("least_tank_v", min(least))]


# a start-up run: en steps at 2 ns, and the run stops at 32 ns (startup.sp, crossings.sp)
START_ENABLE = 2e-9
START_STOP = 32e-9


def start_time_ns(name):
    """Enable to 90% of the final buffer swing, the later of I and Q."""
    return start_up(name, START_ENABLE, START_STOP)[0]


def start_up(name, enable, stop):
    """Start-up time in ns and final buffer swing in Vpp, the later and smaller of I and Q."""
    t, signals = load(name, stop)
    final = last(stop, 4e-9)
    times = [measure.t90(t, signals[output], enable, final, floor=OUTPUT_FLOOR)
             for output in ("out_i", "out_q")]
    swings = [2 * measure.amplitude(t, signals[output], final, floor=OUTPUT_FLOOR)
              for output in ("out_i", "out_q")]
    return max(times) * 1e9, min(swings)


def startup():
    cases = []
    for code in (0, 7):
        for control in ("0", "1.2"):
            cases.append((f"t90_band{code}_v{label(control)}_ns",
                          start_time_ns(f"startup{code}v{control}.txt")))
    _, worst = measure.worst_case(cases)
    return [("t90_ns", worst)] + cases


# trim code 0 in the two slowest cases of the startup bench; en steps at 0.2 ns, and the run
# stops 26 ns later, so that a start at the 20 ns limit still leaves a steady final window
TRIM0_ENABLE = 0.2e-9
TRIM0_STOP = 26e-9


def startup_trim0():
    times = []
    swings = []
    for code, control in ((7, "1.2"), (0, "0")):
        case = f"band{code}_v{label(control)}"
        time, swing = start_up(f"startup_trim0_{code}v{control}.txt", TRIM0_ENABLE, TRIM0_STOP)
        times.append((f"t90_{case}_ns", time))
        swings.append((f"swing_{case}_v", swing))
    _, worst = measure.worst_case(times)
    least = min(value for _, value in swings)
    return [("t90_ns", worst), ("swing_v", least)] + times + swings


def iq():
    window = last(IQ_STOP)
    cases = []
    phase = None
    for code in (0, 4, 7):
        t, signals = load(f"iq{code}.txt", IQ_STOP, sweep=True)
        error = measure.iq_error(t, signals["out_i"], signals["out_q"], window,
                                 floor=OUTPUT_FLOOR)
        cases.append((f"error_band{code}_deg", error))
        if code == 4 and error < 180:
            phase = output_phase(t, signals, window)
    _, worst = measure.worst_case(cases)
    figures = [("error_deg", worst)] + cases
    if phase is not None:
        figures.append(("phase_deg", phase))
    return figures


# the settling run starts from enable at 0.2 ns and stops at 100 ns (settling.sp)
SETTLING_STOP = 100e-9
SETTLING_EARLY = (30e-9, 33e-9)
# the window that the qvco bench reads, 20 to 25 ns after the start
FUNCTION_WINDOW = (20e-9, 25e-9)


def settling():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "settling.txt")
    t, (p, n) = measure.read_waveform(path, TANK_I, until=SETTLING_STOP)
    tank = p - n
    late = last(SETTLING_STOP)
    return [
        ("error_pct", measure.settling_error(t, tank, SETTLING_EARLY, late, floor=TANK_FLOOR)),
        ("freq_30ns_ghz", measure.frequency(t, tank, SETTLING_EARLY, floor=TANK_FLOOR) / 1e9),
        ("freq_100ns_ghz", measure.frequency(t, tank, late, floor=TANK_FLOOR) / 1e9),
        ("function_window_error_pct",
         measure.settling_error(t, tank, FUNCTION_WINDOW, late, floor=TANK_FLOOR)),
    ]


# nets inside the drawn qvco carry the flattened names of its extraction
CORE = "xdut.xqvco.xosc_i"

# device, then the node pairs across it; a single node is taken against vss
STRESS = [
    ("tank_v", [("v(xdut.i_tp)",), ("v(xdut.i_tn)",)]),
    ("varactor_gate_well_v", [(f"v({CORE}_xvaractor_gp)",), (f"v({CORE}_xvaractor_gn)",)]),
    ("bank_drain_gate_v", [(f"v({CORE}_xbank_a0)", "v(band0)"), (f"v({CORE}_xbank_b0)", "v(band0)"),
                           (f"v({CORE}_xbank_a3)", "v(band2)"), (f"v({CORE}_xbank_b3)", "v(band2)")]),
    ("bank_drain_source_v", [(f"v({CORE}_xbank_a0)", f"v({CORE}_xbank_b0)"),
                             (f"v({CORE}_xbank_a3)", f"v({CORE}_xbank_b3)")]),
    ("msw_drain_source_v", [("v(xdut.i_tp)", f"v({CORE}_xcore_sp)"),
                            ("v(xdut.i_tn)", f"v({CORE}_xcore_sn)")]),
    ("msw_drain_gate_v", [("v(xdut.i_tp)", "v(xdut.i_tn)")]),
    ("mxc_drain_source_v", [("v(xdut.i_tp)", f"v({CORE}_xcore_tail)"),
                            ("v(xdut.i_tn)", f"v({CORE}_xcore_tail)")]),
    ("buffer_gate_source_v", [("v(xdut.i_tp)", "v(xdut.xbuffer_i.tail)"),
                              ("v(xdut.i_tn)", "v(xdut.xbuffer_i.tail)")]),
]


def stress(name, window):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    nodes = sorted({node for _, pairs in STRESS for pair in pairs for node in pair})
    t, columns = measure.read_waveform(path, nodes, until=window[1])
    signals = dict(zip(nodes, columns))
    peaks = {}
    for device, pairs in STRESS:
        across = [signals[pair[0]] - (signals[pair[1]] if len(pair) == 2 else 0)
                  for pair in pairs]
        peaks[device] = max(measure.peak(t, v, window) for v in across)
    return peaks


def crossings():
    figures = []
    peaks = {}
    errors = []
    for case in ("0v0", "0v1.2", "7v0", "7v1.2"):
        name = f"crossings{case}.txt"
        window = last(FIXTURE_STOP)
        t, signals = load(name, FIXTURE_STOP, sweep=True)
        band = label(case.replace("v", "_v"))
        figures.append((f"freq_band{band}_ghz", tank_frequency(t, signals, window) / 1e9))
        swing = min(2 * measure.amplitude(t, signals[output], window, floor=OUTPUT_FLOOR)
                    for output in ("out_i", "out_q"))
        figures.append((f"out_vpp_band{band}", swing))
        errors.append((case, measure.iq_error(t, signals["out_i"], signals["out_q"], window,
                                              floor=OUTPUT_FLOOR)))
        if case == "0v0":
            figures.append(("tail_ma", measure.bias_current(signals["tail_i"], TAIL_FLOOR) * 1e3))
        for device, value in stress(name, window).items():
            peaks[device] = max(value, peaks.get(device, 0.0))

    figures.append(("t90_band7_v1p2_ns", start_time_ns("crossings_startup.txt")))
    for device, value in stress("crossings_startup.txt", (0.0, START_STOP)).items():
        peaks[device] = max(value, peaks[device])

    figures.append(("iq_error_deg", measure.worst_case(errors)[1]))
    return figures + [(f"peak_{device}", value) for device, value in peaks.items()]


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


# nodes of core I whose lowest voltage sets the headroom, grouped by figure; the tail's
# own is measured in headroom.sp beside its saturation voltage
HEADROOM = [
    ("tank", ["v(xdut.i_tp)", "v(xdut.i_tn)"]),
    ("source", [f"v({CORE}_xcore_sp)", f"v({CORE}_xcore_sn)"]),
]


def headroom():
    window = last(FIXTURE_STOP)
    nodes = [node for _, group in HEADROOM for node in group]
    figures = []
    for trim in (4, 7):
        for code in (0, 4, 7):
            case = f"trim{trim}_band{code}"
            name = f"headroom_{case}.txt"
            t, signals = load(name, FIXTURE_STOP, sweep=True)
            figures.append((f"swing_{case}_v", tank_amplitude(t, signals, window)))
            path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
            t, columns = measure.read_waveform(path, nodes, until=window[1])
            inside = (t >= window[0]) & (t <= window[1])
            lowest = {node: float(column[inside].min()) for node, column in zip(nodes, columns)}
            for group, members in HEADROOM:
                figures.append((f"{group}_low_{case}_v", min(lowest[node] for node in members)))
    return figures


def tail_table(name):
    """Columns of a table of tail currents in A that bias_spread.tcl writes, one row a run."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from None
    header = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if header[:1] != ["seed"] or not rows or any(len(row) != len(header) for row in rows):
        raise measure.MeasurementError(f"{path}: not a table of seeds and tail currents")
    try:
        columns = {name: [float(row[k]) for row in rows] for k, name in enumerate(header)}
    except ValueError:
        raise measure.MeasurementError(f"{path}: non-numeric value") from None
    for name, values in columns.items():
        if name != "seed" and min(values) < TAIL_FLOOR:
            raise measure.MeasurementError(
                f"{path}: {name} below {TAIL_FLOOR * 1e3:g} mA, an operating point failed")
    return path, columns


def tail_column(path, columns, core, trim):
    name = f"tail_{core}_trim{trim}"
    if name not in columns:
        raise measure.MeasurementError(f"{path}: no column {name}")
    return columns[name]


def bias_spread():
    """Mean core tail and its one-sigma spread over the seeds of bias_spread.tcl, and the
    nominal tail of codes 0, 4 and 7."""
    path, columns = tail_table("tails.txt")
    figures = {}
    for trim in (4, 0):
        means = []
        spreads = []
        for core in ("i", "q"):
            mean, sigma = measure.spread(tail_column(path, columns, core, trim))
            means.append(mean)
            spreads.append(100 * sigma / mean)
        figures[trim] = (sum(means) / 2, max(spreads))

    ratio = figures[0][0] / figures[4][0]
    nominal_path, nominal = tail_table("nominal.txt")
    return [
        ("tail_ma", figures[4][0] * 1e3),
        ("spread_pct", figures[4][1]),
        ("trim0_tail_ma", figures[0][0] * 1e3),
        ("trim0_spread_pct", figures[0][1]),
        ("trim0_ratio_pct", 100 * ratio),
        ("trim0_sigmas", 100 * (1 - ratio) / figures[4][1]),
        ("seeds", len(columns["seed"])),
    ] + [(f"nominal_trim{trim}_ma", 1e3 * tail_column(nominal_path, nominal, "i", trim)[0])
         for trim in (0, 4, 7)]


BENCHES = {
    "qvco": qvco,
    "coverage": coverage,
    "pushing": pushing,
    "startup": startup,
    "startup_trim0": startup_trim0,
    "iq": iq,
    "tuning": tuning,
    "crossings": crossings,
    "detune": detune,
    "headroom": headroom,
    "settling": settling,
    "bias_spread": bias_spread,
}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return measure.report(f"post.py {sys.argv[1]}", BENCHES[sys.argv[1]])


if __name__ == "__main__":
    sys.exit(main())
