"""SNDR before and after the digital correction, fitted on one record and judged on another, from a model_sndr run's blocks."""

import argparse
import copy
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import correction  # noqa: E402
import loop  # noqa: E402
import model_sndr  # noqa: E402
import spectrum  # noqa: E402

BENCHES = ["dac_charge", "gm_lin", "residue", "model_caps", "model_cdac", "model_dac_units", "noise"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="model_sndr run folders (signoff's spec/model_sndr/CORNER_sample_N)")
    parser.add_argument("--stress", type=float, default=0.0,
                        help="extra unit mismatch in percent, drawn with seed 1, to show the fit where the kit's draws are small")
    args = parser.parse_args(argv)

    print("| Run | Selection | SNDR before (dB) | SNDR after (dB) |")
    print("|---|---|---|---|")
    extra = 1 + args.stress / 100 * np.random.default_rng(1).standard_normal(loop.UNITS)
    for folder in args.runs:
        runs = {bench: Path(folder) / "blocks" / bench / "run.sp" for bench in BENCHES}
        model = blocks.read(runs)
        model.q_up = model.q_up * extra
        model.q_dn = model.q_dn * extra
        for shaping in ("thermometer", "dwa"):
            trial = copy.deepcopy(model)
            trial.shaping = shaping
            fitted, _ = model_sndr.measure(trial, 0.0, seed=101)
            judged, before = model_sndr.measure(trial, 0.0, seed=102)
            terms, _, _ = correction.fit(fitted, model_sndr.SIGNAL_HZ, shaping)
            after = spectrum.sndr_db(correction.apply(judged, terms, shaping), 1 / loop.SAMPLE, model_sndr.SIGNAL_HZ, loop.BAND)
            print(f"| {Path(folder).name} | {shaping} | {before:.2f} | {after:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
