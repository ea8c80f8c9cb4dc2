import re

import pytest

from helpers import CASES, ROOT
from kumo.char.extracted import NetlistError, read_netlist, subcircuits
from kumo.char.quality import wiring_fF
from kumo.topology import Cell

CHAR = CASES / "char"
NAND = Cell("wired", "stack", ("A", "B"), "~(A & B)", pull_down=(), pull_up=())


# LINES THAT SIGNOFF EXTRACT WRITES
def test_a_magic_extraction_reads_whole():
    netlist = read_netlist(ROOT / "tests" / "fixtures" / "signoff_extract" / "kumo_nand2_1.spice", "kumo_nand2_1")
    kinds = [element.name[0] for element in netlist.elements]
    assert (kinds.count("X"), kinds.count("R"), kinds.count("C")) == (4, 15, 22)
    assert len(netlist.body) == len(netlist.elements)
    device = netlist.elements[0]
    assert device.nodes == ("VDD__label1xt2", "B__label3xt0", "Y__label4xt0", "VDD__label1xt0")
    assert device.model == "sg13_lv_pmos"
    assert dict(device.parameters) == pytest.approx({"ad": 0.3264e-12, "pd": 2.6e-6, "as": 0.2064e-12,
                                                     "ps": 1.39e-6, "w": 0.96e-6, "l": 0.13e-6, "pre_layout": 0.0})
    values = {element.name: element.value for element in netlist.elements if element.value is not None}
    assert values["Rw6"] == pytest.approx(28098.5) and values["Rw14"] == pytest.approx(0.12564)
    assert values["Cw3"] == pytest.approx(1.1123e-16) and values["Cw20"] == pytest.approx(5.335e-18)


def test_a_continuation_line_joins_its_card():
    netlist = read_netlist(CHAR / "wiring.spice", "wired", logic=NAND)
    joined = [element for element in netlist.elements if element.name == "c2"]
    assert len(joined) == 1 and joined[0].nodes == ("VDD", "A__t1") and joined[0].value == pytest.approx(3.5e-17)
    assert wiring_fF(netlist, "A") == pytest.approx(0.385)


def test_every_subcircuit_of_a_file_is_read():
    found = subcircuits(CHAR / "kit_order.spice")
    assert sorted(found) == ["other", "sg13g2_nand2_1"]
    assert found["sg13g2_nand2_1"][0] == ("Y", "A", "B", "VDD", "VSS")


# LINES THAT NGSPICE WOULD MISREAD OR REFUSE LATER
@pytest.mark.parametrize("case, number, line, words", [
    ("comma", 6, "Cw0 A__t0 VSS 1,1123e-16", "'1,1123e-16' is not a SPICE number"),
    ("atto", 6, "Cw0 A__t0 VSS 1.1123a-16", "'1.1123a-16' is not a SPICE number"),
    ("farad", 6, "Cw0 A__t0 VSS 1e-16F", "ngspice reads its 'F' as a scale after the exponent"),
    ("continued", 8, "+ 1e-16fF", "ngspice reads its 'f' as a scale after the exponent"),
    ("width", 4, "X1 Y A__t0 VSS VSS sg13_lv_nmos w=0,5u l=0.13u pre_layout=0", "'0,5u' is not a SPICE number"),
    ("garbage", 9, "@@@@ ==== ####", "not a line that signoff extract writes"),
    ("inductor", 5, "Lw0 A A__t0 1n", "not a line that signoff extract writes"),
    ("outside", 10, "Cw3 Y VSS 0.3f", "a line outside any .subckt"),
    ("garbled", 7, "Cw1 A__t0 Y 0.1f Cw2 Y VSS 0.3f", "'Cw2' is no name=value parameter"),
    ("second", 9, "Cw0 A Y 1,5f", "'1,5f' is not a SPICE number"),
    ("node", 8, "Cw2 Y,VSS 0 0.3f", "'Y,VSS' holds a comma, which ngspice reads as a space"),
])
def test_a_line_that_is_not_read_as_written_is_refused_with_its_place(case, number, line, words):
    path = CHAR / case / "kumo_inv_1.spice"
    with pytest.raises(NetlistError) as caught:
        read_netlist(path, "kumo_inv_1")
    message = str(caught.value)
    assert words in message and message.endswith(f" on line {number} of {path}: {line!r}"), message


def test_a_subckt_without_its_ends_is_refused():
    path = CHAR / "unclosed" / "kumo_inv_1.spice"
    with pytest.raises(NetlistError, match=re.escape(f".subckt kumo_inv_1 on line 2 of {path} has no .ends")):
        read_netlist(path, "kumo_inv_1")


def test_the_cells_of_the_checkout_read():
    for path in sorted((ROOT / "cells").glob("*.spice")):
        assert read_netlist(path, path.stem).elements
