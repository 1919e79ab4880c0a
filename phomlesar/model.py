import math
from dataclasses import dataclass, replace

import numpy as np

from phomlesar import estimator
from phomlesar.cdac_mm_post import DUMMY, SAR_BITS, thresholds
from phomlesar.codes import ReadError

BOLTZMANN = 1.380649e-23
CELSIUS_ZERO = 273.15
MID_SCALE = 1 << (SAR_BITS - 1)


@dataclass(frozen=True)
class Blocks:
    """Block figures of one corner and mismatch sample, all in volts, farads and Celsius."""

    p_steps: np.ndarray
    n_steps: np.ndarray
    offset_v: float
    sigma_v: float
    slow_sigma_v: float
    top_cap_f: float
    temp_c: float
    vref: float

    def __post_init__(self):
        for name in ("p_steps", "n_steps"):
            steps = np.asarray(getattr(self, name), dtype=float)
            if steps.shape != (DUMMY + 1,) or not np.all(np.isfinite(steps)):
                raise ReadError(f"{name} must hold {DUMMY + 1} finite steps")
            object.__setattr__(self, name, steps)
        if not (np.all(self.p_steps < 0) and np.all(self.n_steps > 0)):
            raise ReadError("P steps must be negative and N steps positive")
        for name in ("offset_v", "sigma_v", "slow_sigma_v", "top_cap_f", "temp_c", "vref"):
            if not math.isfinite(getattr(self, name)):
                raise ReadError(f"{name} = {getattr(self, name)} is not finite")
        if self.sigma_v < 0 or self.slow_sigma_v < 0:
            raise ReadError("noise sigma must not be negative")
        if not (self.top_cap_f > 0 and self.vref > 0):
            raise ReadError("top-plate capacitance and vref must be positive")

    @property
    def gain(self):
        """Top-plate gain G: comparator input per volt of input, the mean of the two sides."""
        return (self.n_steps.sum() - self.p_steps.sum()) / 2

    @property
    def ktc_v(self):
        """Differential kT/C noise frozen on the top plates when the top-plate switches open."""
        return math.sqrt(2 * BOLTZMANN * (self.temp_c + CELSIUS_ZERO) / self.top_cap_f)

    def noiseless(self):
        return replace(self, sigma_v=0.0, slow_sigma_v=0.0)


@dataclass(frozen=True)
class Record:
    code_d: np.ndarray
    ones_k: np.ndarray
    code_x: np.ndarray


def convert(vdiff, blocks, rng=None, table=None):
    """SAR search, repeats and estimate for each input level; no noise without rng."""
    vdiff = np.atleast_1d(np.asarray(vdiff, dtype=float))
    count = vdiff.size
    if table is None:
        table = estimator.table(estimator.sigma_nom_lsb())
    table = np.asarray(table, dtype=float)

    # DAC levels while searching (N dummy up) and while repeating (both dummies up)
    trial_levels = thresholds(blocks.p_steps, blocks.n_steps, blocks.vref, dummy_p=0, dummy_n=1)
    held_levels = thresholds(blocks.p_steps, blocks.n_steps, blocks.vref, dummy_p=1, dummy_n=1)

    # noise common to one conversion: kT/C on the top plates and the comparator below 1 MHz
    common = np.zeros(count)
    if rng is not None:
        common = rng.normal(0.0, blocks.ktc_v, count) + rng.normal(0.0, blocks.slow_sigma_v, count)

    def decide(levels):
        margin = blocks.gain * (vdiff - levels) + common - blocks.offset_v
        if rng is not None:
            margin = margin + rng.normal(0.0, blocks.sigma_v, count)
        return margin > 0

    # ten decisions, MSB first
    code = np.full(count, MID_SCALE)
    for bit in range(SAR_BITS - 1, -1, -1):
        trial = 1 << bit
        keep = decide(trial_levels[code])
        code = np.where(keep, code, code & ~trial) | (trial >> 1)

    # repeats on the held residue
    ones = np.zeros(count, dtype=int)
    for _ in range(estimator.REPEATS):
        ones += decide(held_levels[code])

    code_x = np.clip(code + table[ones], 0.0, estimator.CODE_MAX)
    return Record(code, ones, code_x)


def noiseless_code(vdiff, blocks):
    return float(convert([vdiff], blocks.noiseless()).code_x[0])
