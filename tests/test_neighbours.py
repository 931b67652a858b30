import re

from kawddr.prbs import prbs7
from kawddr.spice import ROOT

TEXT = (ROOT / "spice" / "neighbours.sp").read_text()
POINT = re.compile(r"\{\((-?\d+)-offset\)\*ui\+start(?:([+-][\d.]+)\*\w+)?\},? \{(vddq|0)\}")


def source(name):
    """(bit index, edge offset, level) points of one PWL source in spice/neighbours.sp."""
    block = re.search(rf"(?m)^{name} .*\n((?:\+.*\n)+)", TEXT).group(1)
    return [(int(k), float(e or 0), level == "vddq") for k, e, level in POINT.findall(block)]


def levels(points, bits):
    """Level of each bit, read in the middle of the bit from the PWL points."""
    out = []
    for k in range(bits):
        before = [level for index, edge, level in points if index + edge * 0.1 <= k + 0.5]
        out.append(before[-1])
    return out


def test_read_neighbour_plays_prbs7():
    bits = prbs7(3 * 127)
    assert levels(source("Vdram"), len(bits)) == [bit == 1 for bit in bits]


def test_write_neighbour_gates_follow_prbs7():
    bits = prbs7(3 * 127)
    assert levels(source("Bpull_up"), len(bits)) == [bit == 1 for bit in bits]
    assert levels(source("Bpull_down"), len(bits)) == [bit == 0 for bit in bits]


def test_break_before_make():
    up = {(k, edge, level) for k, edge, level in source("Bpull_up")}
    down = {(k, edge, level) for k, edge, level in source("Bpull_down")}
    for k, edge, level in up:
        if edge == 1 and level:
            assert (k, -1, True) in down and (k, 0, False) in down
