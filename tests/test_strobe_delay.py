import numpy as np
import pytest

from kawddr.strobe_delay import (MeasurementError, centre_margin, coarse_sweep, crossings, delay_at, figures,
                                  first_excursions, first_pulses, nearest_code, paired_delays, trained_pick,
                                  widest_run)

STEP = 1e-12


def square(time, first, period, delay=0.0, fall_delay=None, high=1.0, low=0.0, edge=40e-12):
    """Trapezoid clock with its rising crossing at first + n * period + delay (and the fall half a period on)."""
    fall_delay = delay if fall_delay is None else fall_delay
    wave = np.full_like(time, low)
    for n in range(int(time[-1] / period) + 1):
        rise_mid = first + n * period + delay
        fall_mid = first + n * period + period / 2 + fall_delay
        up = np.clip((time - rise_mid) / edge + 0.5, 0, 1)
        down = np.clip((time - fall_mid) / edge + 0.5, 0, 1)
        wave = np.maximum(wave, low + (high - low) * (up - down) * (time < fall_mid + edge))
    return wave


def test_crossings_known_times():
    time = np.arange(0, 5e-9, STEP)
    wave = square(time, 200e-12, 1.25e-9)
    up = crossings(time, wave, 0.5, True)
    down = crossings(time, wave, 0.5, False)
    assert np.allclose(up[:3], [200e-12, 1450e-12, 2700e-12], atol=0.05e-12)
    assert np.allclose(down[:3], [825e-12, 2075e-12, 3325e-12], atol=0.05e-12)


def test_rise_and_fall_delays_come_back_unswapped():
    time = np.arange(0, 8e-9, STEP)
    strobe = square(time, 200e-12, 1.25e-9)
    late_rise = square(time, 200e-12, 1.25e-9, delay=900e-12)
    # clk_fall rises after a falling strobe edge: its rising crossing is half a period after the strobe's
    late_fall = square(time, 200e-12 + 625e-12, 1.25e-9, delay=950e-12, fall_delay=950e-12)
    edges, rise = paired_delays(crossings(time, strobe, 0.5, True), crossings(time, late_rise, 0.5, True), 2.5e-9)
    falls, fall = paired_delays(crossings(time, strobe, 0.5, False), crossings(time, late_fall, 0.5, True), 2.5e-9)
    assert np.allclose(rise, 900e-12, atol=0.05e-12)
    assert np.allclose(fall, 950e-12, atol=0.05e-12)
    assert delay_at([1e-9], edges, rise)[0] == pytest.approx(900e-12, abs=0.05e-12)


def test_extra_output_edge_fails():
    inputs = np.array([1e-9, 2e-9, 3e-9])
    with pytest.raises(MeasurementError):
        paired_delays(inputs, np.array([0.5e-9, 1.8e-9, 2.8e-9]), 2.5e-9)
    with pytest.raises(MeasurementError):
        paired_delays(inputs, np.array([1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9]), 2.5e-9)


def test_lost_output_edge_fails():
    # the third output edge is lost, so later edges pair one period late, still inside the allowed range
    inputs = np.arange(6) * 1.25e-9
    outputs = inputs + 0.9e-9
    with pytest.raises(MeasurementError):
        paired_delays(inputs, np.delete(outputs, 2), 3.75e-9)
    edges, delays = paired_delays(inputs, outputs, 3.75e-9)
    assert np.allclose(delays, 0.9e-9)


def test_insertion_is_the_later_edge_in_both_orders():
    early = np.array([300, 310, 320]) * 1e-12
    late = np.array([302, 311, 322]) * 1e-12
    assert figures(early, late)["insertion_ps"] == pytest.approx(302)
    assert figures(late, early)["insertion_ps"] == pytest.approx(302)


def test_missing_or_garbled_input_fails():
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0], [0.0], 0.5, True)
    with pytest.raises(MeasurementError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, True)
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5, True)
    with pytest.raises(MeasurementError):
        paired_delays([], [1e-9], 2.5e-9)
    with pytest.raises(MeasurementError):
        figures([1e-9, 2e-9], [1e-9])
    with pytest.raises(MeasurementError):
        figures([1e-9, np.inf], [1e-9, 2e-9])


def test_figures_known_answer():
    rise = np.array([300, 305, 312, 320]) * 1e-12
    fall = np.array([302, 308, 311, 318]) * 1e-12
    got = figures(rise, fall)
    assert got["range_ps"] == pytest.approx(16)
    assert got["max_step_ps"] == pytest.approx(8)
    assert got["min_step_ps"] == pytest.approx(3)
    assert got["rise_fall_max_diff_ps"] == pytest.approx(3)
    assert got["insertion_ps"] == pytest.approx(302)


