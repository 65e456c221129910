import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402
import vcomeasure as vm  # noqa: E402
from wrdata import write as write_wrdata  # noqa: E402

STEP = 2e-12


# one-sigma spread

def test_spread_of_known_values():
    mean, sigma = vm.spread([4.0, 5.0, 6.0])
    assert mean == pytest.approx(5.0)
    assert sigma == pytest.approx(1.0)


@pytest.mark.parametrize("values", [[5.0], [], [5.0, 0.0], [5.0, -1.0], [5.0, math.nan]])
def test_spread_refuses_too_few_or_bad_values(values):
    with pytest.raises(vm.MeasurementError):
        vm.spread(values)


# start-up at trim code 0

def start_up_run(path, tau, swing, enable=post.TRIM0_ENABLE, stop=post.TRIM0_STOP):
    """Buffer and tank outputs that grow as 1 - exp(-t / tau) from enable to swing Vpp."""
    t = np.arange(0.0, stop + 2 * STEP, STEP) + 0.37e-12
    growth = np.where(t > enable, 1 - np.exp(-(t - enable) / tau), 0.0)
    carrier = growth * np.sin(2 * math.pi * 5.4e9 * t)
    quadrature = growth * np.sin(2 * math.pi * 5.4e9 * t - math.pi / 2)
    columns = {}
    for names, signal, scale in ((post.OUT_I, carrier, swing / 2), (post.OUT_Q, quadrature, swing / 2),
                                 (post.TANK_I, carrier, 0.4), (post.TANK_Q, quadrature, 0.4)):
        columns[names[0]] = 1.0 + scale * signal / 2
        columns[names[1]] = 1.0 - scale * signal / 2
    columns[post.SUPPLY[0]] = np.full(t.size, -20e-3)
    for names in (post.CORE_I, post.CORE_Q):
        columns[names[0]] = columns[names[1]] = np.full(t.size, 2.5e-3)
    write_wrdata(path, t, columns)


@pytest.mark.parametrize("slow_case", ["7v1.2", "0v0"])
def test_startup_trim0_takes_the_later_start_and_the_smaller_swing(tmp_path, monkeypatch, slow_case):
    for case in ("7v1.2", "0v0"):
        slow = case == slow_case
        start_up_run(tmp_path / f"startup_trim0_{case}.txt", 3e-9 if slow else 1.5e-9,
                     0.5 if slow else 0.44)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = dict(post.startup_trim0())
    assert figures["t90_ns"] == pytest.approx(3 * math.log(10), abs=0.03)
    assert figures["swing_v"] == pytest.approx(0.44, rel=1e-3)
    band = "band7_v1p2" if slow_case == "7v1.2" else "band0_v0"
    assert figures[f"t90_{band}_ns"] == figures["t90_ns"]


def test_startup_trim0_refuses_a_start_that_has_not_settled(tmp_path, monkeypatch):
    start_up_run(tmp_path / "startup_trim0_7v1.2.txt", 20e-9, 0.5)
    start_up_run(tmp_path / "startup_trim0_0v0.txt", 1.5e-9, 0.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(vm.MeasurementError, match="not steady"):
        post.startup_trim0()


def test_startup_trim0_fails_on_a_missing_case(tmp_path, monkeypatch):
    start_up_run(tmp_path / "startup_trim0_7v1.2.txt", 3e-9, 0.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(vm.MeasurementError, match="cannot read"):
        post.startup_trim0()


# bias spread over mismatch seeds

def write_tails(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text("seed " + " ".join(names) + "\n"
                    + "".join(f"{seed} " + " ".join(f"{value:.9g}" for value in row) + "\n"
                              for seed, row in enumerate(rows, start=1)))


def tails(mean, sigma, count=16):
    # a fixed set with exactly this mean and sample sigma
    base = np.linspace(-1.0, 1.0, count)
    base = base / base.std(ddof=1)
    return list(mean + sigma * base)


def write_nominal(path, trim0=4.1e-3, trim4=5e-3, trim7=5.7e-3):
    write_tails(path / "nominal.txt", {
        "tail_i_trim0": [trim0], "tail_q_trim0": [trim0 * 1.01], "tail_i_trim4": [trim4],
        "tail_q_trim4": [trim4 * 1.01], "tail_i_trim7": [trim7], "tail_q_trim7": [trim7 * 1.01]})


@pytest.mark.parametrize("wider", ["i", "q"])
def test_bias_spread_takes_the_wider_core(tmp_path, monkeypatch, wider):
    spreads = {"i": 0.2e-3, "q": 0.1e-3}
    if wider == "q":
        spreads = {"i": 0.1e-3, "q": 0.2e-3}
    write_tails(tmp_path / "tails.txt", {
        "tail_i_trim4": tails(5e-3, spreads["i"]), "tail_q_trim4": tails(5e-3, spreads["q"]),
        "tail_i_trim0": tails(4e-3, 0.1e-3), "tail_q_trim0": tails(4e-3, 0.1e-3)})
    write_nominal(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = dict(post.bias_spread())
    assert figures["tail_ma"] == pytest.approx(5.0)
    assert figures["spread_pct"] == pytest.approx(4.0)
    assert figures["trim0_spread_pct"] == pytest.approx(2.5)
    assert figures["trim0_ratio_pct"] == pytest.approx(80.0)
    assert figures["trim0_sigmas"] == pytest.approx(5.0)
    assert figures["seeds"] == 16
    assert figures["nominal_trim0_ma"] == pytest.approx(4.1)
    assert figures["nominal_trim4_ma"] == pytest.approx(5.0)
    assert figures["nominal_trim7_ma"] == pytest.approx(5.7)


def test_bias_spread_fails_without_its_nominal_run(tmp_path, monkeypatch):
    write_tails(tmp_path / "tails.txt", {
        "tail_i_trim4": tails(5e-3, 0.1e-3), "tail_q_trim4": tails(5e-3, 0.1e-3),
        "tail_i_trim0": tails(4e-3, 0.1e-3), "tail_q_trim0": tails(4e-3, 0.1e-3)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(vm.MeasurementError, match="nominal.txt"):
        post.bias_spread()


def test_bias_spread_refuses_a_dead_operating_point(tmp_path, monkeypatch):
    dead = tails(5e-3, 0.1e-3)
    dead[3] = 1e-9
    write_tails(tmp_path / "tails.txt", {
        "tail_i_trim4": dead, "tail_q_trim4": tails(5e-3, 0.1e-3),
        "tail_i_trim0": tails(4e-3, 0.1e-3), "tail_q_trim0": tails(4e-3, 0.1e-3)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(vm.MeasurementError, match="operating point failed"):
        post.bias_spread()


def test_bias_spread_refuses_a_missing_column(tmp_path, monkeypatch):
    write_tails(tmp_path / "tails.txt", {
        "tail_i_trim4": tails(5e-3, 0.1e-3), "tail_q_trim4": tails(5e-3, 0.1e-3),
        "tail_i_trim0": tails(4e-3, 0.1e-3)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(vm.MeasurementError, match="no column tail_q_trim0"):
        post.bias_spread()


def test_bias_spread_refuses_a_garbled_table(tmp_path, monkeypatch):
    (tmp_path / "tails.txt").write_text("seed tail_i_trim4 tail_q_trim4\n1 0.005\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(vm.MeasurementError, match="not a table"):
        post.bias_spread()


def test_bias_spread_fails_without_its_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(vm.MeasurementError, match="cannot read"):
        post.bias_spread()
