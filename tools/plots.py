"""The datasheet's plots, from the run folders of a signoff run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import dc_transfer  # noqa: E402
import measure  # noqa: E402
from datasheet_table import TableError, bench_source, read_config  # noqa: E402

TYPICAL = "tt"
SIZE = (8, 5)
DPI = 100


class PlotError(ValueError):
    """An input of a plot is missing or garbled."""


def read_table(path, columns):
    """Rows of a whitespace-separated file whose first line names exactly these columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    if not lines or lines[0].lstrip("# ").split() != columns:
        raise PlotError(f"{path}: the first line is not the header {' '.join(columns)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: expected two or more rows of {len(columns)} finite numbers")
    return data


def read_codes(path):
    """Times and codes of a codes_sampled.txt or model_codes.txt."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: expected lines of time_s and code, in time order")
    codes = data[:, 1]
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes >= measure.FULL_SCALE)):
        raise PlotError(f"{path}: a code is not an integer from 0 to {measure.FULL_SCALE - 1}")
    return data[:, 0], codes.astype(int)


def corner_runs(spec, bench, names):
    """The bench's run folders at the named corners, in their order, and its mismatch samples."""
    folder = spec / bench
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing; the run did not include {bench}")
    corners = {name: folder / name for name in names if (folder / name).is_dir()}
    if not corners:
        raise PlotError(f"{folder} holds no run at a corner of the configuration ({', '.join(names)})")
    pattern = re.compile(rf"^({'|'.join(map(re.escape, names))})_sample_(\d+)$")
    found = [(path.name, int(match[2]), path) for path in folder.iterdir() if (match := pattern.match(path.name))]
    samples = {name: path for name, _, path in sorted(found, key=lambda one: (one[0].rsplit("_sample_", 1)[0], one[1]))}
    return corners, samples


def source_of(folder):
    try:
        return bench_source(folder)
    except TableError as error:
        raise PlotError(str(error)) from None


def new_figure():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    return plt, figure, axes


def finish(plt, figure, axes, title, path):
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def curves(runs, filename, columns):
    return {name: read_table(folder / filename, columns) for name, folder in runs.items()}


def wake_curve(times, codes):
    """Code times after pd falls in us, the moving average's times and values, and the final mean."""
    total = dc_transfer.SETTLE + dc_transfer.AVERAGED
    if len(codes) != total:
        raise PlotError(f"{len(codes)} samples, {total} expected")
    after = (np.asarray(times) - dc_transfer.RELEASE) * 1e6
    final = measure.window_mean(codes, dc_transfer.SETTLE, dc_transfer.AVERAGED)
    return after, after[measure.AVERAGE - 1:], measure.moving_average(codes), final


def gm_linearity(spec, names, run, path):
    corners, samples = corner_runs(spec, "gm_lin", names)
    columns = ["vin_mv", "dev_pct"]
    corner_data, sample_data = curves(corners, "gm_lin.txt", columns), curves(samples, "gm_lin.txt", columns)
    title = f"Gm linearity, gm_lin bench ({source_of(spec / 'gm_lin')})\n{run}"

    plt, figure, axes = new_figure()
    for index, data in enumerate(sample_data.values()):
        label = f"{len(samples)} mismatch sample" + "s" * (len(samples) != 1) if index == 0 else None
        axes.plot(data[:, 0], data[:, 1], color="0.7", linewidth=0.8, label=label)
    for name, data in corner_data.items():
        axes.plot(data[:, 0], data[:, 1], linewidth=1.5, label=name)
    axes.axhline(0.1, color="k", linestyle="--", linewidth=0.8)
    axes.axhline(-0.1, color="k", linestyle="--", linewidth=0.8, label="limit, 0.1%")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("Gm deviation from its zero-input value (%)")
    axes.legend(fontsize=8)
    finish(plt, figure, axes, title, path)
    return title


def noise_psd(spec, names, run, path):
    corners, _ = corner_runs(spec, "noise", names)
    corner_data = curves(corners, "noise_density.txt", ["frequency", "density_nv"])
    for name, data in corner_data.items():
        if data[0, 0] > 10 or data[-1, 0] < 10e3:
            raise PlotError(f"{corners[name] / 'noise_density.txt'} does not cover 10 Hz to 10 kHz")
    title = f"Input-referred noise density of the front end, noise bench ({source_of(spec / 'noise')}, .noise)\n{run}"

    plt, figure, axes = new_figure()
    from matplotlib.ticker import ScalarFormatter

    for name, data in corner_data.items():
        keep = (data[:, 0] >= 10) & (data[:, 0] <= 10e3)
        axes.loglog(data[keep, 0], data[keep, 1], linewidth=1.5, label=name)
    axes.set_xlim(10, 10e3)
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(ScalarFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/sqrt(Hz))")
    axes.legend(fontsize=8)
    finish(plt, figure, axes, title, path)
    return title


