"""Whole-circuit DC transfer and wake-up: two runs from power-down, at -200 mV and +200 mV."""

import argparse
import os
import sys


import deck
import measure

RELEASE = 100e-9
SAMPLE = 781.25e-9
SETTLE = 16
AVERAGED = 128
BITS = ["code3", "code2", "code1", "code0"]
SOURCE_NODES = ["sp", "sn", "xp", "xn"]


def measure_run(folder, vdd, settle, averaged):
    """Codes, their mean, wake time and the Gm cell's settling error at release of one run."""
    names = BITS + ["valid", "ready", "irst"] + SOURCE_NODES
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
    return codes, mean, wake, max(errors), release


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
    seconds = deck.run(*runs)

    means, wakes, errors = [], [], []
    for index, (vdiff, run) in enumerate(zip(args.inputs, runs)):
        codes, mean, wake, error, release = measure_run(run.parent, vdd, SETTLE, args.averaged)
        means.append(mean)
        wakes.append(wake)
        errors.append(error)
        print(f"input{index}: {vdiff * 1e3:+.0f} mV, release at {release * 1e6:.3f} us")
        print(f"input{index}: codes " + " ".join(str(code) for code in codes))
        print(f"mean_code_{index} = {mean:.4f}")
    if len(means) == 2:
        print(f"span_pct_fs = {(means[1] - means[0]) / measure.FULL_SCALE * 100:.3f}")
    print(f"wake_us = {max(wakes) * 1e6:.3f}")
    print(f"release_error_pct = {max(errors):.3f}")
    print(f"cpu_s_per_sample = {seconds / (samples * len(runs)):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        sys.exit(f"dc_transfer: {error}")
