import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "vcomeasure.py"
sys.path.insert(0, str(ROOT / "scripts"))

import vcomeasure as vm  # noqa: E402
from wrdata import write as write_wrdata  # noqa: E402

NOISE_SEED = 20261223
STEP = 1e-12


def sine(t, frequency, amplitude, degrees=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * t - math.radians(degrees))


def time_axis(stop, offset=0.37e-12):
    # offset keeps crossings between samples, so interpolation is exercised
    return np.arange(0.0, stop + 2 * STEP, STEP) + offset


# frequency

def test_frequency_of_known_sine(tmp_path):
    t = time_axis(10e-9)
    path = write_wrdata(tmp_path / "tank.dat", t, {
        "v(t_p)": 1.2 + sine(t, 5.873e9, 0.25, 33.0),
        "v(t_n)": 1.2 - sine(t, 5.873e9, 0.25, 33.0),
    })
    time, (p, n) = vm.read_waveform(path, ["v(t_p)", "v(t_n)"], until=9e-9)
    assert vm.frequency(time, p - n, (4e-9, 9e-9)) == pytest.approx(5.873e9, rel=2e-6)


def test_first_rising_crossing_is_interpolated_on_the_rising_edge():
    t = time_axis(1e-9)
    delay = 23.4e-12
    crossings = vm.rising_crossings(t, np.sin(2 * math.pi * 6e9 * (t - delay)))
    assert crossings[0] == pytest.approx(delay, abs=0.01e-12)
    assert crossings[1] - crossings[0] == pytest.approx(1 / 6e9, rel=1e-6)


def test_frequency_refuses_a_signal_below_the_floor():
    t = time_axis(5e-9)
    with pytest.raises(vm.MeasurementError, match="below the floor"):
        vm.frequency(t, sine(t, 6e9, 0.15), (1e-9, 5e-9))
    assert vm.frequency(t, sine(t, 6e9, 0.15), (1e-9, 5e-9), floor=0.1) == \
        pytest.approx(6e9, rel=2e-6)


def test_frequency_refuses_a_growing_envelope():
    t = time_axis(5e-9)
    growing = (0.3 + 0.1 * t / 5e-9) * np.sin(2 * math.pi * 6e9 * t)
    with pytest.raises(vm.MeasurementError, match="not steady"):
        vm.frequency(t, growing, (1e-9, 5e-9))


