"""Phase margin from loop gains that a stability deck leaves in loop_gain.txt (wrdata: f, re, im per loop).

A deck that runs its loop in several load states lists their names in loop_states.txt and writes
each state's loop gain to loop_gain_STATE.txt; the worst state's margin is then pm_deg.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np


class LoopError(ValueError):
    """The record cannot give a phase margin: missing, short or garbled."""


def read_loops(path):
    """Each loop's frequency and complex gain from an ngspice wrdata file of complex vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"{path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] % 3 != 0:
        raise LoopError(f"{path}: {data.shape[1]} columns, expected frequency, real and imaginary for each loop")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: a value is not a number")
    loops = []
    for start in range(0, data.shape[1], 3):
        frequency = data[:, start]
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise LoopError(f"{path}: frequency does not rise from above zero")
        loops.append((frequency, data[:, start + 1] + 1j * data[:, start + 2]))
    return loops


def crossing(frequency, magnitude, phase, index):
    """Frequency and phase where |T| passes 1 between points index and index + 1, interpolated in log f."""
    logs = np.log10(frequency[index:index + 2])
    levels = np.log10(magnitude[index:index + 2])
    share = levels[0] / (levels[0] - levels[1])
    return 10 ** (logs[0] + share * (logs[1] - logs[0])), phase[index] + share * (phase[index + 1] - phase[index])


def phase_margin(frequency, gain):
    """Worst phase margin over every unity crossing, in degrees, and the first crossing's frequency.

    Returns 0 for positive feedback (low-frequency phase not within 90 degrees of 0) or a loop
    that never reaches unity gain. At crossings after the first, the margin is the phase's
    distance from -180 degrees, since the loop gain there may have turned through more than a circle.
    """
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        return 0.0, 0.0
    magnitude = np.abs(gain)
    above = magnitude > 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if not above[0] or len(crossings) == 0:
        return 0.0, 0.0
    unity, first = crossing(frequency, magnitude, phase, crossings[0])
    margins = [180.0 + first]
    for index in crossings[1:]:
        _, later = crossing(frequency, magnitude, phase, index)
        margins.append(180.0 - abs((later + 180.0) % 360.0 - 180.0))
    return min(margins), unity


def read_states(folder):
    """State names from loop_states.txt, or None where the deck ran its loop in one state."""
    path = Path(folder) / "loop_states.txt"
    if not path.exists():
        return None
    names = path.read_text(errors="replace").split()
    if not names:
        raise LoopError(f"{path}: no state named")
    bad = [name for name in names if not re.fullmatch(r"[a-z][a-z0-9_]*", name)]
    if bad:
        raise LoopError(f"{path}: {bad[0]!r} is not a state name")
    if len(set(names)) != len(names):
        raise LoopError(f"{path}: a state is named twice")
    return names


def state_margins(folder, states):
    """Name, phase margin and unity frequency of each state, or of each loop of loop_gain.txt where states is None."""
    if states is None:
        loops = read_loops(Path(folder) / "loop_gain.txt")
        return [(f"loop{index}", *phase_margin(frequency, gain)) for index, (frequency, gain) in enumerate(loops)]
    margins = []
    for state in states:
        loops = read_loops(Path(folder) / f"loop_gain_{state}.txt")
        margin, unity = min((phase_margin(frequency, gain) for frequency, gain in loops), key=lambda pair: pair[0])
        margins.append((state, margin, unity))
    return margins


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        states = read_states(folder)
        margins = state_margins(folder, states)
    except LoopError as error:
        sys.exit(f"stability: {error}")
    for name, margin, unity in margins:
        print(f"{name}: pm {margin:.2f} deg at {unity / 1e6:.4f} MHz")
    if states is not None:
        for name, margin, _ in margins:
            print(f"pm_{name}_deg = {margin:.3f}")
    worst = min(margins, key=lambda row: row[1])
    print(f"pm_deg = {worst[1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
