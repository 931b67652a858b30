import numpy as np
import pytest

from kawddr import psij

# THREE-STAGE CHAIN, OUTPUT RISING
# Stage dc changes 0.2, 0.1 and 0.4 ps/mV give dc parts 0.3, 0.3 and 0.4 (the falling middle
# stage's change goes to the rising stage before it). At 100 MHz with T = 500 ps:
# A = 0.3 (0.8 - 0.2j) - 0.3 (0.1 + 0.05j) + 0.4 (0.9 - 0.1j) = 0.57 - 0.115j
# exp(j pi f T) sinc(f T) = 0.995893 (0.987688 + 0.156434j) = 0.983632 + 0.155793j
# S = -A (0.983632 + 0.155793j) = -0.578586 + 0.024316j
DIRECTIONS = [True, False, True]
CHANGES = [0.2, 0.1, 0.4]
RISE = [[0.8 - 0.2j], [0.7 - 0.3j], [0.9 - 0.1j]]
FALL = [[0.05 + 0.02j], [0.1 + 0.05j], [0.03 + 0.01j]]


def test_dc_jitter_sensitivity_by_hand():
    assert psij.dc_jitter_sensitivity(520e-12, 496e-12, 1.26, 1.14) == pytest.approx(0.2)
    with pytest.raises(psij.PsijError):
        psij.dc_jitter_sensitivity(520e-12, 496e-12, 1.14, 1.26)


def test_dc_parts_pair_each_falling_stage_with_its_driver():
    assert psij.dc_parts(CHANGES, DIRECTIONS) == pytest.approx([0.3, 0.3, 0.4])
    assert psij.dc_parts([0.1, 0.2], [False, True]) == pytest.approx([0.1, 0.2])


def test_stage_directions_alternate_back_from_the_output():
    assert psij.stage_directions(3, True) == [True, False, True]
    assert psij.stage_directions(4, True) == [False, True, False, True]
    assert psij.stage_directions(2, False) == [True, False]


def test_chain_known_answer_and_sign():
    parts = psij.dc_parts(CHANGES, DIRECTIONS)
    found = psij.sensitivity([100e6], parts, RISE, FALL, DIRECTIONS, 500e-12)
    assert found[0] == pytest.approx(complex(-0.578586, 0.024316), abs=2e-6)
    assert found[0].real < 0


def test_dc_limit_is_minus_the_summed_delay_change():
    parts = psij.dc_parts(CHANGES, DIRECTIONS)
    found = psij.sensitivity([1.0], parts, [[1.0], [1.0], [1.0]], [[0.0], [0.0], [0.0]], DIRECTIONS, 500e-12)
    assert found[0] == pytest.approx(-0.7, abs=1e-8)


def test_falling_first_stage_keeps_its_own_change():
    parts = psij.dc_parts([0.1, 0.2], [False, True])
    total = psij.signed_sum(parts, [[1.0], [1.0]], [[0.1j], [0.0]], [False, True])
    assert total[0] == pytest.approx(0.3 - 0.01j)


def test_time_average_uses_half_the_delay():
    assert psij.time_average(1e9, 500e-12) == pytest.approx(2j / np.pi)
    assert psij.time_average(2e9, 500e-12) == pytest.approx(0, abs=1e-12)
    with pytest.raises(psij.PsijError):
        psij.time_average(1e9, 0.0)


def test_normalised_psrr():
    assert psij.normalised([0.9, 0.45 - 0.45j], 0.9 + 0j) == pytest.approx([1.0, 0.5 - 0.5j])
    with pytest.raises(psij.PsijError):
        psij.normalised([0.9], 0.0)


def test_agreement_error_picks_the_worst_in_either_order():
    model = [1.0, 1.0]
    assert psij.agreement_error(model, [2.0, 1.1]) == pytest.approx(50.0)
    assert psij.agreement_error(model, [1.1, 2.0]) == pytest.approx(50.0)
    assert psij.agreement_error([1j, 1.0], [-1j, 1.0]) == pytest.approx(200.0)
    with pytest.raises(psij.PsijError):
        psij.agreement_error([1.0], [1.0, 2.0])
    with pytest.raises(psij.PsijError):
        psij.agreement_error([np.nan], [1.0])


