import numpy as np
import pytest

from benches import flush
from kawddr.spice import SimulationError
from kawddr.waveform import WaveformError
from test_lane_timing import pulses

UI = flush.UI
STEP = 1e-12
VDD = 1.2


def square(time, period, start):
    return VDD * (((time - start) % period) < period / 2)


def level(time, changes):
    wave = np.zeros_like(time)
    for moment, value in changes:
        wave[time >= moment] = value
    return wave


# PULSES AFTER THE POSTAMBLE

def test_pulses_after_the_instant_with_their_heights():
    time = np.arange(0, 10e-9, STEP)
    starts = [1e-9, 3e-9, 3e-9 + 2 * UI, 3e-9 + 4 * UI]
    wave = pulses(time, starts, [1.2, 1.1, 0.8, 1.2])
    moments, heights = flush.pulses(time, wave, 2e-9, VDD)
    assert moments.size == 3
    assert np.allclose(moments, starts[1:], atol=20e-12)
    assert np.allclose(heights, [1.1, 0.8, 1.2], atol=1e-3)


def test_runt_counts_as_lost_not_as_a_pulse():
    time = np.arange(0, 10e-9, STEP)
    for order in ([1.2, 0.4], [0.4, 1.2]):
        wave = pulses(time, [3e-9, 3e-9 + 2 * UI], order)
        moments, _ = flush.pulses(time, wave, 2e-9, VDD)
        assert moments.size == 1
        assert flush.runts(time, wave, 2e-9, VDD) == 1


def test_garbled_wave_fails():
    time = np.arange(0, 10e-9, STEP)
    wave = pulses(time, [3e-9], [1.2])
    wave[5000] = np.nan
    with pytest.raises(WaveformError):
        flush.pulses(time, wave, 2e-9, VDD)


# PULSES THAT FLUSH_EN GIVES

@pytest.mark.parametrize("edge", [0.0, UI])
def test_expected_pulses_follow_the_latched_flush_en(edge):
    time = np.arange(0, 30e-9, STEP)
    start = 1e-9
    close = start + 8 * UI + edge + 100e-12
    for flush_ui in (2, 14):
        waves = {"v(ck800)": square(time, 2 * UI, start),
                 "v(flush_en)": level(time, [(close, VDD), (close + flush_ui * UI, 0.0)])}
        assert flush.expected_pulses(time, waves, VDD) == flush_ui // 2


def test_expected_pulses_need_both_waves():
    time = np.arange(0, 10e-9, STEP)
    with pytest.raises(KeyError):
        flush.expected_pulses(time, {"v(ck800)": square(time, 2 * UI, 1e-9)}, VDD)


# READ GATE TIMING

def test_gate_timing_reads_the_localparams():
    text = ("  localparam int LEAD   = 2;\n  localparam int FLUSH  = 14;  // UI of flush\n"
            "  localparam int DRAIN  = 12;\n")
    assert flush.gate_timing(text) == {"LEAD": 2, "FLUSH": 14, "DRAIN": 12}


def test_gate_timing_without_flush_fails():
    with pytest.raises(SimulationError):
        flush.gate_timing("  localparam int LEAD   = 2;\n  localparam int DRAIN  = 12;\n")


# BURST PATTERN

@pytest.mark.parametrize("edges", [20, 18])
def test_pattern_marks_the_last_word_and_idles_high(edges):
    bits = flush.pattern(edges, 16)
    assert len(bits) == edges + 16
    assert bits[edges:] == [1] * 16
    last = 8 * ((edges - 1) // 8)
    assert sum(bits[last + k] != bits[last + k - 8] for k in range(8)) >= 7
    assert 0 < sum(bits[last:last + 8]) < 8


def test_strobe_ends_low_at_the_postamble():
    true, complement = flush.strobe_bits(4)
    assert true[-1] == 0 and complement[-1] == 1
    assert true[flush.IDLE_UI + flush.PREAMBLE_UI:][:4] == [1, 0, 1, 0]