def test_figures_pick_the_worse_edge_in_both_orders():
    slow = np.array([300, 310, 330, 340]) * 1e-12
    fast = np.array([300, 312, 314, 345]) * 1e-12
    for rise, fall in [(slow, fast), (fast, slow)]:
        got = figures(rise, fall)
        assert got["range_ps"] == pytest.approx(40)
        assert got["max_step_ps"] == pytest.approx(31)
        assert got["min_step_ps"] == pytest.approx(2)


def test_non_monotonic_step_is_negative():
    rise = np.array([300, 310, 305]) * 1e-12
    assert figures(rise, rise)["min_step_ps"] == pytest.approx(-5)


def test_nearest_code():
    rise = 300e-12 + np.arange(128) * 5e-12
    assert nearest_code(rise, rise + 2e-12, 312.5e-12) in (62, 63)
    assert nearest_code(rise, rise, 100e-12) == 20


UI = 625e-12


def linear(low, high, skew=0.0):
    """Rise and fall delays of 128 codes rising evenly from low to high, fall later by skew."""
    rise = np.linspace(low, high, 128)
    return rise, rise + skew


def test_widest_run_known_runs():
    passes = np.zeros(128, dtype=bool)
    passes[10:20] = True
    passes[40:45] = True
    assert widest_run(passes) == (10, 19)
    passes[100:] = True
    assert widest_run(passes) == (100, 127)
    assert widest_run(np.zeros(128, dtype=bool)) is None
    assert widest_run(np.ones(128, dtype=bool)) == (0, 127)


def test_widest_run_keeps_the_earlier_of_equal_runs():
    passes = np.zeros(128, dtype=bool)
    passes[20:30] = True
    passes[60:70] = True
    assert widest_run(passes) == (20, 29)
    passes[59] = True
    assert widest_run(passes) == (59, 69)


@pytest.mark.parametrize("passes", [np.ones(128), np.ones((2, 64), dtype=bool), np.ones(1, dtype=bool), []])
def test_widest_run_garbled_input_fails(passes):
    with pytest.raises(MeasurementError):
        widest_run(passes)


def test_trained_pick_known_answer():
    runs = {(0, 0): None, (0, 1): (0, 30), (0, 2): (39, 73), (1, 0): None, (1, 1): None, (1, 2): (0, 12)}
    assert trained_pick(runs, 127) == (0, 2, 56, True)


def test_trained_pick_earlier_closed_alignment_wins_over_a_later_centred_one():
    runs = {(0, 0): None, (0, 1): (2, 30), (0, 2): (50, 80), (1, 0): None, (1, 1): None, (1, 2): None}
    assert trained_pick(runs, 127) == (0, 1, 16, True)
    runs = {(0, 0): None, (0, 1): None, (0, 2): (50, 80), (1, 0): None, (1, 1): (2, 30), (1, 2): None}
    assert trained_pick(runs, 127) == (1, 1, 16, True)


def test_trained_pick_centre_nearest_the_middle_in_both_orders():
    near, far = (40, 80), (5, 45)
    assert trained_pick({(0, 0): near, (1, 0): far}, 127) == (0, 0, 60, True)
    assert trained_pick({(0, 0): far, (1, 0): near}, 127) == (1, 0, 60, True)
    assert trained_pick({(0, 0): (60, 64), (1, 0): (64, 68)}, 127) == (0, 0, 62, True)


def test_trained_pick_closed_run_beats_a_wider_clipped_one():
    assert trained_pick({(0, 0): (0, 100), (0, 1): (90, 110)}, 127) == (0, 1, 100, True)


def test_trained_pick_widest_clipped_run_in_both_orders():
    wide, narrow = (0, 60), (100, 127)
    assert trained_pick({(0, 0): wide, (1, 0): narrow}, 127) == (0, 0, 30, False)
    assert trained_pick({(0, 0): narrow, (1, 0): wide}, 127) == (1, 0, 30, False)
    assert trained_pick({(0, 0): (0, 20), (1, 0): (107, 127)}, 127) == (0, 0, 10, False)


