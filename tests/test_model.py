import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import blocks  # noqa: E402
import loop  # noqa: E402
import model_sndr  # noqa: E402
import spectrum  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FS = 1 / loop.SAMPLE


def ideal(shaping="thermometer"):
    """No charge-sharing loss, unit DAC steps, binary CDAC, residue gain one: NTF (1 - z^-1)^2 in code units."""
    return loop.Loop(
        vin_curve=np.array([-100.0, 100.0]), iout_curve=np.array([-100.0, 100.0]) / (2 * loop.SAMPLE),
        c_node=1.0, c_dac=0.0, c_top=0.0, g_node=0.0,
        q_up=np.full(15, -0.5), q_dn=np.full(15, 0.5), steps=np.array([8.0, 4.0, 2.0, 1.0]),
        residue_gain=1.0, shaping=shaping,
    )


def test_ideal_loop_matches_the_toolbox():
    from pydsm import delsig
    count = 2 ** 16
    bins = 104
    frequency = bins / (count * loop.SAMPLE)
    amplitude = 5.0
    time = np.arange(count + 1024)
    u = amplitude * np.sin(2 * np.pi * frequency * time * loop.SAMPLE)

    # the model's codes 0 to 15 are the toolbox's levels -15 to 15, two apart
    codes = loop.run(ideal(), u)[1024:]
    toolbox = delsig.simulateDSM(2 * u, ([1, 1], [0, 0], 1), nlev=16)[0][1024:]
    ours = spectrum.sndr_db(2 * codes - 15, FS, frequency, loop.BAND)
    theirs = spectrum.sndr_db(toolbox, FS, frequency, loop.BAND)
    assert ours == pytest.approx(theirs, abs=1.5)

    # both noise floors rise 40 dB a decade, from 1 kHz to 10 kHz
    for record in (2 * codes - 15, toolbox):
        power = spectrum.power_spectrum(record)
        resolution = FS / count

        def band(low, high):
            return power[int(low / resolution):int(high / resolution)].mean()

        slope = 10 * np.log10(band(90e3, 110e3) / band(9e3, 11e3))
        assert slope == pytest.approx(40, abs=3)


def test_one_unit_error_gives_the_predicted_third_harmonic():
    # unit 8 of the thermometer DAC carries 2% more charge: a step of 0.02 code in the feedback at code 8
    error = 0.02
    model = ideal()
    model.q_up = model.q_up.copy()
    model.q_dn = model.q_dn.copy()
    model.q_up[7] *= 1 + error
    model.q_dn[7] *= 1 + error
    count = 2 ** 17
    bins = 208
    frequency = bins / (count * loop.SAMPLE)
    amplitude = 5.0
    u = amplitude * np.sin(2 * np.pi * frequency * (np.arange(count + 1024) + 0.5) * loop.SAMPLE)
    codes = loop.run(model, u)[1024:]

    # the step sits half a code above the middle; the shaped quantization noise, of variance 6/12 code^2,
    # blurs it like a Gaussian, which scales harmonic n by exp(-(n sigma / (A cos phi))^2 / 2)
    phase = np.arcsin(0.5 / amplitude)
    blur = np.exp(-(3 * np.sqrt(0.5) / (amplitude * np.cos(phase))) ** 2 / 2)
    predicted = error * 2 / (3 * np.pi) * abs(np.cos(3 * phase)) * blur

    power = spectrum.power_spectrum(codes)
    third = power[3 * bins - 3:3 * bins + 4].sum()
    measured = np.sqrt(2 * third)
    assert 20 * np.log10(measured / predicted) == pytest.approx(0, abs=1.0)

    # the same unit under data-weighted averaging leaves no third harmonic above the noise around it
    model.shaping = "dwa"
    power = spectrum.power_spectrum(loop.run(model, u)[1024:])
    third = np.sqrt(2 * power[3 * bins - 3:3 * bins + 4].sum())
    assert third < predicted / 10


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("q_up_fc = -1.8e+02\n")
    with pytest.raises(blocks.BlockError, match="q_dn_fc"):
        blocks.figures(log, ["q_up_fc", "q_dn_fc"])


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "model_block_garbled.log").read_text())
    with pytest.raises(blocks.BlockError):
        blocks.figures(log, blocks.BENCHES["model_cdac"])


def test_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("residue_gain = 1.0\nresidue_gain = 0.9\nlsb_mv = 25\n")
    with pytest.raises(blocks.BlockError, match="twice"):
        blocks.figures(log, ["residue_gain", "lsb_mv"])


@pytest.mark.parametrize("bench, name", [("model_cdac", "residue_weight"), ("comparator_noise", "comparator_noise_uvrms"),
                                         ("comparator_noise", "comparator_tint_ns")])
def test_missing_quantizer_figure_fails(tmp_path, bench, name):
    log = tmp_path / "run.log"
    log.write_text("".join(f"{other} = 1.0\n" for other in blocks.BENCHES[bench] if other != name))
    with pytest.raises(blocks.BlockError, match=name):
        blocks.figures(log, blocks.BENCHES[bench])


