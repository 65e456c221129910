import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_band_bank_matches_its_generator(tmp_path):
    fresh = tmp_path / "band_bank.spice"
    subprocess.run(["tclsh", str(ROOT / "cells" / "band_bank.tcl"), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "cells" / "band_bank.spice").read_text()
