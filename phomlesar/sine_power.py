"""Power averaged over a -1 dBFS sine, from power bench runs at the sine's phase levels."""

import argparse
import math
import os
import re
import sys

from phomlesar import codes
from phomlesar.codes import ReadError

PHASES = 16
AMPLITUDE_DBFS = -1.0
RUN_FOLDER = re.compile(r"^tt_vdiff_(?P<vdiff>[-+0-9.eE]+)$")
FIGURES = ["p_uw", "p_vdda_uw", "p_vref_uw", "vdiff_v"]


def levels(vref=codes.VREF, phases=PHASES):
    """Distinct input levels at the midpoints of equal phase steps; each stands for two phases.

    The mean over equally spaced phases of a smooth periodic function converges fast, so
    sixteen phases stand for the whole sine."""
    amplitude = vref * 10 ** (AMPLITUDE_DBFS / 20)
    values = {round(amplitude * math.sin(2 * math.pi * (index + 0.5) / phases), 4) for index in range(phases)}
    return sorted(values)


def average(runs, expected):
    """Mean power over the runs, which must cover exactly the expected levels."""
    found = sorted(round(figures["vdiff_v"], 4) for figures in runs)
    if found != expected:
        raise ReadError(f"power runs at {found} V, expected {expected} V")
    return {name: sum(figures[name] for figures in runs) / len(runs) for name in FIGURES[:3]}


def read_runs(bench_folder):
    try:
        entries = sorted(os.listdir(bench_folder))
    except OSError as error:
        raise ReadError(f"cannot list {bench_folder}: {error.strerror}") from None
    return [codes.read_figures(codes.read_text(os.path.join(bench_folder, entry, "run.log")), FIGURES)
            for entry in entries if RUN_FOLDER.match(entry)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phomlesar.sine_power")
    parser.add_argument("bench_folder", nargs="?")
    parser.add_argument("--levels", action="store_true", help="print the levels as a signoff --at list")
    args = parser.parse_args(argv)

    if args.levels:
        print(",".join(f"{value:g}" for value in levels()))
        return 0
    if args.bench_folder is None:
        parser.error("give the power bench folder of a run at the levels")
    try:
        result = average(read_runs(args.bench_folder), levels())
    except ReadError as error:
        print(f"sine_power: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
