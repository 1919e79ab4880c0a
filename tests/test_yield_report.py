import json
from pathlib import Path

import numpy as np
import pytest

from phomlesar import model, model_bench, model_runs, yield_report
from phomlesar.cdac_mm_post import GROUP_UNITS
from phomlesar.codes import ReadError

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "phomlesar.toml"
LIMITS = yield_report.Limits(sndr_db=60.0, gain_db=5.0, sigma_low_mv=0.7, sigma_high_mv=1.5, top_gain=0.99)
VREF = 1.4

MODEL_ROWS = {"SNDR at -1 dBFS from the model, with each corner's comparator noise and CDAC mismatch": "sndr",
              "SNR with the estimator over the same model without it": "estimator_gain"}
OFFSET_ROWS = {"Comparator input offset before trim: sigma of fixed-seed mismatch samples": "comparator_offset"}


def blocks(sigma_mv=1.0, offset_mv=0.0, slow_sigma_mv=0.3):
    steps = GROUP_UNITS / GROUP_UNITS.sum() * 0.997
    return model.Blocks(-steps, steps, offset_mv * 1e-3, 0.0, 0.0, sigma_mv * 1e-3, slow_sigma_mv * 1e-3, 18.5e-12, 27.0, VREF)


def write_model_run(bench, corner, sample, sndr_db, gain_db, **block_figures):
    folder = bench / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    saved = {"corner": corner, "sample": sample, "points": 4096,
             "seed": model_bench.record_seed(sample, corner),
             **model_runs.saved_blocks(blocks(**block_figures)),
             "figures": {"sndr_db": sndr_db, "gain_db": gain_db}}
    (folder / model_runs.RUN_FILE).write_text(json.dumps(saved))
    return folder


def write_table(run, rows, status="met on the schematic"):
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {about} | at least 5 | 6 | dB | tt sample 1 | 6 | 7 | {status} |" for about in rows]
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "spec" / "table.md").write_text("\n".join(lines) + "\n")


def write_runs(tmp_path, samples=2, offsets=(-20.0, 45.0)):
    """Both signoff runs: every corner meets both limits except ss_cold sample 2."""
    model_run, offset_run = tmp_path / "yield", tmp_path / "yield_offset"
    for corner in model_runs.CORNERS:
        for sample in range(1, samples + 1):
            if (corner, sample) == ("ss_cold", 2):
                write_model_run(model_run / "spec" / "model", corner, sample, 57.5, 4.2, sigma_mv=2.3)
            else:
                write_model_run(model_run / "spec" / "model", corner, sample, 64.0 + sample / 10, 7.0)
    write_table(model_run, MODEL_ROWS, "missed on the schematic")
    for sample, offset_mv in enumerate(offsets, start=1):
        folder = offset_run / "spec" / "comp_offset" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"trials = 14\noffset_mv = {offset_mv:.9e}\n")
    write_table(offset_run, OFFSET_ROWS, "measured (stretch)")
    return model_run, offset_run


def run_report(model_run, offset_run, out, samples=2):
    out.mkdir(exist_ok=True)
    return yield_report.main([str(model_run), str(offset_run), "--samples", str(samples),
                              "--config", str(CONFIG), "--out", str(out)])


def test_least_mean_and_counts_of_a_corner(tmp_path):
    bench = tmp_path / "model"
    for sample, sndr, gain, sigma in ((1, 62.0, 6.0, 0.9), (2, 58.0, 4.5, 1.8), (3, 64.0, 7.0, 0.8)):
        write_model_run(bench, "tt", sample, sndr, gain, sigma_mv=sigma)
    summary = yield_report.summarize(model_runs.read_runs(bench, corners=["tt"])["tt"], LIMITS)
    assert (summary.samples, summary.least_sndr_db, summary.least_gain_db) == (3, 58.0, 4.5)
    assert summary.mean_sndr_db == pytest.approx(184.0 / 3)
    assert summary.mean_gain_db == pytest.approx(17.5 / 3)
    assert (summary.under_sndr, summary.under_gain) == (1, 1)
    assert (summary.sigma_low_mv, summary.sigma_high_mv) == pytest.approx((0.8, 1.8))
    assert summary.worst.sample == 2


@pytest.mark.parametrize("first, second, worst", [(59.0, 61.0, 1), (61.0, 59.0, 2)])
def test_the_worst_sample_is_found_in_either_order(tmp_path, first, second, worst):
    bench = tmp_path / "model"
    write_model_run(bench, "tt", 1, first, 6.0)
    write_model_run(bench, "tt", 2, second, 6.0)
    assert yield_report.worst_run(model_runs.read_runs(bench, corners=["tt"])["tt"]).sample == worst


@pytest.mark.parametrize("offsets, largest", [({1: -0.05, 2: 0.03}, 1), ({1: 0.03, 2: -0.05}, 2),
                                              ({1: 0.04, 2: -0.04}, 1)])
def test_the_largest_offset_is_found_in_either_order(offsets, largest):
    assert yield_report.largest_offset(offsets) == largest


