from pathlib import Path

import numpy as np
import pytest

from kawddr import training

CASES = Path(__file__).parent / "cases" / "training"


def output(name):
    return (CASES / name).read_text()


# CASE FILES

def test_case_file_known_answer(tmp_path):
    path = tmp_path / "case.txt"
    training.write_case(path, "train_read", "train",
                        {"vddq_v": 1.14, "latency": 6, "flight_ps": 712.3456789, "eye_centre_mv": 801.5})
    assert path.read_text() == output("case_known.txt")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, True, "two words"])
def test_case_file_refuses_a_bad_value(tmp_path, value):
    with pytest.raises(training.TrainingError):
        training.write_case(tmp_path / "case.txt", "bad", "train", {"flight_ps": value})


def test_case_file_refuses_a_key_of_two_words(tmp_path):
    with pytest.raises(training.TrainingError):
        training.write_case(tmp_path / "case.txt", "bad", "train", {"flight ps": 1.0})


def test_leg_file(tmp_path):
    up, down = np.linspace(400, 100, 128), np.linspace(390, 101, 128)
    path = tmp_path / "legs.txt"
    training.write_legs(path, up, down, "a run")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#") and lines[0].endswith("a run")
    assert lines[1] == "leg 0 400.00 390.00"
    assert lines[-1] == "leg 127 100.00 101.00"
    assert len(lines) == 129


@pytest.mark.parametrize("up, down", [(np.ones(127), np.ones(127)), (np.ones(128), np.ones(64)),
                                      (np.full(128, np.nan), np.ones(128))])
def test_leg_file_refuses_a_broken_table(tmp_path, up, down):
    with pytest.raises(training.TrainingError):
        training.write_legs(tmp_path / "legs.txt", up, down, "a run")


def cell(rise_low=451.4, fall_high=470.7):
    """Comparator figures as benches/zq.py returns them, two overdrives an edge and chop state."""
    return {"offset_mv": [0.43, -0.43],
            "settle_ns": [{(True, 0.7): rise_low, (True, 2.8): 220.5, (False, 0.7): 351.1, (False, 2.8): 177.0},
                          {(True, 0.7): 369.5, (True, 2.8): 182.8, (False, 0.7): fall_high, (False, 2.8): 226.3}]}


def test_settling_file(tmp_path):
    path = tmp_path / "settling.txt"
    training.write_settling(path, cell(), "a run")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#") and lines[0].endswith("a run")
    assert lines[1:] == ["settle rise 0 0.7 451.4", "settle rise 0 2.8 220.5", "settle fall 0 0.7 351.1",
                         "settle fall 0 2.8 177.0", "settle rise 1 0.7 369.5", "settle rise 1 2.8 182.8",
                         "settle fall 1 0.7 470.7", "settle fall 1 2.8 226.3"]


@pytest.mark.parametrize("broken", [cell(rise_low=float("nan")), cell(fall_high=0.0), cell(fall_high=-3.0)])
def test_settling_file_refuses_a_broken_time(tmp_path, broken):
    with pytest.raises(training.TrainingError):
        training.write_settling(tmp_path / "settling.txt", broken, "a run")


def test_zq_wait_follows_the_rtl():
    assert training.zq_wait_ns() == pytest.approx(1490.0)


# READ PREAMBLE AND ALIGNMENTS

def test_read_toggles_and_alignments_follow_the_rtl():
    assert training.read_toggles() == 6
    assert training.largest_alignment() == 3


def test_bit_0_never_meets_the_first_strobe_pulse():
    # an even window, and bit 0 on edge READ_TOGGLES - alignment, the fourth edge or later
    assert training.read_toggles() % 2 == 0
    assert training.read_toggles() - training.largest_alignment() >= 3


def test_round_trip_bound():
    assert training.ROUND_TRIP == pytest.approx(1.0e-9)
    assert training.POSTAMBLE_UI == 3


