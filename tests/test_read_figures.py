import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kawddr.prbs import prbs7
from kawddr.spice import SimulationError

PATH = Path(__file__).resolve().parent.parent / "benches" / "lane.py"
SPEC = importlib.util.spec_from_file_location("lane_bench", PATH)
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

UI = lane.UI
VDD = 1.2
RELEASE = 1e-9
FIRST_EDGE = 2e-9
STEP = 5e-12
BURST = 80
TOGGLES = 4
PULSES = 48                 # 42 from the strobe and six flush pulses
SENT = prbs7(lane.WRITE_BITS + BURST)
STREAM = SENT[lane.WRITE_BITS:]


def codes(alignment):
    return {"burst_bits": BURST, "read_toggles": TOGGLES, "alignment": alignment, "largest_alignment": 3}


def read_waves(received, pulses=PULSES, tail=12 * UI):
    """clk_rise and clk_fall pulses from FIRST_EDGE, ck4_rise rising on clk_rise edges 2, 6, 10 ... and
    falling on edges 4, 8, 12 ..., and demultiplexer outputs that take word n of `received` on the rise
    before its write edge and hold it to the next rise. The run ends `tail` after the last clk_rise edge."""
    time = np.arange(0, FIRST_EDGE + 2 * UI * (pulses - 1) + tail, STEP)
    rise = FIRST_EDGE + 2 * UI * np.arange(pulses)
    waves = {name: np.zeros_like(time) for name in ("v(xlane.clk_rise)", "v(xlane.clk_fall)", "v(ck4_rise)")}
    for edge in rise:
        waves["v(xlane.clk_rise)"][(time >= edge) & (time < edge + UI)] = VDD
        waves["v(xlane.clk_fall)"][(time >= edge + UI) & (time < edge + 2 * UI)] = VDD
    for index in range(1, pulses, 4):
        end = rise[index + 2] if index + 2 < pulses else np.inf
        waves["v(ck4_rise)"][(time >= rise[index]) & (time < end)] = VDD
    for name in lane.RX_WORD_ORDER:
        waves[f"v({name})"] = np.zeros_like(time)
    for word, index in enumerate(range(5, pulses, 4)):
        end = rise[index + 4] if index + 4 < pulses else np.inf
        held = (time >= rise[index]) & (time < end)
        for position, name in enumerate(lane.RX_WORD_ORDER):
            if 8 * word + position < len(received) and received[8 * word + position]:
                waves[f"v({name})"][held] = VDD
    return time, waves


def arrived(alignment, shift=0):
    """Bits in strobe order at this alignment, `shift` UI late; DQ idles high before and after the burst."""
    origin = lane.read_origin(alignment, TOGGLES) + shift
    return [STREAM[index - origin] if 0 <= index - origin < BURST else 1 for index in range(2 * PULSES)]


@pytest.mark.parametrize("alignment", [0, 1, 2, 3])
def test_trained_alignment_reads_the_whole_burst(alignment):
    time, waves = read_waves(arrived(alignment))
    found = lane.read_figures(time, waves, SENT, RELEASE, VDD, codes(alignment))
    assert found["errors"] == 0
    assert found["compared"] == BURST
    assert found["words"] == 11
    # data bit 0 is sampled by strobe edge TOGGLES - alignment, data bit 79 by the edge 79 later
    origin = TOGGLES - alignment
    assert found["instants"].size == BURST
    assert found["instants"][0] == pytest.approx(FIRST_EDGE + origin * UI, abs=STEP)
    assert found["instants"][-1] == pytest.approx(FIRST_EDGE + (origin + BURST - 1) * UI, abs=STEP)


@pytest.mark.parametrize("bit", [0, BURST - 1])
def test_first_and_last_data_bits_are_compared(bit):
    received = arrived(1)
    received[lane.read_origin(1, TOGGLES) + bit] ^= 1
    time, waves = read_waves(received)
    assert lane.read_figures(time, waves, SENT, RELEASE, VDD, codes(1))["errors"] == 1


@pytest.mark.parametrize("shift", [1, -1])
def test_stream_one_ui_off_fails_at_the_trained_alignment(shift):
    time, waves = read_waves(arrived(1, shift))
    found = lane.read_figures(time, waves, SENT, RELEASE, VDD, codes(1))
    assert found["errors"] > 10
    # the scan still finds the stream at the neighbouring alignment, and is printed only
    assert found["scan"][1 - shift] == (0, BURST)


def test_extra_write_is_counted():
    time, waves = read_waves(arrived(2), pulses=PULSES + 4)
    found = lane.read_figures(time, waves, SENT, RELEASE, VDD, codes(2))
    assert found["words"] == 12
    assert found["compared"] == BURST


@pytest.mark.parametrize("pulses", [PULSES - 1, PULSES - 4])
def test_missing_write_fails(pulses):
    time, waves = read_waves(arrived(2), pulses=pulses)
    with pytest.raises(SimulationError):
        lane.read_figures(time, waves, SENT, RELEASE, VDD, codes(2))


def test_run_too_short_to_show_an_extra_write_fails():
    time, waves = read_waves(arrived(2), tail=6 * UI)
    with pytest.raises(SimulationError):
        lane.read_figures(time, waves, SENT, RELEASE, VDD, codes(2))


def test_no_write_edge_fails():
    time, waves = read_waves(arrived(2))
    waves["v(ck4_rise)"][:] = 0
    with pytest.raises(SimulationError):
        lane.read_figures(time, waves, SENT, RELEASE, VDD, codes(2))


def test_no_strobe_fails():
    time, waves = read_waves(arrived(2))
    waves["v(xlane.clk_rise)"][:] = 0
    with pytest.raises(SimulationError):
        lane.read_figures(time, waves, SENT, RELEASE, VDD, codes(2))


def test_fifo_words_follow_the_toggles():
    assert lane.fifo_words(codes(0)) == 11
    assert lane.fifo_words({"read_toggles": 2, "burst_bits": BURST}) == 11
    assert lane.fifo_words({"read_toggles": 0, "burst_bits": BURST}) == 10


# READ GATE AGAINST THE STROBE AT THE PAD

def gate_codes(round_trip):
    names = ["odt_on", "odt_off", "preamp_on", "preamp_off", "enable", "disable", "release", "reset",
             "flush_on", "flush_off"]
    times = dict(zip(names, [25, 147, 25, 147, 35, 122, 33, 146, 122, 134]))
    found = {f"{name}_s": ui * UI for name, ui in times.items()}
    found.update(drive_off_s=16 * UI, latency=6, read_toggles=TOGGLES, burst_bits=BURST, round_trip_s=round_trip)
    return found


def test_gate_margins_known_answer():
    # the first toggle reaches the pad 37.15 UI after the command and the release 124.15 UI after it
    flight = 1.15 * UI
    opening, closing = lane.gate_margins(lane.schedule(gate_codes(1e-9)), flight)
    assert opening == pytest.approx(37.15 * UI - 35 * UI - 1e-9)
    assert closing == pytest.approx(124.15 * UI - 122 * UI - 1e-9)


def test_gate_margins_go_negative_for_a_late_gate():
    opening, closing = lane.gate_margins(lane.schedule(gate_codes(2e-9)), 1.15 * UI)
    assert opening < 0 and closing < 0
    # a longer flight moves both ends of the strobe later, so the open margin grows with the close margin
    later = lane.gate_margins(lane.schedule(gate_codes(2e-9)), 1.5 * UI)
    assert later[0] - opening == pytest.approx(0.35 * UI)
    assert later[1] - closing == pytest.approx(0.35 * UI)
