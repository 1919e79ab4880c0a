import numpy as np
import pytest

from phomlesar import blocks, convert_post, estimator, model, model_bench, spectrum
from phomlesar.cdac_mm_post import GROUP_UNITS
from phomlesar.codes import ReadError

VREF = 1.4
LSB = 2 * VREF / 1024
POINTS = 4096
CYCLES = 127


def ideal_blocks(sigma_mv=0.0, slow_sigma_mv=0.0, gain=1.0, offset_mv=0.0):
    steps = GROUP_UNITS / GROUP_UNITS.sum() * gain
    return model.Blocks(-steps, steps, offset_mv * 1e-3, sigma_mv * 1e-3, slow_sigma_mv * 1e-3,
                        15.5e-12, 27.0, VREF)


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
    # the table is built for 1.0 mV; at that sigma and no slow noise the gain is 9.8 dB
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
        model.Blocks(-steps[:10], steps, 0.0, 1e-3, 0.0, 15e-12, 27.0, VREF)
    with pytest.raises(ReadError):
        model.Blocks(steps, steps, 0.0, 1e-3, 0.0, 15e-12, 27.0, VREF)
    with pytest.raises(ReadError):
        model.Blocks(-steps, steps, 0.0, float("nan"), 0.0, 15e-12, 27.0, VREF)


def test_ktc_noise_of_15_pf_at_125_c():
    # sqrt(2 k T / C) = 26.7 uV for 15.4 pF at 398 K
    parts = ideal_blocks()
    hot = model.Blocks(parts.p_steps, parts.n_steps, 0.0, 0.0, 0.0, 15.4e-12, 125.0, VREF)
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
