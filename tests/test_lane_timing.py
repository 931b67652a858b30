import numpy as np
import pytest

from kawddr.lane_timing import (TimingError, fifo_sides, offsets_from_centres, pulse_heights, sampling_sides,
                                steady_delay)

UI = 625e-12
STEP = 1e-12


def pulses(time, starts, heights, width=UI, edge=40e-12):
    wave = np.zeros_like(time)
    for start, height in zip(starts, heights):
        up = np.clip((time - start) / edge + 0.5, 0, 1)
        down = np.clip((time - start - width) / edge + 0.5, 0, 1)
        wave = np.maximum(wave, height * (up - down))
    return wave


def test_heights_of_each_pulse_in_order():
    time = np.arange(0, 12e-9, STEP)
    edges = np.array([1e-9, 1e-9 + 2 * UI, 1e-9 + 4 * UI])
    delay = 2.1e-9
    first_small = pulses(time, edges + delay, [0.4, 1.1, 1.1])
    last_small = pulses(time, edges + delay, [1.1, 1.1, 0.4])
    assert np.allclose(pulse_heights(time, first_small, edges, delay, UI), [0.4, 1.1, 1.1], atol=1e-3)
    assert np.allclose(pulse_heights(time, last_small, edges, delay, UI), [1.1, 1.1, 0.4], atol=1e-3)


def test_lost_pulse_reads_low():
    time = np.arange(0, 12e-9, STEP)
    edges = np.array([1e-9, 1e-9 + 2 * UI, 1e-9 + 4 * UI])
    wave = pulses(time, edges[1:] + 1.5e-9, [1.1, 1.1])
    heights = pulse_heights(time, wave, edges, 1.5e-9, UI)
    assert heights[0] < 0.01 and np.allclose(heights[1:], 1.1, atol=1e-3)


def test_run_too_short_fails():
    time = np.arange(0, 7.8e-9, STEP)
    edges = np.array([3e-9, 3e-9 + 2 * UI, 3e-9 + 4 * UI])
    wave = pulses(time, edges + 2e-9, [1.1, 1.1, 1.1])
    with pytest.raises(TimingError):
        pulse_heights(time, wave, edges, 2e-9, UI)


def test_garbled_or_missing_input_fails():
    time = np.arange(0, 8e-9, STEP)
    wave = pulses(time, [3e-9], [1.1])
    with pytest.raises(TimingError):
        pulse_heights(time, wave, [], 1e-9, UI)
    garbled = wave.copy()
    garbled[100] = np.nan
    with pytest.raises(TimingError):
        pulse_heights(time, garbled, [1e-9], 1e-9, UI)
    with pytest.raises(TimingError):
        pulse_heights(time, wave, [1e-9], -1e-9, UI)


def test_steady_delay_ignores_a_lost_first_pulse():
    inputs = np.array([1e-9, 2.25e-9, 3.5e-9])
    assert steady_delay(inputs, inputs + 2.05e-9) == pytest.approx(2.05e-9)
    assert steady_delay(inputs, inputs[1:] + 2.05e-9) == pytest.approx(2.05e-9)
    with pytest.raises(TimingError):
        steady_delay(inputs, inputs - 0.1e-9)
    with pytest.raises(TimingError):
        steady_delay(inputs, [])


def test_offsets_signed_and_wrapped():
    centre = 10e-9
    late = centre + np.arange(4) * UI + 0.05 * UI
    early = centre + np.arange(4) * UI - 0.08 * UI
    assert np.allclose(offsets_from_centres(late, centre, UI) / UI, 0.05)
    assert np.allclose(offsets_from_centres(early, centre, UI) / UI, -0.08)
    # a crossing 0.6 UI after one centre is 0.4 UI before the next
    assert offsets_from_centres([centre + 0.6 * UI], centre, UI)[0] / UI == pytest.approx(-0.4)
    # centres lie a whole UI apart, so half a UI of offset is the largest
    assert offsets_from_centres([centre + 3.3 * UI], centre, UI)[0] / UI == pytest.approx(0.3)


def test_offsets_reject_missing_input():
    with pytest.raises(TimingError):
        offsets_from_centres([], 1e-9, UI)
    with pytest.raises(TimingError):
        offsets_from_centres([np.nan], 1e-9, UI)
    with pytest.raises(TimingError):
        offsets_from_centres([1e-9], 1e-9, 0)


def test_sampling_sides_known_answer():
    # crossings at every boundary but one, instants 0.3 UI into each bit: setup 0.3 UI, hold 0.7 UI
    boundaries = 5e-9 + np.arange(20) * UI
    crossings = np.delete(boundaries, 7)
    instants = boundaries[:-1] + 0.3 * UI
    setup, hold = sampling_sides(crossings, instants, UI)
    assert setup == pytest.approx(0.3 * UI)
    assert hold == pytest.approx(0.7 * UI)