@pytest.mark.parametrize("text", ["  localparam int READ_TOGGLES = 4;\n  localparam int READ_TOGGLES = 4;\n",
                                  "  localparam int READ_TOGGLES = four;\n", ""])
def test_rtl_parameter_refused(tmp_path, monkeypatch, text):
    (tmp_path / "phy_ctrl.sv").write_text(text)
    monkeypatch.setattr(training, "RTL", tmp_path)
    with pytest.raises(training.TrainingError):
        training.read_toggles()


def test_rtl_parameter_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "RTL", tmp_path)
    with pytest.raises(training.TrainingError):
        training.read_toggles()


# OUTPUT

def test_output_known_answer():
    found = training.parse(output("train_output.txt"), ["trained:", "read gate:"])
    assert (found["vref_code"], found["coarse"], found["delay_code"], found["alignment"], found["closed"]) == \
        (29, 1, 47, 2, 1)
    assert found["enable_ps"] == pytest.approx(26875.0)
    assert found["release_ps"] == pytest.approx(25625.0)
    assert found["edge_ps"] == pytest.approx(28310.5)


def test_read_sequence_known_answer():
    found = training.parse(output("train_output.txt"), ["trained:", "read gate:", "read sequence:"])
    assert [found[name] for name in ("odt_on_ps", "odt_off_ps", "preamp_on_ps", "preamp_off_ps", "enable_ps",
                                     "disable_ps", "release_ps", "reset_ps", "flush_on_ps", "flush_off_ps",
                                     "drive_off_ps")] == \
        pytest.approx([16250, 88125, 16250, 88125, 26875, 79375, 25625, 88125, 79375, 80625, 5000])


@pytest.mark.parametrize("name", ["sequence_off_grid.txt", "sequence_garbled.txt", "sequence_missing.txt"])
def test_read_sequence_refused(name):
    with pytest.raises(training.TrainingError):
        training.parse(output(name), ["trained:", "read gate:", "read sequence:"])


def test_read_sequence_twice_is_refused():
    text = output("train_output.txt")
    line = next(line for line in text.splitlines() if line.startswith("read sequence:"))
    with pytest.raises(training.TrainingError):
        training.parse(text + line + "\n", ["trained:", "read gate:", "read sequence:"])


def test_gate_line_needs_no_whole_ui():
    found = training.parse(output("sequence_off_grid.txt"), ["trained:", "read gate:"])
    assert found["edge_ps"] == pytest.approx(28310.5)


def test_zq_output_known_answer():
    text = ("zq codes: pull-up 61, pull-down 62, time-out 0\n"
            "result train_zq checks=7 failures=0 zq_timeouts=0\n")
    found = training.parse(text, ["zq codes:"])
    assert (found["pu_code"], found["pd_code"]) == (61, 62)


def test_zq_model_passes_known_answer():
    text = ("zq codes: pull-up 61, pull-down 62, time-out 0\n"
            "zq model passes: pull-up 62 and 60, pull-down 61 and 63\n"
            "result train_zq checks=7 failures=0 zq_timeouts=0\n")
    found = training.parse(text, ["zq codes:", "zq model passes:"])
    assert [found[name] for name in ("pu_direct", "pu_swapped", "pd_direct", "pd_swapped")] == [62, 60, 61, 63]


def test_zq_without_model_passes_is_refused():
    text = ("zq codes: pull-up 61, pull-down 62, time-out 0\n"
            "result train_zq checks=7 failures=0 zq_timeouts=0\n")
    with pytest.raises(training.TrainingError):
        training.parse(text, ["zq codes:", "zq model passes:"])


@pytest.mark.parametrize("name, wanted", [
    ("missing_gate.txt", ["trained:", "read gate:"]),
    ("garbled_trained.txt", ["trained:", "read gate:"]),
    ("failed_check.txt", ["trained:", "read gate:"]),
    ("zq_timeout.txt", ["zq codes:"]),
    ("train_output.txt", ["zq codes:"]),
])
def test_output_refused(name, wanted):
    with pytest.raises(training.TrainingError):
        training.parse(output(name), wanted)


