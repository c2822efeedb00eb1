"""Active power after ready: the mapped logic's record after release, plus the analog part's settling from there to ready."""

import os
import sys
from pathlib import Path

import deck
import logic_codes
import measure
from dc_transfer import RELEASE, SAMPLE, clock_stimulus

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import blocks  # noqa: E402

RECORD = 16
SETTLED = 48
# the logic's ready count, where the window after ready starts
READY = 32


def active_power(release_uw, cosim_release_uw, cosim_ready_uw):
    """The mapped-logic total over samples 12 to 15, moved by the analog part's change from there to samples 32 to 47."""
    return release_uw + (cosim_ready_uw - cosim_release_uw)


def checked_codes(folder, vdd, samples, ready_high):
    """Codes of a run, or MeasureError naming what the logic did wrong."""
    problems, codes = logic_codes.check(folder, vdd, samples, ready_high)
    if problems:
        raise measure.MeasureError(f"{folder}: " + "; ".join(problems))
    return codes


def ready_sample(folder, vdd):
    """Samples from pd's release to ready's rise in a run's codes.txt."""
    columns = measure.read_columns(folder / "codes.txt", logic_codes.BITS + ["valid", "ready"])
    high = columns["ready"] > 0.5 * vdd
    if not high.any():
        raise measure.MeasureError(f"{folder}: ready never rises")
    return (columns["time"][high.argmax()] - RELEASE) / SAMPLE


def main():
    header, netlist, folder = deck.corner()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))

    cells = folder / "cells"
    cosim = folder / "cosim"
    cells.mkdir(parents=True, exist_ok=True)
    cosim.mkdir(parents=True, exist_ok=True)
    runs = [deck.write("power", cells, header, netlist, kit_from_netlist=True),
            deck.write("power_cosim", cosim, header, netlist, {"samples": SETTLED, "ready_samples": READY},
                       kit_from_netlist=True)]
    (cosim / "clock.txt").write_text(clock_stimulus(RELEASE + (SETTLED + 1) * SAMPLE))
    seconds = deck.run(*runs)

    try:
        mapped = blocks.figures(runs[0].with_suffix(".log"), ["release_uw", "logic_uw"])
        settled = blocks.figures(runs[1].with_suffix(".log"), ["analog_release_uw", "analog_ready_uw"])
    except blocks.BlockError as error:
        raise measure.MeasureError(str(error)) from None
    mapped_codes = checked_codes(cells, vdd, RECORD, ready_high=False)
    settled_codes = checked_codes(cosim, vdd, SETTLED, ready_high=True)
    ready = ready_sample(cosim, vdd)
    if abs(ready - READY) > 0.5:
        raise measure.MeasureError(f"{cosim}: ready rose {ready:.2f} samples after release, not at {READY}")
    print("mapped logic: codes " + " ".join(map(str, mapped_codes)))
    print("logic in d_cosim: codes " + " ".join(map(str, settled_codes)))

    analog_uw = mapped["release_uw"] - mapped["logic_uw"]
    print(f"release_uw = {mapped['release_uw']:.3f}")
    print(f"logic_uw = {mapped['logic_uw']:.3f}")
    print(f"analog_uw = {analog_uw:.3f}")
    print(f"cosim_analog_error_uw = {settled['analog_release_uw'] - analog_uw:.3f}")
    print(f"settling_uw = {settled['analog_ready_uw'] - settled['analog_release_uw']:.3f}")
    print(f"active_uw = {active_power(mapped['release_uw'], settled['analog_release_uw'], settled['analog_ready_uw']):.3f}")
    print(f"cpu_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        sys.exit(f"power: {error}")
