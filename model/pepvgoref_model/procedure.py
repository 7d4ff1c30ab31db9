"""The two-temperature trim, from the IP's pins alone (VREF, and ATB through the tester's meter).

At 27 C r5 nulls VBE3 - VBE2 as ATB reads it, then r2 puts VREF on the fitted VGO, in turn until
neither code moves. VREF at 27 C is then tabled against r4, so that at 80 C r4 can be chosen for
the curve that the last r2 correction will give, and that correction is made from r2's step.
"""

from dataclasses import dataclass, field

import numpy as np

from ._checks import scalar
from .trim import Pick, search_code
from .vbe_fit import ZERO_CELSIUS

ROOM = 27.0
HOT = 80.0
MAX_PASSES = 4
TABLE_POINTS = 5
SELECT_VBE2 = 1
SELECT_VBE3 = 2


class TrimError(RuntimeError):
    """The procedure did not converge, so it gives no trimmed part."""


@dataclass(frozen=True)
class Trim:
    r5: Pick
    r2: Pick
    r4: Pick
    passes: int
    table: dict
    r2_step: float
    correction: float
    r2_move: int
    codes: dict
    trace: list = field(default_factory=list)


def _inside(pick, name, bits):
    top = 2 ** bits - 1
    if pick.pinned or pick.code in (0, top):
        raise TrimError(f"{name} ends at code {pick.code}, a rail of 0 to {top}: its range is used up")
    return pick


def trim(chip, vgo, bits, room=ROOM, hot=HOT, max_passes=MAX_PASSES, table_points=TABLE_POINTS):
    """Run the five steps on chip, which has set_temperature(celsius), set_code(name, code), vref()
    and atb(select). bits maps r2, r4 and r5 to their widths. Raises TrimError when a search ends
    at a rail or r5 and r2 have not settled after max_passes."""
    target = scalar("vgo", vgo)
    trace = []
    codes = {}

    def set_code(name, code):
        chip.set_code(name, code)
        codes[name] = code

    def reading(name, temperature, read):
        def at(code):
            set_code(name, code)
            value = read()
            trace.append((temperature, name, code, value))
            return value
        return at

    # steps 1 and 2 at room temperature, in turn until neither code moves
    chip.set_temperature(room)
    for name, width in bits.items():
        set_code(name, 2 ** (width - 1))
    passes = 0
    while True:
        passes += 1
        before = (codes["r5"], codes["r2"])
        # the first pass searches the whole range, later ones step out from the last picks
        r5_start, r2_start = (None, None) if passes == 1 else before
        null = reading("r5", room, lambda: chip.atb(SELECT_VBE3) - chip.atb(SELECT_VBE2))
        r5 = _inside(search_code(null, 0.0, bits["r5"], start=r5_start), "r5", bits["r5"])
        set_code("r5", r5.code)
        r2 = _inside(search_code(reading("r2", room, chip.vref), target, bits["r2"], start=r2_start),
                     "r2", bits["r2"])
        set_code("r2", r2.code)
        if (r5.code, r2.code) == before:
            break
        if passes == max_passes:
            raise TrimError(f"r5 and r2 still moved in pass {passes} (r5 {before[0]} to {r5.code}, "
                            f"r2 {before[1]} to {r2.code})")
    r2_step = (r2.step_above - r2.step_below) / 2.0
    if not r2_step > 0.0:
        raise TrimError(f"r2's step at code {r2.code} is {r2_step:g} V: VREF does not rise with r2")

    # step 3: VREF at room temperature against r4
    top = 2 ** bits["r4"] - 1
    table_codes = sorted({int(round(top * index / (table_points - 1))) for index in range(table_points)})
    room_vref = reading("r4", room, chip.vref)
    table = {code: room_vref(code) for code in table_codes}

    def correction(code):
        return target - float(np.interp(code, table_codes, [table[code] for code in table_codes]))

    # step 4: r4 at the hot temperature, for the curve after the last r2 correction, which is PTAT
    chip.set_temperature(hot)
    ratio = (hot + ZERO_CELSIUS) / (room + ZERO_CELSIUS)
    hot_vref = reading("r4", hot, chip.vref)
    r4 = _inside(search_code(lambda code: hot_vref(code) + correction(code) * ratio, target, bits["r4"]),
                 "r4", bits["r4"])
    set_code("r4", r4.code)

    # step 5: r2 by that correction over the step it showed at room temperature
    move = int(round(correction(r4.code) / r2_step))
    final = r2.code + move
    r2_top = 2 ** bits["r2"] - 1
    if not 0 < final < r2_top:
        raise TrimError(f"the r2 correction of {move} codes from {r2.code} leaves the range 0 to {r2_top}")
    set_code("r2", final)
    return Trim(r5=r5, r2=r2, r4=r4, passes=passes, table=table, r2_step=r2_step, correction=correction(r4.code),
                r2_move=move, codes=dict(codes), trace=trace)


def trimmed_curve(chip, temperatures, room=ROOM):
    """VREF of the trimmed chip at each temperature, then at room temperature, last of all."""
    curve = []
    for celsius in temperatures:
        chip.set_temperature(celsius)
        curve.append(chip.vref())
    chip.set_temperature(room)
    return curve, chip.vref()
