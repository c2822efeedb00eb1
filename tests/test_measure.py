import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402

VDD = 1.8
T = 781.25e-9


def stream(codes, points=64):
    """Bits and valid of a code stream, valid high in one sixteenth of each sample."""
    time = np.arange(len(codes) * points) * T / points
    index = np.arange(len(time)) // points
    phase = np.arange(len(time)) % points
    valid = np.where((phase >= 32) & (phase < 36), VDD, 0.0)
    bits = [np.where((np.asarray(codes)[index] >> shift) & 1, VDD, 0.0) for shift in (3, 2, 1, 0)]
    return time, bits, valid


# sampling codes
def test_codes_read_back_msb_first():
    codes = [0, 1, 8, 15, 6, 9]
    time, bits, valid = stream(codes)
    times, read = measure.sample_codes(time, bits, valid, VDD)
    assert list(read) == codes
    assert times[1] - times[0] == pytest.approx(T)


def test_swapped_bit_order_is_seen():
    time, bits, valid = stream([1, 2, 4])
    _, read = measure.sample_codes(time, bits[::-1], valid, VDD)
    assert list(read) == [8, 4, 2]


def test_half_level_bit_fails():
    time, bits, valid = stream([3, 3])
    bits[0] = np.full_like(time, 0.5 * VDD)
    with pytest.raises(measure.MeasureError):
        measure.sample_codes(time, bits, valid, VDD)


def test_no_valid_fails():
    time, bits, _ = stream([3, 3])
    with pytest.raises(measure.MeasureError):
        measure.sample_codes(time, bits, np.zeros_like(time), VDD)


# span
def test_span_known_answer_and_sign():
    codes = [4] * 10 + [12] * 10
    assert measure.span_pct_fs(codes, 0, 10, 10) == pytest.approx(50.0)
    assert measure.span_pct_fs(codes[::-1], 0, 10, 10) == pytest.approx(-50.0)


def test_span_window_past_end_fails():
    with pytest.raises(measure.MeasureError):
        measure.span_pct_fs([1] * 20, 0, 15, 10)


# wake time
def test_wake_time_known_answer():
    times = np.arange(100) * T
    codes = np.array([0] * 20 + [8, 7] * 40)
    final = 7.5
    wake = measure.wake_time(times, codes, 0.0, final, 100e-6)
    # the average of 16 samples is inside the band once 16 samples past index 20 have entered it
    assert wake == pytest.approx(times[35])


def test_wake_time_is_window_when_never_settled():
    times = np.arange(60) * T
    codes = np.arange(60) % 16
    assert measure.wake_time(times, codes, 0.0, 3.0, 50e-6) == 50e-6


def test_wake_time_counts_a_late_excursion():
    times = np.arange(120) * T
    codes = np.array([7, 8] * 60)
    codes[90:94] = 15
    early = measure.wake_time(times, np.array([7, 8] * 60), 0.0, 7.5, 200e-6)
    late = measure.wake_time(times, codes, 0.0, 7.5, 200e-6)
    assert late > early
    assert late == pytest.approx(times[93 + 16])


def test_wake_time_of_nan_final_fails():
    with pytest.raises(measure.MeasureError):
        measure.wake_time(np.arange(20) * T, np.zeros(20), 0.0, float("nan"), 1e-5)


# liveness
def test_stuck_code_is_not_alive():
    assert not measure.is_alive([7] * 50)
    assert not measure.is_alive([15] * 50)
    assert measure.is_alive([7, 8] * 25)


# reading records
def test_read_columns_rejects_garbled_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 1 0 1\n1e-9 x 1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["a", "b"])


def test_read_columns_rejects_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "none.txt", ["a"])


def test_read_columns_pairs(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    columns = measure.read_columns(path, ["a", "b"])
    assert list(columns["b"]) == [2, 4]
