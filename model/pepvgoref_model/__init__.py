"""Measurement code of the pepvgoref bandgap model."""

from .box import box_tc_ppm
from .settle import settle_time, supply_t0
from .trim import Pick, pick_code, search_code
from .vbe_fit import VbeFit, fit_vbe, vbe_model
from .wrdata import read_wrdata

__all__ = [
    "Pick",
    "VbeFit",
    "box_tc_ppm",
    "fit_vbe",
    "pick_code",
    "read_wrdata",
    "search_code",
    "settle_time",
    "supply_t0",
    "vbe_model",
]
