import math

import numpy as np
import pytest

from pepvgoref_model.box import box_tc_ppm

TEMPS = np.linspace(-40.0, 125.0, 34)


def test_line_centred_on_its_mean_is_100_ppm():
    # 110 uV/C over 165 C is 18.15 mV, and 18.15 mV / (1.1 V * 165 C) = 100 ppm/C
    volts = 1.1 + 110e-6 * (TEMPS - 42.5)
    assert box_tc_ppm(TEMPS, volts) == pytest.approx(100.0, rel=1e-6)


def test_falling_line_gives_the_same_positive_answer():
    volts = 1.1 - 110e-6 * (TEMPS - 42.5)
    assert box_tc_ppm(TEMPS, volts) == pytest.approx(100.0, rel=1e-6)


def test_line_through_1v1_at_0c():
    # mean is 1.1 V + 110 uV/C * 42.5 C = 1.104675 V, so the TC is 110 / 1.104675 = 99.576799 ppm/C
    volts = 1.1 + 110e-6 * TEMPS
    assert box_tc_ppm(TEMPS, volts) == pytest.approx(99.576799, rel=1e-6)


def test_parabola_with_peak_inside_the_range():
    # 1.2 V - 1 uV/C^2 (T - 42.5)^2 on a 2.5 C grid, peak 1.2 V at 42.5 C, ends 6.80625 mV lower.
    # The mean is 1.2 V - 1 uV * 6.25 * 374 = 1.1976625 V, so 6.80625 mV / (1.1976625 V * 165 C) = 34.442090 ppm/C.
    temps = np.linspace(-40.0, 125.0, 67)
    volts = 1.2 - 1e-6 * (temps - 42.5) ** 2
    assert box_tc_ppm(temps, volts) == pytest.approx(34.442090, rel=1e-6)


def test_unsorted_input_gives_the_same_answer():
    order = np.random.default_rng(1).permutation(TEMPS.size)
    volts = 1.1 + 110e-6 * (TEMPS - 42.5)
    assert box_tc_ppm(TEMPS[order], volts[order]) == pytest.approx(100.0, rel=1e-6)


@pytest.mark.parametrize(
    "temps, volts",
    [
        ([-40.0, 125.0], [1.1, 1.1]),
        ([-40.0, 27.0, 125.0], [1.1, math.nan, 1.1]),
        ([-40.0, 27.0, math.inf], [1.1, 1.1, 1.1]),
        ([-40.0, 27.0, 27.0], [1.1, 1.1, 1.1]),
        ([-40.0, 27.0, 125.0], [1.1, 1.1]),
        ([-40.0, 27.0, 125.0], [-1.1, -1.1, -1.0]),
        ([-40.0, 27.0, 125.0], [-0.1, 0.0, 0.1]),
        ([-40.0, 27.0, 125.0], None),
    ],
)
def test_garbled_input_raises(temps, volts):
    with pytest.raises(ValueError):
        box_tc_ppm(temps, volts)
