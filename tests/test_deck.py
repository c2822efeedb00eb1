import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import deck  # noqa: E402


def test_inline_reads_project_includes_and_sets_root(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    (tmp_path / "part.spice").write_text("r1 a b 1k\n.model m d_cosim simulation=\"$ROOT/x.so\"\n")
    top = tmp_path / "top.sp"
    top.write_text("title\n.include part.spice\n.include /elsewhere/models.lib\n")
    lines = deck.inline(top)
    assert lines[1] == "r1 a b 1k"
    assert f'simulation="{tmp_path}/x.so"' in lines[2]
    assert lines[3] == ".include /elsewhere/models.lib"


def test_inline_refuses_a_loop(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    (tmp_path / "a.sp").write_text(".include a.sp\n")
    with pytest.raises(ValueError):
        deck.inline(tmp_path / "a.sp")


def test_kit_cells_adds_only_missing_ones(tmp_path, monkeypatch):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\nx0 a b c d\n.ends\n"
                   ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nx0 a b c d\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setattr(deck, "KIT_SPICE", kit)
    lines = ["x1 a 0 0 vdd vdd b sky130_fd_sc_hd__inv_2", "x2 b 0 0 vdd vdd c sky130_fd_sc_hd__inv_1"]
    found = deck.kit_cells(lines, netlist)
    assert found[0].startswith(".subckt sky130_fd_sc_hd__inv_2")
    assert not any("inv_1" in line for line in found)


def test_kit_cells_unknown_cell_fails(tmp_path, monkeypatch):
    kit = tmp_path / "kit.spice"
    kit.write_text("")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    monkeypatch.setattr(deck, "KIT_SPICE", kit)
    with pytest.raises(SystemExit):
        deck.kit_cells(["x1 a b sky130_fd_sc_hd__nokit_9"], netlist)


def test_corner_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        deck.corner()