@pytest.mark.parametrize("runs", [
    {},
    {(0, 0): None, (0, 1): None},
    {(0, 0): (10, 20), (0, 2): (30, 40)},
    {(0, 1): (10, 20)},
    {(0, 0): (20, 10)},
    {(0, 0): (10, 128)},
    {(0, 0): (10.0, 20)},
    {(0, 0): (10,)},
    {(0, 0): (-1, 20)},
])
def test_trained_pick_missing_or_garbled_runs_fail(runs):
    with pytest.raises(MeasurementError):
        trained_pick(runs, 127)


def test_centre_margin_the_logic_alignments_decide():
    # slow corner of the extracted line: alignment 2's eye is clipped at code 0, alignment 3's is closed
    sweeps = {0: linear(1650e-12, 3024e-12, 5e-12), 1: linear(2345e-12, 3719e-12, 5e-12)}
    margin, pick, runs = centre_margin(sweeps, UI, 134.6e-12, 2)
    assert pick[:2] == (0, 2) and not pick[3]
    assert margin == pytest.approx(1697.1e-12 - 1655e-12)
    assert runs[0, 2][0] == 0 and runs[1, 2] is None and sorted(runs) == [(c, a) for c in (0, 1) for a in (0, 1, 2)]
    margin, pick, _ = centre_margin(sweeps, UI, 134.6e-12, 3)
    assert pick[:2] == (0, 3) and pick[3]
    assert margin == pytest.approx(2322.1e-12 - 1655e-12)


def test_centre_margin_takes_the_earlier_closed_alignment_not_the_larger_margin():
    sweeps = {0: linear(550e-12, 2100e-12)}
    margin, pick, _ = centre_margin(sweeps, UI, 0.0, 2)
    assert pick[:2] == (0, 1) and pick[3]
    assert margin == pytest.approx(387.5e-12)


def test_centre_margin_coarse_settings_in_both_orders():
    clipped, closed = linear(500e-12, 1150e-12), linear(550e-12, 1350e-12)
    for sweeps, setting in (({0: clipped, 1: closed}, 1), ({0: closed, 1: clipped}, 0)):
        margin, pick, _ = centre_margin(sweeps, UI, 0.0, 1)
        assert pick[:2] == (setting, 1) and pick[3]
        assert margin == pytest.approx(387.5e-12)


def test_centre_margin_clipped_eye_outside_the_sweep_is_negative():
    margin, pick, _ = centre_margin({0: linear(1000e-12, 1500e-12)}, UI, 0.0, 2)
    assert pick == (0, 1, 31, False)
    assert margin == pytest.approx(-62.5e-12)


@pytest.mark.parametrize("sweeps", [
    {},
    {0: linear(900e-12, 800e-12)},
    {0: (np.full(128, np.nan), np.full(128, 1e-9))},
    {0: linear(0.0, 1e-9)},
    {0: (np.linspace(1e-9, 2e-9, 128), np.linspace(1e-9, 2e-9, 127))},
    {0: linear(1e-9, 2e-9), 1: (np.linspace(1e-9, 2e-9, 64), np.linspace(1e-9, 2e-9, 64))},
    {0: linear(1e-9, 2e-9), 2: linear(1e-9, 2e-9)},
])
def test_centre_margin_bad_sweeps_fail(sweeps):
    with pytest.raises(MeasurementError):
        centre_margin(sweeps, UI, 100e-12, 3)


def test_centre_margin_needs_a_whole_largest_alignment():
    for largest in (2.0, -1, True, None):
        with pytest.raises(MeasurementError):
            centre_margin({0: linear(1e-9, 2e-9)}, UI, 100e-12, largest)


def test_centre_margin_fails_where_no_code_passes():
    with pytest.raises(MeasurementError):
        centre_margin({0: linear(3e-9, 3.5e-9)}, UI, 100e-12, 2)


def test_coarse_sweep_keeps_both_measured_ends():
    rise, fall = linear(1e-9, 2e-9, 4e-12)
    shifted_rise, shifted_fall = coarse_sweep(rise, fall, (1.6e-9, 1.61e-9), (2.62e-9, 2.6e-9))
    assert shifted_rise[[0, -1]] == pytest.approx([1.6e-9, 2.62e-9], abs=1e-18)
    assert shifted_fall[[0, -1]] == pytest.approx([1.61e-9, 2.6e-9], abs=1e-18)
    assert shifted_rise[63] - rise[63] == pytest.approx(0.6e-9 + 0.02e-9 * 63 / 127, abs=1e-18)
    assert shifted_fall[63] - fall[63] == pytest.approx(0.606e-9 - 0.01e-9 * 63 / 127, abs=1e-18)


