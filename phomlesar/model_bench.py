import argparse
import json

import numpy as np

from phomlesar import blocks, codes, estimator, model, model_runs, spectrum

POINTS = 4096
CYCLES = 127
AMPLITUDE_DBFS = -1.0
MODEL_SEED = 7130

# A mismatch sample needs the whole bracket, and the hysteresis needs 10 uV, which costs 17 trials.
OFFSET_SEARCH = {"offset_span": 0.4, "offset_step": 10e-6}


def record_seed(sample, corner):
    # one stream per corner and sample, the same on every run
    return [MODEL_SEED, sample, sum(corner.encode())]


def run_record(parts, points, seed):
    """The model's record of a -1 dBFS coherent sine, with and without the estimator."""
    amplitude = parts.vref * 10 ** (AMPLITUDE_DBFS / 20)
    vdiff = spectrum.coherent_sine(points, CYCLES, amplitude)
    record = model.convert(vdiff, parts, np.random.default_rng(seed))
    with_estimator = spectrum.measure(record.code_x, CYCLES)
    without = spectrum.measure(record.code_d.astype(float), CYCLES)
    figures = dict(with_estimator)
    figures.update({f"{name}_plain": value for name, value in without.items() if name != "enob"})
    figures["gain_db"] = with_estimator["snr_db"] - without["snr_db"]
    return record, figures


def block_figures(parts):
    return {"sigma_mv": parts.sigma_v * 1e3, "slow_sigma_mv": parts.slow_sigma_v * 1e3,
            "offset_mv": parts.offset_v * 1e3, "hysteresis_mv": parts.hysteresis_v * 1e3,
            "drift_lsb": parts.drift_v / estimator.LSB, "top_gain": parts.gain,
            "ktc_uv": parts.ktc_v * 1e6}


def bench(points):
    """Simulate the blocks at this run's corner and sample, run the model, and keep its inputs."""
    header, netlist, directory = blocks.environment_header()
    corner = codes.environment_text("SIGNOFF_CORNER")
    sample = int(codes.environment_number("SIGNOFF_SEED"))
    parts = blocks.simulate_blocks(header, netlist, directory / "blocks",
                                   codes.environment_number("SIGNOFF_TEMP"),
                                   codes.environment_number("SIGNOFF_VREF"), search=OFFSET_SEARCH)
    seed = record_seed(sample, corner)
    _, figures = run_record(parts, points, seed)
    figures.update(block_figures(parts))

    saved = {"corner": corner, "sample": sample, "points": points, "seed": seed,
             **model_runs.saved_blocks(parts), "figures": figures}
    (directory / model_runs.RUN_FILE).write_text(json.dumps(saved, indent=1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phomlesar.model_bench")
    parser.add_argument("--points", type=int, default=POINTS)
    args = parser.parse_args(argv)
    return codes.print_figures("model_bench", lambda: bench(args.points))


if __name__ == "__main__":
    raise SystemExit(main())
