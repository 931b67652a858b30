import pytest

from kawddr.prbs import PERIOD, prbs7


def test_first_bits_from_all_ones():
    # worked by hand: six zeros shift in before the first one
    assert prbs7(14) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_period_is_127():
    bits = prbs7(3 * PERIOD)
    assert bits[:PERIOD] == bits[PERIOD:2 * PERIOD] == bits[2 * PERIOD:]
    for shift in range(1, PERIOD):
        assert bits[shift:shift + PERIOD] != bits[:PERIOD]


def test_recurrence_and_balance():
    bits = prbs7(PERIOD + 20)
    for n in range(7, len(bits)):
        assert bits[n] == bits[n - 6] ^ bits[n - 7]
    assert sum(bits[:PERIOD]) == 64


def test_longest_runs():
    text = "".join(map(str, prbs7(2 * PERIOD)))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_zero_seed_fails():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
