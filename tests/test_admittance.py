import cmath
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "admittance.py"
sys.path.insert(0, str(ROOT / "scripts"))

import admittance as ad  # noqa: E402
from wrdata import write as wrdata  # noqa: E402

DRIVE = 5.87e9
TAIL = 2.6e-3


def phasor_wave(t, phasor, frequency):
    """Real signal whose fundamental is phasor, in the convention of ad.fundamental."""
    return np.real(phasor * 1j * np.exp(2j * math.pi * frequency * t))


def driven_run(path, admittances, amplitude=0.6, frequency=DRIVE, rotation=1, growth=0.0,
               tail=TAIL, output=0.3, common=1.05, stop=4e-9):
    """A driven run with known network admittances, one for each tank.

    The inductor carries a current of its own, which the drive's current makes up,
    so only their sum is the network's.
    """
    t = np.arange(0.0, stop, 1e-12) + 0.37e-12
    columns = {}
    for tank, admittance in zip(("i", "q"), admittances):
        voltage = amplitude * (1 if tank == "i" else cmath.exp(-1j * rotation * math.pi / 2))
        names = ad.TANKS[tank]
        differential = phasor_wave(t, voltage, frequency)
        network = phasor_wave(t, admittance * voltage, frequency) * (1 + growth * t / stop)
        inductor = phasor_wave(t, voltage / (3.77 + 2j * math.pi * frequency * 1e-9), frequency)
        columns[names["p"]] = 1.2 + differential / 2
        columns[names["n"]] = 1.2 - differential / 2
        columns[names["source"]] = -(network - inductor)
        columns[names["lp"]] = tail / 2 + inductor
        columns[names["ln"]] = tail / 2 - inductor
    out = phasor_wave(t, output, frequency)
    columns["v(i_p)"] = common + out / 2
    columns["v(i_n)"] = common - out / 2
    return wrdata(path, t, columns)


def quadrature_pair(tmp_path, own, coupling, **options):
    # Q lagging: Y_self - j Y_c on both tanks; leading: Y_self + j Y_c
    lagging = driven_run(tmp_path / "lag.dat", [own - 1j * coupling] * 2, rotation=1, **options)
    leading = driven_run(tmp_path / "lead.dat", [own + 1j * coupling] * 2, rotation=-1, **options)
    return lagging, leading


# fundamental

def test_fundamental_of_a_known_sine():
    t = np.arange(0.0, 3e-9, 1e-12) + 0.37e-12
    wave = 0.45 * np.sin(2 * math.pi * DRIVE * t + 0.7)
    value = ad.fundamental(t, wave, DRIVE, (t[-1] - 16 / DRIVE, t[-1]))
    assert abs(value) == pytest.approx(0.45, rel=1e-4)
    assert cmath.phase(value) == pytest.approx(0.7 - math.pi / 2, abs=1e-4)


def test_fundamental_refuses_a_window_outside_the_data():
    t = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(ad.MeasurementError, match="outside the data"):
        ad.fundamental(t, np.sin(t), DRIVE, (-1e-9, 1e-9 - 1e-12))


# driven runs

def test_capacitive_network_reads_positive_susceptance(tmp_path):
    admittance = complex(-2.9e-3, 27.1e-3)
    path = driven_run(tmp_path / "run.dat", [admittance, admittance])
    amplitude, measured = ad.driven(path, DRIVE)
    assert amplitude == pytest.approx(0.6, rel=1e-4)
    assert measured.real == pytest.approx(-2.9e-3, rel=1e-3)
    assert measured.imag == pytest.approx(27.1e-3, rel=1e-4)


def test_both_tanks_are_averaged(tmp_path):
    path = driven_run(tmp_path / "run.dat", [complex(-3e-3, 27e-3), complex(-2e-3, 28e-3)])
    _, measured = ad.driven(path, DRIVE)
    assert measured.real == pytest.approx(-2.5e-3, rel=1e-3)
    assert measured.imag == pytest.approx(27.5e-3, rel=1e-4)


