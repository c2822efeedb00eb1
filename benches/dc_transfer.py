"""Whole-circuit DC transfer and wake-up: two runs from power-down, at -200 mV and +200 mV, and the model beside them."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import deck
import measure

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import blocks  # noqa: E402
import loop  # noqa: E402

RELEASE = 100e-9
SAMPLE = 781.25e-9
SETTLE = 16
AVERAGED = 128
BITS = ["code3", "code2", "code1", "code0"]
SOURCE_NODES = ["sp", "sn", "xp", "xn"]
UNITS = [f"up{unit}" for unit in range(1, 16)]
CLOCK = 48.828125e-9
# where a 1 ns analog edge from 0 crossed half the supply, plus the read bridge's delay
CLOCK_EDGE = 0.51e-9


def measure_run(folder, vdd, settle, averaged):
    """Codes, their mean, wake time and the Gm cell's settling error at release of one run."""
    names = BITS + ["valid", "ready", "irst"] + SOURCE_NODES + UNITS
    columns = measure.read_columns(folder / "codes.txt", names)
    times, codes = measure.sample_codes(columns["time"], [columns[bit] for bit in BITS], columns["valid"], vdd)
    if len(codes) < settle + averaged:
        raise measure.MeasureError(f"{folder}: {len(codes)} samples in the record, {settle + averaged} expected")
    codes, times = codes[:settle + averaged], times[:settle + averaged]
    (folder / "codes_sampled.txt").write_text("".join(f"{t:.9e} {c}\n" for t, c in zip(times, codes)))

    mean = measure.window_mean(codes, settle, averaged)
    length = (settle + averaged) * SAMPLE
    ready = columns["ready"][-1] > 0.5 * vdd
    if not ready or not measure.is_alive(codes[settle:]):
        # a loop that never runs would equal its own average
        wake = length
    else:
        wake = measure.wake_time(times, codes, RELEASE, mean, length)

    release = measure.falling_edge(columns["time"], columns["irst"], vdd, after=RELEASE)
    final = times[settle] - 0.5 * SAMPLE
    errors = [measure.release_error_pct(columns["time"], columns[node], release, final) for node in SOURCE_NODES]
    uses = unit_uses(columns, times[settle:], vdd)
    return codes, times, mean, wake, max(errors), release, uses


def unit_uses(columns, times, vdd):
    """How often each feedback DAC unit is precharged up, read two clock periods into the precharge."""
    uses = np.zeros(len(UNITS), int)
    for unit, name in enumerate(UNITS):
        levels = np.interp(np.asarray(times) + 2 * CLOCK, columns["time"], columns[name])
        if np.any(np.abs(levels - 0.5 * vdd) < 0.25 * vdd):
            raise measure.MeasureError(f"{name} is not at a logic level during the precharge")
        uses[unit] = int(np.sum(levels > 0.5 * vdd))
    return uses


def clock_stimulus(stop):
    """d_source lines of the logic's clock, low at 0, rising at CLOCK_EDGE and every period after, until stop."""
    lines = ["0 0s"]
    edge = 0
    while True:
        time = CLOCK_EDGE + edge * CLOCK / 2
        if time > stop:
            break
        lines.append(f"{time:.9e} {'1s' if edge % 2 == 0 else '0s'}")
        edge += 1
    return "\n".join(lines) + "\n"


def model_codes(model, vdiff, codes, release_index):
    """The model's codes from the transient's reset state: released at the same sample, pointer where the logic left it."""
    pointer = int(np.sum(codes[:release_index])) % loop.UNITS
    modelled = loop.run(model, np.full(len(codes) - release_index, vdiff), pointer=pointer)
    return np.concatenate([np.asarray(codes[:release_index]), modelled])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--inputs", type=float, nargs="+", default=[-0.2, 0.2], help="differential DC inputs in V")
    parser.add_argument("--averaged", type=int, default=AVERAGED, help="samples averaged after the settling ones")
    args = parser.parse_args(argv)

    header, netlist, folder = deck.corner()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    samples = SETTLE + args.averaged
    runs = []
    for index, vdiff in enumerate(args.inputs):
        run_folder = folder / f"input{index}"
        run_folder.mkdir(parents=True, exist_ok=True)
        runs.append(deck.write("dc_transfer", run_folder, header, netlist, {"vdiff": vdiff, "samples": samples}))
        (run_folder / "clock.txt").write_text(clock_stimulus(RELEASE + (samples + 1) * SAMPLE))
    # the model's block benches run once the transients end, without noise or mismatch as they have none
    block_runs = blocks.prepare(folder / "blocks", noise=False, mismatch=False)
    seconds = deck.run(*runs)
    block_seconds = deck.run(*block_runs.values())
    try:
        model = blocks.read(block_runs)
    except blocks.BlockError as error:
        raise measure.MeasureError(f"model: {error}") from None

    means, wakes, errors, model_errors, spreads = [], [], [], [], []
    for index, (vdiff, run) in enumerate(zip(args.inputs, runs)):
        codes, times, mean, wake, error, release, uses = measure_run(run.parent, vdd, SETTLE, args.averaged)
        means.append(mean)
        wakes.append(wake)
        errors.append(error)
        print(f"input{index}: {vdiff * 1e3:+.0f} mV, release at {release * 1e6:.3f} us")
        print(f"input{index}: codes " + " ".join(str(code) for code in codes))
        print(f"mean_code_{index} = {mean:.4f}")
        print(f"input{index}: unit uses over {args.averaged} samples " + " ".join(str(use) for use in uses))
        print(f"unit_use_spread_{index} = {uses.max() - uses.min()}")
        spreads.append(uses.max() - uses.min())

        release_index = int(round((release - RELEASE) / SAMPLE))
        if not 0 < release_index < SETTLE:
            raise measure.MeasureError(f"input{index}: release at sample {release_index}, not within the first {SETTLE}")
        modelled = model_codes(model, vdiff, codes, release_index)
        (run.parent / "model_codes.txt").write_text("".join(f"{t:.9e} {c}\n" for t, c in zip(times, modelled)))
        model_mean = measure.window_mean(modelled, SETTLE, args.averaged)
        model_errors.append(abs(model_mean - mean) / measure.FULL_SCALE * 100)
        print(f"model_mean_code_{index} = {model_mean:.4f}")
    if len(means) == 2:
        print(f"span_pct_fs = {(means[1] - means[0]) / measure.FULL_SCALE * 100:.3f}")
    print(f"wake_us = {max(wakes) * 1e6:.3f}")
    print(f"release_error_pct = {max(errors):.3f}")
    print(f"unit_use_spread = {max(spreads)}")
    print(f"model_error_pct_fs = {max(model_errors):.3f}")
    print(f"lambda = {model.lam:.5f}")
    print(f"cpu_s_per_sample = {seconds / (samples * len(runs)):.3f}")
    print(f"model_block_cpu_s = {block_seconds:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        sys.exit(f"dc_transfer: {error}")