@pytest.mark.parametrize("first, second", [(0.05, 0.1), (0.1, 0.05)])
def test_sampling_sides_take_the_worst_in_either_order(first, second):
    boundaries = 5e-9 + np.arange(20) * UI
    crossings = boundaries.copy()
    crossings[4] += first * UI     # a late crossing cuts the setup of the bit it starts
    crossings[12] += second * UI
    instants = boundaries[:-1] + 0.5 * UI
    setup, hold = sampling_sides(crossings, instants, UI)
    assert setup == pytest.approx(0.4 * UI)
    assert hold == pytest.approx(0.5 * UI)
    early = boundaries.copy()
    early[5] -= first * UI         # an early crossing cuts the hold of the bit it ends
    early[15] -= second * UI
    setup, hold = sampling_sides(early, instants, UI)
    assert setup == pytest.approx(0.5 * UI)
    assert hold == pytest.approx(0.4 * UI)


def test_sampling_sides_reject_missing_input():
    boundaries = 5e-9 + np.arange(20) * UI
    with pytest.raises(TimingError):
        sampling_sides([], boundaries, UI)
    with pytest.raises(TimingError):
        sampling_sides(boundaries, [np.nan], UI)
    with pytest.raises(TimingError):
        sampling_sides(boundaries[:1], boundaries[5:6] + 0.5 * UI, UI)


# FIFO WRITE EDGES

def held_words(time, changes, level=1.2, edge=40e-12):
    """An output that steps to each (moment, value) with a linear edge centred on the moment."""
    wave = np.zeros_like(time)
    for moment, value in changes:
        ramp = np.clip((time - moment) / edge + 0.5, 0, 1)
        wave = wave + (value * level - wave) * ramp
    return wave


def test_fifo_sides_known_answer():
    time = np.arange(0, 20e-9, STEP)
    edges = 2e-9 + 8 * UI * np.arange(1, 3)
    # one output changes 1.5 ns ahead of each edge, another 2 ns after each
    first = held_words(time, [(edges[0] - 1.5e-9, 1), (edges[1] - 1.5e-9, 0)])
    second = held_words(time, [(edges[0] + 2e-9, 1), (edges[1] + 2e-9, 0)])
    setup, hold, open_sides = fifo_sides(time, [first, second], edges, 0.6)
    assert setup == pytest.approx(1.5e-9, abs=2e-12)
    assert hold == pytest.approx(2e-9, abs=2e-12)
    assert open_sides == 0


@pytest.mark.parametrize("early, late", [(1.2e-9, 0.8e-9), (0.8e-9, 1.2e-9)])
def test_fifo_sides_take_the_worst_edge_in_either_order(early, late):
    time = np.arange(0, 20e-9, STEP)
    edges = 2e-9 + 8 * UI * np.arange(1, 3)
    setup_wave = held_words(time, [(edges[0] - early, 1), (edges[1] - late, 0)])
    hold_wave = held_words(time, [(edges[0] + late, 1), (edges[1] + early, 0)])
    setup, hold, _ = fifo_sides(time, [setup_wave, hold_wave], edges, 0.6)
    assert setup == pytest.approx(min(early, late), abs=2e-12)
    assert hold == pytest.approx(min(early, late), abs=2e-12)
    # the worst output sets the figure whichever comes first in the list
    assert fifo_sides(time, [hold_wave, setup_wave], edges, 0.6)[:2] == (setup, hold)


def test_fifo_sides_run_to_the_ends_without_a_crossing():
    time = np.arange(0, 10e-9, STEP)
    wave = held_words(time, [(3e-9, 1)])
    setup, hold, open_sides = fifo_sides(time, [wave], [5e-9], 0.6)
    assert setup == pytest.approx(2e-9, abs=2e-12)
    assert hold == pytest.approx(time[-1] - 5e-9)
    assert open_sides == 1


def test_fifo_sides_crossing_on_the_edge_gives_no_setup():
    time = np.arange(0, 10e-9, STEP)
    wave = held_words(time, [(3e-9, 1), (5e-9, 0)])
    assert fifo_sides(time, [wave], [5e-9], 0.6)[0] == pytest.approx(0, abs=2e-12)


def test_fifo_sides_reject_missing_or_garbled_input():
    time = np.arange(0, 10e-9, STEP)
    wave = held_words(time, [(3e-9, 1)])
    with pytest.raises(TimingError):
        fifo_sides(time, [], [5e-9], 0.6)
    with pytest.raises(TimingError):
        fifo_sides(time, [wave], [], 0.6)
    with pytest.raises(TimingError):
        fifo_sides(time, [wave], [12e-9], 0.6)
    garbled = wave.copy()
    garbled[2000] = np.nan
    with pytest.raises(TimingError):
        fifo_sides(time, [wave, garbled], [5e-9], 0.6)
    with pytest.raises(TimingError):
        fifo_sides(time, [wave[:-1]], [5e-9], 0.6)