@pytest.mark.parametrize("ends", [((1e-9,), (2e-9, 2e-9)), ((np.nan, 1e-9), (2e-9, 2e-9))])
def test_coarse_sweep_garbled_ends_fail(ends):
    rise, fall = linear(1e-9, 2e-9)
    with pytest.raises(MeasurementError):
        coarse_sweep(rise, fall, *ends)


def burst_edges(delay=1.2e-9, width=570e-12, lose=None):
    """Pad and output edges of two bursts of two pulses 1.25 ns apart, the output delayed."""
    pads, rises, falls = [], [], []
    for start in (1e-9, 10e-9):
        for pulse in range(2):
            edge = start + 1.25e-9 + pulse * 1.25e-9
            pads.append(edge)
            if (start, pulse) != lose:
                rises.append(edge + delay)
                falls.append(edge + delay + width - (30e-12 if pulse == 0 else 0))
    return pads, rises, falls, [(1e-9, 9e-9), (10e-9, 18e-9)]


def test_first_pulses_known_widths():
    pads, rises, falls, bursts = burst_edges()
    assert first_pulses(pads, rises, falls, bursts, 8e-9) == pytest.approx([540e-12, 540e-12], abs=1e-15)


def test_first_pulses_later_burst_order():
    pads, rises, falls, bursts = burst_edges(delay=2.6e-9)
    widths = first_pulses(pads, rises, falls, list(reversed(bursts)), 8e-9)
    assert widths == pytest.approx([540e-12, 540e-12], abs=1e-15)


@pytest.mark.parametrize("lose", [(1e-9, 0), (10e-9, 0), (10e-9, 1)])
def test_first_pulses_lost_pulse_fails(lose):
    pads, rises, falls, bursts = burst_edges(lose=lose)
    with pytest.raises(MeasurementError):
        first_pulses(pads, rises, falls, bursts, 8e-9)


def test_first_pulses_missing_pad_pulse_fails():
    pads, rises, falls, bursts = burst_edges()
    with pytest.raises(MeasurementError):
        first_pulses(pads[1:], rises, falls, bursts, 8e-9)


def pulse(time, start, width, height, rest=0.0, edge=40e-12):
    """Trapezoid of the given width at half height, moving from rest by height (negative for a low pulse)."""
    up = np.clip((time - start) / edge + 0.5, 0, 1)
    down = np.clip((time - start - width) / edge + 0.5, 0, 1)
    return rest + height * (up - down)


def test_first_excursions_known_heights_both_polarities():
    time = np.arange(0, 6e-9, STEP)
    rising = pulse(time, 1.0e-9, 500e-12, 1.2) + pulse(time, 2.25e-9, 500e-12, 1.2)
    falling = pulse(time, 1.3e-9, 400e-12, -0.45, rest=1.2) + pulse(time, 2.55e-9, 500e-12, -1.2)
    heights = first_excursions(time, [rising, falling], 0.5e-9, 0.9e-9, 0.12)
    assert heights == pytest.approx([1.2, 0.45], abs=1e-9)


def test_first_excursions_take_the_first_pulse_not_the_larger_second():
    time = np.arange(0, 6e-9, STEP)
    wave = pulse(time, 1.0e-9, 300e-12, 0.3) + pulse(time, 2.25e-9, 500e-12, 1.2)
    assert first_excursions(time, [wave], 0.5e-9, 0.9e-9, 0.12)[0] == pytest.approx(0.3, abs=1e-9)


def test_first_excursions_lost_or_garbled_pulse_fails():
    time = np.arange(0, 6e-9, STEP)
    flat = np.full_like(time, 1.2)
    runt = pulse(time, 1.0e-9, 300e-12, -0.1, rest=1.2)
    for waves in ([flat], [runt]):
        with pytest.raises(MeasurementError):
            first_excursions(time, waves, 0.5e-9, 0.9e-9, 0.12)
    garbled = pulse(time, 1.0e-9, 500e-12, 1.2)
    garbled[3000] = np.nan
    with pytest.raises(MeasurementError):
        first_excursions(time, [garbled], 0.5e-9, 0.9e-9, 0.12)
    with pytest.raises(MeasurementError):
        first_excursions(time[::-1], [garbled[::-1]], 0.5e-9, 0.9e-9, 0.12)
    with pytest.raises(MeasurementError):
        first_excursions(time, [pulse(time, 5.5e-9, 300e-12, 1.2)], 0.5e-9, 0.9e-9, 0.12)
