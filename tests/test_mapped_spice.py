import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import mapped_spice  # noqa: E402

KIT = ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n"


def module(cells):
    return {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "q": {"direction": "output", "bits": [4, 5]}},
        "cells": cells,
    }


def nand(a, b, y):
    return {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [a], "B": [b], "Y": [y]}}


def test_pins_follow_the_kit_order_with_supplies_inside():
    text = mapped_spice.write(module({"g": nand(2, 3, 4), "h": nand(4, 2, 5)}), "top",
                              mapped_spice.kit_pins(KIT), ["a", "b", "q"])
    lines = text.splitlines()
    assert lines[0] == ".subckt top a b q1 q0 vdd vss"
    assert lines[1] == "x0 a b vss vss vdd vdd q0 sky130_fd_sc_hd__nand2_1"
    assert lines[2] == "x1 q0 a vss vss vdd vdd q1 sky130_fd_sc_hd__nand2_1"


def test_port_left_out_of_the_order_fails():
    with pytest.raises(ValueError):
        mapped_spice.write(module({}), "top", mapped_spice.kit_pins(KIT), ["a", "q"])


def test_constant_pin_fails():
    with pytest.raises(ValueError):
        mapped_spice.write(module({"g": nand("0", 3, 4)}), "top", mapped_spice.kit_pins(KIT), ["a", "b", "q"])


def test_unknown_cell_fails(tmp_path):
    bad = module({"g": {"type": "nokit_nand", "connections": {}}})
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"modules": {"eupnix_ctrl": bad}}))
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    with pytest.raises(SystemExit):
        mapped_spice.main([str(path), str(kit), str(tmp_path / "out.spice"), "--order", "a b q"])
