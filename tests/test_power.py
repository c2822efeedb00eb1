import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import deck  # noqa: E402
import measure  # noqa: E402
import power  # noqa: E402

VDD = 1.8
T = 781.25e-9
POINTS = 16


def record(samples, ready_from):
    """A wrdata file of four code bits, valid and ready, with codes that alternate between 5 and 6."""
    count = samples * POINTS
    time = 100e-9 + np.arange(count) * T / POINTS
    sample = np.arange(count) // POINTS
    codes = np.where(sample % 2, 6, 5)
    bits = [np.where((codes >> shift) & 1, VDD, 0.0) for shift in (3, 2, 1, 0)]
    valid = np.where(np.arange(count) % POINTS == 8, VDD, 0.0)
    ready = np.where(sample >= ready_from, VDD, 0.0)
    return np.column_stack([value for column in bits + [valid, ready] for value in (time, column)])


@pytest.fixture
def fake_runs(tmp_path, monkeypatch):
    """power's main on run folders whose ngspice prints known figures and writes known codes."""
    logs = {"power": "release_uw = 90.0\nlogic_uw = 30.0\n",
            "power_cosim": "analog_release_uw = 61.0\nanalog_ready_uw = 58.5\n"}
    ready_from = {"power": 32, "power_cosim": 32}
    written = {}
    given = {}

    def write(bench, folder, header, netlist, params=None, kit_from_netlist=False):
        assert kit_from_netlist
        path = folder / "run.sp"
        path.write_text("")
        written[path] = bench
        given[bench] = params
        return path

    def run(*decks):
        for path in decks:
            bench = written[path]
            path.with_suffix(".log").write_text(logs[bench])
            samples = power.RECORD if bench == "power" else power.SETTLED
            np.savetxt(path.parent / "codes.txt", record(samples, ready_from[bench]))
        return 1.0

    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(deck, "corner", lambda: (tmp_path / "header", tmp_path / "netlist", tmp_path))
    monkeypatch.setattr(deck, "write", write)
    monkeypatch.setattr(deck, "run", run)
    return logs, ready_from, given


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_settling_moves_the_release_total(fake_runs, capsys):
    assert power.main() == 0
    # the d_cosim deck's window after ready starts at the count that the record is checked against
    assert fake_runs[2]["power_cosim"] == {"samples": power.SETTLED, "ready_samples": power.READY}
    printed = figures(capsys.readouterr().out)
    assert printed["active_uw"] == pytest.approx(87.5)
    assert printed["settling_uw"] == pytest.approx(-2.5)
    assert printed["analog_uw"] == pytest.approx(60.0)
    assert printed["cosim_analog_error_uw"] == pytest.approx(1.0)


def test_settling_upward_adds():
    assert power.active_power(90.0, 58.5, 61.0) == pytest.approx(92.5)
    assert power.active_power(90.0, 61.0, 58.5) == pytest.approx(87.5)


def test_missing_figure_fails(fake_runs):
    logs, _, _ = fake_runs
    logs["power_cosim"] = "analog_release_uw = 61.0\n"
    with pytest.raises(measure.MeasureError):
        power.main()


def test_garbled_figure_fails(fake_runs):
    logs, _, _ = fake_runs
    logs["power"] = "release_uw = nan\nlogic_uw = 30.0\n"
    with pytest.raises(measure.MeasureError):
        power.main()


def test_ready_in_the_short_record_fails(fake_runs):
    _, ready_from, _ = fake_runs
    ready_from["power"] = 12
    with pytest.raises(measure.MeasureError):
        power.main()


@pytest.mark.parametrize("sample", [31, 33, 60])
def test_ready_off_its_count_in_the_settled_record_fails(fake_runs, sample):
    _, ready_from, _ = fake_runs
    ready_from["power_cosim"] = sample
    with pytest.raises(measure.MeasureError):
        power.main()


def test_kit_cell_outside_the_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    lines = ["x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1", "x2 a b 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1"]
    with pytest.raises(SystemExit, match="nand2_1"):
        deck.kit_cells(lines, netlist, from_netlist=True)
    assert deck.kit_cells(lines[:1], netlist, from_netlist=True) == []