def filtered_noise(t):
    rng = np.random.default_rng(NOISE_SEED)
    white = rng.standard_normal(t.size)
    # two-pole resonator at 6 GHz with Q of 10, as a dead tank rings on noise
    radius = math.exp(-math.pi * 6e9 / 10 * STEP)
    a1 = 2 * radius * math.cos(2 * math.pi * 6e9 * STEP)
    a2 = -radius * radius
    ringing = np.zeros(t.size)
    for k in range(2, t.size):
        ringing[k] = white[k] + a1 * ringing[k - 1] + a2 * ringing[k - 2]
    return 1e-3 * ringing / ringing[t.size // 2:].std()


def test_noise_in_a_dead_tank_never_reads_as_a_frequency(tmp_path):
    t = time_axis(20e-9)
    noise = filtered_noise(t)
    path = write_wrdata(tmp_path / "dead.dat", t, {"v(t_p)": 1.2 + noise / 2,
                                                   "v(t_n)": 1.2 - noise / 2})
    time, (p, n) = vm.read_waveform(path, ["v(t_p)", "v(t_n)"], until=20e-9)
    with pytest.raises(vm.MeasurementError, match="below the floor"):
        vm.frequency(time, p - n, (10e-9, 20e-9))
    with pytest.raises(vm.MeasurementError, match="not steady"):
        vm.frequency(time, p - n, (10e-9, 20e-9), floor=0.0)


def test_amplitude_is_half_peak_to_peak():
    t = time_axis(3e-9)
    assert vm.amplitude(t, 0.02 + sine(t, 6.2e9, 0.27), (1e-9, 3e-9)) == \
        pytest.approx(0.27, rel=1e-3)


# I/Q phase

def quadrature_pair(lag_degrees, q_offset=0.0):
    t = time_axis(6e-9)
    i = sine(t, 6.1e9, 0.6)
    q = sine(t, 6.1e9, 0.6, lag_degrees) + q_offset
    return t, i, q


def test_q_lagging_by_90_reads_plus_90():
    t, i, q = quadrature_pair(90.0)
    phase = vm.iq_phase(t, i, q, (2e-9, 6e-9))
    assert phase == pytest.approx(90.0, abs=0.01)
    assert vm.quadrature_error(phase) == pytest.approx(0.0, abs=0.01)


def test_swapped_i_and_q_read_minus_90():
    t, i, q = quadrature_pair(90.0)
    phase = vm.iq_phase(t, q, i, (2e-9, 6e-9))
    assert phase == pytest.approx(-90.0, abs=0.01)
    assert vm.quadrature_error(phase) == pytest.approx(180.0, abs=0.01)


@pytest.mark.parametrize("lag, expected", [(37.5, 37.5), (-120.0, -120.0), (200.0, -160.0)])
def test_phase_is_wrapped(lag, expected):
    t, i, q = quadrature_pair(lag)
    assert vm.iq_phase(t, i, q, (2e-9, 6e-9)) == pytest.approx(expected, abs=0.01)


def test_phase_uses_rising_edges():
    # an offset of half the amplitude on Q moves its rising edges 30 degrees
    # earlier and its falling edges 30 degrees later
    t, i, q = quadrature_pair(90.0, q_offset=0.3)
    assert vm.iq_phase(t, i, q, (2e-9, 6e-9)) == pytest.approx(60.0, abs=0.05)


def test_phase_refuses_a_dead_q():
    t, i, _ = quadrature_pair(90.0)
    with pytest.raises(vm.MeasurementError, match="Q: amplitude"):
        vm.iq_phase(t, i, sine(t, 6.1e9, 0.05, 90.0), (2e-9, 6e-9))


def test_phase_refuses_unlocked_cores():
    t, i, _ = quadrature_pair(90.0)
    with pytest.raises(vm.MeasurementError, match="not locked"):
        vm.iq_phase(t, i, sine(t, 6.2e9, 0.6, 90.0), (2e-9, 6e-9))


# envelope timing

def test_t90_of_exponential_start_up():
    t = time_axis(30e-9)
    enable, tau = 2e-9, 3e-9
    growth = np.where(t > enable, 1 - np.exp(-(t - enable) / tau), 0.0)
    v = 0.5 * growth * np.sin(2 * math.pi * 5.9e9 * t)
    assert vm.t90(t, v, enable, (26e-9, 30e-9)) == \
        pytest.approx(tau * math.log(10), abs=0.02e-9)


# waveform files

def test_fixed_case_reads():
    t, (p, n) = vm.read_waveform(CASES / "sine_6ghz.dat", ["v(i_p)", "V(I_N)"], until=1e-9)
    assert t.size == 101
    assert t[-1] == pytest.approx(1e-9)
    assert p[0] == pytest.approx(1.05 + 0.3 * math.sin(0.3), abs=1e-8)
    assert vm.frequency(t, p - n, (0.0, 1e-9)) == pytest.approx(6e9, rel=1e-3)


@pytest.mark.parametrize("case, reason", [
    ("truncated_midline.dat", "truncated mid-line"),
    ("truncated_at_line.dat", "before the window end"),
    ("garbled.dat", "non-numeric"),
    ("short_row.dat", "2 values, 3 expected"),
    ("time_repeats.dat", "time does not increase"),
    ("absent.dat", "cannot read"),
])
def test_damaged_files_fail(case, reason):
    with pytest.raises(vm.MeasurementError, match=reason):
        vm.read_waveform(CASES / case, ["v(i_p)", "v(i_n)"], until=1e-9)


def test_missing_column_fails():
    with pytest.raises(vm.MeasurementError, match="no column v\\(q_p\\)"):
        vm.read_waveform(CASES / "sine_6ghz.dat", ["v(i_p)", "v(q_p)"])


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True, check=False)


def test_cli_prints_frequency():
    result = run_cli("frequency", str(CASES / "sine_6ghz.dat"), "--signal", "v(i_p)", "v(i_n)",
                     "--window", "0", "1e-9")
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "freq_ghz"
    assert float(value) == pytest.approx(6.0, rel=1e-3)


def test_cli_fails_on_a_garbled_file_with_one_line():
    result = run_cli("frequency", str(CASES / "garbled.dat"), "--signal", "v(i_p)", "v(i_n)",
                     "--window", "0", "1e-9")
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "non-numeric" in result.stderr


