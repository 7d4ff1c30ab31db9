"""Input checks shared by the measurement functions."""

import math
import numbers

import numpy as np


def vector(name, data, min_length=1):
    try:
        array = np.asarray(data)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not an array of numbers") from error

    # bool, complex, string and object arrays are refused rather than cast
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} is not an array of numbers")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got {array.ndim} dimensions")
    if array.size < min_length:
        raise ValueError(f"{name} has {array.size} points, needs at least {min_length}")

    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains a non-finite value")
    return array


def same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        detail = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise ValueError(f"lengths differ ({detail})")


def scalar(name, value):
    if isinstance(value, np.ndarray) and value.ndim == 0:
        value = value.item()
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value
