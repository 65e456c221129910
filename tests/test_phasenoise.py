import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "phasenoise.py"
sys.path.insert(0, str(ROOT / "scripts"))

import phasenoise as pn  # noqa: E402
import vcomeasure as vm  # noqa: E402
from wrdata import write as write_wrdata  # noqa: E402

GATES = ["v(g1)", "v(g2)", "v(g3)", "v(g4)"]
STEP = 1e-12


def sweep_run(path, frequency, gates, tails):
    """A steady tank at frequency, with the operating point's gates and tail currents."""
    t = np.arange(0.0, 10e-9 + 2 * STEP, STEP) + 0.37e-12
    tank = 0.25 * np.sin(2 * math.pi * frequency * t)
    flat = np.ones_like(t)
    columns = {
        pn.TANK_I[0]: 1.2 + tank,
        pn.TANK_I[1]: 1.2 - tank,
        pn.CORE_I[0]: -tails[0] / 2 * flat,
        pn.CORE_I[1]: -tails[0] / 2 * flat,
        pn.CORE_Q[0]: -tails[1] / 2 * flat,
        pn.CORE_Q[1]: -tails[1] / 2 * flat,
    }
    for name, level in zip(GATES, gates):
        columns[name] = level * flat
    return write_wrdata(path, t, columns)


def spectrum(path, at_1mhz, frequencies=None):
    """A flicker spectrum, density falling as 1/sqrt(f), with no point at exactly 1 MHz."""
    if frequencies is None:
        frequencies = np.logspace(5.03, 7.03, 21)
    density = at_1mhz * np.sqrt(1e6 / frequencies)
    return write_wrdata(path, frequencies, {pn.SPECTRUM: density}, first="frequency")


def runs(tmp_path):
    # gate gain -300 MHz/V, tail gain 10 MHz/mA
    return {
        "low": sweep_run(tmp_path / "low.txt", 5.8e9 + 1.5e6, [0.68] * 4, [5.1e-3, 5.1e-3]),
        "high": sweep_run(tmp_path / "high.txt", 5.8e9 - 1.5e6, [0.69] * 4, [5.1e-3, 5.1e-3]),
        "trim4": sweep_run(tmp_path / "trim4.txt", 5.8e9, [0.685] * 4, [5.0e-3, 5.2e-3]),
        "trim5": sweep_run(tmp_path / "trim5.txt", 5.8e9 + 2.5e6, [0.685] * 4, [5.3e-3, 5.4e-3]),
        "gate": spectrum(tmp_path / "gate.txt", 10e-9),
        "tail": spectrum(tmp_path / "tail.txt", 100e-12),
    }


def arguments(files, tuning=("low", "high"), trim=("trim4", "trim5"), leeson=-113.0):
    return [
        "--leeson", str(leeson),
        "--gate-noise", files["gate"], "--tail-noise", files["tail"],
        "--tuning", files[tuning[0]], files[tuning[1]],
        "--trim", files[trim[0]], files[trim[1]],
        "--vtune-step", "0.02", "--gates", *GATES,
    ]


def figures(argv):
    return dict(pn.estimate(pn._parser().parse_args(argv)))


def test_known_terms_and_total(tmp_path):
    result = figures(arguments(runs(tmp_path)))

    # 300 MHz/V times 10 nV/rtHz is 3 Hz/rtHz, (3^2) / (2 * 1e12)
    assert result["gate_gain_mhz_v"] == pytest.approx(-300, rel=1e-3)
    assert result["gate_noise_nv_rthz"] == pytest.approx(10, rel=1e-6)
    assert result["pn_gate_dbc_hz"] == pytest.approx(10 * math.log10(9 / 2e12), abs=0.01)

    # 10 MHz/mA on the mean tail, 100 pA/rtHz is 1 Hz/rtHz
    assert result["tail_gain_mhz_ma"] == pytest.approx(10, rel=1e-3)
    assert result["pn_tail_dbc_hz"] == pytest.approx(10 * math.log10(1 / 2e12), abs=0.01)
    assert result["vtune_gain_mhz_v"] == pytest.approx(-150, rel=1e-3)

    expected = 10 * math.log10(10 ** -11.3 + 9 / 2e12 + 1 / 2e12)
    assert result["pn_total_dbc_hz"] == pytest.approx(expected, abs=0.01)


def test_power_sum_of_three_equal_terms():
    assert pn.power_sum([-110, -110, -110]) == pytest.approx(-110 + 10 * math.log10(3), abs=1e-9)


def test_run_order_does_not_change_the_figures(tmp_path):
    files = runs(tmp_path)
    forward = figures(arguments(files))
    reverse = figures(arguments(files, tuning=("high", "low"), trim=("trim5", "trim4")))
    for name in ("pn_gate_dbc_hz", "pn_tail_dbc_hz", "pn_total_dbc_hz", "gate_gain_mhz_v"):
        assert reverse[name] == pytest.approx(forward[name], rel=1e-9)


def test_runs_with_the_same_gate_voltage_fail(tmp_path):
    files = runs(tmp_path)
    with pytest.raises(vm.MeasurementError, match="share their gate_v"):
        figures(arguments(files, tuning=("trim4", "trim5")))


def test_offset_outside_the_spectrum_fails(tmp_path):
    path = spectrum(tmp_path / "narrow.txt", 10e-9, np.logspace(6.2, 7, 9))
    with pytest.raises(vm.MeasurementError, match="outside the spectrum"):
        pn.density_at(path, 1e6)


def test_garbled_spectrum_fails_on_the_command_line(tmp_path):
    files = runs(tmp_path)
    text = pathlib.Path(files["gate"]).read_text().splitlines(keepends=True)
    text[5] = text[5].replace("e", "x", 1)
    pathlib.Path(files["gate"]).write_text("".join(text))
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments(files)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "non-numeric" in done.stderr
    assert "pn_total_dbc_hz" not in done.stdout


def test_truncated_sweep_run_fails(tmp_path):
    files = runs(tmp_path)
    path = pathlib.Path(files["high"])
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(vm.MeasurementError):
        figures(arguments(files))


def test_correlated_terms_cancel_or_add_in_power():
    # one source seen on both: 10 nV at the gate and 100 pA on the tail, coherence 1
    gate, tail, weight = 10e-9, 100e-12, 100.0
    combined = gate + weight * tail
    density, coherence = pn.correlated_fm(-300e6, 30e9, gate, tail, combined, weight)
    assert coherence == pytest.approx(1.0, rel=1e-9)
    assert density == pytest.approx(0.0, abs=1e-3)

    # independent sources add in power
    combined = math.hypot(gate, weight * tail)
    density, coherence = pn.correlated_fm(-300e6, 30e9, gate, tail, combined, weight)
    assert coherence == pytest.approx(0.0, abs=1e-9)
    assert density == pytest.approx(math.hypot(3.0, 3.0), rel=1e-9)


def test_coherence_beyond_one_fails():
    with pytest.raises(vm.MeasurementError, match="coherence"):
        pn.correlated_fm(-300e6, 30e9, 10e-9, 100e-12, 40e-9, 100.0)