# summaries

GHZ = 1e9


def test_coverage_least_overlap_both_orders():
    # overlaps of 100 and 30 MHz, then 30 and 100 MHz
    first = [(6.4, 6.1), (6.2, 5.9), (5.93, 5.6)]
    second = [(6.4, 6.1), (6.13, 5.83), (5.93, 5.6)]
    for bands in (first, second):
        result = vm.coverage([(a * GHZ, b * GHZ) for a, b in bands])
        assert result["overlap_mhz"] == pytest.approx(30.0)


def test_coverage_reports_a_gap_as_negative():
    result = vm.coverage([(6.4 * GHZ, 6.1 * GHZ), (6.02 * GHZ, 5.7 * GHZ)])
    assert result["overlap_mhz"] == pytest.approx(-80.0)


@pytest.mark.parametrize("units", [(0, 1, 2, 3, 2, 3, 4, 5), (0, 1, 2, 1, 2, 3, 4, 5)])
def test_coverage_band_out_of_order_is_negative(units):
    # bank units per code with a 4x bit of two units, and with a 2x bit of one: each
    # code's range meets the next, but one code lies a 150 MHz step above the one before
    bands = [((6.40 - 0.15 * unit) * GHZ, (6.15 - 0.15 * unit) * GHZ) for unit in units]
    assert vm.coverage(bands)["overlap_mhz"] == pytest.approx(-150.0)
    assert vm.coverage(bands[:3])["overlap_mhz"] == pytest.approx(100.0)


def test_coverage_band_inside_its_neighbour_is_negative():
    result = vm.coverage([(6.4 * GHZ, 6.0 * GHZ), (6.3 * GHZ, 6.05 * GHZ)])
    assert result["overlap_mhz"] == pytest.approx(-50.0)


def test_coverage_overlap_wider_than_the_step():
    # bands 300 MHz wide stepping 100 MHz overlap by 200 MHz
    result = vm.coverage([(6.4 * GHZ, 6.1 * GHZ), (6.3 * GHZ, 6.0 * GHZ)])
    assert result["overlap_mhz"] == pytest.approx(200.0)


def test_coverage_span_both_orders_of_vtune():
    rising = vm.coverage([(6.1 * GHZ, 6.4 * GHZ), (5.6 * GHZ, 6.2 * GHZ)])
    falling = vm.coverage([(6.4 * GHZ, 6.1 * GHZ), (6.2 * GHZ, 5.6 * GHZ)])
    for result in (rising, falling):
        assert result["low_ghz"] == pytest.approx(5.6)
        assert result["high_ghz"] == pytest.approx(6.4)
        assert result["overlap_mhz"] == pytest.approx(100.0)


@pytest.mark.parametrize("cases", [
    [("band0", 1.5), ("band4", 4.2), ("band7", 0.3)],
    [("band4", 4.2), ("band7", 0.3), ("band0", 1.5)],
    [("band7", 0.3), ("band0", 1.5), ("band4", 4.2)],
])
def test_worst_case_in_any_order(cases):
    assert vm.worst_case(cases) == ("band4", 4.2)


def test_worst_case_of_nothing_fails():
    with pytest.raises(vm.MeasurementError):
        vm.worst_case([])


@pytest.mark.parametrize("pairs", [
    [(6.000e9, 6.040e9), (5.800e9, 5.710e9)],
    [(5.800e9, 5.710e9), (6.000e9, 6.040e9)],
])
def test_pushing_shift_takes_the_largest_magnitude_in_either_order(pairs):
    assert vm.pushing_shift(pairs) == pytest.approx(90.0)


# quadrature error of a pair

def test_iq_error_of_a_locked_pair():
    t = time_axis(6e-9)
    i = sine(t, 6e9, 0.3)
    q = sine(t, 6e9, 0.3, 93.0)
    assert vm.iq_error(t, i, q, (2e-9, 6e-9)) == pytest.approx(3.0, abs=0.01)
    assert vm.iq_error(t, q, i, (2e-9, 6e-9)) == pytest.approx(177.0, abs=0.01)


