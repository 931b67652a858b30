import subprocess

import numpy as np
import pytest

from kawddr import parameters, write_model

UI = 625e-12
STEP = 1e-12


def ideal_blocks(folder, term_ohm=60.0, pull_down_ohm=40.0, rise_late_ps=0.0):
    """A lossless, delay-free channel: the far end follows the source's pulse of one UI with 10 ps edges."""
    vddq = 1.2
    low = vddq * pull_down_ohm / (pull_down_ohm + term_ohm)
    time = np.arange(0, 4e-9, STEP)
    start, edge = 100e-12, 10e-12
    pulse = (vddq - low) * np.interp(time, [start, start + edge, start + UI, start + UI + edge], [0, 1, 1, 0],
                                      left=0, right=0)
    parameters.write(folder / "driver.par", {
        "vddq_v": vddq, "pu_code": 30, "pd_code": 30, "pu_ohm": pull_down_ohm, "pd_ohm": pull_down_ohm,
        "rise_ps": 30, "fall_ps": 30, "delay_rise_even_ps": 500 + rise_late_ps,
        "delay_fall_even_ps": 500, "delay_rise_odd_ps": 500 + rise_late_ps, "delay_fall_odd_ps": 500})
    parameters.write(folder / "channel.par", {
        "step_s": STEP, "count": time.size, "start_s": start, "edge_s": edge, "source_ohm": pull_down_ohm,
        "term_ohm": term_ohm, "dc_ohm": 0, "low_v": low, "high_v": vddq, "pulse": pulse})
    parameters.write(folder / "strobe.par", {
        "code": 40, "code0_ps": 500, "target_ps": 937.5, "rise_ps": 930, "fall_ps": 940, "step_ps": 10,
        "t_p0_ps": 930, "average_ps_per_mv": 1.5, "stage_ps_per_mv": 1.6})
    parameters.write(folder / "sampler.par", {
        "resolve_ps": 400, "kickback_mv": 3, "vref_fraction": 0.7, "vref_lsb_mv": 6})
    parameters.write(folder / "pdn.par", {
        "vddq_nf": 2.2, "vddq_esr_ohm": 0.25, "vddq_nh": 0.25, "vddq_ohm": 0.05, "vdd_nf": 0.54,
        "vdd_esr_ohm": 1.0, "vdd_nh": 0.5, "vdd_ohm": 0.1, "vdd_v": 1.2, "odt_ohm": 60, "dram_ohm": 40,
        "vdd_current_ma": 10, "vdd_ripple": 0.3})


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    return write_model.build(tmp_path_factory.mktemp("build"))


def test_ideal_channel_eye(tmp_path, executable):
    # one at 1.2 V, zero at 1.2 * 40 / 100 = 0.48 V: 720 mV high; every edge crosses the middle on
    # the UI grid, so the eye is a whole UI wide there
    ideal_blocks(tmp_path)
    eyes, figures = write_model.write_eye(tmp_path, executable)
    found = eyes[0]
    assert found.height_mv == pytest.approx(720, abs=2)
    assert found.width_ui == pytest.approx(1.0, abs=0.01)
    assert figures["vddq_pkpk_mv"] > 0
    assert len(eyes) == 8
    assert min(other.height_mv for other in eyes) == pytest.approx(720, abs=2)


def test_late_rising_edges_close_the_width(tmp_path, executable):
    # rising edges 62.5 ps later than falling ones: 0.1 UI less width
    ideal_blocks(tmp_path, rise_late_ps=62.5)
    eyes, _ = write_model.write_eye(tmp_path, executable)
    found = eyes[0]
    assert found.width_ui == pytest.approx(0.9, abs=0.01)


def test_termination_sets_the_low_level(tmp_path, executable):
    # 120 ohm termination: zero at 1.2 * 40 / 160 = 0.3 V, 900 mV high
    ideal_blocks(tmp_path, term_ohm=120)
    eyes, _ = write_model.write_eye(tmp_path, executable)
    found = eyes[0]
    assert found.height_mv == pytest.approx(900, abs=2)


def test_missing_block_stops_the_model(tmp_path, executable):
    ideal_blocks(tmp_path)
    (tmp_path / "pdn.par").unlink()
    with pytest.raises(parameters.ParameterError):
        write_model.write_eye(tmp_path, executable)


def test_eye_error_in_percent_either_order():
    assert write_model.eye_error_pct(300, 400) == pytest.approx(25)
    assert write_model.eye_error_pct(500, 400) == pytest.approx(25)
    with pytest.raises(write_model.ModelError):
        write_model.eye_error_pct(300, 0)


def test_model_alone_stops_on_a_garbled_or_missing_item(tmp_path, executable):
    # the SystemVerilog reader checks on its own, so a real never falls back to 0.0
    ideal_blocks(tmp_path)
    good = (tmp_path / "driver.par").read_text()
    for text in (good.replace("pu_ohm 40", "pu_ohm 4O"), "\n".join(line for line in good.splitlines()
                                                                  if not line.startswith("fall_ps"))):
        (tmp_path / "driver.par").write_text(text)
        done = subprocess.run([str(executable), f"+params={tmp_path}"], capture_output=True, text=True)
        assert done.returncode != 0
        assert "driver.par" in done.stdout + done.stderr
