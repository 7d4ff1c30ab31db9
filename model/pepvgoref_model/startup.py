"""Start-up figures of VREF against its DC operating point."""

from dataclasses import dataclass

import numpy as np

from ._checks import scalar, vector
from .settle import settle_time

END_BAND = 0.001


@dataclass(frozen=True)
class Startup:
    settle: float
    overshoot_pct: float
    end_error_pct: float


def startup_figures(times, vref, final, t0, band=0.01, end_band=END_BAND):
    """Settling time after t0 into final +- band, the peak above final in percent, and the distance
    of the last sample from final in percent. A record that does not end within end_band of the
    operating point (a plateau, a latch, a run cut short) raises ValueError."""
    samples_v = vector("vref", vref, min_length=2)
    goal = scalar("final", final)
    if not goal > 0.0:
        raise ValueError(f"final is {goal:g} V, must be positive")
    end_error = abs(samples_v[-1] / goal - 1.0)
    if end_error > scalar("end_band", end_band):
        raise ValueError(f"VREF ends at {samples_v[-1]:.6f} V, {end_error * 100:.3g} % from the operating point "
                         f"{goal:.6f} V")
    settle = settle_time(times, samples_v, t0, band=band, final=goal)
    overshoot = max(0.0, float(np.max(samples_v) / goal - 1.0))
    return Startup(settle=settle, overshoot_pct=overshoot * 100.0, end_error_pct=end_error * 100.0)


def event_figures(times, vref, final, t0, begin, end, band=0.01, end_band=END_BAND):
    """startup_figures on the part of the record from begin to end, for one supply event of a
    record that holds several in turn."""
    samples_t = vector("times", times, min_length=2)
    samples_v = vector("vref", vref, min_length=2)
    first, last = scalar("begin", begin), scalar("end", end)
    if not first < last:
        raise ValueError(f"the event's window {first:g} to {last:g} is empty")
    inside = (samples_t >= first) & (samples_t <= last)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"the record holds no samples from {first:g} to {last:g}")
    return startup_figures(samples_t[inside], samples_v[inside], final, t0, band=band, end_band=end_band)
