import re

import pytest

from kawddr.prbs import prbs7
from kawddr.spice import ROOT

TEXT = (ROOT / "spice" / "neighbours.sp").read_text()
POINT = re.compile(r"\{\((-?\d+)-offset\)\*ui\+(\w+?)(?:([+-][\d.]+)\*\w+)?\},? \{(vddq|0)\}")


def source(name, subcircuit="neighbour_dq"):
    """(bit index, start name, edge offset, level) points of one pwl source of a subcircuit in spice/neighbours.sp."""
    body = re.search(rf"(?ms)^\.subckt {subcircuit} .*?^\.ends {subcircuit}", TEXT).group(0)
    block = re.search(rf"(?m)^{name} .*\n((?:\+.*\n)+)", body).group(1)
    return [(int(k), start, float(edge or 0), level == "vddq") for k, start, edge, level in POINT.findall(block)]


def levels(points, bits):
    """Level of each bit, read in the middle of the bit from the pwl points."""
    out = []
    for k in range(bits):
        before = [level for index, _, edge, level in points if index + edge * 0.1 <= k + 0.5]
        out.append(before[-1])
    return out


@pytest.mark.parametrize("name, subcircuit, start", [("Bdata", "neighbour_dq", "start"),
                                                     ("Bdram", "neighbour_dq", "read_start"),
                                                     ("Bdram", "neighbour_dq_read", "read_start")])
def test_pattern_plays_prbs7(name, subcircuit, start):
    bits = prbs7(3 * 127)
    points = source(name, subcircuit)
    assert {point[1] for point in points} == {start}
    assert levels(points, len(bits)) == [bit == 1 for bit in bits]


def test_edges_centred_on_boundaries():
    points = source("Bdata")
    changes = [(k, edge) for k, _, edge, _ in points[1:-1]]
    assert all(edge in (-0.5, 0.5) for _, edge in changes)
    assert [edge for _, edge in changes[:2]] == [-0.5, 0.5]


@pytest.mark.parametrize("name, subcircuit", [("Bdata", "neighbour_dq"), ("Bdram", "neighbour_dq"),
                                              ("Bdram", "neighbour_dq_read")])
def test_pattern_starts_and_ends_flat(name, subcircuit):
    # a pwl function extends its first and last segments
    points = source(name, subcircuit)
    assert points[0][3] == points[1][3]
    assert points[-1][3] == points[-2][3] and points[-1][0] > points[-2][0]


def test_enables_start_and_end_flat():
    for name in ("Bwrite", "Bread"):
        line = re.search(rf"(?m)^{name} .*$", TEXT).group(0)
        levels = re.findall(r"\{(vddq|0)\}", line)
        assert len(levels) == 4 and levels[0] == levels[1] and levels[2] == levels[3] and levels[1] != levels[2]


def test_no_breakpoint_source():
    assert not re.search(r"(?m)^V\w+ .*pwl", TEXT, re.I)
    assert not re.search(r"(?mi)^V\w+ \w+ \w+\s*$", TEXT)


def test_quad_pull_ups_on_over_the_write_and_from_the_termination():
    body = re.search(r"(?ms)^Bquad .*?\)$", TEXT).group(0)
    times = re.findall(r"\{(turn|odt_on)([+-]edge/2|\+1)\}", body)
    levels = re.findall(r"\{(vddq|0)\}", body)
    assert times == [("turn", "-edge/2"), ("turn", "+edge/2"), ("odt_on", "-edge/2"), ("odt_on", "+edge/2"),
                     ("odt_on", "+1")]
    assert levels == ["vddq", "vddq", "0", "0", "vddq", "vddq"]
    assert re.search(r"(?m)^Xpredriver_quad data read quad_on write ", TEXT)
