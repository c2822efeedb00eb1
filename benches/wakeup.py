"""Wake time from the codes that benches/wakeup.sp leaves in the run folder."""

import os
import sys
from pathlib import Path

import measure

RELEASE = 100e-9
SAMPLE = 781.25e-9
WAKE_SAMPLES = 48
FINAL_SAMPLES = 32
BITS = ["code3", "code2", "code1", "code0"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = measure.read_columns(folder / "codes.txt", BITS + ["valid", "ready"])
    times, codes = measure.sample_codes(columns["time"], [columns[bit] for bit in BITS], columns["valid"], vdd)
    if len(codes) < WAKE_SAMPLES + FINAL_SAMPLES:
        sys.exit(f"{len(codes)} samples in the record, {WAKE_SAMPLES + FINAL_SAMPLES} expected")

    window = WAKE_SAMPLES * SAMPLE
    final = measure.window_mean(codes, WAKE_SAMPLES, FINAL_SAMPLES)
    ready = columns["ready"][-1] > 0.5 * vdd
    if not ready or not measure.is_alive(codes[WAKE_SAMPLES:]):
        # a loop that never runs would equal its own average
        wake = window
    else:
        wake = measure.wake_time(times, codes, RELEASE, final, window)
    print(f"final_code = {final:.4f}")
    print(f"wake_us = {wake * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
