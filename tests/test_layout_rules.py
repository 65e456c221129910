import importlib.util
import os

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("layout_rules", os.path.join(ROOT, "scripts", "layout_rules.py"))
layout_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_rules)

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


@pytest.fixture
def layer_file(tmp_path):
    entries = "".join(f"<properties><name>{name}.drawing</name><source>{layer}/{datatype}@1</source></properties>"
                      for name, (layer, datatype) in LAYERS.items())
    path = tmp_path / "layers.lyp"
    path.write_text(f"<?xml version=\"1.0\"?><layer-properties>{entries}</layer-properties>")
    return str(path)


def draw(tmp_path, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = str(tmp_path / name)
    layout.write(path)
    return path


def check(path, layer_file, capsys):
    status = layout_rules.main([path, "--layers", layer_file])
    return status, capsys.readouterr().out


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def test_latchup_near_tie_passes(tmp_path, layer_file, capsys):
    path = draw(tmp_path, [("Activ", 0, 0, 2, 2)] + tie(19, 0))
    assert check(path, layer_file, capsys) == (0, "violations = 0\n")


def test_latchup_far_tie_reported_at_its_place(tmp_path, layer_file, capsys):
    # only the part of the area beyond 20 um, x below 5, is reported
    strip = [("Activ", 25, -2, 26, 4), ("pSD", 24.9, -2.1, 26.1, 4.1)]
    path = draw(tmp_path, [("Activ", 0, 0, 6, 2)] + strip)
    status, out = check(path, layer_file, capsys)
    assert status == 1
    assert "LU.b: N+ area at (2.500, 1.000)" in out


def test_latchup_diagonal_distance(tmp_path, layer_file, capsys):
    # 15 um in x and y is 21.2 um away, which a square reach would miss
    path = draw(tmp_path, [("Activ", 0, 0, 0.5, 0.5)] + tie(15.5, 15.5))
    status, out = check(path, layer_file, capsys)
    assert status == 1 and "LU.b" in out


def test_latchup_ignores_wells_and_ties(tmp_path, layer_file, capsys):
    path = draw(tmp_path, [("NWell", -1, -1, 5, 5), ("Activ", 0, 0, 2, 2)] + tie(40, 0))
    assert check(path, layer_file, capsys)[0] == 0


def pair(layer, width, space, run, neighbour=0.16):
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + neighbour)]


@pytest.mark.parametrize("layer, width, space, run", [
    ("Metal1", 0.5, 0.23, 5.0),
    ("Metal1", 0.28, 0.19, 5.0),
    ("Metal1", 0.5, 0.19, 0.9),
    ("Metal3", 0.5, 0.25, 5.0),
    ("Metal4", 12.0, 0.65, 12.0),
    ("Metal2", 12.0, 0.5, 9.0),
    ("TopMetal2", 6.0, 5.2, 60.0),
    ("TopMetal2", 6.0, 3.0, 40.0),
])
def test_wide_spacing_passes(tmp_path, layer_file, capsys, layer, width, space, run):
    path = draw(tmp_path, pair(layer, width, space, run))
    assert check(path, layer_file, capsys) == (0, "violations = 0\n")


@pytest.mark.parametrize("layer, width, space, run, place", [
    ("Metal1", 0.5, 0.20, 5.0, "(2.500, 0.600)"),
    ("Metal2", 0.5, 0.22, 5.0, "(2.500, 0.610)"),
    ("Metal5", 0.5, 0.22, 5.0, "(2.500, 0.610)"),
    ("Metal3", 12.0, 0.5, 12.0, "(6.000, 12.250)"),
    ("TopMetal2", 6.0, 4.0, 60.0, "(30.000, 8.000)"),
])
def test_wide_spacing_reported_at_its_place(tmp_path, layer_file, capsys, layer, width, space, run, place):
    path = draw(tmp_path, pair(layer, width, space, run))
    status, out = check(path, layer_file, capsys)
    assert status == 1
    assert f"{layer} space" in out and place in out


def test_wide_spacing_either_order(tmp_path, layer_file, capsys):
    shapes = [("Metal2", 0, 0, 5, 0.2), ("Metal2", 0, 0.42, 5, 1.42)]
    status, out = check(draw(tmp_path, shapes), layer_file, capsys)
    assert status == 1 and "Metal2 space: 0.220" in out


def test_missing_gds_fails(tmp_path, layer_file, capsys):
    assert check(str(tmp_path / "none.gds"), layer_file, capsys)[0] == 2


def test_garbled_gds_fails(tmp_path, layer_file, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    assert check(str(path), layer_file, capsys)[0] == 2


def test_empty_gds_fails(tmp_path, layer_file, capsys):
    assert check(draw(tmp_path, []), layer_file, capsys)[0] == 2


def test_missing_layer_map_fails(tmp_path, capsys):
    path = draw(tmp_path, [("Metal1", 0, 0, 1, 1)])
    assert check(path, str(tmp_path / "none.lyp"), capsys)[0] == 2


def test_layer_map_without_a_layer_fails(tmp_path, capsys):
    path = tmp_path / "short.lyp"
    path.write_text("<layer-properties><properties><name>Metal1.drawing</name><source>8/0@1</source>"
                    "</properties></layer-properties>")
    assert check(draw(tmp_path, [("Metal1", 0, 0, 1, 1)]), str(path), capsys)[0] == 2
