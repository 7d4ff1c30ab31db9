import sys
import pathlib

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from standin_chip import StandInChip  # noqa: E402
from pepvgoref_model import box_tc_ppm  # noqa: E402
from pepvgoref_model.procedure import TrimError, trim, trimmed_curve  # noqa: E402

BITS = {"r2": 7, "r4": 8, "r5": 5}
TEMPS = [float(celsius) for celsius in np.linspace(-40, 125, 12)]
VGO = 1.14


def trimmed(chip, vgo=VGO):
    result = trim(chip, vgo, BITS)
    curve, room = trimmed_curve(chip, TEMPS)
    return result, box_tc_ppm(TEMPS, curve), room


def best_tc(**errors):
    """The least TC over every r4 code, each with r5 and r2 set at room temperature by brute force."""
    best = None
    for r4 in range(2 ** BITS["r4"]):
        chip = StandInChip(**errors)
        chip.set_temperature(27.0)
        chip.set_code("r4", r4)
        for _ in range(6):
            chip.set_code("r5", min(range(32), key=lambda code: (chip.set_code("r5", code),
                                                                 abs(chip.atb(2) - chip.atb(1)))[1]))
            chip.set_code("r2", min(range(128), key=lambda code: (chip.set_code("r2", code),
                                                                  abs(chip.vref() - VGO))[1]))
        curve, _ = trimmed_curve(chip, TEMPS)
        tc = box_tc_ppm(TEMPS, curve)
        best = tc if best is None else min(best, tc)
    return best


@pytest.mark.parametrize("ideal", [{"r2": 60, "r4": 120, "r5": 14}, {"r2": 70, "r4": 140, "r5": 18}])
def test_ideal_part_lands_on_its_known_codes(ideal):
    result, tc, room = trimmed(StandInChip(ideal=ideal))
    assert result.codes == ideal
    assert tc < 0.01
    assert abs(room - VGO) < 1e-6


@pytest.mark.parametrize("core_error, summer_offset", [(0.010, 0.003), (-0.010, -0.003), (0.010, -0.003),
                                                       (-0.010, 0.003)])
def test_offsets_of_both_signs_trim_near_the_best_code(core_error, summer_offset):
    errors = {"core_error": core_error, "summer_offset": summer_offset, "ideal": {"r2": 60, "r4": 120, "r5": 14}}
    result, tc, room = trimmed(StandInChip(**errors))
    # equal readings at 27 and 80 C are not the box optimum, which the brute force finds
    assert tc < best_tc(**errors) + 2.5
    assert tc < 6.0
    assert abs(room - VGO) < 1e-3


@pytest.mark.parametrize("summer_offset", [0.003, -0.003])
def test_summer_offset_alone_keeps_the_stretch(summer_offset):
    # aiming r4 at VREF(27 C) read before r4 moved, or at VGO, misses this by tens of ppm/C
    _, tc, room = trimmed(StandInChip(summer_offset=summer_offset, core_error=0.01))
    assert tc < 8.0
    assert abs(room - VGO) < 1e-3


@pytest.mark.parametrize("core_error", [0.024, -0.024])
def test_core_offset_of_three_sigma(core_error):
    result, tc, _ = trimmed(StandInChip(core_error=core_error))
    assert result.codes["r4"] not in (0, 255)
    assert tc < 7.0


def test_r2_left_half_a_step_away():
    # the ideal r2 code lies halfway between two codes, so r2 leaves half a step at 27 C
    result, tc, room = trimmed(StandInChip(ideal={"r2": 60.5, "r4": 120, "r5": 14}))
    # an r2 step moves rho and, through I2, VBE2 and VNL: VT (0.0102 ln 8 + eta 0.0013)
    assert result.r2_step == pytest.approx(8.617333262e-5 * 300.15 * (0.0102 * np.log(8) + 4.2 * 0.0013), rel=0.02)
    assert tc < 3.0
    assert abs(room - VGO) < 0.6 * result.r2_step


@pytest.mark.parametrize("name, ideal", [("r5", {"r2": 64, "r4": 128, "r5": 40}),
                                         ("r2", {"r2": 140, "r4": 128, "r5": 16}),
                                         ("r4", {"r2": 64, "r4": 400, "r5": 16})])
def test_a_code_at_its_rail_fails(name, ideal):
    with pytest.raises(TrimError, match=name):
        trim(StandInChip(ideal=ideal, core_error=0.0 if name != "r4" else 0.004), VGO, BITS)


def test_unsettled_r5_and_r2_fail():
    with pytest.raises(TrimError, match="still moved"):
        trim(StandInChip(core_error=0.03, r2_current=0.008, r5_gain=0.05), VGO, BITS)


def test_only_the_pins_are_read():
    chip = StandInChip(core_error=0.01)
    trim(chip, VGO, BITS)
    assert chip.readings > 0
    assert not [name for name in dir(chip) if name in ("vnl", "vbe2", "vbe3")]


def test_later_passes_step_out_from_the_last_picks():
    # the ideal part settles in two passes; searching the whole range again in the second
    # would take 61 readings, stepping out from the first pass's picks takes 47
    chip = StandInChip(ideal={"r2": 60, "r4": 120, "r5": 14})
    result = trim(chip, VGO, BITS)
    assert result.passes == 2
    assert result.codes == {"r2": 60, "r4": 120, "r5": 14}
    assert chip.readings == 47
