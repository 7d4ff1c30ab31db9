"""Settling time of a transient waveform."""

import numpy as np

from ._checks import same_length, scalar, vector


def settle_time(times, values, t0, band=0.01, final=None):
    """Time after t0 at which the waveform last enters final +- band*|final|, in seconds."""
    samples_t = vector("times", times, min_length=2)
    samples_v = vector("values", values, min_length=2)
    same_length(times=samples_t, values=samples_v)
    if np.any(np.diff(samples_t) <= 0.0):
        raise ValueError("times do not rise strictly")
    start = scalar("t0", t0)
    if not samples_t[0] <= start <= samples_t[-1]:
        raise ValueError(f"t0 {start:g} lies outside the record {samples_t[0]:g} to {samples_t[-1]:g}")
    width = scalar("band", band)
    if width <= 0.0:
        raise ValueError("band must be positive")
    goal = samples_v[-1] if final is None else scalar("final", final)
    tolerance = width * abs(goal)
    if tolerance == 0.0:
        raise ValueError("final is zero, so the band is empty")

    # record from t0 on
    later = samples_t > start
    tail_t = np.concatenate(([start], samples_t[later]))
    tail_v = np.concatenate(([np.interp(start, samples_t, samples_v)], samples_v[later]))

    outside = np.flatnonzero(np.abs(tail_v - goal) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == tail_v.size - 1:
        raise ValueError("waveform is outside the band at the end of the record")

    # The segment after the last outside sample ends inside the band, so it
    # crosses only the band edge on the side where it started.
    edge = goal + tolerance if tail_v[last] > goal else goal - tolerance
    fraction = (edge - tail_v[last]) / (tail_v[last + 1] - tail_v[last])
    crossing = tail_t[last] + fraction * (tail_t[last + 1] - tail_t[last])
    return max(0.0, float(crossing - start))


def supply_t0(tramp, vdd, vmin=1.62, bottom=0.0, start=0.0):
    """Time at which a linear supply edge of length tramp from bottom to vdd, starting at start,
    passes vmin."""
    ramp = scalar("tramp", tramp)
    supply = scalar("vdd", vdd)
    threshold = scalar("vmin", vmin)
    low = scalar("bottom", bottom)
    begin = scalar("start", start)
    if ramp < 0.0:
        raise ValueError("tramp is negative")
    if supply <= 0.0 or threshold <= 0.0:
        raise ValueError("vdd and vmin must be positive")
    if supply < threshold:
        raise ValueError(f"the supply ends at {supply:g} V and never reaches {threshold:g} V")
    if not 0.0 <= low < threshold:
        raise ValueError(f"the edge starts at {low:g} V, which is not below {threshold:g} V")
    return begin + ramp * min(1.0, (threshold - low) / (supply - low))
