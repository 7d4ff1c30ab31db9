"""Trim code picks from a code sweep or a bisection."""

import numbers
from collections.abc import Mapping
from dataclasses import dataclass
from typing import Optional

from ._checks import scalar


@dataclass(frozen=True)
class Pick:
    code: int
    value: float
    error: float
    step_below: Optional[float]
    step_above: Optional[float]
    pinned: str


def _pick(code, value, target, below, above, pinned):
    # steps are the change in value when moving to the neighbouring code
    return Pick(
        code=code,
        value=value,
        error=value - target,
        step_below=None if below is None else below - value,
        step_above=None if above is None else above - value,
        pinned=pinned,
    )


def _code(key):
    if isinstance(key, bool) or not isinstance(key, numbers.Integral):
        raise ValueError(f"code {key!r} is not an integer")
    return int(key)


def pick_code(values_by_code, target):
    """Code whose value is nearest target, ties to the lower code."""
    if not isinstance(values_by_code, Mapping):
        raise ValueError("values_by_code must map codes to values")
    goal = scalar("target", target)
    entries = sorted((_code(key), scalar(f"value at code {key}", value)) for key, value in values_by_code.items())
    if len(entries) < 2:
        raise ValueError(f"sweep has {len(entries)} codes, needs at least 2")
    codes = [code for code, _ in entries]
    values = [value for _, value in entries]

    # direction of the sweep
    steps = [upper - lower for lower, upper in zip(values, values[1:])]
    if not (all(step > 0.0 for step in steps) or all(step < 0.0 for step in steps)):
        raise ValueError("values are not strictly monotonic in code")

    # nearest value, ties to the lower code
    index = min(range(len(values)), key=lambda position: (abs(values[position] - goal), position))

    pinned = ""
    if goal < min(values) or goal > max(values):
        pinned = "low" if index == 0 else "high"

    below = values[index - 1] if index > 0 else None
    above = values[index + 1] if index < len(values) - 1 else None
    return _pick(codes[index], values[index], goal, below, above, pinned)


def search_code(measure, target, bits, rising=None, start=None):
    """Bisection for the code nearest target over 0 .. 2**bits - 1, at most bits + 3 calls. From a
    start code the search first steps outwards, doubling its stride, until it holds the target
    between two codes: a pick one or two codes from start then costs three to five calls."""
    if not callable(measure):
        raise ValueError("measure is not callable")
    goal = scalar("target", target)
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral) or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    if rising is not None and not isinstance(rising, bool):
        raise ValueError("rising must be True, False or None")
    top = 2 ** int(bits) - 1
    if start is not None and (isinstance(start, bool) or not isinstance(start, numbers.Integral)
                              or not 0 <= start <= top):
        raise ValueError(f"start must be a code from 0 to {top}, got {start!r}")

    measured = {}

    def value(code):
        if code not in measured:
            measured[code] = scalar(f"measure({code})", measure(code))
        return measured[code]

    # direction from the end codes, or from start and its upper neighbour
    first, second = (0, top) if start is None else (start, start + 1) if start < top else (start - 1, start)
    if value(first) == value(second):
        raise ValueError(f"measure gives the same value at codes {first} and {second}")
    found_rising = value(second) > value(first)
    if rising is not None and rising != found_rising:
        raise ValueError(f"measure {'rises' if found_rising else 'falls'} with code, against rising={rising}")

    # Search on the signed value so that the loops below always see a rising measure.
    sign = 1.0 if found_rising else -1.0

    def signed(code):
        return sign * value(code)

    signed_goal = sign * goal

    # codes lower and upper with signed(lower) <= goal < signed(upper), or a rail
    if start is None:
        lower, upper = 0, top
    elif signed(start) <= signed_goal:
        lower, stride = start, 1
        while True:
            upper = min(start + stride, top)
            if signed(upper) > signed_goal or upper == top:
                break
            lower, stride = upper, 2 * stride
    else:
        upper, stride = start, 1
        while True:
            lower = max(start - stride, 0)
            if signed(lower) <= signed_goal or lower == 0:
                break
            upper, stride = lower, 2 * stride

    # The strides stop short of the target only at a rail.
    pinned = ""
    if signed_goal < signed(lower) or (start is None and signed_goal == signed(lower)):
        code = lower
        if signed_goal < signed(lower):
            pinned = "low"
    elif signed_goal >= signed(upper):
        code = upper
        if signed_goal > signed(upper):
            pinned = "high"
    else:
        while upper - lower > 1:
            middle = (lower + upper) // 2
            if not signed(lower) < signed(middle) < signed(upper):
                raise ValueError(f"measure is not monotonic at code {middle}")
            if signed(middle) <= signed_goal:
                lower = middle
            else:
                upper = middle
        code = lower if abs(value(lower) - goal) <= abs(value(upper) - goal) else upper

    # neighbours of the pick
    below = value(code - 1) if code > 0 else None
    above = value(code + 1) if code < top else None
    if below is not None and not sign * below < signed(code):
        raise ValueError(f"measure is not monotonic at code {code - 1}")
    if above is not None and not sign * above > signed(code):
        raise ValueError(f"measure is not monotonic at code {code + 1}")
    return _pick(code, value(code), goal, below, above, pinned)
