from pathlib import Path

import numpy as np
import pytest

from kawddr import tie

CASES = Path(__file__).parent / "cases"

PERIOD = 1.25e-9
DELAY = 480e-12
EDGE = 40e-12
RIPPLE = 0.05 * np.exp(0.7j)  # volts, as Re{V exp(j w t)}
SENSITIVITY = {"rise": complex(-0.62, 0.21), "fall": complex(-0.34, -0.12)}  # ps/mV


def modulated_clock(frequency, cycles, rise=SENSITIVITY["rise"], fall=SENSITIVITY["fall"], seed=1):
    """Input clock, delayed output whose edges move by Re{S V exp(j w t_launch)}, and the rippled supply."""
    omega = 2 * np.pi * frequency
    launch_rise = 2e-9 + np.arange(cycles) * PERIOD
    launch_fall = launch_rise + PERIOD / 2

    def moved(launch, sensitivity):
        shift_ps = np.real(sensitivity * RIPPLE * 1e3 * np.exp(1j * omega * launch))
        return launch + DELAY + shift_ps * 1e-12

    out_rise, out_fall = moved(launch_rise, rise), moved(launch_fall, fall)
    generator = np.random.default_rng(seed)
    time = np.sort(np.concatenate([np.linspace(0, launch_rise[-1] + 2 * PERIOD, 100 * cycles),
                                   generator.uniform(0, launch_rise[-1] + 2 * PERIOD, 100 * cycles)]))
    time = np.unique(time)

    def square(rising, falling, low, high):
        corners_t = np.sort(np.concatenate([rising - EDGE / 2, rising + EDGE / 2,
                                            falling - EDGE / 2, falling + EDGE / 2]))
        levels = np.tile([low, high, high, low], rising.size)
        return np.interp(time, corners_t, levels)

    source = square(launch_rise, launch_fall, -0.3, 0.3)
    output = square(out_rise, out_fall, 0.0, 1.2)
    supply = 1.2 + np.real(RIPPLE * np.exp(1j * omega * time))
    return time, source, output, supply


@pytest.mark.parametrize("frequency, cycles", [(10e6, 90), (100e6, 30), (300e6, 30)])
def test_known_modulation_recovered_edge_by_edge(frequency, cycles):
    time, source, output, supply = modulated_clock(frequency, cycles)
    found = tie.sensitivities(time, output, source, supply, frequency, period=PERIOD)
    for edge in ("rise", "fall"):
        assert abs(found[edge] - SENSITIVITY[edge]) < 0.02 * abs(SENSITIVITY[edge])


def test_swapped_edges_and_flipped_sign_are_told_apart():
    time, source, output, supply = modulated_clock(100e6, 30)
    found = tie.sensitivities(time, output, source, supply, 100e6, period=PERIOD)
    assert abs(found["rise"] - SENSITIVITY["fall"]) > 0.3 * abs(SENSITIVITY["rise"])
    assert abs(found["fall"] - SENSITIVITY["rise"]) > 0.3 * abs(SENSITIVITY["fall"])
    assert found["rise"].real < 0 and found["fall"].real < 0

    early = {edge: -value for edge, value in SENSITIVITY.items()}
    time, source, output, supply = modulated_clock(100e6, 30, early["rise"], early["fall"])
    flipped = tie.sensitivities(time, output, source, supply, 100e6, period=PERIOD)
    for edge in ("rise", "fall"):
        assert abs(flipped[edge] - early[edge]) < 0.02 * abs(early[edge])


def test_factor_of_two_in_modulation_shows():
    doubled = {edge: 2 * value for edge, value in SENSITIVITY.items()}
    time, source, output, supply = modulated_clock(300e6, 30, doubled["rise"], doubled["fall"])
    found = tie.sensitivities(time, output, source, supply, 300e6, period=PERIOD)
    for edge in ("rise", "fall"):
        assert abs(found[edge] / SENSITIVITY[edge] - 2) < 0.02


def test_ripple_is_referred_to_the_launching_edge():
    time, source, output, supply = modulated_clock(300e6, 30)
    rise, _ = tie.crossings(time, output, 0.6)
    launch, _ = tie.crossings(time, source, 0.0)
    right = tie.edge_sensitivity(rise, launch, 300e6, time, supply, PERIOD)
    wrong = tie.edge_sensitivity(rise, rise, 300e6, time, supply, PERIOD)
    rotation = np.exp(-2j * np.pi * 300e6 * DELAY)
    assert abs(right - SENSITIVITY["rise"]) < 0.02 * abs(SENSITIVITY["rise"])
    assert abs(wrong - SENSITIVITY["rise"] * rotation) < 0.02 * abs(SENSITIVITY["rise"])


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    volts = np.array([0.0, 0.4, 1.2, 1.2, 0.2, 0.0])
    rising, falling = tie.crossings(time, volts, 0.6)
    assert rising == pytest.approx([1.25])
    assert falling == pytest.approx([3.6])


def test_tie_is_positive_when_late():
    edges = np.arange(10) * 1e-9
    edges[4] += 3e-12
    errors, _ = tie.tie(edges, period=1e-9)
    assert errors[4] > 2.5e-12
    assert np.argmax(errors) == 4


def test_waveform_read_back_from_file():
    time, source, output, supply = modulated_clock(100e6, 30)
    path = CASES / "tie_known_modulation.txt"
    try:
        np.savetxt(path, np.column_stack([time, output, time, source, time, supply]))
        read_time, (read_output, read_source, read_supply) = tie.read_waveform(path, 3)
    finally:
        path.unlink(missing_ok=True)
    found = tie.sensitivities(read_time, read_output, read_source, read_supply, 100e6, period=PERIOD)
    assert abs(found["rise"] - SENSITIVITY["rise"]) < 0.02 * abs(SENSITIVITY["rise"])


@pytest.mark.parametrize("name", ["tie_missing.txt", "tie_not_numeric.txt", "tie_three_columns.txt",
                                  "tie_time_backwards.txt"])
def test_missing_or_garbled_waveform_fails(name):
    with pytest.raises(tie.TieError):
        tie.read_waveform(CASES / name)


def test_too_few_edges_fail():
    time, source, output, supply = modulated_clock(100e6, 5)
    with pytest.raises(tie.TieError):
        tie.sensitivities(time, output, source, supply, 100e6, period=PERIOD)


def test_not_a_number_fails():
    time, source, output, supply = modulated_clock(100e6, 30)
    supply[len(supply) // 2] = np.nan
    with pytest.raises(tie.TieError):
        tie.sensitivities(time, output, source, supply, 100e6, period=PERIOD)
    with pytest.raises(tie.TieError):
        tie.tie(np.array([0, 1, 2, np.nan, 4, 5, 6, 7, 8]) * 1e-9, period=1e-9)


def test_flat_supply_fails():
    time, source, output, supply = modulated_clock(100e6, 30)
    with pytest.raises(tie.TieError):
        tie.sensitivities(time, output, source, np.full_like(supply, 1.2), 100e6, period=PERIOD)
