"""SNDR and dynamic range of the loop model, its parameters from block benches at this corner and seed."""

import argparse
import copy
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import loop  # noqa: E402
import spectrum  # noqa: E402

SAMPLES = 2 ** 17
SETTLE = 1024
# 2.03 kHz on bin 208 of the record, so that the tone is coherent
SIGNAL_HZ = 208 / (SAMPLES * loop.SAMPLE)
AMPLITUDE = 0.2
LEVELS_DB = [0, -6, -20, -40, -60, -70]
SEED = 1


def sine(level_db=0.0, samples=SAMPLES + SETTLE):
    """The differential input at each sample's midpoint, in V, at a level against 400 mVpp."""
    time = (np.arange(samples) + 0.5) * loop.SAMPLE
    return AMPLITUDE * 10 ** (level_db / 20) * np.sin(2 * np.pi * SIGNAL_HZ * time)


def measure(model, level_db, seed):
    codes = loop.run(model, sine(level_db), seed=seed)[SETTLE:]
    return codes, spectrum.sndr_db(codes, 1 / loop.SAMPLE, SIGNAL_HZ, loop.BAND)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--shaping", choices=["dwa", "thermometer"], default="dwa",
                        help="the feedback DAC's unit selection")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    seed = int(os.environ.get("SIGNOFF_SEED") or SEED)
    try:
        model, seconds = blocks.build(folder / "blocks", shaping=args.shaping)
    except blocks.BlockError as error:
        sys.exit(f"model_sndr: {error}")

    print(f"lambda = {model.lam:.5f}")
    print(f"c_sum_pf = {model.c_sum * 1e12:.4f}")
    units = np.asarray(model.q_up) / np.mean(model.q_up)
    print(f"unit_sigma_pct = {100 * np.std(units):.4f}")
    print(f"irn_front_uvrms = {model.extra['noise.irn_front_uvrms']:.3f}")
    print(f"residue_weight = {model.residue_weight:.4f}")
    print(f"comparator_noise_uvrms = {model.comparator_noise * 1e6:.1f}")
    steps = np.asarray(model.steps) / model.steps[3]
    print("cdac steps against bit 0: " + " ".join(f"{step:.4f}" for step in steps))

    codes, sndr = measure(model, 0.0, seed)
    print(f"sndr_db = {sndr:.2f}")
    other = "thermometer" if model.shaping == "dwa" else "dwa"
    model.shaping = other
    print(f"sndr_{other}_db = {measure(model, 0.0, seed)[1]:.2f}")
    model.shaping = args.shaping
    binary = copy.deepcopy(model)
    binary.steps = model.steps[3] * np.array([8.0, 4.0, 2.0, 1.0])
    print(f"sndr_binary_cdac_db = {measure(binary, 0.0, seed)[1]:.2f}")
    frequency, power = spectrum.spectrum_dbfs(codes, 1 / loop.SAMPLE, loop.LEVELS / 2)
    keep = frequency <= 160e3
    np.savetxt(folder / "spectrum.txt", np.column_stack([frequency[keep], power[keep]]), fmt="%.6g",
               header="frequency_hz power_dbfs")

    results = []
    for level in LEVELS_DB:
        _, value = measure(model, level, seed)
        results.append(value)
        print(f"level {level:+d} dB against 400 mVpp: SNDR {value:.2f} dB")
    np.savetxt(folder / "sndr_levels.txt", np.column_stack([LEVELS_DB, results]), fmt="%.4f", header="input_db sndr_db")
    print(f"dr_db = {spectrum.dynamic_range_db(LEVELS_DB, results):.2f}")
    print(f"block_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
