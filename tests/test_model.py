import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model" / "intquadvco.sv"
BENCH = ROOT / "tests" / "model" / "intquadvco_tb.sv"
REPORT = ROOT / "benches" / "model_report.sv"
PLAIN = CASES / "model_lc"
COUPLED = CASES / "model_coupled"

LINE = re.compile(r"^(\w+) = (\S+)$")
CURVE = re.compile(r"^curve code (\d) vtune (\S+) freq_ghz (\S+)$")

# hand values of the two table sets
L = 1e-9
PLAIN_RS = 0.05
PLAIN_LEVELS = [0.05 * n for n in range(1, 21)]
PLAIN_CORE_A = 1e-3
PLAIN_DC = [(0.0, 40e-15), (0.3, 25e-15), (0.6, 0.0), (0.9, -30e-15), (1.2, -45e-15)]
COUPLED_G_TANK = 4e-3
COUPLED_SLOPE = 3e-3 / 0.6
BUFFER = [(0.0, 0.0, 0.95), (0.2, 0.25, 0.94), (0.4, 0.4, 0.92), (0.8, 0.5, 0.9)]
I_SUPPLY_OFF = 45e-6


def tail(trim):
    return (0.8 + 0.1 * trim) * 1e-3


def scale(trim):
    return tail(trim) / tail(4)


def c_f(code):
    return (860 - 25 * code) * 1e-15


def plain_g_tank(code):
    return (1.6 + 0.1 * code) * 1e-3


def piecewise(x, points):
    x = min(max(x, points[0][0]), points[-1][0])
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise AssertionError(x)


def buffer_out(amp):
    return piecewise(amp, [(a, out) for a, out, _ in BUFFER])


def buffer_vcm(amp):
    return piecewise(amp, [(a, vcm) for a, _, vcm in BUFFER])


def plain_freq(code, vtune):
    c = c_f(code) + piecewise(vtune, PLAIN_DC)
    return math.sqrt(1 / (L * c) - (PLAIN_RS / L) ** 2) / (2 * math.pi)


def plain_g_total(code, freq):
    w = 2 * math.pi * freq
    return plain_g_tank(code) + PLAIN_RS / (PLAIN_RS ** 2 + (w * L) ** 2)


def plain_amp(code, trim, vtune=0.6):
    # root of g_tank - k a / A + Re Y_L on the chord of 1/A between two levels:
    # a (A1 + A2 - A) / (A1 A2) stands for a / A there
    drive = scale(trim) * PLAIN_CORE_A
    g_total = plain_g_total(code, plain_freq(code, vtune))
    for low, high in zip(PLAIN_LEVELS, PLAIN_LEVELS[1:]):
        amp = low + high - g_total * low * high / drive
        if low <= amp <= high:
            return amp
    raise AssertionError("root outside the levels")


def coupled_lag(code):
    return math.radians(46 + 4 * code)


def coupled_point(code, trim=4, vtune=0.6):
    """Amplitude and frequency of the coupled set from the closed forms (rs = 0)."""
    k = scale(trim)
    if code == 7:
        def residual(amp):
            x = (amp - 0.2) / 0.6
            g_s = -1e-3 + 3e-3 * x
            yc = 1.2e-3 + 0.6e-3 * x
            lag = math.radians(70 - 10 * x)
            return COUPLED_G_TANK + k * (g_s - COUPLED_G_TANK) - k * yc * math.sin(lag)
        low, high = 0.2, 0.8
        for _ in range(200):
            middle = 0.5 * (low + high)
            low, high = (low, middle) if residual(middle) >= 0 else (middle, high)
        amp = 0.5 * (low + high)
        x = (amp - 0.2) / 0.6
        yc, lag = k * (1.2e-3 + 0.6e-3 * x), math.radians(70 - 10 * x)
    else:
        yc, lag = k * 1.5e-3, coupled_lag(code)
        # g_tank + k (g_s(A) - g_tank) = yc sin(lag), g_s linear between the two levels
        g_s = COUPLED_G_TANK + (yc * math.sin(lag) - COUPLED_G_TANK) / k
        amp = 0.2 + (g_s + 1e-3) / COUPLED_SLOPE
    c = c_f(code)
    if code == 6:
        c += 12e-15 * (amp - 0.2) / 0.6
    x = (amp - 0.2) / 0.6
    c += piecewise(vtune, [(0.0, 30e-15 - 4e-15 * x), (0.6, 0.0), (1.2, -30e-15 + 6e-15 * x)])
    # imaginary balance with rs = 0: C w^2 - b w - 1/L = 0
    b = yc * math.cos(lag)
    w = (b + math.sqrt(b * b + 4 * c / L)) / (2 * c)
    return {"amp": amp, "c": c, "w": w, "yc": yc, "lag": lag, "k": k}


