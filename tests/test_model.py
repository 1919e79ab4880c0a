import json

import numpy as np
import pytest

from phomlesar import blocks, convert_post, estimator, model, model_bench, model_report, model_runs, spectrum
from phomlesar.cdac_mm_post import GROUP_UNITS
from phomlesar.codes import ReadError

VREF = 1.4
LSB = 2 * VREF / 1024
POINTS = 4096
CYCLES = 127


def ideal_blocks(sigma_mv=0.0, slow_sigma_mv=0.0, gain=1.0, offset_mv=0.0, hysteresis_lsb=0.0, drift_lsb=0.0):
    steps = GROUP_UNITS / GROUP_UNITS.sum() * gain
    return model.Blocks(-steps, steps, offset_mv * 1e-3, hysteresis_lsb * LSB, drift_lsb * LSB,
                        sigma_mv * 1e-3, slow_sigma_mv * 1e-3, 15.5e-12, 27.0, VREF)


def test_ideal_quantizer_gives_the_textbook_sndr():
    for dbfs in (-1.0, -6.0):
        sine = spectrum.coherent_sine(POINTS, CYCLES, VREF * 10 ** (dbfs / 20))
        codes = np.floor(sine / LSB + 511.5 + 0.5)
        textbook = 6.02 * 10 + 1.76 + dbfs
        assert spectrum.measure(codes, CYCLES)["sndr_db"] == pytest.approx(textbook, abs=0.2)


def test_noiseless_model_gives_the_ideal_sar_codes():
    # levels away from the thresholds (k + 0.25 LSB) over the whole range and beyond it
    vdiff = (np.arange(-520, 520) + 0.25) * LSB
    record = model.convert(vdiff, ideal_blocks())
    ideal = np.clip(np.floor(vdiff / LSB) + 512, 0, 1023)
    assert np.array_equal(record.code_d, ideal)

    # the held residue is 0.25 or -0.75 LSB above the dummy level, so every repeat agrees
    assert set(np.unique(record.ones_k)) <= {0, 18}
    table = estimator.table(estimator.sigma_nom_lsb())
    expected = np.clip(ideal + np.where(vdiff / LSB - (ideal - 511.5) > 0, table[18], table[0]),
                       0, estimator.CODE_MAX)
    assert record.code_x == pytest.approx(expected)


def test_offset_shifts_the_code_by_its_size():
    # +2 LSB of comparator offset through a gain of 0.5 moves the input-referred thresholds by 4 LSB
    vdiff = np.array([0.25 * LSB])
    shifted = model.convert(vdiff, ideal_blocks(gain=0.5, offset_mv=2 * LSB * 1e3))
    assert shifted.code_d[0] == 512 - 4


def gain_at(sigma_mv):
    parts = ideal_blocks(sigma_mv=sigma_mv)
    gains = [model_bench.run_record(parts, POINTS, [1, sample])[1]["gain_db"] for sample in range(2)]
    return float(np.mean(gains))


def test_estimator_gain_follows_sigma():
    # at the table's own sigma and no slow noise the gain is about 9.8 dB
    nominal = gain_at(estimator.SIGMA_NOM_MV)
    assert nominal == pytest.approx(9.8, abs=1.0)
    assert abs(gain_at(2 * estimator.SIGMA_NOM_MV) - nominal) > 1.0
    assert abs(gain_at(estimator.SIGMA_NOM_MV / 2) - nominal) > 1.0


def test_slow_noise_lowers_the_sndr():
    parts = ideal_blocks(sigma_mv=1.0)
    slow = ideal_blocks(sigma_mv=1.0, slow_sigma_mv=1.0)
    clean = model_bench.run_record(parts, POINTS, [2])[1]["sndr_db"]
    assert model_bench.run_record(slow, POINTS, [2])[1]["sndr_db"] < clean - 2.0


def test_the_larger_spur_sets_the_sfdr_in_either_order():
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    for first, second in ((1e-3, 1e-4), (1e-4, 1e-3)):
        record = (np.sin(CYCLES * phase) + first * np.sin(3 * CYCLES * phase)
                  + second * np.sin(5 * CYCLES * phase) + 1e-6 * np.sin(701 * phase))
        assert spectrum.measure(record, CYCLES)["sfdr_db"] == pytest.approx(60.0, abs=1e-6)


