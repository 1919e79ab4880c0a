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
    """Block figures of one corner and mismatch sample, all in volts, farads and Celsius.

    The hysteresis is the comparator's threshold after a 1 less its threshold after a 0, and the
    drift is the step of the residue on the floating top plates when the comparator's decision
    turns from 0 to 1, both from the comp_memory bench. A caller with no simulation passes zero
    for both."""

    p_steps: np.ndarray
    n_steps: np.ndarray
    offset_v: float
    hysteresis_v: float
    drift_v: float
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
        for name in ("offset_v", "hysteresis_v", "drift_v", "sigma_v", "slow_sigma_v", "top_cap_f",
                     "temp_c", "vref"):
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

    def threshold(self, last):
        """Comparator threshold after the decision `last`: half the hysteresis about the offset."""
        return self.offset_v + np.where(last, 0.5, -0.5) * self.hysteresis_v

    def noiseless(self):
        return replace(self, sigma_v=0.0, slow_sigma_v=0.0)


@dataclass(frozen=True)
class Record:
    code_d: np.ndarray
    ones_k: np.ndarray
    code_x: np.ndarray


def convert(vdiff, blocks, rng=None, table=None, previous=0):
    """SAR search, repeats and estimate for each input level; no noise without rng.

    The levels are converted in order, and every decision is taken against the threshold left by
    the comparator's decision before it. The first decision of a conversion follows the last
    repeat of the conversion before, because CMP_EN is low from cycle 31 to cycle 2 and the SR
    latch holds OUT through those cycles. `previous` is the decision before the first level."""
    vdiff = np.atleast_1d(np.asarray(vdiff, dtype=float))
    count = vdiff.size
    if table is None:
        table = estimator.table(estimator.sigma_nom_lsb())
    table = np.asarray(table, dtype=float)

    # DAC levels while searching (N dummy up) and while repeating (both dummies up)
    trial_levels = thresholds(blocks.p_steps, blocks.n_steps, blocks.vref, dummy_p=0, dummy_n=1)
    held_levels = thresholds(blocks.p_steps, blocks.n_steps, blocks.vref, dummy_p=1, dummy_n=1)

    # noise common to one conversion (kT/C on the top plates and the comparator below 1 MHz),
    # then each decision's own, drawn once so that every pass below sees the same record
    decisions = SAR_BITS + estimator.REPEATS
    common = np.zeros(count)
    fast = np.zeros((decisions, count))
    if rng is not None:
        common = rng.normal(0.0, blocks.ktc_v, count) + rng.normal(0.0, blocks.slow_sigma_v, count)
        fast = rng.normal(0.0, blocks.sigma_v, (decisions, count))

    # The top plates float from the end of sampling, when OUT still holds the decision before,
    # and the residue steps by the drift at every change of decision after that.
    def decide(levels, index, last, before):
        kick = blocks.drift_v * (last.astype(float) - before)
        margin = blocks.gain * (vdiff - levels) + common + kick - blocks.threshold(last)
        return margin + fast[index] > 0

    def frame(before):
        # ten decisions, MSB first
        last = before
        code = np.full(count, MID_SCALE)
        for index, bit in enumerate(range(SAR_BITS - 1, -1, -1)):
            trial = 1 << bit
            last = decide(trial_levels[code], index, last, before)
            code = np.where(last, code, code & ~trial) | (trial >> 1)

        # repeats on the held residue
        ones = np.zeros(count, dtype=int)
        for repeat in range(estimator.REPEATS):
            last = decide(held_levels[code], SAR_BITS + repeat, last, before)
            ones += last
        return code, ones, last

    # Each pass takes the decisions before every conversion from the pass before. The chain runs
    # forward only, so every pass settles at least one more conversion.
    before = np.full(count, bool(previous))
    while True:
        code, ones, last = frame(before)
        after = np.concatenate(([bool(previous)], last[:-1]))
        if np.array_equal(after, before):
            break
        before = after

    code_x = np.clip(code + table[ones], 0.0, estimator.CODE_MAX)
    return Record(code, ones, code_x)


def noiseless_code(vdiff, blocks):
    return float(convert([vdiff], blocks.noiseless()).code_x[0])
