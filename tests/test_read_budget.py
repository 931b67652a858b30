import math

import numpy as np
import pytest

from kawddr import read_budget as budget

UI = 625e-12


def test_q_factor_at_1e12():
    assert budget.q_factor(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert 0.5 * math.erfc(budget.q_factor(1e-12) / math.sqrt(2)) == pytest.approx(1e-12, rel=1e-6)


def test_random_jitter_is_14_07_sigma_at_1e12():
    assert budget.random_pkpk(10e-12, 1e-12) == pytest.approx(140.7e-12, abs=0.1e-12)
    assert budget.random_pkpk(20e-12, 1e-12) == pytest.approx(2 * budget.random_pkpk(10e-12, 1e-12))
    with pytest.raises(budget.BudgetError):
        budget.random_pkpk(10e-12, 0.7)


def test_eye_by_hand():
    # 625 ps less 110 + 30 + 15 ps and 140.69 ps of random jitter leaves 329.31 ps, 0.5269 UI
    eye, closure = budget.read_eye({"isi": 110e-12, "psij": 30e-12, "dcd": 15e-12}, 10e-12, UI, 1e-12)
    assert closure == pytest.approx(295.69e-12, abs=0.02e-12)
    assert eye == pytest.approx(0.5269, abs=1e-4)


def test_eye_refuses_a_negative_term():
    with pytest.raises(budget.BudgetError):
        budget.read_eye({"isi": -1e-12}, 10e-12, UI, 1e-12)


def test_dcd_and_spread_either_order():
    assert budget.duty_cycle_distortion(510e-12, 498e-12) == pytest.approx(12e-12)
    assert budget.duty_cycle_distortion(498e-12, 510e-12) == pytest.approx(12e-12)
    assert budget.spread([3.0, -1.0, 2.0]) == pytest.approx(4.0)
    assert budget.spread([-1.0, 3.0, 2.0]) == pytest.approx(4.0)


def test_supply_jitter_takes_the_larger_form_either_order():
    # 1.2 ps/mV times 25 mV is 30 ps, whichever form is larger
    assert budget.supply_jitter([0.9 + 0.1j, -1.2j], 25) == pytest.approx(30e-12)
    assert budget.supply_jitter([-1.2j, 0.9 + 0.1j], 25) == pytest.approx(30e-12)


def test_voltage_to_time():
    assert budget.voltage_to_time(20e-3, 4e9) == pytest.approx(5e-12)
    with pytest.raises(budget.BudgetError):
        budget.voltage_to_time(20e-3, 0)


def test_ideal_channel_has_no_isi():
    # a pulse of one UI with linear 50 ps edges: every crossing of half height lies on a boundary
    step = 5e-12
    time = np.arange(0, 2e-9, step)
    pulse = np.interp(time, [0, 50e-12, 625e-12, 675e-12], [0, 1, 1, 0], right=0)
    bits = [0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1]
    wave_time, wave = budget.pattern_wave(pulse, step, bits, UI)
    isi, crossings = budget.crossing_spread(wave_time, wave, 0.5, UI, 0, len(bits) * UI)
    assert isi == pytest.approx(0, abs=1e-15)
    assert budget.edge_slew(wave_time, wave, 0.5, crossings) == pytest.approx(1 / 50e-12, rel=1e-6)


def test_tail_gives_isi():
    # a tail of 0.1 after the pulse delays a rising crossing after a one by 0.1 of the edge
    step = 5e-12
    time = np.arange(0, 2e-9, step)
    pulse = np.interp(time, [0, 100e-12, 625e-12, 725e-12, 1250e-12, 1350e-12], [0, 1, 1, 0.1, 0.1, 0], right=0)
    bits = [0, 1, 0, 1, 1, 0, 1, 0, 0, 1]
    wave_time, wave = budget.pattern_wave(pulse, step, bits, UI)
    isi, _ = budget.crossing_spread(wave_time, wave, 0.55, UI, 0, len(bits) * UI)
    assert isi > 5e-12


def test_pattern_wave_needs_whole_steps_per_ui():
    with pytest.raises(budget.BudgetError):
        budget.pattern_wave([0, 1, 0], 7e-12, [1, 0], UI)


def test_threshold_share_by_hand():
    # Vref at 0.7 of VDDQ; the pad follows 42 / (42 + 60) = 0.4118 of it, so 0.2882 moves against it
    assert budget.threshold_share(0.7, 42.0, 60.0) == pytest.approx(0.28824, abs=1e-5)
    # a DAC fraction below the pad's share moves the threshold the other way
    assert budget.threshold_share(0.3, 42.0, 60.0) == pytest.approx(0.11176, abs=1e-5)
    with pytest.raises(budget.BudgetError):
        budget.threshold_share(0.7, 0.0, 60.0)
