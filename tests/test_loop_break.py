import subprocess
import sys
from pathlib import Path

import pytest

from metia import loop_break

ROOT = Path(__file__).resolve().parents[1]

CORE = """** sch_path: cells/metia_tia_core.sch
.subckt metia_tia_core vdd vss inp inn outp outn vcm vcmfb range ib
XM1 outp inp sp vss sg13_lv_nmos w=60u l=1u ng=6 m=1
XM2 outn inn sn vss sg13_lv_nmos w=60u l=1u ng=6 m=1
XRf outp inp vss rppd w=1e-6 l=3.6e-6 m=1 b=0
XCw inp vss cparasitic C=20f
.ends
"""


def test_pair_gates_move_to_new_ports():
    text = loop_break.open_loop(CORE)
    assert ".subckt metia_tia_core_loop vdd vss inp inn outp outn vcm vcmfb range ib gp gn" in text
    assert "XM1 outp gp sp vss sg13_lv_nmos" in text
    assert "XM2 outn gn sn vss sg13_lv_nmos" in text
    # the feedback network and the wire load stay on the input
    assert "XRf outp inp vss rppd" in text
    assert "XCw inp vss cparasitic" in text


def test_missing_pair_device_fails():
    broken = CORE.replace("XM2 outn inn sn", "XM2 outn vss sn")
    with pytest.raises(ValueError, match="pair devices"):
        loop_break.open_loop(broken)


def test_pair_in_pieces_moves_every_piece():
    split = CORE.replace("XM1 outp inp sp vss sg13_lv_nmos w=60u", "XM1a outp inp sp vss sg13_lv_nmos w=30u\nXM1b outp inp sp vss sg13_lv_nmos w=30u")
    split = split.replace("XM2 outn inn sn vss sg13_lv_nmos w=60u", "XM2a outn inn sn vss sg13_lv_nmos w=30u\nXM2b outn inn sn vss sg13_lv_nmos w=30u")
    text = loop_break.open_loop(split)
    assert text.count(" gp sp vss sg13_lv_nmos") == 2
    assert text.count(" gn sn vss sg13_lv_nmos") == 2


def test_unequal_pieces_fail():
    uneven = CORE.replace("XM1 outp inp sp vss sg13_lv_nmos w=60u", "XM1a outp inp sp vss sg13_lv_nmos w=30u\nXM1b outp inp sp vss sg13_lv_nmos w=30u")
    with pytest.raises(ValueError, match="pair devices"):
        loop_break.open_loop(uneven)


def test_missing_cell_fails_with_exit_code(tmp_path):
    source = tmp_path / "other.spice"
    source.write_text(".subckt other a b\n.ends\n")
    done = subprocess.run([sys.executable, "-m", "metia.loop_break", str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "not found" in done.stderr
    assert not (tmp_path / "out.spice").exists()
