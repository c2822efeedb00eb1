"""Parameters of the loop model from block benches run at the corner and seed of the calling bench."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402
from loop import Loop  # noqa: E402

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BlockError(Exception):
    pass


def figures(log, names):
    """The named figures that a block bench printed; each must be there exactly once."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise BlockError(f"{log}: {match[1]} printed twice")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{log}: no value for {', '.join(missing)}")
    bad = [name for name, value in found.items() if not np.isfinite(value)]
    if bad:
        raise BlockError(f"{log}: {', '.join(bad)} is not a number")
    return found


def table(path, columns):
    """The vectors of a wrdata file, which writes each one beside its own copy of the scale."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2 * columns:
        raise BlockError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, {2 * columns} columns expected")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def named_table(path, name):
    """Scale and one named vector of a wrdata file written with one scale and a header line."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} was not written")
    header = path.read_text().split("\n", 1)[0].split()
    if name not in header[1:]:
        raise BlockError(f"{path}: no column {name} in its header")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: {data.shape[0]} rows, or a value that is not a number")
    return data[:, 0], data[:, header.index(name)]


BENCHES = {
    "dac_charge": ["q_up_fc", "q_dn_fc"],
    "gm_lin": ["gm_dev_pct"],
    "residue": ["residue_gain", "lsb_mv"],
    "model_caps": ["c_node_ff", "g_node_ns", "c_dac_ff", "c_top_ff"],
    "model_cdac": ["step3_mv", "step2_mv", "step1_mv", "step0_mv", "offset_mv", "residue_weight"],
    "comparator_noise": ["comparator_tint_ns", "comparator_noise_uvrms"],
    "model_dac_units": [f"unit{k}_ff" for k in range(1, 16)],
    "noise": ["irn_front_uvrms", "irn_dac_uvrms", "irn_samp_uvrms", "quant_top_uv", "quant_share_uv",
              "quant_kept_uv", "quant_carry", "quant_hold_uv"],
}


def probe(netlist, ports=("dp", "dn", "op", "on")):
    """The comparator's subcircuit from the netlist as comparator_probe, with its internal nodes as ports."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+comparator\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise BlockError(f"{netlist}: no subcircuit comparator")
    pins, body = " ".join(match[1].replace("\n+", " ").split()), match[2]
    absent = [port for port in ports if not re.search(rf"(?m)^\s*[^*\s]\S*\s.*\b{port}\b", body)]
    if absent:
        raise BlockError(f"{netlist}: comparator has no node {', '.join(absent)}")
    return f".subckt comparator_probe {pins} {' '.join(ports)}\n{body}.ends comparator_probe\n"


def prepare(folder, noise=True, mismatch=True):
    """Decks of the block benches that the model needs, each in its own folder; returns their paths."""
    header, netlist, _ = deck.corner()
    benches = ["dac_charge", "gm_lin", "residue", "model_caps", "model_cdac"]
    if mismatch:
        benches.append("model_dac_units")
    if noise:
        benches += ["noise", "comparator_noise"]
    runs = {}
    for bench in benches:
        run_folder = Path(folder) / bench
        run_folder.mkdir(parents=True, exist_ok=True)
        runs[bench] = deck.write(bench, run_folder, header, netlist)
    if noise:
        (runs["comparator_noise"].parent / "comparator_probe.spice").write_text(probe(netlist))
    return runs


def read(runs, shaping="dwa"):
    """The loop's parameters from the block benches' logs and files, once they have run."""
    results = {bench: figures(run.with_suffix(".log"), BENCHES[bench]) for bench, run in runs.items()}
    folder = {bench: run.parent for bench, run in runs.items()}

    _, (vin, iout) = table(folder["gm_lin"] / "gm_curve.txt", 2)
    if np.any(np.diff(iout) <= 0):
        raise BlockError("gm_lin: the output current does not rise with the input at every point")

    # each unit's charge scaled by its own capacitance against the mean
    charge = results["dac_charge"]
    q_up = np.full(15, charge["q_up_fc"] * 1e-15)
    q_dn = np.full(15, charge["q_dn_fc"] * 1e-15)
    if "model_dac_units" in results:
        units = np.array([results["model_dac_units"][f"unit{k}_ff"] for k in range(1, 16)])
        if np.any(units <= 0):
            raise BlockError("model_dac_units: a unit has no capacitance")
        q_up *= units / units.mean()
        q_dn *= units / units.mean()

    caps = results["model_caps"]
    cdac = results["model_cdac"]
    steps = np.array([cdac[f"step{bit}_mv"] for bit in (3, 2, 1, 0)]) * 1e-3
    if np.any(steps <= 0):
        raise BlockError("model_cdac: a bit step has the wrong sign")

    comparator_noise = 0.0
    if "comparator_noise" in results:
        found = results["comparator_noise"]
        if found["comparator_tint_ns"] <= 0 or found["comparator_noise_uvrms"] <= 0:
            raise BlockError("comparator_noise: a preamp time or a noise that is not positive")
        comparator_noise = found["comparator_noise_uvrms"] * 1e-6

    noise_psd, sampled = (), 0.0
    quantizer = {"top_noise": 0.0, "share_noise": 0.0, "integ_noise": 0.0, "integ_carry": 0.0}
    if "noise" in results:
        found = results["noise"]
        frequency, density = named_table(folder["noise"] / "noise_density.txt", "density_nv")
        noise_psd = (frequency, (density * 1e-9) ** 2)
        sampled = 1e-6 * np.hypot(found["irn_dac_uvrms"], found["irn_samp_uvrms"])
        if not 0 <= found["quant_carry"] < 1:
            raise BlockError(f"noise: a carried part of {found['quant_carry']}, outside 0 to 1")
        quantizer = {"top_noise": found["quant_top_uv"] * 1e-6, "share_noise": found["quant_share_uv"] * 1e-6,
                     "integ_noise": found["quant_kept_uv"] * 1e-6, "integ_carry": found["quant_carry"]}

        # the residue integrator's noise while it holds reaches the decisions alone, like the comparator's
        comparator_noise = np.hypot(comparator_noise, cdac["residue_weight"] * found["quant_hold_uv"] * 1e-6)

    return Loop(
        vin_curve=vin, iout_curve=iout,
        c_node=caps["c_node_ff"] * 1e-15, c_dac=caps["c_dac_ff"] * 1e-15, c_top=caps["c_top_ff"] * 1e-15,
        g_node=caps["g_node_ns"] * 1e-9,
        q_up=q_up, q_dn=q_dn, steps=steps,
        residue_gain=results["residue"]["residue_gain"],
        residue_weight=cdac["residue_weight"],
        offset=cdac["offset_mv"] * 1e-3,
        comparator_noise=comparator_noise,
        noise_psd=noise_psd, sampled_noise=sampled, shaping=shaping, **quantizer,
        extra={f"{bench}.{name}": value for bench, found in results.items() for name, value in found.items()},
    )


def build(folder, noise=True, mismatch=True, shaping="dwa"):
    """Runs the block benches together and returns the loop's parameters and their CPU seconds."""
    runs = prepare(folder, noise, mismatch)
    seconds = deck.run(*runs.values())
    return read(runs, shaping), seconds
