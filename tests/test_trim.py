import math

import pytest

from pepvgoref_model.trim import Pick, pick_code, search_code

RISING = [1.100, 1.104, 1.109, 1.115, 1.118, 1.126, 1.131, 1.140]
UP = dict(enumerate(RISING))
DOWN = {code: RISING[7 - code] for code in range(8)}


def check(pick, code, value, target, below, above, pinned=""):
    assert pick.code == code
    assert pick.value == value
    assert pick.error == pytest.approx(value - target, abs=1e-12)
    assert pick.pinned == pinned
    for step, expected in ((pick.step_below, below), (pick.step_above, above)):
        if expected is None:
            assert step is None
        else:
            assert step == pytest.approx(expected, abs=1e-12)


def test_rising_nearer_the_upper_code():
    # 1.1172 lies between codes 3 (1.115) and 4 (1.118)
    check(pick_code(UP, 1.1172), 4, 1.118, 1.1172, -0.003, 0.008)


def test_rising_nearer_the_lower_code():
    check(pick_code(UP, 1.1155), 3, 1.115, 1.1155, -0.006, 0.003)


def test_falling_nearer_the_upper_value():
    # 1.118 sits at code 3 when the values fall
    check(pick_code(DOWN, 1.1172), 3, 1.118, 1.1172, 0.008, -0.003)


def test_falling_nearer_the_lower_value():
    check(pick_code(DOWN, 1.1155), 4, 1.115, 1.1155, 0.003, -0.006)


def test_exact_hit():
    check(pick_code(UP, 1.126), 5, 1.126, 1.126, -0.008, 0.005)


def test_rising_pinned_at_both_ends():
    check(pick_code(UP, 1.090), 0, 1.100, 1.090, None, 0.004, "low")
    check(pick_code(UP, 1.150), 7, 1.140, 1.150, -0.009, None, "high")


def test_falling_pinned_at_both_ends():
    check(pick_code(DOWN, 1.090), 7, 1.100, 1.090, 0.004, None, "high")
    check(pick_code(DOWN, 1.150), 0, 1.140, 1.150, None, -0.009, "low")


def test_end_value_itself_is_not_pinned():
    assert pick_code(UP, 1.140).pinned == ""
    assert pick_code(DOWN, 1.100).pinned == ""


def test_tie_goes_to_the_lower_code():
    # the values and 1.375 are exact in binary, so both distances are exactly 0.125
    assert pick_code({0: 1.0, 1: 1.25, 2: 1.5, 3: 2.0}, 1.375).code == 1
    assert pick_code({0: 2.0, 1: 1.5, 2: 1.25, 3: 1.0}, 1.375).code == 1


def test_sparse_and_unordered_codes():
    pick = pick_code({6: 1.3, 2: 1.1, 4: 1.2}, 1.19)
    check(pick, 4, 1.2, 1.19, -0.1, 0.1)


@pytest.mark.parametrize(
    "values, target",
    [
        ({0: 1.0, 1: 1.2, 2: 1.1, 3: 1.3}, 1.15),
        ({0: 1.0, 1: 1.1, 2: 1.1, 3: 1.3}, 1.15),
        ({0: 1.0, 1: math.nan, 2: 1.2}, 1.15),
        ({0: 1.0}, 1.0),
        ({}, 1.0),
        ({0: 1.0, 1.5: 1.1}, 1.0),
        ({0: 1.0, "1": 1.1}, 1.0),
        ({0: 1.0, 1: 1.1}, math.inf),
        ([1.0, 1.1], 1.0),
    ],
)
def test_garbled_sweep_raises(values, target):
    with pytest.raises(ValueError):
        pick_code(values, target)


SWEEP = [1.15 + 0.002 * code + 0.0001 * code**2 for code in range(16)]


class Counter:
    def __init__(self, values):
        self.values = values
        self.calls = 0

    def __call__(self, code):
        self.calls += 1
        return self.values[code]


@pytest.mark.parametrize("falling", [False, True])
@pytest.mark.parametrize("rising_hint", [None, "right"])
def test_search_matches_the_full_sweep(falling, rising_hint):
    values = [2.4 - value for value in SWEEP] if falling else SWEEP
    sweep = dict(enumerate(values))
    hint = None if rising_hint is None else not falling
    targets = [1.0, min(values), 1.1512, 1.1603, 1.185, 1.2, values[9], 1.2218, 1.249, max(values), 1.3]
    midpoint = (values[5] + values[6]) / 2
    for target in targets + [midpoint]:
        measure = Counter(values)
        assert search_code(measure, target, 4, rising=hint) == pick_code(sweep, target)
        assert measure.calls <= 4 + 3


