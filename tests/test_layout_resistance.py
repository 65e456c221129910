import importlib.util
import os

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("layout_resistance",
                                              os.path.join(ROOT, "scripts", "layout_resistance.py"))
layout_resistance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_resistance)

LAYERS = layout_resistance.LAYERS
PIN_Y = -4.0


def cuts(x1, y1, x2, y2, pitch_x=0.41, pitch_y=0.48):
    found = []
    x = x1
    while x + 0.19 <= x2 + 1e-9:
        y = y1
        while y + 0.19 <= y2 + 1e-9:
            found.append(("Via1", x, y, x + 0.19, y + 0.19))
            y += pitch_y
        x += pitch_x
    return found


def tail(x, gate, strap="wide"):
    """An NMOS with its gate labelled, its source pad and a Metal2 strap down to a vss pin."""
    shapes = [("Activ", x, 0, x + 5, 2), ("GatPoly", x + 3.3, -0.3, x + 3.7, 2.8),
              ("Cont", x + 3.42, 2.47, x + 3.58, 2.63), ("Metal1", x + 3.3, 2.35, x + 3.7, 2.8),
              ("Metal1", x + 0.2, 0.2, x + 3.1, 1.8), ("Metal1", x + 3.9, 0.2, x + 4.8, 1.8),
              ("Cont", x + 4.27, 0.92, x + 4.43, 1.08)]
    shapes += [("Cont", x + cx - 0.08, cy - 0.08, x + cx + 0.08, cy + 0.08)
               for cx in (0.6, 1.6, 2.6) for cy in (0.6, 1.4)]
    if strap == "wide":
        shapes += cuts(x + 0.3, 0.3, x + 3.0, 1.7)
        shapes.append(("Metal2", x + 0.2, PIN_Y - 0.5, x + 3.1, 1.8))
    else:
        shapes += [("Via1", x + 1.555, 0.905, x + 1.745, 1.095), ("Metal1", x + 1.5, 0.85, x + 1.8, 1.15)]
        shapes.append(("Metal2", x + 1.5, PIN_Y - 0.5, x + 1.8, 1.15))
    texts = [("Metal1", gate, x + 3.5, 2.6), ("Metal2", "vss", x + 1.65, PIN_Y)]
    return shapes, texts


def draw(tmp_path, parts, name="case.gds", drop=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for shapes, texts in parts:
        for layer, x1, y1, x2, y2 in shapes:
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        for layer, text, x, y in texts:
            if text not in drop:
                index = layout.layer(LAYERS[layer][0], layout_resistance.LABEL_DATATYPE)
                top.shapes(index).insert(db.DText(text, db.DTrans(x, y)))
    path = str(tmp_path / name)
    layout.write(path)
    return path


def run(path, capsys, *options):
    status = layout_resistance.main([path, *options])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        if name.endswith("_ohm"):
            figures[name] = float(value)
    return status, figures, captured.err


def test_wide_strap_and_cut_array_pass(tmp_path, capsys):
    path = draw(tmp_path, [tail(0, "vbn_i"), tail(10, "vbn_q")])
    status, figures, _ = run(path, capsys)
    assert status == 0
    assert set(figures) == {"core_i_return_ohm", "core_q_return_ohm"}
    assert 0.3 < figures["core_i_return_ohm"] < 1.0
    assert figures["core_q_return_ohm"] == pytest.approx(figures["core_i_return_ohm"])


def test_single_cut_fails_at_its_hand_count(tmp_path, capsys):
    path = draw(tmp_path, [tail(0, "vbn_i"), tail(10, "vbn_q", strap="single")])
    status, figures, _ = run(path, capsys)
    assert status == 1
    assert figures["core_i_return_ohm"] < 1.0

    # one Via1 cut and a 0.3 um Metal2 strap from the cut to the pin
    hand = 9.0 + 0.088 * (1.0 - PIN_Y) / 0.3
    assert figures["core_q_return_ohm"] == pytest.approx(hand, rel=0.03)


def test_worst_values_raise_the_cut(tmp_path, capsys):
    path = draw(tmp_path, [tail(0, "vbn_i"), tail(10, "vbn_q", strap="single")])
    _, figures, _ = run(path, capsys, "--values", "worst")
    hand = 20.0 + 0.103 * (1.0 - PIN_Y) / 0.3
    assert figures["core_q_return_ohm"] == pytest.approx(hand, rel=0.03)


def test_nearest_pin_is_taken(tmp_path, capsys):
    # a thin link joins the two halves, so each tail also reaches the far pin
    link = ([("Metal2", 1.5, PIN_Y - 0.5, 11.8, PIN_Y - 0.2)], [])
    path = draw(tmp_path, [tail(0, "vbn_i"), tail(10, "vbn_q"), link])
    status, figures, _ = run(path, capsys)
    assert status == 0
    assert figures["core_q_return_ohm"] < 1.0


def test_missing_pin_label_fails(tmp_path, capsys):
    path = draw(tmp_path, [tail(0, "vbn_i"), tail(10, "vbn_q")], drop=("vss",))
    status, figures, error = run(path, capsys)
    assert status == 2 and not figures
    assert "no vss label" in error


def test_missing_gate_label_fails(tmp_path, capsys):
    path = draw(tmp_path, [tail(0, "vbn_i"), tail(10, "vbn_q")], drop=("vbn_q",))
    status, _, error = run(path, capsys)
    assert status == 2
    assert "no vbn_q label" in error


def test_pin_on_another_net_fails(tmp_path, capsys):
    shapes, texts = tail(10, "vbn_q")
    shapes = [shape for shape in shapes if shape[0] != "Via1"]
    path = draw(tmp_path, [tail(0, "vbn_i"), (shapes, texts)])
    status, _, error = run(path, capsys)
    assert status == 2
    assert "no vss pin reaches" in error


def test_label_off_metal_fails(tmp_path, capsys):
    stray = ([], [("Metal3", "vss", 30.0, 30.0)])
    path = draw(tmp_path, [tail(0, "vbn_i"), tail(10, "vbn_q"), stray])
    status, _, error = run(path, capsys)
    assert status == 2
    assert "sits on no Metal3" in error


def test_missing_and_unreadable_files_fail(tmp_path, capsys):
    status, _, error = run(str(tmp_path / "absent.gds"), capsys)
    assert status == 2 and "no layout" in error
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    status, _, error = run(str(garbled), capsys)
    assert status == 2 and "cannot read" in error
