import math

import pytest

from kawddr import trim

# A base leg of 400 ohm with fingers of 2 % of its conductance each: code k is 400 / (1 + 0.02 k).
LADDER = [400 / (1 + 0.02 * code) for code in range(64)]


def test_ladder_known_answer():
    assert trim.span_ratio(LADDER) == pytest.approx(1 + 0.02 * 63)
    assert trim.step_pct(LADDER, 0) == pytest.approx(100 * (1 - 1 / 1.02))
    assert trim.step_pct(LADDER, 63) == pytest.approx(100 * (2.26 / 2.24 - 1))
    assert trim.nearest_code(LADDER, 240) == round((400 / 240 - 1) / 0.02)


def test_step_takes_the_larger_neighbour_in_both_orders():
    rising = [100.0, 104.0, 110.0]
    falling = list(reversed(rising))
    assert trim.step_pct(rising, 1) == pytest.approx(100 * 6 / 104)
    assert trim.step_pct(falling, 1) == pytest.approx(100 * 6 / 104)


def test_span_does_not_depend_on_order():
    assert trim.span_ratio(LADDER) == pytest.approx(trim.span_ratio(list(reversed(LADDER))))


def test_nearest_code_on_either_side():
    assert trim.nearest_code([0.1, 0.5, 0.58, 0.7], 0.6) == 2
    assert trim.nearest_code([0.7, 0.58, 0.5, 0.1], 0.6) == 1


@pytest.mark.parametrize("bad", [[], [240.0], [240.0, math.nan], [240.0, -10.0], [240.0, 0.0], ["x", 1.0]])
def test_garbled_sweep_fails(bad):
    with pytest.raises(ValueError):
        trim.span_ratio(bad)


def test_code_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        trim.step_pct(LADDER, 64)


def test_nearest_code_of_nothing_fails():
    with pytest.raises(ValueError):
        trim.nearest_code([], 0.6)
    with pytest.raises(ValueError):
        trim.nearest_code([0.5, math.inf], 0.6)


def test_first_flip_rising_and_falling():
    assert trim.first_flip([0, 0, 0, 1, 1], 0) == 3
    assert trim.first_flip([1, 1, 0, 0], 1) == 2
    assert trim.first_flip([0, 1], 0) == 1


def test_first_flip_takes_the_first_change_only():
    assert trim.first_flip([0, 0, 1, 0, 1], 0) == 2


def test_first_flip_times_out():
    assert trim.first_flip([1, 1, 1, 1], 1) is None
    assert trim.first_flip([0, 0, 0], 0) is None


def test_first_flip_starting_in_the_end_state_times_out():
    assert trim.first_flip([1, 1, 1, 0], 0) is None
    assert trim.first_flip([0, 1, 1], 1) is None


@pytest.mark.parametrize("bad", [[], [1], [0, 2, 1], [0, 0.5]])
def test_first_flip_garbled_fails(bad):
    with pytest.raises(ValueError):
        trim.first_flip(bad, 0)


def test_code_margin_takes_the_nearer_end_in_both_orders():
    assert trim.code_margin([62, 61], 128) == 61
    assert trim.code_margin([6, 120], 128) == 6
    assert trim.code_margin([120, 6], 128) == 6
    assert trim.code_margin([125, 40], 128) == 2
    assert trim.code_margin([0], 128) == 0


@pytest.mark.parametrize("codes", [[], [128], [-1], [3, 200]])
def test_code_margin_outside_the_range_fails(codes):
    with pytest.raises(ValueError):
        trim.code_margin(codes, 128)
