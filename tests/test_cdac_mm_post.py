import numpy as np
import pytest

from phomlesar import cdac_mm_post
from phomlesar.codes import ReadError

VREF = 1.4
LSB = 2 * VREF / 1024
NOMINAL = cdac_mm_post.GROUP_UNITS


def steps(p_units=NOMINAL, n_units=NOMINAL, parasitic=0.0):
    p_units, n_units = np.asarray(p_units, float), np.asarray(n_units, float)
    return -p_units / (p_units.sum() + parasitic), n_units / (n_units.sum() + parasitic)


def changed(bit, units):
    result = NOMINAL.copy()
    result[bit] += units
    return result


def log_text(p_steps, n_steps):
    lines = [f"step_p{bit} = {p_steps[bit]:.12e}" for bit in range(11)]
    lines += [f"step_n{bit} = {n_steps[bit]:.12e}" for bit in range(11)]
    return "\n".join(lines)


def test_ideal_thresholds_follow_the_transfer():
    levels = cdac_mm_post.thresholds(*steps(), VREF)
    assert levels == pytest.approx((np.arange(1024) - 512) * LSB, abs=1e-12)
    held = cdac_mm_post.thresholds(*steps(), VREF, dummy_p=1, dummy_n=1)
    assert held == pytest.approx((np.arange(1024) - 511.5) * LSB, abs=1e-12)


@pytest.mark.parametrize("parasitic", [0.0, 6.0])
def test_ideal_weights_are_linear(parasitic):
    figures = cdac_mm_post.linearity(*steps(parasitic=parasitic), VREF)
    assert figures["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["weight_p9"] == pytest.approx(512)
    assert figures["weight_n10"] == pytest.approx(1)


def test_one_unit_more_on_the_p_msb():
    # by hand: the mid-scale trial leaves VREF*(513/1025 - 1/2) = VREF/2050 between the sides,
    # which is 1024/4100 = 0.2498 LSB. Code 511 widens by 1/1025 against an average step of
    # 1/1025 + 1/1024, so DNL = 0.4990, and INL peaks at half of that jump.
    figures = cdac_mm_post.linearity(*steps(p_units=changed(9, 1)), VREF)
    assert figures["offset_lsb"] == pytest.approx(0.2498, abs=1e-4)
    assert figures["dnl_lsb"] == pytest.approx(0.4990, abs=1e-4)
    assert figures["inl_lsb"] == pytest.approx(0.2498, abs=1e-4)
    assert figures["weight_p9"] == pytest.approx(513 * 1024 / 1025)


def test_one_unit_less_on_the_p_msb_moves_the_offset_down():
    figures = cdac_mm_post.linearity(*steps(p_units=changed(9, -1)), VREF)
    assert figures["offset_lsb"] == pytest.approx(-512 / 2046, abs=1e-6)


@pytest.mark.parametrize("msb_units, bit8_units, worst", [(1.0, -0.2, 0.6), (-0.6, -1.0, 0.5)])
def test_worst_dnl_in_either_order(msb_units, bit8_units, worst):
    # one P unit is half an LSB: code 511 widens by msb - bit8 units, codes 255 and 767 by bit8
    p_units = changed(9, msb_units)
    p_units[8] += bit8_units
    figures = cdac_mm_post.linearity(*steps(p_units=p_units), VREF)
    assert figures["dnl_lsb"] == pytest.approx(worst, abs=0.003)


def test_reads_the_log():
    p_steps, n_steps = steps(n_units=changed(9, 1))
    figures = cdac_mm_post.measure(log_text(p_steps, n_steps), VREF)
    assert figures["offset_lsb"] == pytest.approx(0.2498, abs=1e-4)


def test_missing_step_fails():
    text = log_text(*steps()).replace("step_n4 =", "stepn4 =")
    with pytest.raises(ReadError, match="step_n4"):
        cdac_mm_post.measure(text, VREF)


def test_garbled_step_fails():
    text = log_text(*steps()).replace("step_p9 = -5.000000000000e-01", "step_p9 = -5.0.0e-01")
    with pytest.raises(ReadError, match="step_p9"):
        cdac_mm_post.measure(text, VREF)


def test_swapped_sides_fail():
    p_steps, n_steps = steps()
    with pytest.raises(ReadError, match="negative"):
        cdac_mm_post.measure(log_text(n_steps, p_steps), VREF)


def test_empty_log_fails():
    with pytest.raises(ReadError, match="missing"):
        cdac_mm_post.measure("", VREF)


def test_missing_reference_fails():
    with pytest.raises(ReadError, match="vref"):
        cdac_mm_post.measure(log_text(*steps()), 0.0)
