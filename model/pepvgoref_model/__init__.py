"""Measurement code of the pepvgoref bandgap model."""

from .box import box_tc_ppm
from .printed import read_printed
from .settle import settle_time, supply_t0
from .startup import Startup, event_figures, startup_figures
from .trim import Pick, pick_code, search_code
from .vbe_fit import VbeFit, fit_vbe, vbe_model
from .wrdata import read_wrdata

__all__ = [
    "Pick",
    "Startup",
    "VbeFit",
    "box_tc_ppm",
    "event_figures",
    "fit_vbe",
    "pick_code",
    "read_printed",
    "read_wrdata",
    "search_code",
    "settle_time",
    "startup_figures",
    "supply_t0",
    "vbe_model",
]
