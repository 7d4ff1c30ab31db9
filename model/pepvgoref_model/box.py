"""Box-method temperature coefficient."""

import numpy as np

from ._checks import same_length, vector


def box_tc_ppm(temps_c, volts):
    """(max - min) / (mean * (Tmax - Tmin)) in ppm/C."""
    temps = vector("temps_c", temps_c, min_length=3)
    values = vector("volts", volts, min_length=3)
    same_length(temps_c=temps, volts=values)
    if np.unique(temps).size != temps.size:
        raise ValueError("temps_c repeats a temperature")

    mean = values.mean()
    if not mean > 0.0:
        raise ValueError(f"mean of volts is {mean:g}, must be positive")

    return float((values.max() - values.min()) / (mean * (temps.max() - temps.min())) * 1e6)
