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


# wake time against the band and the release
def slow_exponential(count=80):
    """Codes that near 7.5 as 2 exp(-n/10): the 16-sample average is 1.0484 exp(-n/10) off, n its first sample."""
    index = np.arange(count)
    return 7.5 + 2.0 * np.exp(-index / 10.0)


def test_wake_time_band_is_one_percent_of_full_scale():
    times = np.arange(80) * T
    wake = measure.wake_time(times, slow_exponential(), 0.0, 7.5, 100e-6)
    # within 0.32 code from the run starting at 12, 0.16 from 19, 0.08 from 26; stamped at its last sample
    assert wake == pytest.approx(times[19 + 15])
    assert wake != pytest.approx(times[12 + 15])
    assert wake != pytest.approx(times[26 + 15])


def test_wake_time_counts_from_release():
    times = np.arange(80) * T
    release = 3 * T
    wake = measure.wake_time(times, slow_exponential(), release, 7.5, 100e-6)
    assert wake == pytest.approx(times[34] - release)


# sampling in the middle of valid
def test_code_is_read_in_the_middle_of_valid():
    codes = [3, 12, 5]
    time, bits, valid = stream(codes)
    phase = np.arange(len(time)) % 64
    # the true code stands only in the middle of the valid pulse (phases 32 to 35); its edges see 0 and 15
    junk = [np.where(phase < 34, 0.0, VDD) for _ in bits]
    middle = (phase >= 33) & (phase <= 34)
    bits = [np.where(middle, bit, other) for bit, other in zip(bits, junk)]
    _, read = measure.sample_codes(time, bits, valid, VDD)
    assert list(read) == codes


def test_read_columns_rejects_nan(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 1 0 2\n1e-9 nan 1e-9 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["a", "b"])


def test_read_columns_rejects_reversed_time(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("2e-9 1 2e-9 2\n1e-9 3 1e-9 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["a", "b"])


# release of the integrators
def test_falling_edge_interpolates_and_skips_early_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    signal = np.array([1.8, 0.0, 1.8, 1.8, 1.8, 0.0, 0.0])
    assert measure.falling_edge(time, signal, VDD) == pytest.approx(0.5)
    assert measure.falling_edge(time, signal, VDD, after=2.0) == pytest.approx(4.5)


def test_falling_edge_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.falling_edge(np.arange(4.0), np.zeros(4), VDD)


def test_release_error_known_answer_and_sign():
    time = np.linspace(0, 10, 101)
    rising = np.where(time < 5, 0.9, 1.0)
    falling = np.where(time < 5, 1.1, 1.0)
    assert measure.release_error_pct(time, rising, 2.0, 6.0) == pytest.approx(10.0)
    assert measure.release_error_pct(time, falling, 2.0, 6.0) == pytest.approx(10.0)
    assert measure.release_error_pct(time, rising, 5.5, 6.0) == pytest.approx(0.0)


def test_release_outside_record_fails():
    time = np.linspace(0, 10, 11)
    with pytest.raises(measure.MeasureError):
        measure.release_error_pct(time, np.ones(11), 6.0, 5.0)
