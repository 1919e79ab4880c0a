"""The model rows over every mismatch sample at every corner, for doc/yield.rst."""

import argparse
import datetime
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from phomlesar import codes, model_bench
from phomlesar.codes import ReadError
from phomlesar.datasheet import paragraph, read_table, rst_table, spec_rows
from phomlesar.model_runs import CORNERS, RUN_FILE, RUN_FOLDER, Run, read_runs

MODEL_BENCH = "model"
OFFSET_BENCH = "comp_offset"
MODEL_ROWS = ["sndr", "estimator_gain"]
OFFSET_ROWS = ["comparator_offset"]
OFFSET_CORNER = "tt"
MARKERS = {"tt": "o", "ss_cold": "v", "ss_hot": "^", "ff_cold": "s", "ff_hot": "D"}


@dataclass(frozen=True)
class Limits:
    sndr_db: float
    gain_db: float
    sigma_low_mv: float
    sigma_high_mv: float
    top_gain: float


@dataclass(frozen=True)
class Summary:
    samples: int
    least_sndr_db: float
    mean_sndr_db: float
    least_gain_db: float
    mean_gain_db: float
    under_sndr: int
    under_gain: int
    sigma_low_mv: float
    sigma_high_mv: float
    worst: Run


def read_limits(config, gain_config):
    """The model's rows from the converter's configuration, the top-plate gain from the drawn leaves'."""
    rows = spec_rows([config, gain_config])
    try:
        return Limits(float(rows["sndr"]["min"]), float(rows["estimator_gain"]["min"]),
                      float(rows["comparator_noise"]["min"]), float(rows["comparator_noise"]["max"]),
                      float(rows["top_plate_gain"]["min"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ReadError(f"{config}, {gain_config}: a row or limit is missing or not a number ({error})") from None


def check_measured(run_folder, config, names):
    """signoff leaves a row unmeasured when one of its runs failed, and missed when a sample misses."""
    about = {row.get("about", name): name for name, row in spec_rows([config]).items()}
    table = Path(run_folder) / "spec" / "table.md"
    status = {about.get(row["Row"]): row["Status"] for row in read_table(table)}
    for name in names:
        if name not in status:
            raise ReadError(f"{table} has no row {name}")
        if status[name].startswith("not measured"):
            raise ReadError(f"{table}: row {name} is not measured, so a simulation failed")


def sample_numbers(bench_folder, corner):
    folder = Path(bench_folder)
    if not folder.is_dir():
        raise ReadError(f"{bench_folder} is not a folder")
    numbers = []
    for run_folder in folder.iterdir():
        match = RUN_FOLDER.match(run_folder.name)
        if match and match.group("corner") == corner:
            numbers.append(int(match.group("sample")))
    return sorted(numbers)


def check_samples(what, numbers, samples):
    if len(numbers) < samples:
        raise ReadError(f"{what} has {len(numbers)} samples, {samples} asked")
    if numbers != list(range(1, samples + 1)):
        raise ReadError(f"{what} holds samples {numbers}, not 1 to {samples}")


def read_model(bench_folder, samples):
    runs = read_runs(bench_folder)
    for corner in CORNERS:
        check_samples(f"the model at {corner}", [run.sample for run in runs[corner]], samples)
        for run in runs[corner]:
            missing = [name for name in ("sndr_db", "gain_db") if name not in run.figures]
            if missing:
                raise ReadError(f"{corner} sample {run.sample}: no {', '.join(missing)} in its {RUN_FILE}")
    return runs


def read_offsets(bench_folder, samples):
    """{sample: offset in volts} of the comp_offset runs."""
    check_samples(f"comp_offset at {OFFSET_CORNER}", sample_numbers(bench_folder, OFFSET_CORNER), samples)
    offsets = {}
    for sample in range(1, samples + 1):
        log = Path(bench_folder) / f"{OFFSET_CORNER}_sample_{sample}" / "run.log"
        try:
            offsets[sample] = codes.read_figures(codes.read_text(log), ["offset_mv"])["offset_mv"] * 1e-3
        except ReadError as error:
            raise ReadError(f"{log}: {error}") from None
    return offsets


def run_date(bench_folder):
    stamps = [path.stat().st_mtime for path in Path(bench_folder).glob(f"*_sample_*/{RUN_FILE}")]
    return datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc).date()


def headroom_v(blocks):
    """Room between the -1 dBFS peak and full scale, against which the input-referred offset clips."""
    return blocks.vref * (1 - 10 ** (model_bench.AMPLITUDE_DBFS / 20))


def worst_run(runs):
    return min(runs, key=lambda run: (run.figures["sndr_db"], run.figures["gain_db"], run.sample))


def summarize(runs, limits):
    sndr = [run.figures["sndr_db"] for run in runs]
    gain = [run.figures["gain_db"] for run in runs]
    sigma = [run.blocks.sigma_v * 1e3 for run in runs]
    return Summary(len(runs), min(sndr), float(np.mean(sndr)), min(gain), float(np.mean(gain)),
                  sum(value < limits.sndr_db for value in sndr), sum(value < limits.gain_db for value in gain),
                  min(sigma), max(sigma), worst_run(runs))


def within(figures, limits):
    return figures["sndr_db"] >= limits.sndr_db and figures["gain_db"] >= limits.gain_db


def misses(runs, limits):
    return [run for corner in CORNERS for run in runs[corner] if not within(run.figures, limits)]


def reading(run, limits):
    """Block figures of a sample that lie outside the ranges the model rows were set for."""
    blocks = run.blocks
    sigma_mv = blocks.sigma_v * 1e3
    notes = []
    if sigma_mv > limits.sigma_high_mv:
        notes.append(f"sigma above the {limits.sigma_high_mv:g} mV noise window")
    if sigma_mv < limits.sigma_low_mv:
        notes.append(f"sigma below the {limits.sigma_low_mv:g} mV noise window")
    if abs(blocks.offset_v) / blocks.gain > headroom_v(blocks):
        notes.append(f"offset beyond the {headroom_v(blocks) * 1e3:.0f} mV headroom")
    if blocks.gain < limits.top_gain:
        notes.append(f"top-plate gain under {limits.top_gain:g}")
    return " and ".join(notes) if notes else "no block figure out of range"


def largest_offset(offsets):
    """The sample of the largest absolute offset, the lower sample on a tie."""
    return min(offsets, key=lambda sample: (-abs(offsets[sample]), sample))


def offset_case(run, offset_v):
    """The model of one run with its comparator offset replaced."""
    _, figures = model_bench.run_record(replace(run.blocks, offset_v=offset_v), run.points, run.seed)
    return figures


def plot_sndr_sigma(path, runs, limits):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(4.8, 3.2), dpi=100)
    for corner in CORNERS:
        axes.scatter([run.blocks.sigma_v * 1e3 for run in runs[corner]],
                     [run.figures["sndr_db"] for run in runs[corner]],
                     marker=MARKERS[corner], s=14, linewidths=0.5, facecolors="none",
                     edgecolors=f"C{CORNERS.index(corner)}", label=corner)
    axes.axhline(limits.sndr_db, color="k", linewidth=0.6, linestyle="--")
    axes.set_xlabel("comparator noise sigma (mV)")
    axes.set_ylabel("SNDR at -1 dBFS (dB)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def number(value, digits=2):
    return f"{value:.{digits}f}"


def report_rst(runs, offsets, limits, samples, date, command):
    summaries = {corner: summarize(runs[corner], limits) for corner in CORNERS}
    every_run = [run for corner in CORNERS for run in runs[corner]]
    worst = worst_run(every_run)
    least_gain = min(every_run, key=lambda run: (run.figures["gain_db"], run.figures["sndr_db"], run.sample))
    missed = misses(runs, limits)
    first = runs[OFFSET_CORNER][0]
    offset_sample = largest_offset(offsets)
    case = offset_case(first, offsets[offset_sample])

    corner_rows, worst_rows = [], []
    for corner in CORNERS:
        summary = summaries[corner]
        corner_rows.append([corner, str(summary.samples), number(summary.least_sndr_db), number(summary.mean_sndr_db),
                            str(summary.under_sndr), number(summary.least_gain_db), number(summary.mean_gain_db),
                            str(summary.under_gain),
                            f"{number(summary.sigma_low_mv, 3)} to {number(summary.sigma_high_mv, 3)}"])
        run = summary.worst
        worst_rows.append([corner, str(run.sample), number(run.figures["sndr_db"]), number(run.figures["gain_db"]),
                           number(run.blocks.sigma_v * 1e3, 3), number(run.blocks.slow_sigma_v * 1e3, 3),
                           number(run.blocks.offset_v * 1e3, 1)])
    miss_rows = [[run.corner, str(run.sample), number(run.figures["sndr_db"]), number(run.figures["gain_db"]),
                  number(run.blocks.sigma_v * 1e3, 3), number(run.blocks.offset_v * 1e3, 1), reading(run, limits)]
                 for run in missed]

    lines = [
        f".. generated by: {command}",
        "",
        "Yield over mismatch",
        "===================",
        "",
        paragraph(f"The rows sndr (at least {limits.sndr_db:g} dB at -1 dBFS) and estimator_gain (at least "
                  f"{limits.gain_db:g} dB) must hold for every part, so every mismatch sample must meet them at "
                  "every corner. They are judged here by the worst sample and its margin over "
                  f"{samples} samples a corner, and the means are given for comparison only."),
        "",
        paragraph(f"Made by ``make yield MC={samples}`` from the model runs of {date}. Each sample's figures come "
                  "from the model fed by block simulations of that corner and sample, on the extracted "
                  "comparator, ``vcm_bias`` and CDAC. Sample N is simulated with "
                  "signoff's fixed seed N at every corner, so a sample number names the same mismatch draw "
                  "at each corner, and the model's own noise record is seeded by the sample and corner."),
        "",
        "Corners",
        "-------",
        "",
        paragraph(f"The worst sample is {worst.corner} sample {worst.sample} at "
                  f"{number(worst.figures['sndr_db'])} dB, a margin of "
                  f"{number(worst.figures['sndr_db'] - limits.sndr_db)} dB, and the least estimator gain is "
                  f"{number(least_gain.figures['gain_db'])} dB ({least_gain.corner} sample {least_gain.sample}), a "
                  f"margin of {number(least_gain.figures['gain_db'] - limits.gain_db)} dB."),
        "",
        rst_table(["corner", "samples", "least SNDR (dB)", "mean SNDR (dB)", f"under {limits.sndr_db:g} dB",
                   "least gain (dB)", "mean gain (dB)", f"under {limits.gain_db:g} dB", "sigma range (mV)"],
                  corner_rows),
        "",
        paragraph("The worst sample of each corner is the one of least SNDR. Its sigma is the comparator "
                  "noise above 1 MHz and its slow sigma the part below, which is common to every decision of "
                  "a conversion."),
        "",
        rst_table(["corner", "worst sample", "SNDR (dB)", "gain (dB)", "sigma (mV)", "slow sigma (mV)",
                   "offset (mV)"], worst_rows),
        "",
        "Samples under a limit",
        "---------------------",
        "",
    ]
    if miss_rows:
        lines += [
            paragraph(f"{len(missed)} of {len(every_run)} samples miss a limit. The reading names the block "
                      "figures of the sample that lie outside the ranges the model rows were set for: the "
                      f"comparator noise window of {limits.sigma_low_mv:g} to {limits.sigma_high_mv:g} mV, over "
                      "which the estimator's table holds, the headroom between the -1 dBFS peak and full "
                      "scale for the input-referred offset, and the top-plate gain. It is a reading of the "
                      "figures and not a shown cause."),
            "",
            rst_table(["corner", "sample", "SNDR (dB)", "gain (dB)", "sigma (mV)", "offset (mV)", "reading"],
                      miss_rows),
            "",
        ]
    else:
        lines += [paragraph(f"All {len(every_run)} samples meet both limits."), ""]
    lines += [
        "Offset against headroom",
        "-----------------------",
        "",
        paragraph(f"The -1 dBFS peak lies {headroom_v(first.blocks) * 1e3:.0f} mV inside full scale, and a larger "
                  "input-referred offset clips the sine. Of the "
                  f"{len(offsets)} ``comp_offset`` samples at {OFFSET_CORNER}, sample {offset_sample} has the "
                  f"largest offset, {offsets[offset_sample] * 1e3:.1f} mV. With that offset in place of its own, the "
                  f"model of {OFFSET_CORNER} sample {first.sample} gives {number(case['sndr_db'])} dB SNDR and "
                  f"{number(case['gain_db'])} dB of estimator gain, against {number(first.figures['sndr_db'])} dB "
                  f"and {number(first.figures['gain_db'])} dB with its own offset of "
                  f"{first.blocks.offset_v * 1e3:.1f} mV. The case "
                  f"{'meets both limits' if within(case, limits) else 'misses a limit'}."),
        "",
        "SNDR against comparator noise",
        "-----------------------------",
        "",
        paragraph(f"Every sample at every corner, with the {limits.sndr_db:g} dB limit dashed:"),
        "",
        ".. image:: yield_sndr_sigma.png",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phomlesar.yield_report")
    parser.add_argument("model_run", help="the --out folder of signoff sim of the model bench")
    parser.add_argument("offset_run", help="the --out folder of signoff sim of the comp_offset bench")
    parser.add_argument("--samples", type=int, required=True, help="mismatch samples asked of both runs")
    parser.add_argument("--config", default="signoff/phomlesar.toml")
    parser.add_argument("--gain-config", default="signoff/dac.toml", help="the configuration of the top-plate gain row")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    command = (f"python3 -m phomlesar.yield_report {args.model_run} {args.offset_run} "
               f"--samples {args.samples} --out {args.out}")
    model_folder = Path(args.model_run) / "spec" / MODEL_BENCH
    try:
        if args.samples < 1:
            raise ReadError(f"{args.samples} samples asked")
        limits = read_limits(args.config, args.gain_config)
        check_measured(args.model_run, args.config, MODEL_ROWS)
        check_measured(args.offset_run, args.config, OFFSET_ROWS)
        runs = read_model(model_folder, args.samples)
        offsets = read_offsets(Path(args.offset_run) / "spec" / OFFSET_BENCH, args.samples)
        text = report_rst(runs, offsets, limits, args.samples, run_date(model_folder), command)
    except ReadError as error:
        print(f"yield_report: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    (out / "yield.rst").write_text(text)
    plot_sndr_sigma(out / "yield_sndr_sigma.png", runs, limits)
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
