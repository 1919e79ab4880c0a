import math

import pytest

from phomlesar import sine_power
from phomlesar.codes import ReadError


def test_levels_are_the_phase_midpoints_of_a_minus_1_dbfs_sine():
    levels = sine_power.levels()
    assert len(levels) == 8
    assert levels == [-value for value in reversed(levels)]
    assert max(levels) == pytest.approx(1.4 * 10 ** (-1 / 20) * math.sin(7 * math.pi / 16), abs=1e-4)


def runs(levels, power):
    return [{"p_uw": power(level), "p_vdda_uw": 20.0, "p_vref_uw": power(level) - 20.0, "vdiff_v": level}
            for level in levels]


def test_average_of_a_power_that_follows_the_square_of_the_input():
    # the mean of sin^2 over the phases is one half
    levels = sine_power.levels()
    amplitude = 1.4 * 10 ** (-1 / 20)
    result = sine_power.average(runs(levels, lambda level: 50.0 + 40.0 * level**2), levels)
    assert result["p_uw"] == pytest.approx(50.0 + 20.0 * amplitude**2, abs=0.01)
    assert result["p_vdda_uw"] == 20.0


def test_a_missing_or_extra_level_fails():
    levels = sine_power.levels()
    with pytest.raises(ReadError):
        sine_power.average(runs(levels[1:], lambda level: 80.0), levels)
    with pytest.raises(ReadError):
        sine_power.average(runs(levels + [0.0], lambda level: 80.0), levels)
    with pytest.raises(ReadError):
        sine_power.read_runs("/nonexistent/power")
