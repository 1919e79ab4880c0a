import math
import os
import re
import sys

from phomlesar.estimator import FRACTION_BITS, REPEATS, VREF

LOGIC_LOW = 0.3
LOGIC_HIGH = 0.7
SUPPLY_MARGIN = 1.3

DOUT_BITS = 16
SAR_BITS = 10
ONES_BITS = 5

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")
TRAILER = re.compile(r"^(\s+[A-Za-z_]\w*\s*=\s*\S+)*\s*$")


class ReadError(ValueError):
    pass


def lsb(vref=VREF):
    return 2 * vref / 1024


def ideal_code(vdiff, vref=VREF):
    return 511.5 + vdiff / lsb(vref)


def code_error(x, vdiff, vref=VREF):
    return abs(x - ideal_code(vdiff, vref))


def parse_number(text, what):
    if not NUMBER.match(text):
        raise ReadError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReadError(f"{what}: {text!r} is not finite")
    return value


def read_figures(text, names):
    """Return {name: value} for every name, read from `name = number` lines."""
    wanted = {name.lower() for name in names}
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name not in wanted:
            continue

        # ngspice may follow the value with "at= time" or "targ= ... trig= ..."
        if not TRAILER.match(match.group(3)):
            raise ReadError(f"{name}: garbled line {line.strip()!r}")
        value = parse_number(match.group(2), name)
        if name in values and values[name] != value:
            raise ReadError(f"{name}: printed twice with different values ({values[name]} and {value})")
        values[name] = value

    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise ReadError(f"missing figures: {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


def logic_level(name, volts, vdd):
    if not vdd > 0:
        raise ReadError(f"supply {vdd} V is not positive")
    if volts < -(SUPPLY_MARGIN - 1) * vdd or volts > SUPPLY_MARGIN * vdd:
        raise ReadError(f"{name} = {volts} V lies outside the {vdd} V supply")
    if volts <= LOGIC_LOW * vdd:
        return 0
    if volts >= LOGIC_HIGH * vdd:
        return 1
    raise ReadError(f"{name} = {volts} V is undecided between {LOGIC_LOW:.0%} and {LOGIC_HIGH:.0%} of {vdd} V")


def bit_names(prefix, width):
    return [f"{prefix}{bit}" for bit in range(width - 1, -1, -1)]


def decode_word(figures, prefix, width, vdd):
    word = 0
    for name in bit_names(prefix, width):
        word = (word << 1) | logic_level(name, figures[name], vdd)
    return word


def decode_x(figures, vdd):
    return decode_word(figures, "dout", DOUT_BITS, vdd) / 2**FRACTION_BITS


def decode_d(figures, vdd):
    return decode_word(figures, "dsar", SAR_BITS, vdd)


def decode_k(figures, vdd, repeats=REPEATS):
    k = decode_word(figures, "ones", ONES_BITS, vdd)
    if k > repeats:
        raise ReadError(f"ones count {k} exceeds the {repeats} repeats")
    return k


def count_ones(decisions, repeats=REPEATS):
    if isinstance(decisions, (str, bytes)):
        raise ReadError(f"decisions {decisions!r} are text, not a sequence of 0 and 1")
    try:
        decisions = list(decisions)
    except TypeError:
        raise ReadError(f"decisions {decisions!r} are not a sequence") from None
    if len(decisions) != repeats:
        raise ReadError(f"{len(decisions)} decisions, expected {repeats}")
    for index, decision in enumerate(decisions):
        if not isinstance(decision, int) or decision not in (0, 1):
            raise ReadError(f"decision {index} is {decision!r}, not 0 or 1")
    return sum(decisions)


def frame_names(prefix):
    return [prefix + name for name in bit_names("dout", DOUT_BITS) + ["dvalid"]]


def read_frame(text, prefix, vdd):
    """The estimate X of one frame whose figures carry a prefix, such as clean_dout15."""
    figures = read_figures(text, frame_names(prefix))
    plain = {name[len(prefix):]: value for name, value in figures.items()}
    if logic_level(prefix + "dvalid", plain["dvalid"], vdd) != 1:
        raise ReadError(f"{prefix}dvalid is low at the read time")
    return decode_x(plain, vdd)


def run_log():
    """The text of $SIGNOFF_DIR/run.log, what the deck printed."""
    directory = os.environ.get("SIGNOFF_DIR", "").strip()
    if not directory:
        raise ReadError("SIGNOFF_DIR is not set")
    return read_text(os.path.join(directory, "run.log"))


def read_text(path):
    """The text of a file that a run wrote; a missing or unreadable file is a ReadError."""
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReadError(f"cannot read {path}: {error.strerror}") from None


def environment_text(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise ReadError(f"{name} is not set")
    return value


def environment_number(name):
    return parse_number(environment_text(name), name)


def print_figures(tool, compute):
    """Print the figures that compute() gives as `name = value`, or its error; return the exit status."""
    try:
        result = compute()
    except ReadError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}")
    return 0


def post_main(tool, measure):
    """Run a bench post: measure(run log text) gives the figures to print."""
    return print_figures(tool, lambda: measure(run_log()))
