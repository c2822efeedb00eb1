import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic_codes  # noqa: E402
import measure  # noqa: E402

VDD = 1.8
POINTS = 16
CODES = [8, 7, 8, 8, 7, 8, 9, 10, 11, 10, 11, 11]
READY_AT = 8


def write_record(folder, codes, valid_every=1, ready_from=None, ready_until=None):
    count = len(codes) * POINTS
    time = np.arange(count) * 781.25e-9 / POINTS
    sample = np.arange(count) // POINTS
    phase = np.arange(count) % POINTS
    values = np.asarray(codes)[sample]
    bits = [np.where((values >> shift) & 1, VDD, 0.0) for shift in (3, 2, 1, 0)]
    valid = np.where((phase == 8) & (sample % valid_every == 0), VDD, 0.0)
    ready_from = len(codes) + 1 if ready_from is None else ready_from
    ready_until = len(codes) + 1 if ready_until is None else ready_until
    ready = np.where((sample >= ready_from) & (sample < ready_until), VDD, 0.0)
    columns = bits + [valid, ready]
    np.savetxt(folder / "codes.txt", np.column_stack([v for column in columns for v in (time, column)]))


def test_clean_run_passes(tmp_path):
    write_record(tmp_path, CODES, ready_from=READY_AT)
    problems, codes = logic_codes.check(tmp_path, VDD, 12, READY_AT)
    assert problems == []
    assert list(codes) == CODES


def test_missing_valid_pulses_fail(tmp_path):
    write_record(tmp_path, [8, 7] * 6, valid_every=2, ready_from=READY_AT)
    problems, _ = logic_codes.check(tmp_path, VDD, 12, READY_AT)
    assert any("valid pulses" in problem for problem in problems)


def test_stuck_code_fails(tmp_path):
    write_record(tmp_path, [9] * 12, ready_from=READY_AT)
    problems, _ = logic_codes.check(tmp_path, VDD, 12, READY_AT)
    assert any("never changes" in problem for problem in problems)


def test_ready_one_sample_early_fails(tmp_path):
    write_record(tmp_path, CODES, ready_from=READY_AT - 1)
    problems, _ = logic_codes.check(tmp_path, VDD, 12, READY_AT)
    assert problems == [f"ready rose before its count, at valid pulse {READY_AT - 1}"]


def test_ready_one_sample_late_fails(tmp_path):
    write_record(tmp_path, CODES, ready_from=READY_AT + 1)
    problems, _ = logic_codes.check(tmp_path, VDD, 12, READY_AT)
    assert problems == [f"ready is low at valid pulse {READY_AT}"]


def test_ready_never_rising_fails(tmp_path):
    write_record(tmp_path, CODES)
    problems, _ = logic_codes.check(tmp_path, VDD, 12, READY_AT)
    assert problems == [f"ready is low at valid pulse {READY_AT}"]


def test_ready_falling_in_the_window_fails(tmp_path):
    write_record(tmp_path, CODES, ready_from=READY_AT, ready_until=READY_AT + 2)
    problems, _ = logic_codes.check(tmp_path, VDD, 12, READY_AT)
    assert problems == ["ready fell after it rose"]


def test_run_ending_before_ready_fails(tmp_path):
    write_record(tmp_path, CODES[:6])
    problems, _ = logic_codes.check(tmp_path, VDD, 6, READY_AT)
    assert any("before ready's count" in problem for problem in problems)


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        logic_codes.check(tmp_path, VDD, 12, READY_AT)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "codes.txt").write_text("0 1.8 0 1.8\n1e-9 1.8 1e-9 1.8\n")
    with pytest.raises(measure.MeasureError):
        logic_codes.check(tmp_path, VDD, 12, READY_AT)


def test_command_fails_on_a_problem_and_passes_a_clean_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_record(tmp_path, CODES, ready_from=READY_AT)
    assert logic_codes.main(["--samples", "12", "--ready-at", str(READY_AT)]) == 0
    assert capsys.readouterr().out.startswith("codes 8 7 8")
    write_record(tmp_path, CODES, ready_from=READY_AT + 1)
    with pytest.raises(SystemExit) as stop:
        logic_codes.main(["--samples", "12", "--ready-at", str(READY_AT)])
    assert "ready is low" in str(stop.value)
