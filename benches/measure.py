"""Figures from the modulator's code stream, shared by the whole-circuit benches."""

import math

import numpy as np

FULL_SCALE = 16
BAND = 0.01 * FULL_SCALE
AVERAGE = 16


class MeasureError(ValueError):
    """The record cannot give the figure: missing, short or garbled."""


def read_columns(path, names):
    """Columns of an ngspice wrdata file (x, y pairs) as a dict of arrays, time first."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {', '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a number")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def sample_codes(time, bits, valid, vdd):
    """Code and time at the middle of every valid pulse; bits MSB first."""
    time = np.asarray(time, dtype=float)
    valid = np.asarray(valid, dtype=float) > 0.5 * vdd
    if len(bits) == 0 or any(len(bit) != len(time) for bit in bits) or len(valid) != len(time):
        raise MeasureError("bits, valid and time differ in length")
    edges = np.flatnonzero(np.diff(valid.astype(int)))
    rises = [edge + 1 for edge in edges if not valid[edge]]
    falls = [edge + 1 for edge in edges if valid[edge]]
    times, codes = [], []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if not later:
            break
        middle = 0.5 * (time[rise] + time[later[0]])
        code = 0
        for bit in bits:
            level = np.interp(middle, time, bit)
            if abs(level - 0.5 * vdd) < 0.25 * vdd:
                raise MeasureError(f"a code bit is at {level:.3f} V at {middle * 1e6:.3f} us, not a logic level")
            code = 2 * code + int(level > 0.5 * vdd)
        times.append(middle)
        codes.append(code)
    if not codes:
        raise MeasureError("no valid pulse in the record")
    return np.array(times), np.array(codes)


def window_mean(codes, start, count):
    """Mean code over count samples from index start."""
    codes = np.asarray(codes, dtype=float)
    if start < 0 or count <= 0 or start + count > len(codes):
        raise MeasureError(f"samples {start} to {start + count - 1} asked of a record of {len(codes)}")
    return float(np.mean(codes[start:start + count]))


def span_pct_fs(codes, low_start, high_start, count):
    """Code span between two DC inputs, in percent of full scale."""
    low = window_mean(codes, low_start, count)
    high = window_mean(codes, high_start, count)
    return (high - low) / FULL_SCALE * 100


def moving_average(codes, length=AVERAGE):
    """Average of each run of length samples, indexed by the run's last sample."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) < length:
        raise MeasureError(f"{len(codes)} samples, fewer than one average of {length}")
    sums = np.convolve(codes, np.ones(length), mode="valid")
    return sums / length


def wake_time(times, codes, release, final, window):
    """Time from release to the last entry of the moving average into the band around final.

    Returns window when the average is outside the band at the end of the record,
    or when it first stays inside only after the window has closed.
    """
    times = np.asarray(times, dtype=float)
    if len(times) != len(codes):
        raise MeasureError("times and codes differ in length")
    if not math.isfinite(final):
        raise MeasureError("the final value is not a number")
    average = moving_average(codes)
    stamps = times[AVERAGE - 1:]
    outside = np.flatnonzero(np.abs(average - final) > BAND)
    if len(outside) == 0:
        settled = stamps[0]
    elif outside[-1] == len(average) - 1:
        return window
    else:
        settled = stamps[outside[-1] + 1]
    elapsed = settled - release
    return window if elapsed > window else max(elapsed, 0.0)


def is_alive(codes):
    """A running loop at a DC input toggles between codes and keeps off the rails."""
    codes = np.asarray(codes)
    return len(np.unique(codes)) > 1 and not np.all(codes == 0) and not np.all(codes == FULL_SCALE - 1)


def falling_edge(time, signal, vdd, after=0.0):
    """Time of the first fall through half the supply after a given time."""
    time = np.asarray(time, dtype=float)
    high = np.asarray(signal, dtype=float) > 0.5 * vdd
    falls = np.flatnonzero(high[:-1] & ~high[1:] & (time[1:] > after))
    if len(falls) == 0:
        raise MeasureError(f"no falling edge after {after * 1e6:.3f} us")
    index = falls[0]
    level = 0.5 * vdd
    v0, v1 = signal[index], signal[index + 1]
    return float(time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index]))


def release_error_pct(time, node, release, final):
    """How far a node is at release from its mean over the record after final, in percent of that mean."""
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    if not time[0] <= release < final < time[-1]:
        raise MeasureError(f"release at {release * 1e6:.3f} us and final from {final * 1e6:.3f} us lie outside the record")
    settled = float(np.mean(node[time >= final]))
    if settled == 0:
        raise MeasureError("the node's final value is zero")
    return abs(float(np.interp(release, time, node)) - settled) / abs(settled) * 100
