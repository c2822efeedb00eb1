"""Sample-by-sample model of the Eupnix loop: Gm-C integrator, feedback DAC, noise-shaping SAR."""

from dataclasses import dataclass, field

import numba
import numpy as np

SAMPLE = 781.25e-9
UNITS = 15
LEVELS = 16
OSR = 64
BAND = 10e3
PERIODS = 16
SAMPLING_PERIODS = 4


@dataclass
class Loop:
    """Parameters of one corner and seed, each from a block bench (see blocks.py)."""

    vin_curve: np.ndarray          # differential input, V
    iout_curve: np.ndarray         # half the output current difference at those inputs, A
    c_node: float                  # integrating node alone, per side, F
    c_dac: float                   # 15 units while dumping, per side, F
    c_top: float                   # quantizer top plates while sampling, per side, F
    g_node: float                  # differential conductance of the node, per side, S
    q_up: np.ndarray               # differential charge of each unit precharged up, C
    q_dn: np.ndarray               # and precharged down, C
    steps: np.ndarray              # top-plate step of bits 3 to 0, V
    residue_gain: float
    residue_weight: float = 1.0
    offset: float = 0.0            # comparator and residue path, at the top plate, V
    comparator_noise: float = 0.0  # rms at the top plate, V
    noise_psd: tuple = ()          # (frequency, V^2/Hz) of the front end, input-referred
    sampled_noise: float = 0.0     # DAC and sampling kT/C, in-band input-referred rms, V
    top_noise: float = 0.0         # quantizer's top-plate sample, rms at the top plate, V
    share_noise: float = 0.0       # residue sharing, rms at the residue integrator, V
    integ_noise: float = 0.0       # charge kept on the residue capacitor, rms at the residue integrator, V
    integ_carry: float = 0.0       # part of that charge that the next sample's sharing returns
    shaping: str = "dwa"
    extra: dict = field(default_factory=dict)

    @property
    def c_sum(self):
        return self.c_node + self.c_dac + self.c_top

    @property
    def lam(self):
        """Charge-sharing loss a sample: the dumped units and the reset top plates, and the node's own leak."""
        return (self.c_dac + self.c_top + self.g_node * SAMPLE) / self.c_sum

    @property
    def input_weight(self):
        """Node voltage a sample per coulomb of input charge.

        The charge arriving in periods 4 to 0 is shared with the units and the top plates; that of
        periods 1 to 3 sees only the node and the top plates, since the units have left.
        """
        late = SAMPLING_PERIODS - 1
        return (PERIODS - late) / PERIODS / self.c_sum + late / PERIODS / (self.c_node + self.c_top)

    def charge_in(self, vin):
        """Input charge over one sample into the node, differential."""
        return 2 * SAMPLE * np.interp(vin, self.vin_curve, self.iout_curve)


@numba.njit(cache=False)
def _run(charge, lam, input_weight, c_sum, q_up, q_dn, steps, gain, weight, offset, decision_noise,
         top_noise, share_noise, integ_noise, carry, dwa, pointer):
    samples = charge.shape[0]
    codes = np.empty(samples, np.int64)
    v = 0.0
    s = 0.0
    kept = 0.0
    units = q_up.shape[0]
    for n in range(samples):
        # SAR from the sampled node, with the integrated residue at the comparator's second pair
        sampled = v + top_noise[n]
        decided = 0.0
        code = 0
        for bit in range(4):
            trial = decided + steps[bit] - steps[0]
            if sampled + weight * s + offset + decision_noise[n, bit] >= trial:
                code |= 1 << (3 - bit)
                decided += steps[bit]
        residue = sampled - (decided - steps[0])

        # the residue capacitor keeps a charge as the integrate switches open and returns part of it next sample
        s += gain * residue + share_noise[n] + carry * kept - integ_noise[n]
        kept = integ_noise[n]
        codes[n] = code

        # feedback charge of the selected units
        q = 0.0
        for k in range(units):
            if dwa:
                up = (k - pointer) % units < code
            else:
                up = k < code
            q += q_up[k] if up else q_dn[k]
        if dwa:
            pointer = (pointer + code) % units

        # leaky integration: the units and the top plates share charge with the node
        v = (1.0 - lam) * v + charge[n] * input_weight + q / c_sum
    return codes


def run(loop, vin, seed=1, pointer=0):
    """Codes for the per-sample differential input vin, from the reset state."""
    vin = np.asarray(vin, float)
    rng = np.random.default_rng(seed)
    noisy = vin + front_end_noise(loop, len(vin), rng)
    noisy += rng.standard_normal(len(vin)) * loop.sampled_noise * np.sqrt(OSR)
    decision = rng.standard_normal((len(vin), 4)) * loop.comparator_noise
    top = rng.standard_normal(len(vin)) * loop.top_noise
    share = rng.standard_normal(len(vin)) * loop.share_noise
    integ = rng.standard_normal(len(vin)) * loop.integ_noise
    return _run(loop.charge_in(noisy), loop.lam, loop.input_weight, loop.c_sum, np.asarray(loop.q_up, float), np.asarray(loop.q_dn, float),
                np.asarray(loop.steps, float), loop.residue_gain, loop.residue_weight, loop.offset, decision,
                top, share, integ, loop.integ_carry, loop.shaping == "dwa", pointer)


def front_end_noise(loop, samples, rng):
    """Seeded samples with the front end's input-referred PSD, flat beyond its last frequency."""
    if not len(loop.noise_psd):
        return np.zeros(samples)
    frequency, psd = loop.noise_psd
    bins = np.fft.rfftfreq(samples, SAMPLE)
    shape = np.interp(np.log10(np.maximum(bins, frequency[0])), np.log10(frequency), psd)
    white = np.fft.rfft(rng.standard_normal(samples))
    # unit white noise has a one-sided density of 2 T; scale each bin to the wanted density
    return np.fft.irfft(white * np.sqrt(shape / (2 * SAMPLE)), samples)
