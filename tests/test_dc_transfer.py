import sys
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dc_transfer  # noqa: E402
import deck  # noqa: E402
import measure  # noqa: E402

import blocks  # noqa: E402  (on the path that dc_transfer sets)
import loop  # noqa: E402

VDD = 1.8
T = 781.25e-9
POINTS = 16


def record(codes, release_sample, source_offset, rotate=True):
    """A wrdata file of the run: bits, valid, ready, irst, four source nodes and the units' precharge, sixteen points a sample."""
    count = len(codes) * POINTS
    time = dc_transfer.RELEASE + np.arange(count) * T / POINTS
    sample = np.arange(count) // POINTS
    phase = np.arange(count) % POINTS
    codes = np.asarray(codes)[sample]
    bits = [np.where((codes >> shift) & 1, VDD, 0.0) for shift in (3, 2, 1, 0)]
    valid = np.where(phase == 8, VDD, 0.0)
    ready = np.where(sample >= 32, VDD, 0.0)
    irst = np.where(sample < release_sample, VDD, 0.0)
    node = np.where(sample < release_sample + 1, 1.0 + source_offset, 1.0)
    # data-weighted averaging: the run of code units from a pointer that the code advances
    pointer = np.concatenate([[0], np.cumsum(codes[::POINTS])[:-1]]) % 15
    if not rotate:
        pointer[:] = 0
    start = pointer[sample]
    precharge = (phase >= 8) & (phase <= 13)
    units = [np.where(precharge & ((unit - start) % 15 < codes), VDD, 0.0) for unit in range(15)]
    columns = bits + [valid, ready, irst] + [node] * 4 + units
    return np.column_stack([value for column in columns for value in (time, column)])


