import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic_codes  # noqa: E402
import measure  # noqa: E402

VDD = 1.8
POINTS = 16


def write_record(folder, codes, valid_every=1, ready_from=None):
    count = len(codes) * POINTS
    time = np.arange(count) * 781.25e-9 / POINTS
    sample = np.arange(count) // POINTS
    phase = np.arange(count) % POINTS
    values = np.asarray(codes)[sample]
    bits = [np.where((values >> shift) & 1, VDD, 0.0) for shift in (3, 2, 1, 0)]
    valid = np.where((phase == 8) & (sample % valid_every == 0), VDD, 0.0)
    ready = np.where(sample >= (ready_from if ready_from is not None else len(codes) + 1), VDD, 0.0)
    columns = bits + [valid, ready]
    np.savetxt(folder / "codes.txt", np.column_stack([v for column in columns for v in (time, column)]))


def test_clean_run_passes(tmp_path):
    write_record(tmp_path, [8, 7, 8, 8, 7, 8, 9, 10, 11, 10, 11, 11])
    problems, codes = logic_codes.check(tmp_path, VDD, 12, ready_high=False)
    assert problems == []
    assert list(codes) == [8, 7, 8, 8, 7, 8, 9, 10, 11, 10, 11, 11]


def test_missing_valid_pulses_fail(tmp_path):
    write_record(tmp_path, [8, 7] * 6, valid_every=2)
    problems, _ = logic_codes.check(tmp_path, VDD, 12, ready_high=False)
    assert any("valid pulses" in problem for problem in problems)


def test_stuck_code_fails(tmp_path):
    write_record(tmp_path, [9] * 12)
    problems, _ = logic_codes.check(tmp_path, VDD, 12, ready_high=False)
    assert any("never changes" in problem for problem in problems)


def test_early_ready_fails_and_late_ready_fails(tmp_path):
    write_record(tmp_path, [8, 7] * 6, ready_from=10)
    assert any("ready rose" in problem for problem in logic_codes.check(tmp_path, VDD, 12, ready_high=False)[0])
    write_record(tmp_path, [8, 7] * 6)
    assert any("ready is low" in problem for problem in logic_codes.check(tmp_path, VDD, 12, ready_high=True)[0])


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        logic_codes.check(tmp_path, VDD, 12, ready_high=False)