def test_rotations_split_into_self_and_coupling(tmp_path):
    own = complex(-1.38e-3, 2 * math.pi * DRIVE * 765e-15)
    coupling = 1.92e-3 * cmath.exp(-1j * math.radians(54.0))
    lagging, leading = quadrature_pair(tmp_path, own, coupling)
    row = ad.tank_row(lagging, leading, DRIVE)
    assert row["c_f"] == pytest.approx(765e-15, rel=1e-4)
    assert row["g_s"] == pytest.approx(-1.38e-3, rel=2e-3)
    assert row["yc_s"] == pytest.approx(1.92e-3, rel=2e-3)
    assert row["lag_deg"] == pytest.approx(54.0, abs=0.05)

    swapped = ad.tank_row(leading, lagging, DRIVE)
    assert swapped["lag_deg"] == pytest.approx(54.0 - 180.0, abs=0.05)


def test_capacitance_change_against_the_reference(tmp_path):
    reference = driven_run(tmp_path / "ref.dat", [complex(-3e-3, 27e-3)] * 2)
    step = 2 * math.pi * DRIVE * 38e-15
    run = driven_run(tmp_path / "run.dat", [complex(-3e-3, 27e-3 + step)] * 2)
    amplitude, change = ad.capacitance_change(run, reference, DRIVE)
    assert amplitude == pytest.approx(0.6, rel=1e-4)
    assert change == pytest.approx(38e-15, rel=1e-3)
    _, change = ad.capacitance_change(reference, run, DRIVE)
    assert change == pytest.approx(-38e-15, rel=1e-3)


def test_unequal_drive_amplitudes_are_refused(tmp_path):
    lagging = driven_run(tmp_path / "lag.dat", [complex(-3e-3, 26e-3)] * 2, amplitude=0.6)
    leading = driven_run(tmp_path / "lead.dat", [complex(0, 29e-3)] * 2, amplitude=0.8, rotation=-1)
    with pytest.raises(ad.MeasurementError, match="amplitudes differ"):
        ad.tank_row(lagging, leading, DRIVE)


def test_unsettled_run_is_refused(tmp_path):
    path = driven_run(tmp_path / "run.dat", [complex(-3e-3, 27e-3)] * 2, growth=0.1)
    with pytest.raises(ad.MeasurementError, match="not steady"):
        ad.driven(path, DRIVE)


def test_run_with_the_tails_off_is_refused(tmp_path):
    path = driven_run(tmp_path / "run.dat", [complex(-3e-3, 27e-3)] * 2, tail=1e-4)
    with pytest.raises(ad.MeasurementError, match="tail i"):
        ad.driven(path, DRIVE)


def test_missing_column_is_refused(tmp_path):
    path = driven_run(tmp_path / "run.dat", [complex(-3e-3, 27e-3)] * 2)
    text = pathlib.Path(path).read_text().replace("i(bdrive_q)", "i(bdrive_x)", 1)
    pathlib.Path(path).write_text(text)
    with pytest.raises(ad.MeasurementError, match="no column i\\(bdrive_q\\)"):
        ad.driven(path, DRIVE)


def test_buffer_amplitude_and_common_mode(tmp_path):
    path = driven_run(tmp_path / "run.dat", [complex(-3e-3, 27e-3)] * 2, output=0.31, common=1.046)
    row = ad.buffer_row(path, DRIVE)
    assert row["amp_in_v"] == pytest.approx(0.6, rel=1e-4)
    assert row["amp_out_v"] == pytest.approx(0.31, rel=1e-4)
    assert row["vcm_v"] == pytest.approx(1.046, rel=1e-4)


# bias

def bias_run(path, tail, supply):
    t = np.arange(0.0, 0.6e-9, 2e-12)
    columns = {}
    for tank in ("i", "q"):
        columns[ad.TANKS[tank]["lp"]] = np.full(t.size, tail / 2)
        columns[ad.TANKS[tank]["ln"]] = np.full(t.size, tail / 2)
    columns[ad.SUPPLY] = np.full(t.size, -supply)
    return wrdata(path, t, columns)