def test_snr_leaves_out_the_harmonics():
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    record = np.sin(CYCLES * phase) + 1e-3 * np.sin(2 * CYCLES * phase) + 1e-5 * np.sin(701 * phase)
    figures = spectrum.measure(record, CYCLES)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["snr_db"] == pytest.approx(100.0, abs=1e-6)


def test_a_sine_that_is_not_coherent_is_refused():
    with pytest.raises(ReadError):
        spectrum.coherent_sine(POINTS, 128, 1.0)
    with pytest.raises(ReadError):
        spectrum.coherent_sine(3000, 127, 1.0)


@pytest.mark.parametrize("text", ["", "sigma_mv = 0.9", "sigma_mv = 0.9\nslow_sigma_mv = nan",
                                  "sigma_mv = 0.9\nslow_sigma_mv = 0.4e", "sigma_mv = 0\nslow_sigma_mv = 0.4"])
def test_a_garbled_or_empty_noise_figure_fails(text):
    with pytest.raises(ReadError):
        blocks.noise_figures(text)


def test_noise_figures_in_volts():
    assert blocks.noise_figures("sigma_mv = 0.9\nslow_sigma_mv = 0.4") == pytest.approx((0.9e-3, 0.4e-3))


def cdac_text(top_cap="1.55e-11"):
    steps = GROUP_UNITS / GROUP_UNITS.sum()
    lines = [f"step_p{bit} = {-steps[bit]:.9e}" for bit in range(11)]
    lines += [f"step_n{bit} = {steps[bit]:.9e}" for bit in range(11)]
    return "\n".join(lines + [f"top_cap_p = {top_cap}", f"top_cap_n = {top_cap}"])


def test_cdac_figures_read_steps_and_capacitance():
    p_steps, n_steps, top_cap = blocks.cdac_figures(cdac_text())
    assert n_steps[9] == pytest.approx(512 / 1024)
    assert p_steps[10] == pytest.approx(-1 / 1024)
    assert top_cap == pytest.approx(15.5e-12)


@pytest.mark.parametrize("top_cap", ["0", "1.55e-5", "garbled"])
def test_a_wrong_top_plate_capacitance_fails(top_cap):
    with pytest.raises(ReadError):
        blocks.cdac_figures(cdac_text(top_cap))


def test_blocks_refuse_a_short_or_unsigned_step_list():
    steps = GROUP_UNITS / GROUP_UNITS.sum()
    with pytest.raises(ReadError):
        model.Blocks(-steps[:10], steps, 0.0, 0.0, 0.0, 1e-3, 0.0, 15e-12, 27.0, VREF)
    with pytest.raises(ReadError):
        model.Blocks(steps, steps, 0.0, 0.0, 0.0, 1e-3, 0.0, 15e-12, 27.0, VREF)
    with pytest.raises(ReadError):
        model.Blocks(-steps, steps, 0.0, 0.0, 0.0, float("nan"), 0.0, 15e-12, 27.0, VREF)
    with pytest.raises(ReadError):
        model.Blocks(-steps, steps, 0.0, float("inf"), 0.0, 1e-3, 0.0, 15e-12, 27.0, VREF)
    with pytest.raises(ReadError):
        model.Blocks(-steps, steps, 0.0, 0.0, float("nan"), 1e-3, 0.0, 15e-12, 27.0, VREF)


def test_ktc_noise_of_15_pf_at_125_c():
    # sqrt(2 k T / C) = 26.7 uV for 15.4 pF at 398 K
    parts = ideal_blocks()
    hot = model.Blocks(parts.p_steps, parts.n_steps, 0.0, 0.0, 0.0, 0.0, 0.0, 15.4e-12, 125.0, VREF)
    assert hot.ktc_v == pytest.approx(26.7e-6, rel=0.01)


def test_model_gap_is_the_worse_frame_in_either_order():
    for first, second in ((512.3, 511.1), (511.1, 512.3)):
        result = {"code_x_first": first, "code_x_second": second}
        assert convert_post.model_gap(result, 512.0)["model_gap_lsb"] == pytest.approx(0.9)


