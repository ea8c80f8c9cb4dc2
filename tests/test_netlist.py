from collections import Counter
from dataclasses import replace

import pytest

from kumo.netlist import spice, verilog
from kumo.topology import CELLS, Device, TopologyError, devices


def shape(found):
    """Devices as (model, {drain, source}, gate, bulk, width) with their count; names are free."""
    return Counter((device.model, frozenset((device.drain, device.source)), device.gate, device.bulk,
                    round(device.width_um, 4)) for device in found)


def test_inverter_devices():
    expected = [
        Device("", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 0.48),
        Device("", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 0.96),
    ]
    assert shape(devices(CELLS["kumo_inv_1"])) == shape(expected)


def test_nand2_devices_one_finger_each():
    # Y - A - inner - B - VSS, 0.96 um a device
    found = devices(CELLS["kumo_nand2_1"])
    (inner,) = {device.source for device in found if device.gate == "A" and device.model.endswith("nmos")}
    assert inner not in ("VSS", "Y")
    expected = [
        Device("", "sg13_lv_nmos", "Y", "A", inner, "VSS", 0.96),
        Device("", "sg13_lv_nmos", inner, "B", "VSS", "VSS", 0.96),
        Device("", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 0.96),
        Device("", "sg13_lv_pmos", "Y", "B", "VDD", "VDD", 0.96),
    ]
    assert shape(found) == shape(expected)


def test_total_widths_follow_the_units():
    # unit nMOS 0.48 um; the inverter is n 1, p 2; the NAND2 is n 2 + 2, p 2 each
    for name, widths in {"kumo_inv_1": {("n", "A"): 0.48, ("p", "A"): 0.96},
                         "kumo_nand2_1": {("n", "A"): 0.96, ("n", "B"): 0.96, ("p", "A"): 0.96, ("p", "B"): 0.96}}.items():
        total = Counter()
        for device in devices(CELLS[name]):
            total[(device.model[-4], device.gate)] += device.width_um
        assert {key: round(value, 4) for key, value in total.items()} == widths


def test_spice_text():
    text = spice(CELLS["kumo_inv_1"])
    assert ".subckt kumo_inv_1 A Y VDD VSS" in text
    assert "XMNA0 Y A VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1" in text
    assert "XMPA0 Y A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1" in text
    assert text.rstrip().endswith(".ends")


def test_verilog_function():
    text = verilog(CELLS["kumo_nand2_1"])
    assert "module kumo_nand2_1 (Y, A, B);" in text
    assert "assign Y = ~(A & B);" in text


def test_devices_at_given_widths():
    found = devices(CELLS["kumo_inv_1"], {"nA": 1.44, "pA": 2.88})
    assert shape(found) == shape([Device("", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 0.48)] * 3
                                 + [Device("", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 0.96)] * 3)
    found = devices(CELLS["kumo_nand2_1"], {"nA": 0.6, "nB": 0.6, "pA": 1.2, "pB": 1.2})
    assert sorted((device.model[-4], device.gate, device.width_um) for device in found) == [
        ("n", "A", 0.6), ("n", "B", 0.6), ("p", "A", 1.2), ("p", "B", 1.2)]


@pytest.mark.parametrize("widths, words", [
    ({"nA": 0}, "narrower"), ({"nA": -1}, "narrower"), ({"nA": "2"}, "not a width"),
    ({"nA": float("nan")}, "not a width"), ({"nA": None}, "not a width"), ({"xA": 0.48}, "no device"),
])
def test_bad_width_is_refused(widths, words):
    with pytest.raises(TopologyError, match=words):
        devices(CELLS["kumo_inv_1"], widths)


def test_output_is_named_by_the_table():
    cell = replace(CELLS["kumo_nand2_1"], name="probe", output="WL")
    text = spice(cell)
    assert ".subckt probe A B WL VDD VSS" in text
    drains = [line.split()[1] for line in text.splitlines() if line.startswith("X")]
    assert drains.count("WL") == 3 and "Y" not in text.split()      # the series nMOS next to it and two pMOS
    model = verilog(cell)
    assert "module probe (WL, A, B);" in model and "  output WL;" in model and "assign WL = ~(A & B);" in model


def test_pins_in_port_order():
    assert CELLS["kumo_nand2_1"].pins == (("A", "input", "signal"), ("B", "input", "signal"),
                                          ("Y", "output", "signal"), ("VDD", "inout", "power"),
                                          ("VSS", "inout", "ground"))