def test_bias_currents_with_en_high(tmp_path):
    row = ad.bias_row(bias_run(tmp_path / "on.dat", 5.12e-3, 17.7e-3), enabled=True)
    assert row["i_tail_a"] == pytest.approx(5.12e-3, rel=1e-6)
    assert row["i_supply_a"] == pytest.approx(17.7e-3, rel=1e-6)


def test_bias_off_with_en_high_is_refused(tmp_path):
    with pytest.raises(ad.MeasurementError, match="with en high"):
        ad.bias_row(bias_run(tmp_path / "dead.dat", 1e-6, 1e-5), enabled=True)


def test_tails_on_with_en_low_are_refused(tmp_path):
    with pytest.raises(ad.MeasurementError, match="with en low"):
        ad.bias_row(bias_run(tmp_path / "stuck.dat", 5e-3, 17e-3), enabled=False)


# AC runs

def test_resonance_of_the_case():
    assert ad.resonance(str(CASES / "admittance_small.dat")) == pytest.approx(5.8125e9, rel=1e-6)


def test_resonance_without_gain_is_refused():
    with pytest.raises(ad.MeasurementError, match="no small-signal gain"):
        ad.resonance(str(CASES / "admittance_small_dead.dat"))


def test_resonance_outside_the_sweep_is_refused(tmp_path):
    f = np.linspace(5e9, 6e9, 11)
    path = wrdata(tmp_path / "ac.dat", f, {"g": np.full(11, -1e-3), "b": np.full(11, -1e-3)},
                  first="frequency")
    with pytest.raises(ad.MeasurementError, match="0 resonances"):
        ad.resonance(path)


def test_loss_is_interpolated(tmp_path):
    f = np.linspace(5e9, 6e9, 11)
    path = wrdata(tmp_path / "ac.dat", f, {"g": 1e-3 + (f - 5e9) * 1e-12, "b": f * 1e-13},
                  first="frequency")
    assert ad.loss(path, 5.55e9) == pytest.approx(1.55e-3, rel=1e-6)
    with pytest.raises(ad.MeasurementError, match="outside the sweep"):
        ad.loss(path, 6.1e9)


def test_inductor_from_its_impedance(tmp_path):
    f = np.linspace(5.4e9, 6.4e9, 11)
    path = wrdata(tmp_path / "l.dat", f, {"r": np.full(11, 3.77), "x": 2 * math.pi * f * 1e-9},
                  first="frequency")
    row = ad.inductor_row(path, 5.9e9)
    assert row["l_h"] == pytest.approx(1e-9, rel=1e-6)
    assert row["rs_ohm"] == pytest.approx(3.77, rel=1e-6)


# agreement

def sweep_run(path, frequency, tail=TAIL):
    t = np.arange(0.0, 10e-9 + 2e-12, 1e-12) + 0.37e-12
    wave = 0.3 * np.sin(2 * math.pi * frequency * t)
    columns = {
        ad.TANKS["i"]["p"]: 1.2 + wave,
        ad.TANKS["i"]["n"]: 1.2 - wave,
    }
    for tank in ("i", "q"):
        columns[ad.TANKS[tank]["lp"]] = np.full(t.size, tail / 2)
        columns[ad.TANKS[tank]["ln"]] = np.full(t.size, tail / 2)
    return wrdata(path, t, columns)


TRANSISTORS_GHZ = [6.3458, 6.2132, 6.0833, 5.9642, 5.8310, 5.7271, 5.6235, 5.5286]


def sweeps(tmp_path):
    return [sweep_run(tmp_path / f"sweep{code}.dat", frequency * 1e9)
            for code, frequency in enumerate(TRANSISTORS_GHZ)]


def report(tmp_path, model, nolag, lags=None, bands=None, drop=None):
    lines = []
    for code in ad.CODES:
        low, high = bands[code] if bands else (model[code] - 0.13, model[code] + 0.09)
        figures = {
            "freq_ghz": model[code], "vt0_ghz": high, "vt1p2_ghz": low,
            "lag_deg": (lags or [55.0] * 8)[code], "nolag_ghz": nolag[code],
        }
        for name, value in figures.items():
            if f"code{code}_{name}" != drop:
                lines.append(f"code{code}_{name} = {value:.6f}")
    path = tmp_path / "report.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def figures(results):
    return dict(results)


