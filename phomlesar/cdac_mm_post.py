import numpy as np

from phomlesar import codes
from phomlesar.codes import ReadError

SAR_BITS = 10
DUMMY = 10
GROUP_UNITS = np.array([2.0**bit for bit in range(SAR_BITS)] + [1.0])
TOTAL_UNITS = 2 * GROUP_UNITS.sum()
CODES = 2**SAR_BITS
MID_SCALE = CODES // 2


def step_names():
    return [f"step_{side}{bit}" for side in "pn" for bit in range(DUMMY, -1, -1)]


def read_steps(text):
    """Differential top-plate steps (TOPN - TOPP per volt) of the P and N groups, indexed by bit."""
    figures = codes.read_figures(text, step_names())
    p_steps = np.array([figures[f"step_p{bit}"] for bit in range(DUMMY + 1)])
    n_steps = np.array([figures[f"step_n{bit}"] for bit in range(DUMMY + 1)])

    # a P plate lowers TOPN - TOPP and an N plate raises it, so any other sign is a wiring slip
    if not (np.all(p_steps < 0) and np.all(n_steps > 0)):
        raise ReadError("P steps must be negative and N steps positive")
    gains = (-p_steps.sum(), n_steps.sum())
    if not all(0.5 < gain <= 1.0 for gain in gains):
        raise ReadError(f"top-plate gains {gains[0]:.4f} and {gains[1]:.4f} lie outside (0.5, 1]")
    return p_steps, n_steps


def thresholds(p_steps, n_steps, vref=codes.VREF, dummy_p=0, dummy_n=1):
    """Input vdiff at which each trial code D tips the comparator, for D = 0 to 1023.

    The plates sample vdiff about a common mode of vref/2. P bit i then goes to vref when D has
    it set, N bit i when it is clear, and the dummies sit as in the SAR search."""
    bits = (np.arange(CODES)[:, None] >> np.arange(SAR_BITS)) & 1
    dac = vref * (bits @ p_steps[:SAR_BITS] + (1 - bits) @ n_steps[:SAR_BITS]
                  + dummy_p * p_steps[DUMMY] + dummy_n * n_steps[DUMMY])
    common = vref / 2 * (p_steps.sum() + n_steps.sum())
    return 2 * (dac - common) / (p_steps.sum() - n_steps.sum())


def linearity(p_steps, n_steps, vref=codes.VREF):
    levels = thresholds(p_steps, n_steps, vref)
    transitions = levels[1:]

    # end-point line through the first and last transitions, so gain error drops out
    fitted_lsb = (transitions[-1] - transitions[0]) / (CODES - 2)
    dnl = np.diff(transitions) / fitted_lsb - 1
    inl = (transitions - transitions[0]) / fitted_lsb - np.arange(CODES - 1)

    unit = (n_steps.sum() - p_steps.sum()) / TOTAL_UNITS
    figures = {"offset_lsb": levels[MID_SCALE] / codes.lsb(vref),
               "dnl_lsb": float(np.max(np.abs(dnl))),
               "inl_lsb": float(np.max(np.abs(inl)))}
    for bit in range(DUMMY, -1, -1):
        figures[f"weight_p{bit}"] = -p_steps[bit] / unit
    for bit in range(DUMMY, -1, -1):
        figures[f"weight_n{bit}"] = n_steps[bit] / unit
    return figures


def measure(text, vref):
    if not vref > 0:
        raise ReadError(f"vref = {vref} is not positive")
    return linearity(*read_steps(text), vref)


if __name__ == "__main__":
    raise SystemExit(codes.post_main(
        "cdac_mm_post", lambda text: measure(text, codes.environment_number("SIGNOFF_VREF"))))