def test_iq_error_of_an_unlocked_pair_is_180():
    t = time_axis(6e-9)
    i = sine(t, 6e9, 0.3)
    q = sine(t, 6.3e9, 0.3)
    assert vm.iq_error(t, i, q, (2e-9, 6e-9)) == 180.0


def test_iq_error_of_a_pair_with_one_dead_core_is_180():
    t = time_axis(6e-9)
    live = sine(t, 6e9, 0.3)
    dead = sine(t, 6e9, 0.01, 90.0)
    assert vm.iq_error(t, live, dead, (2e-9, 6e-9)) == 180.0
    assert vm.iq_error(t, dead, live, (2e-9, 6e-9)) == 180.0


def test_iq_error_of_two_dead_cores_is_180():
    t = time_axis(6e-9)
    assert vm.iq_error(t, sine(t, 6e9, 0.01), sine(t, 6e9, 0.01, 90.0), (2e-9, 6e-9)) == 180.0


def test_iq_error_still_fails_on_a_short_file(tmp_path):
    t = time_axis(3e-9)
    path = write_wrdata(tmp_path / "short.dat", t, {"v(i)": sine(t, 6e9, 0.3),
                                                    "v(q)": sine(t, 6e9, 0.3, 90.0)})
    with pytest.raises(vm.MeasurementError, match="before the window end"):
        vm.read_waveform(path, ["v(i)", "v(q)"], until=6e-9)


def test_quadrature_error_wraps_on_the_circle():
    assert vm.quadrature_error(-90.0) == 180.0
    assert vm.quadrature_error(180.0) == 90.0
    assert vm.quadrature_error(0.0) == 90.0
    assert vm.quadrature_error(-178.0) == pytest.approx(92.0)


# tuning curves

def falling_curve(gain_mhz_v, top_ghz=6.4):
    return [(v, top_ghz * GHZ - gain_mhz_v * 1e6 * v) for v in (0, 0.1, 0.2, 0.4, 0.8, 1.2)]


def test_tuning_gain_of_a_straight_curve():
    result = vm.tuning([falling_curve(250.0)])
    assert result["least_gain_mhz_v"] == pytest.approx(250.0)
    assert result["largest_gain_mhz_v"] == pytest.approx(250.0)
    assert result["wrong_slope_mhz_v"] == pytest.approx(-250.0)


