import numpy as np
import pytest

from kawddr.pulse import largest_difference_pct, pulse_response, trapezoid_spectrum

TAU = 100e-12
WIDTH = 625e-12
EDGE = 50e-12


def ramp_response(t):
    t = np.maximum(t, 0.0)
    return t - TAU * (1.0 - np.exp(-t / TAU))


def rc_pulse(t):
    """Single-pole RC driven by the trapezoid, from its ramp response."""
    return (ramp_response(t) - ramp_response(t - EDGE) - ramp_response(t - WIDTH)
            + ramp_response(t - WIDTH - EDGE)) / EDGE


def rc_grid(delay=0.0):
    freq = np.arange(2001) * 50e6
    return freq, np.exp(-2j * np.pi * freq * delay) / (1 + 2j * np.pi * freq * TAU)


# KNOWN ANSWER

def test_rc_pulse_matches_analytic():
    time, value = pulse_response(*rc_grid(), WIDTH, EDGE)
    assert time[1] - time[0] == pytest.approx(5e-12)
    assert np.max(np.abs(value - rc_pulse(time))) < 0.005
    assert value.max() == pytest.approx(1 - np.exp(-(WIDTH - EDGE / 2) / TAU), abs=0.01)


def test_delay_moves_pulse_later():
    time, value = pulse_response(*rc_grid(delay=1e-9), WIDTH, EDGE)
    assert np.max(np.abs(value - rc_pulse(time - 1e-9))) < 0.005


def test_tolerance_catches_shift_and_scale():
    time = np.arange(4000) * 5e-12
    reference = rc_pulse(time)
    assert largest_difference_pct(time, rc_pulse(time - 10e-12), time, reference) > 5
    assert largest_difference_pct(time, 2 * reference, time, reference) == pytest.approx(100)
    assert largest_difference_pct(time, reference, time, reference) == 0


def test_spectrum_area_is_width():
    assert trapezoid_spectrum(np.array([0.0]), WIDTH, EDGE)[0] == pytest.approx(WIDTH)


# WORST OF SEVERAL

@pytest.mark.parametrize("first, second", [(0.3, -0.1), (-0.1, 0.3)])
def test_largest_difference_takes_worst(first, second):
    time = np.linspace(0, 1, 101)
    reference = np.ones_like(time)
    value = reference.copy()
    value[20] += first
    value[80] += second
    assert largest_difference_pct(time, value, time, reference) == pytest.approx(30)


# BAD INPUT

def test_missing_input_fails():
    with pytest.raises(ValueError):
        pulse_response([], [], WIDTH, EDGE)
    with pytest.raises((ValueError, TypeError)):
        pulse_response(None, None, WIDTH, EDGE)
    with pytest.raises(ValueError):
        largest_difference_pct([], [], [0, 1], [0, 1])


def test_garbled_input_fails():
    freq, response = rc_grid()
    broken = response.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError):
        pulse_response(freq, broken, WIDTH, EDGE)
    uneven = freq.copy()
    uneven[5] += 1e6
    with pytest.raises(ValueError):
        pulse_response(uneven, response, WIDTH, EDGE)
    with pytest.raises(ValueError):
        pulse_response(freq[1:], response[1:], WIDTH, EDGE)
    with pytest.raises(ValueError):
        pulse_response(freq, response[:-1], WIDTH, EDGE)
    with pytest.raises(ValueError):
        pulse_response(freq, response, EDGE, WIDTH)
    with pytest.raises(ValueError):
        largest_difference_pct([0, 1, 1], [0, 1, 2], [0, 1, 2], [0, 1, 2])