@pytest.mark.parametrize("values", [[1.0, 1.25, 1.5, 2.0], [2.0, 1.5, 1.25, 1.0]])
def test_search_tie_goes_to_the_lower_code(values):
    pick = search_code(Counter(values), 1.375, 2)
    assert pick.code == 1
    assert pick == pick_code(dict(enumerate(values)), 1.375)


def test_search_single_bit():
    measure = Counter([0.9, 1.3])
    assert search_code(measure, 1.0, 1) == Pick(0, 0.9, 0.9 - 1.0, None, 1.3 - 0.9, "")
    assert measure.calls == 2


def test_search_larger_range_within_budget():
    values = [1.0 + 1e-3 * code + 1e-7 * code**2 for code in range(1024)]
    for target in (1.0004, 1.3337, 2.0, 0.5, 1.6789):
        measure = Counter(values)
        assert search_code(measure, target, 10) == pick_code(dict(enumerate(values)), target)
        assert measure.calls <= 13


def test_search_rejects_wrong_direction():
    with pytest.raises(ValueError):
        search_code(Counter(SWEEP), 1.2, 4, rising=False)


def test_search_rejects_non_monotonic_measure():
    # the first probe is code 7, put above the top end
    values = list(SWEEP)
    values[7] = 2.0
    with pytest.raises(ValueError):
        search_code(Counter(values), 1.2, 4)


@pytest.mark.parametrize(
    "measure, target, bits",
    [
        (lambda code: 1.2, 1.2, 4),
        (lambda code: math.nan, 1.2, 4),
        (lambda code: None, 1.2, 4),
        (Counter(SWEEP), math.nan, 4),
        (Counter(SWEEP), 1.2, 0),
        (Counter(SWEEP), 1.2, 2.0),
        ("not callable", 1.2, 4),
    ],
)
def test_search_garbled_input_raises(measure, target, bits):
    with pytest.raises(ValueError):
        search_code(measure, target, bits)


@pytest.mark.parametrize("falling", [False, True])
def test_search_from_every_start_matches_the_full_sweep(falling):
    values = [2.4 - value for value in SWEEP] if falling else SWEEP
    sweep = dict(enumerate(values))
    targets = [1.0, min(values), 1.1512, 1.1603, 1.185, 1.2, values[9], 1.2218, 1.249, max(values), 1.3]
    for start in range(16):
        for target in targets:
            assert search_code(Counter(values), target, 4, start=start) == pick_code(sweep, target)


def test_search_from_the_answer_costs_three_calls():
    values = [1.0 + 1e-3 * code + 1e-7 * code**2 for code in range(128)]
    for answer in (1, 40, 63, 64, 100, 126):
        measure = Counter(values)
        assert search_code(measure, values[answer] + 1e-5, 7, start=answer).code == answer
        assert measure.calls == 3
        # one code off: the stride of one still brackets it
        measure = Counter(values)
        assert search_code(measure, values[answer] + 1e-5, 7, start=answer + 1).code == answer
        assert measure.calls <= 4


def test_search_from_far_away_stays_within_twice_the_bisection():
    values = [1.0 + 1e-3 * code + 1e-7 * code**2 for code in range(128)]
    for start, answer in ((0, 127), (127, 0), (10, 90), (90, 10)):
        measure = Counter(values)
        assert search_code(measure, values[answer], 7, start=start).code == answer
        assert measure.calls <= 2 * (7 + 3)


def test_search_from_a_start_reports_its_rail():
    assert search_code(Counter(SWEEP), 1.0, 4, start=9).pinned == "low"
    assert search_code(Counter(SWEEP), 1.3, 4, start=3).pinned == "high"
    falling = [2.4 - value for value in SWEEP]
    assert search_code(Counter(falling), 1.3, 4, start=9) == pick_code(dict(enumerate(falling)), 1.3)
    assert search_code(Counter(falling), 1.3, 4, start=9).pinned == "low"


@pytest.mark.parametrize("start", [-1, 16, 2.0, True, "3"])
def test_search_rejects_a_start_outside_the_codes(start):
    with pytest.raises(ValueError):
        search_code(Counter(SWEEP), 1.2, 4, start=start)


def test_search_from_a_start_rejects_a_non_monotonic_measure():
    # the start's upper neighbour dips, so the search reads a fall there and a rise below
    values = list(SWEEP)
    values[5] = values[3]
    with pytest.raises(ValueError, match="not monotonic"):
        search_code(Counter(values), 1.2, 4, start=4)
