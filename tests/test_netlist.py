from pathlib import Path

import pytest

from kawddr.netlist import NetlistError, inner_net, subcircuit

CASES = Path(__file__).resolve().parent / "cases" / "line_netlist"
SCHEMATIC = (CASES / "schematic.spice").read_text()
EXTRACTED = (CASES / "extracted.spice").read_text()


def test_subcircuit_ports_and_body():
    ports, lines = subcircuit(EXTRACTED, "dqs_delay_line")
    assert ports == ["in", "coarse", "row0", "col0", "clk_rise", "clk_fall", "vdd", "vss"]
    assert lines[0].startswith("X0 ") and lines[-1].startswith("Cw4 ")
    with pytest.raises(NetlistError):
        subcircuit(EXTRACTED, "dqs_delay_coarse")


def test_inner_net_keeps_the_schematic_hierarchy():
    assert inner_net(SCHEMATIC, "dqs_delay_line", "xcoarse.c0") == "xcoarse.c0"
    assert inner_net(SCHEMATIC, "dqs_delay_line", "xdriver.f2") == "xdriver.f2"
    assert inner_net(SCHEMATIC, "dqs_delay_line", "n2") == "n2"


def test_inner_net_joins_the_levels_of_a_flat_cell():
    assert inner_net(EXTRACTED, "dqs_delay_line", "xcoarse.c0") == "xcoarse_c0"
    assert inner_net(EXTRACTED, "dqs_delay_line", "xcoarse.bypass") == "xcoarse_bypass"
    assert inner_net(EXTRACTED, "dqs_delay_line", "n2") == "n2"


def test_inner_net_fails_on_a_net_in_neither_form():
    for text in (SCHEMATIC, EXTRACTED):
        with pytest.raises(NetlistError):
            inner_net(text, "dqs_delay_line", "n3")
        with pytest.raises(NetlistError):
            inner_net(text, "dqs_delay_line", "xcoarse.c7")
    with pytest.raises(NetlistError):
        inner_net(EXTRACTED, "dqs_delay_stage", "out")
