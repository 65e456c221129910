import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "magic_bank_units.spice")


def generate(tmp_path, magic):
    output = tmp_path / "qvco_extracted.spice"
    result = subprocess.run(["tclsh", os.path.join(ROOT, "scripts", "qvco_extracted.tcl"), str(magic), str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    text = output.read_text() if output.exists() else ""
    return result.returncode, text, result.stderr


@pytest.fixture(autouse=True)
def tclsh():
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is missing")


def test_bank_nets_named_from_switch_and_plate(tmp_path):
    status, text, _ = generate(tmp_path, CASE)
    assert status == 0
    lines = text.splitlines()
    assert "Cw0 xosc_i_xbank_a1 vss 2.5e-15" in lines
    assert "Cw1 xosc_i_xbank_b2 i_tn 1.5e-15" in lines
    assert "Rfloat0 net_77_77 0 1e15" in lines


def test_divider_node_named_from_its_resistors(tmp_path):
    status, text, _ = generate(tmp_path, CASE)
    assert status == 0
    assert "Cw3 xosc_q_xvaractor_mid_p vss 0.3e-15" in text.splitlines()


def test_divider_node_between_other_nets_fails(tmp_path):
    magic = tmp_path / "divider.spice"
    magic.write_text(open(CASE).read().replace("X50 net_50_50 xosc_q_xvaractor_gp", "X50 net_50_50 vtune"))
    status, _, message = generate(tmp_path, magic)
    assert status != 0 and "net_50_50" in message


def test_schematic_flattened_with_signoff_names(tmp_path):
    status, text, _ = generate(tmp_path, CASE)
    assert status == 0
    devices = [line for line in text.splitlines() if line.startswith("x")]
    assert len(devices) == 122
    assert "xosc_q_xcore_xmsw_p q_tp q_tn xosc_q_xcore_sp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=48 pre_layout=0 " \
        "as=0.4p ad=0.38p ps=2.4u pd=2.38u" in devices
    assert "xosc_q_xcore_xrcp_n i_tp xosc_q_xcore_cng vss rppd w=6u l=0.5u" in devices
    assert text.splitlines()[2].startswith(".subckt qvco i_tp i_tn q_tp q_tn vbn_i vbn_q")


def test_fingers_summed_whichever_way_round(tmp_path):
    status, text, _ = generate(tmp_path, CASE)
    assert status == 0
    lines = text.splitlines()
    assert "xosc_i_xbank_xmsw1 xosc_i_xbank_a1 band1 xosc_i_xbank_b1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=16 " \
        "pre_layout=0 as=0.38p ad=0.38p ps=2.38u pd=2.38u" in lines
    assert "xosc_q_xvaractor_xvar_n vss xosc_q_xvaractor_gn vss vss sg13_lv_pmos w=1u l=0.5u ng=1 m=48 " \
        "pre_layout=0 as=0.19p ad=0.19p ps=1.38u pd=1.38u" in lines


def test_fingers_short_of_ng_fail(tmp_path):
    magic = tmp_path / "short.spice"
    magic.write_text("".join(line for line in open(CASE) if " q_tp q_tn xosc_q_xcore_sp " not in line))
    status, _, message = generate(tmp_path, magic)
    assert status != 0 and "xosc_q_xcore_xmsw_p 24 fingers" in message


def test_device_without_fingers_fails(tmp_path):
    magic = tmp_path / "missing.spice"
    magic.write_text("".join(line for line in open(CASE) if " xosc_q_xvaractor_gn " not in line))
    status, _, message = generate(tmp_path, magic)
    assert status != 0 and "no finger of xosc_q_xvaractor_xvar_n" in message


def test_switch_between_two_a_nets_fails(tmp_path):
    magic = tmp_path / "crossed.spice"
    magic.write_text(open(CASE).read().replace("X3 net_10_30 i_tn", "X3 i_tp net_10_30"))
    status, _, message = generate(tmp_path, magic)
    assert status != 0 and "no unit's a and b" in message


def test_netlist_without_capacitance_fails(tmp_path):
    magic = tmp_path / "bare.spice"
    magic.write_text("".join(line for line in open(CASE) if not line.startswith(("Cw", "Rfloat"))))
    assert generate(tmp_path, magic)[0] != 0


def test_missing_netlist_fails(tmp_path):
    assert generate(tmp_path, tmp_path / "none.spice")[0] != 0
