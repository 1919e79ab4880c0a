import pytest

from phomlesar import power_post, psrr_post
from phomlesar.codes import ReadError

VDD = 1.62


def frame_lines(prefix, x, dvalid=True, vdd=VDD):
    word = round(x * 64)
    lines = [f"{prefix}dout{bit:<2} = {vdd * (word >> bit & 1):.6e} at= 1.2e-06" for bit in range(15, -1, -1)]
    lines.append(f"{prefix}dvalid = {vdd if dvalid else 0.0:.6e} at= 1.2e-06")
    return lines


def psrr_log(clean, ripple):
    lines = frame_lines("clean_", clean)
    for frame, code in zip(psrr_post.RIPPLE_FRAMES, ripple):
        lines += frame_lines(f"{frame}_", code)
    return "\n".join(lines)


def test_psrr_known_codes():
    ripple = [517.25, 516.546875, 517.25, 518.40625, 517.265625, 517.25]
    result = psrr_post.shift(psrr_log(517.25, ripple), VDD)
    assert result["code_clean"] == 517.25
    assert result["code_cycle3_falling"] == 516.546875
    assert result["code_cycle4_falling"] == 518.40625
    assert result["code_sampling_rising"] == 517.265625
    assert result["code_shift_lsb"] == pytest.approx(1.15625, abs=1e-9)
    assert result["worst_frame"] == 4


def test_psrr_without_shift():
    result = psrr_post.shift(psrr_log(517.25, [517.25] * 6), VDD)
    assert result["code_shift_lsb"] == 0.0
    assert result["worst_frame"] == 1


@pytest.mark.parametrize("ripple, worst", [
    ([517.25, 519.0, 517.25, 517.25, 516.75, 517.25], 2),
    ([517.25, 516.75, 517.25, 517.25, 519.0, 517.25], 5),
    ([517.25, 517.75, 517.25, 515.5, 517.25, 517.25], 4),
])
def test_psrr_takes_the_largest_shift_in_any_order(ripple, worst):
    result = psrr_post.shift(psrr_log(517.25, ripple), VDD)
    assert result["code_shift_lsb"] == pytest.approx(1.75)
    assert result["worst_frame"] == worst


def test_psrr_missing_frame_fails():
    text = psrr_log(517.25, [517.25] * 5)
    with pytest.raises(ReadError, match="sampling_falling_"):
        psrr_post.shift(text, VDD)


def test_psrr_garbled_bit_fails():
    text = psrr_log(517.25, [517.25] * 6).replace("cycle4_rising_dout3  = 0.000000e+00",
                                                    "cycle4_rising_dout3  = 0.0.0")
    with pytest.raises(ReadError, match="cycle4_rising_dout3"):
        psrr_post.shift(text, VDD)


def test_psrr_undecided_bit_fails():
    text = psrr_log(517.25, [517.25] * 6).replace("cycle3_falling_dout0  = 0.000000e+00",
                                                    "cycle3_falling_dout0  = 8.100000e-01")
    with pytest.raises(ReadError, match="undecided"):
        psrr_post.shift(text, VDD)


def test_psrr_frame_without_result_fails():
    text = psrr_log(517.25, [517.25] * 6).replace(f"sampling_rising_dvalid = {VDD:.6e}",
                                                    "sampling_rising_dvalid = 0.000000e+00")
    with pytest.raises(ReadError, match="sampling_rising_dvalid"):
        psrr_post.shift(text, VDD)


def test_power_needs_both_results():
    text = "\n".join(frame_lines("first_", 40.703125) + frame_lines("second_", 40.703125, dvalid=False))
    with pytest.raises(ReadError, match="second_dvalid"):
        power_post.converted(text, VDD)


def test_power_reads_both_frames():
    text = "\n".join(frame_lines("first_", 40.703125) + frame_lines("second_", 41.296875))
    assert power_post.converted(text, VDD) == {"code_first": 40.703125, "code_second": 41.296875}


def test_empty_log_fails():
    with pytest.raises(ReadError, match="missing"):
        power_post.converted("", VDD)
