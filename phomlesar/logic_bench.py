import os
import re
import subprocess
import sys
from pathlib import Path

from phomlesar.codes import ReadError, read_figures, read_text
from phomlesar.controller import OUTPUT_WIDTHS

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sar_ctrl.sv", "benches/logic_tb.sv"]
CASES = "tests/cases/logic_frames.txt"
RESULTS = ["frames", "comparisons", "failures", "unknown_outputs"]
ECHOED_LINES = 60

CYCLES_LINE = re.compile(r"^cycles\s+(\d+)\s*$")


def declared_cycles(text):
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        match = CYCLES_LINE.match(line)
        if not match or int(match.group(1)) == 0:
            raise ReadError(f"case file: expected a cycles line, read {line.strip()!r}")
        return int(match.group(1))
    raise ReadError("case file has no cycles line")


def read_results(log_text, cycles):
    """The bench's counts, checked against the number of cycles that it had to compare."""
    figures = read_figures(log_text, RESULTS)
    results = {}
    for name, value in figures.items():
        if value < 0 or value != int(value):
            raise ReadError(f"{name} = {value} is not a count")
        results[name] = int(value)

    # two instants a cycle, every output at each
    expected = 2 * len(OUTPUT_WIDTHS) * cycles
    if results["comparisons"] != expected:
        raise ReadError(f"{results['comparisons']} comparisons, expected {expected} for {cycles} cycles")
    if results["frames"] == 0:
        raise ReadError("no frame was checked")
    return results


def run(command, directory, log_name):
    try:
        process = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    except OSError as error:
        raise ReadError(f"{command[0]}: {error}") from None
    log = process.stdout + process.stderr
    (directory / log_name).write_text(log)
    if process.returncode != 0:
        raise ReadError(f"{command[0]} exited with {process.returncode}:\n{log.strip()}")
    return log


def simulate(directory):
    directory = Path(directory).resolve()
    cases = ROOT / CASES
    cycles = declared_cycles(read_text(cases))
    program = str(directory / "logic_tb.vvp")

    run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s", "logic_tb", "-o", program]
        + [str(ROOT / source) for source in SOURCES], directory, "iverilog.log")
    log = run(["vvp", "-n", program, f"+cases={cases}"], directory, "logic_tb.log")
    return log, read_results(log, cycles)


def main():
    directory = os.environ.get("SIGNOFF_DIR", "").strip()
    try:
        if not directory:
            raise ReadError("SIGNOFF_DIR is not set")
        log, results = simulate(directory)
    except ReadError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    # the whole list stays in logic_tb.log
    report = [line for line in log.splitlines() if line.startswith(("mismatch", "  "))]
    for line in report[:ECHOED_LINES]:
        print(line, file=sys.stderr)
    if len(report) > ECHOED_LINES:
        print(f"logic_bench: {len(report) - ECHOED_LINES} more lines in logic_tb.log", file=sys.stderr)
    for name in RESULTS:
        print(f"{name} = {results[name]}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
