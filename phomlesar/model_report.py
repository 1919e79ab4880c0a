"""Spectra and figures of the model runs that `make model` leaves, for doc/."""

import argparse
import datetime
import json
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from phomlesar import codes, model, model_bench, spectrum
from phomlesar.codes import ReadError

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z_]+)_sample_(?P<sample>\d+)$")
COLUMNS = [("sndr_db", "SNDR (dB)"), ("snr_db", "SNR (dB)"), ("sfdr_db", "SFDR (dB)"), ("enob", "ENOB (bit)"),
           ("sndr_db_plain", "SNDR plain (dB)"), ("snr_db_plain", "SNR plain (dB)"),
           ("sfdr_db_plain", "SFDR plain (dB)"), ("gain_db", "gain (dB)"),
           ("sigma_mv", "sigma (mV)"), ("slow_sigma_mv", "slow sigma (mV)")]


def read_runs(bench_folder):
    """{corner: [(sample, blocks, seed)]} from the model.json of every run folder."""
    runs = {}
    for folder in sorted(Path(bench_folder).iterdir()) if Path(bench_folder).is_dir() else []:
        match = RUN_FOLDER.match(folder.name)
        if not match:
            continue
        try:
            saved = json.loads(codes.read_text(folder / "model.json"))
            parts = model.Blocks(np.array(saved["p_steps"]), np.array(saved["n_steps"]), saved["offset_v"],
                                 saved["sigma_v"], saved["slow_sigma_v"], saved["top_cap_f"],
                                 saved["temp_c"], saved["vref"])
            seed = saved["seed"]
        except (ValueError, KeyError, TypeError) as error:
            raise ReadError(f"{folder / 'model.json'}: {error}") from None
        runs.setdefault(match.group("corner"), []).append((int(match.group("sample")), parts, seed))
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise ReadError(f"no model runs at {', '.join(missing)} in {bench_folder}")
    return {corner: sorted(runs[corner], key=lambda run: run[0]) for corner in CORNERS}


def corner_figures(runs, points):
    """Mean figures over the samples of each corner, and the first sample's record."""
    table, records = {}, {}
    for corner, samples in runs.items():
        figures = []
        for sample, parts, seed in samples:
            record, result = model_bench.run_record(parts, points, seed)
            result.update(model_bench.block_figures(parts))
            figures.append(result)
            if sample == samples[0][0]:
                records[corner] = (record, parts, result)
        table[corner] = {name: float(np.mean([result[name] for result in figures])) for name, _ in COLUMNS}
        table[corner]["samples"] = len(figures)
    return table, records


def plot_spectrum(path, corner, record, parts, points, figures):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency_khz = np.arange(points // 2 + 1) * 1e3 / points
    figure, axes = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(frequency_khz, spectrum.spectrum_dbfs(record.code_d.astype(float), parts.vref),
              color="0.65", linewidth=0.6, label=f"without estimator, SNDR {figures['sndr_db_plain']:.1f} dB")
    axes.plot(frequency_khz, spectrum.spectrum_dbfs(record.code_x, parts.vref),
              color="tab:blue", linewidth=0.6, label=f"with estimator, SNDR {figures['sndr_db']:.1f} dB")
    axes.set_xlim(0, 500)
    axes.set_ylim(-140, 0)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"model, {corner}, first mismatch sample, -1 dBFS at {model_bench.CYCLES * 1e3 / points:.1f} kHz, N = {points}",
                   fontsize=9)
    axes.legend(loc="lower right", fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_corners(path, table):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    positions = np.arange(len(CORNERS))
    figure, (noise_axes, gain_axes) = pyplot.subplots(1, 2, figsize=(6.4, 2.8), dpi=100)
    noise_axes.bar(positions - 0.2, [table[c]["sigma_mv"] for c in CORNERS], 0.4, label="sigma, above 1 MHz")
    noise_axes.bar(positions + 0.2, [table[c]["slow_sigma_mv"] for c in CORNERS], 0.4, label="below 1 MHz")
    noise_axes.axhline(0.7, color="k", linewidth=0.6, linestyle="--")
    noise_axes.axhline(1.5, color="k", linewidth=0.6, linestyle="--")
    noise_axes.set_ylabel("comparator noise (mV)")
    noise_axes.legend(fontsize=7)
    gain_axes.bar(positions, [table[c]["gain_db"] for c in CORNERS], 0.5, color="tab:green")
    gain_axes.axhline(5.0, color="k", linewidth=0.6, linestyle="--")
    gain_axes.set_ylabel("estimator gain (dB)")
    for axes in (noise_axes, gain_axes):
        axes.set_xticks(positions, CORNERS, fontsize=7)
    figure.suptitle("model, mean of the mismatch samples at each corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def table_rst(table, points, command):
    header = ["corner", "samples"] + [title for _, title in COLUMNS]
    rows = [[corner, str(table[corner]["samples"])] + [f"{table[corner][name]:.2f}" for name, _ in COLUMNS]
            for corner in CORNERS]
    widths = [max(len(row[i]) for row in [header] + rows) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    made = (f"Made by ``make model N={points}`` on {datetime.date.today()}: the model bench of "
            f"``signoff/phomlesar.toml`` at every corner with its mismatch samples, then ``{command}``. "
            "Plain columns are the same records without the estimator.")
    return "\n".join([f".. generated by: {command}", "", textwrap.fill(made, width=96), "", *lines, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phomlesar.model_report")
    parser.add_argument("bench_folder", help="the model bench's folder of a signoff sim run")
    parser.add_argument("--points", type=int, default=model_bench.POINTS)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    try:
        runs = read_runs(args.bench_folder)
        table, records = corner_figures(runs, args.points)
    except ReadError as error:
        print(f"model_report: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    for corner in CORNERS:
        record, parts, figures = records[corner]
        plot_spectrum(out / f"model_spectrum_{corner}.png", corner, record, parts, args.points, figures)
    plot_corners(out / "model_corners.png", table)
    command = f"python3 -m phomlesar.model_report {args.bench_folder} --points {args.points} --out {args.out}"
    (out / "model_table.rst").write_text(table_rst(table, args.points, command))
    print(table_rst(table, args.points, command))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
