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