# running the model

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = {}

    def compile_top(top, mismatch=None):
        key = (top.name, mismatch)
        if key not in built:
            out = folder / f"{top.stem}_{len(built)}.vvp"
            flags = [] if mismatch is None else [f"-Pintquadvco_tb.q_tank_mismatch={mismatch}"]
            result = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(out), str(MODEL), str(top)],
                                    capture_output=True, text=True)
            assert result.returncode == 0, result.stdout + result.stderr
            built[key] = out
        return built[key]

    return compile_top


def run_vvp(program, tables, *args):
    return subprocess.run(["vvp", "-n", str(program), f"+tables={tables}", *args],
                          capture_output=True, text=True, timeout=120)


def parse(text):
    values, curves = {}, []
    for line in text.splitlines():
        if match := LINE.match(line):
            values[match[1]] = float(match[2])
        elif match := CURVE.match(line):
            curves.append((int(match[1]), float(match[2]), float(match[3])))
        else:
            raise AssertionError(f"unexpected line {line!r}")
    return values, curves


def bench(build, tables, mismatch=None, **settings):
    args = [f"+{name}={value}" for name, value in settings.items()]
    result = run_vvp(build(BENCH, mismatch), tables, *args)
    assert result.returncode == 0, result.stdout + result.stderr
    return parse(result.stdout)[0]


def report(build, tables, *args):
    result = run_vvp(build(REPORT), tables, *args)
    assert result.returncode == 0, result.stdout + result.stderr
    return parse(result.stdout)


# plain tank

@pytest.mark.parametrize("code, vtune", [(4, 0.6), (0, 0.0), (7, 1.2), (2, 0.45)])
def test_plain_tank_runs_at_lc_resonance(build, code, vtune):
    out = bench(build, PLAIN, band=code, vtune=vtune)
    expected = plain_freq(code, vtune)
    assert out["freq_hz"] == pytest.approx(expected, rel=1e-9)
    assert out["crossing_freq_hz"] == pytest.approx(expected, rel=1e-5)
    assert out["crossings"] > 100


def test_vtune_is_clamped_to_its_range(build):
    high = bench(build, PLAIN, vtune=1.5)
    low = bench(build, PLAIN, vtune=-0.3)
    assert high["freq_hz"] == pytest.approx(plain_freq(4, 1.2), rel=1e-9)
    assert low["freq_hz"] == pytest.approx(plain_freq(4, 0.0), rel=1e-9)


def test_current_limited_core_sets_amplitude(build):
    out = bench(build, PLAIN)
    amp = plain_amp(4, 4)
    assert out["tank_amp_v"] == pytest.approx(amp, abs=1e-9)
    # the ideal limiter, a / G_T, is within the chord's error
    assert out["tank_amp_v"] == pytest.approx(PLAIN_CORE_A / plain_g_total(4, out["freq_hz"]), rel=0.01)
    assert out["out_amp_v"] == pytest.approx(buffer_out(amp), rel=1e-9)
    assert out["peak_diff_v"] == pytest.approx(buffer_out(amp), rel=1e-3)
    assert out["mean_v"] == pytest.approx(buffer_vcm(amp), abs=1e-6)
    assert out["idd_a"] == pytest.approx(2 * tail(4) + 6e-3, rel=1e-12)
    assert out["m"] == 0
    assert out["nolag_hz"] == pytest.approx(out["freq_hz"], rel=1e-12)


@pytest.mark.parametrize("trim", [0, 7])
def test_trim_scales_core_current(build, trim):
    nominal = bench(build, PLAIN)
    out = bench(build, PLAIN, trim=trim)
    assert out["tank_amp_v"] == pytest.approx(plain_amp(4, trim), abs=1e-9)
    assert out["tank_amp_v"] / nominal["tank_amp_v"] == pytest.approx(scale(trim), rel=0.02)
    assert out["idd_a"] == pytest.approx(2 * tail(trim) + 6e-3, rel=1e-12)


def test_enable_low_holds_outputs_at_vdd(build):
    out = bench(build, PLAIN, en=0)
    assert out["flat_dev_v"] == 0
    assert out["crossings"] == 0
    assert out["freq_hz"] == 0 and out["tank_amp_v"] == 0
    assert out["idd_a"] == pytest.approx(I_SUPPLY_OFF, rel=1e-12)


def test_phase_is_continuous_across_a_vtune_step(build):
    out = bench(build, PLAIN, vtune_after=1.2)
    slow, fast = plain_freq(4, 0.6), plain_freq(4, 1.2)
    assert out["freq_hz"] == pytest.approx(fast, rel=1e-9)
    # a phase jump would leave one period outside the two settled periods
    assert out["period_max_s"] == pytest.approx(1 / slow, rel=1e-5)
    assert out["period_min_s"] == pytest.approx(1 / fast, rel=1e-5)
    swing = max(buffer_out(plain_amp(4, 4, vtune)) for vtune in (0.6, 1.2))
    assert out["max_jump_v"] <= swing * 2 * math.pi * fast * 1e-12 * 1.01