@pytest.mark.parametrize("bench, case, name", [("model_cdac", "model_cdac_weight_garbled.log", "residue_weight"),
                                               ("comparator_noise", "comparator_noise_garbled.log", "comparator_noise_uvrms")])
def test_garbled_quantizer_figure_fails(tmp_path, bench, case, name):
    log = tmp_path / "run.log"
    log.write_text((CASES / case).read_text())
    with pytest.raises(blocks.BlockError, match=name):
        blocks.figures(log, blocks.BENCHES[bench])


@pytest.mark.parametrize("bench, name", [("model_cdac", "residue_weight"), ("comparator_noise", "comparator_noise_uvrms")])
def test_quantizer_figure_printed_twice_fails(tmp_path, bench, name):
    log = tmp_path / "run.log"
    log.write_text("".join(f"{other} = 1.0\n" for other in blocks.BENCHES[bench]) + f"{name} = 0.5\n")
    with pytest.raises(blocks.BlockError, match=f"{name} printed twice"):
        blocks.figures(log, blocks.BENCHES[bench])


def test_probe_exposes_the_comparator_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nr1 a b 1k\n.ends other\n"
                       ".subckt comparator inp inn clk out vdd vss\n"
                       "xin1p dp inp tail vss nfet\nxin1n dn inn tail vss nfet\n"
                       "xlnp on op dp vss nfet\nxlnn op on dn vss nfet\n.ends comparator\n")
    text = blocks.probe(netlist)
    assert text.splitlines()[0] == ".subckt comparator_probe inp inn clk out vdd vss dp dn op on"
    assert text.rstrip().endswith(".ends comparator_probe")
    assert "r1 a b" not in text

    netlist.write_text(".subckt comparator inp inn clk out vdd vss\nxin1p dp inp tail vss nfet\n.ends comparator\n")
    with pytest.raises(blocks.BlockError, match="dn, op, on"):
        blocks.probe(netlist)
    netlist.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(blocks.BlockError, match="no subcircuit comparator"):
        blocks.probe(netlist)


def block_runs(folder, extra=None):
    """Run folders of every block bench with plain figures, and the two files that gm_lin and noise write."""
    values = {"q_up_fc": -180.0, "q_dn_fc": 180.0, "gm_dev_pct": 0.01, "residue_gain": 0.99, "lsb_mv": 25.0,
              "c_node_ff": 14000.0, "g_node_ns": 1.0, "c_dac_ff": 1500.0, "c_top_ff": 420.0,
              "step3_mv": 200.0, "step2_mv": 100.0, "step1_mv": 50.0, "step0_mv": 25.0, "offset_mv": 2.0,
              "residue_weight": -0.97, "comparator_tint_ns": 1.5, "comparator_noise_uvrms": 1200.0,
              "irn_front_uvrms": 19.0, "irn_dac_uvrms": 3.0, "irn_samp_uvrms": 1.8, "quant_top_uv": 130.0,
              "quant_share_uv": 170.0, "quant_kept_uv": 300.0, "quant_carry": 0.6, "quant_hold_uv": 500.0}
    values.update(extra or {})
    runs = {}
    for bench, names in blocks.BENCHES.items():
        if bench == "model_dac_units":
            continue
        run = folder / bench / "run.sp"
        run.parent.mkdir(parents=True)
        run.with_suffix(".log").write_text("".join(f"{name} = {values[name]}\n" for name in names))
        runs[bench] = run
    vin = np.linspace(-0.2, 0.2, 5)
    np.savetxt(folder / "gm_lin" / "gm_curve.txt", np.column_stack([vin, vin, vin, vin * 4e-6]))
    (folder / "noise" / "noise_density.txt").write_text("frequency_hz density_nv\n10 300\n1000 60\n1e5 50\n")
    return runs


def test_read_gives_the_quantizer_figures_to_the_loop(tmp_path):
    model = blocks.read(block_runs(tmp_path))
    assert model.residue_weight == -0.97
    assert model.comparator_noise == pytest.approx(np.hypot(1.2e-3, 0.97 * 0.5e-3))
    assert model.offset == pytest.approx(2e-3)
    assert (model.top_noise, model.share_noise, model.integ_noise) == pytest.approx((130e-6, 170e-6, 300e-6))
    assert model.integ_carry == 0.6


@pytest.mark.parametrize("carry", [-0.1, 1.0])
def test_read_refuses_a_carried_part_outside_zero_to_one(tmp_path, carry):
    with pytest.raises(blocks.BlockError, match="carried part"):
        blocks.read(block_runs(tmp_path, {"quant_carry": carry}))


def test_read_without_the_noise_benches_leaves_the_comparator_quiet(tmp_path):
    runs = block_runs(tmp_path)
    del runs["noise"], runs["comparator_noise"]
    model = blocks.read(runs)
    assert model.comparator_noise == 0.0
    assert model.residue_weight == -0.97


