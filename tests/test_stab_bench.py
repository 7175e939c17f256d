from metia import stab_bench

CELLS = """.subckt metia_tia_core vdd vss inp inn outp outn vcm vcmfb range ib
XM1 outp inp sp vss sg13_lv_nmos w=60u l=1u ng=6 m=1
XM2 outn inn sn vss sg13_lv_nmos w=60u l=1u ng=6 m=1
.ends
"""


def test_deck_includes_header_cells_and_loop_in_order():
    deck = stab_bench.compose("title", "h.spice", "c.spice", "l.spice", ".end")
    lines = deck.splitlines()
    assert lines[0] == "title"
    assert lines[1:4] == [".include h.spice", ".include c.spice", ".include l.spice"]
    assert lines[-1] == ".end"


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    assert stab_bench.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_netlist_without_core_fails(monkeypatch, tmp_path, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt metia_bias vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stab_bench.main() == 1
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "stab.sp").exists()


def test_loop_copy_is_written_beside_the_deck(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(stab_bench.subprocess, "run", lambda *a, **k: type("Done", (), {"returncode": 1, "stdout": "", "stderr": "boom"})())
    assert stab_bench.main() == 1
    assert "XM1 outp gp sp vss" in (tmp_path / "metia_tia_core_loop.spice").read_text()
    assert (tmp_path / "stab.sp").read_text().startswith("metia stab")