def test_output_with_a_line_twice_is_refused():
    text = output("train_output.txt")
    line = next(line for line in text.splitlines() if line.startswith("trained:"))
    with pytest.raises(training.TrainingError):
        training.parse(text + line + "\n", ["trained:", "read gate:"])


def test_output_without_result_is_refused():
    text = "\n".join(line for line in output("train_output.txt").splitlines() if not line.startswith("result"))
    with pytest.raises(training.TrainingError):
        training.parse(text, ["trained:", "read gate:"])


# VREF DAC LEVELS

def test_dac_taps_known_answer(tmp_path):
    log = tmp_path / "vref.log"
    log.write_text("read = 4.5e-01\n" + "".join(f"vref{code} = {0.6 + code * 0.008:.10e}\n" for code in range(64)))
    taps = training.dac_taps(log)
    assert taps[0] == pytest.approx(0.6) and taps[63] == pytest.approx(0.6 + 63 * 0.008)
    assert np.all(np.diff(taps) > 0)


@pytest.mark.parametrize("text", ["".join(f"vref{code} = 0.7\n" for code in range(63)),
                                  "".join(f"vref{code} = 0.7\n" for code in range(63)) + "vref63 = 0.7V\n",
                                  ""])
def test_dac_taps_refused(tmp_path, text):
    log = tmp_path / "vref.log"
    log.write_text(text)
    with pytest.raises(training.TrainingError):
        training.dac_taps(log)


def test_dac_taps_missing_file(tmp_path):
    with pytest.raises(training.TrainingError):
        training.dac_taps(tmp_path / "none.log")


# READ EYE

def square_channel(height=0.6, delay=200e-12, step=1e-12, length=4000):
    pulse = np.zeros(length)
    start = int(round(delay / step))
    pulse[start:start + int(round(training.UI / step))] = height
    return {"step_s": step, "pulse": pulse, "low_v": 0.45, "high_v": 0.45 + height}


def test_read_window_known_answer():
    model = training.bench("model")
    left, right, height = training.read_window(square_channel(), 10e-12, 8e-3, 130e-12)
    slew = 0.6 / model.DRAM_EDGE
    closure = (10e-12 + 2 * model.SAMPLER_INPUT / slew + 2 * model.OFFSET_SIGMAS * model.OFFSET_SIGMA / slew
               + 8e-3 / slew + 2 * 7.034 * model.DQS_JITTER)
    assert left == pytest.approx(130e-12 + closure / 2, abs=1e-12)
    assert right == pytest.approx(130e-12 + training.UI - closure / 2, abs=1e-12)
    assert height == pytest.approx(0.6, abs=0.01)


def test_read_window_follows_the_fine_step():
    fine = training.read_window(square_channel(), 10e-12, 8e-3, 0.0)
    coarse = training.read_window(square_channel(), 30e-12, 8e-3, 0.0)
    assert coarse[0] - fine[0] == pytest.approx(10e-12, abs=0.2e-12)
    assert fine[1] - coarse[1] == pytest.approx(10e-12, abs=0.2e-12)


def test_read_window_moves_with_the_dq_path():
    pad = training.read_window(square_channel(), 10e-12, 8e-3, 0.0)
    sampler = training.read_window(square_channel(), 10e-12, 8e-3, 93e-12)
    assert sampler[0] - pad[0] == pytest.approx(93e-12, abs=0.1e-12)
    assert sampler[1] - pad[1] == pytest.approx(93e-12, abs=0.1e-12)
    assert sampler[2] == pytest.approx(pad[2])


def test_read_window_refuses_a_broken_pulse():
    channel = square_channel()
    channel["pulse"][300] = np.nan
    with pytest.raises(training.read_budget.BudgetError):
        training.read_window(channel, 10e-12, 8e-3, 130e-12)