def wakeup(spec, names, run, path):
    folder = spec / "dc_transfer" / TYPICAL
    try:
        log = (folder / "command.log").read_text()
    except OSError as error:
        raise PlotError(f"{folder / 'command.log'}: {error}") from None
    wake = re.search(r"^wake_us = (\S+)$", log, re.MULTILINE)
    if not wake:
        raise PlotError(f"{folder / 'command.log'} has no wake_us")
    inputs = []
    for index in (0, 1):
        label = re.search(rf"^input{index}: ([+-]\d+ mV)", log, re.MULTILINE)
        if not label:
            raise PlotError(f"{folder / 'command.log'} does not name input{index}")
        run_folder = folder / f"input{index}"
        times, codes = read_codes(run_folder / "codes_sampled.txt")
        try:
            circuit = wake_curve(times, codes)
            model = wake_curve(*read_codes(run_folder / "model_codes.txt")) if (run_folder / "model_codes.txt").exists() else None
        except (PlotError, measure.MeasureError) as error:
            raise PlotError(f"{run_folder}: {error}") from None
        inputs.append((label[1], codes, circuit, model))
    modelled = any(model for *_, model in inputs)
    title = f"Wake-up at {TYPICAL}, dc_transfer bench ({source_of(spec / 'dc_transfer')}" + ", against the model" * modelled + f")\n{run}"

    plt, figure, axes = new_figure()
    for (label, codes, (after, stamps, average, final), model), colour in zip(inputs, ("tab:blue", "tab:red")):
        axes.plot(after, codes, ".", color=colour, markersize=3, alpha=0.5, label=f"{label}, code")
        axes.plot(stamps, average, color=colour, linewidth=1.5, label=f"{label}, 16-sample average")
        axes.axhspan(final - measure.BAND, final + measure.BAND, color=colour, alpha=0.2, linewidth=0,
                     label=f"{label}, final mean +/-0.16 code")
        if model:
            axes.plot(model[1], model[2], "--", color="k", linewidth=1.0, label=f"{label}, model's 16-sample average")
    axes.axvline(float(wake[1]), color="k", linestyle=":", linewidth=1.0, label=f"wake_us = {wake[1]}")
    axes.set_xlabel("time after pd falls (us)")
    axes.set_ylabel("code")
    axes.set_ylim(-0.5, measure.FULL_SCALE - 0.5)
    axes.legend(fontsize=7, ncol=2, loc="center right")
    finish(plt, figure, axes, title, path)
    return title


def spectrum(spec, names, run, path):
    data = read_table(spec / "model_sndr" / TYPICAL / "spectrum.txt", ["frequency_hz", "power_dbfs"])
    title = f"Output spectrum at {TYPICAL}, model_sndr bench (model)\n{run}"

    plt, figure, axes = new_figure()
    keep = data[:, 0] > 0
    axes.semilogx(data[keep, 0], data[keep, 1], linewidth=0.6)
    axes.axvline(10e3, color="k", linestyle="--", linewidth=0.8, label="band edge, 10 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.legend(fontsize=8)
    finish(plt, figure, axes, title, path)
    return title


def sndr_level(spec, names, run, path):
    corners, samples = corner_runs(spec, "model_sndr", names)
    columns = ["input_db", "sndr_db"]
    corner_data, sample_data = curves(corners, "sndr_levels.txt", columns), curves(samples, "sndr_levels.txt", columns)
    title = f"SNDR against input level, model_sndr bench (model)\n{run}"

    plt, figure, axes = new_figure()
    for index, data in enumerate(sample_data.values()):
        label = f"{len(samples)} mismatch sample" + "s" * (len(samples) != 1) if index == 0 else None
        axes.plot(data[:, 0], data[:, 1], color="0.7", linewidth=0.8, label=label)
    for name, data in corner_data.items():
        axes.plot(data[:, 0], data[:, 1], "o-", markersize=3, linewidth=1.5, label=name)
    axes.axhline(66, color="k", linestyle="--", linewidth=0.8, label="limit, 66 dB")
    axes.set_xlabel("input level against 400 mVpp (dB)")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(fontsize=8)
    finish(plt, figure, axes, title, path)
    return title


PLOTS = {"gm_linearity": gm_linearity, "noise_psd": noise_psd, "wakeup": wakeup, "spectrum": spectrum, "sndr_level": sndr_level}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, default=Path("build/signoff/eupnix"), help="the signoff run's folder")
    parser.add_argument("out", nargs="?", type=Path, default=Path("doc"), help="where the PNGs go")
    parser.add_argument("--run", required=True, help='the run, as the titles name it ("signoff run signoff/eupnix.toml, CI of commit abc1234")')
    parser.add_argument("--config", type=Path, default=Path("signoff/eupnix.toml"), help="the configuration that names the corners")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), default=list(PLOTS), help="these plots alone")
    args = parser.parse_args(argv)

    spec = args.folder / "spec"
    if not spec.is_dir():
        raise PlotError(f"{spec} is missing; give the folder of a signoff run")
    try:
        _, corners = read_config(args.config)
    except TableError as error:
        raise PlotError(str(error)) from None
    for name in args.only:
        path = args.out / f"{name}.png"
        PLOTS[name](spec, corners, args.run, path)
        print(f"{path}: {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        sys.exit(f"plots: {error}")
