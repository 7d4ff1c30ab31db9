"""VGO extraction from a VBE(T) sweep."""

from dataclasses import dataclass

import numpy as np

from ._checks import same_length, scalar, vector

K_OVER_Q = 8.617333262e-5
ZERO_CELSIUS = 273.15

MIN_TEMPERATURES = 4
MIN_SPAN = 50.0
VBE_LOW = 0.2
VBE_HIGH = 1.2


@dataclass(frozen=True)
class VbeFit:
    vgo: float
    vbe0: float
    eta: float
    residual_max: float
    t0_c: float = 27.0


def _kelvin(name, temps_c):
    kelvin = vector(name, temps_c) + ZERO_CELSIUS
    if np.any(kelvin <= 0.0):
        raise ValueError(f"{name} reaches absolute zero")
    return kelvin


def _reference(t0_c):
    t0 = scalar("t0_c", t0_c) + ZERO_CELSIUS
    if t0 <= 0.0:
        raise ValueError("t0_c is at or below absolute zero")
    return t0


def _bases(kelvin, t0):
    # VBE = VGO (1 - T/T0) + VBE0 T/T0 - (eta - x) (k/q) T ln(T/T0)
    ratio = kelvin / t0
    return np.column_stack((1.0 - ratio, ratio, -K_OVER_Q * kelvin * np.log(ratio)))


def fit_vbe(temps_c, vbe, t0_c=27.0, x=0.0):
    """Least-squares fit of VGO, VBE0 (at t0_c) and eta to a VBE sweep in volts."""
    kelvin = _kelvin("temps_c", temps_c)
    volts = vector("vbe", vbe)
    same_length(temps_c=kelvin, vbe=volts)
    t0 = _reference(t0_c)
    exponent = scalar("x", x)

    # sweep shape
    distinct = np.unique(kelvin)
    if distinct.size < MIN_TEMPERATURES:
        raise ValueError(f"sweep has {distinct.size} distinct temperatures, needs {MIN_TEMPERATURES}")
    if distinct[-1] - distinct[0] < MIN_SPAN:
        raise ValueError(f"sweep spans {distinct[-1] - distinct[0]:g} K, needs {MIN_SPAN:g} K")
    if volts.min() < VBE_LOW or volts.max() > VBE_HIGH:
        raise ValueError(f"vbe leaves the {VBE_LOW} to {VBE_HIGH} V range")

    # Repeated temperatures are allowed, so every point at one temperature
    # must lie above every point at the next one up.
    groups = [volts[kelvin == temperature] for temperature in distinct]
    for lower, upper in zip(groups, groups[1:]):
        if not lower.min() > upper.max():
            raise ValueError("vbe does not fall with temperature")

    # Scale the columns first because the T ln(T/T0) basis is about 100 times smaller.
    bases = _bases(kelvin, t0)
    norms = np.linalg.norm(bases, axis=0)
    solution, _, rank, _ = np.linalg.lstsq(bases / norms, volts, rcond=None)
    if rank < 3:
        raise ValueError("sweep does not determine the three model terms")
    vgo, vbe0, slope = solution / norms

    residual = volts - bases @ (solution / norms)
    return VbeFit(
        vgo=float(vgo),
        vbe0=float(vbe0),
        eta=float(slope + exponent),
        residual_max=float(np.max(np.abs(residual))),
        t0_c=float(t0_c),
    )


def vbe_model(fit, temps_c, x=0.0):
    """VBE in volts at temps_c for a bias current with temperature exponent x."""
    kelvin = _kelvin("temps_c", temps_c)
    t0 = _reference(fit.t0_c)
    coefficients = np.array(
        (scalar("vgo", fit.vgo), scalar("vbe0", fit.vbe0), scalar("eta", fit.eta) - scalar("x", x))
    )
    return _bases(kelvin, t0) @ coefficients
