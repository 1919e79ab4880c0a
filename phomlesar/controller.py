from dataclasses import dataclass

from phomlesar import estimator
from phomlesar.codes import count_ones

CYCLES = 32
SAR_BITS = 10

# frame cycles
SAMPLING_CYCLE = 2
SAR_FIRST = 3
SAR_LAST = SAR_FIRST + SAR_BITS - 1
REPEAT_FIRST = SAR_LAST + 1
REPEAT_LAST = REPEAT_FIRST + estimator.REPEATS - 1
OUTPUT_CYCLE = CYCLES - 1

MID_SCALE = 1 << (SAR_BITS - 1)
CODE_MASK = (1 << SAR_BITS) - 1
DUMMY = 1 << SAR_BITS

HIGH = "high"
LOW = "low"
HALVES = (HIGH, LOW)

OUTPUT_WIDTHS = {"sample": 1, "tps": 1, "drv_en": 1, "bps": 1, "cmp_en": 1, "dp": 11, "dn": 11,
                 "dout": 16, "dvalid": 1, "d_sar": 10, "ones": 5}


@dataclass(frozen=True)
class Outputs:
    sample: int
    tps: int
    drv_en: int
    bps: int
    cmp_en: int
    dp: int
    dn: int
    dout: int
    dvalid: int
    d_sar: int
    ones: int

    def values(self):
        return [getattr(self, name) for name in OUTPUT_WIDTHS]


def fixed_point(x):
    return round(x * 2**estimator.FRACTION_BITS)


def bit(condition):
    return 1 if condition else 0


class Controller:
    """The converter's frame, clock cycle by clock cycle, from the comparator decisions."""

    def __init__(self, sigma_lsb=None):
        self.sigma_lsb = sigma_lsb
        self.known = False

    def reset(self):
        self.known = True
        self.cycle = None
        self.code = MID_SCALE
        self.p_dummy = 0
        self.repeats = []
        self.frame_done = False
        self.dout = 0
        self.dvalid = 0
        self.d_sar = 0
        self.ones = 0

    def outputs(self, half):
        if not self.known:
            raise ValueError("the controller's state before its first reset is unknown")
        cycle = self.cycle

        # reset: drivers on at mid-scale, top plates held, bootstrap charging
        if cycle is None:
            analog = {"sample": 0, "tps": 1, "drv_en": 1, "bps": 0, "cmp_en": 0}
        else:
            sar_or_repeat = SAR_FIRST <= cycle <= REPEAT_LAST
            analog = {"sample": bit(cycle < SAMPLING_CYCLE or (cycle == SAMPLING_CYCLE and half == HIGH)),
                      "tps": bit(cycle < SAMPLING_CYCLE or (cycle == OUTPUT_CYCLE and half == LOW)),
                      "drv_en": bit(sar_or_repeat),
                      "bps": bit(cycle == OUTPUT_CYCLE and half == LOW),
                      "cmp_en": bit(sar_or_repeat)}

        # the N-side dummy stays at VREF, the P-side one rises with the final code
        return Outputs(dp=self.p_dummy * DUMMY | self.code, dn=DUMMY | (~self.code & CODE_MASK),
                       dout=self.dout, dvalid=self.dvalid, d_sar=self.d_sar, ones=self.ones, **analog)

    def rising_edge(self, comp):
        """The edge that ends the present cycle, with the decision held since its falling edge."""
        if comp not in (0, 1):
            raise ValueError(f"comparator decision {comp!r} is not 0 or 1")
        if not self.known:
            raise ValueError("the controller's state before its first reset is unknown")

        # leaving reset: one cycle like cycle 31, then cycle 0
        if self.cycle is None:
            self.cycle = OUTPUT_CYCLE
            return
        cycle = self.cycle

        # output: X = D + T[k], clamped, for exactly one cycle of DVALID
        self.dvalid = bit(self.frame_done)
        if self.frame_done:
            k = count_ones(self.repeats)
            self.dout = fixed_point(estimator.estimate(self.code, k, self.sigma_lsb))
            self.d_sar = self.code
            self.ones = k
        self.frame_done = cycle == REPEAT_LAST

        # MSB trial after sampling
        if cycle == SAMPLING_CYCLE:
            self.code = MID_SCALE
            self.p_dummy = 0
            self.repeats = []

        # ten decisions from bit 9 down
        if SAR_FIRST <= cycle <= SAR_LAST:
            decided = SAR_LAST - cycle
            if not comp:
                self.code &= ~(1 << decided)
            if decided > 0:
                self.code |= 1 << (decided - 1)
            else:
                self.p_dummy = 1

        # repeated comparisons of the held residue
        if REPEAT_FIRST <= cycle <= REPEAT_LAST:
            self.repeats.append(comp)

        self.cycle = (cycle + 1) % CYCLES


def run(steps, sigma_lsb=None):
    """Outputs just before the falling and the next rising edge, for each cycle's (rst_n, comp).

    rst_n changes a quarter cycle after the rising edge that starts its cycle, comp a quarter
    cycle after the falling edge, and both hold until the next change.
    """
    controller = Controller(sigma_lsb)
    result = []
    previous = None
    for index, (rst_n, comp) in enumerate(steps):
        if rst_n not in (0, 1) or comp not in (0, 1):
            raise ValueError(f"cycle {index}: rst_n {rst_n!r} and comp {comp!r} must be 0 or 1")
        if previous is not None and previous[0] == 1:
            controller.rising_edge(previous[1])
        if rst_n == 0:
            controller.reset()
        result.append((controller.outputs(HIGH), controller.outputs(LOW)))
        previous = (rst_n, comp)
    return result