@pytest.fixture
def fake_runs(tmp_path, monkeypatch):
    """dc_transfer's main on a run folder whose ngspice writes known codes."""
    streams = {}

    def write(bench, folder, header, netlist, params):
        path = folder / "run.sp"
        path.write_text("")
        streams[path] = params
        return path

    def run(*decks):
        for path in decks:
            vdiff = streams[path]["vdiff"]
            samples = streams[path]["samples"]
            final = [4, 5] if vdiff < 0 else [11, 12]
            codes = [8] * 8 + [final[k % 2] for k in range(samples - 8)]
            np.savetxt(path.parent / "codes.txt", record(codes, 8, 0.05))
        return 1.0

    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(deck, "corner", lambda: (tmp_path / "header", tmp_path / "netlist", tmp_path))
    monkeypatch.setattr(deck, "write", write)
    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(blocks, "prepare", lambda folder, noise, mismatch: {})
    monkeypatch.setattr(blocks, "read", lambda runs: SimpleNamespace(lam=0.13))
    monkeypatch.setattr(loop, "run", lambda model, vin, pointer: np.where(np.arange(len(vin)) % 2, 5, 4) + 7 * (vin[0] > 0))
    return tmp_path


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_span_wake_and_release_error(fake_runs, capsys):
    assert dc_transfer.main(["--averaged", "32"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["mean_code_0"] == pytest.approx(4.5)
    assert printed["mean_code_1"] == pytest.approx(11.5)
    assert printed["span_pct_fs"] == pytest.approx(7 / 16 * 100)
    # the average is in the band once its 16 samples start at sample 8; codes are read at valid's middle
    assert printed["wake_us"] == pytest.approx((8 + 15 + 8.5 / POINTS) * T * 1e6, abs=1e-3)
    assert printed["release_error_pct"] == pytest.approx(5.0)
    assert printed["unit_use_spread_0"] <= 1 and printed["unit_use_spread_1"] <= 1
    # the stand-in model gives 4.5 and 11.5 against the record's 4.5 and 11.5
    assert printed["model_error_pct_fs"] == pytest.approx(0.0)


def test_short_record_fails(fake_runs, monkeypatch):
    def short_run(*decks):
        for path in decks:
            np.savetxt(path.parent / "codes.txt", record([8] * 20, 8, 0.0))
        return 1.0

    monkeypatch.setattr(deck, "run", short_run)
    with pytest.raises(measure.MeasureError):
        dc_transfer.main(["--averaged", "32"])


def test_stuck_loop_prints_the_whole_run(fake_runs, monkeypatch, capsys):
    def stuck_run(*decks):
        for path in decks:
            np.savetxt(path.parent / "codes.txt", record([15] * 48, 8, 0.0))
        return 1.0

    monkeypatch.setattr(deck, "run", stuck_run)
    dc_transfer.main(["--averaged", "32"])
    assert figures(capsys.readouterr().out)["wake_us"] == pytest.approx(48 * T * 1e6)


def test_set_params_replaces_once_and_refuses_missing():
    lines = ["title", ".param tclk=48n vdiff=0.2 samples=144", "r1 a b 1k"]
    assert deck.set_params(lines, {"vdiff": -0.2})[1] == ".param tclk=48n vdiff=-0.2 samples=144"
    with pytest.raises(ValueError):
        deck.set_params(lines, {"vin": 0.1})


def offset_model(offsets):
    """A stand-in model that gives the record's codes with one code added every 1/offset samples, per input."""
    def run(model, vin, pointer):
        base = np.where(np.arange(len(vin)) % 2, 5, 4) + 7 * (vin[0] > 0)
        offset = offsets[int(vin[0] > 0)]
        every = int(round(1 / abs(offset)))
        return base + np.sign(offset) * (np.arange(len(vin)) % every == 0)
    return run


@pytest.mark.parametrize("offsets, worst", [((0.25, -0.5), 0.5), ((-0.5, 0.25), 0.5), ((-0.25, 0.125), 0.25)])
def test_model_error_takes_the_worst_input_in_either_direction(fake_runs, monkeypatch, capsys, offsets, worst):
    monkeypatch.setattr(loop, "run", offset_model(offsets))
    dc_transfer.main(["--averaged", "32"])
    printed = figures(capsys.readouterr().out)
    assert printed["model_mean_code_0"] == pytest.approx(4.5 + offsets[0])
    assert printed["model_mean_code_1"] == pytest.approx(11.5 + offsets[1])
    assert printed["model_error_pct_fs"] == pytest.approx(worst / measure.FULL_SCALE * 100, abs=1e-3)


@pytest.mark.parametrize("rotated", [(True, False), (False, True)])
def test_units_in_a_fixed_order_give_a_spread_above_one(fake_runs, monkeypatch, capsys, rotated):
    def run(*decks):
        for path, rotate in zip(decks, rotated):
            final = [4, 5] if streams_input(path) < 0 else [11, 12]
            codes = [8] * 8 + [final[k % 2] for k in range(40)]
            np.savetxt(path.parent / "codes.txt", record(codes, 8, 0.05, rotate=rotate))
        return 1.0

    def streams_input(path):
        return -0.2 if path.parent.name == "input0" else 0.2

    monkeypatch.setattr(deck, "run", run)
    dc_transfer.main(["--averaged", "32"])
    printed = figures(capsys.readouterr().out)
    # codes 4 and 5 from unit 0 every sample: units 0 to 3 in all 32, units 5 to 14 in none
    assert printed[f"unit_use_spread_{rotated.index(False)}"] == 32
    assert printed[f"unit_use_spread_{rotated.index(True)}"] <= 1
    assert printed["unit_use_spread"] == 32


def test_clock_stimulus_edges():
    lines = dc_transfer.clock_stimulus(100e-9).splitlines()
    times = [float(line.split()[0]) for line in lines]
    states = [line.split()[1] for line in lines]
    assert states == ["0s", "1s", "0s", "1s", "0s", "1s"]
    assert times[1] == pytest.approx(0.51e-9)
    # a rising edge every clock period, a falling edge half a period after each
    assert times[3] - times[1] == pytest.approx(48.828125e-9)
    assert times[2] - times[1] == pytest.approx(48.828125e-9 / 2)
    assert times[-1] <= 100e-9
