"""Checks the logic's outputs in a whole-circuit run: one valid a sample, clean codes, ready as expected."""

import measure

BITS = ["code3", "code2", "code1", "code0"]


def check(folder, vdd, samples, ready_high):
    """Problems found in codes.txt, and the codes read."""
    columns = measure.read_columns(folder / "codes.txt", BITS + ["valid", "ready"])
    _, codes = measure.sample_codes(columns["time"], [columns[bit] for bit in BITS], columns["valid"], vdd)
    problems = []
    if len(codes) not in (samples - 1, samples):
        problems.append(f"{len(codes)} valid pulses in {samples} samples")
    if not measure.is_alive(codes):
        problems.append("the code never changes or sits at a rail")
    ready = columns["ready"] > 0.5 * vdd
    if ready_high and not ready[-1]:
        problems.append("ready is low at the end")
    if not ready_high and ready.any():
        problems.append("ready rose before its count")
    return problems, codes
