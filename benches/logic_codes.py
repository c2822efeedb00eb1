"""Checks the mapped logic's outputs in a whole-circuit run: one valid a sample, clean codes, ready at its count."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import measure

BITS = ["code3", "code2", "code1", "code0"]


def check(folder, vdd, samples, ready_at):
    """Problems found in codes.txt, and the codes read.

    ready must be low at the first ready_at valid pulses after release, and high from the next one to the end.
    """
    columns = measure.read_columns(folder / "codes.txt", BITS + ["valid", "ready"])
    times, codes = measure.sample_codes(columns["time"], [columns[bit] for bit in BITS], columns["valid"], vdd)
    problems = []
    if len(codes) not in (samples - 1, samples):
        problems.append(f"{len(codes)} valid pulses in {samples} samples")
    if not measure.is_alive(codes):
        problems.append("the code never changes or sits at a rail")

    ready = columns["ready"] > 0.5 * vdd
    at_valid = np.interp(times, columns["time"], columns["ready"]) > 0.5 * vdd
    if len(codes) <= ready_at:
        problems.append(f"the run ends at valid pulse {len(codes)}, before ready's count of {ready_at}")
    elif at_valid[:ready_at].any():
        problems.append(f"ready rose before its count, at valid pulse {int(np.argmax(at_valid))}")
    elif not at_valid[ready_at]:
        problems.append(f"ready is low at valid pulse {ready_at}")
    if ready.any() and not ready[np.argmax(ready):].all():
        problems.append("ready fell after it rose")
    return problems, codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, required=True, help="whole samples in the run after release")
    parser.add_argument("--ready-at", type=int, required=True, help="valid pulses after release before ready rises")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        problems, codes = check(folder, vdd, args.samples, args.ready_at)
    except measure.MeasureError as error:
        sys.exit(f"logic_codes: {error}")
    print("codes " + " ".join(str(code) for code in codes))
    if problems:
        sys.exit("logic_codes: " + "; ".join(problems))
    return 0


if __name__ == "__main__":
    sys.exit(main())