@pytest.mark.parametrize("worst", [2, 6])
def test_agreement_picks_the_worst_code(tmp_path, worst):
    model = [f * 1.001 for f in TRANSISTORS_GHZ]
    model[worst] = TRANSISTORS_GHZ[worst] * 0.99
    nolag = [f * 1.03 for f in TRANSISTORS_GHZ]
    nolag[7 - worst] = TRANSISTORS_GHZ[7 - worst] * 1.04
    lags = [50.0 + code for code in ad.CODES]
    lags[worst] = 77.0
    result = figures(ad.agreement(report(tmp_path, model, nolag, lags), sweeps(tmp_path)))
    assert result["freq_error_pct"] == pytest.approx(1.0, rel=1e-3)
    assert result["nolag_error_pct"] == pytest.approx(4.0, rel=1e-3)
    assert result["largest_lag_deg"] == pytest.approx(77.0)
    assert result[f"code{worst}_transistor_ghz"] == pytest.approx(TRANSISTORS_GHZ[worst], rel=1e-5)
    assert result[f"code{worst}_model_ghz"] == pytest.approx(TRANSISTORS_GHZ[worst] * 0.99, rel=1e-5)


def test_overlap_comes_from_the_model_edges(tmp_path):
    bands = [(6.2 - 0.12 * code, 6.4 - 0.12 * code) for code in ad.CODES]
    result = figures(ad.agreement(report(tmp_path, TRANSISTORS_GHZ, TRANSISTORS_GHZ, bands=bands),
                                  sweeps(tmp_path)))
    # the top of band k+1 lies 80 MHz above the bottom of band k
    assert result["overlap_mhz"] == pytest.approx(80.0, abs=0.01)

    bands[3], bands[4] = bands[4], bands[3]
    result = figures(ad.agreement(report(tmp_path, TRANSISTORS_GHZ, TRANSISTORS_GHZ, bands=bands),
                                  sweeps(tmp_path)))
    assert result["overlap_mhz"] < 0


def test_agreement_refuses_a_missing_figure(tmp_path):
    path = report(tmp_path, TRANSISTORS_GHZ, TRANSISTORS_GHZ, drop="code5_vt1p2_ghz")
    with pytest.raises(ad.MeasurementError, match="code5_vt1p2_ghz"):
        ad.agreement(path, sweeps(tmp_path))


def test_agreement_refuses_a_garbled_report(tmp_path):
    with pytest.raises(ad.MeasurementError, match="not 'name = number'"):
        ad.agreement(str(CASES / "admittance_report_garbled.txt"), sweeps(tmp_path))


def test_agreement_refuses_a_dead_model(tmp_path):
    model = list(TRANSISTORS_GHZ)
    model[3] = 0.0
    with pytest.raises(ad.MeasurementError, match="does not oscillate at code 3"):
        ad.agreement(report(tmp_path, model, TRANSISTORS_GHZ), sweeps(tmp_path))


def test_agreement_refuses_a_dead_circuit(tmp_path):
    paths = sweeps(tmp_path)
    paths[4] = sweep_run(tmp_path / "dead.dat", 5.83e9, tail=1e-4)
    with pytest.raises(ad.MeasurementError, match="tail i"):
        ad.agreement(report(tmp_path, TRANSISTORS_GHZ, TRANSISTORS_GHZ), paths)


def test_agreement_needs_every_code(tmp_path):
    with pytest.raises(ad.MeasurementError, match="one for each of 8 codes"):
        ad.agreement(report(tmp_path, TRANSISTORS_GHZ, TRANSISTORS_GHZ), sweeps(tmp_path)[:7])


# command line

def test_command_prints_figures_and_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "resonance", str(CASES / "admittance_small.dat")],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.startswith("freq_hz = 5.8125e+09")

    missing = subprocess.run([sys.executable, str(SCRIPT), "bias", str(tmp_path / "none.dat"), "--en", "1"],
                             capture_output=True, text=True)
    assert missing.returncode == 1
    assert missing.stdout == ""
    assert "cannot read" in missing.stderr
