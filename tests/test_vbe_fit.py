import math

import numpy as np
import pytest

from pepvgoref_model.vbe_fit import K_OVER_Q, VbeFit, fit_vbe, vbe_model

VGO = 1.142
VBE0 = 0.70
ETA = 4.3
TEMPS = np.linspace(-40.0, 125.0, 12)


def synthetic(temps_c, x):
    kelvin = np.asarray(temps_c) + 273.15
    ratio = kelvin / 300.15
    return VGO - (VGO - VBE0) * ratio - (ETA - x) * K_OVER_Q * kelvin * np.log(ratio)


@pytest.mark.parametrize("x", [0.0, 1.0])
def test_fit_returns_known_parameters(x):
    fit = fit_vbe(TEMPS, synthetic(TEMPS, x), x=x)
    assert fit.vgo == pytest.approx(VGO, abs=1e-6)
    assert fit.vbe0 == pytest.approx(VBE0, abs=1e-6)
    assert fit.eta == pytest.approx(ETA, abs=1e-3)
    assert fit.residual_max < 1e-9


def test_ptat_sweep_fitted_as_constant_current_loses_one_from_eta():
    fit = fit_vbe(TEMPS, synthetic(TEMPS, 1.0), x=0.0)
    assert fit.eta == pytest.approx(ETA - 1.0, abs=1e-3)


def test_other_reference_temperature():
    fit = fit_vbe(TEMPS, synthetic(TEMPS, 0.0), t0_c=85.0)
    assert fit.vgo == pytest.approx(VGO, abs=1e-6)
    assert fit.vbe0 == pytest.approx(synthetic([85.0], 0.0)[0], abs=1e-6)
    assert fit.t0_c == 85.0


def test_model_against_hand_value():
    # 125 C: T/T0 = 398.15/300.15, VBE = 1.142 - 0.442*1.32650 - 4.3*0.0343103*0.282546 = 0.514001 V
    fit = VbeFit(vgo=VGO, vbe0=VBE0, eta=ETA, residual_max=0.0)
    curve = vbe_model(fit, [27.0, 125.0])
    assert curve[0] == pytest.approx(0.70, abs=1e-12)
    assert curve[1] == pytest.approx(0.514001, abs=1e-6)
    # PTAT bias lifts the hot end by (k/q) T ln(T/T0) = 9.69 mV
    assert vbe_model(fit, [125.0], x=1.0)[0] == pytest.approx(0.523695, abs=1e-6)


def test_model_round_trip():
    fit = fit_vbe(TEMPS, synthetic(TEMPS, 1.0), x=1.0)
    assert np.max(np.abs(vbe_model(fit, TEMPS, x=1.0) - synthetic(TEMPS, 1.0))) < 1e-9


def test_repeated_temperatures_are_accepted():
    temps = np.concatenate((TEMPS, TEMPS[:3]))
    fit = fit_vbe(temps, synthetic(temps, 0.0))
    assert fit.vgo == pytest.approx(VGO, abs=1e-6)


def garbled_sweeps():
    good = synthetic(TEMPS, 0.0)
    with_nan = good.copy()
    with_nan[5] = math.nan
    return {
        "nan": (TEMPS, with_nan),
        "rising": (TEMPS, good[::-1]),
        "two points": (TEMPS[:2], good[:2]),
        "unequal lengths": (TEMPS, good[:-1]),
        "one temperature": (np.full(12, 27.0), np.linspace(0.75, 0.70, 12)),
        "three temperatures": (np.repeat([-40.0, 27.0, 125.0], 4), np.repeat(synthetic([-40.0, 27.0, 125.0], 0.0), 4)),
        "narrow span": (np.linspace(20.0, 60.0, 12), synthetic(np.linspace(20.0, 60.0, 12), 0.0)),
        "above 1.2 V": (TEMPS, good + 0.6),
        "below 0.2 V": (TEMPS, good - 0.4),
        "flat step": (TEMPS, np.where(TEMPS == TEMPS[4], good[3], good)),
        "strings": (TEMPS, ["0.7"] * 12),
        "empty": ([], []),
        "two-dimensional": (TEMPS.reshape(3, 4), good.reshape(3, 4)),
    }


@pytest.mark.parametrize("case", list(garbled_sweeps()))
def test_garbled_sweep_raises(case):
    temps, vbe = garbled_sweeps()[case]
    with pytest.raises(ValueError):
        fit_vbe(temps, vbe)


@pytest.mark.parametrize("keyword", [{"t0_c": math.nan}, {"t0_c": -300.0}, {"x": math.inf}, {"x": None}])
def test_bad_options_raise(keyword):
    with pytest.raises(ValueError):
        fit_vbe(TEMPS, synthetic(TEMPS, 0.0), **keyword)


def test_model_rejects_bad_temperatures():
    fit = VbeFit(vgo=VGO, vbe0=VBE0, eta=ETA, residual_max=0.0)
    with pytest.raises(ValueError):
        vbe_model(fit, [27.0, math.nan])
    with pytest.raises(ValueError):
        vbe_model(fit, [-300.0])
