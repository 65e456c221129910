import importlib.util
import os

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("wiring_estimate", os.path.join(ROOT, "scripts", "wiring_estimate.py"))
wiring_estimate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wiring_estimate)

LAYERS = wiring_estimate.resistance.LAYERS


def draw(tmp_path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    path = str(tmp_path / "case.gds")
    layout.write(path)
    return path


def region(x1, y1, x2, y2):
    return db.Region(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))


def strap(paths, length):
    net = paths.net_at("Metal2", 0.5, 0.5)
    return paths.between(net, ("Metal2", region(0, 0, 1, 1)), ("Metal2", region(length - 1, 0, length, 1)))


def test_strap_counts_its_squares_in_both_directions(tmp_path):
    paths = wiring_estimate.Paths(draw(tmp_path, [("Metal2", 0, 0, 11, 1)]), "typical")
    net = paths.net_at("Metal2", 0.5, 0.5)
    forward = paths.between(net, ("Metal2", region(0, 0, 1, 1)), ("Metal2", region(10, 0, 11, 1)))
    backward = paths.between(net, ("Metal2", region(10, 0, 11, 1)), ("Metal2", region(0, 0, 1, 1)))
    # 10 squares between the ends at 88 mohm/sq, within the ends' own spread
    assert forward == pytest.approx(0.88, rel=0.1)
    assert backward == pytest.approx(forward, rel=1e-6)


def test_single_cut_against_an_array(tmp_path):
    single = [("Metal2", 0, 0, 1, 1), ("Via2", 0.405, 0.405, 0.595, 0.595), ("Metal3", 0, 0, 1, 1)]
    paths = wiring_estimate.Paths(draw(tmp_path, single), "typical")
    net = paths.net_at("Metal2", 0.5, 0.5)
    one = paths.between(net, ("Metal2", region(0, 0, 1, 1)), ("Metal3", region(0, 0, 1, 1)))
    assert one == pytest.approx(9.0, rel=0.05)

    array = [("Metal2", 0, 0, 1, 1), ("Metal3", 0, 0, 1, 1)]
    array += [("Via2", x, y, x + 0.19, y + 0.19) for x in (0.1, 0.51) for y in (0.1, 0.58)]
    paths = wiring_estimate.Paths(draw(tmp_path, array), "typical")
    net = paths.net_at("Metal2", 0.5, 0.5)
    four = paths.between(net, ("Metal2", region(0, 0, 1, 1)), ("Metal3", region(0, 0, 1, 1)))
    assert four == pytest.approx(9.0 / 4, rel=0.05)


def test_missing_end_fails(tmp_path):
    paths = wiring_estimate.Paths(draw(tmp_path, [("Metal2", 0, 0, 11, 1)]), "typical")
    net = paths.net_at("Metal2", 0.5, 0.5)
    with pytest.raises(wiring_estimate.resistance.ResistanceError):
        paths.between(net, ("Metal2", region(0, 0, 1, 1)), ("Metal3", region(0, 0, 1, 1)))
    with pytest.raises(wiring_estimate.resistance.ResistanceError):
        paths.net_at("Metal2", 20, 20)


def test_netlist_moves_terminals_and_scales(tmp_path):
    source = tmp_path / "qvco_extracted.spice"
    source.write_text("* case\n.subckt qvco i_tp i_tn vss\n"
                      "xosc_i_xcore_xmsw_p i_tp i_tn xosc_i_xcore_sp vss sg13_lv_nmos w=2u\n"
                      "xosc_i_xbank_xcb0 xosc_i_xbank_b0 i_tn cap_cmim w=8u l=8u\n"
                      "Cw0 i_tp i_tn 1e-15\n.ends\n")
    target = tmp_path / "qvco_wired.spice"
    results = [("i_tp_core", "i_tp", "i_tp_core", 2.0), ("i_sp", "xosc_i_xcore_sp_msw", "xosc_i_xcore_sp", 1.0)]
    wiring_estimate.write_netlist(str(source), str(target), results, 1.5, "case.gds")
    lines = target.read_text().splitlines()
    assert lines[0].startswith("* written by scripts/wiring_estimate.py")
    assert "xosc_i_xcore_xmsw_p i_tp_core i_tn_core xosc_i_xcore_sp_msw vss sg13_lv_nmos w=2u" in lines
    assert "xosc_i_xbank_xcb0 xosc_i_xbank_b0 i_tn_cb0 cap_cmim w=8u l=8u" in lines
    assert "Cw0 i_tp i_tn 1e-15" in lines
    assert "rwire_i_tp_core i_tp i_tp_core 3" in lines
    assert lines.index("rwire_i_sp xosc_i_xcore_sp_msw xosc_i_xcore_sp 1.5") < lines.index(".ends")


def test_netlist_without_subcircuit_fails(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text("Cw0 a b 1e-15\n")
    with pytest.raises(wiring_estimate.resistance.ResistanceError):
        wiring_estimate.write_netlist(str(source), str(tmp_path / "out.spice"), [], 1.0, "case.gds")
