import math

import numpy as np
import pytest

from pepvgoref_model.settle import settle_time, supply_t0

# Step to 1.0 V: in the 1 % band at 1 us, overshoots to 1.03 V at 2 us, back in the band at 3 us.
TIMES = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]
OVERSHOOT = [0.0, 0.995, 1.03, 1.005, 1.0, 1.0]


def test_overshoot_leaving_the_band_after_entering_it():
    # last exit of the upper edge 1.01 V: 2 us + (1.01 - 1.03) / (1.005 - 1.03) * 1 us = 2.8 us
    assert settle_time(TIMES, OVERSHOOT, 0.5e-6) == pytest.approx(2.3e-6, abs=1e-9)


def test_undershoot_crosses_the_lower_edge():
    # 0.97 V at 2 us, 0.998 V at 3 us, lower edge 0.99 V reached at 2 us + 20/28 us
    values = [0.0, 1.004, 0.97, 0.998, 1.0, 1.0]
    assert settle_time(TIMES, values, 0.0) == pytest.approx(2e-6 + 20 / 28 * 1e-6, abs=1e-9)


def test_wider_band_ignores_the_overshoot():
    # 5 % band: only the rise counts, 0.95 V is reached at 0.95/0.995 us = 0.954774 us
    assert settle_time(TIMES, OVERSHOOT, 0.0, band=0.05) == pytest.approx(0.954774e-6, abs=1e-9)


def test_explicit_final_value():
    # final 1.01 V, band 10.1 mV: upper edge 1.0201 V crossed at 2 us + 0.0099/0.025 us = 2.396 us
    assert settle_time(TIMES, OVERSHOOT, 0.0, final=1.01) == pytest.approx(2.396e-6, abs=1e-9)


def test_t0_between_samples_and_outside_the_band():
    # from t0 = 2.5 us the interpolated value is 1.0175 V, so the crossing at 2.8 us still counts
    assert settle_time(TIMES, OVERSHOOT, 2.5e-6) == pytest.approx(0.3e-6, abs=1e-9)


def test_settled_before_t0_gives_zero():
    assert settle_time(TIMES, OVERSHOOT, 3.5e-6) == 0.0
    assert settle_time(TIMES, OVERSHOOT, 5e-6) == 0.0


def test_negative_final_value():
    values = [-value for value in OVERSHOOT]
    assert settle_time(TIMES, values, 0.5e-6) == pytest.approx(2.3e-6, abs=1e-9)


def test_sampled_exponential():
    # 1 - exp(-t/tau) enters the 1 % band at tau ln(100), read from a 1 ns grid
    tau = 1e-6
    times = np.arange(0.0, 20e-6, 1e-9)
    values = 1.0 - np.exp(-times / tau)
    answer = settle_time(times, values, 0.0, final=1.0)
    assert answer == pytest.approx(tau * math.log(100.0), abs=1e-9)


@pytest.mark.parametrize(
    "times, values, t0, keyword",
    [
        ([0.0, 1e-6, 1e-6, 3e-6], [0.0, 1.0, 1.0, 1.0], 0.0, {}),
        ([0.0, 2e-6, 1e-6, 3e-6], [0.0, 1.0, 1.0, 1.0], 0.0, {}),
        (TIMES, OVERSHOOT, -1e-6, {}),
        (TIMES, OVERSHOOT, 6e-6, {}),
        (TIMES, OVERSHOOT, math.nan, {}),
        (TIMES, [0.0, 0.995, math.nan, 1.005, 1.0, 1.0], 0.0, {}),
        (TIMES, OVERSHOOT[:-1], 0.0, {}),
        ([0.0], [1.0], 0.0, {}),
        (TIMES, OVERSHOOT, 0.0, {"band": 0.0}),
        (TIMES, OVERSHOOT, 0.0, {"band": math.nan}),
        (TIMES, OVERSHOOT, 0.0, {"final": math.inf}),
        (TIMES, OVERSHOOT, 0.0, {"final": 1.2}),
        (TIMES, [0.0, 0.1, 0.0, 0.1, 0.0, 0.0], 0.0, {}),
    ],
)
def test_garbled_input_raises(times, values, t0, keyword):
    with pytest.raises(ValueError):
        settle_time(times, values, t0, **keyword)


def test_supply_t0():
    assert supply_t0(10e-6, 1.8) == pytest.approx(9e-6, rel=1e-12)
    assert supply_t0(10e-6, 1.62) == pytest.approx(10e-6, rel=1e-12)
    assert supply_t0(10e-6, 3.3, vmin=1.65) == pytest.approx(5e-6, rel=1e-12)


def test_supply_t0_on_the_rising_edge_of_a_dip():
    # 100 ns edge from 1.0 V to 1.8 V starting at 42.1 us: 1.62 V at 42.1 + 0.1 * 0.62/0.8 us
    assert supply_t0(100e-9, 1.8, bottom=1.0, start=42.1e-6) == pytest.approx(42.1775e-6, rel=1e-12)
    assert supply_t0(100e-9, 1.62, bottom=1.0, start=42.1e-6) == pytest.approx(42.2e-6, rel=1e-12)


def test_a_dip_that_does_not_go_below_the_range_fails():
    with pytest.raises(ValueError, match="not below"):
        supply_t0(100e-9, 1.8, bottom=1.7)


@pytest.mark.parametrize("tramp, vdd", [(-1e-6, 1.8), (1e-6, 0.0), (math.nan, 1.8), (1e-6, None)])
def test_supply_t0_garbled_input_raises(tramp, vdd):
    with pytest.raises(ValueError):
        supply_t0(tramp, vdd)


def test_a_supply_that_never_reaches_the_range_fails():
    with pytest.raises(ValueError, match="never reaches"):
        supply_t0(1e-6, 1.55)
