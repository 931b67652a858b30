import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "flow" / "routed"
DESIGN = Path("ihp-sg13g2") / "phy_ctrl" / "base"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def copy_case(tmp_path):
    work = tmp_path / "work"
    shutil.copytree(CASE, work)
    return work


def test_known_answer():
    figures = flow.figures(CASE)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.4213)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.0871)
    assert figures["setup_slack_fast_ns"] == pytest.approx(2.9534)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.0512)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["route_violations"] == 2
    assert figures["cells"] == 9000
    assert figures["area_um2"] == pytest.approx(160000.0)


def test_corner_order_does_not_matter():
    text = (CASE / "reports" / DESIGN / "6_corner_slack.rpt").read_text()
    lines = text.splitlines()
    slacks = flow.corner_slacks("\n".join(reversed(lines)))
    assert slacks["slow", "setup"] == pytest.approx(0.4213)
    assert slacks["fast", "hold"] == pytest.approx(0.0512)


def test_negative_slack_is_read_with_its_sign():
    slacks = flow.corner_slacks("slow setup_slack_ns -0.2500\nslow hold_slack_ns 0.01\n"
                                "fast setup_slack_ns 1.5\nfast hold_slack_ns -1e-3\n")
    assert slacks["slow", "setup"] == pytest.approx(-0.25)
    assert slacks["fast", "hold"] == pytest.approx(-0.001)


def test_unequal_derates_give_the_smaller():
    assert flow.derate_pct("set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n") == pytest.approx(3.0)
    assert flow.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0300\n") == pytest.approx(3.0)


def test_clean_route_report_is_zero():
    assert flow.route_violations("") == 0


@pytest.mark.parametrize("text", [
    "slow setup_slack_ns 0.42\nslow hold_slack_ns 0.08\nfast setup_slack_ns 2.9\nfast hold_slack_ns\n",
    "slow setup_slack_ns 0.42\nslow hold_slack_ns 0.08\nfast setup_slack_ns 2.9\nfast hold_slack_ns nan\n",
    "slow setup_slack_ns 0.42\nslow hold_slack_ns 0.08\nfast setup_slack_ns 2.9\n",
    "slow setup_slack_ns 0.42\nslow hold_slack_ns 0.08\nfast setup_slack_ns 2.9\nfast hold_slack_ns 1e30\n",
    "slow setup_slack_ns 0.42\nslow setup_slack_ns 0.40\nslow hold_slack_ns 0.08\n"
    "fast setup_slack_ns 2.9\nfast hold_slack_ns 0.05\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("text", [
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n",
])
def test_missing_or_partial_derate_fails(text):
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text)


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("Short at Metal2 somewhere\n")


def test_missing_report_fails(tmp_path):
    work = copy_case(tmp_path)
    (work / "reports" / DESIGN / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_metrics_without_cell_count_fail(tmp_path):
    work = copy_case(tmp_path)
    (work / "logs" / DESIGN / "6_report.json").write_text('{"finish__design__instance__count__stdcell": 9000}')
    with pytest.raises(flow.FlowError):
        flow.figures(work)