def test_tuning_fold_reads_positive():
    # a rise of 6.5 MHz from 0 to 0.1 V is +65 MHz/V
    curve = falling_curve(300.0)
    curve[1] = (0.1, curve[0][1] + 6.5e6)
    result = vm.tuning([curve])
    assert result["wrong_slope_mhz_v"] == pytest.approx(65.0)
    assert result["least_gain_mhz_v"] == pytest.approx(-65.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tuning_gain_range_over_curves_in_either_order(order):
    curves = [falling_curve(120.0, 6.4), falling_curve(380.0, 5.6)]
    result = vm.tuning([curves[k] for k in order])
    assert result["least_gain_mhz_v"] == pytest.approx(120.0)
    assert result["largest_gain_mhz_v"] == pytest.approx(380.0)
    assert result["wrong_slope_mhz_v"] == pytest.approx(-120.0)


def test_tuning_slopes_sort_by_vtune():
    points = [(1.2, 5.9e9), (0.0, 6.2e9), (0.6, 6.0e9)]
    assert vm.tuning_slopes(points) == pytest.approx([-1e9 / 3, -1e9 / 6])


def test_tuning_refuses_a_repeated_or_short_curve():
    with pytest.raises(vm.MeasurementError, match="twice"):
        vm.tuning_slopes([(0.0, 6.2e9), (0.6, 6.0e9), (0.6, 6.1e9)])
    with pytest.raises(vm.MeasurementError):
        vm.tuning_slopes([(0.0, 6.2e9)])
    with pytest.raises(vm.MeasurementError):
        vm.tuning([])


# operating point of a sweep run

def test_bias_current_takes_the_first_sample():
    assert vm.bias_current([-3.4e-3, -1e-4, 0.0], 2e-3) == pytest.approx(3.4e-3)


def test_bias_current_refuses_a_bias_that_came_up_late():
    # a failed operating point starts the tails near zero even if they rise later
    with pytest.raises(vm.MeasurementError, match="below"):
        vm.bias_current([1e-6, 2e-3, 3.4e-3], 2e-3)
    with pytest.raises(vm.MeasurementError):
        vm.bias_current([], 2e-3)


def test_cli_bias_sums_the_columns_at_the_first_sample(tmp_path):
    t = time_axis(1e-9)
    path = write_wrdata(tmp_path / "tail.dat", t, {
        "l.lp#branch": np.full(t.size, 1.7e-3), "l.ln#branch": np.full(t.size, 1.8e-3)})
    result = run_cli("bias", str(path), "--signal", "l.lp#branch", "l.ln#branch",
                     "--floor", "2e-3")
    assert result.returncode == 0
    assert result.stdout.strip() == "bias_ma = 3.5"
    result = run_cli("bias", str(path), "--signal", "l.lp#branch", "--floor", "2e-3")
    assert result.returncode == 1


# peak device voltages

def test_peak_takes_the_larger_magnitude_in_the_window():
    t = time_axis(4e-9)
    v = sine(t, 6e9, 1.0) - 0.4
    assert vm.peak(t, v, (1e-9, 4e-9)) == pytest.approx(1.4, abs=1e-3)
    assert vm.peak(t, -v, (1e-9, 4e-9)) == pytest.approx(1.4, abs=1e-3)
    assert vm.peak(t, v + 1.0, (1e-9, 4e-9)) == pytest.approx(1.6, abs=1e-3)


def test_peak_ignores_samples_outside_the_window():
    t = time_axis(4e-9)
    v = np.where(t < 1e-9, 3.0, 0.5)
    assert vm.peak(t, v, (2e-9, 4e-9)) == 0.5
    with pytest.raises(vm.MeasurementError):
        vm.peak(t, v, (2e-9, 8e-9))


# a kicked tank that cannot oscillate

@pytest.mark.parametrize("decay", [0.4e-9, 5e-9, 40e-9])
def test_kicked_dead_tank_is_refused_in_the_late_window(decay):
    # 0.6 V after a 2 mA kick into about 300 ohm, read in the last 3 ns of a 10 ns run;
    # the slowest decay still holds about 0.5 V there, and only its drifting envelope gives it away
    t = time_axis(10e-9)
    v = sine(t, 5.5e9, 0.6) * np.exp(-t / decay)
    with pytest.raises(vm.MeasurementError, match="below the floor|not steady"):
        vm.frequency(t, v, (7e-9, 10e-9))


# settling after enable

def stepped_sine(t, early, late, step_time, amplitude=0.4):
    """A sine whose frequency steps at step_time, with its phase continuous."""
    phase = 2 * math.pi * np.where(t < step_time, early * t,
                                   early * step_time + late * (t - step_time))
    return amplitude * np.sin(phase)


@pytest.mark.parametrize("early, late", [(5.906e9, 5.9e9), (5.894e9, 5.9e9)])
def test_settling_error_of_a_known_step_in_either_direction(early, late):
    t = time_axis(100e-9)
    v = stepped_sine(t, early, late, 50e-9)
    error = vm.settling_error(t, v, (30e-9, 33e-9), (97e-9, 100e-9))
    assert error == pytest.approx(0.1017, rel=2e-3)


def test_settling_error_of_a_steady_tank_is_zero():
    t = time_axis(100e-9)
    v = stepped_sine(t, 5.9e9, 5.9e9, 50e-9)
    assert vm.settling_error(t, v, (30e-9, 33e-9), (97e-9, 100e-9)) < 1e-4


def test_settling_error_refuses_a_tank_that_has_not_started():
    t = time_axis(100e-9)
    v = stepped_sine(t, 5.9e9, 5.9e9, 50e-9) * np.where(t < 40e-9, 0.1, 1.0)
    with pytest.raises(vm.MeasurementError, match="below the floor"):
        vm.settling_error(t, v, (30e-9, 33e-9), (97e-9, 100e-9))


def test_settling_post_fails_on_a_run_cut_short(tmp_path, monkeypatch):
    t = time_axis(60e-9)
    v = stepped_sine(t, 5.9e9, 5.9e9, 50e-9)
    write_wrdata(tmp_path / "settling.txt", t, {"v(xdut.i_tp)": 1.2 + v / 2, "v(xdut.i_tn)": 1.2 - v / 2})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sys.path.insert(0, str(ROOT / "benches"))
    import post
    with pytest.raises(vm.MeasurementError, match="before the window end"):
        post.settling()