# coupled tanks with a lag

@pytest.mark.parametrize("trim", [4, 0, 7])
def test_coupled_frequency_is_root_of_imaginary_balance(build, trim):
    out = bench(build, COUPLED, trim=trim)
    point = coupled_point(4, trim)
    assert out["tank_amp_v"] == pytest.approx(point["amp"], abs=1e-9)
    assert out["freq_hz"] == pytest.approx(point["w"] / (2 * math.pi), rel=1e-9)
    assert out["crossing_freq_hz"] == pytest.approx(point["w"] / (2 * math.pi), rel=1e-5)


def test_coupled_offset_matches_design_review_to_first_order(build):
    out = bench(build, COUPLED)
    point = coupled_point(4)
    w0 = 1 / math.sqrt(L * point["c"])
    g_core = COUPLED_G_TANK - point["yc"] * math.sin(point["lag"])
    m = point["yc"] / g_core
    q = w0 * point["c"] / COUPLED_G_TANK
    assert out["m"] == pytest.approx(m, rel=1e-9)
    assert out["q"] == pytest.approx(q, rel=1e-9)
    assert out["lag_deg"] == pytest.approx(62.0, abs=1e-9)
    offset = out["freq_hz"] * 2 * math.pi / w0 - 1
    first_order = m * math.cos(point["lag"]) / ((1 + m * math.sin(point["lag"])) * 2 * q)
    assert offset == pytest.approx(first_order, rel=0.015)
    assert out["nolag_hz"] == pytest.approx(w0 * (1 + m / (2 * q)) / (2 * math.pi), rel=1e-9)
    # leaving out the lag reads 2.7% high here
    assert out["nolag_hz"] / out["freq_hz"] - 1 == pytest.approx(0.0275, abs=5e-4)


def test_no_mismatch_gives_exact_quadrature(build):
    out = bench(build, COUPLED)
    assert out["iq_phase_deg"] == 90.0
    assert out["crossing_iq_deg"] == pytest.approx(90.0, abs=1e-4)


@pytest.mark.parametrize("mismatch", [1e-3, -1e-3])
def test_q_tank_mismatch_moves_iq_phase(build, mismatch):
    out = bench(build, COUPLED, mismatch=mismatch)
    point = coupled_point(4)
    # first order in the mismatch, each tank at its own amplitude, V_Q / V_I = (1 + r) exp(-j (90 deg + e)):
    # D = 2 c (e sin(lag) - r cos(lag)) and S r = -2 c (r sin(lag) + e cos(lag)),
    # with D = w C mismatch, c = |Y_c| and S = A dG_self/dA.
    # Here c = 1.5 mS, lag 62 deg, A = 0.6649 V, S = 3.324 mS and D = 27.92 uS, so e = 0.5367 deg
    # and r = -0.221% for a mismatch of +0.1%.
    c, lag = point["yc"], point["lag"]
    stiffness = point["amp"] * COUPLED_SLOPE
    detune = point["w"] * point["c"] * mismatch
    error = detune / (2 * c * (math.sin(lag) + 2 * c * math.cos(lag) ** 2 / (stiffness + 2 * c * math.sin(lag))))
    ratio = -2 * c * error * math.cos(lag) / (stiffness + 2 * c * math.sin(lag))
    sign = math.copysign(1, mismatch)
    assert math.degrees(error) == pytest.approx(0.5367 * sign, rel=1e-3)
    assert ratio == pytest.approx(-2.21e-3 * sign, rel=1e-2)
    assert out["iq_phase_deg"] - 90 == pytest.approx(math.degrees(error), rel=5e-3)
    assert out["tank_amp_q_v"] / out["tank_amp_v"] - 1 == pytest.approx(ratio, rel=1e-2)
    assert out["crossing_iq_deg"] == pytest.approx(out["iq_phase_deg"], abs=1e-3)


# report top

def test_report_prints_every_code(build):
    values, curves = report(build, PLAIN)
    names = {f"code{code}_{name}" for code in range(8)
             for name in ("freq_ghz", "vt0_ghz", "vt1p2_ghz", "amp_v", "lag_deg", "m", "q", "nolag_ghz")}
    assert set(values) == names | {"out_amp_v", "idd_ma", "iq_phase_deg"}
    assert not curves
    for code in range(8):
        assert values[f"code{code}_freq_ghz"] == pytest.approx(plain_freq(code, 0.6) / 1e9, abs=2e-6)
        assert values[f"code{code}_vt0_ghz"] == pytest.approx(plain_freq(code, 0.0) / 1e9, abs=2e-6)
        assert values[f"code{code}_vt1p2_ghz"] == pytest.approx(plain_freq(code, 1.2) / 1e9, abs=2e-6)
        assert values[f"code{code}_amp_v"] == pytest.approx(plain_amp(code, 4), abs=2e-6)
    assert values["out_amp_v"] == pytest.approx(buffer_out(plain_amp(4, 4)), abs=2e-6)
    assert values["idd_ma"] == pytest.approx(8.4, abs=1e-6)
    assert values["iq_phase_deg"] == 90.0