def test_read_refuses_a_comparator_noise_that_is_not_positive(tmp_path):
    with pytest.raises(blocks.BlockError, match="comparator_noise"):
        blocks.read(block_runs(tmp_path, {"comparator_noise_uvrms": -5.0}))


def sine_record(count=2 ** 16, bins=104, amplitude=5.0):
    frequency = bins / (count * loop.SAMPLE)
    return frequency, amplitude * np.sin(2 * np.pi * frequency * (np.arange(count + 1024) + 0.5) * loop.SAMPLE)


def test_residue_weight_sets_the_noise_shaping():
    # the NS-SAR's own NTF is (1 - z^-1) / (1 - (1 - w) z^-1), which in band is w times larger than at w = 1,
    # so halving the weight costs 6 dB and a dead pair leaves a first-order loop
    frequency, u = sine_record()

    def sndr(weight):
        model = ideal()
        model.residue_weight = weight
        return spectrum.sndr_db(loop.run(model, u)[1024:], FS, frequency, loop.BAND)

    full = sndr(1.0)
    assert full - sndr(0.5) == pytest.approx(6.0, abs=1.5)
    assert sndr(0.0) < full - 20


def test_comparator_noise_is_seeded_and_sized():
    frequency, u = sine_record()
    model = ideal()
    model.comparator_noise = 0.5
    codes = loop.run(model, u, seed=3)
    assert np.array_equal(codes, loop.run(model, u, seed=3))
    assert not np.array_equal(codes, loop.run(model, u, seed=4))
    model.comparator_noise = 0.25
    assert not np.array_equal(codes, loop.run(model, u, seed=3))

    # noise at the decisions is shaped as the quantization error is: half a code step rms beside the
    # step's uniform error of 1/12 code^2 gives four times the in-band noise, 6 dB
    model.comparator_noise = 0.0
    quiet = spectrum.sndr_db(loop.run(model, u, seed=3)[1024:], FS, frequency, loop.BAND)
    model.comparator_noise = 0.5
    noisy = spectrum.sndr_db(codes[1024:], FS, frequency, loop.BAND)
    assert quiet - noisy == pytest.approx(6.0, abs=1.5)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="not written"):
        blocks.table(tmp_path / "gm_curve.txt", 2)


def test_model_sndr_exits_on_a_block_error(tmp_path, monkeypatch):
    def broken(folder, shaping):
        raise blocks.BlockError("model_caps/run.log: no value for c_top_ff")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(blocks, "build", broken)
    with pytest.raises(SystemExit) as exit_info:
        model_sndr.main([])
    assert "c_top_ff" in str(exit_info.value.code)


def test_dynamic_range_from_the_small_levels():
    levels = [0, -6, -20, -40, -60]
    sndr = [70, 68, 58, 38, 18]
    assert spectrum.dynamic_range_db(levels, sndr) == pytest.approx(78)


def leaky(top_noise=0.0, integ_noise=0.0, carry=0.0):
    """The ideal loop with the plan's charge-sharing loss: node 12.6, DAC 1.5 and top plates 0.43 of a unit."""
    model = ideal()
    model.c_node, model.c_dac, model.c_top = 12.6, 1.5, 0.43
    model.q_up = np.full(15, -0.5 * model.c_sum)
    model.q_dn = np.full(15, 0.5 * model.c_sum)
    model.top_noise, model.integ_noise, model.integ_carry = top_noise, integ_noise, carry
    return model


def in_band_rms(model, count=2 ** 16, seed=3):
    codes = loop.run(model, np.full(count + 1024, 0.31), seed=seed)[1024:]
    power = spectrum.power_spectrum(codes)
    top = int(loop.BAND * count * loop.SAMPLE)
    return np.sqrt(power[spectrum.DC_BINS:top + 1].sum())


@pytest.mark.parametrize("part", ["top", "integ"])
def test_quantizer_noise_is_referred_as_the_noise_bench_refers_it(part):
    # benches/noise.sp: sigma (c_dac + c_top) / (2 Gm T) a sample, in band over sqrt(OSR), and the kept
    # charge's part times 1 - carry; here 2 Gm T is one, and with a DAC of one code a code against the leak
    # lambda the codes follow the input as input_weight / (1 + lambda)
    sigma, carry = 0.2, 0.6
    model = leaky(top_noise=sigma) if part == "top" else leaky(integ_noise=sigma, carry=carry)
    referred = sigma * (model.c_dac + model.c_top) / np.sqrt(loop.OSR)
    if part == "integ":
        referred *= 1 - carry
    codes_per_input = model.input_weight / (1 + model.lam)
    excess = np.sqrt(in_band_rms(model) ** 2 - in_band_rms(leaky()) ** 2)
    assert excess / codes_per_input == pytest.approx(referred, rel=0.1)


def test_kept_charge_returned_next_sample_is_noise_only_once():
    # with all of the kept charge returned, the integrator loses it for one sample alone: first-order shaped
    assert in_band_rms(leaky(integ_noise=0.2, carry=1.0)) < 0.2 * in_band_rms(leaky(integ_noise=0.2))
