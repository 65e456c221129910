import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_common as common  # noqa: E402
import tuning_table  # noqa: E402

CONTROLS = (0.0, 0.6, 1.2)


def curve(top):
    return [(0.05 * step, top - 0.2 * 0.05 * step) for step in range(25)]


def points(top, factor):
    return [(vtune, factor * (top - 0.2 * vtune)) for vtune in CONTROLS]


def case(factor_tt, factor_fast):
    curves = {"tt": {0: curve(6.4), 7: curve(5.6)}, "fast": {0: curve(6.5), 7: curve(5.7)}}
    measured = {"tt": {0: points(6.4, factor_tt), 7: points(5.6, 1.0)},
                "fast": {0: points(6.5, 1.0), 7: points(5.7, factor_fast)}}
    return curves, measured


def test_error_has_the_model_sign_and_size():
    curves, measured = case(1.002, 0.999)
    band0 = tuning_table.rows(curves, measured, 0)
    assert [row[0] for row in band0] == ["0.0", "0.6", "1.2"]
    assert float(band0[0][3]) == pytest.approx(100 * (1 / 1.002 - 1), abs=1e-3)
    assert float(band0[0][6]) == pytest.approx(0, abs=1e-3)
    band7 = tuning_table.rows(curves, measured, 7)
    assert float(band7[2][6]) == pytest.approx(100 * (1 / 0.999 - 1), abs=1e-3)


def test_worst_error_is_found_in_either_corner():
    assert tuning_table.worst(*case(1.002, 0.999)) == pytest.approx(0.1996, abs=1e-3)
    assert tuning_table.worst(*case(0.999, 1.002)) == pytest.approx(0.1996, abs=1e-3)


def test_table_is_rst_with_both_bands():
    text = tuning_table.render(*case(1.001, 1.0), "run X")
    assert text.count("Band 0,") == 1 and text.count("Band 7,") == 1
    assert "Both from run X." in text


def test_missing_model_point_fails():
    curves, measured = case(1.0, 1.0)
    curves["fast"][7] = [point for point in curves["fast"][7] if abs(point[0] - 0.6) > 1e-6]
    with pytest.raises(common.PlotError, match="no point at vtune 0.6"):
        tuning_table.rows(curves, measured, 7)
