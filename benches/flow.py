import json
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "phy_ctrl" / "base"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    return path.read_text()


def corner_slacks(text):
    """Worst setup and hold slack at each corner from the routed design's corner report."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = re.fullmatch(rf"(\w+) (setup|hold)_slack_ns ({NUMBER})", line.strip())
        if found is None:
            raise FlowError(f"corner report line {number} not understood: {line.strip()!r}")
        corner, check, value = found.groups()
        if (corner, check) in slacks:
            raise FlowError(f"corner report gives {check} slack at {corner} twice")
        slacks[corner, check] = float(value)
        if abs(slacks[corner, check]) > 1e3:
            raise FlowError(f"{check} slack at {corner} is {value} ns: no path was timed")
    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner report lacks {', '.join(missing)}")
    return slacks


def derate_pct(sdc):
    """The smaller of the early and late derates in the constraints that the slack was taken with, in %."""
    factors = {}
    for line in sdc.splitlines():
        if line.startswith("set_timing_derate"):
            found = re.fullmatch(rf"set_timing_derate -(early|late) ({NUMBER})", line.strip())
            if found is None:
                raise FlowError(f"derate not understood (only a whole-design derate is read): {line.strip()!r}")
            factors[found.group(1)] = float(found.group(2))
    if set(factors) != {"early", "late"}:
        raise FlowError(f"the constraints set no early and late derate ({sorted(factors)} found)")
    return 100 * min(1 - factors["early"], factors["late"] - 1)


def route_violations(text):
    """Violations that the detailed router's last report lists."""
    count = len(re.findall(r"(?m)^\s*violation type:", text))
    if count == 0 and text.strip():
        raise FlowError("the detailed router's report has text but no violation entries")
    return count


def design_size(metrics):
    """Cells and their area after routing, by class, with fill and taps left out."""
    try:
        stages = json.loads(metrics)
    except ValueError as error:
        raise FlowError(f"the final metrics are not JSON: {error}") from None
    prefix = "finish__design__instance__"
    classes = {key[len(prefix) + len("count__class:"):] for key in stages if key.startswith(prefix + "count__class:")}
    if not {"sequential_cell", "multi_input_combinational_cell"} <= classes:
        raise FlowError(f"the final metrics lack the cell classes ({sorted(classes)} found)")
    kept = classes - {"fill_cell", "tap_cell", "endcap_cell"}
    try:
        cells = sum(stages[f"{prefix}count__class:{name}"] for name in kept)
        area = sum(stages[f"{prefix}area__class:{name}"] for name in kept)
    except (KeyError, TypeError) as error:
        raise FlowError(f"the final metrics lack a class's count or area: {error}") from None
    return cells, area


def figures(work):
    reports = work / "reports" / DESIGN
    results = work / "results" / DESIGN
    logs = work / "logs" / DESIGN
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    cells, area = design_size(read(logs / "6_report.json"))
    return {
        "setup_slack_slow_ns": slacks["slow", "setup"],
        "hold_slack_slow_ns": slacks["slow", "hold"],
        "setup_slack_fast_ns": slacks["fast", "setup"],
        "hold_slack_fast_ns": slacks["fast", "hold"],
        "derate_pct": derate_pct(read(reports / "6_corner.sdc")),
        "route_violations": route_violations(read(reports / "5_route_drc.rpt")),
        "cells": cells,
        "area_um2": area,
    }


def main():
    if shutil.which("openroad") is None or shutil.which("yosys") is None:
        raise FlowError("OpenROAD and Yosys must be on PATH")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    with log.open("w") as output:
        done = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise FlowError(f"the flow exited {done.returncode}, see {log}")
    for name, value in figures(WORK).items():
        print(f"{name} = {value:.4g}", flush=True)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