def test_run_header_needs_its_cells_include(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.temp 27\n.param vdd=1.8\n.include cells.spice\nbody\n.end\n")
    assert blocks.run_header(deck) == ".temp 27\n.param vdd=1.8"
    deck.write_text("* run at tt\n.temp 27\nbody\n.end\n")
    with pytest.raises(ReadError):
        blocks.run_header(deck)


def test_parameters_go_before_the_end_of_the_deck():
    body = "v1 a 0 1\n.param offset_in=0\n.end\n"
    result = blocks.with_parameters(body, {"offset_in": -0.0352295})
    assert result.endswith(".param offset_in=-0.0352295\n.end\n")
    assert result.index(".param offset_in=0") < result.index(".param offset_in=-0.0352295")
    assert blocks.with_parameters(body, None) == body
    with pytest.raises(ReadError):
        blocks.with_parameters("v1 a 0 1\n", {"offset_in": 0.0})


def held_level(code, residue_lsb):
    return np.array([(code - 511.5 + residue_lsb) * LSB])


@pytest.mark.parametrize("residue_lsb", [0.01, -0.01])
def test_a_level_inside_the_hysteresis_keeps_the_last_decision(residue_lsb):
    # the threshold after a 1 sits 0.1 LSB under the one after a 0, so the repeats hold bit 0
    parts = ideal_blocks(hysteresis_lsb=-0.1)
    after_one = model.convert(held_level(601, residue_lsb), parts)
    after_zero = model.convert(held_level(600, residue_lsb), parts)
    assert (after_one.code_d[0], after_one.ones_k[0]) == (601, 18)
    assert (after_zero.code_d[0], after_zero.ones_k[0]) == (600, 0)


def test_hysteresis_of_the_other_sign_alternates_the_repeats():
    parts = ideal_blocks(hysteresis_lsb=0.1)
    for code in (600, 601):
        assert model.convert(held_level(code, 0.01), parts).ones_k[0] == 9


def test_without_memory_the_residue_alone_sets_the_repeats():
    for code in (600, 601):
        assert model.convert(held_level(code, 0.01), ideal_blocks()).ones_k[0] == 18
        assert model.convert(held_level(code, -0.01), ideal_blocks()).ones_k[0] == 0


def test_the_first_decision_follows_the_last_repeat_before():
    parts = ideal_blocks(hysteresis_lsb=-0.1)
    mid = 0.01 * LSB
    assert model.convert([mid], parts, previous=1).code_d[0] == 512
    assert model.convert([mid], parts, previous=0).code_d[0] == 511

    # a conversion that ends on a 1 or a 0 decides the next one's MSB
    ends_high = model.convert([(700 - 511.5 + 0.25) * LSB, mid], parts)
    ends_low = model.convert([(300 - 511.5 - 0.25) * LSB, mid], parts, previous=1)
    assert ends_high.ones_k[0] == 18 and ends_high.code_d[1] == 512
    assert ends_low.ones_k[0] == 0 and ends_low.code_d[1] == 511


def test_a_kick_against_the_change_of_decision_turns_the_repeats_over():
    # residue +0.02 LSB: each 1 steps it 0.1 LSB down, each 0 steps it back
    against = model.convert(held_level(600, 0.02), ideal_blocks(drift_lsb=-0.1))
    along = model.convert(held_level(600, 0.02), ideal_blocks(drift_lsb=0.1))
    assert against.code_d[0] == along.code_d[0] == 600
    assert against.ones_k[0] == 9
    assert along.ones_k[0] == 18


def test_the_kick_counts_from_the_decision_held_when_the_plates_open():
    # the decision before is already a 1, so a 1 on the held residue moves nothing
    parts = ideal_blocks(drift_lsb=-0.1)
    assert model.convert(held_level(600, 0.02), parts, previous=1).ones_k[0] == 18


def test_without_memory_the_decision_before_a_record_does_not_matter():
    sine = spectrum.coherent_sine(POINTS, CYCLES, VREF * 10 ** (-1 / 20))
    plain = model.convert(sine, ideal_blocks(sigma_mv=1.0), np.random.default_rng(3))
    again = model.convert(sine, ideal_blocks(sigma_mv=1.0), np.random.default_rng(3), previous=1)
    assert np.array_equal(plain.code_x, again.code_x)


MEMORY_LOG = """trials = 1.0000000000e+01
threshold_zero_mv = -2.383040000e-01
threshold_one_mv = -2.383080000e-01
offset_mv = -2.383060000e-01
hysteresis_mv = -4.000000000e-06
hysteresis_abs_mv = 4.000000000e-06
drift_lsb = -2.664500000e-03
drift_abs_lsb = 2.664500000e-03
t_rise_ns = 5.2022000000e+00
t_fall_ns = 5.4580000000e+00
t_decide_small_ns = 5.4580000000e+00
"""


def test_memory_figures_in_volts():
    offset, hysteresis, drift = blocks.memory_figures(MEMORY_LOG)
    assert offset == pytest.approx(-0.238306e-3)
    assert hysteresis == pytest.approx(-4e-9)
    assert drift == pytest.approx(-2.6645e-3 * LSB)


def memory_log_with(name, value):
    lines = [line for line in MEMORY_LOG.splitlines() if not line.startswith(f"{name} ")]
    if value is not None:
        lines.append(f"{name} = {value}")
    return "\n".join(lines)


@pytest.mark.parametrize("name", blocks.MEMORY_FIGURES)
def test_a_missing_memory_figure_fails(name):
    with pytest.raises(ReadError):
        blocks.memory_figures(memory_log_with(name, None))


@pytest.mark.parametrize("name, value", [("drift_lsb", "nan"), ("drift_lsb", "-2.66e"),
                                         ("hysteresis_mv", "4.0e-06"), ("offset_mv", "-0.2617"),
                                         ("threshold_one_mv", "inf")])
def test_a_garbled_memory_figure_fails(name, value):
    with pytest.raises(ReadError):
        blocks.memory_figures(memory_log_with(name, value))


def write_model_runs(folder, parts, leave_out=None):
    for corner in model_report.CORNERS:
        run = folder / f"{corner}_sample_1"
        run.mkdir(parents=True)
        saved = {"corner": corner, "sample": 1, "points": 4096, "seed": [1],
                 **model_runs.saved_blocks(parts), "figures": {"sndr_db": 62.0, "gain_db": 8.0}}
        saved.pop(leave_out, None)
        (run / model_runs.RUN_FILE).write_text(json.dumps(saved))


def test_the_model_report_takes_the_memory_from_every_run(tmp_path):
    parts = ideal_blocks(sigma_mv=0.9, hysteresis_lsb=-0.002, drift_lsb=-0.003)
    write_model_runs(tmp_path, parts)
    runs = model_report.read_runs(tmp_path)
    read = runs["ss_cold"][0].blocks
    assert read.hysteresis_v == pytest.approx(parts.hysteresis_v)
    assert read.drift_v == pytest.approx(parts.drift_v)
    figures = model_bench.block_figures(read)
    assert figures["drift_lsb"] == pytest.approx(-0.003)


@pytest.mark.parametrize("field", ["hysteresis_v", "drift_v"])
def test_a_model_run_without_its_memory_fails(tmp_path, field):
    write_model_runs(tmp_path, ideal_blocks(), leave_out=field)
    with pytest.raises(ReadError):
        model_report.read_runs(tmp_path)


def test_a_deck_include_is_made_absolute(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "routes.spice").write_text("* routes\n")
    (tmp_path / "benches" / "top.sp").write_text("top\n.include ../spice/routes.spice\nr1 a 0 1\n.end\n")
    body = blocks.deck_body("top", tmp_path / "benches")
    assert f".include {(tmp_path / 'spice' / 'routes.spice').resolve()}" in body.split("\n")
    assert "r1 a 0 1" in body


@pytest.mark.parametrize("deck", ["top\n.include ../spice/none.spice\n.end\n", "\nr1 a 0 1\n.end\n", "top\nr1 a 0 1\n"])
def test_a_deck_with_a_missing_include_title_or_end_fails(tmp_path, deck):
    (tmp_path / "top.sp").write_text(deck)
    with pytest.raises(ReadError):
        blocks.deck_body("top", tmp_path)
