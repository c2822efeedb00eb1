import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import stability  # noqa: E402


def two_pole_margin(gain=1000.0, first=1e3, second=1e6):
    frequency = np.logspace(3, 8, 200001)
    magnitude = gain / np.sqrt((1 + (frequency / first) ** 2) * (1 + (frequency / second) ** 2))
    unity = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second)), unity


@pytest.fixture(scope="module")
def loops(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    deck = folder / "two_pole_loop.sp"
    deck.write_text((CASES / "two_pole_loop.sp").read_text())
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True)
    return stability.read_loops(folder / "loop_gain.txt")


def test_two_pole_known_margin(loops):
    margin, unity = stability.phase_margin(*loops[0])
    expected, expected_unity = two_pole_margin()
    assert margin == pytest.approx(expected, abs=0.1)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_inverted_loop_prints_zero(loops):
    assert stability.phase_margin(*loops[1]) == (0.0, 0.0)


def test_main_prints_the_worse_loop(loops, tmp_path, monkeypatch, capsys):
    frequency, gain = loops[0]
    slower = gain / (1 + 1j * frequency / 3e5)
    data = np.column_stack([frequency, gain.real, gain.imag, frequency, slower.real, slower.imag])
    for order in (data, data[:, [3, 4, 5, 0, 1, 2]]):
        np.savetxt(tmp_path / "loop_gain.txt", order)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        stability.main()
        printed = capsys.readouterr().out
        worse = stability.phase_margin(frequency, slower)[0]
        assert f"pm_deg = {worse:.3f}" in printed
        assert worse < stability.phase_margin(frequency, gain)[0]


def test_loop_below_unity_prints_zero():
    frequency = np.logspace(3, 6, 50)
    assert stability.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e4)) == (0.0, 0.0)


def test_garbled_or_missing_record_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("1 2\n3 4\n5 6\n")
    with pytest.raises(stability.LoopError):
        stability.read_loops(tmp_path / "bad.txt")
    with pytest.raises(stability.LoopError):
        stability.read_loops(tmp_path / "none.txt")


def test_later_crossing_counts():
    # a resonance at 5 MHz lifts the loop back above unity near -172 degrees after its first crossing
    frequency = np.logspace(3, 9, 6001)
    base = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 3e6))
    ratio = frequency / 5e6
    gain = base / (1 - ratio**2 + 1j * ratio / 20)
    magnitude = np.abs(gain)
    assert np.count_nonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1)) == 3
    margin, _ = stability.phase_margin(frequency, gain)
    assert margin == pytest.approx(8.0, abs=1.0)
    assert stability.phase_margin(frequency, base)[0] == pytest.approx(72.4, abs=0.5)


def two_pole(frequency, second, gain=1000.0, first=1e3):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def write_states(folder, states):
    frequency = np.logspace(2, 9, 2801)
    (folder / "loop_states.txt").write_text(" ".join(states) + "\n")
    for state, second in states.items():
        gain = two_pole(frequency, second)
        np.savetxt(folder / f"loop_gain_{state}.txt", np.column_stack([frequency, gain.real, gain.imag]))


def printed_figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_states_known_margins_and_worst_in_both_orders(tmp_path, monkeypatch, capsys):
    # second poles at 1 MHz and 300 kHz give 51.9 and 30.7 degrees
    worst = two_pole_margin(second=3e5)[0]
    assert worst == pytest.approx(30.7, abs=0.1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for states in ({"alone": 3e5, "samp": 1e6}, {"samp": 1e6, "alone": 3e5}, {"samp": 3e5, "alone": 1e6}):
        for stale in tmp_path.iterdir():
            stale.unlink()
        write_states(tmp_path, states)
        stability.main()
        figures = printed_figures(capsys.readouterr().out)
        margins = {name: two_pole_margin(second=second)[0] for name, second in states.items()}
        for name, margin in margins.items():
            assert figures[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.1)
        assert figures["pm_deg"] == pytest.approx(worst, abs=0.1)


def test_state_with_two_loops_takes_the_worse(tmp_path):
    frequency = np.logspace(2, 9, 2801)
    gains = [two_pole(frequency, 1e6), two_pole(frequency, 3e5)]
    (tmp_path / "loop_states.txt").write_text("dump\n")
    for order in (gains, gains[::-1]):
        np.savetxt(tmp_path / "loop_gain_dump.txt",
                   np.column_stack([column for gain in order for column in (frequency, gain.real, gain.imag)]))
        [(name, margin, _)] = stability.state_margins(tmp_path, stability.read_states(tmp_path))
        assert name == "dump"
        assert margin == pytest.approx(two_pole_margin(second=3e5)[0], abs=0.1)


def test_single_loop_file_keeps_loop_names(loops, tmp_path, monkeypatch, capsys):
    frequency, gain = loops[0]
    np.savetxt(tmp_path / "loop_gain.txt", np.column_stack([frequency, gain.real, gain.imag]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stability.main()
    printed = capsys.readouterr().out
    assert "loop0: pm" in printed
    assert "pm_loop0_deg" not in printed


@pytest.mark.parametrize("fault", ["missing", "garbled", "unlisted", "empty list", "bad name", "named twice"])
def test_missing_or_garbled_state_fails(fault, tmp_path, monkeypatch):
    write_states(tmp_path, {"alone": 3e5, "samp": 1e6, "dump": 1e6})
    if fault == "missing":
        (tmp_path / "loop_gain_samp.txt").unlink()
    elif fault == "garbled":
        (tmp_path / "loop_gain_dump.txt").write_text("1e3 0.5\n2e3 nan\n")
    elif fault == "unlisted":
        (tmp_path / "loop_states.txt").write_text("alone samp dump samp_dump\n")
    elif fault == "empty list":
        (tmp_path / "loop_states.txt").write_text("\n")
    elif fault == "bad name":
        (tmp_path / "loop_states.txt").write_text("alone samp\x00 dump\n")
    elif fault == "named twice":
        (tmp_path / "loop_states.txt").write_text("alone samp alone\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        stability.main()
    assert exit_info.value.code not in (0, None)