def test_readings_name_the_figures_out_of_range(tmp_path):
    bench = tmp_path / "model"
    write_model_run(bench, "tt", 1, 55.0, 3.0, sigma_mv=2.5)
    write_model_run(bench, "tt", 2, 50.0, 6.0, offset_mv=-170.0)
    write_model_run(bench, "tt", 3, 59.5, 5.5)
    first, second, third = model_runs.read_runs(bench, corners=["tt"])["tt"]
    assert yield_report.reading(first, LIMITS) == "sigma above the 1.5 mV noise window"
    assert yield_report.reading(second, LIMITS) == "offset beyond the 152 mV headroom"
    assert yield_report.reading(third, LIMITS) == "no block figure out of range"


def test_saved_blocks_read_back_alike():
    saved = json.loads(json.dumps(model_runs.saved_blocks(blocks(sigma_mv=1.2, offset_mv=-30.0))))
    parts = model_runs.read_blocks(saved)
    assert np.array_equal(parts.p_steps, blocks().p_steps)
    assert (parts.sigma_v, parts.offset_v) == (1.2e-3, -30e-3)
    del saved["slow_sigma_v"]
    with pytest.raises(ReadError, match="slow_sigma_v"):
        model_runs.read_blocks(saved)


def test_report_lists_the_miss_and_the_offset_case(tmp_path):
    model_run, offset_run = write_runs(tmp_path)
    assert run_report(model_run, offset_run, tmp_path / "doc") == 0
    text = " ".join((tmp_path / "doc" / "yield.rst").read_text().split())
    assert "``make yield MC=2``" in text
    assert "1 of 10 samples miss a limit" in text
    assert "* - ss_cold - 2 - 57.50 - 4.20 - 2.300 - 0.0 - sigma above the 1.5 mV noise window" in text
    assert "sample 2 has the largest offset, 45.0 mV" in text
    assert (tmp_path / "doc" / "yield_sndr_sigma.png").stat().st_size > 0


def test_a_missing_corner_fails(tmp_path):
    model_run, offset_run = write_runs(tmp_path)
    for folder in (model_run / "spec" / "model").glob("ff_hot_sample_*"):
        (folder / model_runs.RUN_FILE).unlink()
        folder.rmdir()
    assert run_report(model_run, offset_run, tmp_path / "doc") == 1
    assert not (tmp_path / "doc" / "yield.rst").exists()


@pytest.mark.parametrize("text", ["", "{", '{"corner": "tt"}', '{"figures": []}'])
def test_a_garbled_model_record_fails(tmp_path, text):
    model_run, offset_run = write_runs(tmp_path)
    (model_run / "spec" / "model" / "tt_sample_2" / model_runs.RUN_FILE).write_text(text)
    with pytest.raises(ReadError, match="tt_sample_2"):
        yield_report.read_model(model_run / "spec" / "model", 2)
    assert run_report(model_run, offset_run, tmp_path / "doc") == 1


def test_a_record_without_its_figures_or_of_another_run_fails(tmp_path):
    model_run, _ = write_runs(tmp_path)
    path = model_run / "spec" / "model" / "tt_sample_1" / model_runs.RUN_FILE
    saved = json.loads(path.read_text())
    path.write_text(json.dumps(saved | {"figures": {"sndr_db": 64.0}}))
    with pytest.raises(ReadError, match="gain_db"):
        yield_report.read_model(model_run / "spec" / "model", 2)
    path.write_text(json.dumps(saved | {"sample": 2}))
    with pytest.raises(ReadError, match="holds tt sample 2"):
        yield_report.read_model(model_run / "spec" / "model", 2)


def test_fewer_samples_than_asked_fail(tmp_path):
    model_run, offset_run = write_runs(tmp_path)
    with pytest.raises(ReadError, match="has 2 samples, 3 asked"):
        yield_report.read_model(model_run / "spec" / "model", 3)
    with pytest.raises(ReadError, match="has 2 samples, 3 asked"):
        yield_report.read_offsets(offset_run / "spec" / "comp_offset", 3)
    assert run_report(model_run, offset_run, tmp_path / "doc", samples=3) == 1


@pytest.mark.parametrize("text", ["trials = 14\n", "offset_mv = nan\n", "offset_mv = 1.2e-2 volts\n"])
def test_a_missing_or_garbled_offset_fails(tmp_path, text):
    model_run, offset_run = write_runs(tmp_path)
    (offset_run / "spec" / "comp_offset" / "tt_sample_1" / "run.log").write_text(text)
    with pytest.raises(ReadError, match="tt_sample_1"):
        yield_report.read_offsets(offset_run / "spec" / "comp_offset", 2)
    assert run_report(model_run, offset_run, tmp_path / "doc") == 1


def test_a_failed_simulation_fails(tmp_path):
    model_run, offset_run = write_runs(tmp_path)
    write_table(model_run, MODEL_ROWS, "not measured")
    assert run_report(model_run, offset_run, tmp_path / "doc") == 1
    (model_run / "spec" / "table.md").unlink()
    assert run_report(model_run, offset_run, tmp_path / "doc") == 1
