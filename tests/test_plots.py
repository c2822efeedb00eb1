import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import plots  # noqa: E402

CASE = ROOT / "tests/cases/sheet_run"
CONFIG = ROOT / "tests/cases/sheet_config.toml"
CORNERS = ["tt", "ss_hot", "ff_hot"]
RUN = "signoff run tests/cases/sheet_config.toml, test case"
T = 781.25e-9
RELEASE = plots.dc_transfer.RELEASE
SAMPLES = plots.dc_transfer.SETTLE + plots.dc_transfer.AVERAGED


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def write_codes(path, codes):
    times = RELEASE + (np.arange(len(codes)) + 0.5) * T
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{time:.9e} {code}\n" for time, code in zip(times, codes)))


@pytest.fixture
def spec(tmp_path):
    """The case's run with dc_transfer's codes: held at 8 for 16 samples, then 4 and 12, the model at -200 mV."""
    shutil.copytree(CASE, tmp_path / "run")
    folder = tmp_path / "run/spec/dc_transfer/tt"
    write_codes(folder / "input0/codes_sampled.txt", [8] * 16 + [4] * 128)
    write_codes(folder / "input1/codes_sampled.txt", [8] * 16 + [12, 11, 13, 12] * 32)
    write_codes(folder / "input0/model_codes.txt", [8] * 15 + [4] * 129)
    return tmp_path / "run/spec"


# wake-up curve
def test_wake_curve_known_answer():
    codes = [0] * 16 + [4] * 128
    times = RELEASE + (np.arange(SAMPLES) + 1) * T
    after, stamps, average, final = plots.wake_curve(times, codes)
    assert after[0] == pytest.approx(T * 1e6)
    assert stamps[0] == pytest.approx(16 * T * 1e6)
    assert final == 4
    assert average[0] == 0 and average[1] == pytest.approx(0.25) and average[-1] == 4


def test_wake_curve_of_a_short_record_fails():
    with pytest.raises(plots.PlotError, match="144 expected"):
        plots.wake_curve(np.arange(24) * T, [4] * 24)


# readers
def test_table_with_another_header_fails(tmp_path):
    path = tmp_path / "sndr_levels.txt"
    path.write_text("# level_db sndr_db\n-6 70\n-20 56\n")
    with pytest.raises(plots.PlotError, match="input_db sndr_db"):
        plots.read_table(path, ["input_db", "sndr_db"])


@pytest.mark.parametrize("body", ["-6 70\n-20 fifty\n", "-6 70\n", "-6 70\n-20\n", "-6 70\n-20 nan\n"])
def test_garbled_table_fails(tmp_path, body):
    path = tmp_path / "sndr_levels.txt"
    path.write_text("# input_db sndr_db\n" + body)
    with pytest.raises(plots.PlotError):
        plots.read_table(path, ["input_db", "sndr_db"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="spectrum.txt"):
        plots.read_table(tmp_path / "spectrum.txt", ["frequency_hz", "power_dbfs"])


@pytest.mark.parametrize("text, message", [
    ("1e-6 4\n2e-6 16\n", "integer from 0 to 15"),
    ("1e-6 4\n2e-6 2.5\n", "integer"),
    ("2e-6 4\n1e-6 5\n", "time order"),
    ("1e-6 4 1\n2e-6 5 1\n", "time_s and code"),
])
def test_garbled_codes_fail(tmp_path, text, message):
    path = tmp_path / "codes_sampled.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_codes(path)


# run folders
def test_corners_in_configuration_order_and_samples_by_number(tmp_path):
    for name in ["tt", "ff_hot", "tt_sample_10", "tt_sample_2", "tt_temp_27", "ss_hot"]:
        (tmp_path / "bench" / name).mkdir(parents=True)
    corners, samples = plots.corner_runs(tmp_path, "bench", CORNERS)
    assert list(corners) == CORNERS
    assert list(samples) == ["tt_sample_2", "tt_sample_10"]


def test_missing_bench_fails(spec):
    shutil.rmtree(spec / "model_sndr")
    with pytest.raises(plots.PlotError, match="model_sndr is missing"):
        plots.main([str(spec.parent), str(spec.parent), "--run", RUN, "--config", str(CONFIG), "--only", "sndr_level"])


def test_missing_curve_of_one_sample_fails(spec, tmp_path):
    (spec / "gm_lin/tt_sample_2/gm_lin.txt").unlink()
    with pytest.raises(plots.PlotError, match="tt_sample_2"):
        plots.gm_linearity(spec, CORNERS, RUN, tmp_path / "gm_linearity.png")


def test_noise_curve_short_of_the_band_fails(spec, tmp_path):
    path = spec / "noise/ff_hot/noise_density.txt"
    path.write_text(" frequency  density_nv\n10 700\n1000 205\n")
    with pytest.raises(plots.PlotError, match="10 Hz to 10 kHz"):
        plots.noise_psd(spec, CORNERS, RUN, tmp_path / "noise_psd.png")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="spec is missing"):
        plots.main([str(tmp_path / "nothing"), str(tmp_path), "--run", RUN, "--config", str(CONFIG)])


# the plots themselves, where matplotlib is installed; make plots needs it and CI does not install it
def has_matplotlib():
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        return False
    return True


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_each_plot_names_its_run_and_source(spec, tmp_path):
    if not has_matplotlib():
        with pytest.raises(plots.PlotError, match="matplotlib is not installed"):
            plots.gm_linearity(spec, CORNERS, RUN, tmp_path / "gm_linearity.png")
        return
    titles = {name: plot(spec, CORNERS, RUN, tmp_path / f"{name}.png") for name, plot in plots.PLOTS.items()}
    for name, title in titles.items():
        assert RUN in title
        path = tmp_path / f"{name}.png"
        assert png_size(path) == (800, 500)
        assert path.stat().st_size < 100_000
    assert "schematic, gm_core extracted" in titles["gm_linearity"]
    assert "schematic, gm_core and kit cells extracted" in titles["noise_psd"]
    assert "against the model" in titles["wakeup"]
    assert "(model)" in titles["spectrum"] and "(model)" in titles["sndr_level"]


def test_wakeup_without_model_says_nothing_of_it(spec, tmp_path):
    (spec / "dc_transfer/tt/input0/model_codes.txt").unlink()
    if not has_matplotlib():
        with pytest.raises(plots.PlotError, match="matplotlib is not installed"):
            plots.wakeup(spec, CORNERS, RUN, tmp_path / "wakeup.png")
        return
    assert "model" not in plots.wakeup(spec, CORNERS, RUN, tmp_path / "wakeup.png")