def test_report_on_coupled_codes(build):
    values, _ = report(build, COUPLED)
    for code in range(8):
        point = coupled_point(code)
        assert values[f"code{code}_amp_v"] == pytest.approx(point["amp"], abs=2e-6)
        assert values[f"code{code}_freq_ghz"] == pytest.approx(point["w"] / (2e9 * math.pi), abs=2e-6)
        assert values[f"code{code}_lag_deg"] == pytest.approx(math.degrees(point["lag"]), abs=1e-4)
    for code, vtune in ((4, 0.0), (6, 0.0), (7, 1.2)):
        name = f"code{code}_vt{'0' if vtune == 0 else '1p2'}_ghz"
        assert values[name] == pytest.approx(coupled_point(code, vtune=vtune)["w"] / (2e9 * math.pi), abs=2e-6)


def test_report_curves(build):
    values, curves = report(build, COUPLED, "+curves")
    assert len(curves) == 8 * 25
    band = [freq for code, _, freq in curves if code == 4]
    assert [vtune for code, vtune, _ in curves if code == 4] == pytest.approx([0.05 * n for n in range(25)])
    assert band[0] == values["code4_vt0_ghz"] and band[12] == values["code4_freq_ghz"]
    assert all(low < high for low, high in zip(band, band[1:]))


# broken tables

def rewrite(path, edit):
    lines = path.read_text().splitlines()
    header = next(n for n, line in enumerate(lines) if not line.startswith("#"))
    columns = lines[header].split()
    rows = [line.split() for line in lines[header + 1:]]
    columns, rows = edit(columns, rows)
    path.write_text("\n".join(lines[:header] + [" ".join(columns)] + [" ".join(row) for row in rows]) + "\n")


def drop_column(name):
    def edit(columns, rows):
        index = columns.index(name)
        return columns[:index] + columns[index + 1:], [row[:index] + row[index + 1:] for row in rows]
    return edit


def drop_rows(name, value):
    def edit(columns, rows):
        return columns, [row for row in rows if row[columns.index(name)] != value]
    return edit


def set_value(row, name, text):
    def edit(columns, rows):
        rows[row][columns.index(name)] = text
        return columns, rows
    return edit


def extra_column(columns, rows):
    return columns + ["spare"], [row + ["0"] for row in rows]


def short_row(columns, rows):
    rows[3] = rows[3][:-1]
    return columns, rows


BROKEN = {
    "missing_file": ("loss.tbl", None, "loss.tbl: cannot open table"),
    "garbled_number": ("tank.tbl", set_value(2, "g_s", "0.0o2"), "g_s '0.0o2' is not a number"),
    "trailing_text": ("inductor.tbl", set_value(0, "l_h", "1e-9nH"), "is not a number"),
    "missing_column": ("tank.tbl", drop_column("lag_deg"), "missing column lag_deg"),
    "extra_column": ("buffer.tbl", extra_column, "extra column spare"),
    "short_row": ("bias.tbl", short_row, "3 values for 4 columns"),
    "missing_code": ("tank.tbl", drop_rows("code", "5"), "missing code 5"),
    "missing_loss_code": ("loss.tbl", drop_rows("code", "3"), "missing code 3"),
    "missing_trim": ("bias.tbl", drop_rows("trim", "2"), "missing trim 2"),
    "fractional_code": ("loss.tbl", set_value(1, "code", "1.5"), "not a whole number"),
    "one_level": ("tank.tbl", drop_rows("amp_v", "0.8"), "fewer than two amplitude levels"),
    "foreign_level": ("varactor.tbl", set_value(0, "amp_v", "0.3"), "not a level of tank.tbl"),
    "no_reference_vtune": ("varactor.tbl", drop_rows("vtune_v", "0.6"), "no rows at vtune_v 0.6"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_tables_stop_the_run(build, tmp_path, case):
    name, edit, message = BROKEN[case]
    tables = tmp_path / "tables"
    shutil.copytree(COUPLED, tables)
    if edit is None:
        (tables / name).unlink()
    else:
        rewrite(tables / name, edit)
    for top in (BENCH, REPORT):
        result = run_vvp(build(top), tables)
        assert result.returncode != 0
        assert message in result.stdout + result.stderr


def test_no_table_folder_stops_the_run(build):
    result = subprocess.run(["vvp", "-n", str(build(REPORT))], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no table folder" in result.stdout + result.stderr
