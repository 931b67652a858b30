import re
import subprocess
from pathlib import Path

import pytest

from kawddr.dram import pwl, strobe


def points(text):
    values = [float(item) for item in text[4:-1].split()]
    return list(zip(values[::2], values[1::2]))


def test_edges_centred_on_bit_boundaries():
    table = points(pwl([1, 1, 0, 1], start=1e-9, ui=625e-12, high=1.2, edge=50e-12))
    assert table[0] == (0.0, 1.2)
    falling = [(t, v) for t, v in table[1:3]]
    assert falling[0] == (pytest.approx(2.225e-9), 1.2)
    assert falling[1] == (pytest.approx(2.275e-9), 0.0)
    assert table[3][0] == pytest.approx(2.85e-9) and table[3][1] == 0.0
    assert table[4][0] == pytest.approx(2.9e-9) and table[4][1] == 1.2
    assert len(table) == 5


def test_low_level_and_first_bit_zero():
    table = points(pwl([0, 1], start=0.5e-9, ui=625e-12, high=1.14, low=0.1))
    assert table[0] == (0.0, 0.1)
    assert table[-1][1] == 1.14


def test_strobe_is_edge_aligned_after_preamble():
    assert strobe(4, preamble=2) == [0, 0, 1, 0, 1, 0]
    assert strobe(3, preamble=0) == [1, 0, 1]


def test_toggles_give_every_data_bit_an_edge():
    # two toggles: the first data bit still starts on a rising edge, two UI after the first one
    assert strobe(3, preamble=4, toggles=2) == [0, 0, 0, 0, 1, 0, 1, 0, 1]
    # three toggles: the first data bit starts on a falling edge
    assert strobe(2, preamble=2, toggles=3) == [0, 0, 1, 0, 1, 0, 1]


@pytest.mark.parametrize("bits", [[], [0, 2, 1], None])
def test_bad_pattern_fails(bits):
    with pytest.raises((ValueError, TypeError)):
        pwl(bits, start=1e-9, ui=625e-12, high=1.2)


def test_edge_longer_than_ui_fails():
    with pytest.raises(ValueError):
        pwl([0, 1], start=1e-9, ui=40e-12, high=1.2, edge=50e-12)
    with pytest.raises(ValueError):
        strobe(0)
    with pytest.raises(ValueError):
        strobe(4, toggles=-1)


# DRIVER RELEASE

DECK = """DRAM driver release
.include {root}/spice/dram.sp
Vq vq 0 1.2
Vd drive 0 0
Rodt pad vq 60
Xdram pad drive vq dram_dq read_at=1n {release}
.control
tran 10p 5n
meas tran terminated find v(pad) at=0.5n
meas tran reading find v(pad) at=2.5n
meas tran released find v(pad) at=4.5n
.endc
.end
"""


def pad_levels(tmp_path, release):
    deck = tmp_path / "release.cir"
    deck.write_text(DECK.format(root=Path(__file__).resolve().parent.parent, release=release))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    found = dict(re.findall(r"(?m)^(terminated|reading|released)\s+=\s+(\S+)", done.stdout))
    assert sorted(found) == ["reading", "released", "terminated"], done.stdout
    return [float(found[name]) for name in ("terminated", "reading", "released")]


def test_driver_lets_go_of_the_pad_at_its_release(tmp_path):
    # terminated before the read, 40 ohm low against the 60 ohm termination while reading, open after
    assert pad_levels(tmp_path, "release_at=3n") == pytest.approx([1.2, 0.48, 1.2], abs=1e-3)


def test_driver_without_a_release_keeps_driving(tmp_path):
    assert pad_levels(tmp_path, "") == pytest.approx([1.2, 0.48, 0.48], abs=1e-3)
