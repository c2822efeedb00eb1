"""Whole-circuit DC transfer: code span of a +/-200 mV input, from power-down."""

import os
import sys

import deck
import measure

SETTLE_LOW = 16
SETTLE_HIGH = 8
AVERAGED = 64
SAMPLES = SETTLE_LOW + AVERAGED + SETTLE_HIGH + AVERAGED
BITS = ["code3", "code2", "code1", "code0"]


def main():
    header, netlist, folder = deck.corner()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    seconds = deck.run(deck.write("dc_transfer", folder, header, netlist))

    columns = measure.read_columns(folder / "codes.txt", BITS + ["valid", "ready"])
    times, codes = measure.sample_codes(columns["time"], [columns[bit] for bit in BITS], columns["valid"], vdd)
    if len(codes) < SAMPLES:
        sys.exit(f"{len(codes)} samples in the record, {SAMPLES} expected")
    (folder / "codes_sampled.txt").write_text("".join(f"{t:.9e} {c}\n" for t, c in zip(times, codes)))

    low_start = SETTLE_LOW
    high_start = SETTLE_LOW + AVERAGED + SETTLE_HIGH
    low = measure.window_mean(codes, low_start, AVERAGED)
    high = measure.window_mean(codes, high_start, AVERAGED)
    print(f"mean_code_low = {low:.4f}")
    print(f"mean_code_high = {high:.4f}")
    print(f"span_pct_fs = {measure.span_pct_fs(codes, low_start, high_start, AVERAGED):.3f}")
    print(f"cpu_s_per_sample = {seconds / SAMPLES:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