def test_peak_picks_the_largest_in_either_order():
    assert psij.peak([0.3, -0.9j, 0.5]) == pytest.approx(0.9)
    assert psij.peak([0.5, 0.3, -0.9j][::-1]) == pytest.approx(0.9)
    assert psij.peak([-0.9j, 0.3, 0.5]) == pytest.approx(0.9)
    with pytest.raises(psij.PsijError):
        psij.peak([])


# CENTRING SEARCH OF THE PSIJ BENCH

def _bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "psij.py"
    spec = importlib.util.spec_from_file_location("psij_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _search(bench, delay, target):
    measured = {0: delay(0)}
    while (code := bench.next_code(measured, target)) is not None:
        assert code not in measured and len(measured) < 12
        measured[code] = delay(code)
    return min(measured, key=lambda code: abs(measured[code] - target)), measured


@pytest.mark.parametrize("start, growth, bend, lost", [(519.1e-12, 0.01193, 0.1, None), (727e-12, 0.0121, 0.1, None),
                                                       (500e-12, 0.0095, 0.1, None), (450e-12, 0.016, 0.1, 110),
                                                       (379e-12, 0.0125, 0.1, 121), (379e-12, 0.01104, 0.1, None),
                                                       (400e-12, 0.0125, 1.5, None), (400e-12, 0.0125, -0.5, None)])
def test_centring_search_ends_on_the_nearest_code(start, growth, bend, lost):
    """Delay growing about in proportion to the code, bent by `bend`, losing edges from code `lost` on."""
    bench = _bench()
    target = 937.5e-12

    def delay(code):
        if lost is not None and code >= lost:
            return np.inf
        return start * (1 + growth * code * (1 + bend * (code / 127 - 0.5))) + 0.3e-12 * np.sin(code)

    nearest = min(range(128), key=lambda code: abs(delay(code) - target))
    found, measured = _search(bench, delay, target)
    assert found == nearest

    # it ends on the two codes either side of the target, or on the last code when that falls short
    short = max(code for code in range(128) if delay(code) < target)
    assert short in measured and (short == 127 or short + 1 in measured)
    if lost is None and bend < 0.5 and abs(growth - bench.growth(start)) < 0.001:
        assert len(measured) <= 4


@pytest.mark.parametrize("start, growth", [(608.6e-12, 0.00674), (831.6e-12, 0.00711), (1164.8e-12, 0.00852)])
def test_centring_search_takes_three_runs_at_the_corners(start, growth):
    bench = _bench()
    target = 937.5e-12 if start < 937.5e-12 else 1562.5e-12
    found, measured = _search(bench, lambda code: start * (1 + growth * code) + 0.3e-12 * np.sin(code), target)
    assert len(measured) == 3
    assert found == min(range(128), key=lambda code: abs(start * (1 + growth * code) + 0.3e-12 * np.sin(code) - target))


def test_centring_search_steps_by_hand():
    bench = _bench()
    target = 937.5e-12
    assert bench.next_code({0: 500e-12, 66: 930e-12, 68: 945e-12}, target) == 67
    assert bench.next_code({0: 500e-12, 67: 930e-12, 68: 945e-12}, target) is None
    assert bench.next_code({0: 500e-12, 70: np.inf}, target) == 35  # a line losing edges is too slow
    assert bench.next_code({0: 500e-12, 127: 900e-12}, target) is None  # the centre is out of reach
    assert bench.next_code({0: 700e-12}, target) == 49  # growth of 0.689 % a code between ff and tt
    assert bench.next_code({0: 500e-12, 40: 700e-12}, target) == 88  # extrapolated, 5 ps a code


# PER-STAGE FORM
# Stage delays 100, 150 and 250 ps put the stage centres at 50, 175 and 375 ps. At 100 MHz the
# terms 0.24 - 0.06j, -0.03 - 0.015j and 0.36 - 0.04j, each times exp(j w c_k) sin(x_k)/x_k with
# x_k = w tau_k / 2, sum to 0.572586 - 0.025519j, so S = -0.572586 + 0.025519j.
DELAYS = [100e-12, 150e-12, 250e-12]


def test_per_stage_known_answer():
    parts = psij.dc_parts(CHANGES, DIRECTIONS)
    found = psij.sensitivity_per_stage([100e6], parts, RISE, FALL, DIRECTIONS, DELAYS)
    assert found[0] == pytest.approx(complex(-0.572586, 0.025519), abs=2e-6)


def test_per_stage_equals_single_average_for_equal_stages():
    frequency = np.array([10e6, 100e6, 300e6, 1e9])
    unit = np.ones((4, frequency.size))
    stages = [True] * 4
    single = psij.sensitivity(frequency, [0.1] * 4, unit, unit, stages, 400e-12)
    each = psij.sensitivity_per_stage(frequency, [0.1] * 4, unit, unit, stages, [100e-12] * 4)
    assert each == pytest.approx(single, abs=1e-12)


def test_per_stage_half_width_sinc():
    # one stage of 500 ps at 1 GHz: sin(pi/2)/(pi/2) = 2/pi, phase w tau/2 = pi/2
    found = psij.sensitivity_per_stage([1e9], [0.5], [[1.0]], [[0.0]], [True], [500e-12])
    assert found[0] == pytest.approx(-0.5 * 2 / np.pi * 1j, abs=1e-9)


def test_per_stage_later_stage_lags():
    # only the second stage has a part, so its phase is w (tau_1 + tau_2 / 2), positive and growing
    frequency = [100e6]
    first = psij.sensitivity_per_stage(frequency, [0.0, 0.2], [[1.0], [1.0]], [[0.0], [0.0]],
                                       [True, True], [100e-12, 100e-12])
    later = psij.sensitivity_per_stage(frequency, [0.0, 0.2], [[1.0], [1.0]], [[0.0], [0.0]],
                                       [True, True], [300e-12, 100e-12])
    phase = lambda value: np.angle(-value[0])
    assert phase(first) == pytest.approx(2 * np.pi * 100e6 * 150e-12, rel=1e-9)
    assert phase(later) == pytest.approx(2 * np.pi * 100e6 * 350e-12, rel=1e-9)


def test_per_stage_needs_a_delay_for_every_stage():
    parts = psij.dc_parts(CHANGES, DIRECTIONS)
    with pytest.raises(psij.PsijError):
        psij.sensitivity_per_stage([100e6], parts, RISE, FALL, DIRECTIONS, DELAYS[:2])
    with pytest.raises(psij.PsijError):
        psij.sensitivity_per_stage([100e6], parts, RISE, FALL, DIRECTIONS, [100e-12, 0.0, 250e-12])


# STAGE CHAIN OF THE PSIJ BENCH
# A coarse section in the style of dqs_delay_coarse: a NAND bypass beside a gated chain of two
# inverters, both into an output NAND. The bypass is the shorter path.
COARSE = [
    "XMAP1 bypass in vdd vdd sg13_lv_pmos w=1u",
    "XMAN1 bypass in stack vss sg13_lv_nmos w=1u",
    "XMGP1 c0 in vdd vdd sg13_lv_pmos w=1u",
    "XMGN1 c0 in gate_stack vss sg13_lv_nmos w=1u",
    "XMCP1 c1 c0 vdd vdd sg13_lv_pmos w=1u",
    "XMCN1 c1 c0 vss vss sg13_lv_nmos w=1u",
    "XMTP1 through c1 vdd vdd sg13_lv_pmos w=1u",
    "XMTN1 through c1 through_stack vss sg13_lv_nmos w=1u",
    "XMOP1 out bypass vdd vdd sg13_lv_pmos w=1u",
    "XMOP2 out through vdd vdd sg13_lv_pmos w=1u",
]


def test_stage_path_takes_the_shortest_chain():
    assert _bench().stage_path(COARSE, "in", "out") == ["bypass", "out"]


def test_stage_path_follows_the_coarse_setting():
    bench = _bench()
    assert bench.stage_path(COARSE, "in", "out", blocked=("bypass",)) == ["c0", "c1", "through", "out"]
    assert bench.stage_path(COARSE, "in", "out", blocked=("c0",)) == ["bypass", "out"]
    with pytest.raises(bench.SimulationError):
        bench.stage_path(COARSE, "in", "out", blocked=("bypass", "c0"))


# CHAIN OF THE LINE, SCHEMATIC AND EXTRACTED
# The same small strobe path in the schematic's hierarchy and flat, as an extraction names it. Each
# coarse setting must take its own branch in both, so a name that only the schematic has would show.

def _line_cases():
    from pathlib import Path

    folder = Path(__file__).resolve().parent / "cases" / "line_netlist"
    return (folder / "schematic.spice").read_text(), (folder / "extracted.spice").read_text()


def test_chain_candidates_follow_the_coarse_setting_in_both_netlists():
    bench = _bench()
    schematic, extracted = _line_cases()
    for coarse, branch in ((0, ["bypass"]), (1, ["c0", "c1", "through"])):
        hierarchical = bench.chain_candidates(schematic, coarse)
        flat = bench.chain_candidates(extracted, coarse)
        for edge in ("rise", "fall"):
            inner = [node for node in hierarchical[edge] if node.startswith("xstrobe.xline.xcoarse.")]
            assert inner == [f"xstrobe.xline.xcoarse.{node}" for node in branch]
            assert flat[edge] == [node.replace("xline.xcoarse.", "xline.xcoarse_").replace("xline.xdriver.",
                                                                                            "xline.xdriver_")
                                  for node in hierarchical[edge]]
        assert hierarchical["rise"][:2] == ["xstrobe.strobe_b", "xstrobe.strobe"]
        assert hierarchical["rise"][-2:] == ["xstrobe.xline.xdriver.r1", "clk_rise"]
        assert flat["fall"][-3:] == ["xstrobe.xline.xdriver_f1", "xstrobe.xline.xdriver_f2", "clk_fall"]


def test_chain_candidates_fail_without_the_idle_node():
    bench = _bench()
    _, extracted = _line_cases()
    with pytest.raises(bench.SimulationError):
        bench.chain_candidates(extracted.replace("xcoarse_c0", "a_1200_340#"), 0)


# PSRR TABLE OF THE PSIJ BENCH
# Two nodes at 1 MHz and 1 GHz, each written by wrdata as frequency, real and imaginary part.

def _psrr_cases():
    from pathlib import Path

    return Path(__file__).resolve().parent / "cases" / "psrr"


def test_psrr_table_known_answer():
    bench = _bench()
    frequency, psrr, levels = bench.psrr_table(_psrr_cases(), "psrr_dqs_high", {"level0": 1.14, "level1": 0.02},
                                               ["a", "b"])
    assert frequency == pytest.approx([1e6, 1e9])
    assert psrr[0] == pytest.approx([0.5 + 0.1j, 0.4 + 0.2j])
    assert psrr[1] == pytest.approx([0.01 - 0.02j, 0.03 - 0.04j])
    assert levels == pytest.approx([1.14, 0.02])


def test_psrr_table_fails_on_a_bad_or_missing_input(tmp_path):
    bench = _bench()
    with pytest.raises(bench.SimulationError):
        bench.psrr_table(_psrr_cases(), "psrr_dqs_low", {"level0": 1.14, "level1": 0.02}, ["a", "b"])
    with pytest.raises(bench.SimulationError):
        bench.psrr_table(_psrr_cases(), "psrr_dqs_high", {"level0": 1.14}, ["a", "b"])
    with pytest.raises(bench.SimulationError):
        bench.psrr_table(tmp_path, "psrr_dqs_high", {"level0": 1.14, "level1": 0.02}, ["a", "b"])
    (tmp_path / "psrr_dqs_high.txt").write_text(
        (_psrr_cases() / "psrr_dqs_high.txt").read_text().replace("4.000000e-01", "nan"))
    with pytest.raises(bench.SimulationError):
        bench.psrr_table(tmp_path, "psrr_dqs_high", {"level0": 1.14, "level1": 0.02}, ["a", "b"])
